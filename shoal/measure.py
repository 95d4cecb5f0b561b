"""Measurements on ngspice results for the column's benches."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from its input."""


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def read_wrdata(path, names):
    """Read an ngspice wrdata file holding the vectors `names`, in order.

    Returns the scale and a dict of name to values. A real vector takes two
    columns (scale, value) and a complex one three (scale, real, imaginary),
    so the column count must be exactly twice or three times len(names).
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    header = None
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                # wr_vecnames puts one header line first
                if rows or header is not None:
                    raise MeasureError(f"{path}:{number}: not a number") from None
                header = fields
    if not rows:
        raise MeasureError(f"{path}: no data")

    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    if width == 2 * len(names):
        stride = 2
    elif width == 3 * len(names):
        stride = 3
    else:
        raise MeasureError(
            f"{path}: {width} columns do not fit {len(names)} vectors")
    if header is not None:
        labels = header[1::2] if len(header) == 2 * len(names) else None
        if labels is not None and [label.lower() for label in labels] != [
                name.lower() for name in names]:
            raise MeasureError(f"{path}: header {labels} is not {names}")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    scale = table[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        first = index * stride
        if not np.array_equal(table[:, first], scale):
            raise MeasureError(f"{path}: scale of {name} differs from the first")
        if stride == 2:
            vectors[name] = table[:, first + 1]
        else:
            vectors[name] = table[:, first + 1] + 1j * table[:, first + 2]
    return scale, vectors


def read_points(path, keys):
    """Values of the lines 'WORDS value' that a bench writes, one for each key (a tuple of words).

    Lines starting with '*' are comments. Returns a dict of the key's words joined by spaces to
    the value.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = tuple(fields[:-1])
        if key not in keys:
            raise MeasureError(f"{path}:{number}: not a line of the bench: {line!r}")
        if key in values:
            raise MeasureError(f"{path}:{number}: {' '.join(key)} given twice")
        try:
            value = float(fields[-1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: non-finite value: {line!r}")
        values[key] = value
    missing = [" ".join(key) for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {" ".join(key): value for key, value in values.items()}


def settle_time(t, v, t_start, tolerance, final=None):
    """Time after t_start at which v enters and stays within tolerance of final.

    The final value is the last sample unless given. The result is measured
    from t = 0, not from t_start, and is t_start itself when v is already
    inside the band from t_start on.
    """
    t = _finite_array(t, "t")
    v = _finite_array(v, "v")
    if t.size != v.size:
        raise MeasureError("t and v differ in length")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("t must rise strictly and hold at least two samples")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"t_start {t_start} is outside the record")
    if final is None:
        final = v[-1]

    window = t >= t_start
    times = t[window]
    error = np.abs(v[window] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return float(t_start)
    last = outside[-1]
    # a signal that enters the band only at its last sample is still moving
    if last >= times.size - 2:
        raise MeasureError("the signal never settles inside the record")

    # crossing into the band between the last sample outside and the next
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0))


def log_slope_deviation(currents, volts):
    """Fitted slope of volts against log10(current), and its worst decade.

    The points must include every decade between the lowest and highest
    current (10 pA, 100 pA, ... 1 uA). Each decade's step is compared with
    the fitted slope. Returns (slope in V per decade, worst absolute
    deviation in percent, the decade's lower current).
    """
    currents = _finite_array(currents, "currents")
    volts = _finite_array(volts, "volts")
    if currents.size != volts.size:
        raise MeasureError("currents and volts differ in length")
    if np.any(currents <= 0):
        raise MeasureError("currents must be positive")
    exponents = np.log10(currents)
    slope = np.polyfit(exponents, volts, 1)[0]
    if not abs(slope) > 1e-9:
        raise MeasureError("flat response")

    low = math.ceil(exponents.min() - 1e-6)
    high = math.floor(exponents.max() + 1e-6)
    if high - low < 1:
        raise MeasureError("the points span less than one decade")
    decade_volts = []
    for exponent in range(low, high + 1):
        match = np.nonzero(np.abs(exponents - exponent) < 1e-6)[0]
        if match.size != 1:
            raise MeasureError(f"no single point at 1e{exponent} A")
        decade_volts.append(volts[match[0]])

    steps = np.diff(decade_volts)
    deviations = (steps - slope) / slope * 100.0
    worst = int(np.argmax(np.abs(deviations)))
    return float(slope), float(abs(deviations[worst])), float(10.0 ** (low + worst))


def rms_in_decades(volts, slope_per_decade):
    """RMS spread of volts about their mean, in percent of a decade."""
    volts = _finite_array(volts, "volts")
    if volts.size < 2:
        raise MeasureError("a spread needs at least two values")
    if not math.isfinite(slope_per_decade) or slope_per_decade == 0:
        raise MeasureError("slope must be finite and non-zero")
    spread = np.sqrt(np.mean((volts - volts.mean()) ** 2))
    return float(spread / abs(slope_per_decade) * 100.0)


def phase_margin(freq, loop_gain_complex):
    """Phase margin in degrees at the first fall of |T| through 1.

    T is the return ratio of a negative-feedback loop (positive at low
    frequency, as a Tian probe gives it), so the margin is 180 degrees plus
    its phase at the crossing. The phase is unwrapped from the lowest
    frequency.
    """
    freq = _finite_array(freq, "freq")
    try:
        gain = np.asarray(loop_gain_complex, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError("loop gain is not numeric") from error
    if gain.ndim != 1 or gain.size != freq.size:
        raise MeasureError("freq and loop gain differ in length")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain holds a non-finite value")
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must be positive and rise strictly")

    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(gain), 1e-300))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # A loop flat or integrating at the lowest frequency starts between 0
    # and -90 degrees. Near +-180 or +90 the sign of T is swapped, and the
    # margin would be off by 180 degrees.
    if not -135.0 < phase[0] < 45.0:
        raise MeasureError(
            f"loop gain starts at {phase[0]:.0f} degrees, so it is not the "
            "return ratio of a negative-feedback loop")
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("|T| never falls through unity")

    # dB and phase are close to linear in log frequency between two points
    index = falls[0]
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(180.0 + crossing_phase)
