"""Wiring capacitance of chosen nets in an extracted netlist (signoff extract's build/extracted/CELL.spice).

    python3 layout/wire_caps.py build/extracted/dco_core.spice op1 on1 ... [--pair op1:on1 ...]

A net's wiring capacitance is the sum of every capacitor with the net on one side and another
net (or ground) on the other; a coupling capacitor counts once for each of its two nets. --pair
prints the capacitance between two nets as well. The values are the extraction's own (Magic's
"c" mode: no resistors); devices' own capacitances are in their models, not here.
"""
import re
import sys

_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class WireCapError(Exception):
    pass


def value_f(text):
    """A SPICE capacitance ('2.5e-16', '0.25f', '1.2F') in farads."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise WireCapError(f"not a capacitance: {text!r}")
    unit = m.group(2).lower()
    if unit not in _SCALE and len(unit) == 2 and unit[1] == "f":    # '0.2fF': femto + farad
        unit = unit[0]
    if unit not in _SCALE:
        raise WireCapError(f"unknown unit in {text!r}")
    return float(m.group(1)) * _SCALE[unit]


def capacitors(lines):
    """(net_a, net_b, farads) of each capacitor card (C...) in the netlist lines."""
    caps = []
    for n, line in enumerate(lines, 1):
        t = line.split()
        if not t or not t[0][0] in "cC" or t[0].startswith("*"):
            continue
        if len(t) < 4:
            raise WireCapError(f"line {n}: a capacitor needs two nets and a value: {line.strip()!r}")
        caps.append((t[1], t[2], value_f(t[3])))
    return caps


def wiring(caps):
    """{net: total farads} and {(a, b): farads} with a < b."""
    total, pair = {}, {}
    for a, b, v in caps:
        total[a] = total.get(a, 0.0) + v
        total[b] = total.get(b, 0.0) + v
        key = (a, b) if a < b else (b, a)
        pair[key] = pair.get(key, 0.0) + v
    return total, pair


def report(path, nets, pairs=()):
    try:
        with open(path) as f:
            lines = f.readlines()
    except OSError as e:
        raise WireCapError(f"cannot read {path}: {e.strerror}")
    caps = capacitors(lines)
    if not caps:
        raise WireCapError(f"{path} holds no capacitor")
    total, pair = wiring(caps)
    out = []
    for n in nets:
        if n not in total:
            raise WireCapError(f"net {n} has no capacitor in {path}")
        out.append(f"{n} = {total[n] * 1e15:.2f} fF")
    for a, b in pairs:
        for n in (a, b):
            if n not in total:
                raise WireCapError(f"net {n} has no capacitor in {path}")
        key = (a, b) if a < b else (b, a)
        out.append(f"{a}:{b} = {pair.get(key, 0.0) * 1e15:.2f} fF")
    return out


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    nets, pairs = [], []
    args = iter(argv[2:])
    for a in args:
        if a == "--pair":
            p = next(args, "")
            if p.count(":") != 1:
                raise SystemExit(f"wire_caps: --pair takes NET:NET, not {p!r}")
            pairs.append(tuple(p.split(":")))
        else:
            nets.append(a)
    try:
        for line in report(argv[1], nets, pairs):
            print(line)
    except WireCapError as e:
        raise SystemExit(f"wire_caps: {e}")


if __name__ == "__main__":
    main(sys.argv)
