"""A dark and a bright row read in the first frame after the burst, against their settled reads."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from shoal.measure import MeasureError, read_wrdata
from shoal.measure import read_points as read_keyed_points

POINTS = "recovery_points.txt"
PIXELS = "recovery_pixels.txt"
DARK_PIXEL = "v(xdut.xpixels.xrow14.pd)"
BRIGHT_PIXEL = "v(xdut.xpixels.xrow15.pd)"

# every line of the bench, as (what, which row)
KEYS = tuple((what, row) for what in ("burst", "settled", "decade", "store", "settled_pd",
                                      "decade_pd", "deselect") for row in ("dark", "bright"))
KEYS += (("frame",),)

LIMIT = 0.05
# A decade less light than this would be a broken bench, not a slope.
LEAST_SLOPE = 0.02
# The photodiode's charge sharing moves pd within a microsecond of the deselect, so the time
# constant is taken from there on.
SHARING = 1e-6


def read_points(path):
    """Values of the lines 'what row value' and 'frame value' that the bench writes."""
    return read_keyed_points(path, KEYS)


def slopes(points):
    """Volts per decade at out for each row, from its settled read and the one a decade nearer 1 nA.

    The column falls as light rises, so the dark row's decade reads lower and the bright row's
    higher.
    """
    result = {"dark": points["settled dark"] - points["decade dark"],
              "bright": points["decade bright"] - points["settled bright"]}
    for row, slope in result.items():
        if not slope > LEAST_SLOPE:
            raise MeasureError(f"a decade of light moves the {row} row's output by {slope:.4f} V")
    return result


def recovery(t, pixel, settled, decade, start, end):
    """Time constant of pd's approach to its settled level, and when it comes within LIMIT.

    The error from the settled level is followed from SHARING after start (the row's deselect)
    to end (the frame). The time constant is that of the tail, taken from where the error falls
    to twice LIMIT of pd's own decade to where it falls to a quarter of LIMIT, or to the end of
    the record. pd is within LIMIT once the error stays below it, and past the end of the record
    that time is extrapolated with the time constant. Returns (time constant or None where pd is
    within a quarter of LIMIT from the start, time within LIMIT) in seconds.
    """
    window = (t >= start + SHARING) & (t <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError("the pixel record does not cover the recovery")
    times = t[window]
    error = np.abs(settled - pixel[window])
    threshold = LIMIT * abs(settled - decade)

    tau = None
    if error[0] > threshold / 4:
        near = np.nonzero(error <= 2 * threshold)[0]
        first = near[0] if near.size else 0
        close = np.nonzero(error[first:] <= threshold / 4)[0]
        last = first + close[0] if close.size else error.size - 1
        if not (last > first and 0 < error[last] < error[first]):
            raise MeasureError("pd does not approach its settled level")
        tau = float((times[last] - times[first]) / math.log(error[first] / error[last]))

    outside = np.nonzero(error > threshold)[0]
    if outside.size == 0:
        within = float(times[0])
    elif outside[-1] < times.size - 1:
        within = float(times[outside[-1] + 1])
    else:
        within = float(times[-1]) + tau * math.log(error[-1] / threshold)
    return tau, within


def measure(folder):
    """Figures of one run of the bench.

    Each row's error is its read in the first frame less its settled read, and its percentage
    is the error's size in that row's own decade at out. The wait needed comes from the dark
    row's pd alone, against pd's decade, and is an estimate for the column.
    """
    folder = Path(folder)
    points = read_points(folder / POINTS)
    slope = slopes(points)
    errors = {row: points[f"burst {row}"] - points[f"settled {row}"] for row in slope}
    percent = {row: 100 * abs(errors[row]) / slope[row] for row in slope}

    t, vectors = read_wrdata(folder / PIXELS, (DARK_PIXEL, BRIGHT_PIXEL))
    tau, within = recovery(t, vectors[DARK_PIXEL], points["settled_pd dark"],
                           points["decade_pd dark"], points["deselect dark"], points["frame"])
    wait = points["frame"] - points["deselect bright"]
    if not wait > 0:
        raise MeasureError("the frame does not follow the burst")
    result = {
        "recovery_dark_pct": percent["dark"],
        "recovery_bright_pct": percent["bright"],
        "recovery_pct": max(percent.values()),
        "recovery_dark_mv": 1000 * errors["dark"],
        "recovery_bright_mv": 1000 * errors["bright"],
        "slope_dark_mv": 1000 * slope["dark"],
        "slope_bright_mv": 1000 * slope["bright"],
        "store_dark_v": points["store dark"],
        "store_bright_v": points["store bright"],
        "wait_us": 1e6 * wait,
        "wait_needed_us": 1e6 * max(0.0, within - points["deselect bright"]),
    }
    if tau is not None:
        result["tau_dark_us"] = 1e6 * tau
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = measure(folder)
    except MeasureError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
