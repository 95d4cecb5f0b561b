"""Draw the column's blocks into build/gds/{cell}.gds."""

import argparse
import importlib
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

CELLS = ["pixel", "cal_ota", "ref_mirror", "col_source", "fvf_buffer", "vref_gen"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        layout = importlib.import_module(name).draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(layout.cell)
        library.write_gds(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main()
