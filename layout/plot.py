import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parent.parent

# Drawn bottom to top: (name, GDS layer, datatype, colour, opacity)
LAYERS = [
    ("nwell", 64, 20, "#c8e6c9", 0.6),
    ("diff", 65, 20, "#2e7d32", 0.8),
    ("tap", 65, 44, "#795548", 0.8),
    ("poly", 66, 20, "#d32f2f", 0.7),
    ("res_high_po body", 66, 13, "#ff8a65", 0.9),
    ("li", 67, 20, "#7b1fa2", 0.35),
    ("met1", 68, 20, "#1e88e5", 0.35),
    ("met2", 69, 20, "#f9a825", 0.45),
    ("met3", 70, 20, "#00897b", 0.25),
    ("capm", 89, 44, "#455a64", 0.45),
    ("met4", 71, 20, "#e91e63", 0.7),
]


def main(name):
    source, output = ROOT / f"build/gds/{name}.gds", ROOT / f"doc/{name}.png"
    top = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    height = 9.6
    figure, axes = plt.subplots(figsize=(min(9.6, max(4.0, height * (x1 - x0) / (y1 - y0) + 1.6)), height))
    handles = []
    for layer_name, layer, datatype, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in top.get_polygons(layer=layer, datatype=datatype)]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=layer_name))

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(name)
    axes.legend(handles=handles, loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    print(f"{output.relative_to(ROOT)}: {output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["whirl_core"]:
        main(name)
