"""Tests of the cell schematic reader."""

import re

import pytest

from hardlib import schematic, tech
from hardlib.schematic import SchematicError

CASES = tech.ROOT / "tests" / "cases"
CELLS = sorted((tech.ROOT / "cells").glob("*.spice"))


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_every_cell_accepted(path):
    cell = schematic.read(path)
    print(f"checking {path.name}: {len(cell.ports)} ports, {len(cell.devices)} devices")
    assert cell.name == path.stem
    assert cell.ports and all(direction in ("INPUT", "OUTPUT", "INOUT") for _, direction in cell.ports)


def test_cells_hold_their_devices():
    counts = {path.stem: len(schematic.read(path).devices) for path in CELLS}
    print(f"checking the device counts {counts}")
    assert counts == {"mvh_dfrbp_dice_x1": 56, "mvh_inv_x1": 2, "mvh_lsefls_x1": 13, "mvh_tap": 0}


def test_flip_flop_read():
    cell = schematic.read(tech.ROOT / "cells" / "mvh_dfrbp_dice_x1.spice")
    print("checking the pins and a storage device of mvh_dfrbp_dice_x1")
    assert cell.ports == (("D", "INPUT"), ("CLK", "INPUT"), ("RESET_B", "INPUT"), ("Q", "OUTPUT"),
                          ("Q_N", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
    device = {device.name: device for device in cell.devices}["XMNM1"]
    assert (device.kind, device.nets, device.width, device.length, device.fingers) == \
        ("nmos", ("m_x1", "m_x2", "VSS", "VSS"), 0.3, 0.9, 1)


def test_case_accepted():
    print("checking a schematic with PININFO before the subcircuit, a continuation line and .end")
    cell = schematic.read(CASES / "schematic_accepted.spice", "mvh_inv_x1")
    assert cell.ports == (("A", "INPUT"), ("Y", "OUTPUT"), ("VDD", "INOUT"), ("VSS", "INOUT"))
    assert [(device.name, device.kind, device.width, device.length, device.fingers) for device in cell.devices] == \
        [("XMN", "nmos", 1.0, 0.45, 1), ("XMP", "pmos", 2.0, 0.45, 2)]


@pytest.mark.parametrize("name, line, message", [
    ("schematic_after_ends", 7, "'ng=1 w=2.0u' lies outside any subcircuit"),
    ("schematic_garbled_inside", 5, "element Y is of a kind the reader does not know"),
    ("schematic_unknown_model", 5, "XMP is an instance of sg13_lv_pmos, not of sg13_hv_nmos or sg13_hv_pmos"),
    ("schematic_three_nets", 4, "XMN has 3 nets, not a drain, gate, source and body"),
    ("schematic_bad_number", 5, "XMP: w=2.0.0u is not a number"),
    ("schematic_trailing_letter", 5, "XMP: w=2.0x is not a number"),
    ("schematic_no_pininfo", 2, "subcircuit mvh_inv_x1 has no \\*.PININFO line"),
    ("schematic_no_direction", 3, "PININFO gives no direction for VSS"),
    ("schematic_garbled_pininfo", 3, "PININFO item 'Y:Q' is not NAME:I, NAME:O or NAME:B"),
    ("schematic_two_pininfo", 4, "a second \\*.PININFO line"),
    ("schematic_second_subckt", 7, "a second subcircuit mvh_buf_x1"),
    ("schematic_misnamed", 2, "subcircuit mvh_inv_x2 is not named after the cell mvh_inv_x1"),
    ("schematic_resistor", 6, "R1 is not an X instance"),
    ("schematic_multiplier", 5, "XMP: parameter m is not one of w, l, ng"),
    ("schematic_no_fingers", 4, "XMN does not give w, l and ng"),
    ("schematic_half_finger", 5, "XMP: ng=1.5 is not a whole number of fingers"),
    ("schematic_no_finger", 5, "XMP: ng=0 is not a whole number of fingers"),
    ("schematic_zero_width", 5, "XMP: w=0u is not a positive size"),
])
def test_case_refused(name, line, message):
    path = CASES / f"{name}.spice"
    print(f"checking that {path.name} is refused at line {line}")
    with pytest.raises(SchematicError, match=f"{re.escape(str(path))}:{line}: {message}"):
        schematic.read(path, "mvh_inv_x1")


def test_missing_refused(tmp_path):
    print("checking that a missing schematic is refused")
    with pytest.raises(SchematicError, match="absent.spice: schematic of mvh_inv_x1 not found"):
        schematic.read(tmp_path / "absent.spice", "mvh_inv_x1")


def test_empty_refused(tmp_path):
    path = tmp_path / "mvh_inv_x1.spice"
    path.write_text("* mvh_inv_x1 with nothing in it\n")
    print("checking that a schematic of comments alone is refused")
    with pytest.raises(SchematicError, match="mvh_inv_x1.spice: no subcircuit"):
        schematic.read(path)
