"""Line codes of the data a user sends: the 8b/10b code and the PRBS generators.

8b/10b: the code of A. X. Widmer and P. A. Franaszek, "A DC-Balanced, Partitioned-Block, 8B/10B
Transmission Code", IBM Journal of Research and Development 27(5), 1983, section "Coding rules"
and its tables of the 5B/6B and 3B/4B sub-blocks. A byte HGF EDCBA is sent as the 6-bit group
abcdei of EDCBA followed by the 4-bit group fghj of HGF, bit a first. Each group is chosen by the
running disparity (RD) before it: a group with more ones than zeros (disparity +2) is sent only
at RD -, one with more zeros only at RD +, and either flips RD; a balanced group keeps RD (the
groups 111000/000111 of D.7 and 1100/0011 of D.x.3 are balanced but still chosen by RD, so that
no run of six equal bits forms). D.x.7 takes the alternate 0111 (at RD -, x = 17, 18, 20) or 1000
(at RD +, x = 11, 13, 14), which keeps runs within five bits. Only data groups (D.x.y) and the
comma K.28.5 are given here.

PRBS: the maximal-length sequences of the polynomials x^7 + x^6 + 1 (PRBS7), x^15 + x^14 + 1
(PRBS15) and x^31 + x^28 + 1 (PRBS31), ITU-T Recommendation O.150, "General requirements for
instrumentation for performance measurements on digital transmission equipment", section 5: each
new bit is the XOR of the bits n and m places before it (n = 7, 15, 31; m = 6, 14, 28).

model/loop.py's Link draws its data from these tables (ENC_8B10B) and recursions.
"""

import numpy as np

# 5B/6B: EDCBA (0..31) -> abcdei as sent at RD - (a first, written left to right). A group with
# disparity +2 is replaced by its complement at RD +; so are the balanced 111000 (D.7).
_6B_RD_MINUS = (
    "100111", "011101", "101101", "110001", "110101", "101001", "011001", "111000",
    "111001", "100101", "010101", "110100", "001101", "101100", "011100", "010111",
    "011011", "100011", "010011", "110010", "001011", "101010", "011010", "111010",
    "110011", "100110", "010110", "110110", "001110", "101110", "011110", "101011",
)
# 3B/4B: HGF (0..7) -> fghj at RD - (f first). 1011 (D.x.0), 1101 (D.x.4), 1110 (D.x.P7) have
# disparity +2 and 1100 (D.x.3) is balanced: each is complemented at RD +.
_4B_RD_MINUS = ("1011", "1001", "0101", "1100", "1101", "1010", "0110", "1110")
_4B_A7_RD_MINUS = "0111"
_A7_AT_RD_MINUS = (17, 18, 20)
_A7_AT_RD_PLUS = (11, 13, 14)


def _ones(group):
    return group.count("1")


def _complement(group):
    return "".join("1" if b == "0" else "0" for b in group)


def _pick(group_at_minus, rd, always_by_rd=False):
    """(group, new rd) for a sub-block given as at RD - (rd: -1 or +1)."""
    disparity = 2 * _ones(group_at_minus) - len(group_at_minus)
    if disparity == 0 and not always_by_rd:
        return group_at_minus, rd
    group = group_at_minus if rd < 0 else _complement(group_at_minus)
    if disparity == 0:
        return group, rd
    return group, -rd


def encode_byte(byte, rd):
    """The 10-bit group of data byte D.x.y (x = EDCBA, y = HGF) at running disparity rd (-1 or
    +1): (group as a string abcdeifghj, a first; the new running disparity)."""
    if not (0 <= int(byte) <= 255) or rd not in (-1, 1):
        raise ValueError(f"encode_byte: byte 0..255 and rd -1 or +1 (got {byte!r}, {rd!r})")
    x, y = byte & 31, byte >> 5
    six, rd = _pick(_6B_RD_MINUS[x], rd, always_by_rd=(x == 7))
    if y == 7 and ((rd < 0 and x in _A7_AT_RD_MINUS) or (rd > 0 and x in _A7_AT_RD_PLUS)):
        four = _4B_A7_RD_MINUS
    else:
        four = _4B_RD_MINUS[y]
    four, rd = _pick(four, rd, always_by_rd=(y == 3))
    return six + four, rd


def encode_k28_5(rd):
    """The comma K.28.5 at rd: (001111 1010 at RD -, its complement at RD +; the new rd)."""
    if rd not in (-1, 1):
        raise ValueError("encode_k28_5: rd -1 or +1")
    group = "0011111010" if rd < 0 else "1100000101"
    return group, -rd


def encode(data, rd=-1):
    """A byte sequence as its bits in the order sent (a list of 0/1) and the final rd."""
    bits = []
    for byte in data:
        group, rd = encode_byte(int(byte), rd)
        bits.extend(int(b) for b in group)
    return bits, rd


def table():
    """ENC_8B10B as model/loop.py's bit source reads it: an int64 array [2, 256]; row 0 at RD -,
    row 1 at RD +; entry = group (bit 9 = a, the first sent, ..., bit 0 = j) | new rd's row << 10."""
    out = np.zeros((2, 256), np.int64)
    for row, rd in enumerate((-1, 1)):
        for byte in range(256):
            group, rd_n = encode_byte(byte, rd)
            out[row, byte] = int(group, 2) | ((1 if rd_n > 0 else 0) << 10)
    return out


ENC_8B10B = table()

PRBS_TAPS = {7: 6, 15: 14, 31: 28}


def prbs(order, n, state=None):
    """n bits of PRBS order (7, 15 or 31), the recursion b[k] = b[k - order] ^ b[k - tap]. state:
    the last `order` bits as an integer, the most recent in bit 0 (default: all ones). Returns
    (bits as a uint8 array, new state)."""
    if order not in PRBS_TAPS:
        raise ValueError(f"prbs: no PRBS{order}")
    tap = PRBS_TAPS[order]
    mask = (1 << order) - 1
    s = mask if state is None else int(state) & mask
    if s == 0:
        raise ValueError("prbs: the all-zero state repeats zeros")
    out = np.zeros(int(n), np.uint8)
    for k in range(int(n)):
        b = ((s >> (order - 1)) ^ (s >> (tap - 1))) & 1
        s = ((s << 1) | b) & mask
        out[k] = b
    return out, s


def prbs_errors(bits, order):
    """Errors of a received PRBS stream against its own recursion (self-synchronising: the first
    `order` bits are the predictor only): the count of bits k >= order with b[k] != b[k - order]
    ^ b[k - tap]."""
    if order not in PRBS_TAPS:
        raise ValueError(f"prbs_errors: no PRBS{order}")
    b = np.asarray(bits, np.int64)
    if b.ndim != 1 or b.size <= order or np.any((b != 0) & (b != 1)):
        raise ValueError("prbs_errors: a 1-D stream of 0/1 longer than the order")
    tap = PRBS_TAPS[order]
    pred = b[:-order] ^ b[order - tap:b.size - tap]
    return int(np.count_nonzero(pred != b[order:]))


def runs(bits):
    """The lengths of the runs of equal bits in a stream (the first and last runs included)."""
    b = np.asarray(bits, np.int64)
    if b.size == 0:
        return np.zeros(0, np.int64)
    edges = np.nonzero(np.diff(b) != 0)[0]
    bounds = np.concatenate(([-1], edges, [b.size - 1]))
    return np.diff(bounds)
