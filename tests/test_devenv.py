import pytest

from navduo import devenv


def make_kit(root, processes=("TT", "SS", "FF"), osdi=True, name="asap7"):
    models = root / name / "models"
    (models / "ngspice").mkdir(parents=True)
    for process in processes:
        (models / "ngspice" / f"7nm_{process}.pm").write_text("* model card\n")
    if osdi:
        (models / "osdi").mkdir()
        (models / "osdi" / "bsimcmg.osdi").write_bytes(b"\0")
    return models


@pytest.mark.parametrize("corner, process", [("tt", "TT"), ("ss", "SS"), ("ff", "FF")])
def test_paths_follow_pdk_root(tmp_path, monkeypatch, corner, process):
    models = make_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    exports = devenv.layout(corner, tmp_path / "out")

    header = (tmp_path / "out" / "header.spice").read_text()
    spiceinit = (tmp_path / "out" / ".spiceinit").read_text()
    assert f".include {models / 'ngspice' / f'7nm_{process}.pm'}" in header.splitlines()
    assert f"osdi {models / 'osdi' / 'bsimcmg.osdi'}" in spiceinit.splitlines()
    assert "/opt/pdk" not in header + spiceinit
    assert exports["SIGNOFF_HEADER"] == str(tmp_path / "out" / "header.spice")


def test_relative_pdk_root_is_made_absolute(tmp_path, monkeypatch):
    models = make_kit(tmp_path / "kit")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "kit")
    devenv.layout("tt", tmp_path / "out")
    assert f".include {models / 'ngspice' / '7nm_TT.pm'}" in (tmp_path / "out" / "header.spice").read_text()


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(devenv.KitError, match="absent"):
        devenv.layout("tt", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(devenv.KitError, match="PDK_ROOT"):
        devenv.layout("tt", tmp_path / "out")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(devenv.KitError, match="PDK_ROOT"):
        devenv.layout("tt", tmp_path / "out")


def test_other_kit_in_the_folder_fails(tmp_path, monkeypatch):
    make_kit(tmp_path, name="nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(devenv.KitError, match="asap7"):
        devenv.layout("tt", tmp_path / "out")


def test_missing_card_or_osdi_fails(tmp_path, monkeypatch):
    make_kit(tmp_path / "cards", processes=("TT", "FF"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "cards"))
    with pytest.raises(devenv.KitError, match="7nm_SS.pm"):
        devenv.layout("ss", tmp_path / "out")

    make_kit(tmp_path / "no_osdi", osdi=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_osdi"))
    with pytest.raises(devenv.KitError, match="bsimcmg.osdi"):
        devenv.layout("tt", tmp_path / "out")


def test_command_exits_with_the_reason(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(SystemExit) as exit_info:
        devenv.main(["devenv", "tt", str(tmp_path / "out")])
    assert "absent" in str(exit_info.value.code)
    assert "export" not in capsys.readouterr().out


def test_unknown_corner_still_fails(tmp_path, monkeypatch):
    make_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(KeyError):
        devenv.layout("nocorner", tmp_path / "out")
