"""Tests of the stress bench."""

import dataclasses
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from hardlib import logic, tech
from hardlib.char import settings as config
from hardlib.qa import QaError, bench, netlist, stress

CASES = tech.ROOT / "tests" / "cases" / "qa_stress"
EXTRACTED = tech.ROOT / "build" / "extracted"
CELLS = ("mvh_inv_x1", "mvh_lsefls_x1", "mvh_tap")


def tt():
    return config.pick_corner(config.load_corners(), "tt")


def inverter(name="cell_a"):
    return config.Cell(name, "logic", CASES / "good.spice", ("A", "Y", "VDD", "VSS"), ("VDD", "VSS"), ("A",), ("Y",),
                       {"Y": "!A"}, {"Y": logic.parse("!A")}, (), {}, config.LIBRARY)


def nand(supply_of=None):
    return config.Cell("cell_n", "logic", CASES / "good.spice", ("A", "B", "Y", "VDD", "VSS"), ("VDD", "VSS"),
                       ("A", "B"), ("Y",), {"Y": "!(A&B)"}, {"Y": logic.parse("!(A&B)")}, (), supply_of or {},
                       config.LIBRARY)


# Netlist reader

def test_netlist_read():
    print("checking that a netlist with continuations, comments and wiring is read")
    found = netlist.read_subckts(CASES / "good.spice")
    assert list(found) == ["cell_a", "cell_b"]
    cell = found["cell_a"]
    assert cell.ports == ("A", "Y", "VDD", "VSS")
    assert [device.name for device in cell.devices] == ["X0", "X1", "Cw0", "Rsub"]
    assert cell.devices[1].parameter("l") == "0.45u"
    assert cell.devices[2].model == "C"
    assert found["cell_b"].devices[0].nets == ("Y", "VSS", "VDD", "VDD")


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "netlist not found"),
    ("empty.spice", "no subcircuit"),
    ("continuation.spice", "continuation line with no statement"),
    ("unknown_element.spice", "kind the reader does not know"),
    ("unclosed.spice", "never closed"),
    ("outside.spice", "lies outside any subcircuit"),
    ("bad_value.spice", "'two' is not a number"),
])
def test_netlist_refused(case, message):
    print(f"checking that {case} fails with '{message}'")
    with pytest.raises(QaError, match=message):
        netlist.read_subckts(CASES / case)


# Rated devices

def test_rated_devices_named_after_the_schematic():
    print("checking that extracted devices take the names of the schematic devices they match, wiring left out")
    cell = netlist.read_subckts(CASES / "good.spice")["cell_a"]
    schematic = netlist.Subckt("cell_a", cell.ports, (
        netlist.Device("XMN", ("VSS", "A", "Y", "VSS"), "sg13_hv_nmos", (), 1),
        netlist.Device("XMP", ("Y", "A", "VDD", "VDD"), "sg13_hv_pmos", (), 2)), cell.path)
    found = stress.rated_devices(cell, ("sg13_hv_nmos", "sg13_hv_pmos"), schematic)
    assert [device.label for device in found] == ["X0 (XMN)", "X1 (XMP)"]
    assert [device.label for device in stress.rated_devices(cell, ("sg13_hv_nmos", "sg13_hv_pmos"))] == ["X0", "X1"]


@pytest.mark.parametrize("case, message", [
    ("unrated.spice", "no rating for model rhigh"),
    ("three_terminals.spice", "needs four terminals"),
])
def test_rated_devices_refused(case, message):
    print(f"checking that {case} fails the bench with '{message}'")
    cell = netlist.read_subckts(CASES / case)["cell_a"]
    with pytest.raises(QaError, match=message):
        stress.rated_devices(cell, ("sg13_hv_nmos", "sg13_hv_pmos"))


# Settings

def test_settings_read():
    print("checking the committed settings")
    found = stress.load_settings()
    assert found.rated == ("sg13_hv_nmos", "sg13_hv_pmos")
    assert found.ramp == pytest.approx(30e-12) and found.window == pytest.approx(20e-9)


@pytest.mark.parametrize("folder, message", [
    ("settings_missing", "missing keys driver"),
    ("settings_unknown", "unknown keys limit_v"),
    ("settings_garbled", "'ramp_ps' must be a positive number"),
    ("settings_rated", "'rated' must be a list"),
    ("settings_window", "must be shorter than window_ns"),
    ("settings_step_at_window", "ramp_ps and max_step_ps must be shorter than window_ns"),
    ("no_such_folder", "file not found"),
])
def test_settings_refused(folder, message):
    print(f"checking that the settings in {folder} fail with '{message}'")
    with pytest.raises(tech.TechError, match=message):
        stress.load_settings(CASES / folder)


def test_step_just_inside_the_window_is_read():
    print("checking that a max_step_ps 1 ps shorter than the 20 ns window is read")
    found = stress.load_settings(CASES / "settings_step_inside")
    assert found.max_step == pytest.approx(19999e-12) and found.window == pytest.approx(20e-9)


# Plan of transitions

def test_plan_takes_every_input_in_every_side_state():
    print("checking that a two-input cell gets each input toggled in both states of the other")
    liberty = None
    found = stress.plan(nand(), tt(), liberty)
    assert [(item.toggled, item.side) for item in found] == [
        ("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),))]
    assert all(item.driven and item.swing == 3.3 for item in found)


def test_plan_drives_a_low_input_at_both_swings():
    print("checking that a 1.2 V input is ramped at the corner's VDDL and at the top of the Liberty range")
    cell = bench.liberty_cell(tech.ROOT / "lib" / "mvh_tt.lib", "mvh_lsefls_x1")
    shifter = dataclasses.replace(inverter(), functions={"Y": "A"}, trees={"Y": logic.parse("A")},
                                  supply_of={"A": "VDDL"})
    found = stress.plan(shifter, tt(), cell)
    assert [(item.toggled, item.swing, item.driven) for item in found] == [("A", 1.2, False), ("A", 1.32, False)]


def test_plan_holds_a_cell_with_no_input():
    print("checking that a cell with no input is held at rest")
    tie = dataclasses.replace(inverter(), inputs=(), functions={"Y": "1"}, trees={"Y": logic.parse("1")})
    assert [item.toggled for item in stress.plan(tie, tt(), None)] == [None]


def test_side_inputs_follow_their_supply():
    print("checking the sources of a cell whose toggled 1.2 V input sets the level of a side input on VDDL")
    cell = nand({"A": "VDDL", "B": "VDDL"})
    instance = stress.Instance("cell_n", "A", (("B", 1),), 1.32, False)
    settings = stress.load_settings()
    lines = stress.instance_lines(cell, tt(), instance, 0, {"Y": 5e-15}, None, 50e-12, settings)
    assert "vb_0 b_0 0 1.32" in lines
    assert any(line.startswith("va_0 a_0 0 pwl(0 0 1e-10 0 1.3e-10 1.32") for line in lines)
    assert "vvdd_0 vdd_0 0 3.3" in lines and "cy_0 y_0 0 5e-15" in lines
    assert lines[0] == "xdut0 a_0 b_0 y_0 vdd_0 0 cell_n"

    print("checking that an output that may stay open, at a min_capacitance of zero, gets no capacitor")
    lines = stress.instance_lines(cell, tt(), instance, 0, {"Y": 0.0}, None, 50e-12, settings)
    assert not any(line.startswith("cy_0") for line in lines)


def test_inverting_driver_takes_the_opposite_edge():
    print("checking that an inverting driver's own input falls first, so the driven node rises first")
    lines = stress.driver_lines(inverter("mvh_inv_x1"), tt(), 3, "a_3", 50e-12, stress.load_settings())
    assert lines[0] == "xdrive3 drive_3 a_3 vdd_drive_3 0 mvh_inv_x1"
    assert lines[-1].startswith("vdrive_3 drive_3 0 pwl(0 3.3 1e-10 3.3 1.5e-10 0 ")


@pytest.mark.parametrize("change, message", [
    ({"inputs": ("A", "B")}, "one input and one output"),
    ({"supply_of": {"A": "VDDL"}}, "must swing from VSS to VDD"),
    ({"trees": {"Y": logic.parse("1")}}, "does not follow its input"),
])
def test_driver_refused(change, message):
    print(f"checking that a driver changed by {change} fails with '{message}'")
    with pytest.raises(QaError, match=message):
        stress.check_driver(dataclasses.replace(inverter("mvh_inv_x1"), **change))


# Measurements

def waves(y_peak, y_dip, a_peak):
    """Waves of instance 0 of an inverter on the bench's timing, at 0.1 ns points: A high from 0.1 ns to 20.1 ns.
    Y overshoots at 0.1 ns while A starts to rise, undershoots at 15 ns while A sags to 3 V, and A overshoots
    at 30 ns."""
    time = np.arange(402) * 0.1e-9
    a = np.where((time > 0.05e-9) & (time < 20.15e-9), 3.3, 0.0)
    y = 3.3 - a
    y[1], a[1] = y_peak, 0.3
    y[150], a[150] = y_dip, 3.0
    a[300] = a_peak
    return {"time": time, "v(y_0)": y, "v(a_0)": a, "v(vdd_0)": np.full_like(time, 3.3)}


DEVICES = [stress.Rated("X0", "sg13_hv_nmos", ("Y", "A", "VSS", "VSS")),
           stress.Rated("X1", "sg13_hv_pmos", ("Y", "A", "VDD", "VDD"))]


@pytest.mark.parametrize("order", [DEVICES, DEVICES[::-1]])
def test_greatest_pair_in_both_orders_of_devices(order):
    print("checking that an undershoot across the PMOS beats a smaller overshoot across the NMOS, in either order")
    found = stress.greatest_pair(waves(3.5, -0.45, 3.4), inverter(), tt(), order, 0)
    assert found[0] == pytest.approx(3.75)
    assert (found[1].name, found[2]) == ("X1", "drain-source")
    assert found[3] == pytest.approx(15e-9)


@pytest.mark.parametrize("y_peak, a_peak, pair", [(3.7, 3.5, "drain-source"), (3.5, 3.7, "gate-source")])
def test_greatest_pair_in_both_orders_of_pairs(y_peak, a_peak, pair):
    print(f"checking that the greater of a drain and a gate overshoot wins ({pair})")
    found = stress.greatest_pair(waves(y_peak, 0.0, a_peak), inverter(), tt(), DEVICES[:1], 0)
    assert found[0] == pytest.approx(3.7) and found[2] == pair


@pytest.mark.parametrize("peak", [3.6001, 3.5999])
def test_figure_just_past_and_just_inside_the_row(peak, capsys):
    print(f"checking that a peak of {peak} V is printed as it is, for signoff to judge against 3.6 V")
    found = stress.greatest_pair(waves(peak, 0.0, 3.3), inverter(), tt(), DEVICES[:1], 0)
    bench.figure(stress.FIGURE, found[0])
    assert capsys.readouterr().out.splitlines()[-1] == f"max_hv_v = {peak}"


def test_worst_in_both_orders():
    print("checking that the greatest stress is picked from unequal values in both orders")
    low = stress.Stress(3.4, "a", "X0", "drain-source", 1e-9, "a", "input rising")
    high = stress.Stress(3.7, "b", "X1", "gate-body", 2e-9, "b", "input falling")
    assert stress.worst([low, high]) is high and stress.worst([high, low]) is high
    with pytest.raises(tech.TechError, match="no stressed device"):
        stress.worst([])


def test_missing_vector_fails():
    print("checking that a device net with no vector in the run fails")
    found = waves(3.5, 0.0, 3.3)
    del found["v(a_0)"]
    with pytest.raises(QaError, match=r"no vector v\(a_0\)"):
        stress.greatest_pair(found, inverter(), tt(), DEVICES, 0)


def test_unsettled_output_fails():
    print("checking that an output that misses its rail at the end of a window fails as too short a window")
    found = waves(3.5, 0.0, 3.3)
    found["v(y_0)"][-1] = 0.2
    instance = stress.Instance("cell_a", "A", (), 3.3, True)
    with pytest.raises(QaError, match="not settled"):
        stress.check_settled(found, inverter(), tt(), instance, 0, 20e-9)
    found["v(y_0)"][-1] = 3.25
    stress.check_settled(found, inverter(), tt(), instance, 0, 20e-9)


# Bench inputs

def library_environment(tmp_path, liberty=None):
    for name in CELLS:
        assert (EXTRACTED / f"{name}.spice").is_file(), f"{EXTRACTED}/{name}.spice is missing: run make first"
    environment = bench.standalone("stress", "tt", CELLS, out=tmp_path)
    return dataclasses.replace(environment, liberty=liberty or environment.liberty)


def test_liberty_output_without_min_capacitance_fails(tmp_path):
    print("checking that a Liberty output without min_capacitance fails the bench before any run")
    text = (tech.ROOT / "lib" / "mvh_tt.lib").read_text()
    start = text.index("cell (mvh_inv_x1)")
    line = re.compile(r"\n\s*min_capacitance : [0-9.e-]+;")
    cut = line.search(text, start)
    assert cut, "the committed Liberty has no min_capacitance on mvh_inv_x1"
    liberty = tmp_path / "cut.lib"
    liberty.write_text(text[:cut.start()] + text[cut.end():])
    with pytest.raises(QaError, match="no attribute min_capacitance"):
        stress.run(library_environment(tmp_path, liberty))


def test_cell_missing_from_the_netlist_fails(tmp_path):
    print("checking that a library cell left out of the bench's netlist fails")
    environment = library_environment(tmp_path)
    text = environment.netlist.read_text()
    start = text.index(".subckt mvh_tap")
    environment.netlist.write_text(text[:start] + text[text.index(".ends", start) + len(".ends mvh_tap"):])
    with pytest.raises(QaError, match="no netlist for mvh_tap"):
        stress.run(environment)


# Whole bench

def test_bench_prints_one_figure(tmp_path):
    print("checking a whole run at tt: progress lines and exactly one figure line")
    for name in CELLS:
        assert (EXTRACTED / f"{name}.spice").is_file(), f"{EXTRACTED}/{name}.spice is missing: run make first"
    done = subprocess.run([sys.executable, "-m", "hardlib.qa.stress", "--corner", "tt", "--out", str(tmp_path)],
                          cwd=tech.ROOT, capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path)})
    print(done.stdout[-1500:])
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if re.fullmatch(r"\S+ = \S+", line)]
    assert len(figures) == 1 and figures[0].startswith("max_hv_v = ")
    assert 3.3 < float(figures[0].split()[-1]) < 4.5
    assert re.search(r"greatest [0-9.]+ V across \w+-\w+ of mvh_\w+ X\d+ \(XM\w+\)", done.stdout)


def test_bench_fails_without_its_netlist(tmp_path):
    print("checking that a run under signoff with a missing netlist exits 1")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "25",
               "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ", "SIGNOFF_VDDL": "1.2",
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
               "SIGNOFF_DIR": str(tmp_path)}
    (tmp_path / "header.spice").write_text("* header\n")
    done = subprocess.run([sys.executable, "-m", "hardlib.qa.stress"], cwd=tech.ROOT, capture_output=True, text=True,
                          env={**os.environ, **environ})
    assert done.returncode == 1 and "signoff's netlist" in done.stderr and " = " not in done.stdout
