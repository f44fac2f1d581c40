import json

import pytest

from usher.kit import Kit, KitError, default_kit

from conftest import copy_kit


def test_rules_match_the_kit_documentation():
    kit = default_kit()
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("M1_b") == pytest.approx(0.18)
    assert kit.rule("LU_a") == pytest.approx(20.0)
    assert kit.rule("Act_a") == pytest.approx(0.15)


def test_layers_match_the_kit_layer_map():
    kit = default_kit()
    assert (kit.layer("Activ").number, kit.layer("Activ").datatype) == (1, 0)
    assert (kit.layer("Metal1").number, kit.layer("Metal1").datatype) == (8, 0)
    assert (kit.layer("prBoundary", "boundary").number, kit.layer("prBoundary", "boundary").datatype) == (189, 4)


def test_missing_rule_is_named():
    with pytest.raises(KitError, match="Cnt_zz"):
        default_kit().rule("Cnt_zz")


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        Kit(name="nokit")


def test_missing_kit_root_is_named(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        Kit(root=tmp_path / "absent")


def test_a_rule_missing_from_the_kit_file_fails(tmp_path):
    root = copy_kit(tmp_path)
    path = root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    data = json.loads(path.read_text())
    del data["techParams"]["M1_b"]
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match="M1_b"):
        Kit(root=root).rule("M1_b")


def test_a_garbled_rule_file_fails(tmp_path):
    root = copy_kit(tmp_path)
    path = root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    path.write_text("{ not json")
    with pytest.raises(KitError, match="techParams"):
        Kit(root=root)


def test_a_garbled_rule_value_fails(tmp_path):
    root = copy_kit(tmp_path)
    path = root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    data = json.loads(path.read_text())
    data["techParams"]["Cnt_a"] = "wide"
    path.write_text(json.dumps(data))
    with pytest.raises(KitError, match="Cnt_a"):
        Kit(root=root).rule("Cnt_a")
