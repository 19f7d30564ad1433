"""Tests of the cell assemblers."""

import klayout.db as db
import pytest

from hardlib import schematic, tech
from hardlib.layout import cells
from hardlib.layout.pcells import RuleError, Tie
from hardlib.views.lef import read_pininfo

LAYERS = tech.load_layers()


def read_labels(layout, cell):
    """Labels drawn on the metals of one cell."""
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is not None:
            labels |= {shape.text.string for shape in cell.each_shape(index) if shape.is_text()}
    return labels


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_every_port_labelled(tmp_path, name):
    cell, path = cells.build(name, tmp_path)
    ports = {port for port, _ in read_pininfo(tech.ROOT / "cells" / f"{name}.spice")}
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    print(f"checking {name}: top cells {[top.name for top in tops]}, ports {sorted(ports)}")
    assert [top.name for top in tops] == [name]

    labels = read_labels(layout, tops[0])
    print(f"checking {name}: labels {sorted(labels)}")
    assert labels == ports


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_cell_fills_whole_sites(tmp_path, name):
    cell, _ = cells.build(name, tmp_path)
    template = cell.template
    sites = cell.width / template.site_width
    print(f"checking {name} is {sites} sites wide")
    assert sites == pytest.approx(round(sites)) and sites >= 1


def test_unknown_cell_refused(tmp_path):
    with pytest.raises(tech.TechError, match="no assembler for cell 'mvh_none'"):
        cells.build("mvh_none", tmp_path)


def test_main_writes_every_cell(tmp_path, capsys):
    assert cells.main(["--out", str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(cells.ASSEMBLERS)
    assert capsys.readouterr().out.count(" -> ") == len(cells.ASSEMBLERS)


# Device bands of the row


def test_row_bands_from_rules():
    template, rules = tech.load_template(), tech.load_rules()
    row = cells.Row(template, rules)
    print(f"checking bands: nmos {row.nmos_low}..{row.nmos_high} um, pmos {row.pmos_low}..{row.pmos_high} um")
    assert row.nmos_high == round(template.nwell_bottom - max(rules["NW.d1"], rules["pSD.j1"]), 6)
    assert row.pmos_low == round(template.nwell_bottom + max(rules["NW.c1"], rules["pSD.i1"]), 6)
    assert row.nmos_low >= rules["TGO.c"]
    assert round(template.height - row.pmos_high, 6) >= rules["TGO.c"]


@pytest.mark.parametrize("low, fits, kind", [(1.08, True, "NMOS"), (1.075, False, "NMOS"),
                                             (3.96, True, "PMOS"), (3.965, False, "PMOS")])
def test_row_without_room(tmp_path, low, fits, kind):
    text = (tech.TECH / "template.toml").read_text()
    path = tmp_path / "template.toml"
    path.write_text(text.replace("nwell_bottom_um = 2.10", f"nwell_bottom_um = {low}")
                    .replace("psd_bottom_um = 2.10", f"psd_bottom_um = {low}"))
    template = tech.load_template(path)
    print(f"checking a well boundary at {low} um {'leaves' if fits else 'leaves no'} room for the {kind} band")
    if fits:
        cells.Row(template, tech.load_rules())
    else:
        with pytest.raises(cells.RuleError, match=f"no room for a contacted {kind} finger"):
            cells.Row(template, tech.load_rules())


# Well spaces with the pSD boundary raised above the NWell boundary


def template_with_wells(tmp_path, nwell_bottom, psd_bottom):
    text = (tech.TECH / "template.toml").read_text()
    for key in ("nwell_bottom_um", "psd_bottom_um"):
        assert f"{key} = 2.10" in text, f"{key} = 2.10 is not in tech/template.toml"
    path = tmp_path / "template.toml"
    path.write_text(text.replace("nwell_bottom_um = 2.10", f"nwell_bottom_um = {nwell_bottom}")
                    .replace("psd_bottom_um = 2.10", f"psd_bottom_um = {psd_bottom}"))
    return tech.load_template(path)


def psd_raise(rules):
    """A pSD rise above the NWell boundary that leaves NW.d1 and NW.f1 as the binding limits below it."""
    grow = Tie.substrate_implant(rules)
    return round(max(rules["pSD.j1"] - rules["NW.d1"], rules["pSD.b"] + grow - rules["NW.f1"]) + 0.01, 6)


def drawn_regions(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    return layout, top, region


def test_nmos_band_keeps_nwell_space(tmp_path):
    rules = tech.load_rules()
    nwell_bottom = tech.load_template().nwell_bottom
    psd_bottom = round(nwell_bottom + psd_raise(rules), 6)
    row = cells.Row(template_with_wells(tmp_path, nwell_bottom, psd_bottom), rules)
    print(f"checking NWell at {nwell_bottom} um and pSD at {psd_bottom} um: the NMOS band ends at {row.nmos_high} um, "
          f"NW.d1 = {rules['NW.d1']} um below the NWell")
    assert row.nmos_high <= round(nwell_bottom - rules["NW.d1"], 6)


@pytest.mark.parametrize("short", [False, True])
def test_nmos_band_room_from_nwell_space(tmp_path, short):
    rules = tech.load_rules()
    least = max(rules["Act.a"], rules["Cnt.a"] + 2 * rules["Cnt.c"])
    nmos_low = cells.Row(tech.load_template(), rules).nmos_low
    nwell_bottom = round(nmos_low + least + rules["NW.d1"] - (rules["grid"] if short else 0), 6)
    psd_bottom = round(nwell_bottom + psd_raise(rules), 6)
    template = template_with_wells(tmp_path, nwell_bottom, psd_bottom)
    print(f"checking NWell at {nwell_bottom} um with pSD at {psd_bottom} um "
          f"{'leaves no' if short else 'leaves'} room for a contacted NMOS finger by NW.d1")
    if short:
        with pytest.raises(cells.RuleError, match="no room for a contacted NMOS finger"):
            cells.Row(template, rules)
    else:
        cells.Row(template, rules)


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_activ_keeps_nwell_space(tmp_path, name):
    rules = tech.load_rules()
    nwell_bottom = tech.load_template().nwell_bottom
    psd_bottom = round(nwell_bottom + psd_raise(rules), 6)
    template = template_with_wells(tmp_path, nwell_bottom, psd_bottom)
    _, path = cells.build(name, tmp_path, template=template, rules=rules)
    layout, _, region = drawn_regions(path)
    nwell, implant = region("NWell.drawing"), region("pSD.drawing")
    outside = region("Activ.drawing") - nwell
    for kind, activ, rule in (("N+Activ", outside - implant, "NW.d1"), ("substrate tie", outside & implant, "NW.f1")):
        print(f"checking {name} with pSD at {psd_bottom} um: {kind} ({activ.count()} shapes) keeps {rule} from NWell")
        assert (activ & nwell).is_empty()
        space = round(rules[rule] / layout.dbu)
        assert activ.separation_check(nwell, space).is_empty(), f"{name}: {kind} within {rule} of NWell"


# Gates of the two bands


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_gates_stay_in_own_band(tmp_path, name):
    _, path = cells.build(name, tmp_path)
    layout, top, region = drawn_regions(path)
    nwell = region("NWell.drawing")
    activ = region("Activ.drawing")
    bands = {"NMOS": activ - nwell, "PMOS": activ & nwell}
    index = layout.find_layer(*LAYERS["GatPoly.drawing"])
    stripes = [] if index is None else [db.Region(shape.polygon) for shape in top.shapes(index).each()]
    print(f"checking {name}: none of {len(stripes)} GatPoly shapes crosses both the NMOS and the PMOS Activ")
    for stripe in stripes:
        assert (stripe & bands["NMOS"]).is_empty() or (stripe & bands["PMOS"]).is_empty(), \
            f"{name}: GatPoly shape {stripe.bbox()} enters both bands"


# Sizes of the EF-LS shifter

CASES = tech.ROOT / "tests" / "cases" / "cells"


def test_shifter_sizes_from_schematic():
    print("checking the device sizes read from cells/mvh_lsefls_x1.spice")
    sizes = cells.device_sizes("mvh_lsefls_x1")
    assert len(sizes) == 13
    assert sizes["MN2"] == (2.0, 0.45, 2)
    assert sizes["MP2"] == (1.0, 0.45, 1)
    assert sizes["MCV"] == (2.0, 4.0, 1)
    assert sizes["MP5"] == (2.0, 0.45, 1)


@pytest.mark.parametrize("cell, case, message", [
    ("mvh_lsefls_x1", "lsefls_no_fingers.spice", "lsefls_no_fingers.spice:3: XMN1 does not give w, l and ng"),
    ("mvh_lsefls_x1", "lsefls_no_devices.spice", "lsefls_no_devices.spice:2: subcircuit mvh_lsefls_x1 has no "
                                                  "\\*.PININFO line"),
    ("mvh_lsefls_x1", "missing.spice", "schematic of mvh_lsefls_x1 not found"),
    ("mvh_tap", None, "no sg13_hv device in the schematic of mvh_tap"),
])
def test_shifter_sizes_refused(cell, case, message):
    print(f"checking that the sizes of {cell} from {case or 'its schematic'} are refused")
    with pytest.raises(tech.TechError, match=message):
        cells.device_sizes(cell, CASES / case if case else None)


@pytest.mark.parametrize("case, line", [("schematic_after_ends.spice", 7), ("schematic_garbled_inside.spice", 5)])
def test_build_refuses_garbled_schematic(tmp_path, monkeypatch, capsys, case, line):
    folder = tmp_path / "cells"
    folder.mkdir()
    path = folder / "mvh_inv_x1.spice"
    path.write_text((tech.ROOT / "tests" / "cases" / case).read_text())
    monkeypatch.setattr(schematic, "SCHEMATICS", folder)
    print(f"checking that the gds stage refuses {case} as the schematic of mvh_inv_x1 at line {line}")
    assert cells.main(["--out", str(tmp_path / "gds"), "mvh_inv_x1"]) == 1
    assert f"gds: {path}:{line}: " in capsys.readouterr().err
    assert not (tmp_path / "gds" / "mvh_inv_x1.gds").exists()


@pytest.mark.parametrize("device, size, message", [
    ("MP2", (2.0, 0.45, 2), "MP1 and MP2 are each drawn as one finger"),
    ("MN2", (2.0, 0.45, 1), "MN2 is drawn as two fingers"),
    ("MP5", (2.5, 0.45, 1), "a 2.5 um PMOS finger does not fit its band"),
    ("MN1B", (1.2, 0.45, 1), "MN1A and MN1B share a diffusion"),
    ("MCV", (4.0, 2.0, 2), "MCV is drawn as one finger"),
    ("MCB", (1.5, 1.665, 1), "a 1.5 um NMOS finger does not fit its band"),
])
def test_shifter_sizes_the_layout_cannot_draw(tmp_path, monkeypatch, device, size, message):
    print(f"checking that {device} at {size} is refused by the assembler")
    sizes = cells.device_sizes("mvh_lsefls_x1")
    sizes[device] = size
    monkeypatch.setattr(cells, "device_sizes", lambda name: sizes)
    with pytest.raises(RuleError, match=message):
        cells.build("mvh_lsefls_x1", tmp_path)
