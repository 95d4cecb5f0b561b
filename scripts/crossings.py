#!/usr/bin/env python3
"""Run the short benches at the crossings of the supply, temperature and passive ranges into doc/crossings.md."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from shoal.kit import CONDITIONS  # noqa: E402

CONFIG = ROOT / "signoff" / "shoal.toml"
LIMITS = ROOT / "signoff" / "shoal.limits.toml"
WORK = ROOT / "build" / "crossings"

# crossing label, corner and the conditions moved away from it
SUPPLY_TEMPERATURE = (
    ("slow, 1.98 V", "slow", "vdd=1.98"),
    ("tt, 0 C", "tt", "temp=0"),
    ("tt, 70 C", "tt", "temp=70"),
)
# passives against transistors, each at its process corner's supply and temperature
PASSIVES = (
    ("fast, high RC", "fast_high_passives"),
    ("slow, low RC", "slow_low_passives"),
)
BENCHES = ("vref", "calloop", "calloop_ac", "step", "buffer_ac", "droop", "startup", "logresp", "ota")
PASSIVE_BENCHES = ("vref", "calloop", "calloop_ac", "step", "droop", "logresp")

# bench, figure, its label on the page, its limit, and the test of that limit where it has one
FIGURES = (
    ("vref", "vref_v", "vref (V)", "inside the window (Headroom)", None),
    ("calloop", "settle_us", "loop settling (us)", "at most 40", lambda value: value <= 40),
    ("calloop_ac", "phase_margin_deg", "loop phase margin (deg)", "at least 45",
     lambda value: value >= 45),
    ("step", "settle_ns", "buffer settling (ns)", "at most 125", lambda value: value <= 125),
    ("step", "sample_margin_ns", "sample margin (ns)", "above 0", lambda value: value > 0),
    ("step", "column_bright_v", "column at 1 uA (V)", "at least 0.1", lambda value: value >= 0.1),
    ("buffer_ac", "phase_margin_deg", "buffer phase margin (deg)", "at least 45",
     lambda value: value >= 45),
    ("droop", "droop_mv", "droop (mV)", "at most 2", lambda value: value <= 2),
    ("startup", "settle_us", "start-up (us)", "at most 200", lambda value: value <= 200),
    ("logresp", "deviation_pct", "log response (%)", "at most 10", lambda value: value <= 10),
    ("logresp", "vds_m2_10pa_mv", "Vds of M2 at 10 pA (mV)", "at least 3 UT", None),
    ("logresp", "vds_m1_10pa_mv", "Vds of M1 at 10 pA (mV)", "at least 4 UT", None),
    ("ota", "offset_mv", "OTA offset, three samples (mV)", "reported", None),
)
LIMIT_CHECKS = {(bench, name): check for bench, name, _, _, check in FIGURES if check}
LINE = re.compile(r"^(\w+) (\w+)(?: (.*?))?( mismatch)?: (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?")


class CrossingError(RuntimeError):
    pass


def parse(text, benches):
    """Figures of `signoff sim` output: {bench: {figure: (low, high)}}.

    A mismatch line gives a range and replaces the nominal line's value. A
    bench that printed nothing fails.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in benches:
            continue
        bench, mismatch, values = match.group(1), match.group(4), match.group(5)
        figures = found.setdefault(bench, {})
        for name, low, high in PAIR.findall(values):
            if mismatch or name not in figures:
                figures[name] = (float(low), float(high or low))
    missing = [bench for bench in benches if not found.get(bench)]
    if missing:
        raise CrossingError(f"no figures from {', '.join(missing)}")
    return found


def simulate(benches, corner, extra, out, config=CONFIG, cores=2):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", corner,
               "-j", str(cores), "--out", str(out)] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    if "Error" in result.stderr or not result.stdout.strip():
        raise CrossingError(f"{' '.join(command)} failed, see {out.name}.log")
    return parse(result.stdout, benches)


def passive_config():
    """A private copy of the configuration with the two passive corners added."""
    WORK.mkdir(parents=True, exist_ok=True)
    limits = LIMITS.read_text()
    for _, name in PASSIVES:
        process, vdd, temperature, passives, _ = CONDITIONS[name]
        limits += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\n'
                   f'temp = {temperature}\nres = "{passives}"\ncap = "{passives}"\n')
    limits_copy = WORK / "passives.limits.toml"
    limits_copy.write_text(limits)
    config = CONFIG.read_text().replace(f'include = "{LIMITS.relative_to(ROOT)}"',
                                        f'include = "{limits_copy.relative_to(ROOT)}"', 1)
    if str(limits_copy.relative_to(ROOT)) not in config:
        raise CrossingError(f"{CONFIG} does not include {LIMITS.relative_to(ROOT)}")
    copy = WORK / "passives.toml"
    copy.write_text(config)
    return copy


def cell(figures, bench, name):
    if bench not in figures:
        return "not run"
    if name not in figures[bench]:
        return "not printed"
    low, high = figures[bench][name]
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def misses(columns):
    found = []
    for label, figures in columns.items():
        for (bench, name), holds in LIMIT_CHECKS.items():
            if bench in figures and name in figures[bench]:
                low, high = figures[bench][name]
                if not (holds(low) and holds(high)):
                    found.append(f"{bench} {name} at {label} ({cell(figures, bench, name)})")
    return found


def table(columns):
    labels = list(columns)
    rows = ["| Bench, figure | " + " | ".join(labels) + " | Limit |",
            "|---" * (len(labels) + 2) + "|"]
    for bench, name, text, limit, _ in FIGURES:
        if not any(bench in columns[label] for label in labels):
            continue
        rows.append(f"| {bench}, {text} | "
                    + " | ".join(cell(columns[label], bench, name) for label in labels)
                    + f" | {limit} |")
    return rows


def write(supply_columns, passive_columns, netlist):
    missed = misses({**supply_columns, **passive_columns})
    if missed:
        verdict = "These miss their limits: " + "; ".join(missed) + "."
    else:
        verdict = "Every figure with a limit meets it at every crossing."
    text = f"""# Crossings

Generated by scripts/crossings.py (`make crossings`), which runs each block's short bench once at
the crossings of the specification's supply, temperature and passive ranges, outside CI, on
{netlist}. The corners already put the slow process cold and at the low supply, the fast process hot
at both supplies, so the crossings put the slow process at the high supply and the typical process
at each end of the temperature range (`signoff sim signoff/shoal.toml BENCH --corner C --at X`).
vref comes from vref_gen in every run. At the supply and temperature crossings a bench with rows over
mismatch draws their samples, three for ota and calloop and twenty for vref, and its cells give the
lowest and highest figure. The two passive corners are named by no row, so vref and calloop run
there on nominal devices.

{chr(10).join(table(supply_columns))}

For passives against transistors, a private copy of the configuration adds two corners, fast
transistors with high resistance and capacitance and slow transistors with low ones, each at the
supply and temperature of its process corner.

{chr(10).join(table(passive_columns))}

{verdict}

The window that these levels of vref must fall in, at the same crossings, is on the headroom page.
"""
    (ROOT / "doc" / "crossings.md").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematics instead of the extracted layouts")
    parser.add_argument("-j", type=int, default=4, help="cores")
    arguments = parser.parse_args()
    extra = ["--schematic"] if arguments.schematic else []
    netlist = "the schematics" if arguments.schematic else "the extracted layouts"
    WORK.mkdir(parents=True, exist_ok=True)
    try:
        supply_columns = {}
        for label, corner, condition in SUPPLY_TEMPERATURE:
            out = WORK / re.sub(r"\W+", "_", label).strip("_")
            supply_columns[label] = simulate(BENCHES, corner, ["--at", condition, *extra], out,
                                             cores=arguments.j)
        config = passive_config()
        passive_columns = {}
        for label, corner in PASSIVES:
            out = WORK / corner
            passive_columns[label] = simulate(PASSIVE_BENCHES, corner, extra, out, config,
                                              cores=arguments.j)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    write(supply_columns, passive_columns, netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
