"""The kit's corner sections for decks that skip the .lib call, and one-thread ngspice runs."""

import os
import subprocess
from pathlib import Path

# process, supply, temperature, resistor and capacitor sections
CORNERS = {
    "tt": ("tt", 1.8, 27.0, "nom", "nom"),
    "slow": ("ss", 1.62, 0.0, "high", "high"),
    "fast": ("ff", 1.98, 70.0, "low", "low"),
    "fast_low": ("ff", 1.62, 70.0, "low", "low"),
}

# crossings of the specification's ranges that the corners leave out, for the sizing scripts
CROSSINGS = {
    "slow_high_supply": ("ss", 1.98, 0.0, "high", "high"),
    "typical_cold": ("tt", 1.8, 0.0, "nom", "nom"),
    "typical_hot": ("tt", 1.8, 70.0, "nom", "nom"),
    "fast_high_passives": ("ff", 1.98, 70.0, "high", "high"),
    "slow_low_passives": ("ss", 1.62, 0.0, "low", "low"),
}
CONDITIONS = {**CORNERS, **CROSSINGS}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class KitError(RuntimeError):
    """No kit under PDK_ROOT, or an ngspice run that failed."""


def folder():
    """sky130A under PDK_ROOT, checked for the combined models."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not (kit / "libs.tech" / "combined" / "continuous" / "models_fet.spice").is_file():
        raise KitError(f"no sky130A models under {root}")
    return kit


def model_lines(corner, kit=None, extra=()):
    """The corner's sections and its temperature, as deck lines.

    They are the continuous sections that the kit's .lib call would read,
    without its 12 s of parsing. extra names further model files, such as
    "diodes" or "capacitors". The legacy files that the .lib call adds hold
    no model of the column's devices.
    """
    process, _, temp, res, cap = CONDITIONS[corner]
    models = (kit or folder()) / "libs.tech" / "combined" / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {models}/parameters_fet_{process}.spice",
        f".include {models}/parameters_res_{res}.spice",
        f".include {models}/parameters_cap_{cap}.spice",
        f".include {models}/models_global.spice",
        f".include {models}/models_fet.spice",
    ]
    lines += [f".include {models}/models_{name}.spice" for name in extra]
    lines += [".option gmin=1e-15 wnflag=1", f".temp {temp:g}"]
    return lines


def run(deck, text):
    """Write a deck and run ngspice on it in its folder; the log is its output."""
    deck = Path(deck)
    deck.parent.mkdir(parents=True, exist_ok=True)
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "error" in text.lower().replace("errors: 0", ""):
        raise KitError(f"ngspice failed on {deck}, see {log.name}")
    return text
