"""Sweeps of the column model too long for the sign-off, written to doc/model_sweeps.md.

The model bench fits the model at tt, slow and fast; this script then runs the
fitted model over an array of columns, longer recalibration intervals at 70 C,
and shorter recovery waits. `make model-sweeps` runs it.
"""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from shoal.measure import MeasureError, rms_in_decades  # noqa: E402
from shoal.model_fit import FitError, figures, run_deck, slope, spiceinit  # noqa: E402
from row_drive import Counts  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SOURCES = ["rtl/sequencer.sv", "model/column_model.sv", "model/column_tb.sv"]
DEFAULT_RECOVERY = 320000
DEFAULT_FRAMES = 256
RECOVERIES = (16000, 32000, 64000, 128000, DEFAULT_RECOVERY)
FRAME_COUNTS = (DEFAULT_FRAMES, 1280, 2560)
COLUMNS = 32
CLOCK_MHZ = 64.0


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    if result.returncode != 0:
        raise FitError(f"{' '.join(map(str, command[:3]))} failed: {result.stdout[-600:]} {result.stderr[-600:]}")
    return result.stdout


def fit(out):
    """The model bench at every corner; returns each corner's parameters."""
    folder = out / "fit"
    if folder.exists():
        shutil.rmtree(folder)
    run(["signoff", "sim", "signoff/shoal.toml", "model", "--corner", ",".join(CORNERS),
         "-j", "3", "--out", str(folder)], cwd=ROOT)
    parameters = {}
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "fit" / "parameters.args"
        if not path.exists():
            raise FitError(f"the model bench left no parameters at {corner}")
        parameters[corner] = path.read_text().split()
    return parameters


def build(out, recovery, frames):
    """The column bench with its sequence's recovery wait and frame count."""
    folder = out / "bin" / f"recovery{recovery}_frames{frames}"
    binary = folder / "Vcolumn"
    if not binary.exists():
        folder.mkdir(parents=True, exist_ok=True)
        run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "column_tb",
             f"-GRECOVERY_CYCLES={recovery}", f"-GREAD_FRAMES={frames}", "-o", "Vcolumn",
             "-Mdir", str(folder)] + SOURCES, cwd=ROOT)
    return binary


def simulate(binary, parameters, extra=()):
    text = run([str(binary)] + parameters + list(extra), timeout=600)
    return text, figures(text)


def decade_mv(parameters):
    values = dict(item.lstrip("+").split("=") for item in parameters)
    return 1000 * float(values["pd_per_decade"]) * float(values["column_per_pd"]) * float(values["buffer_gain"])


def readings(text):
    """Each row's reading in the second frame and in the last, in volts."""
    rows = re.findall(r"^row (\d+) readback \S+ mV early (\S+) last (\S+) store \S+$", text, re.MULTILINE)
    if len(rows) != 16:
        raise FitError("the column bench printed no 16 rows")
    try:
        return [float(row[1]) for row in rows], [float(row[2]) for row in rows]
    except ValueError as error:
        raise FitError(f"the column bench printed a reading that is no number: {error}") from error


def array_fpn(columns, decade):
    """Pixel FPN within columns, column FPN and the whole array's, in % of a decade (in mV)."""
    volts = decade / 1000
    try:
        within = math.sqrt(sum(rms_in_decades(column, volts) ** 2 for column in columns) / len(columns))
        between = rms_in_decades([sum(column) / len(column) for column in columns], volts)
        everything = rms_in_decades([value for column in columns for value in column], volts)
    except MeasureError as error:
        raise FitError(f"array FPN: {error}") from error
    return [within, between, everything]


def interval_ms(recovery, frames):
    """From a row's calibration to its next: a burst, the wait and the frames."""
    burst = 16 * Counts().row_cycles
    return (burst + recovery + frames * 128) / CLOCK_MHZ / 1000


def linearity(out, corner):
    """The extracted column's log response at eight points a decade; worst deviation from the
    fitted line in % of the fitted decade, and the decade in mV."""
    run_folder = out / "fit" / "spec" / "model" / corner
    work = run_folder / "linearity"
    work.mkdir(exist_ok=True)
    spiceinit(work)
    text = run_deck(work, "linearity", ROOT / "benches" / "model" / "linearity.sp",
                    run_folder / "header.spice", run_folder / "cells.spice")
    points = [(math.log10(float(words[1])), float(words[2]))
              for words in (line.split() for line in text.splitlines()) if words[:1] == ["point"]]
    if len(points) != 41:
        raise FitError(f"linearity at {corner} printed {len(points)} points, not 41")
    return line_deviation(points)


def line_deviation(points):
    """Worst distance of (log10 current, volts) points from their fitted line, in % of the fitted
    decade, and the decade in mV."""
    xs, ys = [x for x, _ in points], [y for _, y in points]
    gain = slope(xs, ys)
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    worst = max(abs(y - (mean_y + gain * (x - mean_x))) for x, y in points)
    return 100 * worst / abs(gain), 1000 * abs(gain)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_sweeps", type=pathlib.Path)
    parser.add_argument("--doc", default="doc/model_sweeps.md", type=pathlib.Path)
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        parameters = fit(out)
        lines = [
            "# Model sweeps",
            "",
            "Generated by scripts/model_sweeps.py (`make model-sweeps`), which fits the column model with the",
            "model bench at tt, slow and fast on the extracted blocks and then runs the fitted model. Every",
            "figure here comes from the model, except the full linearity, which is a transistor run. Pixel",
            "offsets are drawn at 5.07% of a decade RMS, above the fpn bench's uncalibrated spread at every",
            "corner, and each column's amplifier offset at 3.7 mV RMS, with fixed seeds. Mismatch of injection,",
            "droop and slope is not drawn.",
            "",
        ]

        # Linearity
        lines += ["## Full linearity", "",
                  "Row 0's buffer output on the extracted blocks at eight points a decade from 10 pA to 1 uA, with",
                  "its store forced at its calibration level, against one straight line fitted over all of them.",
                  "This part is a transistor run on the model bench's netlist, not the model.", "",
                  "| Corner | Fitted decade | Worst point off the line |", "|---|---|---|"]
        for corner in CORNERS:
            worst, decade = linearity(out, corner)
            lines.append(f"| {corner} | {decade:.1f} mV | {worst:.2f}% of a decade |")
        lines.append("")

        # Array
        default = build(out, DEFAULT_RECOVERY, DEFAULT_FRAMES)
        lines += ["## Array FPN", "",
                  f"{COLUMNS} columns of 16 pixels at the reference current, read in the second frame after",
                  "calibration and in the last frame before the next burst. Between columns the array FPN draws",
                  "only the amplifier's offset and leaves out each column's reference current, whose sink varied",
                  "19% RMS against its own input and 17% RMS against a second sink in 20 mismatch samples of the",
                  "extracted ref_mirror at tt. The amplifier's 3.7 mV RMS is the RMS of the ota bench's three",
                  "samples at tt, and three samples do not give the spread between columns, so the column FPN",
                  "here is not an array's.", "",
                  "| Corner | Pixel FPN, early | Column FPN, early | Array FPN, early | Array FPN, last frame |",
                  "|---|---|---|---|---|"]
        for corner in CORNERS:
            early, last = [], []
            for column in range(COLUMNS):
                text, _ = simulate(default, parameters[corner], [f"+column={column}", "+rows"])
                first, final = readings(text)
                early.append(first)
                last.append(final)
            decade = decade_mv(parameters[corner])
            within, between, everything = array_fpn(early, decade)
            everything_last = array_fpn(last, decade)[2]
            lines.append(f"| {corner} | {within:.2f}% | {between:.2f}% | {everything:.2f}% | {everything_last:.2f}% |")
        lines.append("")

        # Interval at 70 C
        lines += ["## Recalibration interval at 70 C", "",
                  "One column with its offsets drawn, at 70 C, with more read frames between bursts. The droop is",
                  "the largest change of a store from its hold opening to the next burst, and the drift the largest",
                  "change of a reading from the second frame to the last.", "",
                  "| Corner | Interval | Store droop | Reading drift | Pixel FPN, last frame |",
                  "|---|---|---|---|---|"]
        for corner in ("tt", "fast"):
            for frames in FRAME_COUNTS:
                binary = build(out, DEFAULT_RECOVERY, frames)
                _, found = simulate(binary, parameters[corner], ["+temperature=70"])
                lines.append(f"| {corner} | {interval_ms(DEFAULT_RECOVERY, frames):.1f} ms | "
                             f"{found['model_interval_droop_mv']:.1f} mV | "
                             f"{found['model_interval_drift_pct']:.2f}% | {found['model_fpn_interval_pct']:.2f}% |")
        lines.append("")

        # Recovery
        lines += ["## Low-light recovery", "",
                  "Rows at 10 pA and 1 uA in turn. The recovery is the largest distance of pd from its settled level",
                  "just before the first frame, and the reading error the largest of any reading over the frames",
                  "against the row's settled reading, both in % of a decade.", "",
                  "| Corner | Temperature | Recovery wait | pd recovery | Reading error |", "|---|---|---|---|---|"]
        for corner in CORNERS:
            temperatures = [None, 70] if corner == "tt" else [None]
            for temperature in temperatures:
                for recovery in RECOVERIES:
                    binary = build(out, recovery, DEFAULT_FRAMES)
                    extra = ["+mixed"] + ([f"+temperature={temperature}"] if temperature else [])
                    _, found = simulate(binary, parameters[corner], extra)
                    shown = f"{temperature} C" if temperature else "corner's"
                    lines.append(f"| {corner} | {shown} | {recovery / CLOCK_MHZ / 1000:.2f} ms | "
                                 f"{found['model_recovery_pct']:.2f}% | {found['model_frames_error_pct']:.2f}% |")
        lines.append("")
    except (FitError, KeyError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    (ROOT / arguments.doc).write_text("\n".join(lines).rstrip("\n") + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
