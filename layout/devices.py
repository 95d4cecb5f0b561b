"""SKY130 devices, contacts and vias drawn from the kit's layer rules."""

import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "polyres": (66, 13),
}

LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# contacts and vias
LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.055
LICON_IN_DIFF = 0.06
LICON_IN_TAP = 0.12
POLY_LICON_TO_DIFF = 0.235
LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_OVER_LICON = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_OVER_MCON = 0.06
VIA1 = 0.15
VIA1_SPACE = 0.17
MET_OVER_VIA1 = 0.085
VIA2 = 0.2
VIA2_SPACE = 0.2
MET2_OVER_VIA2 = 0.085
MET3_OVER_VIA2 = 0.065
VIA3 = 0.2
VIA3_SPACE = 0.2
MET3_OVER_VIA3 = 0.09
MET4_OVER_VIA3 = 0.065

# front end
IMPLANT_OVER_DIFF = 0.125
IMPLANT_MIN = 0.38
NWELL_OVER_PDIFF = 0.18
NWELL_MIN = 0.84
LVTN_OVER_GATE = 0.18
HVI_OVER_DIFF = 0.18
LVID_OVER_GATE = 0.1
POLY_ENDCAP = 0.13
NPC_OVER_LICON = 0.1

# regions between and beyond the fingers of a row
INNER = 0.28
OUTER = 0.285

# high-resistance poly bars
RES_WIDTH = 0.35
# The poly runs 2.08 um beyond the id layer (66/13) at each end. Magic's contact head and the li
# over it reach 0.08 further, over the id layer's end, and Magic gives l as the id layer's length.
RES_HEAD = 2.08
RES_HEAD_OVERLAP = 0.08
RES_SLOT = (0.19, 2.0)
RES_SLOT_IN_POLY = 0.08
RPM_OVER_RES = 0.2
PSDM_OVER_RES = 0.11
NPC_OVER_RES = 0.095

# thick metal
MET3_MIN = 0.3
CAPM_IN_MET3 = 0.14
VIA3_IN_CAPM = 0.2

KINDS = {
    "nfet_01v8": {"implant": "nsdm", "well": None, "marks": ()},
    "nfet_01v8_lvt": {"implant": "nsdm", "well": None, "marks": ("lvtn",)},
    "nfet_03v3_nvt": {"implant": "nsdm", "well": None, "marks": ("lvtn", "hvi", "lvid")},
    "pfet_01v8": {"implant": "psdm", "well": "nwell", "marks": ()},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "marks": ("lvtn",)},
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


class Rect:
    """An axis-aligned box in micrometres."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def centred(cx, cy, width, height):
    return Rect(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


class Layout:
    """A gdstk cell that takes boxes by layer name."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name

    def box(self, layer, rect):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                      layer=number, datatype=datatype))
        return rect

    def rect(self, layer, x0, y0, x1, y1):
        return self.box(layer, Rect(x0, y0, x1, y1))

    def wire(self, layer, points, width):
        """Manhattan path as boxes, each segment grown by half the width."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: wire segment {xa},{ya} to {xb},{yb} is not Manhattan")
            self.box(layer, Rect(min(xa, xb) - half, min(ya, yb) - half,
                                 max(xa, xb) + half, max(ya, yb) + half))

    def port(self, layer, rect, name):
        """Pin shape and label of a port, on drawn metal."""
        self.box(layer, rect)
        number, datatype = PINS[layer]
        self.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                      layer=number, datatype=datatype))
        number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(name, (snap(rect.cx), snap(rect.cy)),
                                  layer=number, texttype=texttype))


# contact rows

def contact_count(length, size, space, margin):
    usable = length - 2 * margin
    if usable < size - 1e-9:
        return 0
    return int(math.floor((usable - size) / (size + space) + 1e-9)) + 1


def cut_row(layout, layer, x0, x1, y0, y1, size, space, margin):
    """Cuts of one size in a column or row, centred in the given box."""
    vertical = (y1 - y0) >= (x1 - x0)
    length = (y1 - y0) if vertical else (x1 - x0)
    count = max(1, contact_count(length, size, space, margin))
    span = count * size + (count - 1) * space
    start = snap(((y0 + y1) if vertical else (x0 + x1)) / 2 - span / 2)
    cuts = []
    for index in range(count):
        low = round(start + index * (size + space), 4)
        if vertical:
            cx = (x0 + x1) / 2
            cuts.append(layout.box(layer, Rect(cx - size / 2, low, cx + size / 2, low + size)))
        else:
            cy = (y0 + y1) / 2
            cuts.append(layout.box(layer, Rect(low, cy - size / 2, low + size, cy + size / 2)))
    return cuts


def li_to_met1(layout, rect):
    """mcons along an li box, with metal1 over them."""
    vertical = rect.height >= rect.width
    cuts = cut_row(layout, "mcon", rect.x0, rect.x1, rect.y0, rect.y1, MCON, MCON_SPACE, 0.0)
    first, last = cuts[0], cuts[-1]
    cover = Rect(first.x0, first.y0, last.x1, last.y1)
    if vertical:
        cover = cover.grow(0.03, MET1_OVER_MCON)
    else:
        cover = cover.grow(MET1_OVER_MCON, 0.03)
    return layout.box("met1", minimum_area(cover, 0.083))


def minimum_area(rect, area):
    """Stretch a box along its longer side until it has the area."""
    if rect.width * rect.height >= area - 1e-9:
        return rect
    if rect.height >= rect.width - 1e-6:
        extra = snap_up((area / rect.width - rect.height) / 2)
        return rect.grow(0, extra)
    extra = snap_up((area / rect.height - rect.width) / 2)
    return rect.grow(extra, 0)


def via_stack(layout, cx, cy, bottom, top):
    """One cut from each layer to the next, from bottom to top, centred on a point.

    Layers are named li, met1, met2, met3 and met4. Returns the pads drawn.
    """
    order = ["li", "met1", "met2", "met3", "met4"]
    pads = {}
    for lower, upper in zip(order[order.index(bottom):order.index(top)],
                            order[order.index(bottom) + 1:order.index(top) + 1]):
        if lower == "li":
            layout.box("mcon", centred(cx, cy, MCON, MCON))
            pads["li"] = layout.box("li", minimum_area(centred(cx, cy, MCON, MCON), 0.0561))
            pads["met1"] = layout.box("met1", centred(cx, cy, MCON + 0.12, MCON + 0.12))
        elif lower == "met1":
            layout.box("via1", centred(cx, cy, VIA1, VIA1))
            pads["met1"] = layout.box("met1", centred(cx, cy, VIA1 + 2 * MET_OVER_VIA1, VIA1 + 2 * MET_OVER_VIA1))
            pads["met2"] = layout.box("met2", centred(cx, cy, VIA1 + 2 * MET_OVER_VIA1, VIA1 + 2 * MET_OVER_VIA1))
        elif lower == "met2":
            layout.box("via2", centred(cx, cy, VIA2, VIA2))
            pads["met2"] = layout.box("met2", centred(cx, cy, VIA2 + 2 * MET2_OVER_VIA2, VIA2 + 2 * MET2_OVER_VIA2))
            pads["met3"] = layout.box("met3", centred(cx, cy, 0.5, 0.5))
        elif lower == "met3":
            layout.box("via3", centred(cx, cy, VIA3, VIA3))
            pads["met3"] = layout.box("met3", centred(cx, cy, 0.5, 0.5))
            pads["met4"] = layout.box("met4", centred(cx, cy, 0.5, 0.5))
    return pads


# transistors

class Transistor:
    """Where a drawn transistor's terminals are.

    sd[i] is the li strip over source or drain region i, counted from the left; regions alternate
    source and drain, starting with the source. gate is the li bar over the poly contacts.
    """

    def __init__(self, name, kind, sd, gate, diff, poly_bar, outline):
        self.name = name
        self.kind = kind
        self.sd = sd
        self.gate = gate
        self.diff = diff
        self.poly_bar = poly_bar
        self.outline = outline


def transistor(layout, name, kind, x, y, w, l, fingers=1, gate_side="top", well=True,
               sd_contacts=None):
    """Draw a transistor with vertical poly fingers, its diffusion's lower left corner at (x, y).

    w is the total width, shared equally by the fingers. The gate fingers are joined by a poly
    bar above or below the diffusion, contacted in li. sd_contacts lists the regions that get
    contacts (all by default).
    """
    spec = KINDS[kind]
    finger_width = snap(w / fingers)
    thick = "hvi" in spec["marks"]
    if finger_width < (0.29 if thick else 0.42) - 1e-9:
        raise ValueError(f"{name}: finger width {finger_width} is below the kit's smallest")
    inner = LICON_TO_GATE * 2 + LICON
    outer = LICON_TO_GATE + LICON + LICON_IN_DIFF
    outer = max(outer, 0.25 if not thick else 0.25)

    # diffusion and gates
    gates = []
    left = x + outer
    for index in range(fingers):
        gates.append(Rect(left, y, left + l, y + finger_width))
        left += l + inner
    right = gates[-1].x1 + outer
    diff = layout.rect("diff", x, y, right, y + finger_width)

    # source and drain strips
    edges = [x] + [edge for gate in gates for edge in (gate.x0, gate.x1)] + [right]
    sd = []
    for index in range(fingers + 1):
        region_left, region_right = edges[2 * index], edges[2 * index + 1]
        if index == 0:
            cx = region_right - LICON_TO_GATE - LICON / 2
        elif index == fingers:
            cx = region_left + LICON_TO_GATE + LICON / 2
        else:
            cx = (region_left + region_right) / 2
        if sd_contacts is not None and index not in sd_contacts:
            sd.append(None)
            continue
        cuts = cut_row(layout, "licon", cx - LICON / 2, cx + LICON / 2, y, y + finger_width,
                       LICON, LICON_SPACE, LICON_IN_DIFF)
        strip = Rect(cx - LI_WIDTH / 2, cuts[0].y0 - LI_OVER_LICON, cx + LI_WIDTH / 2, cuts[-1].y1 + LI_OVER_LICON)
        sd.append(layout.box("li", minimum_area(strip, 0.0561)))

    # poly fingers and the contacted bar
    bar_height = LICON + 2 * 0.05
    if gate_side == "top":
        bar = Rect(gates[0].x0, y + finger_width + POLY_LICON_TO_DIFF - 0.05,
                   gates[-1].x1, y + finger_width + POLY_LICON_TO_DIFF - 0.05 + bar_height)
        far = Rect(gates[0].x0, y - POLY_ENDCAP, gates[-1].x1, y)
    else:
        bar = Rect(gates[0].x0, y - POLY_LICON_TO_DIFF + 0.05 - bar_height,
                   gates[-1].x1, y - POLY_LICON_TO_DIFF + 0.05)
        far = Rect(gates[0].x0, y + finger_width, gates[-1].x1, y + finger_width + POLY_ENDCAP)
    bar = bar.union(centred(bar.cx, bar.cy, LICON + 2 * LI_OVER_LICON, bar_height))
    for gate in gates:
        if gate_side == "top":
            layout.rect("poly", gate.x0, far.y0, gate.x1, bar.y0)
        else:
            layout.rect("poly", gate.x0, bar.y1, gate.x1, far.y1)
    layout.box("poly", bar)
    gate_cuts = cut_row(layout, "licon", bar.x0, bar.x1, bar.y0, bar.y1, LICON, LICON_SPACE, LI_OVER_LICON)
    gate_li = layout.box("li", minimum_area(
        Rect(gate_cuts[0].x0 - LI_OVER_LICON, gate_cuts[0].y0, gate_cuts[-1].x1 + LI_OVER_LICON, gate_cuts[0].y1),
        0.0561))
    layout.box("npc", Rect(gate_cuts[0].x0, gate_cuts[0].y0, gate_cuts[-1].x1, gate_cuts[-1].y1).grow(NPC_OVER_LICON))

    # implants, threshold marks and well
    implant = diff.grow(IMPLANT_OVER_DIFF)
    implant = implant.union(centred(implant.cx, implant.cy, IMPLANT_MIN, IMPLANT_MIN))
    layout.box(spec["implant"], implant)
    channel = Rect(gates[0].x0, y, gates[-1].x1, y + finger_width)
    if "lvtn" in spec["marks"]:
        layout.box("lvtn", channel.grow(LVTN_OVER_GATE).union(diff.grow(LVTN_OVER_GATE, LVTN_OVER_GATE)))
    if "hvi" in spec["marks"]:
        layout.box("hvi", diff.grow(HVI_OVER_DIFF).union(bar.grow(HVI_OVER_DIFF)))
    if "lvid" in spec["marks"]:
        layout.box("lvid", channel.grow(LVID_OVER_GATE))
    outline = diff.union(bar).union(implant)
    if spec["well"] and well:
        nwell = diff.grow(NWELL_OVER_PDIFF).union(bar)
        nwell = nwell.union(centred(nwell.cx, nwell.cy, NWELL_MIN, NWELL_MIN))
        layout.box("nwell", nwell)
        outline = outline.union(nwell)
    return Transistor(name, kind, sd, gate_li, diff, bar, outline)


class Row:
    """A multi-finger device and the dummy fingers at the ends of its diffusion."""

    def __init__(self, device, dummies):
        self.device = device
        self.dummies = dummies
        self.diff = dummies[0].diff.union(dummies[1].diff)


def matched_row(layout, kind, x, y, finger_width, length, fingers, gate_side):
    """A device of several fingers on one diffusion from x, y, with a dummy finger at each end.

    The dummies sit at the finger pitch and take their gate bars on the far side, so their gates
    reach the rail apart from the row's. Each contacts only its outer region, and the device
    contacts the region that they share.
    """
    pitch = length + INNER
    first = x + pitch
    device = transistor(layout, "device", kind, first, y, finger_width * fingers, length, fingers,
                        gate_side, well=False)
    far_side = "bottom" if gate_side == "top" else "top"
    left = transistor(layout, "dummy", kind, x, y, finger_width, length, 1, far_side, well=False,
                      sd_contacts=[0])
    right = transistor(layout, "dummy", kind, device.diff.x1 - 2 * OUTER + INNER, y, finger_width,
                       length, 1, far_side, well=False, sd_contacts=[1])
    return Row(device, (left, right))


def row_width(length, fingers):
    """Diffusion length of a matched row, its dummies included."""
    return (fingers + 2) * length + (fingers + 1) * INNER + 2 * OUTER


def tap(layout, kind, x0, y0, x1, y1, well=True):
    """Substrate (kind p) or well (kind n) tap with licons under an li strip."""
    body = layout.rect("tap", x0, y0, x1, y1)
    cuts = cut_row(layout, "licon", x0, x1, y0, y1, LICON, LICON_SPACE, LICON_IN_TAP)
    vertical = body.height >= body.width
    if vertical:
        strip = Rect(cuts[0].x0, cuts[0].y0 - LI_OVER_LICON, cuts[0].x1, cuts[-1].y1 + LI_OVER_LICON)
    else:
        strip = Rect(cuts[0].x0 - LI_OVER_LICON, cuts[0].y0, cuts[-1].x1 + LI_OVER_LICON, cuts[0].y1)
    strip = layout.box("li", minimum_area(strip, 0.0561))
    implant = body.grow(IMPLANT_OVER_DIFF)
    implant = implant.union(centred(implant.cx, implant.cy, IMPLANT_MIN, IMPLANT_MIN))
    layout.box("psdm" if kind == "p" else "nsdm", implant)
    if kind == "n" and well:
        nwell = body.grow(NWELL_OVER_PDIFF)
        layout.box("nwell", nwell.union(centred(nwell.cx, nwell.cy, NWELL_MIN, NWELL_MIN)))
    return strip


def mim(layout, x0, y0, width, length):
    """cap_mim_m3_1: metal3 bottom plate, capm top plate, via3 array up to a metal4 top plate.

    Returns the metal3 and metal4 plates.
    """
    capm = layout.rect("capm", x0, y0, x0 + width, y0 + length)
    bottom = layout.box("met3", capm.grow(CAPM_IN_MET3))
    inner = capm.grow(-(VIA3_IN_CAPM))
    columns = contact_count(inner.width, VIA3, VIA3_SPACE * 2, 0)
    rows = contact_count(inner.height, VIA3, VIA3_SPACE * 2, 0)
    pitch = VIA3 + 2 * VIA3_SPACE
    span_x = columns * VIA3 + (columns - 1) * 2 * VIA3_SPACE
    span_y = rows * VIA3 + (rows - 1) * 2 * VIA3_SPACE
    for column in range(columns):
        for row in range(rows):
            vx = inner.cx - span_x / 2 + column * pitch
            vy = inner.cy - span_y / 2 + row * pitch
            layout.rect("via3", vx, vy, vx + VIA3, vy + VIA3)
    top = layout.box("met4", capm.grow(-0.1))
    return bottom, top


# poly resistors

class PolyBar:
    """Where a drawn resistor bar's heads are: the li over each contact slot, bottom first."""

    def __init__(self, poly, heads):
        self.poly = poly
        self.heads = heads


def poly_bar(layout, cx, y, length):
    """A straight sky130_fd_pr__res_high_po_0p35 bar, upright, its poly's foot at y.

    length is the id layer's, the l that the kit's models and Magic's extraction take. The
    caller covers the bars with rpm, psdm and npc (resistor_marks).
    """
    poly = layout.rect("poly", cx - RES_WIDTH / 2, y, cx + RES_WIDTH / 2, y + length + 2 * RES_HEAD)
    layout.rect("polyres", poly.x0, poly.y0 + RES_HEAD, poly.x1, poly.y1 - RES_HEAD)
    slot_width, slot_length = RES_SLOT
    head = RES_HEAD + RES_HEAD_OVERLAP
    heads = []
    for foot in (poly.y0, poly.y1 - head):
        slot_y = foot + RES_SLOT_IN_POLY + slot_length / 2
        layout.box("licon", centred(cx, slot_y, slot_width, slot_length))
        heads.append(layout.rect("li", poly.x0, foot, poly.x1, foot + head))
    return PolyBar(poly, heads)


def resistor_marks(layout, poly):
    """rpm, psdm and npc over a box that holds the bars' poly."""
    layout.box("rpm", poly.grow(RPM_OVER_RES))
    layout.box("psdm", poly.grow(PSDM_OVER_RES))
    layout.box("npc", poly.grow(NPC_OVER_RES))


def transistor_across(layout, name, kind, x, y, w, l, fingers=1, gate_side="top"):
    """A transistor turned a quarter clockwise, its poly fingers across, diffusion's foot at (x, y).

    Region 0 comes out on top. A gate bar on the top side comes out on the right.
    """
    scratch = Layout(name)
    device = transistor(scratch, name, kind, 0, 0, w, l, fingers, gate_side)
    length = device.diff.x1

    def turn(rect):
        return Rect(x + rect.y0, y + length - rect.x1, x + rect.y1, y + length - rect.x0)

    for polygon in scratch.cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        rect = turn(Rect(x0, y0, x1, y1))
        layout.cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1),
                                        layer=polygon.layer, datatype=polygon.datatype))
    return Transistor(name, kind, [turn(strip) for strip in device.sd], turn(device.gate),
                      turn(device.diff), turn(device.poly_bar), turn(device.outline))
