"""The picture of the drawn dco_core, plots/layout.png: generated, never edited by hand.

Two steps, because KLayout's renderer and matplotlib live in different pythons here (`make
layout-plot` runs both):
    $KLAYOUT_PY layout/plot_layout.py render build/gds/dco_core.gds build/layout_raw.png
    build/venv/bin/python3 layout/plot_layout.py title build/layout_raw.png plots/layout.png TITLE
render draws every layer of the GDS in the kit's colours (sky130A.lyp) and writes the block's
size beside the picture (RAW.png.txt); title puts the title (the script, the commit that drew
the GDS, the size) over it.
"""
import os
import sys

WIDTH_PX, HEIGHT_PX = 1800, 430


def render(gds, out):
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
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(0.5, 0.5)))
    view.save_image(out, WIDTH_PX, HEIGHT_PX)
    return box


def title(raw, out, text):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    img = plt.imread(raw)
    h, w = img.shape[:2]
    fig = plt.figure(figsize=(w / 100, (h + 60) / 100), dpi=100)
    ax = fig.add_axes([0, 0, 1, h / (h + 60)])
    ax.imshow(img, interpolation="nearest")
    ax.set_axis_off()
    fig.text(0.01, 1 - 30 / (h + 60), text, fontsize=13, va="center")
    fig.savefig(out, dpi=100, metadata={"Software": "layout/plot_layout.py (generated)"})
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "render":
        b = render(sys.argv[2], sys.argv[3])
        size = f"{b.width():.2f} x {b.height():.2f} um = {b.width() * b.height():.0f} um2"
        with open(sys.argv[3] + ".txt", "w") as f:     # for the title step
            f.write(size)
        print(f"plot_layout: {sys.argv[3]} from {sys.argv[2]}, {size}")
    elif len(sys.argv) == 5 and sys.argv[1] == "title":
        title(sys.argv[2], sys.argv[3], sys.argv[4])
        print(f"plot_layout: {sys.argv[3]} ({os.path.getsize(sys.argv[3]) // 1024} kB)")
    else:
        raise SystemExit(__doc__)
