"""Tests of the load and slew limit check."""

import math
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


PIN_LINES = ["output u_first Y 1.5e-14 5.87e-15 9.13e-15 1.2e-10 0.9e-10", "input u_first A 2.0e-10 1.8e-10"]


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
    reported = limits.parse_report(report(["open u_first Y output 5.0e-11 4.0e-11", PIN_LINES[1]]), "case")
    found = limits.compare(pins, reported, library, "case")
    assert [(pin, name, value) for pin, _, value, name, _ in found] == [("u_first/Y", "min_capacitance", 0.0)]


@pytest.mark.parametrize("load, violated", [(0.01e-12, False), (0.0099e-12, True)])
def test_load_at_min_capacitance(load, violated):
    print(f"checking a load of {load} F against a min_capacitance of 0.01e-12 F {'fails' if violated else 'passes'}")
    expected = {("u1", "Y"): ("mvh_inv_x1", "output", {"min_capacitance": 0.01e-12, "max_capacitance": 0.1e-12,
                                                       "max_transition": 1.2e-9})}
    found = limits.compare(expected, {("u1", "Y"): ("output", [load, 0.0, load, 1e-10, 1e-10])}, None, "case")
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


# Slews of outputs, loads and ports

def liberty_with(tmp_path, corner, pins=None, library=None):
    """The corner's Liberty with attributes of mvh_inv_x1's pins, {pin: {name: value}}, and of the library,
    {name: value}, in the Liberty's units."""
    text = LIBRARIES[corner].read_text()
    cell = text.index("cell (mvh_inv_x1)")
    for pin, attributes in (pins or {}).items():
        start = text.index(f"pin ({pin}) {{", cell) + len(f"pin ({pin}) {{")
        end = min(text.index("{", start), text.index("}", start))
        for name, value in attributes.items():
            match = re.compile(rf"\n\s*{name} : [^;]+;").search(text, start, end)
            line = f"\n      {name} : {value:.6g};"
            if match:
                text = text[:match.start()] + line + text[match.end():]
            else:
                direction = text.index("\n", text.index("direction :", start))
                text = text[:direction] + line + text[direction:]
            end = min(text.index("{", start), text.index("}", start))
    for name, value in (library or {}).items():
        text, count = re.subn(rf"(\n  {name} : )[^;]+;", rf"\g<1>{value:.6g};", text, count=1)
        assert count == 1, f"the library has no {name}"
    path = tmp_path / f"mvh_{corner}.lib"
    path.write_text(text)
    return path


def spef_with_resistance(resistance):
    """The case SPEF with each resistor of some nets set, as {net: ohms}."""
    text = (CASES / "chain.spef").read_text()
    for net, ohms in resistance.items():
        block = re.search(rf"\*D_NET {net} .*?\*END\n", text, re.S).group(0)
        edited, count = re.subn(r"^(\d+ \S+ \S+ )\S+$", rf"\g<1>{ohms:.9g}", block, flags=re.M)
        assert count >= 1, f"net {net} has no resistor in the case SPEF"
        text = text.replace(block, edited)
    return text


def measure(tmp_path, corner, spef=None):
    """OpenSTA's report on the case with a SPEF text, read by the check's own script and parser."""
    path = tmp_path / "measure.spef"
    path.write_text(spef or (CASES / "chain.spef").read_text())
    script = tmp_path / "measure.tcl"
    limits.write_script(script, LIBRARIES[corner].resolve(), (CASES / "chain.v").resolve(), "chain",
                        (CASES / "chain.sdc").resolve(), path.resolve())
    return limits.parse_report(limits.run_sta(script, path), str(path))


def slews(reported, instance, pin):
    """The rise and fall slews of a pin in the report, in seconds."""
    kind, values = reported[(instance, pin)]
    return values[3:5] if kind == "output" else values


def greatest(output, what):
    """The figure and pin of a 'greatest ... slew' line of the check's output."""
    match = re.search(rf"greatest {what} slew (\S+) ns at (\S+)", output)
    assert match, f"no greatest {what} slew line"
    return float(match.group(1)), match.group(2)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, expected", [(0.99, 0), (1.01, 1)])
def test_output_slew_around_max_transition(tmp_path, capsys, corner, factor, expected):
    spef = spef_with({"first": 0.5 * liberty_limits(corner)["max_capacitance"]})
    reported = measure(tmp_path, corner, spef)
    slew = max(slews(reported, "u_first", "Y"))
    others = [max(slews(reported, instance, "Y")) for instance in ("u_second", "u_third")]
    assert slew > 1.05 * max(others)
    limit = slew / factor / 1e-9
    print(f"checking u_first/Y's slew {slew / 1e-9:.4f} ns as {factor} x a max_transition of {limit:.4f} ns "
          f"gives exit {expected} at {corner}")
    lib = liberty_with(tmp_path, corner, pins={"Y": {"max_transition": limit}})
    code, output = run(tmp_path, capsys, corner, spef=spef, lib=lib)
    assert code == expected
    assert violations(output) == ([("u_first/Y", "max_transition")] if expected else [])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, expected", [(0.99, 0), (1.01, 1)])
def test_load_slew_around_max_transition(tmp_path, capsys, corner, factor, expected):
    spef = (CASES / "resistive.spef").read_text()
    slew = max(slews(measure(tmp_path, corner, spef), "u_second", "A"))
    limit = slew / factor / 1e-9
    print(f"checking u_second/A's slew {slew / 1e-9:.4f} ns behind 20 kOhm as {factor} x a max_transition of "
          f"{limit:.4f} ns on pin A gives exit {expected} at {corner}")
    lib = liberty_with(tmp_path, corner, pins={"A": {"max_transition": limit}})
    code, output = run(tmp_path, capsys, corner, spef=spef, lib=lib)
    assert code == expected
    assert violations(output) == ([("u_second/A", "max_transition")] if expected else [])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor, expected", [(0.99, 0), (1.01, 1)])
def test_port_slew_around_default_max_transition(tmp_path, capsys, corner, factor, expected):
    spef = spef_with_resistance({"y": 30000})
    slew = max(measure(tmp_path, corner, spef).ports["y"][1])
    limit = slew / factor / 1e-9
    print(f"checking port y's slew {slew / 1e-9:.4f} ns as {factor} x a default_max_transition of {limit:.4f} ns "
          f"gives exit {expected} at {corner}")
    lib = liberty_with(tmp_path, corner, library={"default_max_transition": limit})
    code, output = run(tmp_path, capsys, corner, spef=spef, lib=lib)
    assert code == expected
    assert violations(output) == ([("y", "default_max_transition")] if expected else [])
    assert ("FAIL, 0 of 6 pins and 1 of 1 output ports" in output) == bool(expected)


@pytest.mark.parametrize("corner", CORNERS)
def test_wire_resistance_degrades_the_load_slew(tmp_path, corner):
    print(f"checking at {corner} that dmp_ceff_elmore gives u_second/A a slower slew than its driver behind "
          f"20 kOhm, and the driver's own slew behind the case's 40 Ohm")
    assert "set_delay_calculator dmp_ceff_elmore" in limits.STA_SCRIPT

    # Compare behind 20 kOhm
    reported = measure(tmp_path, corner, (CASES / "resistive.spef").read_text())
    driver, load = slews(reported, "u_first", "Y"), slews(reported, "u_second", "A")
    print(f"20 kOhm: driver rise {driver[0] / 1e-9:.4f} ns fall {driver[1] / 1e-9:.4f} ns, "
          f"load rise {load[0] / 1e-9:.4f} ns fall {load[1] / 1e-9:.4f} ns")
    assert load[0] > 2 * driver[0] and load[1] > 2 * driver[1]

    # Compare behind 40 Ohm
    reported = measure(tmp_path, corner)
    driver, load = slews(reported, "u_first", "Y"), slews(reported, "u_second", "A")
    print(f"40 Ohm: driver rise {driver[0] / 1e-9:.4f} ns fall {driver[1] / 1e-9:.4f} ns, "
          f"load rise {load[0] / 1e-9:.4f} ns fall {load[1] / 1e-9:.4f} ns")
    assert load == pytest.approx(driver, rel=0.01)


def transition(corner, edge, slew, load):
    """mvh_inv_x1's Liberty rise or fall transition in ns at an input slew in ns and a load in pF, interpolated
    between the nearest table points."""
    timing = read_liberty(LIBRARIES[corner]).child("cell", "mvh_inv_x1").child("pin", "Y").child("timing")
    slew_axis, load_axis, rows = timing.table(f"{edge}_transition")
    slew_axis, load_axis = [float(value) for value in slew_axis], [float(value) for value in load_axis]
    rows = [[float(value) for value in row] for row in rows]

    def place(axis, value):
        index = max(0, min(len(axis) - 2, sum(1 for point in axis if point <= value) - 1))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    (row, across), (column, down) = place(slew_axis, slew), place(load_axis, load)
    near = rows[row][column] + down * (rows[row][column + 1] - rows[row][column])
    far = rows[row + 1][column] + down * (rows[row + 1][column + 1] - rows[row + 1][column])
    return near + across * (far - near)


@pytest.mark.parametrize("corner", CORNERS)
def test_hand_check_of_a_resistive_load_slew(tmp_path, corner):
    """Compare OpenSTA's slew at u_second/A behind a 20 kOhm wire with a figure worked out by hand.

    In resistive.spef the net first is one resistor R from u_first/Y to u_second/A with the wire capacitance
    C at u_second/A, so the Elmore delay to the pin is R (C + Cpin). A step through that single pole rises
    from 10 % to 90 % in ln 9 R (C + Cpin), about 2.2 R C. The driver adds its own slew, taken from the
    Liberty transition table at the 0.2 ns input slew of the SDC and the whole net capacitance C + Cpin,
    which overstates it since the resistor hides part of the load. The figure is their sum,
    ln 9 R (C + Cpin) + transition(0.2 ns, C + Cpin), and OpenSTA's slew must lie within 30 % of it for each
    edge, so a wire term off by a factor of 2 fails.
    """
    text = (CASES / "resistive.spef").read_text()
    resistance = float(re.search(r"^1 u_first:Y u_second:A (\S+)$", text, re.M).group(1))
    wire = float(re.search(r"^1 u_second:A (\S+)$", text, re.M).group(1))
    pin = float(read_liberty(LIBRARIES[corner]).child("cell", "mvh_inv_x1").child("pin", "A")
                .attributes["capacitance"])
    elmore = resistance * (wire + pin) * 1e-12 / 1e-9
    reported = measure(tmp_path, corner, text)
    for edge, found in zip(("rise", "fall"), slews(reported, "u_second", "A")):
        driver = transition(corner, edge, 0.2, wire + pin)
        by_hand = math.log(9) * elmore + driver
        found /= 1e-9
        print(f"checking at {corner} the {edge} slew of u_second/A: R {resistance:.0f} Ohm, C {wire} pF, "
              f"Cpin {pin} pF, Elmore {elmore:.4f} ns, wire term {math.log(9) * elmore:.4f} ns, driver "
              f"{driver:.4f} ns, by hand {by_hand:.4f} ns, OpenSTA {found:.4f} ns ({found / by_hand:.2f} times)")
        assert 0.7 * by_hand < found < 1.3 * by_hand


@pytest.mark.parametrize("large", ["first", "second"])
def test_greatest_output_slew_in_both_orders(tmp_path, capsys, large):
    small = "second" if large == "first" else "first"
    print(f"checking the greatest output slew is that of the driver of {large}, whose load is the larger")
    code, output = run(tmp_path, capsys, "tt", spef=spef_with({large: 0.04, small: 0.01}))
    assert code == 0
    assert greatest(output, "output")[1] == f"u_{large}/Y"


@pytest.mark.parametrize("large", ["first", "second"])
def test_greatest_load_slew_in_both_orders(tmp_path, capsys, large):
    small = "second" if large == "first" else "first"
    load = {"first": "u_second/A", "second": "u_third/A"}
    print(f"checking the greatest load slew is at {load[large]}, behind the net {large} of 5 kOhm resistors")
    code, output = run(tmp_path, capsys, "tt", spef=spef_with_resistance({large: 5000, small: 20}))
    assert code == 0
    assert greatest(output, "load")[1] == load[large]


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_extremes_of_slews_in_both_orders(first, second):
    print(f"checking the greatest output slew and load slew with slews {first} and {second} s, ports included")
    expected = {("u1", "Y"): ("mvh_inv_x1", "output", {}), ("u2", "Y"): ("mvh_inv_x1", "output", {}),
                ("u1", "A"): ("mvh_inv_x1", "input", {})}
    reported = {("u1", "Y"): ("output", [0.01e-12, 0.0, 0.0, first, 0.1e-9]),
                ("u2", "Y"): ("open", [0.1e-9, second]), ("u1", "A"): ("input", [first, 0.1e-9])}
    assert limits.greatest_output_slew(expected, reported) == (max(first, second),
                                                               "u1/Y" if first > second else "u2/Y")
    slowest = limits.extremes(expected, reported, [(second, "y")])[2]
    assert slowest == (max(first, second), "u1/A" if first > second else "y")


@pytest.mark.parametrize("line, pin, limit", [
    ("output u_first Y 1.5e-14 5.87e-15 9.13e-15 {rise} {fall}", "u_first/Y", "max_transition"),
    ("open u_first Y output {rise} {fall}", "u_first/Y", "max_transition"),
    ("input u_first A {rise} {fall}", "u_first/A", "max_transition"),
    ("port output y {rise} {fall} u_first Y", "y", "default_max_transition"),
], ids=["output", "open output", "input", "output port"])
@pytest.mark.parametrize("slow", ["rise", "fall"])
def test_slower_edge_sets_each_slew(expected, line, pin, limit, slow):
    library, pins = expected
    print(f"checking a {slow} slew past {limit} at {pin} fails while the other edge is well inside")
    edges = {"rise": "0.3e-9", "fall": "0.3e-9", slow: "1.21e-9"}
    others = [text for text in PIN_LINES if text.split()[1:3] != line.split()[1:3]]
    reported = limits.parse_report(report(others + [line.format(**edges)]), "case")
    found = limits.compare(pins, reported, library, "case")
    found += limits.compare_ports(reported.ports, library, "case")[0]
    assert [(name, limit_name, value) for name, what, value, limit_name, _ in found if what == "slew"] == [
        (pin, limit, pytest.approx(1.21))]


# Input ports

@pytest.mark.parametrize("lines, expected", [
    ([], 2),
    (["set_input_transition 0 [all_inputs]"], 2),
    (["set_input_transition -rise 0.2 [all_inputs]"], 2),
    (["set_driving_cell -lib_cell mvh_inv_x1 -pin Y [all_inputs]"], 0),
], ids=["none", "zero", "rise only", "driving cell"])
def test_input_port_needs_its_slew(tmp_path, capsys, lines, expected):
    print(f"checking the input port a with {lines or 'no input transition'} gives exit {expected}")
    code, output = run(tmp_path, capsys, "tt", sdc=sdc_with(lines))
    assert code == expected
    if expected:
        assert "input port a has no set_input_transition or set_driving_cell" in output
    else:
        assert "1 input ports have a slew from the SDC" in output


# SPEF sections

def test_net_cut_short_fails(tmp_path, capsys):
    print("checking a SPEF whose net first does not reach u_second/A exits 2 and names both pins")
    spef = (CASES / "chain.spef").read_text().replace("2 first:1 u_second:A 20\n", "")
    code, output = run(tmp_path, capsys, "tt", spef=spef)
    assert code == 2
    assert "1 have some loads without them (u_first/Y, u_second/A)" in output


@pytest.mark.parametrize("old, new, message", [
    ("*CAP\n1 first:1 0.01\n", "", "the net of u_first/Y has no wire capacitance"),
    ("*RES\n1 u_first:Y first:1 20\n2 first:1 u_second:A 20\n", "", "have some loads without them"),
    ("2 y:1 y 5\n*END\n", "2 y:1 y 5\n", "syntax error"),
    ("*D_NET a 0.001", "*R_NET a 0.001", "syntax error"),
], ids=["no CAP", "no RES", "no END", "R_NET"])
def test_spef_section_missing_fails(tmp_path, capsys, old, new, message):
    print(f"checking a SPEF with '{old.strip()}' made '{new.strip()}' exits 2 with '{message}'")
    text = (CASES / "chain.spef").read_text()
    assert text.count(old) == 1
    code, output = run(tmp_path, capsys, "tt", spef=text.replace(old, new))
    assert code == 2
    assert re.search(message, output)


@pytest.mark.xfail(strict=True, reason="miss:limits:spef_total in signoff/pending")
def test_spef_capacitance_short_fails(tmp_path, capsys):
    print("checking a SPEF whose net first holds half of its *D_NET total capacitance exits 2")
    text = (CASES / "chain.spef").read_text()
    assert text.count("1 first:1 0.01\n") == 1
    code, _ = run(tmp_path, capsys, "tt", spef=text.replace("1 first:1 0.01\n", "1 first:1 0.005\n"))
    assert code == 2


# Open outputs

def spare_case(tmp_path):
    """The chain with a fourth inverter u_spare on the net second, its output open."""
    verilog = tmp_path / "chain.v"
    verilog.write_text((CASES / "chain.v").read_text().replace(
        "    mvh_inv_x1 u_third", "    mvh_inv_x1 u_spare (.A(second), .Y());\n    mvh_inv_x1 u_third"))
    spef = (CASES / "chain.spef").read_text()
    spef = spef.replace("*I u_third:A I\n", "*I u_third:A I\n*I u_spare:A I\n")
    spef = spef.replace("2 second:1 u_third:A 20\n", "2 second:1 u_third:A 20\n3 second:1 u_spare:A 20\n")
    return verilog, spef


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("least, expected", [(0.0, 0), (None, 1)], ids=["zero", "as written"])
def test_open_output_and_min_capacitance(tmp_path, capsys, corner, least, expected):
    written = liberty_limits(corner)["min_capacitance"]
    print(f"checking an open output with min_capacitance {written if least is None else least} pF gives exit "
          f"{expected} at {corner}")
    verilog, spef = spare_case(tmp_path)
    lib = liberty_with(tmp_path, corner, pins={"Y": {"min_capacitance": least}}) if least is not None else None
    code, output = run(tmp_path, capsys, corner, spef=spef, lib=lib, verilog=verilog)
    assert code == expected
    assert violations(output) == ([("u_spare/Y", "min_capacitance")] if expected else [])
    assert "least load 0.00000 pF at u_spare/Y" in output


# Delay calculator

def test_calculator_fallback_fails():
    print("checking a report with the delay calculator's fallback line fails")
    line = "delay_calc: DMP failed - find Vl crossing failed c2=0.000 rpi=23.870 c1=0.020 rd=3.500"
    with pytest.raises(LimitsError, match="delay calculator failed"):
        limits.parse_report(line + "\n" + report(PIN_LINES), "case")


# Pins and ports left open

def test_open_input_bounds():
    print("checking that only the open inputs of instances with judged pins are set to their max_transition")
    library = limits.Library(LIBRARIES["tt"])
    pins = library.cell_pins("mvh_inv_x1")
    expected = {("u_first", "A"): ("mvh_inv_x1",) + pins["A"], ("u_third", "Y"): ("mvh_inv_x1",) + pins["Y"]}
    left = {(instance, pin): "mvh_mystery" for instance, pin in
            [("u_first", "Y"), ("u_second", "A"), ("u_second", "Y"), ("u_third", "A")]}
    assert limits.open_input_bounds(expected, left, library) == {("u_third", "A"): pytest.approx(1.2e-9)}


@pytest.mark.parametrize("corner", CORNERS)
def test_open_input_slew_is_its_max_transition(tmp_path, capsys, corner):
    print(f"checking at {corner} that u_third/Y, behind the open u_third/A, takes its slew from a 1.2 ns input")
    verilog, pending = mystery_case(tmp_path, ["chain:limits:mvh_mystery it has no Liberty yet"])
    code, output = run(tmp_path, capsys, corner, verilog=verilog, pending=pending)
    assert code == 0
    assert "sets 1 open input pins of judged instances to their max_transition" in output
    slew, pin = greatest(output, "output")
    load = 0.005 + port_load()
    table = max(transition(corner, edge, liberty_limits(corner)["max_transition"], load) for edge in ("rise", "fall"))
    print(f"u_third/Y {slew} ns, Liberty transition at 1.2 ns and {load} pF {table:.4f} ns")
    assert pin == "u_third/Y"
    assert slew == pytest.approx(table, rel=0.05)


def test_port_on_an_open_net_is_left_open(tmp_path, capsys):
    print("checking that port y, driven by a cell without Liberty, is left open and not judged")
    verilog = tmp_path / "chain.v"
    verilog.write_text((CASES / "chain.v").read_text().replace("mvh_inv_x1 u_third", "mvh_mystery u_third"))
    pending = tmp_path / "pending"
    pending.write_text("chain:limits:mvh_mystery it has no Liberty yet\n")
    code, output = run(tmp_path, capsys, "tt", verilog=verilog, pending=pending)
    assert code == 0
    assert "open, output port y on a net of mvh_mystery" in output
    assert "0 output ports are judged" in output


@pytest.mark.parametrize("line, message", [
    ("port output y 1e-10", "unknown line"),
    ("port output y 1e-10 1e-10 u_first", "unknown line"),
    ("port input a fast 1e-10 u_first A", "not a number"),
    ("port sideways y 1e-10 1e-10", "unknown line"),
])
def test_report_garbled_port_line_fails(line, message):
    print(f"checking the port line '{line}' is refused")
    with pytest.raises(LimitsError, match=message):
        limits.parse_report(report(PIN_LINES + [line]), "case")


@pytest.mark.parametrize("line, message", [
    ("port undriven y", "output port y is not driven"),
    ("port other io inout", "port io is inout, and only input and output ports are supported"),
])
def test_port_without_a_slew_fails(expected, line, message):
    print(f"checking the port line '{line}' fails the check")
    library, _ = expected
    reported = limits.parse_report(report(PIN_LINES + [line]), "case")
    with pytest.raises(LimitsError, match=message):
        limits.compare_ports(reported.ports, library, "case")


def test_report_port_twice_fails():
    print("checking a port reported twice fails")
    with pytest.raises(LimitsError, match="port y is reported twice"):
        limits.parse_report(report(PIN_LINES + ["port output y 1e-10 1e-10"] * 2), "case")


def test_report_partial_driver_lists_every_load():
    print("checking a driver with two loads without parasitics fails and names both loads")
    text = report(PIN_LINES).replace("Found 0 partially unannotated drivers.",
                                     "Found 1 partially unannotated drivers.\n u_first/Y\n  u_second/A\n  u_third/A")
    message = r"0 drivers have no parasitics and 1 have .*u_first/Y, u_second/A, u_third/A"
    with pytest.raises(LimitsError, match=message):
        limits.parse_report(text, "case")


def test_report_annotation_count_mismatch_fails():
    print("checking an annotation report whose count differs from its list fails")
    text = report(PIN_LINES).replace("Found 0 unannotated drivers.", "Found 2 unannotated drivers.\n u_first/Y")
    with pytest.raises(LimitsError, match="counts 2 unannotated drivers but lists 1"):
        limits.parse_report(text, "case")


def test_report_open_output_needs_no_parasitics():
    print("checking an open output that OpenSTA lists as a driver without parasitics does not fail the report")
    lines = ["open u_first Y output 5.0e-11 4.0e-11", PIN_LINES[1]]
    text = report(lines).replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n u_first/Y")
    assert limits.parse_report(text, "case")[("u_first", "Y")] == ("open", [5.0e-11, 4.0e-11])
