"""Tests of the bench environment."""

import pytest

from hardlib import tech
from hardlib.qa import QaError, bench

TT = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25",
      "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ", "SIGNOFF_VDDL": "1.2"}


def signoff_files(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path)}


def test_signoff_environment(tmp_path):
    print("checking that signoff's variables give the locked tt corner, its header and its netlist")
    found = bench.from_signoff("probe", environ={**TT, **signoff_files(tmp_path)}, workers=2)
    assert found.corner.name == "tt" and found.corner.vdd == 3.3
    assert found.models == (f'.include "{tmp_path / "header.spice"}"',)
    assert found.netlist == tmp_path / "cells.spice" and found.folder == tmp_path and found.workers == 2
    assert found.liberty == tech.ROOT / "build" / "lib" / "mvh_tt.lib"


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_CORNER": None}, "SIGNOFF_CORNER is not set"),
    ({"SIGNOFF_CORNER": "ff"}, "no corner named ff"),
    ({"SIGNOFF_VDD": "3.6"}, "SIGNOFF_VDD is 3.6"),
    ({"SIGNOFF_VDD": "three"}, "SIGNOFF_VDD is three"),
    ({"SIGNOFF_PROCESS": "ss"}, "SIGNOFF_PROCESS is ss"),
    ({"SIGNOFF_HBT": None}, "SIGNOFF_HBT is not set"),
    ({"SIGNOFF_VDDL": "1.08"}, "SIGNOFF_VDDL is 1.08"),
    ({"SIGNOFF_VDDL": None}, "SIGNOFF_VDDL is None"),
    ({"SIGNOFF_VDDL": "1,2"}, "SIGNOFF_VDDL is 1,2"),
    ({"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "header /nonexistent/header.spice not found"),
])
def test_signoff_environment_refused(tmp_path, change, message):
    print(f"checking that signoff's variables changed by {change} fail with '{message}'")
    environ = {**TT, **signoff_files(tmp_path)}
    for key, value in change.items():
        if value is None:
            environ.pop(key)
        else:
            environ[key] = value
    with pytest.raises(tech.TechError, match=message):
        bench.from_signoff("probe", environ=environ)


def test_standalone_needs_the_extracted_netlists(tmp_path):
    print("checking that a run outside signoff fails on a cell with no extracted netlist")
    with pytest.raises(QaError, match="extracted netlist .*nokit_cell.spice not found"):
        bench.standalone("probe", "tt", ["nokit_cell"], out=tmp_path)


@pytest.mark.parametrize("reader, value, message", [
    (bench.positive, 0, "must be a positive number"),
    (bench.positive, float("inf"), "must be a positive number"),
    (bench.positive, True, "must be a positive number"),
    (bench.positive, "1", "must be a positive number"),
    (bench.count, 0, "whole number of at least 1"),
    (bench.count, 2.5, "whole number of at least 1"),
    (bench.word, "", "non-empty string"),
    (bench.word, 3, "non-empty string"),
])
def test_setting_values_refused(reader, value, message):
    print(f"checking that {reader.__name__} refuses {value!r}")
    with pytest.raises(QaError, match=message):
        reader({"key": value}, "key", "settings")


def test_setting_values_read():
    print("checking values just inside each reader's range")
    assert bench.positive({"key": 1e-12}, "key", "settings") == 1e-12
    assert bench.count({"key": 1}, "key", "settings") == 1
    assert bench.word({"key": "mvh_inv_x1"}, "key", "settings") == "mvh_inv_x1"


def test_figure_refuses_a_number_that_is_not_finite():
    print("checking that a figure that is not a finite number fails rather than printing")
    with pytest.raises(QaError, match="not a finite number"):
        bench.figure("max_hv_v", float("nan"))


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "are not 1ns and"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "are not 1ns and"),
    ('time_unit : "1ns";', "", "no attribute time_unit"),
])
def test_liberty_units_refused(tmp_path, old, new, message):
    print(f"checking that a Liberty with '{old}' changed to '{new}' fails")
    text = (tech.ROOT / "lib" / "mvh_tt.lib").read_text()
    assert old in text
    path = tmp_path / "units.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(QaError, match=message):
        bench.liberty_cell(path, "mvh_inv_x1")
    assert bench.liberty_cell(tech.ROOT / "lib" / "mvh_tt.lib", "mvh_inv_x1").name == "mvh_inv_x1"


@pytest.mark.parametrize("low, refused", [("0", True), ("0.001", False)])
def test_input_range_from_above_zero(tmp_path, low, refused):
    print(f"checking that an input_voltage_range from {low} V to 1.32 V is {'refused' if refused else 'read'}")
    old = "input_voltage_range (1.08, 1.32);"
    text = (tech.ROOT / "lib" / "mvh_tt.lib").read_text()
    assert old in text
    path = tmp_path / "range.lib"
    path.write_text(text.replace(old, f"input_voltage_range ({low}, 1.32);", 1))
    cell = bench.liberty_cell(path, "mvh_lsefls_x1")
    if not refused:
        assert bench.pin_range(cell, "A", "input_voltage_range") == (0.001, 1.32)
        return
    with pytest.raises(QaError, match=r"pin A input_voltage_range \(0, 1.32\) does not rise from above 0"):
        bench.pin_range(cell, "A", "input_voltage_range")


def test_cell_entries_read():
    print("checking that each [cell.NAME] table is read with its figure")
    data = {"cell": {"mvh_a": {"figure": "a_min_v", "step_ns": 5}, "mvh_b": {"figure": "b_min_v", "step_ns": 6}}}
    assert bench.cell_entries(data, ("figure", "step_ns"), "settings") == data["cell"]


@pytest.mark.parametrize("cells, message", [
    (None, "'cell' must hold a table for each cell"),
    ({}, "'cell' must hold a table for each cell"),
    ({"mvh_a": "a_min_v"}, r"\[cell.mvh_a\]: must be a table"),
    ({"mvh_a": {"figure": "a min v"}}, "must be lower-case letters"),
    ({"mvh_a": {"figure": "A_min_v"}}, "must be lower-case letters"),
    ({"mvh_a": {"figure": "a_min_v"}, "mvh_b": {"figure": "a_min_v"}}, "is also the figure of mvh_a"),
    ({"mvh_a": {"figure": "a_min_v", "limit": 1}}, "unknown keys limit"),
    ({"mvh_a": {}}, "missing keys figure"),
])
def test_cell_entries_refused(cells, message):
    print(f"checking that cell tables {cells} fail with '{message}'")
    with pytest.raises(QaError, match=message):
        bench.cell_entries({} if cells is None else {"cell": cells}, ("figure",), "settings")
