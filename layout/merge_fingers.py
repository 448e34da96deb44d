"""dco_core's simulated netlist: Magic's extraction with parallel fingers merged into one instance.

`signoff extract` writes build/extracted/dco_core.spice, flat, one kit-device instance a drawn
finger (334 for dco_core, against the schematic's 110 devices), and every wiring capacitor. A
transient of the DCO then costs about 2.8 times the schematic's (25.6 against 9.0 CPU s, tt, band 1,
code 512), almost all of it in the extra device instances. Fingers that sit in parallel (same kit
model, same gate and bulk, the same two diffusion nets in either order, the same w and l) are one
device: they become one instance with m = mult = N (the schematic's own way of writing a
multi-unit device, so the kit's mismatch scales as for N units), each finger's drain and source
areas and perimeters averaged after putting every finger in the first one's orientation (the
total junction area and perimeter are kept). Wiring capacitors and every other line pass through
unchanged. signoff/dco_core.toml and signoff/rx.toml name the result as dco_core's `extracted`, and
signoff checks that it matches the schematic and holds Magic's capacitance.

    python3 layout/merge_fingers.py build/extracted/dco_core.spice build/extracted/dco_core_merged.spice
"""
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)
PARAM = re.compile(r"(\w+)=(\S+)")
SIZES = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    """A netlist that this script can't read as Magic's extraction of a cell."""


def parse_device(line):
    """(name, d, g, s, b, model, {param: float}) of one kit MOSFET line, or None for any other line."""
    match = DEVICE.match(line.strip())
    if not match:
        return None
    name, d, g, s, b, model, rest = match.groups()
    params = {}
    for key, value in PARAM.findall(rest):
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"unreadable value {key}={value} in: {line.strip()}") from None
    for key in ("w", "l", *SIZES):
        if key not in params:
            raise MergeError(f"no {key} in: {line.strip()}")
    if "m" in params or "mult" in params or "nf" in params:
        raise MergeError(f"already multiplied (m, mult or nf): {line.strip()}")
    return name, d, g, s, b, model, params


def merge(text):
    """The merged netlist's text and (fingers in, instances out)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line")
    groups, order, out, fingers = {}, [], [], 0
    for line in lines:
        device = parse_device(line)
        if device is None:
            if line.strip().upper().startswith(("X", "M")) and "fet" in line:
                raise MergeError(f"a transistor line this script can't read: {line.strip()}")
            out.append(("line", line))
            continue
        fingers += 1
        name, d, g, s, b, model, p = device
        # the key holds the diffusion nets unordered; a finger drawn the other way round swaps its sizes
        key = (model.lower(), g, b, frozenset((d, s)), round(p["w"], 6), round(p["l"], 6))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "w": p["w"],
                           "l": p["l"], "n": 0, **{k: 0.0 for k in SIZES}}
            order.append(key)
            out.append(("device", key))
        group = groups[key]
        same = d == group["d"] or d == s
        group["ad"] += p["ad"] if same else p["as"]
        group["as"] += p["as"] if same else p["ad"]
        group["pd"] += p["pd"] if same else p["ps"]
        group["ps"] += p["ps"] if same else p["pd"]
        group["n"] += 1
    if not fingers:
        raise MergeError("no kit MOSFET in the netlist")
    text_out = []
    for kind, item in out:
        if kind == "line":
            text_out.append(item)
            continue
        g = groups[item]
        n = g["n"]
        sizes = " ".join(f"{k}={g[k] / n:.6g}" for k in SIZES)
        mult = f" mult={n} m={n}" if n > 1 else ""
        text_out.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} {sizes} "
                        f"w={g['w']:.6g} l={g['l']:.6g}{mult}")
    return "\n".join(text_out) + "\n", (fingers, len(order))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    src, dst = Path(argv[0]), Path(argv[1])
    if not src.is_file():
        sys.exit(f"merge_fingers: no extracted netlist at {src} (run `signoff extract signoff/dco_core.toml`)")
    try:
        text, (fingers, instances) = merge(src.read_text())
    except MergeError as error:
        sys.exit(f"merge_fingers: {src}: {error}")
    header = (f"* generated by layout/merge_fingers.py from {src} (Magic's extraction): {fingers} fingers "
              f"merged into {instances} instances; wiring capacitors unchanged\n")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(header + text)
    print(f"merge_fingers: {dst}: {fingers} fingers -> {instances} instances")


if __name__ == "__main__":
    main()
