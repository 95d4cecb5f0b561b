"""Layout of the reference generator, a replica of the pixel's stack that drives a divider of
high-resistance poly bars.

The two replica transistors stand at the left, each in a row of 5 um fingers with a shorted dummy
at each end, XMM2 above XMSF. The 61 bars stand upright at the right in one row, with a shorted
dummy bar at each end, and metal1 joins them head to head into the replica's chain, the ground
chain and the supply chain. A substrate tap rings both parts and runs between them.
"""

from devices import (IMPLANT_OVER_DIFF, LICON, LICON_SPACE, LICON_IN_TAP, LI_OVER_LICON,
                     RES_WIDTH, Layout, Rect, cut_row, li_to_met1, matched_row, poly_bar,
                     resistor_marks, row_width, via_stack)

# ring of substrate taps
EDGE = 0.125
TAP_WIDTH = 0.41
TAP_GAP = 0.3
# The tap keeps 0.7 um from the bars, so that its psdm stays 0.38 from theirs.
RESISTOR_GAP = 0.7
# The columns' contacts stop short of the upper and lower strips, whose contacts cross their ends.
COLUMN_INSET = 0.2
RAIL_HEIGHT = 0.7

# replica transistors
FINGER_WIDTH = 5.0
XMM2 = {"length": 0.25, "fingers": 16}
XMSF = {"length": 0.5, "fingers": 3}
XMSF_Y = 1.3

# resistor bars, their id layer's length, their pitch and their order from the left. R are the
# replica's bars, G the ground chain's and S the supply chain's, each counted from vref's far end.
BAR_LENGTH = 10.0
BAR_PITCH = 0.56
ORDER = (["dummy"] + [f"R{index}" for index in range(1, 6)]
         + [f"G{index}" for index in range(1, 11)]
         + [f"S{index}" for index in range(40, 0, -1)] + ["dummy"])

# metal2 lines over the upper heads, down from the poly's top, and the stack line's height
VREF_DROP = 0.55
VDD_DROP = 1.6
STACK_Y = XMSF_Y + 1.0
LINE_WIDTH = 0.3
PORT_LENGTH = 0.5


def tap_strip(layout, body, span):
    """Substrate tap over body, contacted along span, with li and metal1 over the contacts."""
    layout.box("tap", body)
    layout.box("psdm", body.grow(IMPLANT_OVER_DIFF))
    cuts = cut_row(layout, "licon", span.x0, span.x1, span.y0, span.y1, LICON, LICON_SPACE,
                   LICON_IN_TAP)
    first, last = cuts[0], cuts[-1]
    if span.height >= span.width:
        strip = Rect(first.x0, first.y0 - LI_OVER_LICON, last.x1, last.y1 + LI_OVER_LICON)
    else:
        strip = Rect(first.x0 - LI_OVER_LICON, first.y0, last.x1 + LI_OVER_LICON, last.y1)
    return li_to_met1(layout, layout.box("li", strip))


def bridge_to_gate(layout, device, indices):
    """li from the given regions up to the gate bar above, which runs out over the outer ones."""
    gate = device.gate
    strips = [device.sd[index] for index in indices]
    bar = layout.rect("li", min(gate.x0, strips[0].x0), gate.y0, max(gate.x1, strips[-1].x1),
                      gate.y1)
    for strip in strips:
        layout.rect("li", strip.x0, strip.y1 - 0.01, strip.x1, gate.y0 + 0.01)
    return bar


def short_dummy(layout, dummy, outer, shared):
    """The dummy's gate and outer region onto the region that it shares with the device, in li
    below the row."""
    gate = dummy.gate
    layout.rect("li", min(outer.x0, shared.x0), gate.y0, max(outer.x1, shared.x1),
                min(outer.y0, shared.y0) + 0.01)


def lower_half(strip):
    return Rect(strip.x0, strip.y0, strip.x1, strip.cy)


def chain(order, name, count):
    """Positions of a chain's bars in series order, from the end far from vref."""
    return [order.index(f"{name}{index}") for index in range(1, count + 1)]


def draw():
    layout = Layout("vref_gen")

    # columns and rows
    row_x = EDGE + TAP_WIDTH + TAP_GAP
    middle_x = row_x + row_width(XMM2["length"], XMM2["fingers"]) + TAP_GAP
    array_x = middle_x + TAP_WIDTH + RESISTOR_GAP
    right_x = array_x + (len(ORDER) - 1) * BAR_PITCH + RES_WIDTH + RESISTOR_GAP
    width = right_x + TAP_WIDTH + EDGE
    array_y = EDGE + TAP_WIDTH + RESISTOR_GAP

    # resistor bars
    bars = [poly_bar(layout, array_x + RES_WIDTH / 2 + index * BAR_PITCH, array_y, BAR_LENGTH)
            for index in range(len(ORDER))]
    poly_top = bars[0].poly.y1
    resistor_marks(layout, Rect(bars[0].poly.x0, array_y, bars[-1].poly.x1, poly_top))
    heads = [[li_to_met1(layout, head) for head in bar.heads] for bar in bars]
    top_y = poly_top + RESISTOR_GAP
    height = top_y + TAP_WIDTH + EDGE

    # tap ring, with a column between the transistors and the bars
    strip = Rect(EDGE, EDGE, width - EDGE, EDGE + TAP_WIDTH)
    bottom = tap_strip(layout, strip, strip)
    strip = Rect(EDGE, top_y, width - EDGE, top_y + TAP_WIDTH)
    top = tap_strip(layout, strip, strip)
    columns = {}
    for name, x in (("left", EDGE), ("middle", middle_x), ("right", right_x)):
        body = Rect(x, EDGE, x + TAP_WIDTH, top_y + TAP_WIDTH)
        span = Rect(x, EDGE + TAP_WIDTH + COLUMN_INSET, x + TAP_WIDTH, top_y - COLUMN_INSET)
        metal = tap_strip(layout, body, span)
        columns[name] = layout.rect("met1", metal.x0, bottom.y0, metal.x1, top.y1)

    # series joins at the heads, chain by chain
    def join(first, second, side):
        one, other = heads[first][side], heads[second][side]
        return layout.rect("met1", one.x0, one.y0, other.x1, other.y1)

    # The replica's chain starts from stack on R1's lower head, and the ground and supply chains
    # from vref and vdd on their upper heads.
    starts, finishes = {}, {}
    for name, count, side in (("R", 5, 0), ("G", 10, 1), ("S", 40, 1)):
        places = chain(ORDER, name, count)
        starts[name] = heads[places[0]][side]
        for first, second in zip(places, places[1:]):
            side = 1 - side
            join(first, second, side)
        finishes[name] = heads[places[-1]][1 - side]
    vref_join = join(ORDER.index("R5"), ORDER.index("G1"), 1)

    # dummy bars onto the tap columns, and the ground chain's end onto the upper tap
    for place, column in ((0, columns["middle"]), (len(ORDER) - 1, columns["right"])):
        for head in heads[place]:
            layout.rect("met1", min(head.x0, column.x0), head.cy - 0.15, max(head.x1, column.x1),
                        head.cy + 0.15)
    head = finishes["G"]
    layout.rect("met1", head.x0, head.y0, head.x1, top.y1)

    # vref from the replica's and ground chains' join to the supply chain's end, and up to its port
    vref_y = poly_top - VREF_DROP
    supply_end = finishes["S"]
    via_stack(layout, vref_join.cx, vref_y, "met1", "met2")
    via_stack(layout, supply_end.cx, vref_y, "met1", "met2")
    layout.wire("met2", [(vref_join.cx, vref_y), (supply_end.cx, vref_y)], LINE_WIDTH)
    layout.wire("met2", [(vref_join.cx, vref_y), (vref_join.cx, height - PORT_LENGTH)], LINE_WIDTH)
    layout.port("met2", Rect(vref_join.cx - LINE_WIDTH / 2, height - PORT_LENGTH,
                             vref_join.cx + LINE_WIDTH / 2, height), "vref")

    # replica transistors, gates above, XMM2 level with the vdd line
    vdd_y = poly_top - VDD_DROP
    xmsf = matched_row(layout, "nfet_01v8_lvt", row_x, XMSF_Y, FINGER_WIDTH, XMSF["length"],
                       XMSF["fingers"], "top")
    xmm2_y = vdd_y - (xmsf.device.gate.cy - XMSF_Y)
    xmm2 = matched_row(layout, "nfet_01v8_lvt", row_x, xmm2_y, FINGER_WIDTH, XMM2["length"],
                       XMM2["fingers"], "top")
    for row in (xmsf, xmm2):
        left, right = row.dummies
        short_dummy(layout, left, left.sd[0], row.device.sd[0])
        short_dummy(layout, right, right.sd[1], row.device.sd[-1])

    # XMM2's drains, the outer regions among them, and its gate to vdd
    device = xmm2.device
    gate = li_to_met1(layout, bridge_to_gate(layout, device, range(0, len(device.sd), 2)))
    via_stack(layout, gate.cx, vdd_y, "met1", "met2")
    start = starts["S"]
    layout.wire("met2", [(gate.cx, vdd_y), (start.cx, vdd_y)], LINE_WIDTH)
    via_stack(layout, start.cx, vdd_y, "met1", "met2")
    layout.wire("met2", [(gate.cx, vdd_y), (gate.cx, height - PORT_LENGTH)], LINE_WIDTH)
    layout.port("met2", Rect(gate.cx - LINE_WIDTH / 2, height - PORT_LENGTH,
                             gate.cx + LINE_WIDTH / 2, height), "vdd")

    # XMM2's sources on a metal2 bus, down to XMSF's drains and gate
    bus_y = xmm2_y + 0.8
    reach = []
    for strip in device.sd[1::2]:
        li_to_met1(layout, lower_half(strip))
        via_stack(layout, strip.cx, bus_y, "met1", "met2")
        reach.append(strip.cx)
    device = xmsf.device
    gate = li_to_met1(layout, bridge_to_gate(layout, device, range(0, len(device.sd), 2)))
    via_stack(layout, gate.cx, gate.cy, "met1", "met2")
    reach.append(gate.cx)
    layout.wire("met2", [(min(reach), bus_y), (max(reach), bus_y)], LINE_WIDTH)
    layout.wire("met2", [(gate.cx, gate.cy), (gate.cx, bus_y)], LINE_WIDTH)

    # XMSF's sources to R1's lower head
    sources = device.sd[1::2]
    for strip in sources:
        li_to_met1(layout, lower_half(strip))
    layout.wire("met1", [(sources[0].cx, STACK_Y), (sources[-1].cx, STACK_Y)], 0.23)
    stack_head = starts["R"]
    via_stack(layout, sources[-1].cx, STACK_Y, "met1", "met2")
    via_stack(layout, stack_head.cx, STACK_Y, "met1", "met2")
    layout.wire("met2", [(sources[-1].cx, STACK_Y), (stack_head.cx, STACK_Y)], LINE_WIDTH)

    # vss rail over the lower tap
    layout.port("met1", Rect(0, 0, width, RAIL_HEIGHT), "vss")
    return layout
