"""Synthetic readout-bench records with known samples.

Row 0 is selected for 117.1875 ns from each edge at k 250 ns. While it is selected the
output approaches the decade's level with a 10 ns time constant from 0.5 V, and in between
it sits at 0.6 V, the dark row's level. So a sample taken 109.375 ns after a rising select
edge reads the level (to 10 uV), and one taken after a falling edge reads 0.6 V. The pixel
node falls by the kick 1 ns after each edge and spikes five times deeper on the way.

Running this file writes the broken records kept beside it.
"""

from pathlib import Path

import numpy as np

CYCLE = 250e-9
SELECTED = 117.1875e-9
EDGE = 1e-9
STEP = 0.25e-9
SUPPLY = 1.8
DARK = 0.6
PIXEL = 1.06

HERE = Path(__file__).parent
NAMES = ("v(out)", "v(sel0)", "v(xdut.xpixels.xrow0.pd)")
FILES = {1e-11: "readout_10pa.txt", 1e-10: "readout_100pa.txt", 1e-9: "readout_1na.txt",
         1e-8: "readout_10na.txt", 1e-7: "readout_100na.txt", 1e-6: "readout_1ua.txt"}


def record(levels, first=8, last=12, kick=0.016):
    """Time and vectors for reads first to last; levels[i] is the sample of read first + i."""
    if len(levels) != last - first + 1:
        raise ValueError("one level a read")
    t = np.arange(first * CYCLE - 10e-9, last * CYCLE + 112e-9, STEP)
    select = np.zeros_like(t)
    out = np.full_like(t, DARK)
    pixel = np.full_like(t, PIXEL)
    for read, level in zip(range(first, last + 1), levels):
        start = read * CYCLE
        rising = np.clip((t - start) / EDGE, 0, 1)
        falling = np.clip((t - start - SELECTED) / EDGE, 0, 1)
        select += SUPPLY * (rising - falling)
        inside = (t >= start + EDGE / 2) & (t < start + SELECTED)
        out[inside] = level - (level - 0.5) * np.exp(-(t[inside] - start - EDGE / 2) / 10e-9)
        spike = 5 * kick * np.clip(1 - np.abs(t - start - EDGE / 2) / (EDGE / 2), 0, 1)
        pixel -= kick * rising * (t < start + SELECTED) + spike
    return t, {"v(out)": out, "v(sel0)": select, "v(xdut.xpixels.xrow0.pd)": pixel}


def write(path, t, vectors, names=NAMES):
    """An ngspice wrdata file with wr_vecnames: the scale before every vector."""
    columns = []
    for name in names:
        columns += [t, vectors[name]]
    header = " ".join(f"time {name}" for name in names)
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=header, comments=" ")


def write_folder(folder, finals, drifts=None, kick=0.016, operating=None):
    """One record a decade in folder. finals maps current to its last sample; drifts maps
    current to (last minus previous, last minus first) and defaults to no drift; operating
    maps current to pd at the operating point and defaults to the undisturbed level."""
    drifts = drifts or {}
    operating = operating or {}
    lines = ["* photocurrent and row 0's pd at the operating point"]
    lines += [f"{current:g} {operating.get(current, PIXEL)}" for current in sorted(FILES)]
    (Path(folder) / "readout_pd_dc.txt").write_text("\n".join(lines) + "\n")
    for current, name in FILES.items():
        last_step, whole = drifts.get(current, (0.0, 0.0))
        final = finals[current]
        # five reads: first, two between, then previous and last
        previous = final - last_step
        first = final - whole
        levels = [first, first + (previous - first) / 3, first + 2 * (previous - first) / 3,
                  previous, final]
        write(Path(folder) / name, *record(levels, kick=kick))


def main():
    t, vectors = record([1.0, 1.0, 1.0, 1.0, 1.0])
    keep = slice(0, 400)
    write(HERE / "readout_two_vectors.txt", t[keep],
          {name: values[keep] for name, values in vectors.items()}, NAMES[:2])
    write(HERE / "readout_garbled.txt", t[keep],
          {name: values[keep] for name, values in vectors.items()})
    lines = (HERE / "readout_garbled.txt").read_text().splitlines()
    lines[200] = " 2.0000000000e-06  nan(ind)  garbled"
    (HERE / "readout_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
