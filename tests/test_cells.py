"""Tests of the cell assemblers."""

import klayout.db as db
import pytest

from hardlib import tech
from hardlib.layout import cells
from hardlib.views.lef import read_pininfo

LAYERS = tech.load_layers()


def read_labels(layout, cell):
    """Metal1 labels drawn in one cell."""
    index = layout.find_layer(*LAYERS["Metal1.text"])
    if index is None:
        return set()
    return {shape.text.string for shape in cell.each_shape(index) if shape.is_text()}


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
    assert capsys.readouterr().out.count("gds: ") == len(cells.ASSEMBLERS)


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
