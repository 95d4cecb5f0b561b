#!/usr/bin/env python3
"""Step per decade of single diode-connected devices, 10 pA to 1 uA at tt, in ngspice."""

import argparse
from pathlib import Path

import numpy as np

from devices import ROOT, kit

CORNER = "tt"
CURRENTS = tuple(10.0 ** exponent for exponent in range(-11, -5))
# the 1 nA to 10 nA decade, against which the top one is compared
MIDDLE = 2

# device, W/L and L (um)
DEVICES = (
    ("pfet_01v8", 400, 1.0),
    ("pfet_01v8_lvt", 800, 2.0),
    ("nfet_01v8", 80, 1.0),
    ("nfet_01v8_lvt", 80, 1.0),
)
# Body at the source, and 1 V of reverse body bias, which is about where
# M2 sits in the pixel (pd near 1 V, body at vss) and where the PMOS pair's
# M2 sat with its well at vdd.
BODY_BIASES = (0.0, 1.0)
# Fingers of the tables' 5 um width keep each device in the bin that the
# tables read. A single 1600 um finger has no bin at all.
FINGER_WIDTH = 5.0
DIFFUSION = 0.29
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def cases():
    return [(bias, *device) for bias in BODY_BIASES for device in DEVICES]


def deck(corner):
    lines = [f"Diode-connected devices at {corner}", *kit.model_lines(corner), ""]
    for bias in (bias for bias in BODY_BIASES if bias):
        lines.append(f"vbodyn{bias:g} bodyn{bias:g} 0 {-bias:g}")
        lines.append(f"vbodyp{bias:g} bodyp{bias:g} 0 {bias:g}")
    for index, (bias, device, ratio, length) in enumerate(cases()):
        kind = device[0]
        width = ratio * length
        fingers = max(1, round(width / FINGER_WIDTH))
        area = width * DIFFUSION
        perimeter = 2 * (width + fingers * DIFFUSION)
        node = f"g{index}"
        body = f"body{kind}{bias:g}" if bias else "0"
        lines.append(f"x{index} {node} {node} 0 {body} sky130_fd_pr__{device} w={width:g} "
                     f"l={length:g} nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} "
                     f"ps={perimeter:g}")
        # current out of a pfet's drain and into an nfet's
        ends = f"{node} 0" if kind == "p" else f"0 {node}"
        lines.append(f"i{index} {ends} {CURRENTS[0]:g}")
    count = len(cases())
    lines += [".control", "foreach current " + " ".join(f"{value:g}" for value in CURRENTS)]
    lines += [f"alter i{index} $current" for index in range(count)]
    lines.append("op")
    lines += [f"let gate{index} = {'-' if device[0] == 'p' else ''}v(g{index})"
              for index, (_, device, _, _) in enumerate(cases())]
    lines.append("echo point $current " + " ".join(f"$&gate{index}" for index in range(count)))
    lines += ["end", ".endc", ".end", ""]
    return "\n".join(lines)


def gate_voltages(log):
    """Gate voltage of each case (rows) at each current (columns)."""
    rows = [line.split()[2:] for line in log.splitlines() if line.startswith("point ")]
    if len(rows) != len(CURRENTS) or any(len(row) != len(cases()) for row in rows):
        raise RuntimeError("decade_steps: ngspice printed no full set of operating points")
    return np.array([[float(value) for value in row] for row in rows]).T


def steps(voltages):
    """Step of each decade (V), and the top decade against the middle one."""
    difference = np.diff(voltages, axis=-1)
    return difference, difference[..., -1] / difference[..., MIDDLE] - 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "sizing" / "decade_steps")
    arguments = parser.parse_args()
    voltages = gate_voltages(kit.run(arguments.work / "decade_steps.sp", deck(CORNER)))
    decades, top = steps(voltages)
    floor = 4 * BOLTZMANN_OVER_CHARGE * (kit.CORNERS[CORNER][2] + 273.15)

    print(f"Diode-connected devices at {CORNER}, source at 0 V, {FINGER_WIDTH:g} um fingers")
    low = []
    for bias in BODY_BIASES:
        print()
        print("body at the source" if bias == 0 else f"body {bias:g} V reverse-biased")
        print(f"  {'Device, W/L (L)':30}{'steps, 10 pA to 1 uA (mV)':30}{'top against middle':>18}")
        for index, (case_bias, device, ratio, length) in enumerate(cases()):
            if case_bias != bias:
                continue
            label = f"{device}, {ratio} ({length:g} um)"
            values = ", ".join(f"{value * 1e3:.0f}" for value in decades[index])
            print(f"  {label:30}{values:30}{top[index] * 100:+17.0f}%")
            if voltages[index, 0] < floor:
                low.append((label, bias, voltages[index, 0]))
    print()
    print("The middle decade is 1 to 10 nA.")
    for label, bias, gate in low:
        print(f"{label}, body bias {bias:g} V, sits at {gate * 1e3:.0f} mV at "
              f"{CURRENTS[0] * 1e12:g} pA, under 4 UT, where its drain voltage limits the "
              f"current as well as its gate.")


if __name__ == "__main__":
    main()
