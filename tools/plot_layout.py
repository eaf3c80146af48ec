"""Plot a drawn cell's GDS as a small PNG with its port labels."""

import argparse
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# LAYERS
# drawn bottom to top: (layer, datatype), name, fill colour, alpha
PLOTTED = [
    ((31, 0), "NWell", "#c8e6c9", 0.5),
    ((1, 0), "Activ", "#2e7d32", 0.6),
    ((14, 0), "pSD", "#f9a825", 0.25),
    ((5, 0), "GatPoly", "#c62828", 0.7),
    ((8, 0), "Metal1", "#1565c0", 0.35),
    ((10, 0), "Metal2", "#6a1b9a", 0.3),
    ((30, 0), "Metal3", "#00838f", 0.3),
    ((50, 0), "Metal4", "#ad1457", 0.3),
    ((67, 0), "Metal5", "#8d6e63", 0.35),
    ((36, 0), "MIM", "#fb8c00", 0.3),
    ((126, 0), "TopMetal1", "#546e7a", 0.3),
    ((134, 0), "TopMetal2", "#37474f", 0.25),
]
PIN_DATATYPE = 25
WIDTH_INCHES = 7.0
DPI = 100


def read_top(path):
    """The single top cell of a GDS file."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells, expected 1")
    return tops[0]


def shapes_by_layer(cell):
    """Flattened polygons of the cell, keyed by (layer, datatype)."""
    found = {}
    for polygon in cell.get_polygons():
        found.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return found


def port_labels(cell):
    """Text on a metal pin datatype in the top cell."""
    return [label for label in cell.labels if label.texttype == PIN_DATATYPE]


def plot(cell, out):
    shapes = shapes_by_layer(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = min(WIDTH_INCHES, max(2.5, 0.75 * WIDTH_INCHES * (y1 - y0) / (x1 - x0) + 1.2))
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, height))

    # LAYERS
    handles = []
    for key, name, colour, alpha in PLOTTED:
        if key not in shapes:
            continue
        collection = PolyCollection(shapes[key], facecolors=colour, edgecolors=colour,
                                    linewidths=0.3, alpha=alpha, label=name)
        axes.add_collection(collection)
        handles.append(collection)

    # PORTS
    for label in port_labels(cell):
        x, y = label.origin
        axes.plot(x, y, "k+", markersize=6)
        axes.annotate(label.text, (x, y), xytext=(3, 3), textcoords="offset points",
                      fontsize=9, weight="bold")

    margin = 0.03 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    args = parser.parse_args()
    try:
        cell = read_top(args.gds)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"plot_layout: {args.gds}: {error}")
    if cell.bounding_box() is None:
        sys.exit(f"plot_layout: {args.gds}: cell {cell.name} is empty")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    plot(cell, args.png)


if __name__ == "__main__":
    main()
