"""npc round every poly licon of a drawn block: the kit's periphery rule (licon.15 in the kit's KLayout
deck sky130A.lydrc: npc encloses a poly licon by 0.1 um) that signoff's deck does not hold outside
areaid:core (signoff/pending, dco_core_npc_enclosure). A stand-in of the project's own, run by
tests/test_layout_npc.py on build/gds/dco_core.gds.

Run: $PYTHON_EXE layout/npc_check.py GDS   (any python with the klayout module)

A poly licon is licon (66/44) over poly (66/20), as the deck takes it. It prints one line:
    npc_check: GDS: N poly licons, K not inside npc, M edges under 100 nm, worst enclosure W nm at (x, y) um
and exits 0 only when N > 0, K = 0 and M = 0; 1 when the rule is broken or no poly licon is found
(a block with poly gates and none is a wrong layer map or an empty file); 2 when the GDS can't be read.
"""
import os
import sys

NPC, POLY, LICON = (95, 20), (66, 20), (66, 44)
ENCLOSURE_NM = 100          # the kit's licon.15
LOOK_NM = 2000              # how far the worst enclosure is looked for


def measure(gds):
    """{'poly_licons', 'outside', 'under', 'worst_nm', 'worst_at_um'} for the one top cell of gds."""
    import klayout.db as db

    if not os.path.isfile(gds):
        raise ValueError(f"no GDS at {gds}")
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        raise ValueError(f"can't read {gds}: {e}") from None
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    top, nm = tops[0], ly.dbu * 1000.0

    def region(layer):
        return db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()

    npc = region(NPC)
    licons = region(LICON) & region(POLY)
    outside = licons - npc
    near = npc.enclosing_check(licons, int(round(LOOK_NM / nm)), False, db.Metrics.Euclidian)
    under, worst, at = 0, None, None
    for ep in near.each():
        d = ep.distance() * nm
        under += d < ENCLOSURE_NM
        if worst is None or d < worst:
            c = ep.second.bbox().center()
            worst, at = d, (c.x * ly.dbu, c.y * ly.dbu)
    return {"poly_licons": licons.count(), "outside": outside.count(), "under": under,
            "worst_nm": worst, "worst_at_um": at}


def verdict(m):
    """0 when the rule holds on at least one poly licon, else 1."""
    return 0 if m["poly_licons"] > 0 and m["outside"] == 0 and m["under"] == 0 else 1


def line(gds, m):
    worst = ("none within %d nm" % LOOK_NM if m["worst_nm"] is None else
             "%.0f nm at (%.3f, %.3f) um" % (m["worst_nm"], *m["worst_at_um"]))
    return (f"npc_check: {gds}: {m['poly_licons']} poly licons, {m['outside']} not inside npc, "
            f"{m['under']} edges under {ENCLOSURE_NM} nm, worst enclosure {worst}")


def main(argv):
    if len(argv) != 1:
        print("usage: layout/npc_check.py GDS", file=sys.stderr)
        return 2
    try:
        m = measure(argv[0])
    except ValueError as e:
        print(f"npc_check: {e}", file=sys.stderr)
        return 2
    print(line(argv[0], m), flush=True)
    if m["poly_licons"] == 0:
        print("npc_check: no poly licon found: a wrong layer map or an empty block", file=sys.stderr)
    return verdict(m)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
