"""Calibration loop settling: the worse of the two starts, against the long run's final value."""

import os
import sys
from pathlib import Path

import numpy as np

from shoal.measure import MeasureError, read_wrdata, settle_time

STORE = "v(xdut.xpixels.xrow0.store)"
TOLERANCE = 0.5e-3

# The hold is closed from the start, so the store is judged 40 us into each run.
JUDGED = 40e-6

# The final value is the long run's mean over its last 10 us. A store that still moves by more
# than this there has no final value yet.
FINAL_WINDOW = 10e-6
FINAL_SPREAD = 0.1e-3

# The deck starts the store 30 mV below and above its final value. A record that
# moves less than half of that, or the wrong way, comes from a loop that does not
# work or from swapped files, and would otherwise read as settled at once.
LEAST_MOVE = 15e-3
DIRECTIONS = {"below": 1.0, "above": -1.0}


def read_store(path):
    t, vectors = read_wrdata(path, [STORE])
    store = vectors[STORE]
    # read_wrdata takes three columns for a complex vector, which no transient writes
    if np.iscomplexobj(store):
        raise MeasureError(f"{path.name} holds a complex vector")
    return t, store


def final_value(folder):
    t, store = read_store(Path(folder) / "calloop_final.txt")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("calloop_final.txt: the times do not rise")
    if t[0] > 0 or t[-1] < 2 * FINAL_WINDOW:
        raise MeasureError("calloop_final.txt is too short for its final window")
    window = t >= t[-1] - FINAL_WINDOW
    if np.ptp(store[window]) > FINAL_SPREAD:
        raise MeasureError(f"the long run's store moves by {1e3 * np.ptp(store[window]):.3f} mV "
                           "over its last 10 us, so it has no final value")
    return float(np.mean(store[window]))


def loop_settling(folder):
    """Worse settling time (us) and worse error 40 us after the hold closes (mV)."""
    final = final_value(folder)
    times, errors = [], []
    for start, direction in DIRECTIONS.items():
        t, store = read_store(Path(folder) / f"calloop_{start}.txt")
        move = direction * (final - store[0])
        if not move >= LEAST_MOVE:
            raise MeasureError(
                f"the store started {start} starts {1000 * (store[0] - final):.1f} mV from "
                "its final value")
        if not (t[0] <= 0 and t[-1] > JUDGED):
            raise MeasureError(f"calloop_{start}.txt ends at {t[-1]:.6g} s, before 40 us")
        errors.append(abs(float(np.interp(JUDGED, t, store)) - final))
        times.append(settle_time(t, store, 0.0, TOLERANCE, final))
    return max(times) * 1e6, max(errors) * 1e3


def main():
    try:
        settle, error = loop_settling(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"calloop: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle:.3f}")
    print(f"error_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
