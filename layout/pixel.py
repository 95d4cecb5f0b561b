"""Layout of the SHOAL pixel, the cell that the column stacks 16 times in y and places once more
as its reference pixel.

The load pair and the follower sink sit in a band of 5 um fingers, and the follower lies across
a second band above it. The hold switch and the store's via to the MIM's top plate lie below the
bands. The row lines, the switches they drive and the photodiode's free area lie above them. The
ref track runs between two col tracks, which take most of its capacitance.
"""

from devices import (MCON, Layout, Rect, centred, mim, tap, transistor, transistor_across,
                     via_stack)

WIDTH = 13.4
HEIGHT = 14.51

# column tracks on metal2: centre and width. col runs on both sides of ref, so that the line's
# capacitance goes to the calibrating pixel's follower output, which follows pd.
TRACKS = {
    "bias": (1.875, 0.14),
    "vss": (5.715, 0.3),
    "vdd": (6.275, 0.3),
    "col": (7.165, 0.14),
    "ref": (7.445, 0.14),
    "vcorr": (9.6, 0.14),
}
# col's second track, on ref's far side
GUARD = (7.725, 0.14)
# a via pad is too wide for a track at minimum spacing, so the col tracks step outward beside
# ref's via and col's own vias sit outside its tracks
STEP = 0.06

# col from the select switches across the cell's top to its tracks, on metal1
COL_BAR = 14.245

# row lines on metal1: centre heights. sel and selb are in the same state while the hold switch
# opens and while the row is read, so they run nearest M1's gate and cal farthest from it.
LINE_WIDTH = 0.26
LINES = {"hold": 0.28, "sel": 10.82, "selb": 11.24, "cal": 11.66}

# lower diffusion edges of the rows of devices
HOLD_ROW = 0.6
BAND = 2.35
# the follower's lvtn keeps 0.18 from the sink's gates
FOLLOWER_BAND = 7.71
LOWER_ROW = 11.98
UPPER_ROW = LOWER_ROW + 1.33

# follower-bias switch, and the select pfet's diffusion foot. The select switches are one finger
# each, the pfet in the lower row beside its nfet. Its top stays 0.23 below the cell's so that its
# poly keeps 0.21 from the hold gates of the row above.
OWN_X = 1.8
SELECT_P_Y = HEIGHT - 0.23 - 2

# follower's diffusion foot. Its top source region meets the li column that takes its output up
# to the select pfet, and the sink's drain passes up its left side to the follower-bias switch.
FOLLOWER_X = 1.31
OUTPUT_X = 5.355

# the photodiode switch's pfet half in the lower row, its well 0.34 from the inverter's nfet
PHOTODIODE_P_X = 6.81

# dark-current comb: two teeth of the pfet half's pd region down into its well, between the
# contacts of the follower's gate bar and the photodiode switch, under the row lines. The left one
# stops clear of the pfet half's gate contact, and the right one climbs into its pd region. The
# well's foot keeps 0.34 from M2's diffusion.
LEFT_TOOTH = 6.95
TOOTH = 0.15
COMB_FOOT = 7.87
COMB_TOP = 11.3

# vdd contacts on M1's drains, well above pd's wire at the band's foot
DRAIN_Y = BAND + 2.5

# right end of the vss shield under sel
SHIELD_END = 10.5

# free area for the photodiode, with no metal or device over it
PHOTODIODE = Rect(10.85, 11.97, 13.35, 14.47)

# vdd on metal2 beside the photodiode, from M1's drains up to the clamp, so that only one vdd
# wire crosses the col and ref tracks
VDD_RISER = 10.72

# ref's via to the reference switch, low in its contact's pad, so that the col tracks are back
# in line before col's vias above
REF_VIA = UPPER_ROW + 0.15

# hold capacitor
CAPM_ORIGIN = (2.0, 1.75)
CAPM_SIZE = 8.5
PLATE_STRAP = (4.9, 6.0)
ISLAND = (12.15, 2.2)


def li(layout, x0, y0, x1, y1):
    return layout.rect("li", x0, y0, x1, y1)


def metal1(layout, x0, y0, x1, y1):
    return layout.rect("met1", x0, y0, x1, y1)


def contact(layout, cx, cy):
    """mcon from li to metal1, with an upright li pad."""
    layout.box("mcon", centred(cx, cy, MCON, MCON))
    layout.box("li", centred(cx, cy, MCON, 0.33))
    return layout.box("met1", centred(cx, cy, 0.29, 0.29))


def bar_contact(layout, cx, cy):
    """mcon from a gate's li bar to metal1; the bar alone encloses the cut."""
    layout.box("mcon", centred(cx, cy, MCON, MCON))
    return layout.box("met1", centred(cx, cy, 0.29, 0.29))


def track(layout, name, y):
    """via1 from metal1 to a column track."""
    via_stack(layout, TRACKS[name][0], y, "met1", "met2")


def line_contact(layout, name, x):
    """mcon from an li bar to a row line, the line enclosing the cut."""
    y = LINES[name]
    layout.box("mcon", centred(x, y, MCON, MCON))
    layout.box("li", centred(x, y, 0.33, MCON))


def via(layout, cx, cy):
    """via1 with pads 0.26 wide and 0.32 tall, the least that encloses it."""
    layout.box("via1", centred(cx, cy, 0.15, 0.15))
    layout.box("met1", centred(cx, cy, 0.26, 0.32))
    layout.box("met2", centred(cx, cy, 0.26, 0.32))


def col_track(layout, x, side, ref_via_y):
    """A col track beside ref, stepped by STEP to side (-1 left, 1 right) beside ref's via.

    A track of minimum width cannot step in one move, so it widens for 0.14 first.
    """
    low, high = ref_via_y - 0.3, ref_via_y + 0.3
    home = (x - 0.07, x + 0.07)
    moved = (home[0] + side * STEP, home[1] + side * STEP)
    wide = (min(home[0], moved[0]), max(home[1], moved[1]))
    layout.port("met2", Rect(home[0], 0, home[1], low - 0.14), "col")
    layout.rect("met2", wide[0], low - 0.14, wide[1], low)
    layout.rect("met2", moved[0], low, moved[1], high)
    layout.rect("met2", wide[0], high, wide[1], high + 0.14)
    layout.rect("met2", home[0], high + 0.14, home[1], HEIGHT)


def column(layout, x, y0, y1):
    """Vertical li strip of minimum width centred on x."""
    return li(layout, x - 0.085, y0, x + 0.085, y1)


def draw():
    layout = Layout("pixel")

    # column tracks
    for name, (x, width) in TRACKS.items():
        if name != "col":
            layout.port("met2", Rect(x - width / 2, 0, x + width / 2, HEIGHT), name)
    col_track(layout, TRACKS["col"][0], -1, REF_VIA)
    col_track(layout, GUARD[0], 1, REF_VIA)

    # row lines
    for name, y in LINES.items():
        layout.port("met1", Rect(0, y - LINE_WIDTH / 2, WIDTH, y + LINE_WIDTH / 2), name)

    band = draw_band(layout)
    band["follower"] = draw_follower(layout, band)
    draw_hold(layout, band)
    draw_switches(layout, band)
    draw_capacitor(layout)
    return layout


def draw_band(layout):
    """M1, M2 and the follower's sink, with the wiring inside the band."""
    sink = transistor(layout, "XMSINK", "nfet_01v8", 0.45, BAND, 20, 1, fingers=4,
                      gate_side="bottom")
    load = transistor(layout, "XM2", "nfet_01v8_lvt", 8.25, BAND, 20, 0.25, fingers=4,
                      gate_side="bottom")
    native = transistor(layout, "XM1", "nfet_03v3_nvt", 11.02, BAND, 10, 0.5, fingers=2,
                        gate_side="bottom")
    layout.box("nsdm", sink.diff.union(native.diff).grow(0.125))

    # sink sources to vss, gate to bias
    supply_y = BAND + 0.9
    for index in (0, 2, 4):
        contact(layout, sink.sd[index].cx, supply_y)
    metal1(layout, sink.sd[0].x0, supply_y - 0.145, sink.sd[4].cx + 0.16, supply_y + 0.145)
    track(layout, "vss", supply_y)
    bar_contact(layout, TRACKS["bias"][0], sink.gate.cy)
    track(layout, "bias", sink.gate.cy)

    # substrate tap on the sink's outer source, within the 15 um latch-up distance of the select
    # switches at the cell's top
    strip = sink.sd[0]
    substrate = tap(layout, "p", strip.cx - 0.21, BAND + 5.4, strip.cx + 0.21, BAND + 5.82)
    li(layout, strip.x0, strip.y1 - 0.01, strip.x1, substrate.y0 + 0.01)

    # own: sink drains
    own_y = BAND + 4.3
    for index in (1, 3):
        contact(layout, sink.sd[index].cx, own_y)
    metal1(layout, sink.sd[1].cx - 0.145, own_y - 0.145, sink.sd[3].cx + 0.145, own_y + 0.145)

    # M1 drains to vdd through the riser, on the far side of the col and ref tracks
    for index in (0, 2):
        contact(layout, native.sd[index].cx, DRAIN_Y)
    metal1(layout, VDD_RISER, DRAIN_Y - 0.07, native.sd[2].cx, DRAIN_Y + 0.07)
    via(layout, VDD_RISER, DRAIN_Y)

    # pd: M2's inner regions
    low_y = BAND + 0.3
    for index in (1, 3):
        contact(layout, load.sd[index].cx, low_y)
    metal1(layout, load.sd[1].cx - 0.145, low_y - 0.145, load.sd[3].cx + 0.145, low_y + 0.145)

    # b: M2's outer regions to its gate and to M1's source
    bar = load.gate
    li(layout, load.sd[0].x0, bar.y0, load.sd[4].x1, bar.y1)
    for index in (0, 2, 4):
        strip = load.sd[index]
        li(layout, strip.x0, bar.y0, strip.x1, strip.y0 + 0.01)
    contact(layout, load.sd[4].cx, low_y)
    contact(layout, native.sd[1].cx, low_y)
    metal1(layout, load.sd[4].cx - 0.145, low_y - 0.145, native.sd[1].cx + 0.145, low_y + 0.145)

    return {"sink": sink, "load": load, "native": native}


def draw_follower(layout, band):
    """The follower across its band, its gate bar on the right joined to pd's li strip from M2."""
    follower = transistor_across(layout, "XMSF", "nfet_01v8_lvt", FOLLOWER_X, FOLLOWER_BAND, 20,
                                 0.35, fingers=4, gate_side="top")
    regions = follower.sd
    # one implant with the sink's, whose edge would end 0.11 below
    gap = Rect(follower.diff.x0, BAND + 5, follower.diff.x1, follower.diff.y0)
    layout.box("nsdm", gap.grow(0.125, 0))

    # sources in the outer regions and the middle one, joined at the left end
    source_x = regions[0].x0 + 0.165
    for index in (0, 2, 4):
        bar_contact(layout, source_x, regions[index].cy)
    metal1(layout, source_x - 0.145, regions[4].cy - 0.145, source_x + 0.145, regions[0].cy + 0.145)

    # drains to vdd at the right end
    drain_x = regions[0].x1 - 0.165
    for index in (1, 3):
        bar_contact(layout, drain_x, regions[index].cy)
    metal1(layout, drain_x - 0.145, regions[3].cy - 0.145, drain_x + 0.145, regions[1].cy + 0.145)
    metal1(layout, drain_x, regions[1].cy - 0.145, TRACKS["vdd"][0], regions[1].cy + 0.145)
    track(layout, "vdd", regions[1].cy)

    # vss shield under sel, from the follower's sources to past pd's li strip. Without it the
    # follower's gate sees sel and not selb, and each select kicks pd by 2.5 mV.
    shield_y0, shield_y1 = regions[1].cy + 0.3, LINES["sel"] - LINE_WIDTH / 2 - 0.14
    metal1(layout, source_x + 0.285, shield_y0, SHIELD_END, shield_y1)
    layout.box("via1", centred(TRACKS["vss"][0], (shield_y0 + shield_y1) / 2, 0.15, 0.15))

    # gate to pd
    bar = follower.gate
    li(layout, bar.x0, bar.cy - 0.085, band["load"].sd[1].x1, bar.cy + 0.085)
    return follower


def draw_hold(layout, band):
    """Hold switch, its inverter and the store's via up to the top plate."""
    y = HOLD_ROW
    row_y = y + 0.21
    holdbn = transistor(layout, "XMHOLDBN", "nfet_01v8", 4.5, y, 0.42, 0.15, gate_side="bottom")
    holdbp = transistor(layout, "XMHOLDBP", "pfet_01v8", 6.67, y, 0.42, 0.15, gate_side="bottom",
                        well=False)
    holdp = transistor(layout, "XMHOLDP", "pfet_01v8_lvt", 8.27, y, 0.42, 0.5, gate_side="top",
                       well=False)
    holdn = transistor(layout, "XMHOLDN", "nfet_01v8", 9.92, y, 0.42, 0.15, gate_side="bottom")
    # the tap sits left of the inverter so that no vdd wire crosses the col and ref tracks
    well_tap = tap(layout, "n", 5.99, y, 6.4, y + 0.42, well=False)
    # the well reaches the cell's foot, where it merges with the upper well of the row below
    layout.rect("nwell", 5.81, 0, 9.52, holdp.poly_bar.y1)

    # hold line to three gates
    for device in (holdbn, holdbp, holdn):
        line_contact(layout, "hold", device.gate.cx)

    # holdb: inverter drains to the pfet half's gate
    bar = holdp.gate
    for strip in (holdbn.sd[0], holdbp.sd[1]):
        li(layout, strip.x0, strip.y1 - 0.01, strip.x1, bar.y1)
    li(layout, holdbn.sd[0].x0, bar.y0, bar.x1, bar.y1)

    # vss: inverter source and a substrate tap
    substrate = tap(layout, "p", 3.6, y, 4.1, y + 0.42)
    contact(layout, substrate.cx, row_y)
    contact(layout, holdbn.sd[1].cx, row_y)
    metal1(layout, substrate.cx - 0.145, row_y - 0.145, TRACKS["vss"][0] + 0.16, row_y + 0.145)
    track(layout, "vss", row_y)

    # vdd: inverter source and the well tap
    contact(layout, holdbp.sd[0].cx, row_y)
    contact(layout, well_tap.cx, row_y)
    metal1(layout, well_tap.cx - 0.145, row_y - 0.145, holdbp.sd[0].cx + 0.145, row_y + 0.145)
    track(layout, "vdd", row_y)

    # vcorr: the facing regions of the two halves
    contact(layout, holdp.sd[1].cx, row_y)
    contact(layout, holdn.sd[0].cx, row_y)
    metal1(layout, holdp.sd[1].cx - 0.145, row_y - 0.145, holdn.sd[0].cx + 0.145, row_y + 0.145)
    track(layout, "vcorr", row_y)

    # store: outer regions, M1's gate and the via stack
    store_y0, store_y1 = y + 0.95, y + 1.24
    x_island, y_island = ISLAND
    for strip in (holdp.sd[0], holdn.sd[1]):
        contact(layout, strip.cx, row_y)
        metal1(layout, strip.cx - 0.145, row_y, strip.cx + 0.145, store_y1)
    metal1(layout, holdp.sd[0].cx - 0.145, store_y0, x_island + 0.16, store_y1)
    gate = band["native"].gate
    bar_contact(layout, gate.cx, gate.cy)
    metal1(layout, gate.cx - 0.145, store_y0, gate.cx + 0.145, gate.cy)
    via_stack(layout, x_island, y_island, "met1", "met4")
    metal1(layout, x_island - 0.16, store_y0, x_island + 0.16, y_island)

    # vss shield between the hold line and the store, tied to the plate's metal3 above
    metal1(layout, holdn.diff.x1 + 0.21, y + 0.15, WIDTH - 0.1, y + 0.45)
    via_stack(layout, WIDTH - 0.3, y + 0.3, "met1", "met3")


def draw_switches(layout, band):
    """Select, follower-bias and calibration switches above the bands, beside the photodiode."""
    y = LOWER_ROW
    upper = UPPER_ROW

    # lower row: nfets
    own = transistor(layout, "XMOWN", "nfet_01v8", OWN_X, y, 1, 0.15, gate_side="bottom")
    seln = transistor(layout, "XMSELN", "nfet_01v8_lvt", own.diff.x1 + 0.27, y, 2, 0.15,
                      gate_side="bottom")
    calbn = transistor(layout, "XMCALBN", "nfet_01v8", 5.57, y, 0.42, 0.15, gate_side="bottom")
    photodiode_switch = transistor(layout, "XMPD", "nfet_01v8_lvt", 8.78, y, 0.42, 0.5,
                                   gate_side="top")
    layout.box("nsdm", own.diff.union(seln.diff).grow(0.125))

    # the photodiode switch's pfet half, its well reaching up into the upper row's
    photodiode_pfet = transistor(layout, "XMPDP", "pfet_01v8", PHOTODIODE_P_X, y, 0.42, 0.5,
                                 gate_side="bottom", well=False)
    well = photodiode_pfet.diff.grow(0.18)
    draw_comb(layout, photodiode_pfet)

    # select pfet beside its nfet, its well 0.34 from the nfet's diffusion. Both are low-threshold,
    # under one lvtn.
    selp = transistor(layout, "XMSELP", "pfet_01v8_lvt", seln.diff.x1 + 0.52, SELECT_P_Y, 2, 0.35,
                      gate_side="bottom", well=False)
    layout.box("lvtn", seln.diff.union(selp.diff).grow(0.18))

    # upper row: pfets and a tap in one well
    calbp = transistor(layout, "XMCALBP", "pfet_01v8", 5.57, upper, 0.42, 0.15, gate_side="top",
                       well=False)
    well_tap = tap(layout, "n", 6.56, upper, 6.97, upper + 0.42, well=False)
    reference = transistor(layout, "XMREF", "pfet_01v8", 7.3, upper, 0.42, 0.5,
                           gate_side="bottom", well=False)
    clamp = transistor(layout, "XMCLAMP", "pfet_01v8", 8.95, upper, 0.42, 1, gate_side="top",
                       well=False)
    layout.box("psdm", reference.diff.union(clamp.diff).grow(0.125))
    # the select pfet's implant would end 0.37 from the inverter's, so the gap is filled
    layout.box("psdm", Rect(selp.diff.x1, calbp.diff.y0, calbp.diff.x0, calbp.diff.y1).grow(0.125))
    # the well reaches the cell's top, where it merges with the hold switch's well of the row above
    layout.rect("nwell", selp.diff.x0 - 0.18, reference.poly_bar.y0, clamp.diff.x1 + 0.18, HEIGHT)
    layout.rect("nwell", selp.diff.x0 - 0.18, selp.diff.y0 - 0.18, selp.diff.x1 + 0.18, HEIGHT)
    layout.rect("nwell", well.x0, well.y0, well.x1, reference.poly_bar.y0)

    # gates on the row lines
    for device, name in ((own, "selb"), (seln, "sel"), (selp, "selb")):
        column(layout, device.gate.cx, LINES[name] - 0.085, device.gate.y1)
        line_contact(layout, name, device.gate.cx)
    line_contact(layout, "cal", calbn.gate.cx)
    line_contact(layout, "cal", photodiode_pfet.gate.cx)

    # own: a sink drain into the switch's left region, up a lane left of the follower
    strip = band["sink"].sd[1]
    lane = FOLLOWER_X - 0.11
    li(layout, lane - 0.17, strip.y1 - 0.17, strip.x1, strip.y1)
    li(layout, lane - 0.17, strip.y1 - 0.17, lane, own.sd[0].y0 + 0.17)
    li(layout, lane - 0.17, own.sd[0].y0, own.sd[0].x1, own.sd[0].y0 + 0.17)

    # follower: the switches' follower regions joined in metal1 over col, and the follower's
    # output up to the pfet in li
    output = band["follower"].sd[0]
    joiner_y = y + 0.79
    for strip in (own.sd[1], seln.sd[0], selp.sd[1]):
        contact(layout, strip.cx, joiner_y)
    metal1(layout, own.sd[1].cx - 0.145, joiner_y - 0.145, selp.sd[1].cx + 0.145,
           joiner_y + 0.145)
    strip = selp.sd[1]
    li(layout, strip.x0, strip.y0, OUTPUT_X + 0.085, strip.y0 + 0.17)
    column(layout, OUTPUT_X, output.y1 - 0.01, strip.y0 + 0.17)

    # col: the facing regions of the select switches, across the cell's top to both tracks
    strip = seln.sd[1]
    li(layout, strip.x0, strip.y1 - 0.17, selp.sd[0].x1, strip.y1)
    col_x, col_y = selp.sd[0].cx, selp.sd[0].y1 - 0.145
    contact(layout, col_x, col_y)
    metal1(layout, col_x - 0.145, COL_BAR - 0.07, GUARD[0] + 0.06, COL_BAR + 0.07)
    metal1(layout, col_x - 0.145, col_y, col_x + 0.145, COL_BAR + 0.07)
    via(layout, TRACKS["col"][0] - 0.06, COL_BAR)
    via(layout, GUARD[0] + 0.06, COL_BAR)

    # calibration inverter: one poly gate through both devices
    layout.rect("poly", calbn.diff.x0 + 0.285, calbn.diff.y1, calbn.diff.x0 + 0.435, upper)
    contact(layout, calbn.sd[0].cx, y + 0.21)
    track(layout, "vss", y + 0.21)
    contact(layout, calbp.sd[1].cx, upper + 0.21)
    li(layout, calbp.sd[1].x0, upper + 0.125, well_tap.cx + 0.085, upper + 0.295)

    # calb: inverter output under the col and ref tracks in li to the reference switch's gate,
    # and on in metal1 to the other two switches
    calb_y = y + 0.735
    stub_x = 9.745
    bar = reference.gate
    li(layout, calbn.sd[1].x0, calbn.sd[1].y1 - 0.01, calbn.sd[1].x1, calb_y + 0.085)
    li(layout, calbp.sd[0].x0, calb_y - 0.085, bar.x1, calb_y + 0.085)
    li(layout, calbp.sd[0].x0, calb_y - 0.085, calbp.sd[0].x1, calbp.sd[0].y0 + 0.01)
    li(layout, bar.x0, calb_y - 0.085, bar.x1, bar.y1)
    bar_contact(layout, bar.cx, bar.cy)
    metal1(layout, bar.cx - 0.145, calb_y - 0.145, stub_x + 0.145, calb_y + 0.145)
    metal1(layout, bar.cx - 0.145, calb_y, bar.cx + 0.145, bar.cy)
    bar_contact(layout, photodiode_switch.gate.cx, photodiode_switch.gate.cy)
    bar_contact(layout, stub_x, clamp.gate.cy)
    metal1(layout, stub_x - 0.145, calb_y, stub_x + 0.145, clamp.gate.cy)

    # ref
    contact(layout, reference.sd[0].cx, upper + 0.21)
    via(layout, TRACKS["ref"][0], REF_VIA)

    # pd: M2's inner region up past the follower's gate to the photodiode switch and the
    # reference switch
    strip = band["load"].sd[1]
    source = photodiode_switch.sd[0]
    drain = reference.sd[1]
    li(layout, strip.x0, strip.y1 - 0.01, strip.x1, source.y0 + 0.01)
    # the strip up to the reference switch keeps li spacing from its gate
    strip_x = drain.x0 + 0.03
    li(layout, photodiode_pfet.sd[1].x0, source.y0, source.x1, source.y0 + 0.17)
    li(layout, strip_x, source.y0, strip_x + 0.17, drain.y1)

    # vdd to the inverter, and from the well tap in li over the reference switch to the clamp
    vdd_y = upper + 0.565
    metal1(layout, calbp.sd[1].cx - 0.145, vdd_y - 0.07, TRACKS["vdd"][0] + 0.16, vdd_y + 0.07)
    metal1(layout, calbp.sd[1].cx - 0.145, upper + 0.21, calbp.sd[1].cx + 0.145, vdd_y)
    track(layout, "vdd", vdd_y)
    # the crossing runs under col's metal1 at the cell's top, away from ref's contact
    crossing_y0 = COL_BAR - 0.085
    landing_x = reference.diff.x1 + 0.23
    li(layout, well_tap.x0, well_tap.y1 - 0.01, well_tap.x1, crossing_y0 + 0.17)
    li(layout, well_tap.x0, crossing_y0, landing_x + 0.165, crossing_y0 + 0.17)
    layout.box("mcon", centred(landing_x, crossing_y0 + 0.085, MCON, MCON))
    contact(layout, clamp.sd[0].cx, upper + 0.21)
    metal1(layout, landing_x - 0.145, crossing_y0 - 0.06, clamp.sd[0].cx + 0.145,
           crossing_y0 + 0.23)
    metal1(layout, clamp.sd[0].cx - 0.145, upper + 0.21, clamp.sd[0].cx + 0.145, crossing_y0)

    # the riser, reached over the clamp's gate contact
    riser_y = HEIGHT - 0.18
    metal1(layout, clamp.sd[0].cx - 0.145, HEIGHT - 0.175, VDD_RISER + 0.13, HEIGHT - 0.035)
    via(layout, VDD_RISER, riser_y)
    layout.rect("met2", VDD_RISER - 0.07, DRAIN_Y, VDD_RISER + 0.07, riser_y)

    # cathode: switch and clamp, with the port at the photodiode's edge
    cathode_y = y + 0.21
    x = clamp.sd[1].cx
    drain = photodiode_switch.sd[1]
    contact(layout, drain.cx, cathode_y)
    contact(layout, x, upper + 0.21)
    metal1(layout, drain.cx - 0.145, cathode_y - 0.145, PHOTODIODE.x0, cathode_y + 0.145)
    # the pfet half's cathode region, under the col and ref tracks
    contact(layout, photodiode_pfet.sd[0].cx, cathode_y)
    metal1(layout, photodiode_pfet.sd[0].cx - 0.145, cathode_y - 0.145, drain.cx, cathode_y + 0.145)
    metal1(layout, x - 0.145, cathode_y, x + 0.145, upper + 0.21)
    layout.port("met1", Rect(PHOTODIODE.x0 - 0.29, cathode_y - 0.145, PHOTODIODE.x0,
                             cathode_y + 0.145), "cathode")


def draw_comb(layout, pfet):
    """The pfet half's pd region run on as a comb of 0.15 um teeth in an arm of its well.

    Their edge in the well at vdd feeds pd about what the load pair's n+ regions on pd and b
    draw at 70 C. The kit's junction leakage is almost all edge, so thin teeth give the most for
    the least capacitance.
    """
    right = pfet.diff.x1 - TOOTH
    layout.rect("diff", LEFT_TOOTH, COMB_FOOT, pfet.diff.x1, COMB_FOOT + TOOTH)
    layout.rect("diff", LEFT_TOOTH, COMB_FOOT, LEFT_TOOTH + TOOTH, COMB_TOP)
    layout.rect("diff", right, COMB_FOOT, pfet.diff.x1, pfet.diff.y0)
    layout.rect("psdm", LEFT_TOOTH - 0.125, COMB_FOOT - 0.125, pfet.diff.x1 + 0.125,
                pfet.diff.y0 - 0.125)
    layout.rect("nwell", LEFT_TOOTH - 0.18, COMB_FOOT - 0.18, pfet.diff.x1 + 0.18, pfet.diff.y0)


def draw_capacitor(layout):
    """CHOLD over the transistors, its bottom plate strapped to both cell edges and to vss."""
    x0, y0 = CAPM_ORIGIN
    bottom, top = mim(layout, x0, y0, CAPM_SIZE, CAPM_SIZE)
    strap_x0, strap_x1 = PLATE_STRAP
    layout.rect("met3", strap_x0, 0, strap_x1, bottom.y0)
    layout.rect("met3", strap_x0, bottom.y1, strap_x1, HEIGHT)
    via_stack(layout, TRACKS["vss"][0], bottom.y0 - 0.3, "met2", "met3")

    # plate over the hold switch's corner, carrying the shield's vss. It stops at least 0.25 um
    # short of the cell's foot and 1.34 um from the capm of the row below.
    capm_top = y0 + CAPM_SIZE
    foot = max(capm_top + 1.34 - HEIGHT, 0.25)
    layout.rect("met3", bottom.x1 - 0.64, foot, WIDTH, ISLAND[1] - 0.55)

    # top plate to the store's via
    x_island, y_island = ISLAND
    layout.wire("met4", [(x_island, y_island), (top.x1 - 0.25, y_island)], 0.5)
