#!/usr/bin/env python3
"""Draw the column's drawn cells from their GDS files, as one PNG."""

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ["pixel", "col_source", "fvf_buffer", "cal_ota", "ref_mirror", "vref_gen"]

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

    figure = plt.figure(figsize=(10, 10), dpi=100)
    grid = figure.add_gridspec(4, 3, height_ratios=[2.2, 1, 1, 1.5])
    places = {"pixel": grid[0, 0], "col_source": grid[0, 1], "fvf_buffer": grid[0, 2],
              "cal_ota": grid[1, :], "ref_mirror": grid[2, :], "vref_gen": grid[3, :]}
    for name in CELLS:
        path = pathlib.Path(arguments.gds) / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"{path} is missing; run make layout")
        polygons = cell_polygons(path, name)
        if not polygons:
            raise SystemExit(f"{path}: cell {name} is empty")
        axes = figure.add_subplot(places[name])
        for (layer, datatype), _, colour, alpha in STYLES:
            shapes = [polygon.points for polygon in polygons
                      if (polygon.layer, polygon.datatype) == (layer, datatype)]
            if shapes:
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                                   alpha=alpha))
        low = min(point[0] for polygon in polygons for point in polygon.points)
        high = max(point[0] for polygon in polygons for point in polygon.points)
        bottom = min(point[1] for polygon in polygons for point in polygon.points)
        top = max(point[1] for polygon in polygons for point in polygon.points)
        axes.set_xlim(low, high)
        axes.set_ylim(bottom, top)
        axes.set_aspect("equal")
        axes.set_title(f"{name}, {high - low:.1f} um by {top - bottom:.1f} um", fontsize=9)
        axes.tick_params(labelsize=7)

    handles = [plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha)
               for _, _, colour, alpha in STYLES]
    figure.legend(handles, [label for _, label, _, _ in STYLES], loc="lower center", ncol=len(STYLES),
                  fontsize=8, frameon=False)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
