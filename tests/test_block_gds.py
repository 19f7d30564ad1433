"""Tests of the block's GDS stream and merge."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hardlib import tech

ROOT = tech.ROOT
CASES = ROOT / "tests" / "cases" / "block_gds"
SCRIPT = ROOT / "block" / "flow" / "gds.py"
LEF = [ROOT / "lef" / "mvh_site.lef", ROOT / "lef" / "mvh_inv_x1.lef", ROOT / "lef" / "mvh_tap.lef"]
GDS = ROOT / "build" / "gds"


def stream(definition, tmp_path, gds=GDS):
    command = [sys.executable, str(SCRIPT), "--def", str(definition), "--top", "one", "--lef", *map(str, LEF),
               "--gds", str(gds), "--flow-out", str(tmp_path / "flow.gds"), "--out", str(tmp_path / "merged.gds")]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_merge_holds_the_cells(tmp_path):
    print("checking that a DEF of one tap and one inverter streams and takes both cells' layouts")
    assert (GDS / "mvh_inv_x1.gds").is_file(), "build/gds is missing: run make first"
    run = stream(CASES / "one.def", tmp_path)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "merged.gds"))
    top = layout.cell("one")
    children = sorted(layout.cell(index).name for index in top.each_child_cell())
    assert children == ["mvh_inv_x1", "mvh_tap"]
    assert all(not layout.cell(name).is_empty() for name in children)
    assert [cell.name for cell in layout.top_cells()] == ["one"]

    # The routing alone keeps empty cells
    flow = db.Layout()
    flow.read(str(tmp_path / "flow.gds"))
    assert flow.cell("mvh_inv_x1").is_empty()


@pytest.mark.parametrize("name, message", [
    ("unknown_master.def", "mvh_nand2_x1 is placed in one but is no cell of the library"),
    ("missing.def", "missing.def: DEF not found"),
    ("cut.def", "cut.def: does not end with END DESIGN"),
    ("count_high.def", "one holds 2 placed cells, but its DEF declares 3 components"),
])
def test_stream_refused(tmp_path, name, message):
    print(f"checking that {name} fails")
    run = stream(CASES / name, tmp_path)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "merged.gds").exists()


def test_missing_cell_layout(tmp_path):
    print("checking that a cell without its GDS fails")
    run = stream(CASES / "one.def", tmp_path, gds=tmp_path / "empty")
    assert run.returncode == 1
    assert "layout of mvh_inv_x1 not found" in run.stderr or "layout of mvh_tap not found" in run.stderr
