"""Tests of the load and slew limit check."""

import os
import re
import subprocess
import sys

import pytest

from hardlib import tech
from hardlib.block import limits
from hardlib.block.limits import LimitsError
from hardlib.views.liberty import read_liberty

CASES = tech.ROOT / "tests" / "cases" / "block_limits"
LIBRARIES = {corner: tech.ROOT / "lib" / f"mvh_{corner}.lib" for corner in ("tt", "ss")}
CORNERS = list(LIBRARIES)
SLEW_LINE = "set_input_transition 0.2 [all_inputs]"


def liberty_limits(corner, path=None):
    """Limits of mvh_inv_x1 as written in the Liberty, in pF and ns."""
    top = read_liberty(path or LIBRARIES[corner])
    cell = top.child("cell", "mvh_inv_x1")
    input_pin, output_pin = cell.child("pin", "A"), cell.child("pin", "Y")
    transition = input_pin.attributes.get("max_transition", top.attributes["default_max_transition"])
    return {
        "input_load": max(float(input_pin.attributes["rise_capacitance"]),
                          float(input_pin.attributes["fall_capacitance"])),
        "min_capacitance": float(output_pin.attributes["min_capacitance"]),
        "max_capacitance": float(output_pin.attributes["max_capacitance"]),
        "max_transition": float(transition),
    }


def port_load():
    """The set_load of the case's output port, in pF."""
    return float(re.search(r"set_load (\S+) \[all_outputs\]", (CASES / "chain.sdc").read_text()).group(1))


def spef_with(wire):
    """The case SPEF with the wire capacitance of some nets changed, as {net: pF}."""
    text = (CASES / "chain.spef").read_text()
    for net, value in wire.items():
        pattern = rf"(\*D_NET {net} )\S+(\n(?:.*\n)*?1 {net}:1 )\S+\n"
        text, count = re.subn(pattern, rf"\g<1>{value:.9g}\g<2>{value:.9g}\n", text)
        assert count == 1, f"net {net} is not in the case SPEF"
    return text


def sdc_with(lines):
    """The case SDC with its input transition replaced by lines."""
    text = (CASES / "chain.sdc").read_text()
    assert SLEW_LINE in text
    return text.replace(SLEW_LINE, "\n".join(lines))


def run(tmp_path, capsys, corner, spef=None, sdc=None, lib=None, verilog=None, pending=None):
    """Run the check on the case and return (exit code, output)."""
    paths = {"spef": CASES / "chain.spef", "sdc": CASES / "chain.sdc"}
    for key, text in (("spef", spef), ("sdc", sdc)):
        if text is not None:
            paths[key] = tmp_path / f"chain.{key}"
            paths[key].write_text(text)
    code = limits.main(["--corner", corner, "--lib", str(lib or LIBRARIES[corner]),
                        "--verilog", str(verilog or CASES / "chain.v"), "--spef", str(paths["spef"]),
                        "--sdc", str(paths["sdc"]), "--top", "chain"]
                       + (["--pending", str(pending)] if pending else []))
    output = capsys.readouterr().out
    print(output)
    return code, output


def violations(output):
    return re.findall(r"violation (\S+) \S+ \S+ \S+ (\S+)", output)


# Limits

@pytest.mark.parametrize("corner", CORNERS)
def test_case_passes(tmp_path, capsys, corner):
    print(f"checking the case as written passes at {corner}")
    code, output = run(tmp_path, capsys, corner)
    assert code == 0
    assert f"limits: {corner} PASS, all 6 pins" in output


@pytest.mark.parametrize("corner", CORNERS)
def test_loads_just_inside_pass(tmp_path, capsys, corner):
    values = liberty_limits(corner)
    print(f"checking loads 1 % inside max_capacitance {values['max_capacitance']} pF and min_capacitance "
          f"{values['min_capacitance']} pF pass at {corner}")
    spef = spef_with({"first": 0.99 * values["max_capacitance"] - values["input_load"],
                      "y": 1.01 * values["min_capacitance"] - port_load()})
    code, output = run(tmp_path, capsys, corner, spef=spef)
    assert code == 0
    assert not violations(output)


@pytest.mark.parametrize("corner", CORNERS)
def test_load_past_max_capacitance_fails(tmp_path, capsys, corner):
    values = liberty_limits(corner)
    print(f"checking a load 1 % past max_capacitance {values['max_capacitance']} pF fails at {corner}")
    spef = spef_with({"first": 1.01 * values["max_capacitance"] - values["input_load"]})
    code, output = run(tmp_path, capsys, corner, spef=spef)
    assert code == 1
    assert violations(output) == [("u_first/Y", "max_capacitance")]
    assert f"limits: {corner} FAIL, 1 of 6 pins" in output


@pytest.mark.parametrize("corner", CORNERS)
def test_load_under_min_capacitance_fails(tmp_path, capsys, corner):
    values = liberty_limits(corner)
    print(f"checking a load 1 % under min_capacitance {values['min_capacitance']} pF fails at {corner}, "
          f"with the port load counted")
    spef = spef_with({"y": 0.99 * values["min_capacitance"] - port_load()})
    code, output = run(tmp_path, capsys, corner, spef=spef)
    assert code == 1
    assert violations(output) == [("u_third/Y", "min_capacitance")]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, expected", [(0.99, 0), (1.01, 1)])
def test_input_slew_around_max_transition(tmp_path, capsys, corner, factor, expected):
    limit = liberty_limits(corner)["max_transition"]
    print(f"checking an input transition of {factor} x max_transition {limit} ns gives exit {expected} at {corner}")
    sdc = sdc_with([f"set_input_transition {factor * limit:.6g} [all_inputs]"])
    code, output = run(tmp_path, capsys, corner, sdc=sdc)
    assert code == expected
    assert violations(output) == ([("u_first/A", "max_transition")] if expected else [])


@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_slower_edge_sets_the_slew(tmp_path, capsys, slow):
    limit = liberty_limits("tt")["max_transition"]
    fast = "fall" if slow == "rise" else "rise"
    print(f"checking a {slow} slew past max_transition fails while the {fast} slew is well inside")
    sdc = sdc_with([f"set_input_transition -{slow} {1.01 * limit:.6g} [all_inputs]",
                    f"set_input_transition -{fast} {0.2 * limit:.6g} [all_inputs]"])
    code, output = run(tmp_path, capsys, "tt", sdc=sdc)
    assert code == 1
    assert violations(output) == [("u_first/A", "max_transition")]


@pytest.mark.parametrize("large", ["rise", "fall"])
def test_larger_pin_capacitance_sets_the_load(tmp_path, capsys, large):
    small = "fall" if large == "rise" else "rise"
    print(f"checking the load takes the {large} input capacitance when it is the larger one")
    text = LIBRARIES["tt"].read_text()
    values = liberty_limits("tt")
    big = float(f"{0.5 * values['max_capacitance']:.6g}")
    text, count = re.subn(rf"(pin \(A\) \{{(?:.*\n)*?\s*{large}_capacitance : )\S+;", rf"\g<1>{big:.6g};", text,
                          count=1)
    assert count == 1
    lib = tmp_path / "mvh_tt.lib"
    lib.write_text(text)
    edited = liberty_limits("tt", lib)
    assert edited["input_load"] == pytest.approx(big)

    # Put the limit between the small and the large total
    small_load = float(read_liberty(lib).child("cell", "mvh_inv_x1").child("pin", "A").attributes[
        f"{small}_capacitance"])
    spef = spef_with({"first": 0.9 * values["max_capacitance"] - small_load})
    code, output = run(tmp_path, capsys, "tt", spef=spef, lib=lib)
    assert code == 1
    assert violations(output) == [("u_first/Y", "max_capacitance")]


# Inputs that fail

@pytest.mark.parametrize("missing", ["lib", "verilog", "spef", "sdc"])
def test_missing_file_fails(tmp_path, capsys, missing):
    print(f"checking a missing {missing} file exits 2")
    absent = tmp_path / f"absent.{missing}"
    arguments = {"lib": None, "verilog": None}
    if missing in arguments:
        arguments[missing] = absent
    code = limits.main(["--corner", "tt", "--lib", str(arguments["lib"] or LIBRARIES["tt"]),
                        "--verilog", str(arguments["verilog"] or CASES / "chain.v"),
                        "--spef", str(absent if missing == "spef" else CASES / "chain.spef"),
                        "--sdc", str(absent if missing == "sdc" else CASES / "chain.sdc"), "--top", "chain"])
    output = capsys.readouterr().out
    print(output)
    assert code == 2
    assert f"{absent}: " in output and "file not found" in output


def test_garbled_spef_fails(capsys, tmp_path):
    print("checking a garbled SPEF exits 2 with the OpenSTA error")
    code, output = run(tmp_path, capsys, "tt", spef=(CASES / "garbled.spef").read_text())
    assert code == 2
    assert "syntax error" in output


def test_net_without_parasitics_fails(capsys, tmp_path):
    print("checking a SPEF without one net exits 2 and names its driver")
    code, output = run(tmp_path, capsys, "tt", spef=(CASES / "partial.spef").read_text())
    assert code == 2
    assert "1 drivers have no parasitics" in output and "u_first/Y" in output


def test_spef_net_unknown_to_the_design_fails(capsys, tmp_path):
    print("checking an OpenSTA warning about a SPEF net exits 2")
    spef = (CASES / "chain.spef").read_text().replace("*D_NET second", "*D_NET third")
    code, output = run(tmp_path, capsys, "tt", spef=spef)
    assert code == 2
    assert "unknown line 'Warning" in output


def test_library_of_another_corner_fails(capsys, tmp_path):
    print("checking the ss Liberty given for tt exits 2")
    code, output = run(tmp_path, capsys, "tt", lib=LIBRARIES["ss"])
    assert code == 2
    assert "is not of corner tt" in output


def test_library_without_transition_limit_fails(capsys, tmp_path):
    print("checking a Liberty with no max_transition for an input exits 2")
    lib = tmp_path / "mvh_tt.lib"
    lib.write_text(re.sub(r"\n\s*default_max_transition : \S+;", "", LIBRARIES["tt"].read_text()))
    code, output = run(tmp_path, capsys, "tt", lib=lib)
    assert code == 2
    assert "pin mvh_inv_x1/A has no max_transition and the library has no default_max_transition" in output


def test_cell_missing_from_library_fails(capsys, tmp_path):
    print("checking an instance of a cell the Liberty lacks exits 2")
    verilog = tmp_path / "chain.v"
    verilog.write_text((CASES / "chain.v").read_text().replace("mvh_inv_x1 u_third", "mvh_buf_x1 u_third"))
    code, output = run(tmp_path, capsys, "tt", verilog=verilog)
    assert code == 2
    assert "no cell mvh_buf_x1" in output


# Cells without Liberty

def mystery_case(tmp_path, rows):
    """The chain with its middle inverter of a cell that has no Liberty, and a pending list of rows."""
    verilog = tmp_path / "chain.v"
    verilog.write_text((CASES / "chain.v").read_text().replace("mvh_inv_x1 u_second", "mvh_mystery u_second"))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row}\n" for row in rows))
    return verilog, pending


@pytest.mark.parametrize("corner", CORNERS)
def test_cell_left_open_by_a_row(tmp_path, capsys, corner):
    print("checking that a cell with a chain:limits row leaves its pins and their nets' pins open")
    verilog, pending = mystery_case(tmp_path, ["chain:limits:mvh_mystery it has no Liberty yet"])
    code, output = run(tmp_path, capsys, corner, verilog=verilog, pending=pending)
    assert code == 0
    assert "open, 4 pins on the nets of mvh_mystery" in output
    assert "u_first/Y, u_second/A, u_second/Y, u_third/A" in output
    assert "all 2 pins are inside their limits" in output


def test_cell_without_a_row_fails(tmp_path, capsys):
    print("checking that a cell with no Liberty and no pending row exits 2")
    verilog, pending = mystery_case(tmp_path, [])
    code, output = run(tmp_path, capsys, "tt", verilog=verilog, pending=pending)
    assert code == 2
    assert "no cell mvh_mystery" in output


def test_stale_row_fails(tmp_path, capsys):
    print("checking that a row for a cell with no instance exits 2")
    _, pending = mystery_case(tmp_path, ["chain:limits:mvh_mystery it has no Liberty yet"])
    code, output = run(tmp_path, capsys, "tt", pending=pending)
    assert code == 2
    assert "remove the row" in output


@pytest.mark.parametrize("rows, message", [
    (["chain:limits:mvh_mystery"], "needs a cell and a reason"),
    (["chain:limits: it has no Liberty yet"], "needs a cell and a reason"),
    (["chain:limits:mvh_mystery it has no Liberty yet", "chain:limits:mvh_mystery again"], "mvh_mystery has two rows"),
])
def test_garbled_row_fails(tmp_path, capsys, rows, message):
    print(f"checking that the pending rows {rows} exit 2")
    verilog, pending = mystery_case(tmp_path, rows)
    code, output = run(tmp_path, capsys, "tt", verilog=verilog, pending=pending)
    assert code == 2
    assert message in output


def test_missing_pending_list_fails(tmp_path, capsys):
    print("checking that a missing pending list exits 2")
    code, output = run(tmp_path, capsys, "tt", pending=tmp_path / "absent")
    assert code == 2
    assert "pending list not found" in output


def test_black_box_of_a_cell_not_left_open_fails():
    print("checking that OpenSTA's black box of a cell that no row leaves open fails the report")
    line = "Warning 198: chain.v line 11, module mvh_mystery not found. Creating black box for u_second."
    text = line + "\n" + report(PIN_LINES)
    assert limits.parse_report(text, "case", {"mvh_mystery": "reason"})
    with pytest.raises(LimitsError, match="no Liberty cell mvh_mystery"):
        limits.parse_report(text, "case")


# OpenSTA output

def report(pin_lines, count=None):
    lines = ["limits annotation begin", "Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.",
             "limits annotation end"] + pin_lines
    return "\n".join(lines + [f"limits end {len(pin_lines) if count is None else count}"]) + "\n"


PIN_LINES = ["output u_first Y 1.5e-14 5.87e-15 9.13e-15", "input u_first A 2.0e-10"]


@pytest.fixture
def expected():
    library = limits.Library(LIBRARIES["tt"])
    pins = library.cell_pins("mvh_inv_x1")
    return library, {("u_first", pin): ("mvh_inv_x1",) + pins[pin] for pin in ("Y", "A")}


def test_report_reads(expected):
    print("checking a whole report reads and compares clean")
    library, pins = expected
    assert limits.compare(pins, limits.parse_report(report(PIN_LINES), "case"), library, "case") == []


@pytest.mark.parametrize("line", ["Warning 1650: chain.spef line 42, net third not found.",
                                  "output u_first Y 1.5e-14 5.87e-15", "input u_first A fast", "input u_first A nan"])
def test_report_unknown_line_fails(line):
    print(f"checking the report line '{line}' is refused")
    with pytest.raises(LimitsError, match="unknown line|not a number|not a finite"):
        limits.parse_report(report(PIN_LINES + [line], count=3), "case")


def test_report_without_end_fails():
    print("checking a report cut short fails")
    with pytest.raises(LimitsError, match="no end line"):
        limits.parse_report(report(PIN_LINES).replace("limits end 2\n", ""), "case")


def test_report_count_mismatch_fails():
    print("checking a report whose end count differs from its pin lines fails")
    with pytest.raises(LimitsError, match="count of 3"):
        limits.parse_report(report(PIN_LINES, count=3), "case")


def test_report_pin_twice_fails():
    print("checking a pin reported twice fails")
    with pytest.raises(LimitsError, match="reported twice"):
        limits.parse_report(report(PIN_LINES + PIN_LINES[:1]), "case")


def test_report_unannotated_driver_fails():
    print("checking an unannotated driver in the report fails")
    text = report(PIN_LINES).replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n u_first/Y")
    with pytest.raises(LimitsError, match=r"1 drivers have no parasitics .*u_first/Y"):
        limits.parse_report(text, "case")


def test_absent_pin_fails(expected):
    print("checking a design pin absent from the report fails")
    library, pins = expected
    reported = limits.parse_report(report(PIN_LINES[:1]), "case")
    with pytest.raises(LimitsError, match="1 pins of the design are absent .*u_first/A"):
        limits.compare(pins, reported, library, "case")


def test_undriven_input_fails(expected):
    print("checking an undriven input fails rather than passing with no slew")
    library, pins = expected
    reported = limits.parse_report(report(PIN_LINES[:1] + ["undriven u_first A"]), "case")
    with pytest.raises(LimitsError, match="not driven"):
        limits.compare(pins, reported, library, "case")


def test_open_output_is_under_min_capacitance(expected):
    print("checking an unconnected output counts as a zero load under min_capacitance")
    library, pins = expected
    reported = limits.parse_report(report(["open u_first Y output", PIN_LINES[1]]), "case")
    found = limits.compare(pins, reported, library, "case")
    assert [(pin, name, value) for pin, _, value, name, _ in found] == [("u_first/Y", "min_capacitance", 0.0)]


@pytest.mark.parametrize("load, violated", [(0.01e-12, False), (0.0099e-12, True)])
def test_load_at_min_capacitance(load, violated):
    print(f"checking a load of {load} F against a min_capacitance of 0.01e-12 F {'fails' if violated else 'passes'}")
    expected = {("u1", "Y"): ("mvh_inv_x1", "output", {"min_capacitance": 0.01e-12, "max_capacitance": 0.1e-12})}
    found = limits.compare(expected, {("u1", "Y"): ("output", [load, 0.0, 0.0])}, None, "case")
    assert found == ([("u1/Y", "load", load / 1e-12, "min_capacitance", 0.01)] if violated else [])


# OpenSTA run

@pytest.mark.parametrize("output, detail", [
    ("Warning: a line\nlimits error: no cell mvh_buf_x1 in the Liberty\nlater line", "limits error: no cell mvh_buf_x1"),
    ("Warning: a line\nlast line", "last line"),
    ("", "no output"),
], ids=["error line", "no error line", "no output"])
def test_failing_sta_names_its_line(tmp_path, monkeypatch, output, detail):
    print(f"checking an OpenSTA run that exits 1 is reported with '{detail}'")
    sta = tmp_path / "sta"
    sta.write_text(f"#!/bin/sh\nprintf '%s' '{output}'\nexit 1\n")
    sta.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    with pytest.raises(LimitsError, match=rf"case: OpenSTA exited with code 1 \({re.escape(detail)}"):
        limits.run_sta(tmp_path / "limits.tcl", "case")


# Command line

def test_command_line(tmp_path):
    print("checking the module runs from the command line and exits 0 on the case")
    run = subprocess.run([sys.executable, "-m", "hardlib.block.limits", "--corner", "tt",
                          "--lib", str(LIBRARIES["tt"]), "--verilog", str(CASES / "chain.v"),
                          "--spef", str(CASES / "chain.spef"), "--sdc", str(CASES / "chain.sdc"), "--top", "chain"],
                         cwd=tech.ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "limits: tt PASS, all 6 pins are inside their limits"


@pytest.mark.parametrize("first, second", [(0.006e-12, 0.020e-12), (0.020e-12, 0.006e-12)])
def test_extremes_in_both_orders(first, second):
    print(f"checking the least and greatest load and the greatest slew with loads {first} and {second} F")
    expected = {("u1", "Y"): ("mvh_inv_x1", "output", {}), ("u2", "Y"): ("mvh_inv_x1", "output", {}),
                ("u1", "A"): ("mvh_inv_x1", "input", {}), ("u2", "A"): ("mvh_inv_x1", "input", {})}
    reported = {("u1", "Y"): ("output", [first, 0.0, 0.0]), ("u2", "Y"): ("output", [second, 0.0, 0.0]),
                ("u1", "A"): ("input", [second * 1e3]), ("u2", "A"): ("input", [first * 1e3])}
    least, greatest, slowest = limits.extremes(expected, reported)
    low_pin, high_pin = ("u1/Y", "u2/Y") if first < second else ("u2/Y", "u1/Y")
    assert least == (min(first, second), low_pin)
    assert greatest == (max(first, second), high_pin)
    assert slowest == (max(first, second) * 1e3, "u1/A" if second > first else "u2/A")


def test_extremes_of_an_open_output():
    print("checking that an open output counts as the least load, zero")
    expected = {("u1", "Y"): ("mvh_inv_x1", "output", {}), ("u2", "Y"): ("mvh_inv_x1", "output", {})}
    reported = {("u1", "Y"): ("open", ["output"]), ("u2", "Y"): ("output", [0.01e-12, 0.0, 0.0])}
    least, greatest, slowest = limits.extremes(expected, reported)
    assert least == (0.0, "u1/Y") and greatest == (0.01e-12, "u2/Y") and slowest is None
