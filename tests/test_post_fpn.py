import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shoal import post_fpn
from shoal.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "fpn_points.txt"


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def run(capsys, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post_fpn.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# Known answers for the case. The calibrated outputs sit 3 mV and 1 mV either side
# of 0.864 V, four rows each, so their RMS is sqrt(5) mV. The uncalibrated ones are
# 0.80 V and 0.88 V, eight rows each, 40 mV RMS. A decade more photocurrent lowers
# the output by 110 mV, and the stores span 0.4850 V to 0.4862 V.

EXPECTED = {
    "residual_pct": 100 * math.sqrt(5) / 110,
    "uncal_pct": 100 * 40 / 110,
    "slope_mv_per_decade": 110.0,
    "store_spread_mv": 1.2,
}


def test_expected_values():
    assert EXPECTED["residual_pct"] == pytest.approx(2.0328, abs=1e-4)
    assert EXPECTED["uncal_pct"] == pytest.approx(36.3636, abs=1e-4)


def test_figures_of_the_case():
    result = post_fpn.figures(CASE)
    assert result == {name: pytest.approx(value, abs=1e-6) for name, value in EXPECTED.items()}


def test_main_prints_the_figures(capsys, monkeypatch, tmp_path):
    shutil.copy(CASE, tmp_path / "fpn_points.txt")
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out) == {name: pytest.approx(value, abs=1e-4)
                            for name, value in EXPECTED.items()}


def test_row_order_does_not_matter(tmp_path):
    lines = CASE.read_text().splitlines()
    path = tmp_path / "fpn_points.txt"
    path.write_text("\n".join([lines[0], lines[-1]] + lines[16:0:-1]) + "\n")
    assert post_fpn.figures(path)["residual_pct"] == pytest.approx(EXPECTED["residual_pct"])


def test_environment_folder(tmp_path):
    shutil.copy(CASE, tmp_path / "fpn_points.txt")
    result = subprocess.run([sys.executable, "-m", "shoal.post_fpn"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert figures(result.stdout)["residual_pct"] == pytest.approx(2.0328, abs=1e-4)


# tables that must fail without a figure


def edit(lines, how):
    rows = {int(line.split()[1]): index for index, line in enumerate(lines)
            if line.startswith("row ")}
    slope = len(lines) - 1
    if how == "not a number":
        lines[rows[5]] = "row 5 0.4855 0.80 0.86x"
    elif how == "non-finite value":
        lines[rows[5]] = "row 5 nan 0.80 0.861"
    elif how == "missing row":
        del lines[rows[7]]
    elif how == "repeated row":
        lines.insert(rows[7], lines[rows[7]])
    elif how == "row given twice for another":
        lines[rows[8]] = lines[rows[8]].replace("row 8 ", "row 7 ")
    elif how == "row out of range":
        lines[rows[15]] = lines[rows[15]].replace("row 15 ", "row 16 ")
    elif how == "row number not an integer":
        lines[rows[15]] = lines[rows[15]].replace("row 15 ", "row 15.0 ")
    elif how == "three columns":
        lines[rows[3]] = "row 3 0.4857 0.80"
    elif how == "five columns":
        lines[rows[3]] = "row 3 0.4857 0.80 0.863 0.863"
    elif how == "unknown line":
        lines.insert(3, "rows 3 0.4857 0.80 0.863")
    elif how == "no slope":
        del lines[slope]
    elif how == "slope twice":
        lines.append(lines[slope])
    elif how == "slope with one value":
        lines[slope] = "slope 0.850"
    elif how == "slope reversed":
        lines[slope] = "slope 0.850 0.960"
    elif how == "slope flat":
        lines[slope] = "slope 0.860 0.850"
    elif how == "empty":
        lines = []
    return lines


GARBLED = ["not a number", "non-finite value", "missing row", "repeated row",
           "row given twice for another", "row out of range", "row number not an integer",
           "three columns", "five columns", "unknown line", "no slope", "slope twice",
           "slope with one value", "slope reversed", "slope flat", "empty"]


@pytest.mark.parametrize("how", GARBLED)
def test_garbled_table(capsys, monkeypatch, tmp_path, how):
    lines = edit(CASE.read_text().splitlines(), how)
    path = tmp_path / "fpn_points.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_fpn.figures(path)
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert error.startswith("fpn: ")


def test_repeated_row_is_named(tmp_path):
    path = tmp_path / "fpn_points.txt"
    path.write_text("\n".join(edit(CASE.read_text().splitlines(), "repeated row")) + "\n")
    with pytest.raises(MeasureError, match="row 7 out of range or repeated"):
        post_fpn.figures(path)


def test_missing_table(capsys, monkeypatch, tmp_path):
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "no such file" in error


def test_missing_table_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "shoal.post_fpn"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
