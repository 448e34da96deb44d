"""model/registers.py: the defaults come from rtl/rx_pkg.sv and nowhere else."""

import shutil

import pytest

from model import registers


def test_defaults_parse_from_the_package():
    d, a, c = registers.load()
    assert set(d) == set(registers.NAMES)
    assert d["S"] == 768 and d["M"] == 48 and d["L"] == 128
    assert a["CTRL"] == 0 and len(set(a.values())) == len(a)          # one number a register
    assert c["TICK_PCLK"] == 16


def test_sweep_rate_meets_r7():
    assert registers.sweep_codes_per_word() >= 1.0
    assert registers.sweep_codes_per_word(r=2, ki=8) == 0.5


def test_a_package_without_a_default_fails(tmp_path):
    text = registers.RTL_PKG.read_text().replace("localparam int DEF_T_ACQ", "localparam int XDEF_T_ACQ")
    p = tmp_path / "rx_pkg.sv"
    p.write_text(text)
    with pytest.raises(ValueError, match="DEF_T_ACQ"):
        registers.load(p)


def test_a_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        registers.load(tmp_path / "none.sv")


def test_a_garbled_reference_fails(tmp_path):
    text = registers.RTL_PKG.read_text().replace("= (1 << W_FINE) - 1;", "= (1 << W_FINEX) - 1;")
    p = tmp_path / "rx_pkg.sv"
    p.write_text(text)
    with pytest.raises(ValueError, match="unknown name"):
        registers.parse_package(p)


def test_warm_delta_is_the_ceiling_everywhere():
    # exact over every x the registers allow (band <= 3, S and fine <= 1023, B0 <= 8191)
    c = registers.CONSTANT
    assert c["WARM_ADD"] == (1 << c["WARM_SHIFT"]) - 1
    for x in range(0, 3 * 1023 + 1023 + 8191 + 1):
        assert (x * c["WARM_MUL"] + c["WARM_ADD"]) >> c["WARM_SHIFT"] == -(-x * c["WARM_MUL"] // (1 << c["WARM_SHIFT"]))


def test_warm_delta_known_answers():
    # ceil(11 x / 256): band 1, fine 872, S 768, B0 1536: x = 3176, 136.47 -> 137; a factor of 2
    # would give 69 or 274
    assert registers.warm_delta(1, 872, b0=1536) == 137
    # the default B0 is dco_core's base current, 1344: x = 2984, 128.2 -> 129
    assert registers.DEFAULTS["B0"] == 1344 and registers.warm_delta(1, 872) == 129
    assert registers.warm_delta(0, 0, b0=23) == 1            # 0.99 -> 1
    assert registers.warm_delta(0, 0, b0=24) == 2            # 1.03 -> 2


def test_warm_floor_known_answers():
    # the warm sweep's reach: x - delta in xl's units (band S + fine + B0)
    assert registers.warm_floor(1, 872) == 2984 - 129
    assert registers.warm_floor(2, 0, b0=1344) == 2880 - 124
    assert registers.warm_floor(0, 0, b0=24) == 22


def test_the_warm_offset_is_at_least_two_percent_on_every_typed_law():
    # the warm start's code against the stored one, every third code of every band on every typed
    # law (doc/interfaces.md's table), where band 3's top does not saturate it
    from model import loop
    d = registers.DEFAULTS
    worst = 1.0
    for corner in loop.TYPED_MHZ:
        law = loop.DcoLaw.typed(corner)
        for b in range(4):
            for f in range(0, 1024, 3):
                delta = registers.warm_delta(b, f)
                if b == 3 and f + delta > 1023:
                    continue
                bw, fw = (b, f + delta) if f + delta <= 1023 else (b + 1, min(max(f + delta - d["S"] + d["M"], 0), 1023))
                worst = min(worst, law.f_hz(bw, fw) / law.f_hz(b, f) - 1)
    assert worst >= 0.02, f"the warm offset is {worst * 100:.2f} % somewhere"


def test_boost_bits_order_and_range():
    assert registers.boost_bits(5) == (1, 0, 1)
    assert registers.boost_bits(6) == (0, 1, 1)          # b0 is the least significant bit
    assert registers.boost_bits(1) == (1, 0, 0)
    with pytest.raises(ValueError):
        registers.boost_bits(8)
    assert set(registers.BOOST_BY_CHANNEL) == {"long", "short"}
