import math
from pathlib import Path

import numpy as np
import pytest

from shoal.measure import (
    MeasureError,
    log_slope_deviation,
    phase_margin,
    read_points,
    read_wrdata,
    rms_in_decades,
    settle_time,
)

CASES = Path(__file__).parent / "cases"


# read_wrdata on the RC low-pass of wrdata_rc.sp (1 kohm, 1 nF, step at 1 us)

def test_wrdata_real_vectors():
    time, vectors = read_wrdata(CASES / "wrdata_rc_tran.txt", ["v(b)", "v(a)"])
    assert time.size == 35 and time[-1] == pytest.approx(3e-6)
    assert vectors["v(a)"][-1] == pytest.approx(1.0)
    assert vectors["v(b)"][-1] == pytest.approx(1 - math.exp(-2), rel=0.01)
    assert np.all(vectors["v(b)"][time < 1e-6] == 0)


def test_wrdata_complex_vector():
    freq, vectors = read_wrdata(CASES / "wrdata_rc_ac.txt", ["v(b)"])
    expected = 1 / (1 + 2j * math.pi * freq * 1e-6)
    assert freq[0] == pytest.approx(1e4)
    assert np.allclose(vectors["v(b)"], expected, rtol=1e-4)


def test_wrdata_with_header():
    time, vectors = read_wrdata(CASES / "wrdata_rc_named.txt", ["v(b)", "v(a)"])
    assert vectors["v(b)"][-1] == pytest.approx(0.868436073)


def test_wrdata_header_must_match_names():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_rc_named.txt", ["v(a)", "v(b)"])


def test_wrdata_names_must_fit_columns():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_rc_tran.txt", ["v(b)", "v(a)", "v(c)"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_rc_tran.txt", [])


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n",
    " 0.0 1.0 0.0 2.0\n 1.0 abc 1.0 2.5\n",
    " 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.5\n",
    " 0.0 1.0 0.0 2.0\n 1.0 1.5 2.0 2.5\n",
    " 0.0 1.0 0.0 2.0\n time v(b) time v(a)\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(b)", "v(a)"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(b)"])


# settle_time

def exponential_step(t_edge, tau, start, final, stop=5e-6, step=1e-9):
    t = np.arange(0, stop, step)
    v = np.where(t < t_edge, start,
                 final + (start - final) * np.exp(-np.clip(t - t_edge, 0, None) / tau))
    return t, v


def test_settle_rising_edge():
    t, v = exponential_step(1e-6, 100e-9, 0.0, 0.5)
    expected = 1e-6 + 100e-9 * math.log(0.5 / 1e-3)
    assert settle_time(t, v, 0.9e-6, 1e-3, final=0.5) == pytest.approx(expected, abs=2e-9)


def test_settle_falling_edge_with_slower_time_constant():
    t, v = exponential_step(1e-6, 200e-9, 0.5, 0.0)
    expected = 1e-6 + 200e-9 * math.log(0.5 / 1e-3)
    assert settle_time(t, v, 0.9e-6, 1e-3, final=0.0) == pytest.approx(expected, abs=2e-9)


def test_settle_uses_last_sample_by_default():
    t, v = exponential_step(1e-6, 100e-9, 0.0, 0.5, stop=3e-6)
    v = v + 0.0
    expected = 1e-6 + 100e-9 * math.log(0.5 / 1e-3)
    assert settle_time(t, v, 0.0, 1e-3) == pytest.approx(expected, abs=3e-9)


def test_settle_given_final_differs_from_last_sample():
    t, v = exponential_step(1e-6, 100e-9, 0.0, 0.5)
    # a final 0.8 mV below the true level leaves only 0.2 mV of band on that side
    expected = 1e-6 + 100e-9 * math.log(0.5 / 1.8e-3)
    assert settle_time(t, v, 0.0, 1e-3, final=0.5 - 0.8e-3) == pytest.approx(
        expected, abs=2e-9)


def test_settle_ringing_counts_the_last_exit():
    t = np.arange(0, 10e-6, 1e-9)
    v = 1 - np.exp(-t / 1e-6) * np.cos(2 * math.pi * 2e6 * t)
    value = settle_time(t, v, 0.0, 1e-2, final=1.0)
    envelope = 1e-6 * math.log(100)
    assert envelope - 0.3e-6 < value <= envelope
    assert np.all(np.abs(v[t > value + 1e-9] - 1) <= 1e-2)


def test_settle_already_inside_band_returns_start():
    t, v = exponential_step(1e-6, 100e-9, 0.0, 0.5)
    assert settle_time(t, v, 2e-6, 1e-3, final=0.5) == pytest.approx(2e-6)


@pytest.mark.parametrize("t_start", [-1e-9, 5e-6, 6e-6])
def test_settle_start_outside_record_fails(t_start):
    t, v = exponential_step(1e-6, 100e-9, 0.0, 0.5)
    with pytest.raises(MeasureError):
        settle_time(t, v, t_start, 1e-3)


def test_settle_never_settling_fails():
    t, v = exponential_step(1e-6, 100e-9, 0.0, 0.5)
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1e-3, final=0.6)
    ramp = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settle_time(np.arange(101) * 1e-9, ramp, 0.0, 1e-3)


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 1]),
    ([0, 1, 2], [0, float("nan"), 1]),
    ([], []),
    ("abc", [1, 2, 3]),
])
def test_settle_garbled_input_fails(t, v):
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 1e-3)


# log_slope_deviation

DECADES = 10.0 ** np.arange(-11, -5)


def test_log_slope_of_an_ideal_response():
    volts = 0.11 * np.log10(DECADES) + 1.6
    slope, worst, decade = log_slope_deviation(DECADES, volts)
    assert slope == pytest.approx(0.11)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_log_slope_compressed_lowest_decade():
    volts = np.array([0.0, 0.08, 0.18, 0.28, 0.38, 0.48])
    slope, worst, decade = log_slope_deviation(DECADES, volts)
    assert slope == pytest.approx(1.7 / 17.5)
    assert worst == pytest.approx((1 - 0.08 / (1.7 / 17.5)) * 100)
    assert decade == pytest.approx(1e-11)


@pytest.mark.parametrize("steps, worst_decade", [
    ([0.115, 0.1, 0.1, 0.1, 0.08], 1e-7),
    ([0.08, 0.1, 0.1, 0.1, 0.115], 1e-11),
])
def test_log_slope_picks_the_larger_deviation_in_either_order(steps, worst_decade):
    # the end decades weigh equally in the fit, so both orders share a slope
    volts = np.concatenate([[0.3], 0.3 + np.cumsum(steps)])
    slope, worst, decade = log_slope_deviation(DECADES, volts)
    assert slope == pytest.approx(1.7375 / 17.5)
    assert decade == pytest.approx(worst_decade)
    assert worst == pytest.approx((slope - 0.08) / slope * 100)
    assert worst > (0.115 - slope) / slope * 100


def test_log_slope_keeps_its_sign():
    slope, worst, _ = log_slope_deviation(DECADES, -0.1 * np.log10(DECADES))
    assert slope == pytest.approx(-0.1)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_log_slope_uses_points_between_decades_only_in_the_fit():
    currents = np.array([1e-11, 3e-11, 1e-10, 3e-10, 1e-9])
    volts = 0.1 * np.log10(currents)
    volts[1] += 0.02
    slope, worst, _ = log_slope_deviation(currents, volts)
    assert slope < 0.1
    assert worst == pytest.approx(abs(0.1 - slope) / slope * 100)


@pytest.mark.parametrize("currents, volts", [
    ([1e-11, 3e-11, 1e-9], [0.0, 0.05, 0.2]),
    ([1e-11, 3e-11], [0.0, 0.05]),
    ([1e-11, 0.0, 1e-9], [0.0, 0.1, 0.2]),
    ([1e-11, 1e-10, 1e-9], [0.0, 0.1]),
    ([1e-11, 1e-10, 1e-9], [0.0, float("nan"), 0.2]),
    ([1e-11, 1e-10, 1e-9], [0.5, 0.5, 0.5]),
    ([], []),
])
def test_log_slope_bad_input_fails(currents, volts):
    with pytest.raises(MeasureError):
        log_slope_deviation(currents, volts)


# rms_in_decades

def test_rms_in_decades_known_answer():
    volts = [0.0, 0.01, 0.02, 0.03]
    assert rms_in_decades(volts, 0.1) == pytest.approx(100 * math.sqrt(1.25e-4) / 0.1)
    assert rms_in_decades(np.array(volts) + 0.6, -0.1) == pytest.approx(
        100 * math.sqrt(1.25e-4) / 0.1)
    assert rms_in_decades(volts, 0.2) == pytest.approx(100 * math.sqrt(1.25e-4) / 0.2)


@pytest.mark.parametrize("volts, slope", [
    ([0.1], 0.1),
    ([], 0.1),
    ([0.1, 0.2], 0.0),
    ([0.1, float("nan")], 0.1),
    ([0.1, 0.2], float("inf")),
])
def test_rms_in_decades_bad_input_fails(volts, slope):
    with pytest.raises(MeasureError):
        rms_in_decades(volts, slope)


# phase_margin

FREQ = np.logspace(0, 9, 901)


def two_pole(freq, unity, second):
    s = 1j * freq
    return unity / s / (1 + s / second)


def test_phase_margin_integrator_with_pole_at_unity():
    # |T| = 1 where x^4 + x^2 = 1 with x = f / unity
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90 - math.degrees(math.atan(x))
    assert phase_margin(FREQ, two_pole(FREQ, 1e6, 1e6)) == pytest.approx(expected, abs=0.2)


def test_phase_margin_flat_gain_two_poles():
    gain = 1000 / (1 + 1j * FREQ / 1e3) / (1 + 1j * FREQ / 3e6)
    # crossing near 1 MHz, solved by bisection
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = 1000 / abs(1 + 1j * middle / 1e3) / abs(1 + 1j * middle / 3e6)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 3e6))
    assert expected == pytest.approx(72, abs=1)
    assert phase_margin(FREQ, gain) == pytest.approx(expected, abs=0.2)


def test_phase_margin_unstable_loop_is_negative():
    gain = 1e4 / (1 + 1j * FREQ / 1e3) ** 3
    assert phase_margin(FREQ, gain) < -30


def test_phase_margin_swapped_sign_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, -two_pole(FREQ, 1e6, 1e6))
    with pytest.raises(MeasureError):
        phase_margin(FREQ, -1000 / (1 + 1j * FREQ / 1e3))


def test_phase_margin_without_crossing_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))


@pytest.mark.parametrize("freq, gain", [
    ([1.0, 2.0], [10.0]),
    ([2.0, 1.0], [10.0, 0.1]),
    ([0.0, 1.0], [10.0, 0.1]),
    ([1.0, 2.0], [10.0, complex("nan")]),
    ([], []),
])
def test_phase_margin_garbled_input_fails(freq, gain):
    with pytest.raises(MeasureError):
        phase_margin(freq, gain)


# keyed points

def test_points_by_key(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("* comment\nstore dark 1.25\nframe 2e-6\n")
    assert read_points(path, [("store", "dark"), ("frame",)]) == {
        "store dark": 1.25, "frame": 2e-6}


@pytest.mark.parametrize("text, message", [
    ("store dark 1.25\n", "no frame"),
    ("store dark 1.25\nframe 2e-6\nframe 3e-6\n", "given twice"),
    ("store dark 1.25\nframe two\n", "not a number"),
    ("store dark 1.25\nframe nan\n", "non-finite"),
    ("store bright 1.25\nframe 2e-6\n", "not a line of the bench"),
])
def test_garbled_points_fail(tmp_path, text, message):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_points(path, [("store", "dark"), ("frame",)])


def test_missing_points_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_points(tmp_path / "points.txt", [("frame",)])
