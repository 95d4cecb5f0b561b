import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shoal import post_readout

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_readout_case as case  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# one decade 0.17 V and one 0.14 V against 0.11 V for the rest: slope 122.86 mV,
# worst decade 38.37 %, the other 13.95 %
TOP_WORSE = {1e-11: 0.78, 1e-10: 0.92, 1e-9: 1.03, 1e-8: 1.14, 1e-7: 1.25, 1e-6: 1.42}
BOTTOM_WORSE = {1e-11: 0.78, 1e-10: 0.95, 1e-9: 1.06, 1e-8: 1.17, 1e-7: 1.28, 1e-6: 1.42}


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def run(capsys, folder):
    status = post_readout.main([str(folder)])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


@pytest.mark.parametrize("finals", [TOP_WORSE, BOTTOM_WORSE])
def test_worst_decade(capsys, tmp_path, finals):
    case.write_folder(tmp_path, finals)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert result["slope_mv_per_decade"] == pytest.approx(122.86, abs=0.05)
    assert result["deviation_pct"] == pytest.approx(38.37, abs=0.05)
    assert result["sample_change_mv"] == pytest.approx(0.0, abs=0.001)


def test_samples_after_rising_edge(tmp_path):
    # a sample after the falling edge would read the dark row's 0.6 V
    case.write_folder(tmp_path, {current: 1.0 + 0.1 * index
                                 for index, current in enumerate(sorted(case.FILES))})
    t, vectors = post_readout.read_wrdata(tmp_path / "readout_1ua.txt", post_readout.VECTORS)
    _, sampled = post_readout.samples(t, vectors["v(out)"], vectors["v(sel0)"])
    assert sampled == pytest.approx([1.5] * 5, abs=2e-5)


@pytest.mark.parametrize("bright, dim", [(1e-6, 1e-9), (1e-9, 1e-6)])
def test_worst_last_change(capsys, tmp_path, bright, dim):
    # the larger of two unequal steps, either sign, and the dark decades left out
    drifts = {bright: (-50e-6, -100e-6), dim: (20e-6, 40e-6), 1e-11: (300e-6, -400e-6),
              1e-10: (100e-6, 250e-6)}
    case.write_folder(tmp_path, TOP_WORSE, drifts)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert result["sample_change_mv"] == pytest.approx(0.050, abs=0.002)
    assert result["unsettled_10pa_mv"] == pytest.approx(0.400, abs=0.002)
    assert result["unsettled_100pa_mv"] == pytest.approx(0.250, abs=0.002)
    expected_1na = 0.100 if bright == 1e-9 else 0.040
    assert result["unsettled_1na_mv"] == pytest.approx(expected_1na, abs=0.002)


@pytest.mark.parametrize("kick", [0.016, 0.032])
def test_kick(capsys, tmp_path, kick):
    # the spike at the edge itself is five times deeper and must not count
    case.write_folder(tmp_path, TOP_WORSE, kick=kick)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert result["kick_mv_1na"] == pytest.approx(1000 * kick, abs=0.01)


@pytest.mark.parametrize("kick", [0.016, 0.032])
def test_pixel_error_at_sample(capsys, tmp_path, kick):
    # pd sits one kick below its operating point from the edge to the sample
    case.write_folder(tmp_path, TOP_WORSE, kick=kick)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert result["pd_error_10pa_mv"] == pytest.approx(-1000 * kick, abs=0.01)
    assert result["pd_error_mv"] == pytest.approx(-1000 * kick, abs=0.01)


@pytest.mark.parametrize("high, low", [(1e-11, 1e-7), (1e-7, 1e-11)])
def test_worst_pixel_error(capsys, tmp_path, high, low):
    # operating points 5 mV under and 30 mV over the undisturbed level
    operating = {high: case.PIXEL + 0.030, low: case.PIXEL - 0.005}
    case.write_folder(tmp_path, TOP_WORSE, kick=0.016, operating=operating)
    status, result, _ = run(capsys, tmp_path)
    assert status == 0
    assert result["pd_error_mv"] == pytest.approx(-46.0, abs=0.01)
    expected_10pa = -46.0 if high == 1e-11 else -11.0
    assert result["pd_error_10pa_mv"] == pytest.approx(expected_10pa, abs=0.01)


def test_missing_operating_points(capsys, tmp_path):
    case.write_folder(tmp_path, TOP_WORSE)
    (tmp_path / "readout_pd_dc.txt").unlink()
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert "readout_pd_dc.txt" in error


def test_environment_folder(tmp_path):
    case.write_folder(tmp_path, TOP_WORSE)
    result = subprocess.run([sys.executable, "-m", "shoal.post_readout"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert figures(result.stdout)["deviation_pct"] == pytest.approx(38.37, abs=0.05)


# inputs that must fail without a figure


def test_missing_record(capsys, tmp_path):
    case.write_folder(tmp_path, TOP_WORSE)
    (tmp_path / "readout_10na.txt").unlink()
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert "readout_10na.txt" in error


def test_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "shoal.post_readout"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["readout_garbled.txt", "readout_two_vectors.txt"])
def test_broken_record(capsys, tmp_path, name):
    case.write_folder(tmp_path, TOP_WORSE)
    shutil.copy(CASES / name, tmp_path / "readout_1na.txt")
    status, result, _ = run(capsys, tmp_path)
    assert status == 1 and result == {}


def test_one_read_only(capsys, tmp_path):
    case.write_folder(tmp_path, TOP_WORSE)
    case.write(tmp_path / "readout_100pa.txt", *case.record([0.92], first=12, last=12))
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert "at least 2" in error


def test_select_never_switches(capsys, tmp_path):
    case.write_folder(tmp_path, TOP_WORSE)
    t, vectors = case.record([1.42] * 5)
    vectors["v(sel0)"][:] = 1.8
    case.write(tmp_path / "readout_1ua.txt", t, vectors)
    status, result, error = run(capsys, tmp_path)
    assert status == 1 and result == {}
    assert "never switches" in error
