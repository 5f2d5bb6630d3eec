# ------------------------------------------------------------------------------
# test_kit.py: kit paths, layer numbers and corners
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from llascasizer import kit as kitmod

KIT_NAME = "ihp-sg13g2"

# GDS numbers of the IHP SG13G2 layer map
KNOWN_LAYERS = {
    "Activ.drawing":     (1, 0),
    "GatPoly.drawing":   (5, 0),
    "Metal5.drawing":    (67, 0),
    "TopMetal1.drawing": (126, 0),
    "MIM.drawing":       (36, 0),
    "Vmim.drawing":      (129, 0),
}


def kit_tree(root, kit, layer_file=None, skip=()):
    """A kit folder under root that links to the real kit's files."""
    tree = root / KIT_NAME
    models = tree / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    links = {
        models / "cornerMOSlv.lib": kit.mos_lib,
        models / "cornerCAP.lib": kit.cap_lib,
        tree / "libs.tech" / "ngspice" / ".spiceinit": kit.spiceinit,
        tree / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp": layer_file or kit.layer_file,
    }
    for link, target in links.items():
        if link.name in skip:
            continue
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(Path(target).resolve())
    return root


# ------------------------------------------------------------------------------
# normal load
# ------------------------------------------------------------------------------
def test_load_finds_models_and_spiceinit(kit):
    assert kit.name == KIT_NAME
    assert kit.mos_lib.is_file() and kit.mos_lib.name == "cornerMOSlv.lib"
    assert kit.cap_lib.is_file() and kit.cap_lib.name == "cornerCAP.lib"
    assert kit.spiceinit.is_file()
    assert kit.layer_file.is_file()


@pytest.mark.parametrize("name, number", KNOWN_LAYERS.items())
def test_layer_numbers(kit, name, number):
    assert kit.layer(name) == number


def test_every_project_layer_is_read(kit):
    for name in kitmod.LAYER_NAMES:
        layer, datatype = kit.layer(name)
        assert layer >= 0 and datatype >= 0


def test_unknown_layer_fails(kit):
    with pytest.raises(kitmod.KitError, match="Metal9.drawing"):
        kit.layer("Metal9.drawing")


def test_load_from_environment(monkeypatch, kit):
    monkeypatch.setenv("PDK", KIT_NAME)
    monkeypatch.setenv("PDK_ROOT", str(kit.root.parent))
    assert kitmod.load().root == kit.root


# ------------------------------------------------------------------------------
# kit name and PDK_ROOT
# ------------------------------------------------------------------------------
def test_unknown_kit_is_named(kit):
    with pytest.raises(kitmod.KitError, match="'nokit'"):
        kitmod.load("nokit", str(kit.root.parent))


def test_unknown_kit_from_environment(monkeypatch, kit):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("PDK_ROOT", str(kit.root.parent))
    with pytest.raises(kitmod.KitError, match="'nokit'"):
        kitmod.load()


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitmod.KitError, match="PDK_ROOT"):
        kitmod.load(KIT_NAME)


def test_pdk_root_empty_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kitmod.KitError, match=KIT_NAME):
        kitmod.load(KIT_NAME)


def test_pdk_root_missing_folder_fails(tmp_path):
    with pytest.raises(kitmod.KitError):
        kitmod.load(KIT_NAME, str(tmp_path / "absent"))


# ------------------------------------------------------------------------------
# incomplete or garbled kit
# ------------------------------------------------------------------------------
def test_linked_kit_tree_loads(tmp_path, kit):
    root = kit_tree(tmp_path, kit)
    assert kitmod.load(KIT_NAME, str(root)).layer("Activ.drawing") == (1, 0)


@pytest.mark.parametrize("missing", ["cornerMOSlv.lib", "cornerCAP.lib", ".spiceinit", "sg13g2.lyp"])
def test_kit_file_missing_fails(tmp_path, kit, missing):
    root = kit_tree(tmp_path, kit, skip=(missing,))
    with pytest.raises(kitmod.KitError, match=missing.replace(".", r"\.")):
        kitmod.load(KIT_NAME, str(root))


def test_garbled_layer_file_fails(cases_dir):
    with pytest.raises(kitmod.KitError, match="lacks"):
        kitmod.read_layers(cases_dir / "garbled.lyp")


def test_kit_with_garbled_layer_file_fails(tmp_path, kit, cases_dir):
    root = kit_tree(tmp_path, kit, layer_file=cases_dir / "garbled.lyp")
    with pytest.raises(kitmod.KitError, match="Activ.drawing"):
        kitmod.load(KIT_NAME, str(root))


def test_empty_layer_file_fails(tmp_path):
    empty = tmp_path / "empty.lyp"
    empty.write_text("")
    with pytest.raises(kitmod.KitError):
        kitmod.read_layers(empty)


# ------------------------------------------------------------------------------
# spiceinit and corners
# ------------------------------------------------------------------------------
def test_place_spiceinit(tmp_path, kit):
    path = kit.place_spiceinit(tmp_path / "run")
    assert path == tmp_path / "run" / ".spiceinit"
    assert path.read_bytes() == kit.spiceinit.read_bytes()


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_mos_corner(kit, process):
    assert kit.mos_corner(process) == f"mos_{process}"


@pytest.mark.parametrize("process", ["xx", "", "TT", "mos_tt"])
def test_unknown_mos_corner_fails(kit, process):
    with pytest.raises(kitmod.KitError, match="corner"):
        kit.mos_corner(process)


@pytest.mark.parametrize("process, cap", [("tt", "cap_typ"), ("ss", "cap_wcs"), ("ff", "cap_bcs")])
def test_model_lines(kit, process, cap):
    mos_line, cap_line = kit.model_lines(process)
    assert mos_line.split()[0] == ".lib" and mos_line.split()[-1] == f"mos_{process}"
    assert Path(mos_line.split()[1]) == kit.mos_lib
    assert cap_line.split()[-1] == cap
    assert Path(cap_line.split()[1]) == kit.cap_lib


def test_environment_has_one_thread(kit):
    env = kit.environment()
    assert env["OMP_NUM_THREADS"] == "1"
    assert env["PDK"] == KIT_NAME
    assert os.path.samefile(env["PDK_ROOT"], kit.root.parent)


# ------------------------------------------------------------------------------
# mismatch coefficients
# ------------------------------------------------------------------------------
def test_mismatch_coefficients_from_the_kit(kit):
    assert kit.mismatch("nmos") == (0.0039, 0.005)
    assert kit.mismatch("pmos") == (0.0022, 0.0033)


def test_missing_mismatch_library_fails(tmp_path):
    empty = kitmod.Kit("ihp-sg13g2", tmp_path)
    with pytest.raises(kitmod.KitError, match="mismatch library .* is missing"):
        empty.mismatch("nmos")


@pytest.mark.parametrize("line", [".param sg13g2_lv_nmos_delvto_mm  = 4mV", "* sg13g2_lv_nmos_delvto_mm = 0.0039"])
def test_garbled_mismatch_coefficient_fails(tmp_path, line):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(f"{line}\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n")
    with pytest.raises(kitmod.KitError, match="no sg13g2_lv_nmos_delvto_mm"):
        kitmod.Kit("ihp-sg13g2", tmp_path).mismatch("nmos")
