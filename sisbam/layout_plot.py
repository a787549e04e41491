"""Layout plot of a built GDS cell"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layers drawn, bottom first: (layer, datatype), colour, label
LAYERS = [
    ((31, 0), "#c8e6c9", "NWell"),
    ((1, 0), "#66bb6a", "Activ"),
    ((5, 0), "#e53935", "GatPoly"),
    ((8, 0), "#1e88e5", "Metal1"),
    ((10, 0), "#8e24aa", "Metal2"),
    ((30, 0), "#00897b", "Metal3"),
    ((50, 0), "#f4511e", "Metal4"),
    ((67, 0), "#6d4c41", "Metal5"),
    ((36, 0), "#fdd835", "MIM"),
    ((126, 0), "#546e7a", "TopMetal1"),
]


def plot(gds, cell_name, out):
    cells = {c.name: c for c in gdstk.read_gds(gds).cells}
    if cell_name not in cells:
        raise SystemExit(f"layout_plot: {gds} has no cell {cell_name}")
    cell = cells[cell_name]
    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 7.0
    fig, ax = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.6))

    # draw each layer flattened, thin layers opaque and plates translucent
    for (layer, datatype), colour, label in LAYERS:
        polygons = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        if not polygons:
            continue
        alpha = 0.35 if label in ("MIM", "TopMetal1", "Metal5", "NWell") else 0.8
        ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                         alpha=alpha, label=label))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell_name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    ax.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(out, dpi=110, bbox_inches="tight")
    print(f"layout_plot: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m sisbam.layout_plot GDS CELL OUT.png")
    plot(*sys.argv[1:])
