#!/usr/bin/env python3
"""Make the gm/ID tables of the column's MOSFET kinds with ngspice."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from shoal.gmid import file_name  # noqa: E402
from shoal.kit import CONDITIONS, SPICEINIT, KitError, model_lines  # noqa: E402
from shoal.kit import folder as kit_folder  # noqa: E402
from shoal.netlist import mosfets_in_files  # noqa: E402

WIDTH = 5.0
DIFFUSION = 0.29
# The sweep starts below 0 V because pfet_01v8_lvt carries 10 pA at a
# negative Vsg at the fast corner. log(ID) is close to linear in VGS, so
# 20 mV steps interpolate to a fraction of a millivolt.
VGS_MIN = -0.6
VGS_MAX = 1.98
VGS_STEP = 0.02
# The native device carries 1 nA in 10 um at about -0.5 V of Vgs, so its
# sweep starts lower to reach 10 pA with its source well above the body.
NATIVE_VGS_MIN = -1.5
# VDS and VSB reach past 1 V for the follower and for the select gate's
# PMOS, whose well at vdd sits up to 1.6 V above its source.
VDS = (0.1, 0.3, 0.9, 1.8)
VSB = (0.0, 0.5, 1.0, 1.5, 2.0)
LENGTHS = (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
# the native device's model bins cover L from 0.5 to 0.908 um only
NATIVE_LENGTHS = (0.5, 0.6, 0.7, 0.8, 0.9)
MODEL_LENGTHS = {"nfet_03v3_nvt": (0.5, 0.908), "pfet_01v8_lvt": (0.35, math.inf)}

# kind and lengths (pfet_01v8_lvt has no model below L = 0.35 um)
DEVICES = {
    "nfet_01v8": ("n", LENGTHS),
    "nfet_01v8_lvt": ("n", LENGTHS),
    "nfet_03v3_nvt": ("n", NATIVE_LENGTHS),
    "pfet_01v8": ("p", LENGTHS),
    "pfet_01v8_lvt": ("p", LENGTHS[2:]),
}
LOWEST_VGS = {"nfet_03v3_nvt": NATIVE_VGS_MIN}

# The kit's models are binned by finger width, and a 0.5 um finger can sit
# 0.1 V away from a 5 um one. Besides the 5 um table we therefore sweep each
# finger width that the netlists draw, at the lengths drawn with it.
NETLISTS = ROOT / "spice"

# ngspice reports cgs, cgd and cgb with a negative sign
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb")

PARALLEL_RUNS = 2
RAWFILE = "table.raw"


def drawn_sweeps(device, netlists):
    """Finger width -> lengths to sweep: 5 um at every length, drawn widths at theirs."""
    _, lengths = DEVICES[device]
    sweeps = {WIDTH: set(lengths)}
    for mosfet in mosfets_in_files(netlists):
        if mosfet.device != device:
            continue
        # A length outside the model's bins stops ngspice with no model to pick.
        shortest, longest = MODEL_LENGTHS.get(device, (0.15, math.inf))
        if not shortest - 1e-9 <= mosfet.length <= longest + 1e-9:
            raise ValueError(
                f"{mosfet.name} draws {device} at L = {mosfet.length:g} um, outside its "
                f"model's {shortest:g} to {longest:g} um")
        width = round(mosfet.finger_width, 6)
        sweeps.setdefault(width, set()).add(mosfet.length)
    return {width: tuple(sorted(sweeps[width])) for width in sorted(sweeps)}


def gate_sweep(device):
    """The VGS points of a device's sweep."""
    lowest = LOWEST_VGS.get(device, VGS_MIN)
    steps = round((VGS_MAX - lowest) / VGS_STEP)
    return np.round(lowest + np.arange(steps + 1) * VGS_STEP, 6)


def instance(width_index, length_index, vds_index, vsb_index):
    return f"xw{width_index}l{length_index}d{vds_index}b{vsb_index}"


def vector(device, name, quantity):
    return f"@m.{name}.msky130_fd_pr__{device}[{quantity}]"


def write_deck(path, device, corner, kit, sweeps):
    kind, _ = DEVICES[device]
    sign = 1 if kind == "n" else -1

    lines = [
        f"gm/ID table of {device} at {corner}",
        *model_lines(corner, kit),
        "",
        "* sources at 0 V, PMOS biases mirrored",
        "vg g 0 0",
    ]
    for index, vds in enumerate(VDS):
        lines.append(f"vd{index} d{index} 0 {sign * vds:g}")
    for index, vsb in enumerate(VSB):
        lines.append(f"vb{index} b{index} 0 {-sign * vsb + 0.0:g}")

    names = []
    for width_index, (width, lengths) in enumerate(sweeps.items()):
        area = width * DIFFUSION
        perimeter = 2 * (width + DIFFUSION)
        for length_index, length in enumerate(lengths):
            for vds_index in range(len(VDS)):
                for vsb_index in range(len(VSB)):
                    name = instance(width_index, length_index, vds_index, vsb_index)
                    lines.append(
                        f"{name} d{vds_index} g 0 b{vsb_index} sky130_fd_pr__{device}"
                        f" w={width:g} l={length:g} ad={area:g} as={area:g}"
                        f" pd={perimeter:g} ps={perimeter:g}")
                    names.append(name)

    vectors = [vector(device, name, quantity)
               for name in names for quantity in QUANTITIES]
    # Saves go in slices, because ngspice quietly drops the vectors of an
    # over-long line and then reports each one's final value throughout.
    # One binary rawfile costs far less than wrdata of each slice.
    lines.append(".control")
    lines += ["save " + " ".join(vectors[start:start + 40])
              for start in range(0, len(vectors), 40)]
    lines += [
        f"dc vg {sign * gate_sweep(device)[0]:g} {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
        "set filetype=binary",
        f"write {RAWFILE}",
    ]
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))
    return vectors


def read_raw(path, names):
    """Sweep and vectors of a binary ngspice rawfile of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: no rawfile")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RuntimeError(f"{path}: not a binary rawfile")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    variables = []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        if key == "Variables":
            # ngspice writes a device's current as i(@m...[id])
            variables = [re.sub(r"^i\((@.*)\)$", r"\1", row.split()[1].lower())
                         for row in header[index + 1:] if row.strip()]
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RuntimeError(f"{path}: header without sizes") from None
    if fields.get("Flags") != "real" or len(variables) != count:
        raise RuntimeError(f"{path}: unexpected header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RuntimeError(f"{path}: {len(body)} bytes do not hold {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: non-finite value")
    columns = {name: table[:, index] for index, name in enumerate(variables)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise RuntimeError(f"{path}: no vector {missing[0]} ({len(missing)} missing)")
    return table[:, 0], {name: columns[name.lower()] for name in names}


def run(device, corner, kit, work, out, sweeps):
    folder = work / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAWFILE).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "table.sp"
    vectors = write_deck(deck, device, corner, kit, sweeps)

    with (folder / "table.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see table.log")
    scale, values = read_raw(folder / RAWFILE, vectors)

    # tables of widths that the netlists no longer draw
    for old in out.glob(f"{device}_w*_{corner}.npz"):
        old.unlink()
    return [save_table(device, corner, scale, values, out, width_index, width, lengths)
            for width_index, (width, lengths) in enumerate(sweeps.items())]


def save_table(device, corner, scale, values, out, width_index, width, lengths):
    kind, _ = DEVICES[device]
    process, vdd, temp, _, _ = CONDITIONS[corner]
    sign = 1.0 if kind == "n" else -1.0
    vgs = sign * scale
    expected = gate_sweep(device)
    if vgs.size != expected.size or np.max(np.abs(vgs - expected)) > 1e-6:
        raise RuntimeError(f"{device} {corner}: unexpected VGS sweep")
    vgs = expected

    shape = (len(lengths), len(VDS), len(VSB), vgs.size)
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for length_index in range(len(lengths)):
        for vds_index in range(len(VDS)):
            for vsb_index in range(len(VSB)):
                name = instance(width_index, length_index, vds_index, vsb_index)
                for quantity in QUANTITIES:
                    value = values[vector(device, name, quantity)]
                    # id of both kinds comes out positive
                    if quantity in ("cgs", "cgd", "cgb"):
                        value = -value
                    arrays[quantity][length_index, vds_index, vsb_index] = value

    top = arrays["id"][..., -1]
    if np.any(top <= 0):
        raise RuntimeError(f"{device} {corner}: no drain current at full gate drive")
    # a vector that ngspice did not save holds one value along the sweep
    if np.any(top < 1e3 * arrays["id"][..., 0]):
        raise RuntimeError(f"{device} {corner}: drain current does not rise along the sweep")

    path = out / file_name(device, corner, None if width == WIDTH else width)
    np.savez(
        path,
        device=np.array(f"sky130_fd_pr__{device}"),
        kind=np.array(kind),
        corner=np.array(corner),
        process=np.array(process),
        vdd=np.array(vdd),
        temp=np.array(temp),
        width=np.array(width),
        diffusion=np.array(DIFFUSION),
        lengths=np.array(lengths, dtype=float),
        vds=np.array(VDS),
        vsb=np.array(VSB),
        vgs=vgs,
        **arrays,
    )
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gmid"))
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    parser.add_argument("--corners", nargs="*", default=list(CONDITIONS))
    parser.add_argument("--netlists", nargs="*", type=Path,
                        default=sorted(NETLISTS.glob("*.sp")))
    arguments = parser.parse_args()

    try:
        kit = kit_folder()
    except KitError as error:
        sys.exit(f"gmid_tables: {error}")

    out = arguments.out.resolve()
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    sweeps = {device: drawn_sweeps(device, arguments.netlists)
              for device in arguments.devices}
    jobs = [(device, corner) for device in arguments.devices
            for corner in arguments.corners]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run, device, corner, kit, work, out, sweeps[device])
                   for device, corner in jobs]
        for future in futures:
            for path in future.result():
                print(path)


if __name__ == "__main__":
    main()
