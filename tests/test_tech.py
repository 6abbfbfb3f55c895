# Technology tables

import shutil

import pytest

from doltile.tech import KIT, LAYER_FILE, RULE_FILE, RULES_USED, Tech, TechError, kit_path, read_layers, read_rules


def test_layers_from_kit(tech):
    expected = {("Activ", "drawing"): (1, 0), ("GatPoly", "drawing"): (5, 0), ("Cont", "drawing"): (6, 0),
                ("Metal1", "drawing"): (8, 0), ("Metal1", "pin"): (8, 2), ("Via1", "drawing"): (19, 0),
                ("Metal2", "drawing"): (10, 0), ("pSD", "drawing"): (14, 0), ("NWell", "drawing"): (31, 0)}
    for key, numbers in expected.items():
        layer = tech.layer(*key)
        assert (layer.number, layer.datatype) == numbers, key


def test_layers_agree_with_stream_map(tech):
    # The kit's stream map is a second, independent table of the same numbers
    mapping = {}
    for line in (kit_path() / "libs.tech/klayout/tech/sg13g2.map").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[1].startswith("NET"):
            mapping[fields[0]] = (int(fields[2]), int(fields[3]))
    compared = 0
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        if name in mapping:
            layer = tech.layer(name)
            assert (layer.number, layer.datatype) == mapping[name], name
            compared += 1
    assert compared >= 5


def test_rules_from_kit(tech):
    assert tech.rule("Gat.a") == pytest.approx(0.13)
    assert tech.rule("Cnt.a") == pytest.approx(0.16)
    assert tech.rule("LU.b") == pytest.approx(20.0)
    assert tech.grid == pytest.approx(0.005)
    for name in RULES_USED:
        assert tech.rule(name) >= 0


def test_unknown_rule_refused(tech):
    with pytest.raises(TechError, match="not one that doltile draws to"):
        tech.rule("Gat.zz")


def test_unknown_layer_refused(tech):
    with pytest.raises(TechError, match="not in the kit's layer table"):
        tech.layer("Metal9")


def test_wrong_kit_refused():
    with pytest.raises(TechError, match="nokit"):
        Tech(kit="nokit")


def test_missing_pdk_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        kit_path()


def test_missing_layer_file_refused(tmp_path):
    with pytest.raises(TechError, match="missing"):
        read_layers(tmp_path / "none.lyp")


@pytest.mark.parametrize("case", ["garbled_truncated.lyp", "garbled_source.lyp", "empty.lyp"])
def test_garbled_layer_file_refused(cases, case):
    with pytest.raises(TechError):
        read_layers(cases / case)


def test_truncated_copy_of_kit_layer_file_refused(tmp_path):
    text = (kit_path() / LAYER_FILE).read_text()
    copy = tmp_path / "cut.lyp"
    copy.write_text(text[: len(text) // 2])
    with pytest.raises(TechError, match="not valid XML"):
        read_layers(copy)


def test_missing_rule_file_refused(tmp_path):
    with pytest.raises(TechError, match="missing"):
        read_rules(tmp_path / "none.json")


def test_garbled_rule_file_refused(cases):
    with pytest.raises(TechError, match="garbled"):
        read_rules(cases / "garbled_rules.json")


def test_rule_file_lacking_a_used_rule_refused(tmp_path, cases):
    shutil.copy(kit_path() / LAYER_FILE, tmp_path / "layers.lyp")
    with pytest.raises(TechError, match="lacks rules .*Gat.a"):
        Tech(layer_file=tmp_path / "layers.lyp", rule_file=cases / "rules_without_gat_a.json")


def test_snap_rounds_up_to_grid(tech):
    assert tech.snap(0.1234) == pytest.approx(0.125)
    assert tech.snap(0.125) == pytest.approx(0.125)
    assert tech.on_grid(0.13) and not tech.on_grid(0.131)
