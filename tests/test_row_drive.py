import importlib.util
import re
import shutil
import subprocess
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def row_drive():
    path = ROOT / "scripts" / "row_drive.py"
    spec = importlib.util.spec_from_file_location("row_drive", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed(capsys, *argv):
    row_drive().main(list(argv))
    return capsys.readouterr().out.splitlines()


def logical_lines(text_lines):
    lines = []
    for line in text_lines:
        if line.startswith("+"):
            lines[-1] += line[1:]
        else:
            lines.append(line)
    return lines


def source(lines, name):
    prefix = f"Vdrive_{name} drive_{name} 0 "
    matches = [line for line in logical_lines(lines) if line.startswith(prefix)]
    assert len(matches) == 1
    return " ".join(matches[0][len(prefix):].split())


# known answer

def test_row_zero_edges(capsys):
    lines = printed(capsys, "--preset-cycles", "64")
    # Row 0 starts at clock 65, after 64 clocks of preset. It is selected a clock later, enabled
    # at 1987 and held from 1988 for 2560 clocks, read back 1280 clocks after the hold falls and
    # deselected a clock after that.
    assert source(lines, "sel0") == (
        "pwl(0 0 1.03125u 0 1.03225u {vdd} 91.078125u {vdd} 91.079125u 0)")
    assert source(lines, "selb0") == (
        "pwl(0 {vdd} 1.03125u {vdd} 1.03225u 0 91.078125u 0 91.079125u {vdd})")
    assert source(lines, "cal0") == source(lines, "sel0")
    assert source(lines, "hold0") == (
        "pwl(0 {vdd} 1u {vdd} 1.001u 0 31.0625u 0 31.0635u {vdd} 71.0625u {vdd} 71.0635u 0)")
    assert source(lines, "cal_en").startswith(
        "pwl(0 0 31.046875u 0 31.047875u {vdd} 91.078125u {vdd} 91.079125u 0 ")
    assert source(lines, "preset") == "pwl(0 {vdd} 1.015625u {vdd} 1.016625u 0)"
    assert "Rline_sel0 sel0 drive_sel0 1k" in lines


def test_row_zero_samples(capsys):
    lines = printed(capsys, "--preset-cycles", "64", "--samples")
    assert "* first row 0 at 31.03125u" in lines
    assert "* readback row 0 at 91.0625u" in lines


def test_read_frame_selects_for_seven_and_a_half_clocks(capsys):
    lines = printed(capsys, "--preset-cycles", "2", "--settle-cycles", "1", "--hold-cycles", "1",
                    "--readback-cycles", "1", "--recovery-cycles", "4", "--read-frames", "1")
    # rows of 7 clocks from clock 3, reading from clock 3 + 16 * 7 + 4 = 119
    assert source(lines, "sel1").endswith(
        "1.984375u 0 1.985375u {vdd} 2.1015625u {vdd} 2.1025625u 0)")


def test_every_line_alternates(capsys):
    lines = printed(capsys, "--preset-cycles", "3", "--settle-cycles", "5", "--hold-cycles", "2",
                    "--readback-cycles", "7", "--recovery-cycles", "9", "--read-frames", "3",
                    "--sources-only")
    assert all(len(line) <= 100 for line in lines if not line.startswith("*"))
    sources = [line for line in logical_lines(lines) if line.startswith("Vdrive_")]
    assert len(sources) == 66
    for line in sources:
        words = line.replace("pwl(", "").replace(")", "").split()[3:]
        times = [float(word.rstrip("u")) for word in words[0::2]]
        levels = words[1::2]
        assert times == sorted(times) and len(set(times)) == len(times)
        changes = [levels[i] for i in range(0, len(levels), 2)]
        assert all(earlier != later for earlier, later in zip(changes, changes[1:]))


# garbled options

@pytest.mark.parametrize("argv", [
    ["--settle-cycles", "ten"],
    ["--hold-cycles", "0"],
    ["--readback-cycles", "1e3"],
    ["--read-frames", "-1"],
    ["--settle", "640"],
    ["--preset-cycles"],
    ["64"],
])
def test_garbled_option_fails(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        row_drive().main(argv)
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""


# against the RTL

def test_defaults_are_the_rtl_defaults():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    found = dict(re.findall(r"parameter int (\w+_CYCLES)\s*=\s*(\d+)", text))
    counts = row_drive().Counts()
    assert {name: int(value) for name, value in found.items()} == {
        "PRESET_CYCLES": counts.preset, "SETTLE_CYCLES": counts.settle,
        "HOLD_CYCLES": counts.hold, "READBACK_CYCLES": counts.readback,
        "RECOVERY_CYCLES": counts.recovery}



def rtl_edges(tmp_path, counts):
    """Changes of each line in femtoseconds from an Icarus run of rtl/sequencer.sv."""
    module = row_drive()
    frames = max(counts.frames, 1)
    reading = counts.preset + 1 + module.ROWS * counts.row_cycles + counts.recovery
    if counts.frames:
        stop = 2 * (reading + counts.frames * module.ROWS * module.PIXEL_CYCLES) + 1
    else:
        stop = 2 * reading - 1
    image = tmp_path / "edges.vvp"
    parameters = {"PRESET_CYCLES": counts.preset, "SETTLE_CYCLES": counts.settle,
                  "HOLD_CYCLES": counts.hold, "READBACK_CYCLES": counts.readback,
                  "RECOVERY_CYCLES": counts.recovery, "READ_FRAMES": frames,
                  "STOP_HALF_CYCLES": stop}
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "edges_tb", "-o", str(image),
                    *(f"-Pedges_tb.{name}={value}" for name, value in parameters.items()),
                    str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "tests" / "seq" / "edges_tb.sv")],
                   check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)

    states = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) != 8:
            continue
        time = round(float(fields[0]) * 1_000_000)
        bits = {}
        for kind, field in zip(["sel", "selb", "cal", "hold"], fields[1:5]):
            for row in range(module.ROWS):
                bits[f"{kind}{row}"] = field[module.ROWS - 1 - row]
        bits.update(cal_en=fields[5], preset=fields[6], sample=fields[7])
        states[time] = bits
    times = sorted(states)
    assert times[0] == 0 and "x" not in "".join(states[0].values())

    edges = {name: [] for name in states[0]}
    for before, after in zip(times, times[1:]):
        for name, level in states[after].items():
            if level != states[before][name]:
                edges[name].append((after, int(level)))
    initial = {name: int(level) for name, level in states[0].items()}
    return initial, edges


def model_edges(counts):
    module = row_drive()
    lines, samples = module.schedule(counts)
    initial = {name: line.initial for name, line in lines.items()}
    edges = {name: [(module.cycle_time(cycle), level) for cycle, level in line.edges]
             for name, line in lines.items()}
    initial["sample"] = 0
    edges["sample"] = []
    for cycle in sorted(sample[3] for sample in samples):
        edges["sample"] += [(module.cycle_time(cycle), 1),
                            (module.cycle_time(cycle + Fraction(1)), 0)]
    return initial, edges


# Each case makes a different count the longest and swaps settle, hold and readback around.
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("preset, settle, hold, readback, recovery, frames", [
    (5, 3, 4, 2, 6, 2),
    (9, 6, 2, 5, 3, 1),
    (40, 2, 3, 1, 2, 1),
    (3, 4, 3, 2, 50, 0),
])
def test_matches_rtl(tmp_path, preset, settle, hold, readback, recovery, frames):
    counts = row_drive().Counts(preset, settle, hold, readback, recovery, frames)
    assert rtl_edges(tmp_path, counts) == model_edges(counts)
