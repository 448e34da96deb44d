"""rx_logic's register defaults, read from the RTL (rtl/rx_pkg.sv: one source), the CTLE boost code
per channel, and the boost code's bits.

The RTL's package holds every default as `localparam int DEF_NAME = value;`. This module parses
those lines and nothing else; it raises if the file or any expected name is missing or garbled.
Register numbers (paddr) come from the same package (`localparam int A_NAME = n;`). The register
map and the rules are in doc/logic.md.
"""

import re
from pathlib import Path

RTL_PKG = Path(__file__).resolve().parent.parent / "rtl" / "rx_pkg.sv"

# The defaults every port of rx_logic needs (register name -> the package's DEF_ name).
NAMES = ("BOOST", "R", "R_FAR", "KI_ACQ", "KP_ACQ", "KI_CNF", "KP_CNF", "KI_TRK", "KP_TRK", "KW", "N", "T", "T_U", "S", "M", "L",
         "B0", "GX", "T_START", "T_ACQ", "T_WARM")
ADDRESSES = ("CTRL", "BOOST", "R", "GAIN_A", "GAIN_T", "KW", "N", "T", "T_U", "S", "M", "L", "B0",
             "T_START", "T_ACQ", "T_WARM", "STORED", "STATUS", "CODE", "PRBS", "GX", "GAIN_C", "R_FAR")
# Constants of the rules that a bit-true port needs (doc/logic.md names each).
CONSTANTS = ("TICK_PCLK", "STORE_TIMEOUT", "STORE_SNAPS", "S1_DROP", "DENS_LO_NUM", "DENS_HI_NUM",
             "ODD_PER_WORD", "EERR_SHIFT", "WARM_MUL", "WARM_ADD", "WARM_SHIFT", "KW_MAX",
             "PRBS_ZERO_RUN", "PRBS_SYNC_WORDS", "SH_MAX", "SH_NEG", "EERR_LOCK_SHIFT", "HINT_RUN",
             "HINT_FLOOR_K", "ARMED_SLACK", "STEP_LESS", "STEP_LESS_21")

_LINE = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*([^;]+);")


def parse_package(path=RTL_PKG):
    """Every `localparam int NAME = value;` of the package whose value is a decimal integer, or an
    expression of earlier ones with + - * << >> and parentheses: {NAME: int}."""
    text = Path(path).read_text()
    found = {}
    for line in text.splitlines():
        m = _LINE.match(line)
        if not m:
            continue
        name, expr = m.group(1), m.group(2).strip()
        if not re.fullmatch(r"[A-Z0-9_+\-*()<> ]+", expr):
            continue
        tokens = re.findall(r"[A-Z_][A-Z0-9_]*", expr)
        if any(t not in found for t in tokens):
            raise ValueError(f"{path}: {name} refers to an unknown name in {expr!r}")
        found[name] = int(eval(expr, {"__builtins__": {}}, dict(found)))
    return found


def _pick(params, prefix, names, path):
    out = {}
    for n in names:
        key = prefix + n
        if key not in params:
            raise ValueError(f"{path}: no `localparam int {key}` in the package")
        out[n] = params[key]
    return out


def load(path=RTL_PKG):
    """(defaults, addresses, constants) from the package, each {NAME: int}."""
    params = parse_package(path)
    return (_pick(params, "DEF_", NAMES, path), _pick(params, "A_", ADDRESSES, path),
            _pick(params, "", CONSTANTS, path))


DEFAULTS, ADDRESS, CONSTANT = load()

# The CTLE boost code by channel: the code whose eye is within about 5 % of the best worst-corner
# height and 0.01 UI of the best worst-corner width, from boost sweeps of the ctle_eye bench at tt,
# ss and ff (`signoff sim signoff/rx.toml ctle_eye --at boost=N`, commit f9f8896): long channel 5
# (250.5 / 294.7 / 210.1 mV held over 0.45 UI), short channel 2 (360.3 / 401.1 / 308.3 mV).
# The register holds one code; firmware writes the one for its channel (rx_pkg.sv's DEF_BOOST is
# the long channel's, the specification's lane).
BOOST_BY_CHANNEL = {"long": 5, "short": 2}


def boost_bits(code):
    """The boost code's bits (b0, b1, b2), b0 the least significant, as ctle_stage takes them."""
    code = int(code)
    if not 0 <= code <= 7:
        raise ValueError(f"boost code {code} is not 0..7")
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def sweep_codes_per_word(r=None, ki=None):
    """The acquisition sweep rate s = r 2^(ki - 10) in fine codes a word (R7 wants >= 1); r by default
    the far sweep's, R_FAR (R's when R_FAR = 0)."""
    r = (DEFAULTS["R_FAR"] or DEFAULTS["R"]) if r is None else r
    ki = DEFAULTS["KI_ACQ"] if ki is None else ki
    return r * 2.0 ** (ki - 10)


def warm_delta(band, fine, s=None, b0=None):
    """The warm offset in codes, as the RTL computes it: (x WARM_MUL + WARM_ADD) >> WARM_SHIFT with
    x = band S + fine + B0, which equals ceil(x WARM_MUL / 2^WARM_SHIFT) (tested)."""
    s = DEFAULTS["S"] if s is None else s
    b0 = DEFAULTS["B0"] if b0 is None else b0
    x = band * s + fine + b0
    return (x * CONSTANT["WARM_MUL"] + CONSTANT["WARM_ADD"]) >> CONSTANT["WARM_SHIFT"]


def warm_floor(band, fine, s=None, b0=None):
    """The warm sweep's reach in the linear code xl = band S + code + B0: the stored code's x less
    its warm offset. A warm sweep whose xl falls below it, unlocked, reloads warm(stored) once."""
    s = DEFAULTS["S"] if s is None else s
    b0 = DEFAULTS["B0"] if b0 is None else b0
    return band * s + fine + b0 - warm_delta(band, fine, s, b0)
