"""Column current source, an ibias mirror that sinks col and refcol and sets the buffer's vbp and vbn.

The four 20/1 sinks share one common-centroid row of 5 um fingers, the diode's drains central and a
shorted dummy finger at each end. The two 15/0.5 pfets share one row in an n-well above it, and the
40/2 vbn diode stands beside them at the right. Drains and gates meet on metal2 buses in the channel
between the rows.
"""

from devices import Layout, Rect, li_to_met1, matched_row, row_width, tap, transistor, via_stack

# rails and taps
RAIL_HEIGHT = 0.7
TAP_HEIGHT = 0.41
P_TAP_Y = 0.125
TAP_TO_BAR = 0.3
EDGE = 0.125

# rows
ROW_X = 0.4
NFET_Y = 1.3
PFET_Y = 9.9
DIODE_GAP = 1.0
SINK_FINGER = 5.0
SINK_LENGTH = 1.0
SINK_FINGERS = 16
PFET_FINGER = 3.75
PFET_LENGTH = 0.5
PFET_FINGERS = 8
DIODE_WIDTH = 40.0
DIODE_LENGTH = 2.0
DIODE_FINGERS = 4

# drain regions of each row, left to right
SINK_ORDER = ["col", "refcol", "vbp", "ibias", "ibias", "vbp", "refcol", "col"]
PFET_ORDER = ["vbn", "vbp", "vbp", "vbn"]

# channel buses, one metal2 track each
BUSES = {"ibias": 7.1, "refcol": 7.6, "col": 8.1, "vbp": 8.6, "vbn": 9.1}
BUS_WIDTH = 0.2
STUB = 0.23
PORT_LENGTH = 0.5

# The pfet gate's li pad would sit 0.165 um under the source strips, so its contact moves down.
PFET_GATE_DROP = 0.1


def short_dummy(layout, dummy, strip, tap_strip):
    """Gate and outer region of a dummy onto the tap strip beside its gate bar, in one li block."""
    gate = dummy.gate
    gate_edge = gate.y1 if gate.cy > tap_strip.cy else gate.y0
    strip_edge = strip.y1 if strip.cy > tap_strip.cy else strip.y0
    layout.box("li", Rect(min(strip.x0, gate.x0), tap_strip.cy, max(strip.x1, gate.x1), gate_edge))
    layout.box("li", Rect(strip.x0, tap_strip.cy, strip.x1, strip_edge))


def stub(layout, strip, target_y, via=True):
    """Metal1 from an li strip to a bus or rail, with a via onto a bus."""
    li_to_met1(layout, strip)
    layout.wire("met1", [(strip.cx, strip.cy), (strip.cx, target_y)], STUB)
    if via:
        via_stack(layout, strip.cx, target_y, "met1", "met2")


def gate_stub(layout, x, y, target_y):
    """Metal1 from a gate's li bar to a bus."""
    via_stack(layout, x, y, "li", "met1")
    layout.wire("met1", [(x, y), (x, target_y)], STUB)
    via_stack(layout, x, target_y, "met1", "met2")


def row_terminals(layout, row, order, rail_y, spans):
    """Sources to the rail, drains to their buses."""
    for index, strip in enumerate(row.device.sd):
        if index % 2 == 0:
            stub(layout, strip, rail_y, via=False)
        else:
            net = order[index // 2]
            stub(layout, strip, BUSES[net])
            spans.setdefault(net, []).append(strip.cx)


def draw():
    layout = Layout("col_source")
    spans = {}
    vss_y = RAIL_HEIGHT / 2

    # sink row over its substrate tap
    sinks = matched_row(layout, "nfet_01v8", ROW_X, NFET_Y, SINK_FINGER, SINK_LENGTH, SINK_FINGERS,
                        "top")
    diode = transistor(layout, "XMBN", "nfet_01v8", sinks.diff.x1 + DIODE_GAP, NFET_Y, DIODE_WIDTH,
                       DIODE_LENGTH, DIODE_FINGERS, "top", well=False)
    width = diode.diff.x1 + ROW_X
    p_tap = tap(layout, "p", EDGE, P_TAP_Y, width - EDGE, P_TAP_Y + TAP_HEIGHT)
    li_to_met1(layout, p_tap)
    short_dummy(layout, sinks.dummies[0], sinks.dummies[0].sd[0], p_tap)
    short_dummy(layout, sinks.dummies[1], sinks.dummies[1].sd[1], p_tap)
    row_terminals(layout, sinks, SINK_ORDER, vss_y, spans)

    # sink gates on ibias, at the central source region
    gate = sinks.device.gate
    centre = sinks.device.sd[len(SINK_ORDER)].cx
    gate_stub(layout, centre, gate.cy, BUSES["ibias"])
    spans["ibias"].append(centre)

    # vbn diode, drains onto its gate bar
    for index, strip in enumerate(diode.sd):
        if index % 2 == 0:
            stub(layout, strip, vss_y, via=False)
        else:
            layout.box("li", Rect(strip.x0, strip.cy, strip.x1, diode.gate.cy))
            stub(layout, strip, BUSES["vbn"])
            spans.setdefault("vbn", []).append(strip.cx)

    # pfet row centred over the sinks, with its well tap above
    pfet_x = sinks.diff.cx - row_width(PFET_LENGTH, PFET_FINGERS) / 2
    pfets = matched_row(layout, "pfet_01v8", pfet_x, PFET_Y, PFET_FINGER, PFET_LENGTH, PFET_FINGERS,
                        "bottom")
    tap_y = pfets.dummies[0].poly_bar.y1 + TAP_TO_BAR
    n_tap = tap(layout, "n", pfets.diff.x0, tap_y, pfets.diff.x1, tap_y + TAP_HEIGHT, well=False)
    li_to_met1(layout, n_tap)
    short_dummy(layout, pfets.dummies[0], pfets.dummies[0].sd[0], n_tap)
    short_dummy(layout, pfets.dummies[1], pfets.dummies[1].sd[1], n_tap)
    well = layout.box("nwell", Rect(pfets.diff.x0, PFET_Y, pfets.diff.x1, tap_y + TAP_HEIGHT).grow(0.18))
    top = well.y1
    vdd_y = top - RAIL_HEIGHT / 2
    row_terminals(layout, pfets, PFET_ORDER, vdd_y, spans)

    # pfet gates on vbp, at the central source region
    gate = pfets.device.gate
    centre = pfets.device.sd[len(PFET_ORDER)].cx
    gate_stub(layout, centre, gate.cy - PFET_GATE_DROP, BUSES["vbp"])
    spans["vbp"].append(centre)

    # rails
    layout.port("met1", Rect(0, 0, width, RAIL_HEIGHT), "vss")
    layout.port("met1", Rect(0, top - RAIL_HEIGHT, width, top), "vdd")

    # buses and their ports, sink outputs and ibias at the left edge, bias lines at the right
    half = BUS_WIDTH / 2
    for net in ("ibias", "refcol", "col"):
        y = BUSES[net]
        layout.wire("met2", [(PORT_LENGTH, y), (max(spans[net]), y)], BUS_WIDTH)
        layout.port("met2", Rect(0, y - half, PORT_LENGTH, y + half), net)
    for net in ("vbp", "vbn"):
        y = BUSES[net]
        layout.wire("met2", [(min(spans[net]), y), (width - PORT_LENGTH, y)], BUS_WIDTH)
        layout.port("met2", Rect(width - PORT_LENGTH, y - half, width, y + half), net)
    return layout
