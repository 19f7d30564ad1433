"""Tests of the block precheck's readers and judgement."""

import os
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hardlib import tech
from hardlib.block import precheck
from hardlib.block.precheck import (DENSITY_LAYERS, EDGE_SEAL, RING_MARGIN_UM, TILE_SIDE_UM, PrecheckError,
                                    check_inside_ring, judge, read_density, read_lyrdb, read_pending, ring_size)

CASES = tech.ROOT / "tests" / "cases" / "block_precheck"
TOP = "housekeeping"

# Ring of the test GDS in um, outer box and hole
RING_OUTER = db.DBox(-60, -60, 160, 160)
RING_HOLE = db.DBox(-30, -30, 130, 130)


# Report database


def test_lyrdb_counts():
    print("checking that two_rules.lyrdb reads as M1.b with 0 errors and Ant.a with 2")
    assert read_lyrdb(CASES / "two_rules.lyrdb") == {"M1.b": 0, "Ant.a": 2}


@pytest.mark.parametrize("name, message", [
    ("missing.lyrdb", r"missing\.lyrdb: DRC report not found"),
    ("garbled.lyrdb", r"garbled\.lyrdb: not a report database"),
    ("unknown_category.lyrdb", r"unknown_category\.lyrdb: an item names the unknown category 'M9\.z'"),
    ("no_categories.lyrdb", r"no_categories\.lyrdb: no categories or items section"),
    ("other_root.lyrdb", r"other_root\.lyrdb: top element is layout-report, not report-database"),
])
def test_lyrdb_refused(name, message):
    print(f"checking that {name} fails with '{message}'")
    with pytest.raises(PrecheckError, match=message):
        read_lyrdb(CASES / name)


# Density log


def test_density_layers():
    print("checking every layer of density.log with its limits, including the Max-only LBE line")
    density = read_density(CASES / "density.log")
    assert density == {
        "Activ": (16.01, 35.0, 55.0), "GatPoly": (6.07, 15.0, None), "Metal1": (16.61, 35.0, 60.0),
        "Metal2": (16.30, 35.0, 60.0), "Metal3": (14.76, 35.0, 60.0), "Metal4": (14.94, 35.0, 60.0),
        "Metal5": (15.96, 35.0, 60.0), "TopMetal1": (13.58, 25.0, 70.0), "TopMetal2": (13.58, 25.0, 70.0),
        "LBE": (0.0, None, 20.0)}
    assert set(DENSITY_LAYERS) <= set(density)


@pytest.mark.parametrize("name, message", [
    ("density_no_metal3.log", r"density_no_metal3\.log: no density for Metal3$"),
    ("density_garbled.log", r"density_garbled\.log: unparsed density line '.*Metal2     Density % = n/a"),
    ("density_no_limit.log", r"density_no_limit\.log: density line of GatPoly gives no limit"),
    ("density_no_report.log", r"density_no_report\.log: no density report"),
    ("density_missing.log", r"density_missing\.log: density log not found"),
])
def test_density_refused(name, message):
    print(f"checking that {name} fails with '{message}'")
    with pytest.raises(PrecheckError, match=message):
        read_density(CASES / name)


# Pending list


def test_pending_rows():
    print("checking that pending.txt gives its two precheck rows and ignores the other rows")
    assert read_pending(CASES / "pending.txt") == {
        "AFil.g": "the Activ fill is below the global density limit",
        "Ant.b_Metal1": "the long din wires collect Metal1 over a single gate"}


@pytest.mark.parametrize("name, message", [
    ("pending_no_reason.txt", r"pending_no_reason\.txt: precheck row 'housekeeping:precheck:M1\.j' needs a rule"),
    ("pending_no_rule.txt", r"pending_no_rule\.txt: precheck row 'housekeeping:precheck: .*' needs a rule"),
    ("pending_missing.txt", r"pending_missing\.txt: pending list not found"),
    ("pending_twice.txt", r"pending_twice\.txt: precheck rule M1\.j has two rows"),
])
def test_pending_refused(name, message):
    print(f"checking that {name} fails with '{message}'")
    with pytest.raises(PrecheckError, match=message):
        read_pending(CASES / name)


# Judgement


@pytest.mark.parametrize("counts, listed, unlisted, stale", [
    ({"M1.b": 3, "Ant.a": 0}, {}, ["M1.b"], []),
    ({"M1.b": 3, "Ant.a": 0}, {"M1.b": "reason"}, [], []),
    ({"M1.b": 0, "Ant.a": 0}, {"M1.b": "reason"}, [], ["M1.b"]),
    ({"Ant.a": 0}, {"M1.b": "reason"}, [], ["M1.b"]),
    ({"M1.b": 3, "Ant.a": 1}, {}, ["Ant.a", "M1.b"], []),
    ({"M1.b": 1, "Ant.a": 3}, {}, ["Ant.a", "M1.b"], []),
    ({"M1.b": 3, "Ant.a": 1}, {"Ant.a": "reason"}, ["M1.b"], []),
    ({"M1.b": 1, "Ant.a": 3}, {"Ant.a": "reason"}, ["M1.b"], []),
    ({"M1.b": 3, "Ant.a": 0}, {"Ant.a": "reason", "M1.b": "reason"}, [], ["Ant.a"]),
    ({"M1.b": 0, "Ant.a": 3}, {"Ant.a": "reason", "M1.b": "reason"}, [], ["M1.b"]),
])
def test_judge(counts, listed, unlisted, stale):
    print(f"checking that counts {counts} against listed {sorted(listed)} give unlisted {unlisted} and stale {stale}")
    assert judge(counts, listed) == (unlisted, stale)


# Seal ring


@pytest.mark.parametrize("box", [db.DBox(10, 20, 110, 60), db.DBox(10, 20, 50, 120)], ids=["wide", "tall"])
def test_ring_size(box):
    print(f"checking that the ring around the die {box} is the 1 mm tile, square and centred on it")
    side, offset_x, offset_y = ring_size(box)
    assert side == TILE_SIDE_UM == 1000
    ring = db.DBox(offset_x, offset_y, offset_x + side, offset_y + side)
    assert ring.center() == box.center()
    assert ring.width() == ring.height() == side


@pytest.mark.parametrize("box", [db.DBox(10, 20, 110, 60), db.DBox(10, 20, 50, 120)], ids=["wide", "tall"])
def test_ring_at_least_side(box):
    print(f"checking that a tile of the die {box} plus {RING_MARGIN_UM} um on each side fits")
    side, offset_x, offset_y = ring_size(box, side=220)
    ring = db.DBox(offset_x, offset_y, offset_x + side, offset_y + side)
    assert min(box.left - ring.left, ring.right - box.right, box.bottom - ring.bottom, ring.top - box.top) == 60


@pytest.mark.parametrize("box", [db.DBox(10, 20, 110, 60), db.DBox(10, 20, 50, 120)], ids=["wide", "tall"])
def test_ring_just_too_small(box):
    print(f"checking that a tile 1 nm smaller than the die {box} with its margins fails")
    with pytest.raises(PrecheckError, match=r"a tile of 219.999 um is too small .* which needs 220.0 um"):
        ring_size(box, side=219.999)


def write_gds(path, ring=True, layer=EDGE_SEAL):
    """A top cell whose child cell holds a ring polygon with a hole, placed as sealring.py places its PCell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    seal = layout.create_cell("sealring")
    polygon = db.DPolygon(RING_OUTER.moved(60, 60))
    polygon.insert_hole(RING_HOLE.moved(60, 60))
    if ring:
        seal.shapes(layout.layer(*layer)).insert(polygon)
    top.insert(db.DCellInstArray(seal.cell_index(), db.DTrans(db.DVector(-60, -60))))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 100, 100))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("box", [db.DBox(0, 0, 100, 100), db.DBox(-30, -30, 130, 130)], ids=["inside", "hole edge"])
def test_die_inside_ring(tmp_path, box):
    print(f"checking that the die {box} inside the ring's hole passes")
    check_inside_ring(write_gds(tmp_path / "sealed.gds"), TOP, box)


@pytest.mark.parametrize("box", [db.DBox(-30.001, 0, 100, 100), db.DBox(0, 0, 100, 130.001),
                                 db.DBox(-40, 0, 100, 100), db.DBox(200, 200, 250, 250)],
                         ids=["one nm past left", "one nm past top", "crossing", "outside"])
def test_die_crossing_ring(tmp_path, box):
    print(f"checking that the die {box} not inside the ring's hole fails")
    with pytest.raises(PrecheckError, match=r"sealed\.gds: the die is not inside the seal ring's hole"):
        check_inside_ring(write_gds(tmp_path / "sealed.gds"), TOP, box)


def test_no_edge_seal(tmp_path):
    print("checking that a GDS with its ring on Metal1 instead of EdgeSeal fails")
    gds = write_gds(tmp_path / "sealed.gds", layer=(8, 0))
    with pytest.raises(PrecheckError, match=r"sealed\.gds: the seal ring drew no EdgeSeal"):
        check_inside_ring(gds, TOP, db.DBox(0, 0, 100, 100))


def test_ring_top_missing(tmp_path):
    print("checking that a sealed GDS without the named top cell fails with a message naming the file")
    with pytest.raises(PrecheckError, match=r"sealed\.gds: no cell other"):
        check_inside_ring(write_gds(tmp_path / "sealed.gds"), "other", db.DBox(0, 0, 100, 100))


# Progress


def test_progress_of_the_drc(tmp_path, capsys):
    print("checking that each completed DRC table is printed as it ends and every line reaches the log")
    lines = ["Loading database to memory is complete.",
             "KLayout DRC run for tables 'nwell' completed in 1.37 seconds",
             "activ_drw has 424 polygons",
             "KLayout DRC run for density table completed in 0.66 seconds"]
    command = [sys.executable, "-c", f"print({chr(10).join(lines)!r})"]
    status = precheck.run(command, tmp_path / "run.log", dict(os.environ), progress=True)
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("precheck:")]
    assert status == 0
    assert printed == ["precheck: 1 DRC runs done, the last tables 'nwell' in 1.4 s",
                       "precheck: 2 DRC runs done, the last density table in 0.7 s"]
    assert (tmp_path / "run.log").read_text().splitlines() == lines


def test_failing_command_status(tmp_path):
    print("checking that the exit status of a failing command is returned")
    assert precheck.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path / "run.log", dict(os.environ)) == 3


# Exit status


def kit_stubs(monkeypatch, tmp_path):
    """Stand-ins for the kit's seal ring, filler and DRC that give the case report and density log."""
    def klayout(script, arguments, log, environment, layout=None):
        given = dict(arguments)
        if "output" in given:
            write_gds(Path(given["output"]))
        else:
            shutil.copy(layout, given["output_file"])
        return 0

    def run(command, log, environment, progress=False):
        drc = Path(next(word for word in command if word.startswith("--run_dir=")).split("=", 1)[1])
        drc.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "two_rules.lyrdb", drc / f"filled_{TOP}_full.lyrdb")
        shutil.copy(CASES / "density.log", drc / f"filled_{TOP}_density.log")
        Path(log).write_text("Total DRC Run time 1 s\n")
        return 0

    monkeypatch.setattr(precheck, "kit_path", lambda relative, pdk_root=None: tmp_path / "kit" / Path(relative).name)
    monkeypatch.setattr(precheck, "klayout", klayout)
    monkeypatch.setattr(precheck, "run", run)


@pytest.mark.parametrize("rows, status, verdict", [
    ([], 1, "FAIL, 1 rules with errors not in signoff/pending, 0 stale rows"),
    (["Ant.a"], 0, "open, 1 rules listed in signoff/pending"),
    (["Ant.a", "M1.b"], 1, "FAIL, 0 rules with errors not in signoff/pending, 1 stale rows"),
], ids=["unlisted errors", "listed errors", "stale row"])
def test_exit_status_of_the_judgement(monkeypatch, tmp_path, capsys, rows, status, verdict):
    print(f"checking that Ant.a with 2 errors and M1.b with none, against the rows {rows}, exit {status}")
    kit_stubs(monkeypatch, tmp_path)
    layout = db.Layout()
    layout.create_cell(TOP).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100000, 100000))
    layout.write(str(tmp_path / "merged.gds"))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{precheck.PENDING_NAME}:{rule} a reason\n" for rule in rows))
    code = precheck.main(["--gds", str(tmp_path / "merged.gds"), "--top", TOP, "--work", str(tmp_path / "work"),
                          "--report", str(tmp_path / "report.md"), "--pending", str(pending), "--workers", "1"])
    output = capsys.readouterr().out
    print(output)
    assert code == status
    assert f"precheck: {verdict}" in output
