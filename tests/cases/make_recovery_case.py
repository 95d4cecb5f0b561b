"""Synthetic recovery-bench outputs with known answers.

The dark row reads 110 mV a decade and the bright row 100 mV. After the photodiode reconnects,
the dark pd approaches its settled level as an exponential from 20 mV below it, and pd moves
130 mV a decade, so it is within 5% of a decade (6.5 mV) tau * ln(20 / 6.5) after its deselect.
"""

import numpy as np

DESELECT_DARK = 71e-6
DESELECT_BRIGHT = 141e-6
FRAME = 5141e-6
SETTLED_PD = 1.27
PD_DECADE = 0.130
START_ERROR = 0.020

POINTS = {
    "settled dark": 1.224,
    "decade dark": 1.114,
    "settled bright": 0.668,
    "decade bright": 0.768,
    "store dark": 0.935,
    "store bright": 0.925,
    "settled_pd dark": SETTLED_PD,
    "decade_pd dark": SETTLED_PD - PD_DECADE,
    "settled_pd bright": 0.603,
    "decade_pd bright": 0.741,
    "deselect dark": DESELECT_DARK,
    "deselect bright": DESELECT_BRIGHT,
    "frame": FRAME,
}

NAMES = ("v(xdut.xpixels.xrow14.pd)", "v(xdut.xpixels.xrow15.pd)")


def expected_within(tau):
    """Time after the dark row's deselect at which its pd is within 5% of a decade."""
    return tau * np.log(START_ERROR / (0.05 * PD_DECADE))


def points_text(dark_error, bright_error, changes=None):
    """The points file with the first frame's reads off by the given errors (V)."""
    values = dict(POINTS)
    values["burst dark"] = values["settled dark"] + dark_error
    values["burst bright"] = values["settled bright"] + bright_error
    values.update(changes or {})
    lines = ["* what, which row, value (V or s)"]
    lines += [f"{key} {value}" for key, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


def pixels_text(tau):
    """A wrdata record of both pd nodes from time zero to the frame, one point a microsecond."""
    t = np.arange(0, FRAME + 0.5e-6, 1e-6)
    after = np.maximum(t - DESELECT_DARK, 0)
    dark = np.where(t < DESELECT_DARK, SETTLED_PD - 0.26,
                    SETTLED_PD - START_ERROR * np.exp(-after / tau))
    bright = np.full_like(t, 0.603)
    lines = [" time v(xdut.xpixels.xrow14.pd) time v(xdut.xpixels.xrow15.pd)"]
    lines += [f" {time:.10e} {a:.10e} {time:.10e} {b:.10e}" for time, a, b in zip(t, dark, bright)]
    return "\n".join(lines) + "\n"


def write_folder(folder, dark_error=-0.0033, bright_error=0.0005, tau=125e-6, changes=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "recovery_points.txt").write_text(points_text(dark_error, bright_error, changes))
    (folder / "recovery_pixels.txt").write_text(pixels_text(tau))
    return folder
