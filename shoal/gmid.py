"""Lookups in the gm/ID tables that `make tables` writes to build/gmid."""

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TABLE_FOLDER = Path(__file__).resolve().parents[1] / "build" / "gmid"

BOLTZMANN_OVER_CHARGE = 8.617333262e-5

AXES = ("lengths", "vds", "vsb", "vgs")
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb")
LABELS = ("device", "kind", "corner", "process", "vdd", "temp", "width")


class GmidError(LookupError):
    """A table that is missing or broken, or a point outside it."""


@dataclass(frozen=True)
class Point:
    """One bias point of a device, per um of width where it scales with W."""

    vgs: float
    density: float
    gm_id: float
    gds_id: float
    gmbs_id: float
    inversion: float
    cgg: float
    cgs: float
    cgd: float
    cgb: float

    @property
    def gm(self):
        return self.gm_id * self.density

    @property
    def gds(self):
        return self.gds_id * self.density


def _bracket(axis, value, name):
    """Indices and weight of value between two grid points of axis."""
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise GmidError(f"{name} = {value:g} is outside {axis[0]:g} to {axis[-1]:g}")
    upper = int(np.searchsorted(axis, value - 1e-9))
    upper = min(max(upper, 1), axis.size - 1)
    lower = upper - 1
    weight = (value - axis[lower]) / (axis[upper] - axis[lower])
    weight = min(max(weight, 0.0), 1.0)
    return ((lower, 1.0 - weight), (upper, weight))


class Table:
    """The sweep of one device at one corner, at the table's fixed width."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise GmidError(f"no gm/ID table at {path} (make tables writes it)")
        try:
            with np.load(path, allow_pickle=False) as data:
                contents = {key: data[key] for key in data.files}
        except (OSError, ValueError) as error:
            raise GmidError(f"{path}: not a gm/ID table ({error})") from error
        missing = [key for key in AXES + QUANTITIES + LABELS if key not in contents]
        if missing:
            raise GmidError(f"{path}: missing {', '.join(missing)}")

        self.path = path
        self.device = str(contents["device"])
        self.kind = str(contents["kind"])
        self.corner = str(contents["corner"])
        self.process = str(contents["process"])
        self.vdd = float(contents["vdd"])
        self.temp = float(contents["temp"])
        self.width = float(contents["width"])
        self.lengths = np.asarray(contents["lengths"], dtype=float)
        self.vds = np.asarray(contents["vds"], dtype=float)
        self.vsb = np.asarray(contents["vsb"], dtype=float)
        self.vgs = np.asarray(contents["vgs"], dtype=float)
        shape = (self.lengths.size, self.vds.size, self.vsb.size, self.vgs.size)
        self.data = {}
        for quantity in QUANTITIES:
            array = np.asarray(contents[quantity], dtype=float)
            if array.shape != shape:
                raise GmidError(f"{path}: {quantity} has shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)):
                raise GmidError(f"{path}: {quantity} holds a non-finite value")
            self.data[quantity] = array
        for name in AXES:
            # a finger width's table may hold a single length
            axis = getattr(self, name)
            if axis.size < (1 if name == "lengths" else 2) or np.any(np.diff(axis) <= 0):
                raise GmidError(f"{path}: axis {name} does not rise")
        if self.width <= 0:
            raise GmidError(f"{path}: width {self.width} is not positive")
        self._tails = {}

    @property
    def thermal_voltage(self):
        return BOLTZMANN_OVER_CHARGE * (self.temp + 273.15)

    def _length_index(self, length):
        match = np.nonzero(np.abs(self.lengths - length) < 1e-6)[0]
        if match.size != 1:
            raise GmidError(
                f"{self.device} {self.corner}: L = {length:g} um is not in the table "
                f"({', '.join(f'{value:g}' for value in self.lengths)})")
        return int(match[0])

    def _tail(self, select):
        """The rising tail of one grid curve, with every quantity along it (cached)."""
        if select in self._tails:
            return self._tails[select]
        current = self.data["id"][select]

        # Only the rising tail counts, because leakage sets the current below it.
        start = current.size - 1
        while start > 0 and 0 < current[start - 1] < current[start]:
            start -= 1
        tail = slice(start, None)
        gm_id = self.data["gm"][select] / current
        columns = {
            "vgs": self.vgs[tail],
            "gm_id": gm_id[tail],
            "gds_id": (self.data["gds"][select] / current)[tail],
            "gmbs_id": (self.data["gmbs"][select] / current)[tail],
        }
        for capacitance in ("cgg", "cgs", "cgd", "cgb"):
            columns[capacitance] = self.data[capacitance][select][tail] / self.width
        # a non-positive top current gives a tail that no density fits
        with np.errstate(divide="ignore", invalid="ignore"):
            log_current = np.log(current[tail])
        result = (log_current, columns, float(np.max(gm_id[tail])))
        self._tails[select] = result
        return result

    def _curve_point(self, length_index, vds_index, vsb_index, density):
        """Quantities at one grid curve, interpolated in log(ID)."""
        select = (length_index, vds_index, vsb_index)
        log_current, columns, peak = self._tail(select)
        target = math.log(density * self.width)
        if not log_current[0] <= target <= log_current[-1]:
            raise GmidError(
                f"{self.device} {self.corner}: {density:.3g} A/um is outside "
                f"{math.exp(log_current[0]) / self.width:.3g} to "
                f"{math.exp(log_current[-1]) / self.width:.3g} A/um at "
                f"L = {self.lengths[length_index]:g}, VDS = {self.vds[vds_index]:g}, "
                f"VSB = {self.vsb[vsb_index]:g}")

        result = {key: float(np.interp(target, log_current, values))
                  for key, values in columns.items()}

        # inversion coefficient from gm/ID against its weak-inversion peak
        ratio = min(result["gm_id"] / peak, 1.0)
        result["inversion"] = ((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0
        return result

    def point(self, density, length, vds, vsb=0.0):
        """The device at drain current density `density` (A per um of W).

        vds and vsb are magnitudes (a PMOS's Vsd and Vbs). Quantities are
        read along the four neighbouring sweeps at the same density and
        then weighted linearly in VDS and VSB.
        """
        if not density > 0:
            raise GmidError(f"current density {density} must be positive")
        length_index = self._length_index(length)
        totals = {}
        for vds_index, vds_weight in _bracket(self.vds, vds, "VDS"):
            for vsb_index, vsb_weight in _bracket(self.vsb, vsb, "VSB"):
                weight = vds_weight * vsb_weight
                if weight == 0:
                    continue
                values = self._curve_point(length_index, vds_index, vsb_index, density)
                for key, value in values.items():
                    totals[key] = totals.get(key, 0.0) + weight * value
        return Point(density=density, **totals)

    def curve(self, quantity, length, vds, vsb=0.0):
        """A quantity along the VGS sweep, weighted between the neighbouring sweeps.

        Currents, conductances and capacitances come per um of width.
        """
        if quantity not in QUANTITIES:
            raise GmidError(f"no quantity {quantity} in the tables")
        length_index = self._length_index(length)
        total = np.zeros(self.vgs.size)
        for vds_index, vds_weight in _bracket(self.vds, vds, "VDS"):
            for vsb_index, vsb_weight in _bracket(self.vsb, vsb, "VSB"):
                total += (vds_weight * vsb_weight
                          * self.data[quantity][length_index, vds_index, vsb_index])
        return self.vgs.copy(), total / self.width

    def sweep_density(self, vgs, length, vds, vsb=0.0):
        """Drain current density (A/um) at a gate voltage, read along the sweep.

        It weights log(ID) of the neighbouring sweeps at the same gate
        voltage, so unlike density() it holds up to the top of the sweep,
        where those sweeps no longer share a current.
        """
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise GmidError(f"VGS = {vgs:g} is outside {self.vgs[0]:g} to {self.vgs[-1]:g}")
        length_index = self._length_index(length)
        total = 0.0
        for vds_index, vds_weight in _bracket(self.vds, vds, "VDS"):
            for vsb_index, vsb_weight in _bracket(self.vsb, vsb, "VSB"):
                current = self.data["id"][length_index, vds_index, vsb_index]
                if np.any(current <= 0):
                    raise GmidError(f"{self.path}: non-positive drain current")
                total += vds_weight * vsb_weight * float(np.interp(vgs, self.vgs, np.log(current)))
        return math.exp(total) / self.width

    def density(self, vgs, length, vds, vsb=0.0):
        """Drain current density (A/um) at a gate voltage.

        The inverse of point(): it weights the sweeps the same way, so the
        two agree between sweeps as well as on them.
        """
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise GmidError(f"VGS = {vgs:g} is outside {self.vgs[0]:g} to {self.vgs[-1]:g}")
        length_index = self._length_index(length)
        bounds = []
        for vds_index, vds_weight in _bracket(self.vds, vds, "VDS"):
            for vsb_index, vsb_weight in _bracket(self.vsb, vsb, "VSB"):
                if vds_weight * vsb_weight == 0:
                    continue
                current = self.data["id"][length_index, vds_index, vsb_index]
                if np.any(current <= 0):
                    raise GmidError(f"{self.path}: non-positive drain current")
                bounds.append(float(np.interp(vgs, self.vgs, np.log(current))))

        # Newton steps in log(ID), with gm/ID as the slope, inside the bracket
        # of the neighbouring sweeps' currents; bisection where a step leaves it
        low = min(bounds) - 1e-9 - math.log(self.width)
        high = max(bounds) + 1e-9 - math.log(self.width)
        guess = 0.5 * (low + high)
        for _ in range(60):
            here = self.point(math.exp(guess), length, vds, vsb)
            error = here.vgs - vgs
            if abs(error) < 1e-7:
                break
            if error < 0:
                low = guess
            else:
                high = guess
            step = guess - error * here.gm_id
            guess = step if low < step < high else 0.5 * (low + high)
        return math.exp(guess)


@functools.lru_cache(maxsize=None)
def _cached(path):
    return Table(path)


def file_name(device, corner, width=None):
    """Name of the general table (width None) or of one finger width's table."""
    if width is None:
        return f"{device}_{corner}.npz"
    return f"{device}_w{width:g}_{corner}.npz"


def table(device, corner, folder=None, width=None):
    """The table of a device ("pfet_01v8_lvt") at a corner ("tt", "slow", "fast").

    Without a width it is the general table (5 um, every length). With one
    it is the table at that finger width, which holds only the lengths the
    netlists draw at it, or the general table if its width is the same.
    """
    folder = Path(folder).resolve() if folder is not None else TABLE_FOLDER
    return _table(device, corner, folder, width)


@functools.lru_cache(maxsize=None)
def _table(device, corner, folder, width):
    path = (folder / file_name(device, corner)).resolve()
    if width is not None:
        own = (folder / file_name(device, corner, width)).resolve()
        if own.is_file() or not path.is_file() or abs(_cached(path).width - width) > 1e-6:
            path = own
    if width is not None and not path.is_file():
        raise GmidError(
            f"no gm/ID table of {device} at a finger width of {width:g} um at {corner} "
            f"(make tables sweeps the finger widths that the netlists draw)")
    result = _cached(path)
    expected = f"sky130_fd_pr__{device}"
    if result.device not in (device, expected) or result.corner != corner:
        raise GmidError(f"{path} holds {result.device} at {result.corner}")
    if width is not None and abs(result.width - width) > 1e-6:
        raise GmidError(f"{path} holds a width of {result.width:g} um, not {width:g} um")
    return result


def for_mosfet(mosfet, corner, folder=None):
    """The table at a netlist device's finger width; densities stay per um of total W."""
    return table(mosfet.device, corner, folder, width=mosfet.finger_width)


def vgs(device, corner, density, length, vds, vsb=0.0, folder=None):
    return table(device, corner, folder).point(density, length, vds, vsb).vgs


def gm_id(device, corner, density, length, vds, vsb=0.0, folder=None):
    return table(device, corner, folder).point(density, length, vds, vsb).gm_id


def gds(device, corner, density, length, vds, vsb=0.0, folder=None):
    """Output conductance per um of width (S/um)."""
    return table(device, corner, folder).point(density, length, vds, vsb).gds


def inversion(device, corner, density, length, vds, vsb=0.0, folder=None):
    """Inversion coefficient from gm/ID (below 0.1 weak, above 10 strong).

    It follows the EKV relation and holds in saturation, so read it at a
    VDS of several UT or more.
    """
    return table(device, corner, folder).point(density, length, vds, vsb).inversion
