"""Layout plot"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

LAYERS = [
    ((64, 20), "n-well", "#d8d0a0"),
    ((65, 20), "diffusion", "#3c9a3c"),
    ((65, 44), "tap", "#7a5c2e"),
    ((86, 20), "poly resistor", "#f0b0c0"),
    ((66, 20), "poly", "#c02020"),
    ((68, 20), "met1", "#3050d0"),
    ((69, 20), "met2", "#b040c0"),
    ((70, 20), "met3", "#20a0a0"),
    ((71, 20), "met4", "#808080"),
    ((89, 44), "MIM", "#e08020"),
]


def main():
    parser = argparse.ArgumentParser(description="Plot the drawn layers of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="")
    args = parser.parse_args()

    # Read the top cell
    library = gdstk.read_gds(args.gds)
    tops = [cell for cell in library.top_level() if not args.cell or cell.name == args.cell]
    if not tops:
        sys.exit(f"plot: no cell {args.cell or 'at the top'} in {args.gds}")
    cell = tops[0]
    print(f"plot: {cell.name} from {args.gds}", flush=True)

    # Draw each layer as one collection
    figure, axes = plt.subplots(figsize=(6.0, 7.0), dpi=110)
    handles = []
    for (number, purpose), name, colour in LAYERS:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=number, datatype=purpose)]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55, linewidths=0))
        handles.append(Patch(color=colour, alpha=0.55, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()

    # Write the image
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"plot: wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
