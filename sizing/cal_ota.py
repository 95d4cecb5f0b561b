#!/usr/bin/env python3
"""Calibration OTA and its loop through one pixel, from the gm/ID tables."""

import math

from devices import CORNERS, block, body_bias, describe, mim_capacitance, point, supply
from devices import corner_header, corner_row
from headroom import (FOLLOWER, FOLLOWER_CURRENT, M1, M2, OTA_CASCODE, OTA_INPUT, OTA_LOAD,
                      REFERENCE_CURRENT, ROWS, STORE, column_at, ota_mirror,
                      ota_operating_point, ota_output_low, ota_range, ota_tail, poles, vref,
                      wire_load)

OTA = block("cal_ota")
LINE_CAPACITANCE = wire_load("vcorr") + mim_capacitance(OTA.instance("XCLINE"))
START_ERROR = 30e-3
SETTLE_ERROR = 0.5e-3

MIRROR = block("ref_mirror")


def mirror_units(net):
    return sum(1 for call in MIRROR.calls.values()
               if call.model == "ref_mirror_source" and call.nodes[2] == net)


def conductances(device, corner, current, vds, vsb):
    """gm, gmbs and gds of a device in siemens."""
    here = point(device, corner, current, vds, vsb)
    return (here.gm * device.width, here.gmbs_id * current, here.gds * device.width, here)


def fixed_body(device):
    """True when the body sits on a supply rather than on the device's own source."""
    return device.body != device.source


def pixel_loop(corner):
    """Gain from the correction to pd and from pd to the column, at 1 nA."""
    column = column_at(corner)
    pd, b, _ = column.calibrate()
    vdd = column.vdd
    nodes = column.nodes(pd=pd, b=b)

    # M1 is a follower of the store onto b, and M2 passes b on to pd
    gm1, gmbs1, _, _ = conductances(M1, corner, REFERENCE_CURRENT, vdd - b,
                                    body_bias(M1, b, nodes))
    gm2, gmbs2, _, _ = conductances(M2, corner, REFERENCE_CURRENT, max(b - pd, 0.1),
                                    body_bias(M2, pd, nodes))
    body1 = gmbs1 if fixed_body(M1) else 0.0
    body2 = gmbs2 if fixed_body(M2) else 0.0
    to_pd = gm1 / (gm1 + body1) * gm2 / (gm2 + body2)

    source = column.follower_source(pd)
    gm, gmbs, gds, _ = conductances(FOLLOWER, corner, FOLLOWER_CURRENT, vdd - source,
                                    body_bias(FOLLOWER, source, column.nodes()))
    follower = gm / (gm + (gmbs if fixed_body(FOLLOWER) else 0.0) + gds)
    return to_pd, follower


def mirror_pole(corner, side_current):
    """The load mirror's pole from its two diode nodes, by their Elmore time constant (Hz).

    The mirror node carries both cascodes' gates and the vref-side input's drain overlap, the
    lower node both lower gates. The upper diode's source rides on the lower node, so the mirror
    node looks into both diodes in series.
    """
    low, mirror = ota_mirror(corner, side_current)
    lower = point(OTA_LOAD, corner, side_current, low, 0.0)
    upper = point(OTA_CASCODE, corner, side_current, mirror - low,
                  body_bias(OTA_CASCODE, low, {"vss": 0.0}))
    tail = ota_tail(corner, side_current)[0]
    pair = point(OTA_INPUT, corner, side_current, max(tail - mirror, 0.1),
                 body_bias(OTA_INPUT, tail, {"vdd": supply(corner)}))

    def gates(here, device):
        return (here.cgs + here.cgb + here.cgd) * device.width

    mirror_capacitance = 2 * gates(upper, OTA_CASCODE) + pair.cgd * OTA_INPUT.width
    low_capacitance = 2 * gates(lower, OTA_LOAD)
    lower_resistance = 1 / (lower.gm * OTA_LOAD.width)
    upper_resistance = 1 / (upper.gm * OTA_CASCODE.width + upper.gmbs_id * side_current)
    elmore = (mirror_capacitance * (upper_resistance + lower_resistance)
              + low_capacitance * lower_resistance)
    return 1 / (2 * math.pi * elmore)


def doublet_lag(frequency, pole):
    """Phase lag (deg) of a mirror-load OTA whose mirrored half has one pole: a zero at twice it."""
    return math.degrees(math.atan(frequency / pole) - math.atan(frequency / (2 * pole)))


def ota(corner, correction, side_current):
    """Transconductance, gm/ID, inversion, DC gain and balance point of the OTA at one bias.

    The error is the input that holds the output at the correction rather
    than at the balance point, positive where the column settles above vref.
    """
    vdd = supply(corner)
    tail, limit = ota_tail(corner, side_current)
    balance = ota_mirror(corner, side_current)[1]
    gm, _, gds_input, here = conductances(OTA_INPUT, corner, side_current,
                                          max(tail - correction, 0.1),
                                          body_bias(OTA_INPUT, tail, {"vdd": vdd}))

    # cascode over the lower device
    low, _ = ota_output_low(corner, correction, side_current)
    gm_cascode, gmbs_cascode, gds_cascode, _ = conductances(
        OTA_CASCODE, corner, side_current, max(correction - low, 0.1),
        body_bias(OTA_CASCODE, low, {"vss": 0.0}))
    _, _, gds_lower, _ = conductances(OTA_LOAD, corner, side_current, max(low, 0.1), 0.0)
    gds_load = gds_lower * gds_cascode / (gm_cascode + gmbs_cascode + gds_cascode + gds_lower)

    gain = gm / (gds_input + gds_load)
    return {"tail": tail, "tail_margin": limit - tail, "gm": gm, "gm_id": here.gm_id,
            "inversion": here.inversion, "balance": balance, "gain": gain,
            "input_share": gds_input / (gds_input + gds_load),
            "error": (balance - correction) / gain}


def corner_figures(corner):
    column = column_at(corner)
    _, _, correction = column.calibrate()
    floor, ceiling = ota_range(corner, correction)
    to_pd, follower = pixel_loop(corner)
    factor = to_pd * follower
    pixel_poles = poles(corner)

    store = mim_capacitance(STORE)
    tail = mirror_units("tail") * REFERENCE_CURRENT
    preset_tail = tail + mirror_units("preset_tail") * REFERENCE_CURRENT

    figures = {"vref": vref(corner), "correction": correction, "floor": floor,
               "ceiling": ceiling, "resistance": pixel_poles["pd"]["resistance"],
               "to_pd": to_pd, "follower": follower, "factor": factor,
               "pd_pole": pixel_poles["pd"]["pole"], "b_pole": pixel_poles["b_source"]["pole"],
               "operating_error": ota_operating_point(corner)["error"]}
    for mode, current, load in (
            ("calibration", tail / 2, store + LINE_CAPACITANCE),
            ("preset", preset_tail / 2, (ROWS + 1) * store + LINE_CAPACITANCE)):
        amplifier = ota(corner, correction, current)
        unity = amplifier["gm"] * factor / (2 * math.pi * load)
        mirror = mirror_pole(corner, current)
        margin = 90 - sum(math.degrees(math.atan(unity / figures[pole]))
                          for pole in ("pd_pole", "b_pole"))
        amplifier["mirror_pole"] = mirror
        amplifier["margin_with_mirror"] = margin - doublet_lag(unity, mirror)
        settle = math.log(START_ERROR / SETTLE_ERROR) / (2 * math.pi * unity)
        figures[mode] = {**amplifier, "load": load, "unity": unity, "margin": margin,
                         "settle": settle, "loop_gain": amplifier["gain"] * factor,
                         "slew": 2 * current / load}
    return figures


def main():
    results = {corner: corner_figures(corner) for corner in CORNERS}
    tail = mirror_units("tail")
    preset = tail + mirror_units("preset_tail")
    print("Calibration OTA, pfet_01v8 pair with wells at vdd and a cascoded nfet_01v8 mirror load")
    print(f"  input  {describe(OTA_INPUT)}, both inputs at vref, a quarter of vdd")
    print(f"  load   {describe(OTA_LOAD)} under {describe(OTA_CASCODE)}, stacked diodes on the "
          "diode side")
    print(f"  tail   {tail} nA, {preset} nA while preset is high, from PMOS mirror units")
    print(f"  loop   pixel at {REFERENCE_CURRENT * 1e9:g} nA, store "
          f"{mim_capacitance(STORE) * 1e15:.0f} fF and line {LINE_CAPACITANCE * 1e15:.0f} fF, "
          f"poles at pd and b from sizing/headroom.py")
    print(f"  pixel  {describe(M1)} and {describe(M2)}")
    print()

    def row(label, value, form="{:10.3f}"):
        corner_row(label, [value(results[corner]) for corner in CORNERS], 40, form)

    corner_header(40)
    row("vref (V)", lambda r: r["vref"])
    row("correction at 1 nA (V)", lambda r: r["correction"])
    row("mirror node, the balance point (V)", lambda r: r["calibration"]["balance"])
    row("correction less the balance point (mV)",
        lambda r: (r["correction"] - r["calibration"]["balance"]) * 1e3, "{:10.0f}")
    # The tables read gds of the pair linearly between Vds of 0.1 and 0.3 V, which overstates
    # it where the pair keeps about 0.2 V (slow corner), so the operating point is listed too.
    row("error, ngspice operating point (mV)", lambda r: r["operating_error"] * 1e3, "{:10.2f}")
    row("output floor, cascode source + Vdsat (V)", lambda r: r["floor"])
    row("output ceiling (V)", lambda r: r["ceiling"])
    row("pd resistance (Mohm)", lambda r: r["resistance"] * 1e-6, "{:10.1f}")
    row("correction to pd", lambda r: r["to_pd"])
    row("follower gain", lambda r: r["follower"])
    row("loop factor, correction to column", lambda r: r["factor"])
    row("pd pole (kHz)", lambda r: r["pd_pole"] * 1e-3, "{:10.1f}")
    row("b pole, M1's source conductance (kHz)", lambda r: r["b_pole"] * 1e-3, "{:10.1f}")
    for mode in ("calibration", "preset"):
        print(f"{mode}")
        row("  tail voltage (V)", lambda r: r[mode]["tail"])
        row("  tail below the mirror's limit (mV)", lambda r: r[mode]["tail_margin"] * 1e3,
            "{:10.0f}")
        row("  gm per side (nS)", lambda r: r[mode]["gm"] * 1e9, "{:10.1f}")
        row("  gm/ID (1/V)", lambda r: r[mode]["gm_id"], "{:10.1f}")
        row("  inversion coefficient", lambda r: r[mode]["inversion"])
        row("  DC gain", lambda r: r[mode]["gain"], "{:10.0f}")
        row("  share of the input pair in gds", lambda r: r[mode]["input_share"], "{:10.2f}")
        row("  error from the balance point (mV)", lambda r: r[mode]["error"] * 1e3, "{:10.2f}")
        row("  loop gain", lambda r: r[mode]["loop_gain"], "{:10.0f}")
        row("  load on the line (pF)", lambda r: r[mode]["load"] * 1e12)
        row("  unity-gain frequency (kHz)", lambda r: r[mode]["unity"] * 1e-3, "{:10.1f}")
        row("  load mirror's pole (kHz)", lambda r: r[mode]["mirror_pole"] * 1e-3, "{:10.1f}")
        row("  phase margin with pd and b (deg)", lambda r: r[mode]["margin"], "{:10.0f}")
        row("  and with the load mirror (deg)", lambda r: r[mode]["margin_with_mirror"],
            "{:10.0f}")
        row(f"  settling {START_ERROR * 1e3:g} to {SETTLE_ERROR * 1e3:g} mV (us)",
            lambda r: r[mode]["settle"] * 1e6, "{:10.1f}")
        row("  slew rate (mV/us)", lambda r: r[mode]["slew"] * 1e-3, "{:10.2f}")


if __name__ == "__main__":
    main()
