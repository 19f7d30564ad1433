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
