"""Fit the column model to the transistors at one corner and compare the two.

Run by signoff as the command bench `model`: the fitting decks in benches/model
and the drawn core's deck run on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
parameters go to the model as plusargs, and the model's calibrated column at
the reference current is compared with the transistors'. Row 0 read at 10 pA
and 1 uA on the store that its calibration left is compared as well, at points
that the fit does not use.
"""

import collections
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from shoal import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_BINARY = ROOT / "build" / "model" / "column" / "Vcolumn"
WARMER_BY = 20.0
IREF = 1e-9
# The law deck steps the store by 10 mV and the select deck puts 1 fC on pd.
STORE_STEP = 0.01
CHARGE = 10e-9 * 100e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(RuntimeError):
    pass


def figures(text):
    """Lines `name = number` of a deck's output."""
    found = {}
    for match in re.finditer(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def tagged(text, tag, count):
    """Lines `tag n1 n2 ...` with count numbers each."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != count + 1:
            raise FitError(f"line '{line}' should hold {count} numbers")
        try:
            rows.append([float(word) for word in words[1:]])
        except ValueError as error:
            raise FitError(f"line '{line}' is not numbers") from error
    if not rows:
        raise FitError(f"no '{tag}' lines")
    return rows


def need(found, name):
    if name not in found:
        raise FitError(f"figure {name} is missing")
    return found[name]


def slope(xs, ys):
    """Least-squares slope."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise FitError("slope of points with no spread")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


LN10 = math.log(10)
# Searched range of the log loads' specific current, log10 of amperes
SPECIFIC_RANGE = (-8.0, -2.0)
# Rounds of the dark current's search
DARK_ROUNDS = 50
# Columns over which the buffer's transfer is fitted. Below 60 mV its bend no longer grows
# exponentially, and no column reaches 0.95 V.
BUFFER_COLUMNS = (0.06, 0.95)


def inversion(current, specific_current):
    """EKV's inversion level, ln(I / Is) in weak inversion and 2 sqrt(I / Is) in strong."""
    root = math.sqrt(current / specific_current)
    # 2 ln(exp(root) - 1), written so that it cannot overflow
    return 2 * (root + math.log(-math.expm1(-root)))


def load_drop(current, law):
    """pd's fall from its level at the reference current, on the same store."""
    decades = math.log10(current / IREF)
    return law["pd_per_decade"] * (
        (inversion(current, law["specific_current"]) - inversion(IREF, law["specific_current"])) / LN10
        + 0.5 * law["slope_rise"] * decades ** 2)


def golden_minimum(cost, low, high, steps=40):
    """Minimum of cost over [low, high] after a grid of `steps`, refined by golden sections."""
    grid = [low + (high - low) * step / steps for step in range(steps + 1)]
    best = min(range(len(grid)), key=lambda index: cost(grid[index]))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, steps)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner_left = right - ratio * (right - left)
        inner_right = left + ratio * (right - left)
        if cost(inner_left) < cost(inner_right):
            right = inner_right
        else:
            left = inner_left
    return (left + right) / 2


def linear_fit(columns, values):
    """Least-squares coefficients of values on columns, and the squared residual."""
    matrix = np.array(columns, dtype=float).T
    target = np.array(values, dtype=float)
    coefficients = np.linalg.lstsq(matrix, target, rcond=None)[0]
    return [float(value) for value in coefficients], float(np.sum((matrix @ coefficients - target) ** 2))


def fit_log_law(points, dark_current):
    """pd_reference, pd_per_decade, slope_rise and specific_current of law points (light, pd),
    with the dark current added to the light."""
    def solve(log_specific):
        specific = 10 ** log_specific
        reference = inversion(IREF, specific)
        moderate = [-(inversion(light + dark_current, specific) - reference) / LN10
                    for light, _ in points]
        rise = [-0.5 * math.log10((light + dark_current) / IREF) ** 2 for light, _ in points]
        return linear_fit([[1.0] * len(points), moderate, rise], [pd for _, pd in points])

    log_specific = golden_minimum(lambda value: solve(value)[1], *SPECIFIC_RANGE)
    (pd_reference, per_decade, rise_term), _ = solve(log_specific)
    if per_decade <= 0:
        raise FitError("pd does not fall with current")
    return {"pd_reference": pd_reference, "pd_per_decade": per_decade,
            "slope_rise": rise_term / per_decade, "specific_current": 10 ** log_specific}


def dark_current_of(dark_pd, law):
    """Current at which the law puts pd at its dark level."""
    def above(log_current):
        return law["pd_reference"] - load_drop(10 ** log_current, law) - dark_pd

    low, high = -20.0, math.log10(IREF)
    if above(low) < 0 or above(high) > 0:
        raise FitError(f"dark pd {dark_pd:.4f} V lies outside the law "
                       "from 1e-20 A to the reference current")
    for _ in range(60):
        middle = (low + high) / 2
        if above(middle) > 0:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 2)


def follower_law(points, pd_reference):
    """Column at pd_reference, the follower's gain there and its change along pd, from law points
    (pd, column)."""
    offsets = [pd - pd_reference for pd, _ in points]
    (column_reference, gain, square, cube), _ = linear_fit(
        [[1.0] * len(points), offsets, [offset ** 2 for offset in offsets],
         [offset ** 3 for offset in offsets]],
        [column for _, column in points])
    parameters = {"column_reference": column_reference, "column_per_pd": gain,
                  "follower_gain_slope": 2 * square, "follower_gain_curvature": 3 * cube}
    for offset in (min(offsets), max(offsets)):
        if follower_gain(offset, parameters) <= 0:
            raise FitError(f"follower gain falls to zero {offset:+.3f} V from pd_reference")
    return parameters


def follower_gain(offset, parameters):
    return (parameters["column_per_pd"] + parameters["follower_gain_slope"] * offset
            + parameters["follower_gain_curvature"] * offset ** 2)


def buffer_law(points, column_reference):
    """Buffer's offset and gain at column_reference and the bend of its input device toward a low
    column, from points (column, out)."""
    used = [(column, out) for column, out in points
            if BUFFER_COLUMNS[0] <= column <= BUFFER_COLUMNS[1]]
    if len(used) < 5:
        raise FitError(f"{len(used)} buffer points between {BUFFER_COLUMNS[0]} "
                       f"and {BUFFER_COLUMNS[1]} V, at least 5 wanted")

    def solve(log_width):
        width = 10 ** log_width
        bend = [math.exp(-column / width) - math.exp(-column_reference / width) for column, _ in used]
        return linear_fit([[1.0] * len(used), [column - column_reference for column, _ in used], bend],
                          [out for _, out in used])

    # widths from 10 mV to 1 V
    log_width = golden_minimum(lambda value: solve(value)[1], -2.0, 0.0)
    (out_reference, gain, bend), _ = solve(log_width)
    if gain <= 0:
        raise FitError("the buffer's output does not rise with the column")
    return {"buffer_offset": out_reference - column_reference, "buffer_gain": gain,
            "buffer_bend": bend, "buffer_bend_width": 10 ** log_width}


def law_parameters(text):
    """Log law, follower and buffer from the law deck.

    The log law is fitted to the law points from 30 pA to 300 nA and the dark level, the follower to
    the same points, and the buffer to its transfer with pd forced. None of them is row 0's reading
    at 10 pA or 1 uA, which the bench compares.
    """
    found = figures(text)
    law = tagged(text, "law", 4)
    if len(law) < 5:
        raise FitError(f"law has {len(law)} points, at least 5 wanted")
    references = [row for row in law if math.isclose(row[0], IREF, rel_tol=1e-3)]
    if not references:
        raise FitError("law has no point at the reference current")
    read_pd = references[0][1]
    dark_pd = need(found, "dark_pd")
    # The dark current comes from the law and the law is fitted on light plus dark, so the two
    # are found in turn until the dark current settles to a part in a million.
    dark_current = 0.0
    for _ in range(DARK_ROUNDS):
        parameters = fit_log_law([(row[0], row[1]) for row in law], dark_current)
        found_dark = dark_current_of(dark_pd, parameters)
        settled = abs(found_dark - dark_current) <= 1e-6 * found_dark
        dark_current = found_dark
        if settled:
            break
    else:
        raise FitError(f"the dark current did not settle in {DARK_ROUNDS} rounds")
    parameters["dark_current"] = dark_current
    parameters.update(follower_law([(row[1], row[2]) for row in law], parameters["pd_reference"]))
    transfer = tagged(text, "transfer", 3)
    parameters.update(buffer_law([(row[1], row[2]) for row in transfer], parameters["column_reference"]))
    parameters.update({
        "vref": need(found, "reference_v"),
        "store_reference": need(found, "store_reference"),
        "pd_per_store": (need(found, "read_pd_stepped") - read_pd) / STORE_STEP,
        "calibration_shift": need(found, "calibrating_pd") - parameters["pd_reference"],
    })
    return parameters


def warm_parameters(law, warm_text):
    """Drift of pd at the reference current, and of the dark current."""
    warm_law = law_parameters(warm_text)
    if warm_law["dark_current"] <= 0 or law["dark_current"] <= 0:
        raise FitError("no dark current")
    return {
        "pd_per_kelvin": (warm_law["pd_reference"] - law["pd_reference"]) / WARMER_BY,
        "dark_octaves_per_kelvin": math.log2(warm_law["dark_current"] / law["dark_current"]) / WARMER_BY,
    }


def amplifier_parameters(text, law):
    """Gain, offset, pole, slew and line capacitance of the amplifier."""
    found = figures(text)
    gain = -need(found, "open_gain")
    if gain <= 0:
        raise FitError("the amplifier's gain has the wrong sign")
    with_store = need(found, "pole_with_store_hz")
    bare = need(found, "pole_bare_hz")
    if bare <= with_store:
        raise FitError("a store on the line does not lower its pole")
    offset = (need(found, "closed_column") - need(found, "reference_v")
              + (need(found, "closed_vcorr") - law["store_reference"]) / gain)
    return {
        "amplifier_gain": gain,
        "amplifier_offset": offset,
        "amplifier_pole": with_store,
        "amplifier_slew": abs(need(found, "slew_v_per_s")),
        "line_per_store": 1.0 / (bare / with_store - 1.0),
        "preset_level": need(found, "preset_level"),
    }


# The hold deck's windows: injection up to the readback, droop over the long window
SETTLED_AT = 21e-6
DROOP_WINDOW = 450e-6
# A store change under 1 uV over the droop window is below the deck's resolution.
RESOLUTION = 1e-6


def droop_terms(text):
    """Injection, droop rate and line gap of the hold deck's two runs."""
    result = {}
    for tag in ("moved", "idle"):
        settled, start, stop, gap = tagged(text, tag, 4)[0]
        change = 1e-6 * (stop - start)
        rate = change / DROOP_WINDOW
        result[tag] = {
            "injection": 1e-6 * settled - rate * (SETTLED_AT - 1e-6),
            "rate": rate,
            "change": change,
            "line": gap,
        }
    return result


def hold_parameters(text, warm_text):
    """Injection, droop and its temperature law from the hold decks."""
    runs = droop_terms(text)
    moved, idle = runs["moved"], runs["idle"]
    if abs(moved["line"] - idle["line"]) < 0.01:
        raise FitError("the line did not move away from the store")
    per_volt = (moved["rate"] - idle["rate"]) / (moved["line"] - idle["line"])
    rate = idle["rate"] - per_volt * idle["line"]
    warm = droop_terms(warm_text)["idle"]
    warm_rate = warm["rate"] - per_volt * warm["line"]
    # Below the deck's resolution the droop's temperature law is not fitted.
    if min(abs(idle["change"]), abs(warm["change"])) < RESOLUTION:
        octaves = 0.0
    elif warm_rate / rate <= 0:
        raise FitError(f"droop changes sign with temperature ({rate:.3g} to {warm_rate:.3g} V/s)")
    else:
        octaves = math.log2(warm_rate / rate) / WARMER_BY
    return {
        "injection": idle["injection"],
        "droop_rate": rate,
        "droop_per_volt": per_volt,
        "droop_octaves_per_kelvin": octaves,
    }


def select_parameters(text):
    """Select kick, pd capacitance and settling from the select deck."""
    found = figures(text)
    step = need(found, "charge_step_v")
    if step >= 0:
        raise FitError("charge into pd did not lower it")
    settling = tagged(text, "settling", 4)
    if len(settling) != 2:
        raise FitError("settling wants a falling and a rising step")
    if settling[0][1] >= 0 or settling[1][1] <= 0:
        raise FitError("settling steps should fall, then rise")
    # One time constant that settles to 1 mV as the slower edge does
    column_tau = max(row[0] / math.log(abs(row[1]) / 1e-3) for row in settling)
    out_tau = max(row[2] / math.log(abs(row[3]) / 1e-3) for row in settling)
    if not 0 < column_tau < out_tau:
        raise FitError("column and buffer settling out of order")
    return {
        "kick_rise": need(found, "kick_rise_v"),
        "kick_fall": need(found, "kick_fall_v"),
        "pd_capacitance": CHARGE / -step,
        "column_tau": column_tau,
        "buffer_tau": out_tau - column_tau,
    }


def readings(found, prefix=""):
    """Row 0's buffer output settled at 10 pA and at 1 uA, in volts."""
    dark = need(found, f"{prefix}dark_out_v")
    bright = need(found, f"{prefix}bright_out_v")
    if not dark > bright:
        raise FitError(f"{prefix}dark_out_v {dark:.4f} V is not above "
                       f"{prefix}bright_out_v {bright:.4f} V")
    return {"dark": dark, "bright": bright}


def reading_agreement(model_figures, transistor_figures):
    """Model against transistors on row 0's readings after calibration, in mV."""
    model = readings(model_figures, "model_")
    transistors = readings(transistor_figures)
    return {f"agree_{light}_mv": 1000 * abs(model[light] - transistors[light])
            for light in ("dark", "bright")}


def all_parameters(outputs, vdd, temperature):
    """Every model parameter from the decks' outputs."""
    law = law_parameters(outputs["law"])
    parameters = {"vdd": vdd, "fit_temperature": temperature, "iref": IREF}
    parameters.update(law)
    parameters.update(warm_parameters(law, outputs["law_warm"]))
    parameters.update(amplifier_parameters(outputs["amplifier"], law))
    parameters.update(hold_parameters(outputs["hold"], outputs["hold_warm"]))
    parameters.update(select_parameters(outputs["select"]))
    parameters["preset_speed"] = preset_speed()
    return parameters


def preset_speed(path=ROOT / "spice" / "ref_mirror.sp"):
    """Tail current while preset is high over the tail otherwise, from the mirror's source units."""
    mirror = netlist.Subcircuit(pathlib.Path(path), "ref_mirror")
    units = collections.Counter(call.nodes[2] for call in mirror.calls.values()
                                if call.model == "ref_mirror_source")
    if not units["tail"]:
        raise RuntimeError(f"{path}: no ref_mirror_source unit on the tail")
    return (units["tail"] + units["preset_tail"]) / units["tail"]


def spiceinit(work):
    (work / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def run_deck(work, name, source, header, netlist, temperature=None, parameters=None):
    """One deck on the corner's header and netlist; returns its output."""
    lines = source.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    if temperature is not None:
        deck.append(f".temp {temperature}")
    for parameter, value in (parameters or {}).items():
        deck.append(f".param {parameter}={value:.10g}")
    deck.extend(lines[1:])
    path = work / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True,
                            text=True, timeout=900)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"ngspice failed on {name} (see {work / name}.log)")
    if re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FitError(f"ngspice reported an error on {name} (see {work / name}.log)")
    return result.stdout


def run_model(parameters, extra=(), binary=MODEL_BINARY):
    """One column through a burst, the recovery wait and the frames; returns its figures."""
    if not binary.exists():
        raise FitError(f"model binary {binary} is not built (make model)")
    arguments = [f"+{name}={value:.10g}" for name, value in sorted(parameters.items())]
    result = subprocess.run([str(binary)] + arguments + list(extra), capture_output=True,
                            text=True, timeout=300)
    if result.returncode != 0:
        raise FitError(f"model failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return figures(result.stdout)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "fit"
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 1
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    decks = ROOT / "benches" / "model"
    try:
        outputs = {
            "law": run_deck(work, "law", decks / "law.sp", header, netlist),
            "law_warm": run_deck(work, "law_warm", decks / "law.sp", header, netlist,
                                 temperature + WARMER_BY),
            "amplifier": run_deck(work, "amplifier", decks / "amplifier.sp", header, netlist),
            "hold": run_deck(work, "hold", decks / "hold.sp", header, netlist),
            "hold_warm": run_deck(work, "hold_warm", decks / "hold.sp", header, netlist,
                                  temperature + WARMER_BY),
            "select": run_deck(work, "select", decks / "select.sp", header, netlist),
        }
        parameters = all_parameters(outputs, vdd, temperature)
        (work / "parameters.args").write_text(
            "".join(f"+{name}={value:.10g}\n" for name, value in sorted(parameters.items())))
        reference = figures(run_deck(work, "core", ROOT / "benches" / "core.sp", header, netlist))
        transistors = need(reference, "cal_error_mv")
        # Row 0 read at 10 pA and 1 uA on the store that the core deck's calibration left
        store = need(reference, "store_at_readback_v")
        reading = figures(run_deck(work, "reading", decks / "reading.sp", header, netlist,
                                   parameters={"calibrated_store": store}))
        # Every row at the reference current, as the core's deck lights them
        uniform = run_model(parameters)
        agreement = reading_agreement(uniform, reading)
        # Rows at 10 pA and 1 uA in turn
        mixed = run_model(parameters, ["+mixed"])
        model_error = need(uniform, "model_cal_error_mv")
        shown = {
            "model_cal_error_mv": model_error,
            "model_burst_error_mv": need(uniform, "model_burst_error_mv"),
            "model_dark_out_v": need(uniform, "model_dark_out_v"),
            "model_bright_out_v": need(uniform, "model_bright_out_v"),
            "transistor_dark_out_v": need(reading, "dark_out_v"),
            "transistor_bright_out_v": need(reading, "bright_out_v"),
            "model_fpn_early_pct": need(uniform, "model_fpn_early_pct"),
            "model_fpn_interval_pct": need(uniform, "model_fpn_interval_pct"),
            "model_recovery_pct": need(mixed, "model_recovery_pct"),
            "model_frames_error_pct": need(mixed, "model_frames_error_pct"),
            "model_interval_drift_pct": need(mixed, "model_interval_drift_pct"),
            "model_interval_droop_mv": need(mixed, "model_interval_droop_mv"),
        }
    except (FitError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(parameters.items()):
        print(f"model parameter {name} {value:.6g}", file=sys.stderr)
    for name, value in shown.items():
        print(f"{name} = {value:.6f}" if name.endswith("_v") else f"{name} = {value:.4f}")
    print(f"transistor_cal_error_mv = {transistors:.4f}")
    print(f"agree_mv = {abs(model_error - transistors):.4f}")
    for name, value in agreement.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
