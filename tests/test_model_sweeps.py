import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_sweeps  # noqa: E402
from shoal.model_fit import FitError  # noqa: E402


def row_lines(early, last):
    return "\n".join(f"row {row} readback -0.1 mV early {a} last {b} store 0.94"
                     for row, (a, b) in enumerate(zip(early, last)))


def test_readings_in_order():
    early = [1.0 + 0.001 * row for row in range(16)]
    last = [2.0 - 0.001 * row for row in range(16)]
    assert model_sweeps.readings(row_lines(early, last)) == (early, last)


def test_readings_missing_or_garbled():
    text = row_lines([1.0] * 16, [1.0] * 16)
    with pytest.raises(FitError):
        model_sweeps.readings("\n".join(text.splitlines()[:15]))
    with pytest.raises(FitError):
        model_sweeps.readings(text.replace("early 1.0", "early x", 1))


def test_array_fpn_known_answer():
    # Two columns 10 mV apart, each with pixels 1 mV either side of its mean, on a 100 mV decade
    columns = [[0.999, 1.001] * 8, [1.009, 1.011] * 8]
    within, between, everything = model_sweeps.array_fpn(columns, 100.0)
    assert within == pytest.approx(1.0)
    assert between == pytest.approx(5.0)
    assert everything == pytest.approx(math.sqrt(1.0 + 25.0))


def test_array_fpn_orders_do_not_matter():
    columns = [[0.999, 1.001] * 8, [1.009, 1.011] * 8]
    assert model_sweeps.array_fpn(columns[::-1], 100.0) == pytest.approx(
        model_sweeps.array_fpn(columns, 100.0))


def test_interval_of_the_default_sequence():
    # a burst of 16 rows of 5764 cycles, the 5 ms wait and 256 frames of 128 cycles at 64 MHz
    assert model_sweeps.interval_ms(320000, 256) == pytest.approx(6.953, abs=1e-3)
    assert model_sweeps.interval_ms(320000, 2560) > model_sweeps.interval_ms(320000, 256)


def test_line_deviation_known_answer():
    # 110 mV a decade falling, with one point 11 mV off the line on either side
    points = [(exponent, 1.0 - 0.11 * exponent) for exponent in range(-11, -5)]
    bent = points[:2] + [(points[2][0], points[2][1] + 0.011)] + points[3:4] \
        + [(points[4][0], points[4][1] - 0.011)] + points[5:]
    worst, decade = model_sweeps.line_deviation(bent)
    assert decade == pytest.approx(110.0, rel=0.05)
    assert 5.0 < worst < 15.0
    straight, _ = model_sweeps.line_deviation(points)
    assert straight == pytest.approx(0.0, abs=1e-9)


def test_array_fpn_rejects_a_lone_pixel():
    with pytest.raises(FitError):
        model_sweeps.array_fpn([[1.0]], 100.0)
