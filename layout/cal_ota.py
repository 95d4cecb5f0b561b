"""Layout of the column's calibration OTA.

The PMOS input pair and the cascoded NMOS load each sit in one common-centroid row of shared
diffusion with dummies at the ends, wired through a channel of metal2 buses between the rows. The
inverters, the input-select gates and the preset tail leg stand in small columns at the left,
beside the signal ports. The line capacitor on vcorr is a MIM over both rows, its bottom plate on vss.
"""

from devices import Layout, Rect, li_to_met1, mim, tap, transistor, via_stack

# rails, taps and rows
VSS_RAIL = (0.0, 0.6)
VDD_RAIL = (8.6, 9.3)
P_TAP = (0.125, 0.535)
N_TAP = (8.695, 9.105)
NWELL = (6.4, 9.3)
NFET_Y = 1.0
PFET_Y = 7.0
TAIL_BUS = 8.05
TAIL_BUS_WIDTH = 0.3

# channel buses, one metal2 track each
BUSES = {
    "output_low": 2.5,
    "mirror_n": 3.1,
    "mirror_low": 3.7,
    "vcorr": 4.3,
    "mirror_p": 4.9,
    "inm": 5.5,
    "vref": 6.1,
}
SIGNALS = {
    "preset_tail": 2.5,
    "col": 3.1,
    "refcol": 3.7,
    "hold_ref": 4.3,
    "cal_en": 4.9,
    "preset": 5.5,
    "inm": 5.5,
    "preset_b": 6.1,
}
BUS_WIDTH = 0.2
PORT_WIDTH = 0.32

# matched rows
FINGER_WIDTH = 0.5
LENGTH = 4.0
INNER = 0.28
OUTER = 0.285
ISLAND_GAP = 0.3
PAIR_ORDER = ["dummy", "a", "a", "b", "b", "b", "b", "a", "a", "dummy"]
LOAD_ORDER = ["cascode_d", "d", "o", "cascode_o", "cascode_o", "o", "d", "cascode_d"]

# line capacitor over the rows, its capm as in the schematic's w and l
CAPACITOR_ORIGIN = (20.0, 2.0)
CAPACITOR_SIZE = (24.0, 5.0)
CAPACITOR_VIA_GAP = 1.6

# side columns
SIDE_X = 1.0
SIDE_PITCH = 2.0
GATE_OFFSET = 0.35
STUB = 0.23
ROW_START = 10.8


def row_width(count):
    return count * LENGTH + (count - 1) * INNER + 2 * OUTER


LOAD_SPAN = row_width(len(LOAD_ORDER)) + 2 * (ISLAND_GAP + row_width(1))
ROW_CENTRE = ROW_START + LOAD_SPAN / 2
JOIN_X = ROW_START + LOAD_SPAN + 0.6
CELL_WIDTH = JOIN_X + 0.75


def finger_row(layout, kind, x, y, count, gate_side):
    """One diffusion with count separate gates, each contacted on its own poly bar.

    Each finger is the framework's single-finger device, placed at the multi-finger pitch so
    that neighbouring diffusions merge and share their contacts. Returns the fingers and the li
    strips of the count + 1 regions, left to right.
    """
    fingers, regions = [], []
    pitch = LENGTH + INNER
    for index in range(count):
        contacts = [0, 1] if index == 0 else [1]
        finger = transistor(layout, f"f{index}", kind, round(x + index * pitch, 4), y,
                            FINGER_WIDTH, LENGTH, 1, gate_side, well=False, sd_contacts=contacts)
        if index == 0:
            regions.append(finger.sd[0])
        regions.append(finger.sd[1])
        fingers.append(finger)
    return fingers, regions


def stub(layout, strip, target_y, via=True):
    """Metal1 from an li strip to a bus, with a via onto the bus."""
    li_to_met1(layout, strip)
    layout.wire("met1", [(strip.cx, strip.cy), (strip.cx, target_y)], STUB)
    if via:
        via_stack(layout, strip.cx, target_y, "met1", "met2")


def gate_stub(layout, finger, target_y, via=True):
    """Metal1 from the middle of a gate's li bar to a bus."""
    x, y = finger.gate.cx, finger.gate.cy
    via_stack(layout, x, y, "li", "met1")
    layout.wire("met1", [(x, y), (x, target_y)], STUB)
    if via:
        via_stack(layout, x, target_y, "met1", "met2")


def bus(layout, y, x0, x1):
    layout.wire("met2", [(x0, y), (x1, y)], BUS_WIDTH)


def input_pair(layout, spans):
    x = ROW_CENTRE - row_width(len(PAIR_ORDER)) / 2
    fingers, regions = finger_row(layout, "pfet_01v8", x, PFET_Y, len(PAIR_ORDER), "bottom")

    # tail regions up, drains down
    drains = {"a": "mirror_p", "b": "vcorr"}
    for index, strip in enumerate(regions):
        left = PAIR_ORDER[index - 1] if index > 0 else "dummy"
        right = PAIR_ORDER[index] if index < len(PAIR_ORDER) else "dummy"
        if index % 2 == 1 or "dummy" in (left, right):
            stub(layout, strip, TAIL_BUS, via=False)
        else:
            net = drains[left]
            stub(layout, strip, BUSES[net])
            spans.setdefault(net, []).append(strip.cx)

    # gates to vref and inm, dummies to the tail
    gates = {"a": "vref", "b": "inm"}
    for role, finger in zip(PAIR_ORDER, fingers):
        if role == "dummy":
            gate_stub(layout, finger, TAIL_BUS, via=False)
        else:
            gate_stub(layout, finger, BUSES[gates[role]])
            spans.setdefault(gates[role], []).append(finger.gate.cx)


def mirror_load(layout, spans):
    x = ROW_CENTRE - row_width(len(LOAD_ORDER)) / 2
    fingers, regions = finger_row(layout, "nfet_01v8", x, NFET_Y, len(LOAD_ORDER), "top")

    # regions from the left: mirror, mirror_low, vss, output_low, vcorr and back
    nets = ["mirror_n", "mirror_low", "vss", "output_low", "vcorr",
            "output_low", "vss", "mirror_low", "mirror_n"]
    for strip, net in zip(regions, nets):
        if net == "vss":
            stub(layout, strip, sum(VSS_RAIL) / 2, via=False)
        else:
            stub(layout, strip, BUSES[net])
            spans.setdefault(net, []).append(strip.cx)

    # cascode gates on the mirror, lower gates on mirror_low
    gates = {"cascode_d": "mirror_n", "cascode_o": "mirror_n", "d": "mirror_low", "o": "mirror_low"}
    for role, finger in zip(LOAD_ORDER, fingers):
        gate_stub(layout, finger, BUSES[gates[role]])
        spans.setdefault(gates[role], []).append(finger.gate.cx)

    # dummy islands at vss
    # A dummy cannot share the row's end regions, which are on the mirror, so each stands alone.
    # One implant covers the row and both islands, since the gap is narrower than nsdm spacing.
    first = x - ISLAND_GAP - row_width(1)
    last = x + row_width(len(LOAD_ORDER)) + ISLAND_GAP
    layout.rect("nsdm", first - 0.125, NFET_Y - 0.125, last + row_width(1) + 0.125,
                NFET_Y + FINGER_WIDTH + 0.125)
    for island_x in (first, last):
        dummy = transistor(layout, "dummy", "nfet_01v8", island_x, NFET_Y, FINGER_WIDTH, LENGTH,
                           1, "top")
        for strip in dummy.sd:
            stub(layout, strip, sum(VSS_RAIL) / 2, via=False)
        gate_stub(layout, dummy, sum(VSS_RAIL) / 2, via=False)


def gate_arm(layout, device, x, side):
    """li from a small device's gate bar sideways to a vertical gate line at x."""
    bar = device.gate
    if side == "left":
        layout.rect("li", x - 0.085, bar.y0, bar.x1, bar.y1)
    else:
        layout.rect("li", bar.x0, bar.y0, x + 0.085, bar.y1)


def gate_line(layout, x, y0, y1, via_y):
    layout.wire("li", [(x, y0), (x, y1)], 0.17)
    via_stack(layout, x, via_y, "li", "met2")


def side_column(layout, index, pfet, nfet, spans):
    """A pfet over an nfet, each one finger with its gate bar facing the other.

    pfet and nfet give (w, gate net, gate side, source net, drain net). Nets named vdd, vss and
    tail leave through the rails and the tail bus, the others through signal lines.
    """
    x = SIDE_X + index * SIDE_PITCH
    p_width, p_gate, p_side, p_source, p_drain = pfet
    n_width, n_gate, n_side, n_source, n_drain = nfet
    top = transistor(layout, "p", "pfet_01v8", x, PFET_Y, p_width, 0.15, 1, "bottom", well=False)
    bottom = transistor(layout, "n", "nfet_01v8", x, NFET_Y, n_width, 0.15, 1, "top")

    # gates
    left = x - GATE_OFFSET
    right = top.diff.x1 + GATE_OFFSET
    if p_gate == n_gate:
        gate_arm(layout, top, left, "left")
        gate_arm(layout, bottom, left, "left")
        gate_line(layout, left, bottom.gate.cy, top.gate.cy, SIGNALS[p_gate])
        spans.setdefault(p_gate, []).append(left)
    else:
        for device, net, side in ((top, p_gate, p_side), (bottom, n_gate, n_side)):
            column = left if side == "left" else right
            gate_arm(layout, device, column, side)
            gate_line(layout, column, device.gate.cy, SIGNALS[net], SIGNALS[net])
            spans.setdefault(net, []).append(column)

    # sources and drains
    for region, p_net, n_net in ((0, p_source, n_source), (1, p_drain, n_drain)):
        p_strip, n_strip = top.sd[region], bottom.sd[region]
        if p_net == n_net:
            li_to_met1(layout, p_strip)
            li_to_met1(layout, n_strip)
            layout.wire("met1", [(p_strip.cx, p_strip.cy), (n_strip.cx, n_strip.cy)], STUB)
            via_stack(layout, p_strip.cx, SIGNALS[p_net], "met1", "met2")
            spans.setdefault(p_net, []).append(p_strip.cx)
            continue
        stub(layout, p_strip, TAIL_BUS if p_net == "tail" else sum(VDD_RAIL) / 2, via=False)
        if p_net == "tail":
            spans.setdefault("tail", []).append(p_strip.cx)
        stub(layout, n_strip, sum(VSS_RAIL) / 2, via=False)


def line_capacitor(layout):
    """The MIM on vcorr, its bottom plate strapped down to the vss rail, its top plate out to vcorr."""
    x0, y0 = CAPACITOR_ORIGIN
    width, length = CAPACITOR_SIZE
    bottom, top = mim(layout, x0, y0, width, length)

    # bottom plate to vss
    strap = layout.rect("met3", bottom.x0, VSS_RAIL[0], bottom.x0 + 1.0, bottom.y0)
    via_stack(layout, strap.cx, sum(VSS_RAIL) / 2, "met1", "met3")

    # top plate past the bottom plate's edge, down to the vcorr bus
    via_x = bottom.x1 + CAPACITOR_VIA_GAP
    layout.wire("met4", [(top.x1 - 0.25, BUSES["vcorr"]), (via_x, BUSES["vcorr"])], 0.5)
    via_stack(layout, via_x, BUSES["vcorr"], "met2", "met4")


def draw():
    layout = Layout("cal_ota")
    spans = {}

    # rails and taps
    layout.port("met1", Rect(0, VSS_RAIL[0], CELL_WIDTH, VSS_RAIL[1]), "vss")
    layout.port("met1", Rect(0, VDD_RAIL[0], CELL_WIDTH, VDD_RAIL[1]), "vdd")
    li_to_met1(layout, tap(layout, "p", 0.4, P_TAP[0], CELL_WIDTH - 0.4, P_TAP[1]))
    li_to_met1(layout, tap(layout, "n", 0.4, N_TAP[0], CELL_WIDTH - 0.4, N_TAP[1], well=False))
    layout.rect("nwell", 0.2, NWELL[0], CELL_WIDTH - 0.2, NWELL[1])

    # side columns
    side_column(layout, 0, (0.84, "preset", "left", "vdd", "preset_b"),
                (0.42, "preset", "left", "vss", "preset_b"), spans)
    side_column(layout, 1, (0.84, "cal_en", "left", "vdd", "hold_ref"),
                (0.42, "cal_en", "left", "vss", "hold_ref"), spans)
    side_column(layout, 2, (0.42, "hold_ref", "left", "col", "inm"),
                (0.42, "cal_en", "right", "col", "inm"), spans)
    side_column(layout, 3, (0.42, "cal_en", "left", "refcol", "inm"),
                (0.42, "hold_ref", "right", "refcol", "inm"), spans)
    side_column(layout, 4, (0.42, "preset_b", "left", "tail", "preset_tail"),
                (0.42, "preset_b", "left", "vss", "preset_tail"), spans)

    # matched rows and the line capacitor over them
    input_pair(layout, spans)
    mirror_load(layout, spans)
    line_capacitor(layout)

    # mirror join past the rows
    layout.wire("met1", [(JOIN_X, BUSES["mirror_n"]), (JOIN_X, BUSES["mirror_p"])], STUB)
    for net in ("mirror_n", "mirror_p"):
        via_stack(layout, JOIN_X, BUSES[net], "met1", "met2")
        spans[net].append(JOIN_X)

    # channel buses
    half = PORT_WIDTH / 2
    for net in ("output_low", "mirror_low", "mirror_n", "mirror_p"):
        bus(layout, BUSES[net], min(spans[net]), max(spans[net]))
    bus(layout, BUSES["inm"], min(spans["inm"]), max(spans["inm"]))
    for net in ("vcorr", "vref"):
        bus(layout, BUSES[net], min(spans[net]), CELL_WIDTH - 0.5)
        layout.port("met2", Rect(CELL_WIDTH - 0.5, BUSES[net] - half, CELL_WIDTH, BUSES[net] + half), net)
    layout.wire("met1", [(min(spans["tail"]), TAIL_BUS), (CELL_WIDTH - TAIL_BUS_WIDTH / 2, TAIL_BUS)],
                TAIL_BUS_WIDTH)
    layout.port("met1", Rect(CELL_WIDTH - 0.5, TAIL_BUS - TAIL_BUS_WIDTH / 2, CELL_WIDTH,
                             TAIL_BUS + TAIL_BUS_WIDTH / 2), "tail")

    # signal lines and their ports at the left edge
    bus(layout, SIGNALS["preset_b"], min(spans["preset_b"]), max(spans["preset_b"]))
    for net in ("preset_tail", "col", "refcol", "hold_ref", "cal_en", "preset"):
        bus(layout, SIGNALS[net], 0.5, max(spans[net]))
        layout.port("met2", Rect(0, SIGNALS[net] - half, 0.5, SIGNALS[net] + half), net)
    return layout
