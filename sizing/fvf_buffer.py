#!/usr/bin/env python3
"""Headroom, gain and loop estimates of the flipped-voltage-follower buffer from the gm/ID tables."""

import math

from devices import (CORNERS, block, describe, mim_capacitance, point, saturation_voltage, supply,
                     thermal_voltage)
from devices import corner_header, corner_row
from headroom import BRIGHT_CURRENT, column_at

BIAS_CURRENT = 5e-6
LOAD = 2e-12
# Vsd across MIN at which the column floor is read. The tables hold VDS at 0.1, 0.3 and 0.9 V
# only, so a floor read between 0.1 and 0.3 V would rest on a straight line through DIBL.
FLOOR_VSD = 0.3
# Vsd across MIN at which its gain and gm are read, mid column
MID_VSD = 0.5
# Vds of MSH (out) near the column floor and mid column
SHUNT_FLOOR_VDS = 0.6
SHUNT_VDS = 1.0

SOURCE = block("col_source")
BUFFER = block("fvf_buffer")
INPUT = BUFFER.mosfet("XMIN")
SHUNT = BUFFER.mosfet("XMSH")
SINK = BUFFER.mosfet("XMSK")
CURRENT_SOURCE = BUFFER.mosfet("XMSRC")
MILLER = BUFFER.instance("XCC")

INPUT_CURRENT = SINK.width / SOURCE.mosfet("XMBN").width * BIAS_CURRENT
SOURCE_CURRENT = CURRENT_SOURCE.width / SOURCE.mosfet("XMPB").width * BIAS_CURRENT
SHUNT_CURRENT = SOURCE_CURRENT - INPUT_CURRENT


def bright_column(corner):
    """Column at 1 uA, with MIN's Vsd and the follower gain there.

    out sits a Vsg of MIN above the column and node x a Vgs of MSH above
    vss, so a low column squeezes MIN. Under 0.1 V of Vsd the tables read
    MIN at 0.1 V, which overstates its gain.
    """
    column = column_at(corner)
    _, _, correction = column.calibrate()
    level = column.read(BRIGHT_CURRENT, correction)[2]
    vsd = FLOOR_VSD
    for _ in range(100):
        here = point(INPUT, corner, INPUT_CURRENT, max(vsd, 0.1))
        out = level + here.vgs
        vsd = out - point(SHUNT, corner, SHUNT_CURRENT, out).vgs
    here = point(INPUT, corner, INPUT_CURRENT, max(vsd, 0.1))
    return level, vsd, 1 / (1 + here.gds_id / here.gm_id)


def operating_point(corner):
    vdd = supply(corner)
    thermal = thermal_voltage(corner)
    miller = mim_capacitance(MILLER)

    shunt = point(SHUNT, corner, SHUNT_CURRENT, SHUNT_VDS)
    node_x = point(SHUNT, corner, SHUNT_CURRENT, SHUNT_FLOOR_VDS).vgs
    source = point(CURRENT_SOURCE, corner, SOURCE_CURRENT, 0.3)
    middle = point(INPUT, corner, INPUT_CURRENT, MID_VSD)
    floor = point(INPUT, corner, INPUT_CURRENT, FLOOR_VSD)

    # Miller-compensated two-pole loop: out pole at g/C_L, x node with Cgs of MSH and Cc
    input_gm = middle.gm_id * INPUT_CURRENT
    shunt_gm = shunt.gm_id * SHUNT_CURRENT
    node_capacitance = shunt.cgg * SHUNT.width
    natural = math.sqrt(input_gm * shunt_gm / (LOAD * (node_capacitance + miller)))
    damping = (input_gm * node_capacitance + shunt_gm * miller) / (
        2 * natural * LOAD * (node_capacitance + miller))

    bright, bright_vsd, bright_gain = bright_column(corner)
    return {
        "vdd": vdd,
        "bright": bright,
        "bright_vsd": bright_vsd,
        "bright_gain": bright_gain,
        "input_vsg": middle.vgs,
        "input_gm_id": middle.gm_id,
        "input_gain": 1 / (1 + middle.gds_id / middle.gm_id),
        "floor_gain": 1 / (1 + floor.gds_id / floor.gm_id),
        "node_x": node_x,
        "source_vdsat": saturation_voltage(source, thermal),
        # highest column that leaves the 80 uA source saturated
        "ceiling": vdd - saturation_voltage(source, thermal) - middle.vgs,
        # lowest column that leaves FLOOR_VSD across MIN
        "floor": node_x + FLOOR_VSD - floor.vgs,
        "shunt_gm": shunt_gm,
        "miller": miller,
        "damping": damping,
        "natural": natural / (2 * math.pi),
        "miller_slew": INPUT_CURRENT / miller,
        "source_slew": SOURCE_CURRENT / (LOAD + miller),
    }


def main():
    print("Flipped-voltage-follower buffer into 2 pF")
    print(f"  input   {describe(INPUT)}, {INPUT_CURRENT * 1e6:.0f} uA, well on out")
    print(f"  shunt   {describe(SHUNT)}, {SHUNT_CURRENT * 1e6:.0f} uA")
    print(f"  sink    {describe(SINK)}, {INPUT_CURRENT * 1e6:.0f} uA")
    print(f"  source  {describe(CURRENT_SOURCE)}, {SOURCE_CURRENT * 1e6:.0f} uA")
    print(f"  Miller  {MILLER.model} {MILLER.number('w'):g} x {MILLER.number('l'):g} um, "
          f"{mim_capacitance(MILLER) * 1e15:.0f} fF")
    print()

    results = {corner: operating_point(corner) for corner in CORNERS}
    corner_header(44)

    def row(label, key, scale=1.0, form="{:10.3f}"):
        corner_row(label, [results[corner][key] * scale for corner in CORNERS], 44, form)

    row("vdd (V)", "vdd", form="{:10.2f}")
    row("MIN Vsg, mid column (V)", "input_vsg")
    row("MIN gm/ID (1/V)", "input_gm_id", form="{:10.1f}")
    row("gain in to out, mid column", "input_gain")
    row(f"gain in to out, {FLOOR_VSD:g} V across MIN", "floor_gain")
    row("node x near the floor, Vgs of MSH (V)", "node_x")
    row("source saturation Vsd (V)", "source_vdsat")
    row("column ceiling, source saturated (V)", "ceiling")
    row(f"column floor, {FLOOR_VSD:g} V across MIN (V)", "floor")
    row("column at 1 uA, from sizing/headroom.py (V)", "bright")
    row("MIN Vsd at that column (V)", "bright_vsd")
    row("gain in to out at that column", "bright_gain")
    row("MSH gm (mS)", "shunt_gm", 1e3, "{:10.2f}")
    row("loop natural frequency (MHz)", "natural", 1e-6, "{:10.1f}")
    row("loop damping, two-pole estimate", "damping", form="{:10.2f}")
    row("Miller slew, 10 uA / Cc (V/us)", "miller_slew", 1e-6, "{:10.1f}")
    row("source slew, 80 uA / (C_L + Cc) (V/us)", "source_slew", 1e-6, "{:10.1f}")
    print()
    print("The damping is a two-pole estimate; the buffer_ac bench measures the phase margin.")


if __name__ == "__main__":
    main()
