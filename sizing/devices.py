"""Netlist sizes and gm/ID lookups shared by the sizing scripts."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from shoal import gmid, kit, netlist  # noqa: E402

SPICE = ROOT / "spice"
CORNERS = ("tt", "slow", "fast", "fast_low")

# cap_mim_m3_1 at the nominal section: 2 fF/um2 on each side grown by 0.15 um
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15


def block(name, file=None):
    """A subcircuit, read from spice/<file or name>.sp."""
    return netlist.Subcircuit(SPICE / f"{file or name}.sp", name)


def matched(first, second):
    """The one size of a pair that the netlist must draw alike."""
    if (first.device, first.width, first.length, first.fingers) != (
            second.device, second.width, second.length, second.fingers):
        raise netlist.NetlistError(
            f"{first.name} ({first.device} {first.size}) and {second.name} "
            f"({second.device} {second.size}) must match")
    return first


def table(device, corner):
    return gmid.for_mosfet(device, corner)


def point(device, corner, current, vds, vsb=0.0):
    """The device at a drain current, read at its own finger width."""
    return table(device, corner).point(current / device.width, device.length, vds, vsb)


def vgs(device, corner, current, vds, vsb=0.0):
    return point(device, corner, current, vds, vsb).vgs


def current(device, corner, vgs_value, vds, vsb=0.0):
    return device.width * table(device, corner).density(vgs_value, device.length, vds, vsb)


def sweep_current(device, corner, vgs_value, vds, vsb=0.0):
    """Drain current read along the VGS sweep, which also holds at its top end."""
    return device.width * table(device, corner).sweep_density(vgs_value, device.length, vds, vsb)


def supply(corner):
    return table_any(corner).vdd


def thermal_voltage(corner):
    return table_any(corner).thermal_voltage


def table_any(corner):
    return gmid.table("nfet_01v8", corner)


def body_bias(device, source, nodes):
    """Reverse bias of the body against the source, as the tables count it.

    nodes maps the nets whose voltage is known to that voltage. A forward
    bias is read as zero, because the tables hold none.
    """
    if device.body == device.source:
        return 0.0
    if device.body not in nodes:
        raise netlist.NetlistError(
            f"{device.name} has its body on {device.body}, which the stack does not set")
    bias = nodes[device.body] - source
    if device.kind == "n":
        bias = -bias
    return max(bias, 0.0)


def saturation_voltage(point, thermal):
    """Drain-source voltage that keeps a device saturated (EKV, from its inversion level)."""
    return thermal * (2 * math.sqrt(point.inversion + 0.25) + 3)


def mim_capacitance(instance):
    width = instance.number("w") + MIM_GROWTH
    length = instance.number("l") + MIM_GROWTH
    return MIM_DENSITY * width * length


def solve(update, start, low=-math.inf, high=math.inf):
    """Fixed point of x = update(x), searched between low and high.

    The bounds keep the first steps inside the tables. A fixed point that
    lands on a bound is outside them and fails.
    """
    value = start
    for _ in range(200):
        following = update(min(max(value, low), high))
        if abs(following - value) < 1e-7:
            if not low < following < high:
                raise RuntimeError(
                    f"sizing: a bias point at {following:.3f} V is outside {low:g} to {high:g} V")
            return following
        value = 0.5 * (value + following)
    raise RuntimeError("sizing: a bias point did not converge")


def describe(device):
    return f"{device.name} {device.device} {device.size}"


def corner_header(width):
    print(f"{'':{width}}" + "".join(f"{corner:>10}" for corner in CORNERS))


def corner_row(label, values, width, form="{:10.3f}"):
    print(f"{label:{width}}" + "".join(form.format(value) for value in values))
