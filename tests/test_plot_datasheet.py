import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

from shoal.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_step_case as step_case  # noqa: E402

PNGS = ("log_response.png", "fpn.png", "loop_settling.png", "buffer_step.png")


def plot_datasheet():
    path = ROOT / "scripts" / "plot_datasheet.py"
    spec = importlib.util.spec_from_file_location("plot_datasheet", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot = plot_datasheet()


@pytest.fixture
def runs(tmp_path):
    """The run folders of `make datasheet-plots`, filled from the cases."""
    root = tmp_path / "runs"
    folders = {corner: plot.run_folder(root, "logresp", "logresp", corner)
               for corner in plot.CORNERS}
    folders["fpn"] = plot.run_folder(root, "fpn", "fpn", "tt_sample_1")
    folders["calloop"] = plot.run_folder(root, "tt", "calloop", "tt")
    folders["step"] = plot.run_folder(root, "tt", "step", "tt")
    for folder in folders.values():
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_cells.spice", folder / "cells.spice")
    for corner in plot.CORNERS:
        shutil.copy(CASES / "logresp_points.txt", folders[corner])
    shutil.copy(CASES / "fpn_points.txt", folders["fpn"])
    for start in plot.STARTS + ("final",):
        shutil.copy(CASES / f"datasheet_calloop_{start}.txt",
                    folders["calloop"] / f"calloop_{start}.txt")
    step_case.write(folders["step"] / "step.txt",
                    *step_case.record(rise_tau=12e-9, fall_tau=8e-9, column_tau=5e-9))
    return root


# known answers


def test_log_response(runs):
    # four decades of 100 mV and one of 115 mV: slope 101.69 mV, the top decade 13.08% off
    data = plot.read_log_response(runs)
    assert data["kind"] == "extracted"
    for corner in plot.CORNERS:
        curve = data["curves"][corner]
        assert curve["volts"][::6] == [0.786, 0.886, 0.986, 1.086, 1.186, 1.301]
        assert 1000 * curve["slope"] == pytest.approx(101.69, abs=0.01)
        assert curve["worst_pct"] == pytest.approx(13.08, abs=0.01)


def test_fpn(runs):
    # before: 0.80 V and 0.88 V, 40 mV RMS; after: 3, -3, 1 and -1 mV, 2.236 mV RMS; slope 110 mV
    data = plot.read_fpn(runs)
    assert data["slope"] == pytest.approx(0.110)
    assert data["uncalibrated_pct"] == pytest.approx(40 / 110 * 100, abs=0.01)
    assert data["calibrated_pct"] == pytest.approx(5 ** 0.5 / 110 * 100, abs=0.01)
    assert data["uncalibrated"][8] == pytest.approx(0.88)
    assert data["calibrated"][1] == pytest.approx(0.861)


def test_loop(runs):
    # below leaves the 0.5 mV band between 1 mV at 3 us and 0.2 mV at 4 us, above between
    # 2 mV at 2 us and 0.4 mV at 3 us
    data = plot.read_loop(runs)
    assert data["records"]["below"]["settle"] == pytest.approx(3.625e-6)
    assert data["records"]["above"]["settle"] == pytest.approx(2.9375e-6)
    assert data["records"]["above"]["store"][0] == pytest.approx(0.930)
    assert data["final"] == pytest.approx(0.900)


def test_step(runs):
    data = plot.read_step(runs)
    assert data["edges"]["rise"]["settle"] == pytest.approx(step_case.expected_settle(12e-9),
                                                            abs=0.2e-9)
    assert data["edges"]["fall"]["settle"] == pytest.approx(step_case.expected_settle(8e-9),
                                                            abs=0.2e-9)


def test_schematic_is_named(tmp_path):
    shutil.copy(CASES / "datasheet_cells_schematic.spice", tmp_path / "cells.spice")
    assert plot.netlist_kind(tmp_path) == "schematic"


def test_mixed_netlists_fail(tmp_path):
    lines = (CASES / "datasheet_cells.spice").read_text().splitlines()
    lines = ["* pixel" if line == "* pixel, extracted by Magic" else line for line in lines]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="mixed"):
        plot.netlist_kind(tmp_path)


def test_no_cell_headers_fail(tmp_path):
    lines = (CASES / "datasheet_cells.spice").read_text().splitlines()
    (tmp_path / "cells.spice").write_text("\n".join(lines[2:6]) + "\n")
    with pytest.raises(MeasureError, match="no cell headers"):
        plot.netlist_kind(tmp_path)


def test_pictures(runs, tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plot.main([str(runs), str(doc)]) == 0
    for name in PNGS:
        path = doc / name
        assert matplotlib.image.imread(path).shape[:2] == (420, 640)
        assert path.stat().st_size < 80_000
    assert "fpn tt sample 1: 36.36% of a decade before calibration" in capsys.readouterr().out


# inputs that must fail, before any picture is written

MISSING = ["logresp/spec/logresp/slow/logresp_points.txt",
           "fpn/spec/fpn/tt_sample_1/fpn_points.txt",
           "tt/spec/calloop/tt/calloop_above.txt",
           "tt/spec/calloop/tt/calloop_final.txt",
           "tt/spec/step/tt/step.txt",
           "tt/spec/step/tt/cells.spice"]

GARBLED = [("logresp/spec/logresp/fast/logresp_points.txt", 3, "1e-9 0.98x"),
           ("fpn/spec/fpn/tt_sample_1/fpn_points.txt", 4, "row 3 0.4857 0.80 0.86q3"),
           ("tt/spec/calloop/tt/calloop_below.txt", 5, " 5.0000000000e-06  nan(ind) "),
           ("tt/spec/step/tt/step.txt", 30, " 5.0000000000e-09  7.0e-01  garbled")]


def failed(runs, tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    status = plot.main([str(runs), str(doc)])
    captured = capsys.readouterr()
    assert list(doc.iterdir()) == []
    return status, captured.err


@pytest.mark.parametrize("name", MISSING)
def test_missing_file(runs, tmp_path, capsys, name):
    (runs / name).unlink()
    status, error = failed(runs, tmp_path, capsys)
    assert status == 1
    assert error.startswith("plot_datasheet: ") and "no such file" in error


@pytest.mark.parametrize("name, index, line", GARBLED)
def test_garbled_line(runs, tmp_path, capsys, name, index, line):
    path = runs / name
    lines = path.read_text().splitlines()
    lines[index] = line
    path.write_text("\n".join(lines) + "\n")
    status, error = failed(runs, tmp_path, capsys)
    assert status == 1
    assert error.startswith(f"plot_datasheet: {path}:{index + 1}: ")


def test_missing_run_folder(tmp_path, capsys):
    status, error = failed(tmp_path / "nothing", tmp_path, capsys)
    assert status == 1
    assert "no such file" in error


def test_command_line_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_datasheet.py"),
                             str(tmp_path / "nothing"), str(tmp_path)],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("plot_datasheet: ")
