"""Fit the column model to the transistors at one corner and compare the two.

Run by signoff as the command bench `model`: the fitting decks in benches/model
and the drawn core's deck run on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
parameters go to the model as plusargs, and the model's calibrated column at
the reference current is compared with the transistors'. Row 0 read at 10 pA
and 1 uA on the store that its calibration left is compared as well, at points
that the fit does not use.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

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


def law_parameters(text):
    """Log law, follower and buffer from the law deck."""
    found = figures(text)
    law = tagged(text, "law", 4)
    by_current = {round(math.log10(row[0])): row for row in law}
    for decade in (-10, -9, -8):
        if decade not in by_current:
            raise FitError(f"law has no point at 1e{decade} A")
    middle = [by_current[decade] for decade in (-10, -9, -8)]
    logs = [math.log10(row[0]) for row in middle]
    reference = by_current[-9]
    pd_reference = reference[1]
    parameters = {
        "vref": need(found, "reference_v"),
        "store_reference": need(found, "store_reference"),
        "pd_reference": pd_reference,
        "pd_per_store": (need(found, "read_pd_stepped") - pd_reference) / STORE_STEP,
        "pd_per_decade": -slope(logs, [row[1] for row in middle]),
        "calibration_shift": need(found, "calibrating_pd") - pd_reference,
        "column_reference": reference[2],
        "column_per_pd": slope([row[1] for row in middle], [row[2] for row in middle]),
        "buffer_offset": reference[3] - reference[2],
        "buffer_gain": slope([row[2] for row in law], [row[3] for row in law]),
    }
    if parameters["pd_per_decade"] <= 0:
        raise FitError("pd does not fall with current")
    dark = need(found, "dark_pd")
    parameters["dark_current"] = IREF * 10 ** (-(dark - pd_reference) / parameters["pd_per_decade"])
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
    # Preset adds a 16x leg to the 4x tail.
    parameters["preset_speed"] = 5.0
    return parameters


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
