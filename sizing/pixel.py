#!/usr/bin/env python3
"""Operating points of the pixel's devices from the gm/ID tables."""

import numpy as np

from devices import (CORNERS, body_bias, describe, mim_capacitance, netlist, point, table,
                     thermal_voltage, vgs)
from devices import corner_header, corner_row
from headroom import (CLAMP, DARK_CURRENT, FOLLOWER, FOLLOWER_CURRENT, M1, M2, PHOTO_SWITCH,
                      PIXEL, REFERENCE, REFERENCE_CURRENT, STORE, column_at, junctions,
                      reference_drop)

PHOTO_CURRENTS = (10e-12, 1e-9, 1e-6)
THRESHOLD_CURRENT = 0.1e-6
DECADES = tuple(10.0 ** exponent for exponent in range(-11, -5))


def switch(name, gate, ends, body):
    """A switch device, checked against the wiring that the figures assume."""
    device = PIXEL.mosfet(name)
    if (device.gate, {device.drain, device.source}, device.body) != (gate, set(ends), body):
        raise netlist.NetlistError(
            f"{PIXEL.path}: {name} is not wired from {ends[0]} to {ends[1]} with its gate on "
            f"{gate} and its body on {body}")
    return device


HOLD_N = switch("XMHOLDN", "hold", ("store", "vcorr"), "vss")
HOLD_P = switch("XMHOLDP", "holdb", ("store", "vcorr"), "vdd")
switch(REFERENCE.name, "calb", ("pd", "ref"), "vdd")
switch(PHOTO_SWITCH.name, "calb", ("cathode", "pd"), "vss")
switch(CLAMP.name, "calb", ("cathode", "vdd"), "vdd")

CALIBRATION_LEAKAGE_LIMIT = 0.01 * REFERENCE_CURRENT
# largest Vsd of an on switch, in UT, for it to count as a switch
SWITCH_VSD_LIMIT = 3


def loads(corner):
    """Vgs and gm/ID of M1 and M2, b, pd and column at each photocurrent."""
    column = column_at(corner)
    _, _, correction = column.calibrate()
    rows = []
    for photo in PHOTO_CURRENTS:
        b, pd, level = column.read(photo, correction)
        nodes = column.nodes(b=b, pd=pd)
        # M1's drain can sit under the tables' lowest VDS, where gm/ID is read at 0.1 V
        first = point(M1, corner, photo, max(column.vdd - b, 0.1), body_bias(M1, b, nodes))
        second = point(M2, corner, photo, max(b - pd, 0.1), body_bias(M2, pd, nodes))
        rows.append({"m1": correction - b, "m1_gm_id": first.gm_id, "m2": b - pd,
                     "m2_gm_id": second.gm_id, "b": b, "pd": pd, "column": level})
    return correction, rows


def follower(corner):
    """Vgs and gm/ID of the follower in calibration and at 10 pA and 1 uA."""
    column = column_at(corner)
    pd, _, correction = column.calibrate()
    levels = [("calibration", pd)]
    for photo in (PHOTO_CURRENTS[0], PHOTO_CURRENTS[-1]):
        levels.append((f"read at {amount(photo)}", column.read(photo, correction)[1]))
    result = []
    for label, gate in levels:
        source = column.follower_source(gate)
        here = point(FOLLOWER, corner, FOLLOWER_CURRENT, min(column.vdd - source, 1.8),
                     body_bias(FOLLOWER, source, column.nodes()))
        result.append((label, source, here))
    return result


def slope(corner):
    """Column level at each decade, the fitted slope and each decade's deviation from it."""
    column = column_at(corner)
    _, _, correction = column.calibrate()
    reads = [column.read(photo, correction) for photo in DECADES]
    levels = np.array([read[2] for read in reads])
    pd_levels = np.array([read[1] for read in reads])
    exponents = np.log10(DECADES)
    fitted = np.polyfit(exponents, levels, 1)[0]
    steps = np.diff(levels)
    return {"fitted": fitted, "pd": np.polyfit(exponents, pd_levels, 1)[0],
            "steps": steps, "deviation": steps / fitted - 1}


def channel_conductance(device, corner, vgs_value, vsb):
    """Conductance of an on switch with no voltage across it.

    It equals the source transconductance gm + gmbs + gds, which does not
    depend on Vds, so it is read at the table's lowest VDS.
    """
    device_table = table(device, corner)
    lowest = device_table.vds[0]
    density = device_table.density(vgs_value, device.length, lowest, vsb)
    here = device_table.point(density, device.length, lowest, vsb)
    return device.width * density * (here.gm_id + here.gmbs_id + here.gds_id)


def threshold(device, corner, vsb):
    """Gate voltage at THRESHOLD_CURRENT times W/L, with the table's lowest VDS."""
    return vgs(device, corner, THRESHOLD_CURRENT * device.width / device.length,
               table(device, corner).vds[0], vsb)


def gate_charge(device, corner, low, high, vsb):
    """Charge between gate and channel ends as Vgs moves from low to high.

    Below the sweep's lowest VGS only overlap is left, which is taken at the
    capacitance of the lowest point.
    """
    device_table = table(device, corner)
    axis, cgs = device_table.curve("cgs", device.length, device_table.vds[0], vsb)
    _, cgd = device_table.curve("cgd", device.length, device_table.vds[0], vsb)
    capacitance = cgs + cgd
    inside = (axis >= low) & (axis <= high)
    charge = np.trapezoid(capacitance[inside], axis[inside])
    if low < axis[0]:
        charge += capacitance[0] * (axis[0] - low)
    return device.width * charge


def hold_switch(corner):
    """Both halves of the hold gate at the correction: thresholds, conductance, injection.

    As hold falls the nfet half gives up electrons and the pfet half holes,
    and half of each lands on the store.
    """
    column = column_at(corner)
    _, _, correction = column.calibrate()
    vdd = column.vdd
    nodes = column.nodes()
    bias_n = body_bias(HOLD_N, correction, nodes)
    bias_p = body_bias(HOLD_P, correction, nodes)
    drive_n = vdd - correction
    drive_p = correction
    conductance = 0.0
    for device, drive, bias in ((HOLD_N, drive_n, bias_n), (HOLD_P, drive_p, bias_p)):
        conductance += channel_conductance(device, corner, drive, bias)
    charge_n = gate_charge(HOLD_N, corner, -correction, drive_n, bias_n)
    charge_p = gate_charge(HOLD_P, corner, correction - vdd, drive_p, bias_p)
    return {
        "n_overdrive": drive_n - threshold(HOLD_N, corner, bias_n),
        "p_overdrive": drive_p - threshold(HOLD_P, corner, bias_p),
        "resistance": 1 / conductance,
        "time_constant": mim_capacitance(STORE) / conductance,
        "charge_n": charge_n,
        "charge_p": charge_p,
        "step": 0.5 * (charge_p - charge_n) / mim_capacitance(STORE),
    }


def reference_switch(corner):
    """The on reference switch carrying 1 nA out of pd, gate at vss and well at vdd."""
    column = column_at(corner)
    pd, _, _ = column.calibrate()
    vdd = column.vdd
    vsd = reference_drop(corner, pd)
    return {"vsg": pd, "overdrive": pd - threshold(REFERENCE, corner, vdd - pd),
            "conductance": REFERENCE_CURRENT / vsd, "vsd": vsd,
            "thermal": thermal_voltage(corner)}


def photodiode_switch(corner):
    """The photodiode switch in read mode at 1 uA, and the clamp in calibration at 1 uA.

    In read mode the switch's gate is at vdd, so the cathode sits at pd or at
    vdd less the switch's Vgs, whichever is lower. In calibration the clamp,
    gate at vss, carries the photocurrent from vdd.
    """
    column = column_at(corner)
    _, _, correction = column.calibrate()
    vdd = column.vdd
    pd = column.read(PHOTO_CURRENTS[-1], correction)[1]
    switch_table = table(PHOTO_SWITCH, corner)
    cathode = pd
    for _ in range(50):
        cascode = vdd - vgs(PHOTO_SWITCH, corner, PHOTO_CURRENTS[-1],
                            min(max(pd - cathode, switch_table.vds[0]), switch_table.vds[-1]),
                            cathode)
        cathode = min(pd, cascode)
    clamp = PHOTO_CURRENTS[-1] / channel_conductance(CLAMP, corner, vdd, 0.0)
    return {"pd": pd, "cascode": cascode, "cathode": cathode, "clamp_vsd": clamp}


def amount(value):
    """A current with the unit that suits it, down to 1 fA."""
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return "under 1 fA"


def row(label, values, form="{:10.3f}"):
    corner_row(label, values, 44, form)


def main():
    print("Pixel")
    for device in (M1, M2, FOLLOWER, REFERENCE, PHOTO_SWITCH, CLAMP, HOLD_N, HOLD_P):
        print(f"  {describe(device)}, body at {device.body}")
    print(f"  store {STORE.name} {mim_capacitance(STORE) * 1e15:.0f} fF, vref a quarter of vdd")
    print()

    corner_header(44)
    results = {corner: loads(corner) for corner in CORNERS}
    row("correction at 1 nA (V)", [results[corner][0] for corner in CORNERS])
    for index, photo in enumerate(PHOTO_CURRENTS):
        entries = [results[corner][1][index] for corner in CORNERS]
        print(f"at {amount(photo)}")
        row("  M1 Vgs (V)", [entry["m1"] for entry in entries])
        row("  M1 gm/ID (1/V)", [entry["m1_gm_id"] for entry in entries], "{:10.1f}")
        row("  M2 Vgs (V)", [entry["m2"] for entry in entries])
        row("  M2 gm/ID (1/V)", [entry["m2_gm_id"] for entry in entries], "{:10.1f}")
        row("  b (V)", [entry["b"] for entry in entries])
        row("  pd (V)", [entry["pd"] for entry in entries])
        row("  column (V)", [entry["column"] for entry in entries])

    followers = {corner: follower(corner) for corner in CORNERS}
    print(f"follower at {amount(FOLLOWER_CURRENT)}")
    for index, (label, _, _) in enumerate(followers["tt"]):
        row(f"  Vgs, {label} (V)", [followers[corner][index][2].vgs for corner in CORNERS])
    row("  gm/ID in calibration (1/V)", [followers[corner][0][2].gm_id for corner in CORNERS],
        "{:10.1f}")

    slopes = {corner: slope(corner) for corner in CORNERS}
    print("log slope")
    row("  column, fitted (mV/decade)", [slopes[corner]["fitted"] * 1e3 for corner in CORNERS],
        "{:10.1f}")
    row("  pd, fitted (mV/decade)", [slopes[corner]["pd"] * 1e3 for corner in CORNERS],
        "{:10.1f}")
    for index, low in enumerate(DECADES[:-1]):
        row(f"  column step from {amount(low)}, off the fit (%)",
            [slopes[corner]["deviation"][index] * 100 for corner in CORNERS], "{:+10.1f}")

    holds = {corner: hold_switch(corner) for corner in CORNERS}
    print("hold gate at the correction")
    row("  nfet half overdrive (mV)", [holds[corner]["n_overdrive"] * 1e3 for corner in CORNERS],
        "{:10.0f}")
    row("  pfet half overdrive (mV)", [holds[corner]["p_overdrive"] * 1e3 for corner in CORNERS],
        "{:10.0f}")
    row("  on resistance (Mohm)", [holds[corner]["resistance"] * 1e-6 for corner in CORNERS],
        "{:10.3f}")
    row("  time constant with the store (ns)",
        [holds[corner]["time_constant"] * 1e9 for corner in CORNERS], "{:10.2f}")
    row("  nfet half gate charge (fC)", [holds[corner]["charge_n"] * 1e15 for corner in CORNERS],
        "{:10.2f}")
    row("  pfet half gate charge (fC)", [holds[corner]["charge_p"] * 1e15 for corner in CORNERS],
        "{:10.2f}")
    row("  injection step, half of each (mV)",
        [holds[corner]["step"] * 1e3 for corner in CORNERS], "{:+10.2f}")

    switches = {corner: reference_switch(corner) for corner in CORNERS}
    print(f"reference switch on at {amount(REFERENCE_CURRENT)}")
    row("  Vsg, pd (V)", [switches[corner]["vsg"] for corner in CORNERS])
    row("  overdrive with its well at vdd (mV)",
        [switches[corner]["overdrive"] * 1e3 for corner in CORNERS], "{:10.0f}")
    row("  channel conductance (nS)",
        [switches[corner]["conductance"] * 1e9 for corner in CORNERS], "{:10.1f}")
    row("  Vsd (UT)", [switches[corner]["vsd"] / switches[corner]["thermal"]
                       for corner in CORNERS], "{:10.3f}")

    photodiode = {corner: photodiode_switch(corner) for corner in CORNERS}
    print(f"photodiode switch and clamp at {amount(PHOTO_CURRENTS[-1])}")
    row("  pd in read mode (V)", [photodiode[corner]["pd"] for corner in CORNERS])
    row("  vdd less the switch's Vgs (V)", [photodiode[corner]["cascode"] for corner in CORNERS])
    row("  cathode in read mode (V)", [photodiode[corner]["cathode"] for corner in CORNERS])
    row("  clamp Vsd in calibration (mV)",
        [photodiode[corner]["clamp_vsd"] * 1e3 for corner in CORNERS], "{:10.2f}")

    leaks = {corner: junctions(corner) for corner in CORNERS}
    print("leakage, from the ngspice operating point of sizing/headroom.py")
    row(f"  out of pd in read mode at {amount(DARK_CURRENT)} (pA)",
        [leaks[corner][0]["total"] * 1e12 for corner in CORNERS], "{:10.3g}")

    print()
    worst = max(CORNERS, key=lambda corner: leaks[corner][1]["switch_leak"])
    print(f"In calibration the off photodiode switch passes "
          f"{amount(leaks[worst][1]['switch_leak'])} from the clamped cathode into pd at worst "
          f"({worst}), against {amount(CALIBRATION_LEAKAGE_LIMIT)} (1% of the reference "
          f"current).")
    fast = leaks["fast"][0]
    print(f"In read mode at {amount(DARK_CURRENT)} and the fast corner, {amount(fast['total'])} "
          f"leaks out of pd, {fast['total'] / DARK_CURRENT * 100:.0f}% of the photocurrent, "
          f"of which the photodiode's own junction is {amount(fast['photodiode'])} and M2's "
          f"source {amount(fast['m2_source'])}.")
    slow = switches["slow"]
    print(f"At the slow corner the reference switch has {slow['overdrive'] * 1e3:.0f} mV of "
          f"overdrive and drops {slow['vsd'] / slow['thermal']:.3f} UT at 1 nA, against "
          f"{SWITCH_VSD_LIMIT} UT.")
    weakest = min(CORNERS, key=lambda corner: holds[corner]["n_overdrive"])
    print(f"The hold gate's nfet half has {holds[weakest]['n_overdrive'] * 1e3:.0f} mV of "
          f"overdrive at the {weakest} corner, where the pfet half carries the gate with "
          f"{holds[weakest]['p_overdrive'] * 1e3:.0f} mV.")


if __name__ == "__main__":
    main()
