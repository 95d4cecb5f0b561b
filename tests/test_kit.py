from pathlib import Path

import pytest

from shoal import kit


def test_model_lines_name_the_corner_sections(tmp_path):
    lines = kit.model_lines("slow", tmp_path, extra=("diodes",))
    models = tmp_path / "libs.tech" / "combined" / "continuous"
    assert f".include {models}/parameters_fet_ss.spice" in lines
    assert f".include {models}/parameters_res_high.spice" in lines
    assert f".include {models}/models_diodes.spice" in lines
    assert lines[-1] == ".temp 0"


def test_model_lines_without_extra_files(tmp_path):
    lines = kit.model_lines("fast", tmp_path)
    assert not any("models_diodes" in line for line in lines)
    assert ".temp 70" in lines


def test_folder_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.folder()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no sky130A"):
        kit.folder()
    models = Path(tmp_path) / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_fet.spice").write_text("")
    assert kit.folder() == Path(tmp_path) / "sky130A"
