#!/usr/bin/env python3
"""Operating points of the column current source from the gm/ID tables."""

from devices import (CORNERS, block, current, describe, netlist, point, saturation_voltage,
                     supply, thermal_voltage)
from devices import corner_header, corner_row

BIAS_CURRENT = 5e-6
# column voltages at which the sinks are read: a bright column, mid range, a dark one
COLUMN_VOLTS = (0.1, 0.4, 0.7)
COLUMN_CAPACITANCE = 0.3e-12
COLUMN_SWING = 0.6

SOURCE = block("col_source")
BUFFER = block("fvf_buffer")
MASTER = SOURCE.mosfet("XMB")
SINKS = [SOURCE.mosfet(name) for name in ("XMCOL", "XMREF", "XMPN")]
PMOS_DIODE = SOURCE.mosfet("XMPB")
PMOS_COPY = SOURCE.mosfet("XMPV")
NMOS_DIODE = SOURCE.mosfet("XMBN")
PIXEL_SINK = block("pixel").mosfet("XMSINK")


def ratio(copy, reference):
    """Current ratio of a mirror copy to its reference, which must share L and device."""
    if (copy.device, copy.length) != (reference.device, reference.length):
        raise netlist.NetlistError(
            f"{describe(copy)} does not mirror {describe(reference)}: device or L differ")
    return copy.width / reference.width


for sink in SINKS:
    ratio(sink, MASTER)
# each pixel's own follower sink hangs on the master's gate line too
ratio(PIXEL_SINK, MASTER)
if (MASTER.gate != MASTER.drain or PMOS_DIODE.gate != PMOS_DIODE.drain
        or NMOS_DIODE.gate != NMOS_DIODE.drain):
    raise netlist.NetlistError("col_source: XMB, XMPB and XMBN must be diode-connected")


def operating_point(corner):
    thermal = thermal_voltage(corner)
    master = point(MASTER, corner, BIAS_CURRENT, 0.9)
    # the diode's own Vds is its Vgs; the sweep at 0.3 or 0.9 V brackets it
    master = point(MASTER, corner, BIAS_CURRENT, master.vgs)
    sink = SINKS[0]
    sinks = [point(sink, corner, BIAS_CURRENT, volts) for volts in COLUMN_VOLTS]
    # the sink's current at each column level, its gate at the master's Vgs
    currents = [current(sink, corner, master.vgs, volts) for volts in COLUMN_VOLTS]
    pmos = point(PMOS_DIODE, corner, BIAS_CURRENT, 0.9)
    pmos = point(PMOS_DIODE, corner, BIAS_CURRENT, pmos.vgs)
    nmos = point(NMOS_DIODE, corner, BIAS_CURRENT, 0.6)
    nmos = point(NMOS_DIODE, corner, BIAS_CURRENT, nmos.vgs)
    resistance = 1 / (sinks[1].gds * sink.width)
    return {
        "vdd": supply(corner),
        "master_vgs": master.vgs,
        "sink_inversion": sinks[1].inversion,
        "sink_gm_id": sinks[1].gm_id,
        "sink_vdsat": saturation_voltage(sinks[1], thermal),
        "sink_resistance": resistance,
        "sink_currents": currents,
        "vbp": supply(corner) - pmos.vgs,
        "vbn": nmos.vgs,
    }


def main():
    print("Column current source, 5 uA master")
    print(f"  master  {describe(MASTER)}")
    for sink in SINKS:
        print(f"  sink    {describe(sink)}, {ratio(sink, MASTER) * BIAS_CURRENT * 1e6:.1f} uA")
    print(f"  vbp     {describe(PMOS_DIODE)}, fed by XMPN")
    print(f"  vbn     {describe(NMOS_DIODE)}, fed by {describe(PMOS_COPY)}, "
          f"{ratio(PMOS_COPY, PMOS_DIODE) * BIAS_CURRENT * 1e6:.0f} uA")
    print(f"  pixel   {describe(PIXEL_SINK)}, each follower's own sink while deselected")
    source = BUFFER.mosfet("XMSRC")
    shunt_sink = BUFFER.mosfet("XMSK")
    print(f"  buffer  {describe(source)} on vbp, "
          f"{ratio(source, PMOS_DIODE) * BIAS_CURRENT * 1e6:.0f} uA")
    print(f"  buffer  {describe(shunt_sink)} on vbn, "
          f"{ratio(shunt_sink, NMOS_DIODE) * BIAS_CURRENT * 1e6:.0f} uA")
    fall = COLUMN_CAPACITANCE * COLUMN_SWING / BIAS_CURRENT
    print(f"  column falls {COLUMN_SWING * 1e3:.0f} mV into {COLUMN_CAPACITANCE * 1e15:.0f} fF "
          f"in {fall * 1e9:.0f} ns")
    print()

    results = {corner: operating_point(corner) for corner in CORNERS}
    corner_header(40)

    def row(label, key, scale=1.0, form="{:10.3f}"):
        corner_row(label, [results[corner][key] * scale for corner in CORNERS], 40, form)

    row("vdd (V)", "vdd", form="{:10.2f}")
    row("master Vgs (V)", "master_vgs")
    row("sink inversion coefficient", "sink_inversion", form="{:10.2f}")
    row("sink gm/ID (1/V)", "sink_gm_id", form="{:10.1f}")
    row("sink saturation Vds (V)", "sink_vdsat")
    row("sink output resistance (Mohm)", "sink_resistance", 1e-6, "{:10.2f}")
    for index, volts in enumerate(COLUMN_VOLTS):
        corner_row(f"sink current at a {volts:g} V column (uA)",
                   [results[corner]["sink_currents"][index] * 1e6 for corner in CORNERS], 40)
    row("vbp (V)", "vbp")
    row("vbn (V)", "vbn")


if __name__ == "__main__":
    main()
