"""The crossings script's reading of signoff's output."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

OUTPUT = """\
vref tt temp=70.0: vref_v=0.58652, power_uw=9.45, noise_uv=4.4453
ota tt temp=70.0: offset_mv=0.5
ota tt temp=70.0 mismatch: offset_mv=-2.7281..8.3838(sigma 4.1)
row ota_offset, measured: 0.166543 mV (no limit) at tt temp=0.0 sample 1; 6 values from -2.7281 to 8.3838
"""


def test_nominal_and_mismatch_figures():
    found = crossings.parse(OUTPUT, ("vref", "ota"))
    assert found["vref"]["vref_v"] == (0.58652, 0.58652)
    assert found["vref"]["noise_uv"] == (4.4453, 4.4453)
    # the mismatch range replaces the nominal offset, lowest first
    assert found["ota"]["offset_mv"] == (-2.7281, 8.3838)


def test_missing_bench_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse(OUTPUT, ("vref", "calloop"))


def test_garbled_output_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse("vref tt: nothing here\n", ("vref",))


def test_limit_misses_named_either_way():
    passing = {"logresp": {"deviation_pct": (4.0, 4.0)}, "step": {"settle_ns": (90.0, 90.0)}}
    failing = {"logresp": {"deviation_pct": (12.0, 12.0)}, "step": {"settle_ns": (130.0, 130.0)}}
    assert crossings.misses({"a": passing}) == []
    found = crossings.misses({"a": passing, "b": failing})
    assert len(found) == 2 and all(text.endswith("at b (12)") or text.endswith("at b (130)")
                                   for text in found)
