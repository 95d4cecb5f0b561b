"""Layout of the column's output buffer, a flipped voltage follower driving 2 pF.

The nfets stand in one row on the vss rail and the pfets in one row under the vdd rail, all in
10 um fingers with their gate bars facing the narrow channel between the rows. The output is one
metal2 sheet over the drains of the shunt and the source and across the channel, with the Miller
capacitor's bottom plate strapped to it from above. The high-impedance node x is a short metal2
line along the lower row's gate bars.
"""

from devices import (VIA1, VIA1_SPACE, Layout, Rect, cut_row, li_to_met1, mim, tap, transistor,
                     via_stack)

# fingers and the contacted regions between and beyond them
FINGER_WIDTH = 10.0
INNER = 0.28
OUTER = 0.285

# rails, taps and rows
RAIL = 0.75
TAP_GAP = 0.3
TAP_HEIGHT = 0.41
TAP_INSET = 0.3
ROW_N = 1.0
ROW_P = 12.5

# device columns
SINK_X = 0.8
INPUT_X = 1.0
SHUNT_GAP = 0.95
RIGHT_MARGIN = 0.8

# A gate's via sits this far beyond its diffusion, clear of the end region's strips.
GATE_VIA = 0.4

# x line on the lower gate bars' contacts, and the output sheet above it
# The sheet is wider than 3 um, so it keeps 0.28 um from the via pads on the x line.
X_LINE_Y = ROW_N + FINGER_WIDTH + 0.32
X_LINE = 0.32
SHEET_GAP = 0.35
SHEET_LOW = X_LINE_Y + X_LINE / 2 + SHEET_GAP
SHUNT_BAND = (ROW_N + 5.2, ROW_N + FINGER_WIDTH - 0.2)
SOURCE_BAND = (ROW_P + 0.2, ROW_P + 4.3)
SHEET_HIGH = ROW_P + 4.5

# Miller capacitor over the right of the cell
CAPM_SIZE = 15.0
CAPM_RIGHT = 1.0
CAPM_Y = 4.0
ISLAND_SPACE = 1.34
ISLAND = 0.5
PLATE_VIA_PITCH = 0.6

PORT_LENGTH = 0.5


def row_width(fingers, length):
    return fingers * length + (fingers - 1) * INNER + 2 * OUTER


def via1_column(layout, x, y0, y1):
    """via1 cuts along a metal1 strip, with metal1 and metal2 enclosing them."""
    cuts = cut_row(layout, "via1", x - VIA1 / 2, x + VIA1 / 2, y0, y1, VIA1, VIA1_SPACE, 0.0)
    span = Rect(cuts[0].x0, cuts[0].y0, cuts[-1].x1, cuts[-1].y1)
    layout.box("met1", span.grow(0.055, 0.085))
    layout.box("met2", span.grow(0.055, 0.085))


def half(strip, y):
    """The half of a strip nearer y.

    Strips take metal1 only over the half towards their connection, so that neighbouring source
    and drain strips never run side by side in metal1.
    """
    if y > strip.cy:
        return Rect(strip.x0, strip.cy, strip.x1, strip.y1)
    return Rect(strip.x0, strip.y0, strip.x1, strip.cy)


def to_rail(layout, strip, rail_y):
    """Metal1 over a source strip, run on to its rail."""
    metal = li_to_met1(layout, half(strip, rail_y))
    layout.rect("met1", metal.x0, min(metal.y0, rail_y), metal.x1, max(metal.y1, rail_y))


def to_band(layout, strip, band):
    """Metal1 over a strip, with via1 up to the metal2 band across the device."""
    li_to_met1(layout, half(strip, sum(band) / 2))
    via1_column(layout, strip.cx, *band)


def to_line(layout, strip, line_y):
    """Metal1 over a strip, run across the gate bar to a via on a metal2 line."""
    metal = li_to_met1(layout, half(strip, line_y))
    layout.rect("met1", metal.x0, min(metal.y0, line_y), metal.x1, max(metal.y1, line_y))
    via_stack(layout, strip.cx, line_y, "met1", "met2")


def gate_reach(layout, device, x):
    """li from a gate bar out to x, beyond the diffusion."""
    bar = device.gate
    return layout.rect("li", min(bar.x0, x - 0.085), bar.y0, max(bar.x1, x + 0.085), bar.y1)


def draw():
    layout = Layout("fvf_buffer")

    # columns
    shunt_x = SINK_X + row_width(8, 2) + SHUNT_GAP
    right = shunt_x + row_width(24, 0.15)
    source_x = right - row_width(24, 0.5)
    width = right + RIGHT_MARGIN
    rail_low = RAIL / 2
    vdd_tap_y = ROW_P + FINGER_WIDTH + TAP_GAP
    height = vdd_tap_y + TAP_HEIGHT + 0.29
    rail_high = height - RAIL / 2

    # rails and the substrate tap
    layout.port("met1", Rect(0, 0, width, RAIL), "vss")
    layout.port("met1", Rect(0, height - RAIL, width, height), "vdd")
    p_tap = tap(layout, "p", TAP_INSET, ROW_N - TAP_GAP - TAP_HEIGHT, width - TAP_INSET,
                ROW_N - TAP_GAP)
    li_to_met1(layout, p_tap)

    # devices
    sink = transistor(layout, "XMSK", "nfet_01v8", SINK_X, ROW_N, 80, 2, 8, "top")
    shunt = transistor(layout, "XMSH", "nfet_01v8_lvt", shunt_x, ROW_N, 240, 0.15, 24, "top")
    source = transistor(layout, "XMSRC", "pfet_01v8", source_x, ROW_P, 240, 0.5, 24, "bottom",
                        well=False)
    follower = transistor(layout, "XMIN", "pfet_01v8_lvt", INPUT_X, ROW_P, 30, 1, 3, "bottom",
                          well=False)

    # source's well and its tap on vdd
    li_to_met1(layout, tap(layout, "n", source.diff.x0, vdd_tap_y, source.diff.x1,
                           vdd_tap_y + TAP_HEIGHT, well=False))
    layout.rect("nwell", source.diff.x0 - 0.18, source.poly_bar.y0, source.diff.x1 + 0.18,
                vdd_tap_y + TAP_HEIGHT + 0.18)

    # follower's own well, tied to out by a tap at its right
    out_tap_x = follower.diff.x1 + TAP_GAP
    out_tap = tap(layout, "n", out_tap_x, ROW_P, out_tap_x + TAP_HEIGHT, ROW_P + FINGER_WIDTH,
                  well=False)
    li_to_met1(layout, out_tap)
    via1_column(layout, out_tap.cx, *SOURCE_BAND)
    layout.rect("nwell", follower.diff.x0 - 0.18, follower.poly_bar.y0,
                out_tap_x + TAP_HEIGHT + 0.18, follower.diff.y1 + 0.18)

    # sources to the rails
    for device in (sink, shunt):
        for strip in device.sd[0::2]:
            to_rail(layout, strip, rail_low)
    for strip in source.sd[0::2]:
        to_rail(layout, strip, rail_high)

    # drains of the shunt and the source, and the follower's sources, to out
    for strip in shunt.sd[1::2]:
        to_band(layout, strip, SHUNT_BAND)
    for strip in source.sd[1::2]:
        to_band(layout, strip, SOURCE_BAND)
    for strip in follower.sd[0::2]:
        to_band(layout, strip, SOURCE_BAND)

    # x line from the sink's and follower's drains to the shunt's gate
    x_ends = []
    for strip in sink.sd[1::2] + follower.sd[1::2]:
        to_line(layout, strip, X_LINE_Y)
        x_ends.append(strip.cx)
    # The shunt's gate is a port of its own under the x line, so that a bench can break the loop
    # there; the column's top level joins it to x.
    shunt_via = shunt.diff.x0 - GATE_VIA
    gate_reach(layout, shunt, shunt_via)
    pads = via_stack(layout, shunt_via, X_LINE_Y, "li", "met1")
    layout.port("met1", pads["met1"], "shunt_gate")
    x_ends.append(shunt_via)

    # output sheet over the drains and across the channel
    sheet_x0 = follower.diff.x0 - 0.1
    layout.rect("met2", sheet_x0, SHEET_LOW, width, SHEET_HIGH)
    layout.rect("met2", shunt.diff.x0 + 0.15, SHUNT_BAND[0] - 0.2, width, SHEET_LOW)
    sheet_mid = (SHUNT_BAND[0] + SHEET_HIGH) / 2
    layout.port("met2", Rect(width - PORT_LENGTH, sheet_mid - 1, width, sheet_mid + 1), "out")

    # bias gates to the side ports
    sink_via = sink.diff.x0 - GATE_VIA
    gate_reach(layout, sink, sink_via)
    via_stack(layout, sink_via, sink.gate.cy, "li", "met1")
    layout.port("met1", Rect(0, sink.gate.cy - 0.145, sink_via + 0.145,
                             sink.gate.cy + 0.145), "vbn")
    input_via = follower.diff.x0 - GATE_VIA
    gate_reach(layout, follower, input_via)
    via_stack(layout, input_via, follower.gate.cy, "li", "met1")
    layout.port("met1", Rect(0, follower.gate.cy - 0.145, input_via + 0.145,
                             follower.gate.cy + 0.145), "in")
    bias_via = source.diff.x1 + GATE_VIA
    gate_reach(layout, source, bias_via)
    via_stack(layout, bias_via, source.gate.cy, "li", "met1")
    layout.port("met1", Rect(bias_via - 0.145, source.gate.cy - 0.145, width,
                             source.gate.cy + 0.145), "vbp")

    # Miller capacitor, its bottom plate strapped down to the sheet at the right edge
    # Magic allows no via2 under the capm, so the plate reaches past it to its vias.
    capm_x = width - CAPM_RIGHT - CAPM_SIZE
    bottom, top = mim(layout, capm_x, CAPM_Y, CAPM_SIZE, CAPM_SIZE)
    strap = layout.rect("met3", bottom.x1, SHUNT_BAND[0], width - 0.2, SHEET_HIGH - 0.2)
    y = strap.y0 + 0.25
    while y < strap.y1 - 0.25:
        via_stack(layout, strap.x1 - 0.25, y, "met2", "met3")
        y += PLATE_VIA_PITCH

    # top plate out to a metal3 island on the x line
    island_x = capm_x - ISLAND_SPACE - ISLAND / 2 - 0.1
    via_stack(layout, island_x, X_LINE_Y, "met2", "met4")
    layout.wire("met4", [(island_x, X_LINE_Y), (top.x0 + 0.5, X_LINE_Y)], ISLAND)
    x_ends.append(island_x)
    layout.wire("met2", [(min(x_ends), X_LINE_Y), (max(x_ends), X_LINE_Y)], X_LINE)
    layout.port("met2", Rect(min(x_ends), X_LINE_Y - X_LINE / 2, min(x_ends) + 0.5,
                             X_LINE_Y + X_LINE / 2), "x")
    return layout
