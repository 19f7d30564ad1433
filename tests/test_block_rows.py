"""Tests of the block's row placement."""

import re
from collections import Counter

import pytest

from hardlib import tech
from hardlib.block.netlist import read_verilog
from hardlib.block.rows import RowError, lay_rows, main, read_rows, widths_from_lef, write_tcl

CASES = tech.ROOT / "tests" / "cases" / "block_rows"
LEF = CASES / "lef"
TAP = "mvh_tap"
TEMPLATE = tech.load_template()

# Masters of the in-test rows, with widths from the case LEF
MASTERS = {"u_first": "mvh_inv_x1", "u_second": "mvh_inv_x1", "u_third": "mvh_inv_x1", "u_fourth": "mvh_inv_x1",
           "u_spacer": "test_one_site"}
WIDTHS = widths_from_lef(["mvh_tap", "mvh_inv_x1", "test_one_site", "test_odd"], LEF)


def masters_of(verilog, top):
    return {name: instance.master for name, instance in read_verilog(verilog, top).instances.items()}


def place(rows_name, verilog, top):
    """Placements, width and height of a case rows file with its netlist."""
    masters = masters_of(CASES / verilog, top)
    widths = widths_from_lef(list(masters.values()) + [TAP], LEF)
    return lay_rows(read_rows(CASES / rows_name), masters, widths, TEMPLATE)


def tap_spacings(placements):
    """Distances in nm between neighbouring tap centres of row 0."""
    centres = [placement.x_nm + WIDTHS[TAP] / 2 for placement in placements
               if placement.master == TAP and placement.row == 0]
    return [right - left for left, right in zip(centres, centres[1:])]


# Case LEF


def test_case_widths():
    print("checking the case LEF widths: tap 0.96 um, inverter 1.44 um, one-site master 0.48 um")
    assert WIDTHS == {"mvh_tap": 960, "mvh_inv_x1": 1440, "test_one_site": 480, "test_odd": 720}
    assert TEMPLATE.tap_pitch == 36.0 and TEMPLATE.site_width == 0.48


# Tap pitch


def test_tap_pitch_past():
    print("checking that tap centres 36.48 um apart, one site past the 36 um pitch, are refused")
    with pytest.raises(RowError, match=r"row 0: taps tap_0_1 and the one before lie 36\.480 um apart"):
        place("pitch_past.toml", "wide.v", "wide")


def test_tap_pitch_inside():
    print("checking that tap centres 36.00 um apart, at the 36 um pitch, are accepted")
    placements, width, height = place("pitch_inside.toml", "wide.v", "wide")
    assert tap_spacings(placements) == [36000, 1440]
    assert width == 38400 and height == 5040


# Row widths


def test_gap_refused(capsys, tmp_path):
    print("checking that a rows file whose row 1 is one site short fails the command with a gap message")
    out = tmp_path / "rows.tcl"
    status = main(["--rows", str(CASES / "gap.toml"), "--verilog", str(CASES / "small.v"), "--top", "small",
                   "--lef", str(LEF), "--out", str(out)])
    error = capsys.readouterr().err
    assert status == 1
    assert "row 1 is 4.800 um wide and row 0 is 5.280 um" in error and "leave a gap" in error
    assert not out.exists()


@pytest.mark.parametrize("rows_name, message", [
    ("gap.toml", r"row 1 is 4\.800 um wide and row 0 is 5\.280 um"),
    ("gap_row0.toml", r"row 1 is 5\.280 um wide and row 0 is 4\.800 um"),
])
def test_unequal_rows(rows_name, message):
    print(f"checking that the unequal rows of {rows_name} are refused")
    with pytest.raises(RowError, match=message):
        place(rows_name, "small.v", "small")


def test_unequal_middle_row():
    print("checking that a shorter middle row between two equal rows is refused")
    rows = [[TAP, "u_first", "u_spacer", TAP], [TAP, "u_second", TAP], [TAP, "u_third", "u_fourth", TAP]]
    masters = dict(MASTERS, u_fourth="test_one_site")
    with pytest.raises(RowError, match=r"row 1 is 3\.360 um wide and row 0 is 3\.840 um"):
        lay_rows(rows, masters, WIDTHS, TEMPLATE)


# Other refusals


def test_equal_rows_accepted():
    print("checking that two rows of equal width with every instance once are accepted")
    rows = [[TAP, "u_first", "u_second", TAP], [TAP, "u_third", "u_fourth", TAP]]
    masters = {name: master for name, master in MASTERS.items() if name != "u_spacer"}
    placements, width, height = lay_rows(rows, masters, WIDTHS, TEMPLATE)
    assert [(placement.name, placement.x_nm, placement.y_nm, placement.orientation) for placement in placements] == [
        ("tap_0_0", 0, 0, "R0"), ("u_first", 960, 0, "R0"), ("u_second", 2400, 0, "R0"), ("tap_0_1", 3840, 0, "R0"),
        ("tap_1_0", 0, 5040, "MX"), ("u_third", 960, 5040, "MX"), ("u_fourth", 2400, 5040, "MX"),
        ("tap_1_1", 3840, 5040, "MX")]
    assert width == 4800 and height == 10080


@pytest.mark.parametrize("rows, message", [
    ([["u_first", "u_second", "u_third", "u_fourth", "u_spacer", TAP]], r"row 0 must start and end with mvh_tap"),
    ([[TAP, "u_first", "u_second", "u_third", "u_fourth", "u_spacer"]], r"row 0 must start and end with mvh_tap"),
    ([[TAP, "u_first", "u_second", "u_third", "u_fourth", "u_spacer", TAP], [TAP, TAP], ["u_first", TAP]],
     r"row 2 must start and end with mvh_tap"),
    ([[TAP, "u_first", "u_second", "u_first", "u_third", "u_fourth", "u_spacer", TAP]],
     r"u_first is placed twice, in rows 0 and 0"),
    ([[TAP, "u_first", "u_second", "u_spacer", TAP], [TAP, "u_third", "u_fourth", "u_second", TAP]],
     r"u_second is placed twice, in rows 0 and 1"),
    ([[TAP, "u_first", "u_second", "u_third", "u_fourth", "u_extra", "u_spacer", TAP]],
     r"row 0: u_extra is not an instance of the netlist"),
    ([[TAP, "u_first", "u_second", "u_fourth", "u_spacer", TAP]], r"1 instances are in no row: u_third"),
])
def test_rows_refused(rows, message):
    print(f"checking that rows {rows} are refused with '{message}'")
    with pytest.raises(RowError, match=message):
        lay_rows(rows, MASTERS, WIDTHS, TEMPLATE)


def test_master_not_whole_sites():
    print("checking that a 0.72 um master, one and a half sites, is refused")
    masters = dict(MASTERS, u_spacer="test_odd")
    rows = [[TAP, "u_first", "u_second", "u_third", "u_fourth", "u_spacer", TAP]]
    with pytest.raises(RowError, match=r"test_odd is 0\.72 um wide, not a whole number of sites"):
        lay_rows(rows, masters, WIDTHS, TEMPLATE)


def test_width_missing():
    print("checking that a master or a tap without a width is refused")
    rows = [[TAP, "u_first", "u_second", "u_third", "u_fourth", "u_spacer", TAP]]
    widths = {master: width for master, width in WIDTHS.items() if master != "test_one_site"}
    with pytest.raises(RowError, match=r"row 0: no width for test_one_site of u_spacer"):
        lay_rows(rows, MASTERS, widths, TEMPLATE)
    widths = {master: width for master, width in WIDTHS.items() if master != TAP}
    with pytest.raises(RowError, match=r"no width for the tap cell mvh_tap"):
        lay_rows(rows, MASTERS, widths, TEMPLATE)


def test_lef_missing():
    print("checking that a master with no LEF in the folder fails")
    with pytest.raises(tech.TechError, match=r"mvh_buf_x2\.lef: LEF of mvh_buf_x2 not found"):
        widths_from_lef(["mvh_tap", "mvh_buf_x2"], LEF)


# Rows file


@pytest.mark.parametrize("rows_name, message", [
    ("missing.toml", r"missing\.toml: file not found"),
    ("garbled.toml", r"garbled\.toml: not valid TOML"),
    ("unknown_key.toml", r"unknown_key\.toml: unknown key pitch"),
    ("row_key.toml", r"row_key\.toml: row 0 must hold exactly one key, 'cells'"),
    ("no_rows.toml", r"no_rows\.toml: no \[\[row\]\] table"),
])
def test_rows_file_refused(rows_name, message):
    print(f"checking that {rows_name} fails with '{message}'")
    with pytest.raises(tech.TechError, match=message):
        read_rows(CASES / rows_name)


# Housekeeping block


def test_housekeeping_rows():
    print("checking that block/rows.toml places housekeeping.v in 2 rows of 40 instances and 20 taps, R0 then MX")
    rows = read_rows(tech.ROOT / "block" / "rows.toml")
    masters = masters_of(tech.ROOT / "block" / "housekeeping.v", "housekeeping")
    widths = widths_from_lef(list(masters.values()) + [TAP], tech.ROOT / "lef")
    placements, width, height = lay_rows(rows, masters, widths, TEMPLATE)
    taps = [placement for placement in placements if placement.master == TAP]
    instances = [placement for placement in placements if placement.master != TAP]
    assert len(rows) == 2 and len(instances) == 40 and len(taps) == 20
    assert sorted(placement.name for placement in instances) == sorted(masters)
    assert {(placement.row, placement.orientation, placement.y_nm) for placement in placements} == {
        (0, "R0", 0), (1, "MX", 5040)}
    assert width == 215040 and height == 10080
    assert max(tap_spacings(placements)) == 36000


def test_tcl_placements(tmp_path):
    print("checking that the written Tcl holds every placement of block/rows.toml exactly once")
    rows = read_rows(tech.ROOT / "block" / "rows.toml")
    masters = masters_of(tech.ROOT / "block" / "housekeeping.v", "housekeeping")
    widths = widths_from_lef(list(masters.values()) + [TAP], tech.ROOT / "lef")
    placements, width, height = lay_rows(rows, masters, widths, TEMPLATE)
    out = tmp_path / "rows.tcl"
    write_tcl(placements, width, height, TEMPLATE, "block/rows.toml", out)
    text = out.read_text()

    # Read the placement lines back
    entries = re.findall(r"^    \{(\S+) (\S+) (\S+) (\S+) (\S+)\}$", text, re.MULTILINE)
    expected = [(placement.name, placement.master, f"{placement.x_nm / 1000:g}", f"{placement.y_nm / 1000:g}",
                 placement.orientation) for placement in placements]
    assert Counter(entries) == Counter(expected) and len(entries) == 60
    assert max(Counter(name for name, *_ in entries).values()) == 1
    for line in ("set rows_width 215.04", "set rows_height 10.08", "set rows_count 2", "set tap_cell mvh_tap",
                 "set site_name mvh_site"):
        assert line in text.splitlines()
