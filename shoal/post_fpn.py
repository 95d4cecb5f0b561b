"""Pixel FPN at the reference current, in percent of a decade."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from shoal.measure import MeasureError, rms_in_decades

ROWS = 16


def finite(fields):
    values = tuple(float(field) for field in fields)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("non-finite value")
    return values


def read_points(path):
    """Rows 'row K store uncalibrated calibrated' and one 'slope before after' line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = {}
    slope = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        try:
            if fields[0] == "row" and len(fields) == 5:
                row = int(fields[1])
                if row in rows or not 0 <= row < ROWS:
                    raise MeasureError(f"{path}:{number}: row {row} out of range or repeated")
                rows[row] = finite(fields[2:])
            elif fields[0] == "slope" and len(fields) == 3 and slope is None:
                # a decade more photocurrent lowers the output
                before, after = finite(fields[1:])
                slope = before - after
            else:
                raise MeasureError(f"{path}:{number}: not a row or slope line: {line!r}")
        # MeasureError is itself a ValueError, so it is let through unchanged
        except MeasureError:
            raise
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
    if len(rows) != ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, not {ROWS}")
    if slope is None:
        raise MeasureError(f"{path}: no slope line")
    table = np.array([rows[row] for row in range(ROWS)])
    return table[:, 0], table[:, 1], table[:, 2], slope


def figures(path):
    stores, uncalibrated, calibrated, slope = read_points(path)
    if not slope > 0.02:
        raise MeasureError(f"a decade of photocurrent moved out by {slope:.4f} V")
    return {
        "residual_pct": rms_in_decades(calibrated, slope),
        "uncal_pct": rms_in_decades(uncalibrated, slope),
        "slope_mv_per_decade": 1000 * slope,
        "store_spread_mv": 1000 * (stores.max() - stores.min()),
    }


def main():
    try:
        result = figures(Path(os.environ.get("SIGNOFF_DIR", ".")) / "fpn_points.txt")
    except MeasureError as error:
        print(f"fpn: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
