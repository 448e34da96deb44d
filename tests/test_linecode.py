"""Known answers for model/linecode.py (8b/10b, PRBS) and the Link's data patterns."""

import numpy as np
import pytest

from model import linecode, loop

# Code groups as published in the 8b/10b code's tables (Widmer and Franaszek, "A DC-Balanced,
# Partitioned-Block, 8B/10B Transmission Code"): (name, byte, group at RD -, group at RD +)
KNOWN = (
    ("D.00.0", 0x00, "1001110100", "0110001011"),
    ("D.03.0", 0x03, "1100011011", "1100010100"),
    ("D.07.3", 0x67, "1110001100", "0001110011"),
    ("D.10.2", 0x4A, "0101010101", "0101010101"),
    ("D.11.7", 0xEB, "1101001110", "1101001000"),
    ("D.17.7", 0xF1, "1000110111", "1000110001"),
    ("D.21.5", 0xB5, "1010101010", "1010101010"),
    ("D.23.0", 0x17, "1110100100", "0001011011"),
    ("D.31.7", 0xFF, "1010110001", "0101001110"),
)


@pytest.mark.parametrize("name,byte,minus,plus", KNOWN)
def test_known_code_groups(name, byte, minus, plus):
    assert linecode.encode_byte(byte, -1)[0] == minus, name
    assert linecode.encode_byte(byte, +1)[0] == plus, name


def test_comma():
    assert linecode.encode_k28_5(-1) == ("0011111010", 1)
    assert linecode.encode_k28_5(1) == ("1100000101", -1)


def test_running_disparity_sequence():
    # D.03.0 has disparity +2 at RD - and -2 at RD +: RD alternates and so do its groups;
    # D.00.0 is balanced over its ten bits (6B +2, 4B -2): RD comes back to where it was
    bits, rd = linecode.encode([0x03, 0x03, 0x03], -1)
    assert "".join(map(str, bits)) == "1100011011" "1100010100" "1100011011" and rd == 1
    bits, rd = linecode.encode([0x00, 0x00], -1)
    assert "".join(map(str, bits)) == "1001110100" * 2 and rd == -1
    bits, rd = linecode.encode([0x00], +1)
    assert "".join(map(str, bits)) == "0110001011" and rd == 1


def test_every_group_obeys_the_disparity_rules():
    for rd in (-1, 1):
        groups = set()
        for byte in range(256):
            g, rd_n = linecode.encode_byte(byte, rd)
            d = 2 * g.count("1") - 10
            six_d = 2 * g[:6].count("1") - 6
            assert d in (-2, 0, 2) and six_d in (-2, 0, 2)
            assert d == 0 or d == -2 * rd            # +2 only at RD -, -2 only at RD +
            assert rd_n == (rd if d == 0 else -rd)
            groups.add(g)
        assert len(groups) == 256                     # decodable at each RD
    # and without it: no group of one byte is a group of another at the other RD
    m = {linecode.encode_byte(b, -1)[0]: b for b in range(256)}
    for b in range(256):
        g = linecode.encode_byte(b, 1)[0]
        assert m.get(g, b) == b


def test_random_stream_runs_and_balance():
    rng = np.random.default_rng(5)
    bits, _ = linecode.encode(rng.integers(0, 256, 20000), -1)
    b = np.array(bits)
    assert linecode.runs(b).max() == 5                 # runs of at most five, and five do occur
    rds = np.cumsum(2 * b - 1)
    assert rds.max() - rds.min() <= 6                  # running digital sum bounded
    assert 0.55 < np.mean(np.diff(b) != 0) < 0.65      # more transitions than random bits (0.5)


def test_garbled_input_fails():
    for args in ((256, -1), (-1, -1), (3, 0), (3, 2)):
        with pytest.raises(ValueError):
            linecode.encode_byte(*args)
    with pytest.raises(ValueError):
        linecode.prbs(8, 10)
    with pytest.raises(ValueError):
        linecode.prbs(7, 10, state=0)
    with pytest.raises(ValueError):
        linecode.prbs_errors([1, 0, 1], 7)
    with pytest.raises(ValueError):
        linecode.prbs_errors([2] * 40, 7)


def test_prbs_known_answers():
    # PRBS7 from all ones: period 127 with 64 ones, runs of at most 7 ones and 6 zeros
    b, s = linecode.prbs(7, 254)
    assert np.array_equal(b[:127], b[127:]) and b[:127].sum() == 64
    r = linecode.runs(np.concatenate([b, b]))
    assert r.max() == 7
    assert s == 0x7F                                  # the state after whole periods is the start
    # x^7 + x^6 + 1 from all ones: the recursion gives 0 for 6 bits then a 1 (b = b[-7] ^ b[-6])
    assert list(b[:8]) == [0, 0, 0, 0, 0, 0, 1, 0]
    # PRBS31: its own recursion holds; a flipped bit is found (as up to three errors), none if clean
    b31, _ = linecode.prbs(31, 4000)
    assert linecode.prbs_errors(b31, 31) == 0
    bad = b31.copy()
    bad[2000] ^= 1
    assert 1 <= linecode.prbs_errors(bad, 31) <= 3
    assert linecode.prbs_errors(b31, 7) > 1000          # the wrong order reads errors everywhere
    # the state carries on: two calls give one stream
    a1, s1 = linecode.prbs(31, 100)
    a2, _ = linecode.prbs(31, 100, s1)
    assert np.array_equal(np.concatenate([a1, a2]), linecode.prbs(31, 200)[0])


def _source_bits(pattern, n, seed=1):
    link = loop.Link(1.25e9, loop.DcoLaw.typed("tt"), seed=seed, pattern=pattern)
    ist, rng = link._ist.copy(), link._rng.copy()
    return np.array([loop._pattern_bit(ist, rng) for _ in range(n)]), link


def test_link_prbs31_is_linecode_prbs31():
    bits, _ = _source_bits("prbs31", 5000)
    assert np.array_equal(bits, linecode.prbs(31, 5000)[0])
    bits7, _ = _source_bits("prbs7", 300)
    assert np.array_equal(bits7, linecode.prbs(7, 300)[0])


def test_link_8b10b_is_linecode_8b10b():
    bits, link = _source_bits("8b10b", 10000, seed=3)
    rng = link._rng.copy()
    data = [int(loop._rand(rng) * 256.0) & 255 for _ in range(1000)]
    ref, _ = linecode.encode(data, -1)
    assert np.array_equal(bits, np.array(ref))
    assert not np.array_equal(bits, _source_bits("8b10b", 10000, seed=4)[0])


def test_sampled_link_carries_the_pattern():
    # a DCO at exactly rate/2 sampling the typed short channel with no jitter: the data samples
    # are the sent bits (PRBS31 reads no error against its recursion; 8b/10b keeps its runs)
    flat = loop.DcoLaw({b: ([0, 1023], [625e6, 625e6]) for b in range(4)}, name="flat")
    for pattern in ("prbs31", "8b10b"):
        link = loop.Link(1.25e9, flat, rj_ui_rms=0.0, seed=2, response=loop.Response.typed("short"),
                         pattern=pattern, dco_jitter_s_rms=0.0, supply_mvpp=0.0, sampler_noise_v=0.0,
                         phase_ui=0.5)
        d, _, _ = link.half_words(np.zeros(2000, np.int64), np.zeros(2000, np.int64))
        bits = ((d[:, None] >> np.arange(8)) & 1).ravel()[200:]
        if pattern == "prbs31":
            assert linecode.prbs_errors(bits, 31) == 0
        else:
            assert linecode.runs(bits)[1:-1].max() == 5
            rds = np.cumsum(2 * bits - 1)
            assert rds.max() - rds.min() <= 6
