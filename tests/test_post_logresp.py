import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shoal import post_logresp
from shoal.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "logresp_points.txt"
EXPONENTS = np.log10(post_logresp.SWEEP) + 11


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def run(capsys, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post_logresp.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def write_steps(folder, steps_mv, start=0.786):
    """A response straight within each decade, with the given steps from 10 pA upward."""
    knots = start + np.concatenate([[0.0], np.cumsum(steps_mv)]) / 1000
    volts = np.interp(EXPONENTS, np.arange(6), knots)
    lines = ["* photocurrent and buffer output, six points a decade"]
    lines += [f"{current:g} {value:.6f}" for current, value in zip(post_logresp.SWEEP, volts)]
    (folder / "logresp_points.txt").write_text("\n".join(lines) + "\n")


# Known answer for the case: four decades of 100 mV and the top one 115 mV, 15% steeper, each
# straight within itself. The least-squares line over the 31 points has 101.69 mV a decade (a fit
# through the six decade points alone would give 102.14 mV), so the top decade is 13.08% above it.


def test_case(capsys, monkeypatch, tmp_path):
    shutil.copy(CASE, tmp_path / "logresp_points.txt")
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out) == {"slope_mv_per_decade": pytest.approx(101.69, abs=0.01),
                            "deviation_pct": pytest.approx(13.08, abs=0.01)}


def test_steep_lowest_decade_reads_the_same(capsys, monkeypatch, tmp_path):
    write_steps(tmp_path, [115, 100, 100, 100, 100])
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out) == {"slope_mv_per_decade": pytest.approx(101.69, abs=0.01),
                            "deviation_pct": pytest.approx(13.08, abs=0.01)}


@pytest.mark.parametrize("steps", [[90, 100, 100, 100, 115], [115, 100, 100, 100, 90]])
def test_worse_decade_in_either_order(capsys, monkeypatch, tmp_path, steps):
    # slope 100.56 mV: the 115 mV decade is 14.35% off, the 90 mV one 10.50%
    write_steps(tmp_path, steps)
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out) == {"slope_mv_per_decade": pytest.approx(100.56, abs=0.01),
                            "deviation_pct": pytest.approx(14.35, abs=0.01)}


def test_falling_response_keeps_its_sign(capsys, monkeypatch, tmp_path):
    write_steps(tmp_path, [-100, -100, -100, -100, -115], start=1.4)
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out) == {"slope_mv_per_decade": pytest.approx(-101.69, abs=0.01),
                            "deviation_pct": pytest.approx(13.08, abs=0.01)}


def test_order_comments_and_blank_lines(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "logresp_points.txt"
    path.write_text("\n".join(lines[:1] + [""] + lines[:0:-1] + ["* end"]) + "\n")
    volts = post_logresp.read_points(path, post_logresp.SWEEP)
    assert len(volts) == 31
    assert volts[::6] == [0.786, 0.886, 0.986, 1.086, 1.186, 1.301]


def test_environment_folder(tmp_path):
    shutil.copy(CASE, tmp_path / "logresp_points.txt")
    result = subprocess.run([sys.executable, "-m", "shoal.post_logresp"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert figures(result.stdout)["deviation_pct"] == pytest.approx(13.08, abs=0.01)


# points that must fail without a figure


def edit(lines, how):
    # line 13 is the 1 nA point
    if how == "not a number":
        lines[13] = "1e-09 0.98x"
    elif how == "non-finite value":
        lines[13] = "1e-09 nan"
    elif how == "missing decade":
        del lines[13]
    elif how == "missing point within a decade":
        del lines[14]
    elif how == "repeated decade":
        lines.insert(13, lines[13])
    elif how == "decade written another way":
        lines.append("1.0e-9 0.986")
    elif how == "current off the sweep":
        lines.append("3e-9 1.03")
    elif how == "decade points alone":
        lines = lines[:1] + lines[1::6]
    elif how == "three columns":
        lines[13] = "1e-09 0.986 0.5"
    elif how == "one column":
        lines[13] = "1e-09"
    elif how == "flat":
        lines = lines[:1] + [f"{current:g} 0.9" for current in post_logresp.SWEEP]
    elif how == "empty":
        lines = []
    return lines


GARBLED = ["not a number", "non-finite value", "missing decade", "missing point within a decade",
           "repeated decade", "decade written another way", "current off the sweep",
           "decade points alone", "three columns", "one column", "flat", "empty"]


@pytest.mark.parametrize("how", GARBLED)
def test_garbled_points(capsys, monkeypatch, tmp_path, how):
    lines = edit(CASE.read_text().splitlines(), how)
    (tmp_path / "logresp_points.txt").write_text("\n".join(lines) + "\n")
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert error.startswith("logresp: ")


def test_repeated_decade_is_named(tmp_path):
    path = tmp_path / "logresp_points.txt"
    path.write_text("\n".join(edit(CASE.read_text().splitlines(), "repeated decade")) + "\n")
    with pytest.raises(MeasureError, match="1e-09 A given twice"):
        post_logresp.read_points(path, post_logresp.SWEEP)


def test_missing_points(capsys, monkeypatch, tmp_path):
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "no such file" in error


def test_missing_points_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "shoal.post_logresp"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


def test_sweep_is_the_benchs():
    deck = (ROOT / "benches" / "logresp.sp").read_text()
    written = [float(word) for line in deck.splitlines() if line.startswith("set sweep = (")
               for word in line.split("(")[1].split(")")[0].split() if word != "$sweep"]
    assert tuple(written) == post_logresp.SWEEP
    assert post_logresp.SWEEP[::6] == (1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6)
