"""Plot the column bench's transient: a row calibrates and reads back."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from shoal.measure import read_wrdata

VECTORS = ["v(xdut.col)", "v(out)", "v(xdut.vcorr)", "v(xdut.xpixels.xrow0.store)",
           "v(sel0)", "v(hold0)", "v(cal_en)", "v(sample)"]


def main(source, target):
    t, v = read_wrdata(source, VECTORS)
    t = t * 1e6
    figure, (analog, digital) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                             gridspec_kw={"height_ratios": [3, 1]})
    analog.plot(t, v["v(xdut.col)"], label="column")
    analog.plot(t, v["v(out)"], label="buffer output")
    analog.plot(t, v["v(xdut.vcorr)"], label="correction line")
    analog.plot(t, v["v(xdut.xpixels.xrow0.store)"], "--", label="row 0 store")
    analog.axhline(0.45, color="grey", linewidth=0.5)
    analog.set_ylabel("V")
    analog.legend(loc="upper right", fontsize=8)
    for offset, name in enumerate(["sel0", "cal_en", "hold0", "sample"]):
        level = v[f"v({name})"]
        digital.plot(t, offset * 2.2 + level, label=name)
        digital.text(t[0], offset * 2.2 + 0.3, name, fontsize=7)
    digital.set_yticks([])
    digital.set_xlabel("time (us)")
    analog.set_title("Row 0 calibrates at 1 nA and reads back (column bench, tt, extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_column.py WAVEFORMS PNG")
    main(sys.argv[1], sys.argv[2])
