"""Draw the datasheet's curves from the runs that `make datasheet-plots` leaves in build/datasheet."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from shoal import post_calloop, post_fpn, post_logresp, post_step  # noqa: E402
from shoal.measure import (MeasureError, log_slope_deviation, read_wrdata,  # noqa: E402
                           rms_in_decades, settle_time)

CORNERS = ("tt", "slow", "fast", "fast_low")

# signoff sim draws two mismatch samples at least, and the FPN curve shows the first (seed 1)
FPN_SAMPLE = 1

LOOP_TOLERANCE = 0.5e-3
STARTS = ("below", "above")

# 640 by 420 pixels
SIZE = (6.4, 4.2)
DPI = 100

HEADER = re.compile(r"^\* ([A-Za-z_]\w*)(, extracted by Magic)?\s*$")


def run_folder(runs, call, bench, corner):
    """Folder of one bench run under the out folder of one signoff sim call."""
    return Path(runs) / call / "spec" / bench / corner


def netlist_kind(folder):
    """'extracted' or 'schematic', from the cell headers that signoff writes into cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    kinds = set()
    for line in path.read_text().splitlines():
        match = HEADER.match(line)
        if match:
            kinds.add("extracted" if match.group(2) else "schematic")
    if not kinds:
        raise MeasureError(f"{path}: no cell headers")
    if len(kinds) > 1:
        raise MeasureError(f"{path}: extracted and schematic cells mixed")
    return kinds.pop()


def read_log_response(runs):
    """Buffer output at each decade of photocurrent, its slope and worst decade, a corner each."""
    curves, kinds = {}, set()
    for corner in CORNERS:
        folder = run_folder(runs, "logresp", "logresp", corner)
        volts = post_logresp.read_points(folder / "logresp_points.txt", post_logresp.SWEEP)
        slope, worst, _ = log_slope_deviation(post_logresp.SWEEP, volts)
        curves[corner] = {"volts": volts, "slope": slope, "worst_pct": worst}
        kinds.add(netlist_kind(folder))
    if len(kinds) > 1:
        raise MeasureError("logresp corners ran on different netlists")
    return {"curves": curves, "kind": kinds.pop()}


def read_fpn(runs):
    """Outputs before and after calibration (V), the slope (V a decade) and both spreads."""
    folder = run_folder(runs, "fpn", "fpn", f"tt_sample_{FPN_SAMPLE}")
    _, uncalibrated, calibrated, slope = post_fpn.read_points(folder / "fpn_points.txt")
    if not slope > 0.02:
        raise MeasureError(f"a decade of photocurrent moved out by {slope:.4f} V")
    return {"uncalibrated": uncalibrated, "calibrated": calibrated, "slope": slope,
            "uncalibrated_pct": rms_in_decades(uncalibrated, slope),
            "calibrated_pct": rms_in_decades(calibrated, slope),
            "kind": netlist_kind(folder)}


def read_loop(runs):
    """Row 0's store against time, started below and above its final value, and its settling."""
    folder = run_folder(runs, "tt", "calloop", "tt")
    final = post_calloop.final_value(folder)
    records = {}
    for start in STARTS:
        t, store = post_calloop.read_store(folder / f"calloop_{start}.txt")
        records[start] = {"t": t, "store": store,
                          "settle": settle_time(t, store, 0.0, LOOP_TOLERANCE, final)}
    return {"records": records, "final": final, "kind": netlist_kind(folder)}


def read_step(runs):
    """The step bench's record (time and the vectors of post_step.VECTORS) and its two edges."""
    folder = run_folder(runs, "tt", "step", "tt")
    t, vectors = read_wrdata(folder / post_step.RECORD, post_step.VECTORS)
    if any(np.iscomplexobj(values) for values in vectors.values()):
        raise MeasureError(f"{post_step.RECORD} holds a complex vector")
    edges = post_step.measure_edges(t, *(vectors[name] for name in post_step.VECTORS))
    return {"t": t, "vectors": vectors, "kind": netlist_kind(folder),
            "edges": {edge["direction"]: edge for edge in edges}}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_log_response(data, target):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = data["curves"][corner]
        label = (f"{corner}: {1000 * curve['slope']:.1f} mV a decade, "
                 f"worst decade {curve['worst_pct']:.2f}%")
        axis.semilogx(post_logresp.SWEEP, curve["volts"], ".-", label=label)
        print(f"logresp {corner}: slope {1000 * curve['slope']:.2f} mV a decade, worst decade "
              f"{curve['worst_pct']:.2f}%, {curve['volts'][0]:.4f} V at 10 pA, "
              f"{curve['volts'][-1]:.4f} V at 1 uA")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("buffer output (V)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Row 0 log response (logresp bench, tt, slow, fast and fast_low, {data['kind']})",
                   fontsize=9)
    save(figure, target)


def plot_fpn(data, target):
    uncalibrated, calibrated = data["uncalibrated"], data["calibrated"]
    rows = np.arange(uncalibrated.size)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(rows, 1000 * (uncalibrated - uncalibrated.mean()), "o",
              label=f"before calibration, {data['uncalibrated_pct']:.2f}% of a decade RMS")
    axis.plot(rows, 1000 * (calibrated - calibrated.mean()), "s",
              label=f"after calibration, {data['calibrated_pct']:.3f}% of a decade RMS")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xticks(rows)
    axis.set_xlabel("row")
    axis.set_ylabel("buffer output less the column mean (mV)")
    axis.legend(fontsize=8)
    axis.set_title(f"Pixel outputs at 1 nA (fpn bench, tt, mismatch sample {FPN_SAMPLE}, "
                   f"{data['kind']})", fontsize=9)
    print(f"fpn tt sample {FPN_SAMPLE}: {data['uncalibrated_pct']:.2f}% of a decade before "
          f"calibration, {data['calibrated_pct']:.3f}% after, slope {1000 * data['slope']:.1f} mV "
          f"a decade, mean {uncalibrated.mean():.4f} V before and {calibrated.mean():.4f} V after")
    save(figure, target)


def plot_loop(data, target):
    figure, (full, zoom) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                        gridspec_kw={"height_ratios": [3, 2]})
    for start, color in zip(STARTS, ("C0", "C1")):
        record = data["records"][start]
        t, store, settle = record["t"], record["store"], record["settle"]
        error_mv = 1000 * (store - data["final"])
        label = f"started {start}, within 0.5 mV after {1e6 * settle:.1f} us"
        full.plot(1e6 * t, error_mv, color=color, label=label)
        zoom.plot(1e6 * t, error_mv, color=color)
        zoom.axvline(1e6 * settle, color=color, linestyle="--", linewidth=0.8)
        print(f"calloop tt: started {start} at {store[0]:.4f} V, final {data['final']:.4f} V, "
              f"within 0.5 mV after {1e6 * settle:.2f} us")
    zoom.axhspan(-1000 * LOOP_TOLERANCE, 1000 * LOOP_TOLERANCE, color="grey", alpha=0.25)
    zoom.set_ylim(-2, 2)
    full.set_ylabel("store less final (mV)")
    zoom.set_ylabel("mV")
    zoom.set_xlabel("time (us)")
    full.legend(fontsize=8)
    full.set_title(f"Row 0 store while it calibrates (calloop bench, tt, {data['kind']})",
                   fontsize=9)
    save(figure, target)


def plot_step(data, target):
    t, vectors, edges = data["t"], data["vectors"], data["edges"]
    figure, (analog, digital) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                             gridspec_kw={"height_ratios": [4, 1]})
    settles = ", ".join(f"{direction} {1e9 * edges[direction]['settle']:.1f} ns"
                        for direction in ("rise", "fall"))
    analog.plot(1e9 * t, vectors["v(out)"], label=f"buffer output, within 1 mV after {settles}")
    analog.plot(1e9 * t, vectors["v(xdut.col)"], label="column")
    analog.set_ylabel("V")
    # room above the curves for the legend
    low = min(vectors["v(out)"].min(), vectors["v(xdut.col)"].min())
    high = max(vectors["v(out)"].max(), vectors["v(xdut.col)"].max())
    analog.set_ylim(low - 0.05, high + 0.35 * (high - low))
    analog.legend(fontsize=8, loc="upper center")
    for offset, (name, label) in enumerate((("v(sel_dark)", "sel0 (10 pA)"),
                                            ("v(sel_bright)", "sel1 (1 uA)"))):
        digital.plot(1e9 * t, 2.2 * offset + vectors[name])
        digital.text(1e9 * t[-1], 2.2 * offset + 0.5, label, fontsize=7, ha="right")
    digital.set_yticks([])
    digital.set_xlabel("time (ns)")
    analog.set_title(f"Rows 0 and 1 read in turn into 2 pF (step bench, tt, {data['kind']})",
                     fontsize=9)
    for direction in ("rise", "fall"):
        edge = edges[direction]
        print(f"step tt: {direction} of {1000 * edge['step']:.1f} mV at out, within 1 mV after "
              f"{1e9 * edge['settle']:.2f} ns, {1e9 * edge['margin']:.2f} ns before the sample")
    save(figure, target)


PLOTS = (
    ("log_response.png", read_log_response, plot_log_response),
    ("fpn.png", read_fpn, plot_fpn),
    ("loop_settling.png", read_loop, plot_loop),
    ("buffer_step.png", read_step, plot_step),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the signoff sim runs")
    parser.add_argument("doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # every input is read before the first PNG is written, so a bad run leaves doc as it was
    try:
        inputs = [read(arguments.runs) for _, read, _ in PLOTS]
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    for (name, _, plot), data in zip(PLOTS, inputs):
        plot(data, Path(arguments.doc) / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
