import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from shoal import gmid

CASES = Path(__file__).parent / "cases"

# the model behind nfet_case_tt.npz (tests/cases/make_gmid_case.py)
SLOPE_TIMES_UT = 1.4 * 8.617333262e-5 * 300.15


def specific_density(length):
    return 2e-7 / length


def expected_vgs(inversion, length, vds, vsb):
    threshold = 0.40 + 0.05 / length - 0.04 * vds + 0.2 * vsb
    q = (math.sqrt(1 + 4 * inversion) - 1) / 2
    return threshold + SLOPE_TIMES_UT * (2 * q + math.log(q))


def expected_gm_id(inversion):
    return 2 / (SLOPE_TIMES_UT * (1 + math.sqrt(1 + 4 * inversion)))


@pytest.fixture
def case():
    return gmid.table("nfet_case", "tt", folder=CASES)


def test_vgs_at_grid_point(case):
    density = specific_density(1.0)
    assert case.point(density, 1.0, 0.1, 0.0).vgs == pytest.approx(
        expected_vgs(1.0, 1.0, 0.1, 0.0), abs=1e-3)


@pytest.mark.parametrize("length, vds, vsb", [
    (0.5, 0.1, 0.0), (1.0, 0.9, 0.0), (1.0, 0.1, 1.0), (0.5, 0.9, 1.0)])
def test_each_axis_lands_on_its_own_sweep(case, length, vds, vsb):
    density = 3e-7
    inversion = density / specific_density(length)
    assert gmid.vgs("nfet_case", "tt", density, length, vds, vsb, folder=CASES) == \
        pytest.approx(expected_vgs(inversion, length, vds, vsb), abs=1e-3)


def test_vds_and_vsb_between_sweeps(case):
    density = 1e-8
    value = case.point(density, 1.0, 0.5, 0.5).vgs
    assert value == pytest.approx(expected_vgs(0.05, 1.0, 0.5, 0.5), abs=1e-3)


def test_weak_inversion_step_per_factor_of_two(case):
    low = case.point(1e-11, 1.0, 0.9, 0.0).vgs
    high = case.point(2e-11, 1.0, 0.9, 0.0).vgs
    assert high - low == pytest.approx(SLOPE_TIMES_UT * math.log(2), rel=0.02)


@pytest.mark.parametrize("inversion", [0.001, 1.0, 20.0])
def test_gm_id(case, inversion):
    density = inversion * specific_density(0.5)
    value = gmid.gm_id("nfet_case", "tt", density, 0.5, 0.1, 0.0, folder=CASES)
    assert value == pytest.approx(expected_gm_id(inversion), rel=0.01)


def test_gm_and_gds_per_width(case):
    density = specific_density(0.5)
    point = case.point(density, 0.5, 0.9, 0.0)
    assert point.gm == pytest.approx(expected_gm_id(1.0) * density, rel=0.01)
    assert gmid.gds("nfet_case", "tt", density, 0.5, 0.9, 0.0, folder=CASES) == \
        pytest.approx(0.4 * density, rel=1e-6)
    assert point.gmbs_id == pytest.approx(0.25 * expected_gm_id(1.0), rel=0.01)


def test_gate_capacitance_per_width(case):
    density = 2 * specific_density(1.0)
    q = (math.sqrt(9) - 1) / 2
    point = case.point(density, 1.0, 0.9, 0.0)
    assert point.cgs == pytest.approx(8e-15 * q / (q + 1) + 0.3e-15, rel=0.01)
    assert point.cgb == pytest.approx(2e-15 / (q + 1), rel=0.01)
    assert point.cgg == pytest.approx(point.cgs + point.cgd + point.cgb, rel=1e-6)


@pytest.mark.parametrize("inversion", [0.05, 1.0, 10.0])
def test_inversion_level(case, inversion):
    density = inversion * specific_density(1.0)
    value = gmid.inversion("nfet_case", "tt", density, 1.0, 0.9, 0.0, folder=CASES)
    assert value == pytest.approx(inversion, rel=0.05, abs=0.005)


def test_density_inverts_vgs(case):
    point = case.point(5e-8, 0.5, 0.3, 0.2)
    assert case.density(point.vgs, 0.5, 0.3, 0.2) == pytest.approx(5e-8, rel=0.01)
    assert case.density(point.vgs + SLOPE_TIMES_UT * math.log(10), 0.5, 0.3, 0.2) > 2.5e-7


def test_thermal_voltage(case):
    assert case.thermal_voltage == pytest.approx(0.025865, abs=1e-5)


@pytest.mark.parametrize("arguments", [
    (1e-8, 0.7, 0.5, 0.0),
    (1e-8, 1.0, 0.05, 0.0),
    (1e-8, 1.0, 1.0, 0.0),
    (1e-8, 1.0, 0.5, -0.1),
    (1e-8, 1.0, 0.5, 1.2),
    (1e-16, 1.0, 0.1, 1.0),
    (1e-3, 0.5, 0.1, 0.0),
    (0.0, 1.0, 0.5, 0.0),
    (-1e-8, 1.0, 0.5, 0.0),
])
def test_point_outside_table_fails(case, arguments):
    with pytest.raises(gmid.GmidError):
        case.point(*arguments)


def test_gate_voltage_outside_table_fails(case):
    with pytest.raises(gmid.GmidError):
        case.density(1.5, 1.0, 0.5, 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.table("nfet_case", "tt", folder=tmp_path)
    with pytest.raises(gmid.GmidError):
        gmid.vgs("nfet_case", "slow", 1e-8, 1.0, 0.5, folder=CASES)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_case_tt.npz").write_text("id,gm\n1,2\n")
    with pytest.raises(gmid.GmidError):
        gmid.table("nfet_case", "tt", folder=tmp_path)


@pytest.mark.parametrize("change", ["drop", "shape", "nan"])
def test_incomplete_table_fails(tmp_path, change):
    with np.load(CASES / "nfet_case_tt.npz") as data:
        contents = {key: data[key] for key in data.files}
    if change == "drop":
        del contents["gm"]
    elif change == "shape":
        contents["id"] = contents["id"][..., :-1]
    else:
        contents["gds"][0, 0, 0, 5] = np.nan
    np.savez(tmp_path / "nfet_case_tt.npz", **contents)
    with pytest.raises(gmid.GmidError):
        gmid.table("nfet_case", "tt", folder=tmp_path)


def test_table_under_wrong_name_fails(tmp_path):
    shutil.copy(CASES / "nfet_case_tt.npz", tmp_path / "nfet_other_tt.npz")
    with pytest.raises(gmid.GmidError):
        gmid.table("nfet_other", "tt", folder=tmp_path)


# finger width tables

NARROW_SHIFT = 0.03


def test_finger_width_table_is_selected():
    narrow = gmid.table("nfet_case", "tt", folder=CASES, width=1.0)
    assert narrow.width == 1.0
    density = 3e-7
    inversion = density / specific_density(1.0)
    assert narrow.point(density, 1.0, 0.9, 0.0).vgs == pytest.approx(
        expected_vgs(inversion, 1.0, 0.9, 0.0) + NARROW_SHIFT, abs=1e-3)


def test_general_table_serves_its_own_width():
    assert gmid.table("nfet_case", "tt", folder=CASES, width=5.0).path.name == "nfet_case_tt.npz"
    assert gmid.table("nfet_case", "tt", folder=CASES).width == 5.0


def test_width_not_swept_fails():
    with pytest.raises(gmid.GmidError, match="finger width of 2"):
        gmid.table("nfet_case", "tt", folder=CASES, width=2.0)


def test_length_not_drawn_at_a_finger_width_fails():
    narrow = gmid.table("nfet_case", "tt", folder=CASES, width=1.0)
    with pytest.raises(gmid.GmidError):
        narrow.point(1e-8, 0.5, 0.9, 0.0)


def test_table_under_wrong_width_fails(tmp_path):
    shutil.copy(CASES / "nfet_case_tt.npz", tmp_path / "nfet_case_w1_tt.npz")
    with pytest.raises(gmid.GmidError, match="not 1 um"):
        gmid.table("nfet_case", "tt", folder=tmp_path, width=1.0)


def test_for_mosfet_uses_finger_width():
    from shoal.netlist import Mosfet
    device = Mosfet("XM1", "d", "g", "s", "b", "nfet_case", 4.0, 1.0, 4)
    assert gmid.for_mosfet(device, "tt", folder=CASES).width == 1.0


# rawfile reader of the table script

def table_script():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "scripts" / "gmid_tables.py"
    spec = importlib.util.spec_from_file_location("gmid_tables", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_raw(path, names, table, points=None, flags="real"):
    rows = [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header = "\n".join([
        "Title: case", "Plotname: DC transfer characteristic", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {points or table.shape[0]}",
        "Variables:", *rows, "Binary:", ""])
    path.write_bytes(header.encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_reader(tmp_path):
    names = ["v(v-sweep)", "@m.x1.m1[gm]", "i(@m.x1.m1[id])"]
    table = np.array([[0.0, 1e-6, 2e-9], [0.5, 3e-6, 7e-9]])
    write_raw(tmp_path / "case.raw", names, table)
    scale, values = table_script().read_raw(tmp_path / "case.raw",
                                            ["@m.x1.m1[id]", "@M.X1.M1[GM]"])
    assert scale.tolist() == [0.0, 0.5]
    assert values["@m.x1.m1[id]"].tolist() == [2e-9, 7e-9]
    assert values["@M.X1.M1[GM]"].tolist() == [1e-6, 3e-6]


@pytest.mark.parametrize("fault", ["missing", "truncated", "vector", "complex", "text"])
def test_raw_reader_fails_on_bad_input(tmp_path, fault):
    names = ["v(v-sweep)", "@m.x1.m1[gm]"]
    table = np.array([[0.0, 1e-6], [0.5, 3e-6]])
    path = tmp_path / "case.raw"
    wanted = ["@m.x1.m1[gm]"]
    if fault == "truncated":
        write_raw(path, names, table, points=3)
    elif fault == "vector":
        write_raw(path, names, table)
        wanted = ["@m.x1.m1[id]"]
    elif fault == "complex":
        write_raw(path, names, table, flags="complex")
    elif fault == "text":
        path.write_text("Title: case\nValues:\n0 0.0\n")
    with pytest.raises(RuntimeError):
        table_script().read_raw(path, wanted)


def test_curve_per_width_between_sweeps(case):
    vgs, cgd = case.curve("cgd", 1.0, 0.5, 0.5)
    assert vgs.size == 61
    assert np.allclose(cgd, 0.3e-15)
    _, current = case.curve("id", 0.5, 0.9, 0.0)
    index = int(np.argmin(np.abs(vgs - 0.8)))
    expected = case.density(vgs[index], 0.5, 0.9, 0.0)
    assert current[index] == pytest.approx(expected, rel=0.01)


def test_curve_of_unknown_quantity_fails(case):
    with pytest.raises(gmid.GmidError):
        case.curve("cbd", 1.0, 0.5, 0.0)


# native device

def native_netlist(path, length):
    path.write_text(
        ".subckt native d g s\n"
        f"XM1 d g s vss sky130_fd_pr__nfet_03v3_nvt w=10 l={length} nf=2\n"
        ".ends native\n")
    return path


def test_native_sweeps_stay_inside_its_model(tmp_path):
    script = table_script()
    sweeps = script.drawn_sweeps("nfet_03v3_nvt", [native_netlist(tmp_path / "a.sp", 0.7)])
    assert list(sweeps) == [5.0]
    assert min(sweeps[5.0]) >= 0.5 and max(sweeps[5.0]) <= 0.908
    assert script.gate_sweep("nfet_03v3_nvt")[0] < script.gate_sweep("nfet_01v8")[0]


def test_native_length_outside_its_model_fails(tmp_path):
    with pytest.raises(ValueError, match="L = 1 um"):
        table_script().drawn_sweeps("nfet_03v3_nvt", [native_netlist(tmp_path / "a.sp", 1)])


# current read along the sweep

@pytest.mark.parametrize("vgs, vsb", [(0.3, 0.0), (0.6, 1.0), (0.9, 0.0)])
def test_sweep_density_matches_density_on_a_sweep(case, vgs, vsb):
    density = case.density(vgs, 1.0, 0.5, vsb)
    assert case.sweep_density(vgs, 1.0, 0.5, vsb) == pytest.approx(density, rel=0.01)


def test_sweep_density_at_the_top_between_sweeps(case):
    top = case.vgs[-1]
    with pytest.raises(gmid.GmidError):
        case.density(top, 1.0, 0.5, 0.25)
    value = case.sweep_density(top, 1.0, 0.5, 0.25)
    assert case.sweep_density(top, 1.0, 0.5, 1.0) < value < case.sweep_density(top, 1.0, 0.5, 0.0)
    with pytest.raises(gmid.GmidError):
        case.sweep_density(top + 0.1, 1.0, 0.5, 0.25)
