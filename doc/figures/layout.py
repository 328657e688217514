import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = [("dxccii", "conveyor (dxccii)", 20), ("ota", "OTA", 5)]

# Layer, GDS number, colour, opacity; drawn in this order
LAYERS = [
    ("nwell", (64, 20), "#d8d0a0", 0.5),
    ("diff", (65, 20), "#2ca02c", 0.6),
    ("tap", (65, 44), "#1f6f1f", 0.6),
    ("poly", (66, 20), "#d62728", 0.6),
    ("li", (67, 20), "#9467bd", 0.35),
    ("m1", (68, 20), "#1f77b4", 0.35),
    ("m2", (69, 20), "#ff7f0e", 0.35),
    ("m3", (70, 20), "#8c564b", 0.35),
]

parser = argparse.ArgumentParser(description="Drawn conveyor and OTA, main layers")
parser.add_argument("--run", required=True, type=Path, help="sign-off run folder of lumquad, build/signoff/lumquad")
parser.add_argument("--label", required=True, help="name of the run, printed in the figure")
parser.add_argument("--gds", type=Path, help="folder of dxccii.gds and ota.gds; build/gds beside the run by default")
parser.add_argument("--output", type=Path, default=Path(__file__).with_name("layout.png"))
args = parser.parse_args()
# make layout writes build/gds, two levels above the run folder, and sign-off reads the cells from there.
args.gds = args.gds or args.run.resolve().parent.parent / "gds"


def shapes(name):
    """Merged shapes of each main layer, cut into trapezoids so that no polygon has a hole."""
    path = args.gds / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"layout: no {path}; run make layout")
    layout = db.Layout()
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if len(tops) != 1:
        sys.exit(f"layout: {path} has no top cell {name}")
    found = {}
    for layer, number, _, _ in LAYERS:
        index = layout.find_layer(*number)
        if index is None:
            continue
        region = db.Region(tops[0].begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
        found[layer] = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                        for polygon in region.each()]
    if not found.get("diff") or not found.get("poly") or not found.get("m1"):
        sys.exit(f"layout: {path} lacks diffusion, poly or metal 1")
    return found, tops[0].dbbox()


# PLOT
cells = [(shapes(name), title, bar) for name, title, bar in CELLS]
widths = [box.width() / box.height() for (_, box), _, _ in cells]
figure, panels = plt.subplots(1, 2, figsize=(5.2, 6.4), dpi=100, gridspec_kw={"width_ratios": widths})
for axes, ((found, box), title, bar) in zip(panels, cells):
    for layer, _, colour, opacity in LAYERS:
        if layer in found:
            axes.add_collection(PolyCollection(found[layer], facecolors=colour, edgecolors="none", alpha=opacity))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom - 0.08 * box.height(), box.top)
    axes.set_aspect("equal")
    axes.set_xticks([])
    axes.set_yticks([])

    # Scale bar
    x0 = box.left + 0.05 * box.width()
    y0 = box.bottom - 0.045 * box.height()
    axes.plot([x0, x0 + bar], [y0, y0], color="black", linewidth=2)
    axes.text(x0 + bar / 2, y0 - 0.01 * box.height(), f"{bar} um", ha="center", va="top", fontsize=8)
    axes.set_title(f"{title}\n{box.width():.1f} x {box.height():.1f} um", fontsize=9)

handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=opacity) for _, _, colour, opacity in LAYERS]
figure.legend(handles, [layer for layer, _, _, _ in LAYERS], loc="lower center", ncol=len(LAYERS), fontsize=7,
              frameon=False, bbox_to_anchor=(0.5, 0.03))
figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=8)
figure.tight_layout(rect=(0, 0.07, 1, 1))
figure.savefig(args.output)
print(f"layout: wrote {args.output}")
