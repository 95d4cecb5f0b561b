import os
import subprocess
import sys
from pathlib import Path

import pytest

from shoal import post_recovery
from shoal.measure import MeasureError

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_recovery_case as case  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def run(capsys, folder):
    status = post_recovery.main([str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


# known answers: the dark row reads 3.3 mV low against 110 mV a decade, the bright row
# 0.5 mV high against 100 mV a decade


def test_known_answer(capsys, tmp_path):
    case.write_folder(tmp_path)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert result["recovery_dark_pct"] == pytest.approx(3.0, abs=0.01)
    assert result["recovery_bright_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["recovery_pct"] == pytest.approx(3.0, abs=0.01)
    assert result["recovery_dark_mv"] == pytest.approx(-3.3, abs=0.01)
    assert result["recovery_bright_mv"] == pytest.approx(0.5, abs=0.01)
    assert result["slope_dark_mv"] == pytest.approx(110, abs=0.01)
    assert result["slope_bright_mv"] == pytest.approx(100, abs=0.01)
    assert result["store_dark_v"] == pytest.approx(0.935)
    assert result["store_bright_v"] == pytest.approx(0.925)
    assert result["wait_us"] == pytest.approx(5000, abs=0.01)


def test_time_constant(capsys, tmp_path):
    case.write_folder(tmp_path, tau=125e-6)
    _, result, _ = run(capsys, tmp_path)
    assert result["tau_dark_us"] == pytest.approx(125, abs=1)
    # within 5% of a decade 140.5 us after the dark row's deselect, 70 us before the wait starts
    needed = case.DESELECT_DARK + case.expected_within(125e-6) - case.DESELECT_BRIGHT
    assert needed * 1e6 == pytest.approx(70.5, abs=0.1)
    assert result["wait_needed_us"] == pytest.approx(70.5, abs=1.5)


def test_wait_extrapolated(capsys, tmp_path):
    # still 7.3 mV short at the frame, so the time within 6.5 mV lies past the record
    case.write_folder(tmp_path, tau=5e-3)
    _, result, _ = run(capsys, tmp_path)
    assert result["tau_dark_us"] == pytest.approx(5000, rel=0.01)
    needed = case.DESELECT_DARK + case.expected_within(5e-3) - case.DESELECT_BRIGHT
    assert result["wait_needed_us"] == pytest.approx(needed * 1e6, rel=0.005)
    assert result["wait_needed_us"] > result["wait_us"]


def test_recovered_at_once(capsys, tmp_path):
    # within a quarter of the limit a microsecond after the deselect: no tail to time
    case.write_folder(tmp_path, tau=0.1e-6)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert "tau_dark_us" not in result
    assert result["wait_needed_us"] == 0


@pytest.mark.parametrize("dark_error, bright_error", [(-0.0044, 0.0020), (-0.0022, 0.0040)])
def test_worse_row(capsys, tmp_path, dark_error, bright_error):
    # 4% against 2%, from either row
    case.write_folder(tmp_path, dark_error, bright_error)
    _, result, _ = run(capsys, tmp_path)
    assert result["recovery_pct"] == pytest.approx(4.0, abs=0.01)
    assert result["recovery_pct"] == max(result["recovery_dark_pct"], result["recovery_bright_pct"])


def test_environment_folder(tmp_path):
    case.write_folder(tmp_path)
    result = subprocess.run([sys.executable, "-m", "shoal.post_recovery"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert figures(result.stdout)["recovery_pct"] == pytest.approx(3.0, abs=0.01)


# inputs that must fail without a figure

GARBLED = {
    "missing line": {"decade dark": None},
    "not a number": {"settled bright": "0.66x"},
    "non-finite value": {"store dark": "nan"},
    "dark decade reversed": {"decade dark": 1.334},
    "bright decade reversed": {"decade bright": 0.568},
    "flat decade": {"decade bright": 0.670},
    "frame before the wait": {"frame": 100e-6},
}


@pytest.mark.parametrize("how", sorted(GARBLED))
def test_garbled_points(capsys, tmp_path, how):
    case.write_folder(tmp_path, changes=GARBLED[how])
    with pytest.raises(MeasureError):
        post_recovery.measure(tmp_path)
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert error.startswith("recovery: ")


@pytest.mark.parametrize("line", ["burst dark 1.2", "burst 14 1.2", "slope 0.1 0.2", "frame"])
def test_extra_line(capsys, tmp_path, line):
    case.write_folder(tmp_path)
    with (tmp_path / "recovery_points.txt").open("a") as handle:
        handle.write(line + "\n")
    status, result, _ = run(capsys, tmp_path)
    assert status == 1 and result == {}


@pytest.mark.parametrize("name", ["recovery_points.txt", "recovery_pixels.txt"])
def test_missing_file(capsys, tmp_path, name):
    case.write_folder(tmp_path)
    (tmp_path / name).unlink()
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert "no such file" in error


def test_pixel_record_of_one_vector(capsys, tmp_path):
    case.write_folder(tmp_path)
    path = tmp_path / "recovery_pixels.txt"
    path.write_text("\n".join(" ".join(line.split()[:2]) for line in path.read_text().splitlines()))
    status, result, _ = run(capsys, tmp_path)
    assert status == 1 and result == {}


def test_pd_moving_away(capsys, tmp_path):
    # the settled level on the wrong side: pd's error grows through the wait
    case.write_folder(tmp_path, tau=5e-3, changes={"settled_pd dark": case.SETTLED_PD - 0.05})
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert "does not approach" in error


def test_missing_folder_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "shoal.post_recovery"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "none")},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
