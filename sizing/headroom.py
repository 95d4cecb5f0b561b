#!/usr/bin/env python3
"""Write doc/headroom.md, the pixel column's headroom from the gm/ID tables."""

import dataclasses
import functools
import math
import re

from devices import (CORNERS, ROOT, block, body_bias, gmid, kit, matched, mim_capacitance, netlist,
                     point, saturation_voltage, solve, supply, sweep_current, table,
                     thermal_voltage, vgs)
from ref_mirror import SINK, SOURCE, compliance

# the supply share that vref_gen replaced, kept for the comparison on the page
VREF_SHARE = 0.25
# the follower's width before it grew, for the trade on the page
NARROW_FOLLOWER = (10, 2)
# least margin at each end of the window
WINDOW_MARGIN = 0.005

FOLLOWER_CURRENT = 5e-6
BUFFER_INPUT_CURRENT = 10e-6
OTA_INPUT_CURRENT = 2e-9

# bias and compliance figures
BUFFER_SOURCE_VSD = 0.1
BUFFER_INPUT_VSD = 0.9
SINK_VDS = 0.1
SELECT_VDS = 0.1
SATURATION_UT = 4

REFERENCE_CURRENT = 1e-9
DARK_CURRENT = 10e-12
BRIGHT_CURRENT = 1e-6
STACK_CURRENTS = (DARK_CURRENT, REFERENCE_CURRENT, BRIGHT_CURRENT)
ROWS = 16

MARGIN_NOTE = 0.05

PIXEL = block("pixel")
M1 = PIXEL.mosfet("XM1")
M2 = PIXEL.mosfet("XM2")
FOLLOWER = PIXEL.mosfet("XMSF")
SELECT_N = PIXEL.mosfet("XMSELN")
SELECT_P = PIXEL.mosfet("XMSELP")
REFERENCE = PIXEL.mosfet("XMREF")
PHOTO_SWITCH = PIXEL.mosfet("XMPD")
CLAMP = PIXEL.mosfet("XMCLAMP")
STORE = PIXEL.instance("XCHOLD")
PHOTODIODE = netlist.Subcircuit(ROOT / "benches" / "include" / "photodiode.sp",
                                "photodiode").instance("XJ")
OTA = block("cal_ota")
OTA_INPUT = matched(OTA.mosfet("XMINM"), OTA.mosfet("XMINP"))
OTA_LOAD = matched(OTA.mosfet("XMLO"), OTA.mosfet("XMLD"))
OTA_CASCODE = matched(OTA.mosfet("XMLOC"), OTA.mosfet("XMLDC"))
OTA_DEVICES = ("XMINP", "XMINM", "XMLDC", "XMLD", "XMLO", "XMLOC")
BUFFER_INPUT = block("fvf_buffer").mosfet("XMIN")
VREF_GEN = ROOT / "spice" / "vref_gen.sp"
CROSSINGS = tuple(kit.CROSSINGS)

# the stack that the figures assume
for device, nodes in ((M1, ("vdd", "store", "b")), (M2, ("b", "b", "pd")),
                      (FOLLOWER, ("vdd", "pd", "follower")),
                      (REFERENCE, ("pd", "calb", "ref")),
                      (PHOTO_SWITCH, ("cathode", "calb", "pd")),
                      (CLAMP, ("cathode", "calb", "vdd"))):
    if (device.drain, device.gate, device.source) != nodes:
        raise netlist.NetlistError(
            f"{PIXEL.path}: {device.name} is not wired drain, gate, source to {', '.join(nodes)}")

# the pair and its cascoded mirror load, as the OTA's figures assume
for name, nodes in (("XMINP", ("mirror", "vref", "tail4")), ("XMINM", ("vcorr", "inm", "tail4")),
                    ("XMLDC", ("mirror", "mirror", "mirror_low")),
                    ("XMLD", ("mirror_low", "mirror_low", "vss")),
                    ("XMLO", ("output_low", "mirror_low", "vss")),
                    ("XMLOC", ("vcorr", "mirror", "output_low"))):
    device = OTA.mosfet(name)
    if (device.drain, device.gate, device.source) != nodes:
        raise netlist.NetlistError(
            f"{OTA.path}: {name} is not wired drain, gate, source to {', '.join(nodes)}")


@functools.lru_cache(maxsize=None)
def vref(corner):
    """vref_gen's output from an ngspice operating point at the corner, unloaded."""
    rescap = kit.folder() / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice"
    lines = [f"vref_gen at {corner}", *kit.model_lines(corner, extra=("resistors", "capacitors")),
             f".include {rescap}", f".include {VREF_GEN}",
             f"vsupply vdd 0 {supply(corner)}", "xvref vdd 0 vref vref_gen",
             ".control", "op", "print v(vref)", ".endc", ".end", ""]
    log = kit.run(ROOT / "build" / "sizing" / "headroom" / corner / "vref_gen.sp", "\n".join(lines))
    values = _printed(log)
    if "v(vref)" not in values:
        raise RuntimeError(f"sizing: ngspice printed no vref at {corner}")
    return values["v(vref)"]


def wire_load(net):
    """The estimated wire capacitance on a net of the pixel column (F)."""
    scale = {"f": 1e-15, "p": 1e-12}
    for number, text in netlist.subcircuits(ROOT / "spice" / "pixel_column.sp")["pixel_column"]:
        words = text.split()
        if words[0][0] in "cC" and words[1].lower() == net:
            match = re.fullmatch(r"([0-9.]+)([fp])", words[3].lower())
            if not match:
                raise netlist.NetlistError(f"pixel_column.sp:{number}: {words[3]} is not in f or p")
            return float(match.group(1)) * scale[match.group(2)]
    raise netlist.NetlistError(f"pixel_column.sp: no wire load on {net}")


class Column:
    """Pixel, follower and select at one corner, from single-device tables."""

    def __init__(self, corner, reference_level=None, follower=FOLLOWER):
        self.corner = corner
        self.follower = follower
        self.vdd = supply(corner)
        self.vref = vref(corner) if reference_level is None else reference_level
        self.thermal_voltage = thermal_voltage(corner)
        self._calibrated = None

    def nodes(self, **known):
        return {"vdd": self.vdd, "vss": 0.0, **known}

    def weak_vgs(self, device, current, vds, vsb):
        """Vgs at a drain voltage that may sit under the tables' lowest VDS.

        Under it the device is read at the lowest VDS for the current that
        the weak-inversion drain factor 1 - exp(-Vds/UT) asks of it there.
        """
        lowest = table(device, self.corner).vds[0]
        if vds <= 0:
            raise RuntimeError(f"sizing: {device.name} has no drain voltage left")
        if vds < lowest:
            thermal = self.thermal_voltage
            current *= (1 - math.exp(-lowest / thermal)) / (1 - math.exp(-vds / thermal))
            vds = lowest
        return vgs(device, self.corner, current, vds, vsb)

    def vgs_m1(self, current, b):
        return self.weak_vgs(M1, current, self.vdd - b, body_bias(M1, b, self.nodes(b=b)))

    def vgs_m2(self, current, pd):
        # diode-connected, so Vds is Vgs
        bias = body_bias(M2, pd, self.nodes(pd=pd))
        return solve(lambda vds: self.weak_vgs(M2, current, vds, bias), 0.3, low=1e-3)

    def follower_vgs(self, source):
        # A bright column at the fast corner leaves more than the tables' 1.8 V across
        # the follower, which is then read at 1.8 V.
        highest = table(self.follower, self.corner).vds[-1]
        return vgs(self.follower, self.corner, FOLLOWER_CURRENT,
                   vds=min(self.vdd - source, highest),
                   vsb=body_bias(self.follower, source, self.nodes()))

    def follower_source(self, pd):
        return solve(lambda source: pd - self.follower_vgs(source), pd - 0.6, low=0.0)

    def select_current(self, low, high):
        """Current of the select gate at SELECT_VDS across it (the lowest table VDS)."""
        nodes = self.nodes()
        return (sweep_current(SELECT_N, self.corner, self.vdd - low, SELECT_VDS,
                              body_bias(SELECT_N, low, nodes))
                + sweep_current(SELECT_P, self.corner, high, SELECT_VDS,
                                body_bias(SELECT_P, high, nodes)))

    def select_drop(self, source):
        # Triode current at 0.1 V scaled linearly overstates the drop a little.
        return solve(lambda drop: FOLLOWER_CURRENT * SELECT_VDS / self.select_current(
            source - drop, source), 0.01)

    def column(self, pd):
        source = self.follower_source(pd)
        return source - self.select_drop(source)

    def calibrate(self):
        """pd, b and the correction with the column held at vref at 1 nA."""
        if self._calibrated is None:
            source = solve(lambda source: self.vref + self.select_drop(source), self.vref)
            pd = source + self.follower_vgs(source)
            b = pd + self.vgs_m2(REFERENCE_CURRENT, pd)
            self._calibrated = (pd, b, b + self.vgs_m1(REFERENCE_CURRENT, b))
        return self._calibrated

    def store_share(self, current, b):
        """Share of a move of b that reaches a floating store through M1's gate."""
        device = point(M1, self.corner, current, max(self.vdd - b, 0.1),
                       body_bias(M1, b, self.nodes(b=b)))
        return device.cgs * M1.width / (device.cgg * M1.width + mim_capacitance(STORE))

    def read(self, current, correction, b_calibrated=None, share=0.0):
        """b, pd and column at a photocurrent, with share of b coupled into the store."""
        def b_update(b):
            store = correction
            if b_calibrated is not None:
                store += share * (b - b_calibrated)
            return store - self.vgs_m1(current, b)

        b = solve(b_update, correction + 0.4, high=self.vdd - 1e-4)
        pd = solve(lambda pd: b - self.vgs_m2(current, pd), b - 0.3)
        return b, pd, self.column(pd)


@functools.lru_cache(maxsize=None)
def column_at(corner, reference_level=None, follower=FOLLOWER):
    return Column(corner, reference_level, follower)


def diode_vgs(device, corner, current, vsb=0.0):
    return solve(lambda vds: vgs(device, corner, current, vds, vsb), 0.5, low=0.1)


def ota_mirror(corner, side_current=OTA_INPUT_CURRENT):
    """Lower diode and mirror node of the OTA's load, in volts above vss.

    The upper diode's source sits on the lower diode, so it carries that
    much body bias. With both inputs at vref the output balances both
    sides at the mirror node's level.
    """
    low = diode_vgs(OTA_LOAD, corner, side_current)
    upper = diode_vgs(OTA_CASCODE, corner, side_current,
                      body_bias(OTA_CASCODE, low, {"vss": 0.0}))
    return low, low + upper


def ota_tail(corner, side_current=OTA_INPUT_CURRENT, reference_level=None):
    """Tail voltage with both inputs at vref, and the highest that the tail's source allows.

    The input pair's wells sit at vdd, so the tail rises by the body effect.
    """
    vdd = supply(corner)
    level = vref(corner) if reference_level is None else reference_level
    mirror = ota_mirror(corner, side_current)[1]

    def update(tail):
        bias = body_bias(OTA_INPUT, tail, {"vdd": vdd})
        return level + vgs(OTA_INPUT, corner, side_current, vds=max(tail - mirror, 0.1),
                           vsb=bias)

    return solve(update, level + 0.8, high=vdd), vdd - compliance(corner, SOURCE)


def ota_output_low(corner, output, side_current=OTA_INPUT_CURRENT):
    """Source of the output-side cascode with the output at a level, and the cascode there."""
    mirror = ota_mirror(corner, side_current)[1]
    nodes = {"vss": 0.0}

    def update(low):
        return mirror - vgs(OTA_CASCODE, corner, side_current, vds=max(output - low, 0.1),
                            vsb=body_bias(OTA_CASCODE, low, nodes))

    low = solve(update, mirror / 2, low=0.0, high=mirror)
    cascode = point(OTA_CASCODE, corner, side_current, vds=max(output - low, 0.1),
                    vsb=body_bias(OTA_CASCODE, low, nodes))
    return low, cascode


def ota_range(corner, correction, reference_level=None):
    """Floor and ceiling of the OTA output with both inputs at vref.

    The ceiling keeps the output side of the pair saturated. The floor keeps
    the output-side cascode saturated over the lower device, so it is the
    cascode's source plus its saturation voltage.
    """
    vdd = supply(corner)
    thermal = thermal_voltage(corner)
    tail = min(ota_tail(corner, reference_level=reference_level))
    output = point(OTA_INPUT, corner, OTA_INPUT_CURRENT, vds=max(tail - correction, 0.1),
                   vsb=body_bias(OTA_INPUT, tail, {"vdd": vdd}))
    low, cascode = ota_output_low(corner, correction)
    return low + saturation_voltage(cascode, thermal), tail - saturation_voltage(output, thermal)


def buffer_ceiling(corner):
    """Highest column that leaves the FVF's source into out BUFFER_SOURCE_VSD."""
    vdd = supply(corner)
    vsg = vgs(BUFFER_INPUT, corner, BUFFER_INPUT_CURRENT, vds=BUFFER_INPUT_VSD,
              vsb=body_bias(BUFFER_INPUT, vdd - BUFFER_SOURCE_VSD, {"vdd": vdd}))
    return vdd - BUFFER_SOURCE_VSD - vsg


def reference_drop(corner, pd):
    """Vsd of the on reference switch at 1 nA, its gate at vss and its well at vdd.

    It is the current over the channel conductance gm + gmbs + gds, which
    holds while the drop stays well under UT.
    """
    vdd = supply(corner)
    switch = table(REFERENCE, corner)
    lowest = switch.vds[0]
    density = switch.density(pd, REFERENCE.length, lowest, vdd - pd)
    here = switch.point(density, REFERENCE.length, lowest, vdd - pd)
    conductance = REFERENCE.width * density * (here.gm_id + here.gmbs_id + here.gds_id)
    return REFERENCE_CURRENT / conductance


# Junctions: a short ngspice operating point per corner

def _instance_line(instance, name, nets):
    nodes = " ".join(nets[node] for node in instance.nodes)
    parameters = " ".join(f"{key}={value}" for key, value in instance.parameters.items())
    return f"{name} {nodes} {instance.model} {parameters}"


def _printed(log):
    """Every "name = number" line of an ngspice log, by lowercase name."""
    values = {}
    for text in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def _mosfet_vector(name, instance, quantity):
    return f"@m.{name}.m{instance.model}[{quantity}]"


@functools.lru_cache(maxsize=None)
def junctions(corner):
    """Junction currents and capacitances of the devices on pd and b, from ngspice.

    Every net is held at its level from the stack, in two copies of the
    devices: read mode at 10 pA (calb at vdd, the cathode at pd through the
    on switch, the reference line pulled to vss by its sink) and calibration
    at 1 nA (calb at vss, the cathode clamped to vdd, the line at pd less the
    switch's drop). Channel leaks come from the same run.
    """
    column = column_at(corner)
    vdd = column.vdd
    pd_calibrated, b_calibrated, correction = column.calibrate()
    b_dark, pd_dark, _ = column.read(DARK_CURRENT, correction)
    line = pd_calibrated - reference_drop(corner, pd_calibrated)
    levels = {
        "read": {"vdd": vdd, "pd": pd_dark, "b": b_dark, "store": correction,
                 "cathode": pd_dark, "calb": vdd, "ref": 0.0},
        "calibration": {"vdd": vdd, "pd": pd_calibrated, "b": b_calibrated,
                        "store": correction, "cathode": vdd, "calb": 0.0, "ref": line},
    }
    devices = [PIXEL.instance(device.name) for device in (M1, M2, REFERENCE, PHOTO_SWITCH, CLAMP)]

    lines = [f"Junctions of the pixel at {corner}", *kit.model_lines(corner, extra=("diodes",)), ""]
    vectors = []
    for state, level in levels.items():
        nets = {"vss": "0"}
        for net, volts in level.items():
            nets[net] = f"{state}_{net}"
            lines.append(f"v{state}_{net} {state}_{net} 0 {volts:.6f}")
        for instance in devices:
            name = f"x{state}_{instance.name[1:].lower()}"
            lines.append(_instance_line(instance, name, nets))
            vectors += [_mosfet_vector(name, instance, quantity)
                        for quantity in ("ibd", "ibs", "id", "capbd", "capbs")]
        if state == "read":
            # the photodiode's cathode on its own source, so that its current is read alone
            lines.append(f"vread_photodiode read_photodiode 0 {level['cathode']:.6f}")
            lines.append(_instance_line(PHOTODIODE, "xread_photodiode",
                                        {"vss": "0", "cathode": "read_photodiode"}))
            vectors.append("i(vread_photodiode)")
    # the load pair, follower and select gate with the store at the correction, one copy per
    # photocurrent, to check the stack against
    for current in STACK_CURRENTS:
        tag = f"stack{-round(math.log10(current))}"
        nets = {"vdd": "read_vdd", "vss": "0", "store": "read_store", "sel": "read_vdd",
                "selb": "0", **{net: f"{tag}_{net}" for net in ("b", "pd", "follower", "col")}}
        for device in (M1, M2, FOLLOWER, SELECT_N, SELECT_P):
            lines.append(_instance_line(PIXEL.instance(device.name),
                                        f"x{tag}_{device.name[1:].lower()}", nets))
        lines.append(f"i{tag}_pd {tag}_pd 0 {current:g}")
        lines.append(f"i{tag}_col {tag}_col 0 {FOLLOWER_CURRENT:g}")
        vectors += [f"v({tag}_b)", f"v({tag}_pd)", f"v({tag}_col)"]
    lines += [".control", "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += [".endc", ".end", ""]
    log = kit.run(ROOT / "build" / "sizing" / "headroom" / corner / "junctions.sp",
                  "\n".join(lines))

    values = _printed(log)
    missing = [vector for vector in vectors if vector.lower() not in values]
    if missing:
        raise RuntimeError(f"sizing: ngspice printed no {missing[0]} at {corner}")

    def value(state, device, quantity):
        instance = PIXEL.instance(device.name)
        name = f"x{state}_{instance.name[1:].lower()}"
        return values[_mosfet_vector(name, instance, quantity).lower()]

    def draw(state, device, terminal):
        """Junction current out of the net on a terminal, negative where a pfet's well feeds it."""
        current = value(state, device, "ibd" if terminal == "drain" else "ibs")
        return -current if device.kind == "n" else current

    # the photodiode source's current flows out of the cathode
    photodiode = -values["i(vread_photodiode)"]
    leaks = {
        "photodiode": photodiode,
        "m2_source": draw("read", M2, "source"),
        "switch_junctions": draw("read", PHOTO_SWITCH, "drain")
        + draw("read", PHOTO_SWITCH, "source"),
        "reference_junction": draw("read", REFERENCE, "drain"),
        "reference_channel": abs(value("read", REFERENCE, "id")),
        "clamp": draw("read", CLAMP, "drain") - abs(value("read", CLAMP, "id")),
    }
    leaks["total"] = sum(leaks.values())

    # largest difference between the stack and the operating point, over b, pd and column
    difference = 0.0
    for current in STACK_CURRENTS:
        tag = f"stack{-round(math.log10(current))}"
        stacked = column.read(current, correction)
        simulated = [values[f"v({tag}_{net})"] for net in ("b", "pd", "col")]
        difference = max(difference, *(abs(stack - spice)
                                       for stack, spice in zip(stacked, simulated)))

    # junction capacitances on b, pd and the reference line
    calibration = {
        "b": value("calibration", M1, "capbs") + value("calibration", M2, "capbd"),
        "pd": value("calibration", M2, "capbs") + value("calibration", REFERENCE, "capbd")
        + value("calibration", PHOTO_SWITCH, "capbs"),
        # the line side of every row's reference switch
        "line": ROWS * value("calibration", REFERENCE, "capbs"),
        # the off photodiode switch from the clamped cathode into pd
        "switch_leak": abs(value("calibration", PHOTO_SWITCH, "id")),
    }
    return leaks, calibration, difference


@functools.lru_cache(maxsize=None)
def ota_operating_point(corner):
    """The OTA's pair and load from ngspice, inputs at vref and the output held at the correction.

    An ideal source feeds the tail. The current into the held output over
    the output-side input's gm is the input error that the loop needs to
    hold the correction, positive where the column settles above vref.
    """
    column = column_at(corner)
    _, _, correction = column.calibrate()
    levels = {"vdd": column.vdd, "vref": column.vref, "inm": column.vref, "vcorr": correction}
    nets = {"vss": "0", **{net: f"ota_{net}" for net in
                           ("vdd", "vref", "inm", "vcorr", "tail4", "mirror", "mirror_low",
                            "output_low")}}
    lines = [f"Calibration OTA at {corner}", *kit.model_lines(corner), ""]
    lines += [f"v{net} {nets[net]} 0 {volts:.6f}" for net, volts in levels.items()]
    lines.append(f"itail {nets['vdd']} {nets['tail4']} {2 * OTA_INPUT_CURRENT:g}")
    for name in OTA_DEVICES:
        lines.append(_instance_line(OTA.instance(name), f"xota_{name[1:].lower()}", nets))
    gm_vector = _mosfet_vector("xota_minm", OTA.instance("XMINM"), "gm")
    vectors = [f"v({nets[net]})" for net in ("tail4", "mirror", "mirror_low", "output_low")]
    vectors += ["i(vvcorr)", gm_vector]
    lines += [".control", "op", *[f"print {vector}" for vector in vectors], ".endc", ".end", ""]
    log = kit.run(ROOT / "build" / "sizing" / "headroom" / corner / "ota.sp", "\n".join(lines))

    values = _printed(log)
    missing = [vector for vector in vectors if vector.lower() not in values]
    if missing:
        raise RuntimeError(f"sizing: ngspice printed no {missing[0]} for the OTA at {corner}")
    result = {net: values[f"v({nets[net]})"] for net in ("tail4", "mirror", "mirror_low",
                                                         "output_low")}
    result["error"] = values["i(vvcorr)"] / values[gm_vector.lower()]
    return result


# Poles at the reference current

def poles(corner):
    """Resistance, capacitance and pole of node b and of pd at 1 nA in calibration."""
    column = column_at(corner)
    pd, b, _ = column.calibrate()
    nodes = column.nodes(pd=pd, b=b)
    _, calibration, _ = junctions(corner)
    thermal = column.thermal_voltage

    first = point(M1, corner, REFERENCE_CURRENT, column.vdd - b, body_bias(M1, b, nodes))
    second = point(M2, corner, REFERENCE_CURRENT, max(b - pd, 0.1), body_bias(M2, pd, nodes))
    gm1, gmbs1 = first.gm * M1.width, first.gmbs_id * REFERENCE_CURRENT
    gm2, gmbs2 = second.gm * M2.width, second.gmbs_id * REFERENCE_CURRENT

    # b: M1's source against M2's gate, M1's gate-source and the junctions
    b_capacitance = {
        "gates": (second.cgs + second.cgb) * M2.width + first.cgs * M1.width,
        "junctions": calibration["b"],
    }

    # pd: M2's diode over M1's source, against M2's gate-source, the
    # follower's gate, the reference line and the junctions
    source = column.follower_source(pd)
    follower = point(FOLLOWER, corner, FOLLOWER_CURRENT, min(column.vdd - source, 1.8),
                     body_bias(FOLLOWER, source, column.nodes()))
    follower_gain = follower.gm_id / (follower.gm_id + follower.gmbs_id + follower.gds_id)
    pd_capacitance = {
        "gates": (second.cgs * M2.width
                  + (follower.cgd + follower.cgb + follower.cgs * (1 - follower_gain))
                  * FOLLOWER.width),
        "line": wire_load("ref") + calibration["line"],
        "junctions": calibration["pd"],
    }

    def pole(resistance, parts):
        return {"resistance": resistance, **parts,
                "pole": 1 / (2 * math.pi * resistance * sum(parts.values()))}

    return {
        "b": pole(thermal / REFERENCE_CURRENT, b_capacitance),
        "b_source": pole(1 / (gm1 + gmbs1), b_capacitance),
        "pd": pole((1 + gm2 / (gm1 + gmbs1)) / (gm2 + gmbs2), pd_capacitance),
    }


def corner_rows(corner):
    column = column_at(corner)
    vdd = column.vdd
    pd_calibrated, b_calibrated, correction = column.calibrate()
    b_dark, pd_dark, column_dark = column.read(DARK_CURRENT, correction)
    b_bright, pd_bright, column_bright = column.read(BRIGHT_CURRENT, correction)
    ota_floor, ota_ceiling = ota_range(corner, correction)
    mirror = ota_mirror(corner)[1]
    tail, tail_limit = ota_tail(corner)
    ota_run = ota_operating_point(corner)
    ota_difference = max(abs(ota_run["tail4"] - tail), abs(ota_run["mirror"] - mirror),
                         abs(ota_run["output_low"] - ota_output_low(corner, correction)[0]))
    ceiling = buffer_ceiling(corner)
    leaks, _, difference = junctions(corner)

    shares = [column.store_share(DARK_CURRENT, b_dark),
              column.store_share(BRIGHT_CURRENT, b_bright)]
    share = sum(shares) / 2
    coupled_dark = column.read(DARK_CURRENT, correction, b_calibrated, share)[2]
    coupled_bright = column.read(BRIGHT_CURRENT, correction, b_calibrated, share)[2]

    return {
        "vref": column.vref,
        "correction": correction,
        "ota": (ota_floor, ota_ceiling),
        "correction_margin": min(correction - ota_floor, ota_ceiling - correction),
        "mirror": mirror,
        "mirror_margin": min(mirror - ota_floor, ota_ceiling - mirror),
        "ota_error": ota_run["error"],
        "ota_difference": ota_difference,
        "tail": (tail, tail_limit),
        "drain": vdd - b_dark,
        "drain_limit": SATURATION_UT * column.thermal_voltage,
        "pd_calibrated": pd_calibrated,
        "pd": (pd_dark, pd_bright),
        "column": (column_dark, column_bright),
        "ceiling": ceiling,
        "sink_compliance": compliance(corner, SINK),
        "line": pd_calibrated - reference_drop(corner, pd_calibrated),
        "coupling": (share, coupled_dark - column_dark, coupled_bright - column_bright),
        "poles": poles(corner),
        "leaks": leaks,
        "difference": difference,
    }


# The window for vref

def window_conditions(corner, follower=FOLLOWER):
    """Margin of each window condition at a vref, positive where it holds.

    Each is (name, side, margin function of vref). A lower condition holds above
    its bound, an upper one below it.
    """
    def stacked(level):
        column = column_at(corner, level, follower)
        return column, column.calibrate()[2]

    def bright(level):
        column, correction = stacked(level)
        return column.read(BRIGHT_CURRENT, correction)[2] - SINK_VDS

    def drain(level):
        column, correction = stacked(level)
        b_dark = column.read(DARK_CURRENT, correction)[0]
        return column.vdd - b_dark - SATURATION_UT * column.thermal_voltage

    def buffer(level):
        column, correction = stacked(level)
        return buffer_ceiling(corner) - column.read(DARK_CURRENT, correction)[2]

    def correction_floor(level):
        _, correction = stacked(level)
        return correction - ota_range(corner, correction, level)[0]

    def correction_ceiling(level):
        _, correction = stacked(level)
        return ota_range(corner, correction, level)[1] - correction

    def tail(level):
        level_tail, limit = ota_tail(corner, reference_level=level)
        return limit - level_tail

    return (("bright", "lower", bright), ("correction_floor", "lower", correction_floor),
            ("drain", "upper", drain), ("buffer", "upper", buffer),
            ("correction_ceiling", "upper", correction_ceiling), ("tail", "upper", tail))


WINDOW_SEARCH = (0.15, 1.0)


def bound(side, margin, start):
    """The vref at which a condition's margin crosses zero, or None inside the search range.

    The search runs from start, vref_gen's level, away from the condition's
    side while it holds there, and towards it otherwise. A stack that cannot
    be solved at a level counts as a broken condition there: the bright
    column runs out of range at a low vref, M1's drain at a high one.
    """
    def holds(level):
        try:
            return margin(level) >= 0
        except (RuntimeError, gmid.GmidError):
            return False

    low, high = WINDOW_SEARCH
    far = low if side == "lower" else high
    near = high if side == "lower" else low
    if holds(start):
        good, bad = start, far
        if holds(bad):
            return None
    else:
        good, bad = near, start
        if not holds(good):
            raise RuntimeError(f"sizing: a {side} window condition fails over the whole search")
    for _ in range(24):
        middle = (good + bad) / 2
        if holds(middle):
            good = middle
        else:
            bad = middle
    return good


@functools.lru_cache(maxsize=None)
def window(corner, follower=FOLLOWER):
    """Bounds of every condition, the binding ends, and vref_gen's margin to each end."""
    level = vref(corner)
    bounds = {name: (side, bound(side, margin, level))
              for name, side, margin in window_conditions(corner, follower)}
    lows = [(value, name) for name, (side, value) in bounds.items()
            if side == "lower" and value is not None]
    highs = [(value, name) for name, (side, value) in bounds.items()
             if side == "upper" and value is not None]
    low, high = max(lows), min(highs)
    return {"bounds": bounds, "low": low, "high": high, "vref": level,
            "low_margin": level - low[0], "high_margin": high[0] - level}


def fixed_reference(corner):
    """Column at 1 uA with vref held at FIXED_VREF."""
    column = column_at(corner, FIXED_VREF)
    _, _, correction = column.calibrate()
    return column.read(BRIGHT_CURRENT, correction)[2]


def volts(value):
    return f"{value:.2f} V"


def millivolts(value):
    return f"{value * 1e3:.0f} mV"


def span(pair):
    return f"{pair[0]:.2f} to {pair[1]:.2f} V"


def picoamps(value):
    return f"{value * 1e12:.2g}" if abs(value) >= 1e-15 else "under 0.001"


def corner_list(names):
    if len(names) == 1:
        return f"the {names[0]} corner"
    return "the " + ", ".join(names[:-1]) + f" and {names[-1]} corners"


def write(results):
    def cells(function):
        return " | ".join(function(results[corner]) for corner in CORNERS)

    def joined(function):
        return " / ".join(function(results[corner]) for corner in CORNERS)

    rows = [
        ("vref, a quarter of vdd", cells(lambda r: f"{r['vref']:.3f} V"), "set by the bench"),
        ("correction at 1 nA", cells(lambda r: volts(r["correction"])),
         "inside the OTA output range"),
        ("OTA output range", cells(lambda r: span(r["ota"])),
         "each end keeps its device saturated"),
        ("OTA mirror node, where both sides balance", cells(lambda r: volts(r["mirror"])),
         "inside the OTA output range, which keeps the diode side saturated"),
        ("correction less the balance point",
         cells(lambda r: f"{(r['correction'] - r['mirror']) * 1e3:+.0f} mV"),
         "reported, the OTA's gain divides it into the loop's error"),
        ("loop error at the column, OTA operating point",
         cells(lambda r: f"{r['ota_error'] * 1e3:+.2f} mV"), "reported, calloop measures the loop"),
        ("OTA tail", cells(lambda r: volts(r["tail"][0])),
         "at most vdd less the tail source's compliance ("
         + joined(lambda r: f"{r['tail'][1]:.2f}") + " V)"),
        ("vdd less b at 10 pA", cells(lambda r: millivolts(r["drain"])),
         f"at least {SATURATION_UT} UT (" + joined(lambda r: f"{r['drain_limit'] * 1e3:.0f}")
         + " mV), so M1 stays saturated"),
        ("pd, 10 pA to 1 uA", cells(lambda r: span(r["pd"])), ""),
        ("column, 10 pA to 1 uA", cells(lambda r: span(r["column"])),
         f"at most the FVF ceiling at 10 pA, at least {SINK_VDS:g} V for the column sink "
         "at 1 uA"),
        ("FVF ceiling", cells(lambda r: volts(r["ceiling"])),
         f"vdd less {BUFFER_SOURCE_VSD:g} V for the source into out and Vsg of MIN at "
         f"{BUFFER_INPUT_CURRENT * 1e6:g} uA"),
        ("reference line at 1 nA", cells(lambda r: volts(r["line"])),
         "at least the reference sink's compliance ("
         + joined(lambda r: f"{r['sink_compliance']:.2f}") + " V)"),
        ("floating store following b", cells(
            lambda r: f"{r['coupling'][0] * 100:.1f}%, {r['coupling'][1] * 1e3:+.0f} / "
                      f"{r['coupling'][2] * 1e3:+.0f} mV"),
         "column at 10 pA stays under the FVF ceiling"),
    ]

    # margin of each checked row, with a sentence for a miss and for a margin under MARGIN_NOTE
    checks = {
        "correction": (lambda r: r["correction_margin"],
                       "The correction leaves the OTA's output range by {amount} at {corners}.",
                       "The correction keeps only {amount} inside the OTA's output range at "
                       "{corners}."),
        "mirror": (lambda r: r["mirror_margin"],
                   "The mirror node leaves the OTA's output range by {amount} at {corners}.",
                   "The mirror node keeps only {amount} inside the OTA's output range at "
                   "{corners}."),
        "tail": (lambda r: r["tail"][1] - r["tail"][0],
                 "The OTA tail rises {amount} above its source's compliance at {corners}.",
                 "The OTA tail keeps only {amount} below its source's compliance at {corners}."),
        "drain": (lambda r: r["drain"] - r["drain_limit"],
                  "M1 has {amount} less than 4 UT of drain voltage at 10 pA at {corners}.",
                  "M1 keeps only {amount} beyond 4 UT of drain voltage at 10 pA at {corners}."),
        "dark": (lambda r: r["ceiling"] - r["column"][0],
                 "The column at 10 pA rises {amount} above the FVF ceiling at {corners}.",
                 "The column at 10 pA keeps only {amount} below the FVF ceiling at {corners}."),
        "bright": (lambda r: r["column"][1] - SINK_VDS,
                   "The column at 1 uA falls {amount} below the column sink's 0.1 V at "
                   "{corners}.",
                   "The column at 1 uA keeps only {amount} above the column sink's 0.1 V at "
                   "{corners}."),
        "coupling": (lambda r: r["ceiling"] - r["column"][0] - r["coupling"][1],
                     "With the store following b, the column at 10 pA rises {amount} above the "
                     "FVF ceiling at {corners}.",
                     "With the store following b, the column at 10 pA keeps only {amount} "
                     "below the FVF ceiling at {corners}."),
    }
    sentences = []
    for margin, missed_text, tight_text in checks.values():
        margins = {corner: margin(results[corner]) for corner in CORNERS}
        missed = [corner for corner in CORNERS if margins[corner] < 0]
        tight = [corner for corner in CORNERS if 0 <= margins[corner] < MARGIN_NOTE]
        if missed:
            amount = millivolts(-min(margins[corner] for corner in missed))
            sentences.append(missed_text.format(amount=amount, corners=corner_list(missed)))
        if tight:
            amount = millivolts(min(margins[corner] for corner in tight))
            sentences.append(tight_text.format(amount=amount, corners=corner_list(tight)))
    if not sentences:
        sentences.append(f"Every row keeps at least {MARGIN_NOTE * 1e3:.0f} mV of margin.")

    headroom = [
        "| Figure | tt, 1.8 V | slow, 1.62 V | fast, 1.98 V | Limit |",
        "|---|---|---|---|---|",
        *[f"| {label} | {values} | {limit} |" for label, values, limit in rows],
    ]

    def pole_cell(node, key, scale, form):
        return cells(lambda r: form.format(r["poles"][node][key] * scale))

    pole_rows = [
        "| At 1 nA in calibration | tt | slow | fast |",
        "|---|---|---|---|",
        "| b, UT over 1 nA | " + pole_cell("b", "resistance", 1e-6, "{:.0f} Mohm") + " |",
        "| b, 1 / (gm1 + gmbs1) | " + pole_cell("b_source", "resistance", 1e-6, "{:.0f} Mohm")
        + " |",
        "| b, gates | " + pole_cell("b", "gates", 1e15, "{:.1f} fF") + " |",
        "| b, junctions | " + pole_cell("b", "junctions", 1e15, "{:.1f} fF") + " |",
        "| b, pole at UT over 1 nA | " + pole_cell("b", "pole", 1e-3, "{:.0f} kHz") + " |",
        "| b, pole at 1 / (gm1 + gmbs1) | " + pole_cell("b_source", "pole", 1e-3, "{:.0f} kHz")
        + " |",
        "| pd, resistance | " + pole_cell("pd", "resistance", 1e-6, "{:.0f} Mohm") + " |",
        "| pd, gates | " + pole_cell("pd", "gates", 1e15, "{:.1f} fF") + " |",
        "| pd, reference line | " + pole_cell("pd", "line", 1e15, "{:.1f} fF") + " |",
        "| pd, junctions | " + pole_cell("pd", "junctions", 1e15, "{:.1f} fF") + " |",
        "| pd, pole | " + pole_cell("pd", "pole", 1e-3, "{:.0f} kHz") + " |",
    ]

    leak_labels = (
        ("photodiode", "photodiode, 2 um by 2 um of n+"),
        ("m2_source", "M2's source diffusion"),
        ("switch_junctions", "photodiode switch, both diffusions"),
        ("reference_junction", "reference switch, p+ in its well at vdd"),
        ("reference_channel", "reference switch, channel to the line"),
        ("clamp", "cathode clamp, channel and p+ from vdd"),
        ("total", "total"),
    )
    leak_rows = [
        "| Out of pd at 10 pA (pA) | tt | slow | fast |",
        "|---|---|---|---|",
        *[f"| {label} | " + cells(lambda r: picoamps(r["leaks"][key])) + " |"
          for key, label in leak_labels],
        "| share of 10 pA | " + cells(
            lambda r: f"{r['leaks']['total'] / DARK_CURRENT * 100:.2g}%") + " |",
    ]

    fixed_bright = fixed_reference("fast")
    fixed_correction = column_at("fast", FIXED_VREF).calibrate()[2]
    fixed_floor_margin = (fixed_correction
                          - ota_range("fast", fixed_correction, FIXED_VREF)[0])
    slow = results["slow"]
    fast = results["fast"]

    devices = [
        ("M1", M1), ("M2", M2), ("follower", FOLLOWER), ("select, NMOS half", SELECT_N),
        ("select, PMOS half", SELECT_P), ("reference switch", REFERENCE),
        ("photodiode switch", PHOTO_SWITCH), ("cathode clamp", CLAMP),
        ("OTA input pair", OTA_INPUT), ("OTA mirror, lower devices", OTA_LOAD),
        ("OTA mirror, cascodes", OTA_CASCODE),
        ("FVF input", BUFFER_INPUT),
    ]
    device_rows = "\n".join(
        f"| {role} | {device.name} | {device.device} | {device.size} | {device.body} |"
        for role, device in devices)

    text = f"""# Headroom

Generated by sizing/headroom.py from the gm/ID tables, the sizes in the netlists and two ngspice operating points per corner. Edit the script or the netlists, not this page.

The pixel carries its photocurrent down from vdd through two NMOS devices with their bodies at vss. M1, a native device, has its drain at vdd, its gate on the store and its source at node b. M2 is diode-connected from b to pd. The follower reads pd onto the column through the select gate, and in calibration the OTA trims the store until the column reads vref at 1 nA. This page stacks those bias points at each corner and sets them against the limits of the blocks around the pixel.

## Method

Each gate-source voltage is read from the kit's own ngspice sweep of that device at the corner's process and temperature, at its current density, finger width, length, Vds and body bias. The body bias follows the body net that the netlist gives each device, so M1, M2 and the follower take theirs from their source's height above vss. Where M1's drain or M2's diode has less than the tables' lowest Vds (0.1 V), the device is read there for the current that the weak-inversion factor 1 - exp(-Vds/UT) asks of it. In calibration the column sits at vref with 1 nA in the pixel, which fixes pd, node b and the correction. The reads at 10 pA and 1 uA keep that correction and restack M1, M2, the follower at {FOLLOWER_CURRENT * 1e6:g} uA and the select gate, whose drop is scaled from its current at {SELECT_VDS:g} V.

The OTA's input pair has its wells at vdd, and its load is a mirror of two stacked diodes with a cascode on the output side. With both inputs at vref and {OTA_INPUT_CURRENT * 1e9:g} nA in each side, the mirror node sits at the lower diode's Vgs plus the upper one's, which carries its source's height as body bias. The tail rises to vref plus a Vsg that grows with the body bias of the pair. Every device of the two sides matches its partner where the output stands at the mirror node, so that level is the balance point, and the correction's distance from it over the OTA's gain is the loop's systematic error. The ceiling is the tail less the saturation voltage of the output-side input device. The floor is the output-side cascode's source, one Vgs above vss, plus the cascode's saturation voltage. Both saturation voltages come from the EKV estimate 2 UT (IC + 0.25)^0.5 + 3 UT with the inversion coefficient from the tables. Compliances of the mirror units come from sizing/ref_mirror.py. The floating-store row weighs M1's gate-source capacitance against the store (its MIM area at 2 fF/um2) plus M1's whole gate, averaged between 10 pA and 1 uA, and restacks both reads with the store following b. Its cells give that share and the change of the column at 10 pA and at 1 uA.

The tables hold no junctions. Junction currents and capacitances therefore come from one ngspice operating point per corner, with the devices on pd and b at their netlist sizes and every net held at its level from the stack. In read mode at 10 pA the cathode sits at pd through the on switch and the reference line is pulled to vss by its sink. In calibration the cathode is clamped to vdd and the line sits at pd less the on switch's drop. The photodiode is the bench's 2 um by 2 um n+ junction (benches/include/photodiode.sp).

Node b's resistance is UT over 1 nA, the ideal source resistance of M1. The tables give M1's gm + gmbs nearer 0.8 of I/UT, so the pole is also listed at that resistance. b's capacitance is M2's gate to source and body, M1's gate to source, and the junctions of M1's source and M2's drain. pd's resistance is M2's diode over M1's source with both body effects, (1 + gm2 / (gm1 + gmbs1)) / (gm2 + gmbs2). Its capacitance is M2's gate to source, the follower's gate with its gate-source part reduced by the follower's gain, the reference line's wire estimate ({wire_load("ref") * 1e15:.0f} fF) with the line-side diffusions of all {ROWS} reference switches, and the junctions on pd. Each capacitance counts in full at its node, which places both poles a little low.

The same ngspice run holds M1, M2, the follower and the select gate at 10 pA, 1 nA and 1 uA, with the store at the correction and an ideal {FOLLOWER_CURRENT * 1e6:g} uA sink on the column. Its b, pd and column agree with the stack within {max(r["difference"] for r in results.values()) * 1e3:.0f} mV at every corner. A second operating point holds the OTA's pair and load with an ideal {2 * OTA_INPUT_CURRENT * 1e9:g} nA tail, both inputs at vref and the output at the correction. Its tail, mirror node and cascode source agree with the stack within {max(r["ota_difference"] for r in results.values()) * 1e3:.0f} mV, and the current into the held output over the output-side input's gm gives the loop error in the table. Rows from the stack are estimates, the loop error and the leakage come from the operating points, and no bench ran for this page. The stack leaves out the OTA's offset and any error of the reference current. The benches measure the real figures: logresp the column across the photocurrent range, calloop the loop, and column the calibrated pixel.

| Device | Instance | Kind | W/L (um) | Body |
|---|---|---|---|---|
{device_rows}

## Results

{chr(10).join(headroom)}

{" ".join(sentences)}

{chr(10).join(pole_rows)}

{chr(10).join(leak_rows)}

The leakage counts with the photocurrent at the darkest pixel and lowers its lowest decade. A positive entry draws current out of pd. The wells of the reference switch and the clamp feed pd instead.

## Why vref is a quarter of vdd

At a fixed {FIXED_VREF:g} V the fast corner's bright column sat at {volts(fixed_bright)} at 1 uA, under the column sink's {SINK_VDS:g} V. At a quarter of vdd the window moves with the supply, and the same column sits at {volts(fast["column"][1])}. At the slow corner the lower vref lowers the OTA's tail and its ceiling with it, to {volts(slow["ota"][1])} here, which still clears the correction of {volts(slow["correction"])}. A quick OTA run at the slow corner with the earlier plain mirror put the ceiling near 1.32 V and the correction near 1.19 V, so the estimate here is the more cautious one. At the fast corner the higher vref also keeps the correction {millivolts(fast["correction"] - fast["ota"][0])} above the cascoded load's floor, where the fixed level would leave it {millivolts(fixed_floor_margin)}.
"""
    (ROOT / "doc" / "headroom.md").write_text(text)
    return text


def main():
    results = {corner: corner_rows(corner) for corner in CORNERS}
    print(write(results))


if __name__ == "__main__":
    main()
