"""The pictures of the drawn blocks: plots/layout.png (dco_core) and plots/rx_logic_layout.png (the
routed rx_logic); generated, never edited by hand.

Two steps, because KLayout's renderer and matplotlib live in different pythons here (`make
layout-plot` and `make flow` run both):
    $KLAYOUT_PY layout/plot_layout.py render build/gds/dco_core.gds build/layout_raw.png
    $KLAYOUT_PY layout/plot_layout.py render-routing build/flow/.../6_final.gds build/flow/layout_raw.png
    build/venv/bin/python3 layout/plot_layout.py title RAW.png OUT.png TITLE
render draws every layer of the GDS in the kit's colours (sky130A.lyp); render-routing draws only
met1 to met5 and the placement boundary (with the standard cells' own layers the picture is one
colour), square. Both write the block's size beside the picture (RAW.png.txt); title puts the
title (the run that made the GDS, the size; a literal \\n starts a new line) over it.
"""
import os
import sys

WIDTH_PX, HEIGHT_PX = 1800, 430          # dco_core: a long, low block
ROUTED_PX = 900                          # rx_logic: a square core
# GDS layer/datatype of met1 ... met5 drawing and of the placement boundary in the kit's layer map.
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}


def render(gds, out, routing_only=False):
    import klayout.db as db
    import klayout.lay as lay

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no GDS at {gds} (make gds)")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot_layout: the kit's layer colours are not at {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if routing_only:
        it = view.begin_layers()
        while not it.at_end():
            node = it.current()
            node.visible = (node.source_layer, node.source_datatype) in ROUTING
            it.next()
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    if routing_only:
        view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
        view.save_image(out, ROUTED_PX, ROUTED_PX)
    else:
        view.zoom_box(box.enlarged(db.DVector(0.5, 0.5)))
        view.save_image(out, WIDTH_PX, HEIGHT_PX)
    return box


def title(raw, out, text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    img = plt.imread(raw)
    h, w = img.shape[:2]
    lines = text.split("\\n")
    if len(lines) == 1:                      # one line across the wide dco_core picture
        head, first, step, size = 60, 30, 0, 13
    else:
        head, first, step, size = 26 * len(lines) + 14, 20, 26, 11
    fig = plt.figure(figsize=(w / 100, (h + head) / 100), dpi=100)
    ax = fig.add_axes([0, 0, 1, h / (h + head)])
    ax.imshow(img, interpolation="nearest")
    ax.set_axis_off()
    for k, line in enumerate(lines):
        fig.text(0.01, 1 - (first + step * k) / (h + head), line, fontsize=size, va="center")
    fig.savefig(out, dpi=100, metadata={"Software": "layout/plot_layout.py (generated)"})
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] in ("render", "render-routing"):
        b = render(sys.argv[2], sys.argv[3], routing_only=sys.argv[1] == "render-routing")
        size = f"{b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2"
        with open(sys.argv[3] + ".txt", "w") as f:     # for the title step
            f.write(size)
        print(f"plot_layout: {sys.argv[3]} from {sys.argv[2]}, {size}")
    elif len(sys.argv) == 5 and sys.argv[1] == "title":
        title(sys.argv[2], sys.argv[3], sys.argv[4])
        print(f"plot_layout: {sys.argv[3]} ({os.path.getsize(sys.argv[3]) // 1024} kB)")
    else:
        raise SystemExit(__doc__)
