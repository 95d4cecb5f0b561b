#!/usr/bin/env python3
"""Draw the core's three cells side by side from their GDS files, as a PNG."""

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ["pixel", "cal_ota", "ref_mirror"]
GAP_UM = 4.0

# drawn layers, bottom to top
STYLES = [
    ((64, 20), "nwell", "#c8e6c9", 0.5),
    ((65, 20), "diff", "#66bb6a", 0.7),
    ((65, 44), "tap", "#2e7d32", 0.7),
    ((66, 20), "poly", "#e53935", 0.7),
    ((67, 20), "li", "#8e24aa", 0.45),
    ((68, 20), "met1", "#1e88e5", 0.4),
    ((69, 20), "met2", "#fb8c00", 0.35),
    ((70, 20), "met3", "#90a4ae", 0.3),
    ((89, 44), "capm", "#6d4c41", 0.3),
    ((71, 20), "met4", "#fdd835", 0.25),
]


def cell_polygons(path, name):
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"{path}: no cell {name}")
    return cells[name].get_polygons()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="folder of {cell}.gds")
    parser.add_argument("png")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(9, 4.5), dpi=110)
    offset = 0.0
    for name in CELLS:
        path = pathlib.Path(arguments.gds) / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"{path} is missing; run make layout")
        polygons = cell_polygons(path, name)
        if not polygons:
            raise SystemExit(f"{path}: cell {name} is empty")
        low = min(point[0] for polygon in polygons for point in polygon.points)
        high = max(point[0] for polygon in polygons for point in polygon.points)
        bottom = min(point[1] for polygon in polygons for point in polygon.points)
        top = max(point[1] for polygon in polygons for point in polygon.points)
        for (layer, datatype), _, colour, alpha in STYLES:
            shapes = [polygon.points - (low - offset, bottom) for polygon in polygons
                      if (polygon.layer, polygon.datatype) == (layer, datatype)]
            if shapes:
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                                   alpha=alpha))
        axes.text(offset + (high - low) / 2, top - bottom + 0.8,
                  f"{name}  {high - low:.1f} x {top - bottom:.1f} um", ha="center", fontsize=9)
        offset += high - low + GAP_UM

    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha)
               for _, _, colour, alpha in STYLES]
    axes.legend(handles, [label for _, label, _, _ in STYLES], loc="upper left",
                bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
