#!/usr/bin/env python3
"""Operating points of the reference mirror's self-cascoded units from the gm/ID tables."""

import math
from collections import Counter

from devices import (CORNERS, block, describe, netlist, point, saturation_voltage, supply, table,
                     thermal_voltage)
from devices import corner_header, corner_row

UNIT_CURRENT = 1e-9
# voltage across the whole unit, from its rail to out, at which the output current is listed
OUTPUT_VOLTS = (0.3, 0.5, 0.7, 0.9)

MIRROR = block("ref_mirror")


class Unit:
    """One self-cascoded unit: the lower device on the rail, the upper one above it."""

    def __init__(self, name, rail):
        self.name = name
        self.block = block(name, "ref_mirror")
        self.lower = self.block.mosfet("XMB")
        self.upper = self.block.mosfet("XMC")
        if (self.upper.source != self.lower.drain or self.upper.gate != self.lower.gate
                or self.lower.source != rail):
            raise netlist.NetlistError(
                f"{self.block.path}: XMB and XMC of {name} do not form a self-cascode from {rail}")


SINK = Unit("ref_mirror_sink", "vss")
SOURCE = Unit("ref_mirror_source", "vdd")


def current(device, corner, vgs, vds, vsb):
    """Drain current, with the weak-inversion drain factor below the lowest table VDS.

    The lower device runs at a few UT, under the tables' lowest VDS. In weak
    inversion the current scales with 1 - exp(-Vds/UT), so we read it at the
    lowest VDS and scale it down. Voltages are magnitudes from the rail.
    """
    device_table = table(device, corner)
    lowest = device_table.vds[0]
    density = device_table.density(vgs, device.length, max(vds, lowest), vsb)
    if vds < lowest:
        thermal = thermal_voltage(corner)
        density *= (1 - math.exp(-vds / thermal)) / (1 - math.exp(-lowest / thermal))
    return device.width * density


def bisect(function, low, high, tolerance=1e-6):
    """Root of a rising function between low and high."""
    if not function(low) < 0 < function(high):
        raise RuntimeError("ref_mirror: no operating point in the search range")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def lower_vds(unit, corner, vgs, unit_vds):
    """Vds of the lower device at a gate voltage, with unit_vds across the unit.

    unit_vds None means a diode-connected unit, whose out is the gate.
    """
    def mismatch(vds):
        upper_vds = (vgs if unit_vds is None else unit_vds) - vds
        lower = current(unit.lower, corner, vgs, vds, 0.0)
        upper = current(unit.upper, corner, vgs - vds, upper_vds, vds)
        return math.log(lower / upper)

    ceiling = min(vgs, unit_vds if unit_vds is not None else vgs) - table(unit.upper, corner).vds[0]
    return bisect(mismatch, 1e-4, ceiling)


def unit_current(unit, corner, vgs, unit_vds=None):
    vds = lower_vds(unit, corner, vgs, unit_vds)
    return current(unit.lower, corner, vgs, vds, 0.0), vds


def operating_point(unit, corner):
    """Gate voltage, lower Vds, saturation and output figures of one unit at 1 nA."""
    vgs = bisect(lambda value: math.log(unit_current(unit, corner, value)[0] / UNIT_CURRENT),
                 0.2, 0.9)
    vds = lower_vds(unit, corner, vgs, None)
    thermal = thermal_voltage(corner)
    lower = point(unit.lower, corner, UNIT_CURRENT, max(vds, table(unit.lower, corner).vds[0]))
    upper = point(unit.upper, corner, UNIT_CURRENT, vgs - vds, vds)
    outputs = [(volts, unit_current(unit, corner, vgs, volts)[0]) for volts in OUTPUT_VOLTS]
    (first_volts, first), (last_volts, last) = outputs[1], outputs[-1]
    resistance = (last_volts - first_volts) / (last - first) if last != first else math.inf
    return {
        "vdd": supply(corner),
        "vgs": vgs,
        "lower_vds": vds,
        "lower_ut": vds / thermal,
        "lower_inversion": lower.inversion,
        "upper_vgs": vgs - vds,
        "upper_inversion": upper.inversion,
        "compliance": vds + saturation_voltage(upper, thermal),
        "outputs": outputs,
        "resistance": resistance,
    }


def compliance(corner, unit=SINK):
    """Least voltage across a unit, rail to out, that keeps its upper device saturated."""
    return operating_point(unit, corner)["compliance"]


def main():
    units = Counter((call.model, call.nodes[2]) for call in MIRROR.calls.values())
    print("Reference mirror, one self-cascoded unit per nA")
    for unit, rail in ((SINK, "vss"), (SOURCE, "vdd")):
        print(f"  {unit.name}: lower {describe(unit.lower)} from {rail}, "
              f"upper {describe(unit.upper)}")
        print("    outputs " + ", ".join(
            f"{net} {count}" for (model, net), count in units.items() if model == unit.name))
    for unit in (SINK, SOURCE):
        print()
        print(f"{unit.name}, voltages from its rail")
        corner_header(36)
        results = {corner: operating_point(unit, corner) for corner in CORNERS}

        def row(label, key, scale=1.0, form="{:10.3f}"):
            corner_row(label, [results[corner][key] * scale for corner in CORNERS], 36, form)

        row("gate Vgs (V)", "vgs")
        row("lower device Vds (V)", "lower_vds")
        row("lower device Vds (UT)", "lower_ut", form="{:10.1f}")
        row("lower device inversion coefficient", "lower_inversion")
        row("upper device Vgs (V)", "upper_vgs")
        row("upper device inversion coefficient", "upper_inversion")
        row("output compliance (V)", "compliance")
        row("output resistance (Gohm)", "resistance", 1e-9, "{:10.1f}")
        for index, volts in enumerate(OUTPUT_VOLTS):
            corner_row(f"output with {volts:g} V across (nA)",
                       [results[corner]["outputs"][index][1] * 1e9 for corner in CORNERS], 36)


if __name__ == "__main__":
    main()
