"""Loop settling of a dark row calibrated after a bright one, against the store's final value."""

import os
import sys
from pathlib import Path

import numpy as np

from shoal.measure import MeasureError, read_wrdata, settle_time
from shoal.measure import read_points as read_keyed_points

ROW = "darkcal_row.txt"
POINTS = "darkcal_points.txt"
STORE = "v(xdut.xpixels.xrow2.store)"
PIXEL = "v(xdut.xpixels.xrow2.pd)"
KEYS = ("close", "shipped_open", "final_from", "final_to")

TOLERANCE = 0.5e-3
# The final value is the store's mean over the last window of a long hold. A store that still
# moves by more than this there has no final value yet.
FINAL_SPREAD = 0.1e-3


def read_points(path):
    """Times of the lines 'what value' that the bench writes, in seconds, in the order of KEYS."""
    values = read_keyed_points(path, [(key,) for key in KEYS])
    times = [values[key] for key in KEYS]
    if not all(early < late for early, late in zip(times, times[1:])):
        raise MeasureError(f"{path}: the times are not in the order {', '.join(KEYS)}")
    return values


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], on the record's own points and both ends."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / (stop - start)), values


def dark_row_settling(folder):
    """Store error when the sequencer opens the hold (mV), its settling time and pd's gap (us, mV)."""
    folder = Path(folder)
    points = read_points(folder / POINTS)
    t, vectors = read_wrdata(folder / ROW, [STORE, PIXEL])
    store, pixel = vectors[STORE], vectors[PIXEL]
    if np.iscomplexobj(store) or np.iscomplexobj(pixel):
        raise MeasureError(f"{ROW} holds a complex vector")
    if not (t[0] <= points["close"] and points["final_to"] <= t[-1] * (1 + 1e-9)):
        raise MeasureError(f"{ROW} ends at {t[-1]:.6g} s, before the final window")

    final, window = window_mean(t, store, points["final_from"], points["final_to"])
    if np.ptp(window) > FINAL_SPREAD:
        raise MeasureError(f"the store moves by {1e3 * np.ptp(window):.3f} mV over the final "
                           "window, so it has no final value")
    final_pixel, _ = window_mean(t, pixel, points["final_from"], points["final_to"])

    shipped = float(np.interp(points["shipped_open"], t, store))
    error = abs(shipped - final)
    closed = t <= points["final_to"]
    settled = settle_time(t[closed], store[closed], points["close"], TOLERANCE, final)
    gap = float(np.interp(points["close"], t, pixel)) - final_pixel
    return 1e3 * error, 1e6 * (settled - points["close"]), 1e3 * gap


def main():
    try:
        error, settle, gap = dark_row_settling(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"darkcal: {error}", file=sys.stderr)
        return 1
    print(f"error_mv = {error:.4f}")
    print(f"settle_us = {settle:.3f}")
    print(f"pd_gap_mv = {gap:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
