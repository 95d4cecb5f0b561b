import importlib.util
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
import vref_gen  # noqa: E402


def plot_layout():
    path = ROOT / "scripts" / "plot_layout.py"
    spec = importlib.util.spec_from_file_location("plot_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_list_of_blocks_is_alike():
    drawn = set(draw.CELLS)
    assert set(plot_layout().CELLS) == drawn
    for name in ("core", "shoal"):
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        assert set(config["library"]["cells"]) == drawn
        # a block with no layout would be left out of DRC, LVS and the extracted benches
        assert all(cell.get("layout") != "" for cell in config.get("cell", []))


def test_vref_gen_bars_are_the_schematic_resistors():
    lines = (ROOT / "spice" / "vref_gen.sp").read_text().splitlines()
    lengths = [float(re.search(r"\bl=([\d.]+)", line)[1]) for line in lines
               if line.startswith("XR")]
    assert len(lengths) == sum(1 for name in vref_gen.ORDER if name != "dummy")
    assert all("res_high_po_0p35" in line for line in lines if line.startswith("XR"))
    bars = [polygon for polygon in vref_gen.draw().cell.polygons
            if (polygon.layer, polygon.datatype) == (66, 13)]
    # one shorted dummy at each end of the row
    assert len(bars) == len(lengths) + 2
    for polygon in bars:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert abs(x1 - x0 - 0.35) < 1e-6
        assert all(abs(y1 - y0 - length) < 1e-6 for length in lengths)
