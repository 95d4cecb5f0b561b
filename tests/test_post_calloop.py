import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shoal import post_calloop

ROOT = Path(__file__).resolve().parents[1]

FINAL = 0.80
OFFSET = 30e-3
STOP = 80e-6
LONG = 150e-6
STEP = 50e-9


def figures(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def store(tau, sign, ringing=0.0):
    """The store of one run, started 30 mV below (sign -1) or above (+1) its final value.

    ringing adds a sine of that amplitude (V) at 200 kHz.
    """
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    v = FINAL + sign * OFFSET * np.exp(-t / tau)
    v += ringing * np.sin(2 * math.pi * 200e3 * t)
    return t, v


def final_run(level=FINAL, drift=0.0):
    """The long run, settled at level, with a drift (V/s) over its whole length if given."""
    t = np.arange(0.0, LONG + STEP / 2, STEP)
    v = level - OFFSET * np.exp(-t / 8e-6) + drift * t
    return t, v


def write(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="% .10e")


def write_runs(folder, below_tau, above_tau):
    write(folder / "calloop_final.txt", *final_run())
    write(folder / "calloop_below.txt", *store(below_tau, -1))
    write(folder / "calloop_above.txt", *store(above_tau, +1))


def run(capsys, monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post_calloop.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# known answers: tau * ln(60) to settle, 30 mV * exp(-40 us / tau) at 40 us, so 32.75 us and
# 0.2021 mV at 8 us, 40.94 us and 0.5495 mV at 10 us


@pytest.mark.parametrize("below_tau, above_tau", [(10e-6, 8e-6), (8e-6, 10e-6)])
def test_worse_start_in_either_order(capsys, monkeypatch, tmp_path, below_tau, above_tau):
    write_runs(tmp_path, below_tau, above_tau)
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out) == {"settle_us": pytest.approx(40.944, abs=0.01),
                            "error_mv": pytest.approx(0.5495, abs=0.001)}


def test_final_value_from_the_long_run(capsys, monkeypatch, tmp_path):
    write_runs(tmp_path, 8e-6, 8e-6)
    # a long run 0.3 mV higher leaves the starts 0.3 mV short of it at the end
    write(tmp_path / "calloop_final.txt", *final_run(FINAL + 0.3e-3))
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    result = figures(out)
    assert result["error_mv"] == pytest.approx(0.3 + 0.2021, abs=0.002)
    # the start from above enters the band only once 30 mV * exp(-t / 8 us) is 0.2 mV
    assert result["settle_us"] == pytest.approx(8 * math.log(30 / 0.2), abs=0.01)


def test_settling_counts_from_time_zero(capsys, monkeypatch, tmp_path):
    write_runs(tmp_path, 2e-6, 2e-6)
    t, below = store(4e-6, -1)
    # the loop starts 10 us late, as a slow hold edge would make it
    below = np.where(t < 10e-6, FINAL - OFFSET,
                     FINAL - OFFSET * np.exp(-np.clip(t - 10e-6, 0, None) / 4e-6))
    write(tmp_path / "calloop_below.txt", t, below)
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 0
    assert figures(out)["settle_us"] == pytest.approx(10 + 4 * math.log(60), abs=0.01)


def test_environment_folder(tmp_path):
    write_runs(tmp_path, 8e-6, 10e-6)
    result = subprocess.run([sys.executable, "-m", "shoal.post_calloop"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert figures(result.stdout)["settle_us"] == pytest.approx(40.944, abs=0.01)


def test_ringing_store_reads_late(capsys, monkeypatch, tmp_path):
    write_runs(tmp_path, 5e-6, 5e-6)
    write(tmp_path / "calloop_above.txt", *store(5e-6, +1, ringing=1e-3))
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    # the last exit from the band is a twelfth of a period (0.42 us) before the end
    assert status == 0
    result = figures(out)
    assert result["settle_us"] == pytest.approx(80 - 5 / 12, abs=0.05)
    # sin(2 pi 200 kHz 40 us) is zero, so the ringing adds nothing at 40 us
    assert result["error_mv"] == pytest.approx(30 * math.exp(-8), abs=0.01)


# records that must fail without a figure


def test_swapped_records(capsys, monkeypatch, tmp_path):
    write(tmp_path / "calloop_final.txt", *final_run())
    write(tmp_path / "calloop_below.txt", *store(5e-6, +1))
    write(tmp_path / "calloop_above.txt", *store(5e-6, -1))
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "started below" in error


@pytest.mark.parametrize("name", ["calloop_below.txt", "calloop_above.txt"])
def test_store_that_never_moves(capsys, monkeypatch, tmp_path, name):
    write_runs(tmp_path, 5e-6, 5e-6)
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    write(tmp_path / name, t, np.full_like(t, FINAL + 0.03))
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""


def test_store_alternating_to_the_end_never_settles(capsys, monkeypatch, tmp_path):
    write_runs(tmp_path, 5e-6, 5e-6)
    t, v = store(5e-6, -1)
    # a trapezoidal ringing of 1 mV that flips at every step
    v += 1e-3 * (-1.0) ** np.arange(t.size)
    write(tmp_path / "calloop_below.txt", t, v)
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "never settles" in error


@pytest.mark.parametrize("name", ["calloop_final.txt", "calloop_below.txt", "calloop_above.txt"])
def test_missing_record(capsys, monkeypatch, tmp_path, name):
    write_runs(tmp_path, 5e-6, 8e-6)
    (tmp_path / name).unlink()
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "no such file" in error


def test_long_run_still_moving(capsys, monkeypatch, tmp_path):
    write_runs(tmp_path, 5e-6, 8e-6)
    # 20 V/s is 0.2 mV over the last 10 us
    write(tmp_path / "calloop_final.txt", *final_run(drift=20.0))
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "no final value" in error


@pytest.mark.parametrize("name", ["calloop_below.txt", "calloop_above.txt"])
def test_record_ending_before_40_us(capsys, monkeypatch, tmp_path, name):
    write_runs(tmp_path, 5e-6, 8e-6)
    t, v = store(5e-6, -1 if "below" in name else 1)
    short = t <= 35e-6
    write(tmp_path / name, t[short], v[short])
    status, out, error = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
    assert "before 40 us" in error


def test_missing_folder_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "shoal.post_calloop"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "absent")},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


def garble(lines, how):
    if how == "not a number":
        lines[300] = lines[300].split()[0] + "  0.79x"
    elif how == "value missing":
        lines[300] = lines[300].split()[0]
    elif how == "repeated row":
        lines.insert(300, lines[300])
    elif how == "three columns":
        lines = [line + "  0.5" for line in lines]
    elif how == "another vector":
        lines.insert(0, " time v(xdut.vcorr)")
    elif how == "empty":
        lines = []
    return lines


@pytest.mark.parametrize("how", ["not a number", "value missing", "repeated row",
                                 "three columns", "another vector", "empty"])
@pytest.mark.parametrize("name", ["calloop_final.txt", "calloop_below.txt", "calloop_above.txt"])
def test_garbled_record(capsys, monkeypatch, tmp_path, how, name):
    write_runs(tmp_path, 5e-6, 8e-6)
    path = tmp_path / name
    lines = garble(path.read_text().splitlines(), how)
    path.write_text("\n".join(lines) + "\n")
    status, out, _ = run(capsys, monkeypatch, tmp_path)
    assert status == 1 and out == ""
