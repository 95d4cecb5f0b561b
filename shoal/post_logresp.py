"""Log response: worst decade's deviation from the fitted slope, in percent."""

import os
import sys
from pathlib import Path

from shoal.measure import MeasureError, log_slope_deviation

DECADES = (1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6)
# six points a decade from 10 pA to 1 uA, as the logresp bench writes them
SWEEP = tuple(float(f"{10 ** (step % 6 / 6):.4g}e{-11 + step // 6}") for step in range(31))


def read_points(path, currents=DECADES):
    """Read 'current volts' lines into the volts of each of currents; '*' lines are comments.

    Every one of currents must be there once, and no other.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        try:
            current, volts = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not two numbers: {line!r}") from None
        if current not in currents:
            raise MeasureError(f"{path}:{number}: {current:g} A is not a point of the sweep")
        if current in points:
            raise MeasureError(f"{path}:{number}: {current:g} A given twice")
        points[current] = volts
    missing = [current for current in currents if current not in points]
    if missing:
        raise MeasureError(f"{path}: no point at {', '.join(f'{m:g}' for m in missing)} A")
    return [points[current] for current in currents]


def report(path, label, currents=DECADES):
    """Print the slope and the worst decade of a points file; non-zero when it can't be read."""
    try:
        volts = read_points(path, currents)
        slope, worst, _ = log_slope_deviation(currents, volts)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print(f"slope_mv_per_decade = {1000 * slope:.2f}")
    print(f"deviation_pct = {worst:.2f}")
    return 0


def main():
    return report(Path(os.environ.get("SIGNOFF_DIR", ".")) / "logresp_points.txt", "logresp", SWEEP)


if __name__ == "__main__":
    sys.exit(main())
