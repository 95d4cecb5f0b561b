import math

import numpy as np
import pytest

from shoal import post_darkcal
from shoal.measure import MeasureError

CLOSE = 80e-6
SHIPPED_OPEN = 120e-6
FINAL_FROM = 195e-6
FINAL_TO = 200e-6
STEP = 50e-9
FINAL = 0.95
PIXEL_FINAL = 1.0


def write_case(folder, amplitude=20e-3, tau=8e-6, gap=37e-3, pixel_tau=3e-6, drift=0.0,
               points=None):
    """Store and pd of the dark row: each approaches its final value exponentially after CLOSE.

    amplitude and gap are the store's and pd's distance from their final values at CLOSE, and
    drift (V/s) tilts the store over the whole record.
    """
    t = np.arange(0.0, FINAL_TO + STEP / 2, STEP)
    after = np.clip(t - CLOSE, 0.0, None)
    store = FINAL + amplitude * np.exp(-after / tau) + drift * (t - FINAL_TO)
    pixel = PIXEL_FINAL + gap * np.exp(-after / pixel_tau)
    with open(folder / post_darkcal.ROW, "w") as handle:
        handle.write(f" time {post_darkcal.STORE} time {post_darkcal.PIXEL}\n")
        np.savetxt(handle, np.column_stack([t, store, t, pixel]), fmt="% .12e")
    if points is None:
        points = {"close": CLOSE, "shipped_open": SHIPPED_OPEN, "final_from": FINAL_FROM,
                  "final_to": FINAL_TO}
    text = "* what, time (s)\n" + "".join(f"{key} {value!r}\n" for key, value in points.items())
    (folder / post_darkcal.POINTS).write_text(text)


# known answers: 20 mV * exp(-5) = 0.1348 mV at 40 us, and 8 us * ln(40) = 29.51 us

def test_known_answer(tmp_path):
    write_case(tmp_path)
    error, settle, gap = post_darkcal.dark_row_settling(tmp_path)
    assert error == pytest.approx(20 * math.exp(-5), rel=2e-3)
    assert settle == pytest.approx(8 * math.log(40), abs=0.02)
    assert gap == pytest.approx(37, abs=0.01)


def test_twice_the_time_constant_misses(tmp_path):
    write_case(tmp_path, tau=16e-6)
    error, settle, _ = post_darkcal.dark_row_settling(tmp_path)
    # 20 mV * exp(-2.5), less the tail's mean over the final window, 13 uV
    tail = 20 * 16 / 5 * (math.exp(-115 / 16) - math.exp(-120 / 16))
    assert error == pytest.approx(20 * math.exp(-2.5) - tail, rel=2e-3)
    assert settle == pytest.approx(16 * math.log(20 / (0.5 + tail)), abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_store_from_above_or_below(tmp_path, sign):
    write_case(tmp_path, amplitude=sign * 20e-3)
    error, _, _ = post_darkcal.dark_row_settling(tmp_path)
    assert error == pytest.approx(20 * math.exp(-5), rel=2e-3)


def test_pd_below_its_level_gives_a_negative_gap(tmp_path):
    write_case(tmp_path, gap=-150e-3)
    _, _, gap = post_darkcal.dark_row_settling(tmp_path)
    assert gap == pytest.approx(-150, abs=0.01)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_darkcal.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["error_mv", "settle_us", "pd_gap_mv"]


# inputs that must fail

def test_store_still_moving_fails(tmp_path):
    write_case(tmp_path, drift=-50.0)
    with pytest.raises(MeasureError, match="no final value"):
        post_darkcal.dark_row_settling(tmp_path)


def test_missing_record_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / post_darkcal.ROW).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post_darkcal.dark_row_settling(tmp_path)


def test_missing_point_fails(tmp_path):
    write_case(tmp_path, points={"close": CLOSE, "shipped_open": SHIPPED_OPEN,
                                 "final_from": FINAL_FROM})
    with pytest.raises(MeasureError, match="no final_to"):
        post_darkcal.dark_row_settling(tmp_path)


def test_times_out_of_order_fail(tmp_path):
    write_case(tmp_path, points={"close": SHIPPED_OPEN, "shipped_open": CLOSE,
                                 "final_from": FINAL_FROM, "final_to": FINAL_TO})
    with pytest.raises(MeasureError, match="order"):
        post_darkcal.dark_row_settling(tmp_path)


def test_record_short_of_the_window_fails(tmp_path):
    write_case(tmp_path, points={"close": CLOSE, "shipped_open": SHIPPED_OPEN,
                                 "final_from": FINAL_FROM, "final_to": 2 * FINAL_TO})
    with pytest.raises(MeasureError, match="before the final window"):
        post_darkcal.dark_row_settling(tmp_path)


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    path = tmp_path / post_darkcal.ROW
    lines = path.read_text().splitlines()
    lines[100] = "8.0e-06 nan-ish 8.0e-06 1.0"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_darkcal.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "darkcal:" in captured.err


def test_garbled_point_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / post_darkcal.POINTS
    path.write_text(path.read_text().replace("close", "closed"))
    with pytest.raises(MeasureError, match="not a line of the bench"):
        post_darkcal.dark_row_settling(tmp_path)
