"""Tests of the tech file loaders."""

import pytest

from hardlib import tech

CASES = tech.ROOT / "tests" / "cases"


def edited(tmp_path, source, old, new):
    """Copy a real tech file with one text changed."""
    text = source.read_text()
    assert old in text, f"{old!r} is not in {source}"
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def write_kit_map(pdk_root, entries):
    """Write a small layer properties file where the kit keeps its own."""
    path = pdk_root / "ihp-sg13g2" / tech.KITS["ihp-sg13g2"]
    path.parent.mkdir(parents=True)
    items = "".join("<properties>" + ("" if name is None else f"<name>{name}</name>")
                    + f"<source>{source}</source></properties>" for name, source in entries)
    path.write_text(f"<layer-properties>{items}</layer-properties>")
    return path


def test_real_files_load():
    print("checking tech/template.toml, tech/rules.toml and tech/layers.toml load")
    template = tech.load_template()
    rules = tech.load_rules(kit=template.kit)
    layers = tech.load_layers()
    assert template.site_name == "mvh_site"
    assert (template.site_width, template.height) == (0.48, 5.04)
    assert rules["Gat.a3"] == 0.45 and rules.cite("Gat.a3") == "Gat.a3 (5.8)"
    assert layers["Metal1.pin"] == (8, 2)
    assert all(name in layers for name in tech.LAYERS_USED)


@pytest.mark.parametrize("loader", [tech.load_template, tech.load_rules, tech.load_layers])
def test_missing_file(tmp_path, loader):
    print(f"checking {loader.__name__} on a missing file")
    with pytest.raises(tech.TechError, match="absent.toml: file not found"):
        loader(tmp_path / "absent.toml")


def test_rule_value_string(tmp_path):
    path = edited(tmp_path, tech.TECH / "rules.toml", "value = 0.45\n", 'value = "0.45"\n')
    with pytest.raises(tech.TechError, match=r"rule Gat.a3: 'value' must be a number, found '0.45'"):
        tech.load_rules(path)


def test_rule_without_section(tmp_path):
    path = edited(tmp_path, tech.TECH / "rules.toml", 'section = "5.8"\n', "")
    with pytest.raises(tech.TechError, match="rule 'Gat.a3' has no section"):
        tech.load_rules(path)


def test_unknown_rule_name():
    with pytest.raises(tech.TechError, match="rule 'Gat.zz' is not in the rule table"):
        tech.load_rules()["Gat.zz"]


def test_template_width_string(tmp_path):
    path = edited(tmp_path, tech.TECH / "template.toml", "width_um = 0.48\n", 'width_um = "0.48"\n')
    with pytest.raises(tech.TechError, match=r"template.toml \[site\]: 'width_um' must be a number, found '0.48'"):
        tech.load_template(path)


def test_template_site_name_not_text(tmp_path):
    path = edited(tmp_path, tech.TECH / "template.toml", 'name = "mvh_site"', "name = 5")
    with pytest.raises(tech.TechError, match="template.toml"):
        tech.load_template(path)


def test_template_missing_table(tmp_path):
    path = edited(tmp_path, tech.TECH / "template.toml", "[rails]", "[rail]")
    with pytest.raises(tech.TechError, match=r"missing table \[rails\]"):
        tech.load_template(path)


def test_template_well_outside_row(tmp_path):
    path = edited(tmp_path, tech.TECH / "template.toml", "nwell_bottom_um = 2.10", "nwell_bottom_um = 5.04")
    with pytest.raises(tech.TechError, match="NWell bottom 5.04 um lies outside the row"):
        tech.load_template(path)


@pytest.mark.parametrize("bottom, inside", [(0.0, False), (-0.005, False), (0.005, True),
                                            (5.035, True), (5.04, False)])
def test_template_well_edges(tmp_path, bottom, inside):
    print(f"checking an NWell bottom at {bottom} um is {'accepted' if inside else 'refused'}")
    path = edited(tmp_path, tech.TECH / "template.toml", "nwell_bottom_um = 2.10", f"nwell_bottom_um = {bottom}")
    if inside:
        assert tech.load_template(path).nwell_bottom == bottom
    else:
        with pytest.raises(tech.TechError, match=f"NWell bottom {bottom} um lies outside the row"):
            tech.load_template(path)


@pytest.mark.parametrize("layers", ['["ThickGateOx", 5]', '["ThickGateOx", ""]', '"ThickGateOx"', "3"])
def test_template_cover_not_layer_names(tmp_path, layers):
    print(f"checking cover layers = {layers} is refused")
    path = edited(tmp_path, tech.TECH / "template.toml", 'layers = ["ThickGateOx", "DigiBnd", "prBoundary"]',
                  f"layers = {layers}")
    with pytest.raises(tech.TechError, match=r"\[cover\]: 'layers' must be a list of layer names"):
        tech.load_template(path)


@pytest.mark.parametrize("entry", ["[8]", "[8, 2, 0]", '["8", 2]', "[8, true]", "8"])
def test_layer_entry_not_pair(tmp_path, entry):
    print(f"checking Metal1.pin = {entry} is refused")
    path = edited(tmp_path, tech.TECH / "layers.toml", '"Metal1.pin" = [8, 2]', f'"Metal1.pin" = {entry}')
    with pytest.raises(tech.TechError, match=r"layer 'Metal1.pin' must be \[layer, datatype\]"):
        tech.load_layers(path)


def test_layer_missing(tmp_path):
    path = edited(tmp_path, tech.TECH / "layers.toml", '"Via1.drawing" = [19, 0]\n', "")
    with pytest.raises(tech.TechError, match="layers missing: Via1.drawing"):
        tech.load_layers(path)


def test_layer_table_not_table(tmp_path):
    path = tmp_path / "layers.toml"
    path.write_text('kit = "ihp-sg13g2"\nlayer = 3\n')
    with pytest.raises(tech.TechError, match="layers.toml"):
        tech.load_layers(path)


@pytest.mark.parametrize("loader", [tech.load_template, tech.load_rules, tech.load_layers])
def test_text_not_toml(loader):
    print(f"checking {loader.__name__} on a schematic instead of TOML")
    with pytest.raises(tech.TechError, match="not_toml.spice: not valid TOML"):
        loader(CASES / "not_toml.spice")


@pytest.mark.parametrize("loader", [tech.load_template, tech.load_rules, tech.load_layers])
def test_binary_not_toml(tmp_path, loader):
    print(f"checking {loader.__name__} on a binary file")
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58\xff\xfe")
    with pytest.raises(tech.TechError, match="binary.toml"):
        loader(path)


def test_unknown_kit_argument():
    with pytest.raises(tech.TechError, match="unknown kit 'nokit': this library is drawn for ihp-sg13g2"):
        tech.load_rules(kit="nokit")
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        tech.check_kit("nokit")
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        tech.read_kit_layers("nokit")


@pytest.mark.parametrize("name", ["template.toml", "layers.toml"])
def test_unknown_kit_in_file(tmp_path, name):
    print(f"checking {name} with kit = \"nokit\" is refused")
    path = edited(tmp_path, tech.TECH / name, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    loader = tech.load_template if name == "template.toml" else tech.load_layers
    with pytest.raises(tech.TechError, match="unknown kit 'nokit'"):
        loader(path)


def test_rules_for_other_kit(tmp_path):
    path = edited(tmp_path, tech.TECH / "rules.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(tech.TechError, match="rules are for kit 'nokit', not 'ihp-sg13g2'"):
        tech.load_rules(path)


def test_kit_map_missing(tmp_path):
    with pytest.raises(tech.TechError, match="layer properties file is missing"):
        tech.read_kit_layers("ihp-sg13g2", tmp_path)


def test_write_layers_round_trip(tmp_path):
    print("checking a written layer map loads back unchanged")
    layers = tech.load_layers()
    entries = [(name, f"{layer}/{datatype}@1") for name, (layer, datatype) in layers.items()]
    write_kit_map(tmp_path / "pdk", entries + [("Extra.drawing", "99/0@1")])
    out = tmp_path / "layers.toml"
    tech.write_layers("ihp-sg13g2", out, tmp_path / "pdk")
    assert tech.load_layers(out) == layers


def test_write_layers_kit_map_short(tmp_path):
    write_kit_map(tmp_path / "pdk", [("Activ.drawing", "1/0@1")])
    with pytest.raises(tech.TechError, match="layers missing: GatPoly.drawing"):
        tech.write_layers("ihp-sg13g2", tmp_path / "layers.toml", tmp_path / "pdk")


def test_kit_map_garbled_source(tmp_path):
    write_kit_map(tmp_path / "pdk", [("Activ.drawing", "1/drawing@1")])
    with pytest.raises(tech.TechError, match="Activ.drawing"):
        tech.read_kit_layers("ihp-sg13g2", tmp_path / "pdk")


@pytest.mark.parametrize("name", ["", None])
def test_kit_map_unnamed_entry_skipped(tmp_path, name):
    # An unnamed entry cannot be a layer the project uses, and write_layers reports any used layer it lacks.
    print(f"checking a kit entry with name {name!r} and a valid source is left out of the map")
    write_kit_map(tmp_path / "pdk", [("Activ.drawing", "1/0@1"), (name, "5/0@1"), ("GatPoly.drawing", "")])
    layers, _ = tech.read_kit_layers("ihp-sg13g2", tmp_path / "pdk")
    assert layers == {"Activ.drawing": (1, 0)}
