#!/usr/bin/env python3
"""Print the row lines of a calibration pass as ngspice PWL sources, timed as rtl/sequencer.sv."""

import argparse
import sys
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction

ROWS = 16
PIXEL_CYCLES = 8
# 64 MHz clock and 1 ns edges, in femtoseconds
CLOCK_PERIOD_FS = 15_625_000
EDGE_FS = 1_000_000
WIDTH = 100

LOW = "0"
HIGH = "{vdd}"


@dataclass(frozen=True)
class Counts:
    """Cycle counts of the sequencer, with the RTL's defaults."""

    preset: int = 6400
    settle: int = 1920
    hold: int = 2560
    readback: int = 1280
    recovery: int = 320000
    frames: int = 0

    @property
    def row_cycles(self):
        return self.settle + self.hold + self.readback + 4


@dataclass
class Line:
    name: str
    initial: int
    edges: list

    def change(self, cycle, level):
        self.edges.append((Fraction(cycle), level))


def line_names():
    """Lines in the order of benches/fpn.sp."""
    names = []
    for row in range(ROWS):
        names += [f"sel{row}", f"selb{row}", f"cal{row}", f"hold{row}"]
    return names + ["cal_en", "preset"]


def schedule(counts):
    """Each line's level in reset and its changes in clock cycles, and the samples.

    Cycle n is the nth rising clock edge after reset, so a line that the RTL
    registers on edge n changes at n clock periods. The one falling-edge
    register cuts a read row half a clock after its sample.
    """
    lines = {name: Line(name, 0, []) for name in line_names()}
    for row in range(ROWS):
        lines[f"selb{row}"].initial = 1
        lines[f"hold{row}"].initial = 1
    lines["preset"].initial = 1
    samples = []

    def select(row, start, end):
        lines[f"sel{row}"].change(start, 1)
        lines[f"selb{row}"].change(start, 0)
        lines[f"sel{row}"].change(end, 0)
        lines[f"selb{row}"].change(end, 1)

    # preset
    for row in range(ROWS):
        lines[f"hold{row}"].change(counts.preset, 0)
    lines["preset"].change(counts.preset + 1, 0)

    # calibration, row after row
    for row in range(ROWS):
        start = counts.preset + 1 + row * counts.row_cycles
        end = start + counts.row_cycles
        hold_start = start + counts.settle + 3
        hold_end = hold_start + counts.hold
        select(row, start + 1, end)
        lines[f"cal{row}"].change(start + 1, 1)
        lines[f"cal{row}"].change(end, 0)
        lines["cal_en"].change(start + counts.settle + 2, 1)
        lines["cal_en"].change(end, 0)
        lines[f"hold{row}"].change(hold_start, 1)
        lines[f"hold{row}"].change(hold_end, 0)
        samples.append(("first", row, None, Fraction(start + counts.settle + 1)))
        samples.append(("readback", row, None, Fraction(hold_end + counts.readback)))

    # recovery, then read frames at 8 MHz
    reading = counts.preset + 1 + ROWS * counts.row_cycles + counts.recovery
    for frame in range(counts.frames):
        for row in range(ROWS):
            start = reading + (frame * ROWS + row) * PIXEL_CYCLES
            select(row, start, start + Fraction(2 * PIXEL_CYCLES - 1, 2))
            samples.append(("read", row, frame, Fraction(start + PIXEL_CYCLES - 1)))

    for line in lines.values():
        line.edges.sort(key=lambda edge: edge[0])
    return lines, samples


def microseconds(femtoseconds):
    text = format((Decimal(femtoseconds) / Decimal(10**9)).normalize(), "f")
    return f"{text}u"


def cycle_time(cycle):
    """Exact time of a cycle, in femtoseconds."""
    time = cycle * CLOCK_PERIOD_FS
    if time.denominator != 1:
        raise ValueError(f"cycle {cycle} falls between femtoseconds")
    return int(time)


def level_text(level):
    return HIGH if level else LOW


def wrap(words):
    """Join words into lines of at most WIDTH characters, continued with '+'."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > WIDTH:
            lines.append(f"+ {word}")
        else:
            lines[-1] += f" {word}"
    return lines


def pwl_source(line):
    points = [f"0 {level_text(line.initial)}"]
    level = line.initial
    for cycle, new_level in line.edges:
        time = cycle_time(cycle)
        points.append(f"{microseconds(time)} {level_text(level)}")
        points.append(f"{microseconds(time + EDGE_FS)} {level_text(new_level)}")
        level = new_level
    points[0] = f"pwl({points[0]}"
    points[-1] += ")"
    return wrap([f"Vdrive_{line.name}", f"drive_{line.name}", "0", *points])


def options_text(counts):
    return (f"--preset-cycles {counts.preset} --settle-cycles {counts.settle} "
            f"--hold-cycles {counts.hold} --readback-cycles {counts.readback} "
            f"--recovery-cycles {counts.recovery} --read-frames {counts.frames}")


def deck_lines(counts, resistors=True):
    lines, _ = schedule(counts)
    text = [f"* row lines from scripts/row_drive.py {options_text(counts)}"]
    for name in line_names():
        text += pwl_source(lines[name])
        if resistors:
            text.append(f"Rline_{name} {name} drive_{name} 1k")
    return text


def sample_lines(counts):
    _, samples = schedule(counts)
    text = [f"* samples of scripts/row_drive.py {options_text(counts)}"]
    for kind, row, frame, cycle in sorted(samples, key=lambda sample: sample[3]):
        where = f"row {row}" if frame is None else f"row {row} frame {frame}"
        text.append(f"* {kind} {where} at {microseconds(cycle_time(cycle))}")
    return text


def count(minimum):
    def parse(text):
        try:
            value = int(text, 10)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
        if value < minimum:
            raise argparse.ArgumentTypeError(f"{value} is below {minimum}")
        return value
    return parse


def parse_arguments(argv):
    defaults = Counts()
    parser = argparse.ArgumentParser(
        description="Print the row lines of a calibration pass as ngspice PWL sources with "
                    "1 ns edges, timed in 64 MHz clocks as rtl/sequencer.sv. Time zero is the "
                    "reset state, and the first clock edge comes one period later.",
        allow_abbrev=False)
    parser.add_argument("--preset-cycles", type=count(1), default=defaults.preset,
                        help="clocks of preset with every hold closed (%(default)s)")
    parser.add_argument("--settle-cycles", type=count(1), default=defaults.settle,
                        help="clocks from a row's select to its first sample (%(default)s)")
    parser.add_argument("--hold-cycles", type=count(1), default=defaults.hold,
                        help="clocks with the row's hold closed (%(default)s)")
    parser.add_argument("--readback-cycles", type=count(1), default=defaults.readback,
                        help="clocks from the hold falling to the readback sample (%(default)s)")
    parser.add_argument("--recovery-cycles", type=count(1), default=defaults.recovery,
                        help="clocks between the pass and the first read frame (%(default)s)")
    parser.add_argument("--read-frames", type=count(0), default=defaults.frames,
                        help="8 MHz frames read after the recovery wait; with none the lines "
                             "stop at the end of the pass (%(default)s)")
    parser.add_argument("--sources-only", action="store_true",
                        help="leave out the 1 kohm line resistors")
    parser.add_argument("--samples", action="store_true",
                        help="print the sample times as comments instead of the sources")
    arguments = parser.parse_args(argv)
    counts = Counts(arguments.preset_cycles, arguments.settle_cycles, arguments.hold_cycles,
                    arguments.readback_cycles, arguments.recovery_cycles, arguments.read_frames)
    return counts, arguments


def main(argv=None):
    counts, arguments = parse_arguments(argv)
    if arguments.samples:
        text = sample_lines(counts)
    else:
        text = deck_lines(counts, resistors=not arguments.sources_only)
    sys.stdout.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
