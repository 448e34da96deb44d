"""The picture of the routed rx_logic, plots/rx_logic_layout.png: generated, never edited by hand.

Two steps, because KLayout's renderer and matplotlib live in different pythons here (`make flow`
runs both after the flow):
    $KLAYOUT_PY flow/plot_layout.py render build/flow/results/sky130hd/rx_logic/base/6_final.gds RAW.png
    build/venv/bin/python3 flow/plot_layout.py title RAW.png plots/rx_logic_layout.png TITLE
render draws the flow's final GDS (its routing, met1 to met5) in the kit's colours (sky130A.lyp) and
writes the block's size beside the picture (RAW.png.txt); title puts the title (the run that
made the GDS, the size, the figures) over it.
"""
import os
import sys

SIZE_PX = 900
# GDS layer/datatype of met1 ... met5 drawing and of the placement boundary in the kit's layer map.
ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}


def render(gds, out):
    import klayout.db as db
    import klayout.lay as lay

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                       "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout: no GDS at {gds} (flow/rx_logic.sh)")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot_layout: the kit's layer colours are not at {lyp}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # The routing alone (met1 to met5) and the block's outline: with the cells' own layers drawn too,
    # the picture is one colour.
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in ROUTING
        it.next()
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(2.0, 2.0)))
    view.save_image(out, SIZE_PX, SIZE_PX)
    return box


def title(raw, out, text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    img = plt.imread(raw)
    h, w = img.shape[:2]
    lines = text.split("\\n")
    head = 26 * len(lines) + 14
    fig = plt.figure(figsize=(w / 100, (h + head) / 100), dpi=100)
    ax = fig.add_axes([0, 0, 1, h / (h + head)])
    ax.imshow(img, interpolation="nearest")
    ax.set_axis_off()
    for k, line in enumerate(lines):
        fig.text(0.01, 1 - (20 + 26 * k) / (h + head), line, fontsize=11, va="center")
    fig.savefig(out, dpi=100, metadata={"Software": "flow/plot_layout.py (generated)"})
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "render":
        b = render(sys.argv[2], sys.argv[3])
        size = f"{b.width():.1f} x {b.height():.1f} um"
        with open(sys.argv[3] + ".txt", "w") as f:     # for the title step
            f.write(size)
        print(f"plot_layout: {sys.argv[3]} from {sys.argv[2]}, {size}")
    elif len(sys.argv) == 5 and sys.argv[1] == "title":
        title(sys.argv[2], sys.argv[3], sys.argv[4])
        print(f"plot_layout: {sys.argv[3]} ({os.path.getsize(sys.argv[3]) // 1024} kB)")
    else:
        raise SystemExit(__doc__)
