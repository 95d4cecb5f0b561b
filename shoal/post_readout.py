"""Log response read at 8 MHz: row 0 sampled as the converter does, one record a decade."""

import os
import sys
from pathlib import Path

import numpy as np

from shoal.measure import MeasureError, log_slope_deviation, read_wrdata
from shoal.post_logresp import read_points

VECTORS = ("v(out)", "v(sel0)", "v(xdut.xpixels.xrow0.pd)")
RECORDS = {
    1e-11: "readout_10pa.txt",
    1e-10: "readout_100pa.txt",
    1e-9: "readout_1na.txt",
    1e-8: "readout_10na.txt",
    1e-7: "readout_100na.txt",
    1e-6: "readout_1ua.txt",
}

OPERATING_POINTS = "readout_pd_dc.txt"

SAMPLE_DELAY = 109.375e-9

# The select edge couples into pd for a nanosecond or two, so the kick is
# read from just before the edge to a point where that has passed.
KICK_BEFORE = 2e-9
KICK_AFTER = 10e-9


def select_edges(t, select):
    """Times at which the select line rises through half its swing."""
    if select.max() - select.min() < 0.5:
        raise MeasureError("the select line never switches")
    level = 0.5 * (select.max() + select.min())
    above = select > level
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = (level - select[index]) / (select[index + 1] - select[index])
        edges.append(float(t[index] + fraction * (t[index + 1] - t[index])))
    return edges


def samples(t, out, select):
    """Select edges and the output SAMPLE_DELAY after each, for every read the record holds."""
    edges = [edge for edge in select_edges(t, select)
             if edge - KICK_BEFORE >= t[0] and edge + SAMPLE_DELAY <= t[-1]]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} complete reads in the record, at least 2 needed")
    level = 0.5 * (select.max() + select.min())
    for edge in edges:
        window = (t > edge + 2e-9) & (t <= edge + SAMPLE_DELAY)
        if not np.all(select[window] > level):
            raise MeasureError(f"the row is deselected before its sample at {edge * 1e9:.1f} ns")
    return edges, np.interp(np.array(edges) + SAMPLE_DELAY, t, out)


def kick(t, pixel, edge):
    """Fall of the pixel node from just before a select edge to KICK_AFTER past it (V)."""
    return float(np.interp(edge - KICK_BEFORE, t, pixel) - np.interp(edge + KICK_AFTER, t, pixel))


def measure(folder):
    """Samples of each decade's record, the kick at 1 nA, and pd's error at the sample.

    A record holds the last tenth of its run. Returns a dict of current to
    (last sample, last minus the one before, last minus the first in the
    record), in volts, the kick (V) after the last select edge at 1 nA, and a
    dict of current to pd at the last sample less pd at the operating point (V).
    """
    results = {}
    pixel_error = {}
    kick_1na = None
    operating = dict(zip(sorted(RECORDS), read_points(Path(folder) / OPERATING_POINTS)))
    for current, name in RECORDS.items():
        t, vectors = read_wrdata(Path(folder) / name, VECTORS)
        out, select, pixel = (vectors[vector] for vector in VECTORS)
        edges, sampled = samples(t, out, select)
        results[current] = (float(sampled[-1]), float(sampled[-1] - sampled[-2]),
                            float(sampled[-1] - sampled[0]))
        pixel_error[current] = float(np.interp(edges[-1] + SAMPLE_DELAY, t, pixel)
                                     - operating[current])
        if current == 1e-9:
            kick_1na = kick(t, pixel, edges[-1])
    return results, kick_1na, pixel_error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results, kick_1na, pixel_error = measure(folder)
        currents = sorted(results)
        slope, worst, _ = log_slope_deviation(currents, [results[current][0] for current in currents])
    except MeasureError as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1

    # periodic steady state from 1 nA up, drift left in the two dark decades
    change = max(abs(results[current][1]) for current in currents if current >= 1e-9)
    print(f"slope_mv_per_decade = {1000 * slope:.2f}")
    print(f"deviation_pct = {worst:.2f}")
    print(f"sample_change_mv = {1000 * change:.4f}")
    print(f"unsettled_1na_mv = {1000 * abs(results[1e-9][2]):.4f}")
    print(f"unsettled_100pa_mv = {1000 * abs(results[1e-10][2]):.4f}")
    print(f"unsettled_10pa_mv = {1000 * abs(results[1e-11][2]):.4f}")
    print(f"kick_mv_1na = {1000 * kick_1na:.2f}")
    worst = max(currents, key=lambda current: abs(pixel_error[current]))
    print(f"pd_error_10pa_mv = {1000 * pixel_error[1e-11]:.2f}")
    print(f"pd_error_mv = {1000 * pixel_error[worst]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
