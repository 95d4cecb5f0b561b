"""Reference mirror: self-cascoded NMOS sinks from iref and PMOS sources from the turn-around node.

Every unit is its lower device (0.42/2) and its cascode (1/0.5) on one stepped diffusion, and all
units are drawn in one orientation. The sinks form one row and the sources two identical rows,
each with its diode units at the centre and a shorted dummy at each end. The nanoamp gate lines,
iref and turn, are local interconnect along the gate contacts of their rows.
"""

from devices import Layout, Rect, li_to_met1, tap, transistor, via_stack

PITCH = 3.95
TAP_GAP = 0.3
TAP_HEIGHT = 0.41
METAL2 = 0.2
BUS = 0.32
PORT_LENGTH = 0.5

# A via stack's li pad is 0.33 um tall, so a via this far from a strip's end stays on the strip.
VIA_INSET = 0.165

# unit order of each row, left to right
SINKS = ["dummy", "turn", "turn", "ref", "input", "refpix", "turn", "turn", "dummy"]
SOURCES = ["dummy", "preset_tail", "tail", "preset_tail", "tail", "preset_tail", "diode",
           "diode", "preset_tail", "tail", "preset_tail", "tail", "preset_tail", "dummy"]

# heights of the rows, of the metal1 buses above each source row's tap and of the vdd rail
SINK_Y = 0.0
SOURCE_Y = (2.6, 6.35)
TAIL_Y = (5.2, 8.95)
PRESET_TAIL_Y = (4.58, 8.33)
VDD_RAIL = (9.41, 9.91)

# sink units whose turn connection continues up to the second source row
TURN_COLUMNS = (2, 6)


class Unit:
    """Terminals of one drawn unit."""

    def __init__(self, lower, cascode):
        self.source = lower.sd[0]
        self.mid = lower.sd[1]
        self.out = cascode.sd[1]
        self.gates = (lower.gate, cascode.gate)
        self.diff = lower.diff.union(cascode.diff)
        self.lower_gate_x = lower.poly_bar.cx


def draw_unit(layout, kind, x, y, gate_side):
    """Lower device and cascode joined by their middle diffusion, which the lower one contacts.

    The lower device's narrow diffusion sits against the gate bars, so the two bars line up.
    """
    lower_y = y + 1 - 0.42 if gate_side == "top" else y
    lower = transistor(layout, "MB", kind, x, lower_y, 0.42, 2, 1, gate_side, well=False)
    cascode = transistor(layout, "MC", kind, lower.diff.x1, y, 1, 0.5, 1, gate_side, well=False,
                         sd_contacts=[1])
    return Unit(lower, cascode)


def draw_row(layout, kind, order, x0, y, gate_side):
    units = [draw_unit(layout, kind, x0 + index * PITCH, y, gate_side) for index in range(len(order))]

    # one implant over the row
    implant = "nsdm" if kind.startswith("n") else "psdm"
    layout.box(implant, units[0].diff.union(units[-1].diff).grow(0.125))
    return units


def extend(layout, strip, target):
    """Stretch a vertical li strip across a horizontal li box."""
    y = target.y1 if target.cy > strip.cy else target.y0
    return layout.box("li", Rect(strip.x0, min(strip.y0, y), strip.x1, max(strip.y1, y)))


def gate_line(layout, units):
    """li along the gate contacts of a run of units."""
    first, last = units[0].gates[0], units[-1].gates[1]
    return layout.box("li", Rect(first.x0, first.y0, last.x1, last.y1))


def short_dummy(layout, unit, rail):
    """Gate, middle and both ends of a dummy on its row's tap."""
    gate = gate_line(layout, [unit])
    layout.box("li", Rect(gate.x0, gate.y0, unit.out.x1, gate.y1))
    layout.box("li", Rect(unit.mid.x0, unit.mid.cy - 0.085, unit.out.x1, unit.mid.cy + 0.085))
    extend(layout, unit.out, gate)
    extend(layout, unit.out, rail)
    extend(layout, unit.source, rail)


def metal2(layout, x, y0, y1):
    layout.box("met2", Rect(x - METAL2 / 2, y0, x + METAL2 / 2, y1))


def bus(layout, y, xs):
    return layout.box("met1", Rect(min(xs) - BUS / 2, y - BUS / 2, max(xs) + BUS / 2, y + BUS / 2))


def draw():
    layout = Layout("ref_mirror")

    # sink row and its substrate tap, as wide as the source rows
    sink_x0 = (len(SOURCES) - len(SINKS)) / 2 * PITCH
    sinks = draw_row(layout, "nfet_01v8", SINKS, sink_x0, SINK_Y, "top")
    iref_line = gate_line(layout, sinks[1:-1])
    sink_tap = tap(layout, "p", 0, SINK_Y - TAP_GAP - TAP_HEIGHT,
                   (len(SOURCES) - 1) * PITCH + sinks[0].diff.width, SINK_Y - TAP_GAP)
    li_to_met1(layout, sink_tap)
    for unit, role in zip(sinks, SINKS):
        extend(layout, unit.source, sink_tap)
        if role == "dummy":
            short_dummy(layout, unit, sink_tap)
        elif role == "input":
            extend(layout, unit.out, iref_line)

    # source rows, each with its well tap above
    source_rows = [draw_row(layout, "pfet_01v8", SOURCES, 0, y, "bottom") for y in SOURCE_Y]
    turn_lines = []
    vdd_strips = []
    for units, y in zip(source_rows, SOURCE_Y):
        turn_lines.append(gate_line(layout, units[1:-1]))
        well_tap = tap(layout, "n", units[0].diff.x0, y + 1 + TAP_GAP, units[-1].diff.x1,
                       y + 1 + TAP_GAP + TAP_HEIGHT, well=False)
        vdd_strips.append(li_to_met1(layout, well_tap))
        for unit, role in zip(units, SOURCES):
            extend(layout, unit.source, well_tap)
            if role == "dummy":
                short_dummy(layout, unit, well_tap)
            elif role == "diode":
                extend(layout, unit.out, turn_lines[-1])

    # one well over both source rows and their gate bars
    well = Rect(source_rows[0][0].diff.x0, SOURCE_Y[0] - 0.6, source_rows[-1][-1].diff.x1,
                SOURCE_Y[-1] + 1 + TAP_GAP + TAP_HEIGHT)
    layout.box("nwell", well.grow(0.18))

    # sink outputs, turn up to the source rows and the others down to their ports
    ports = {}
    for index, (unit, role) in enumerate(zip(sinks, SINKS)):
        x = unit.out.cx
        if role == "turn":
            top = turn_lines[1 if index in TURN_COLUMNS else 0]
            via_stack(layout, x, unit.out.y1 - VIA_INSET, "li", "met2")
            for line in turn_lines[:turn_lines.index(top) + 1]:
                via_stack(layout, x, line.cy, "li", "met2")
            metal2(layout, x, unit.out.y1 - VIA_INSET, top.cy)
        elif role != "dummy":
            via_stack(layout, x, unit.out.y0 + VIA_INSET, "li", "met2")
            ports["iref" if role == "input" else role] = (x, unit.out.y0 + VIA_INSET)

    # source outputs up to the buses above their row's tap, away from the turn lines
    columns = {"tail": source_rows[0][6].lower_gate_x, "preset_tail": source_rows[0][7].lower_gate_x}
    for units, tail_y, preset_y in zip(source_rows, TAIL_Y, PRESET_TAIL_Y):
        reach = {"tail": [columns["tail"]], "preset_tail": [columns["preset_tail"]]}
        heights = {"tail": tail_y, "preset_tail": preset_y}
        for unit, role in zip(units, SOURCES):
            if role in reach:
                x = unit.out.cx
                via_stack(layout, x, unit.out.y1 - VIA_INSET, "li", "met2")
                via_stack(layout, x, heights[role], "met1", "met2")
                metal2(layout, x, unit.out.y1 - VIA_INSET, heights[role])
                reach[role].append(x)
        for role in reach:
            bus(layout, heights[role], reach[role])
            via_stack(layout, columns[role], heights[role], "met1", "met2")

    # vdd from the well taps up to the rail, through the dummies
    rail_y = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
    for unit in (source_rows[0][0], source_rows[0][-1]):
        for y in [strip.cy for strip in vdd_strips] + [rail_y]:
            via_stack(layout, unit.lower_gate_x, y, "met1", "met2")
        metal2(layout, unit.lower_gate_x, vdd_strips[0].cy, rail_y)

    # rails and ports at the edges
    (left, low), (right, _) = layout.cell.bounding_box()
    high = VDD_RAIL[1]
    layout.port("met1", Rect(left, low, right, sink_tap.y1 + 0.2), "vss")
    layout.port("met1", Rect(left, VDD_RAIL[0], right, high), "vdd")
    for name, (x, y) in ports.items():
        metal2(layout, x, low, y)
        layout.port("met2", Rect(x - METAL2 / 2, low, x + METAL2 / 2, low + PORT_LENGTH), name)
    for name in ("tail", "preset_tail"):
        x = columns[name]
        metal2(layout, x, (TAIL_Y if name == "tail" else PRESET_TAIL_Y)[0], high)
        layout.port("met2", Rect(x - METAL2 / 2, high - PORT_LENGTH, x + METAL2 / 2, high), name)
    return layout
