"""Tests of the netlist-kept check."""

import pytest

from hardlib import tech
from hardlib.block.netlist import NetlistError, compare, def_key, main, read_def, read_verilog

CASES = tech.ROOT / "tests" / "cases" / "block_netlist"
SMALL = CASES / "small.v"
TAP = "mvh_tap"


def run(def_name, capsys, verilog=SMALL, top="small", tap=TAP):
    argv = ["--verilog", str(verilog), "--top", top, "--def", str(CASES / def_name)]
    if tap:
        argv += ["--tap", tap]
    status = main(argv)
    lines = capsys.readouterr().out.splitlines()
    differences = [line.removeprefix("netlist: ") for line in lines
                   if line.startswith(("netlist: added", "netlist: removed", "netlist: swapped", "netlist: rewired",
                                       "netlist: design"))]
    return status, differences, lines


# Readers


def test_small_netlist():
    print("checking the instances, masters and pins read from small.v")
    netlist = read_verilog(SMALL, "small")
    assert netlist.name == "small"
    assert sorted(netlist.instances) == ["u_first", "u_flag", "u_out\\[0\\]", "u_second"]
    assert {instance.master for instance in netlist.instances.values()} == {"mvh_inv_x1"}
    assert netlist.instances["u_first"].pins == {"A": "din[0]", "Y": "first"}
    assert netlist.instances["u_flag"].pins == {"A": "din[1]", "Y": "flag\\[0\\]"}
    assert netlist.nets == {"din[0]", "din[1]", "first", "second", "dout", "flag\\[0\\]"}


def test_housekeeping_netlist():
    print("checking that block/housekeeping.v reads as 8 mvh_lsefls_x1, 8 mvh_dfrbp_dice_x1 and 24 mvh_inv_x1 instances")
    netlist = read_verilog(tech.ROOT / "block" / "housekeeping.v", "housekeeping")
    masters = [instance.master for instance in netlist.instances.values()]
    assert len(masters) == 40
    assert masters.count("mvh_lsefls_x1") == 8 and masters.count("mvh_dfrbp_dice_x1") == 8
    assert masters.count("mvh_inv_x1") == 24
    assert netlist.instances["u_store_3"].pins == {"D": "level_3", "CLK": "clk", "RESET_B": "reset_b",
                                                   "Q": "stored_3", "Q_N": None}
    assert netlist.instances["u_shift_5"].master == "mvh_lsefls_x1"
    assert netlist.instances["u_shift_5"].pins == {"A": "din[5]", "Y": "level_5"}
    assert netlist.instances["u_buffer_3"].pins == {"A": "drive_3", "Y": "dout[3]"}
    assert netlist.instances["u_echo_2"].pins == {"A": "stored_1", "Y": "echo[2]"}


def test_identical_def():
    print("checking the components and connections read from identical.def")
    design = read_def(CASES / "identical.def")
    assert design.name == "small" and design.nets == 6
    assert design.components == {"u_first": "mvh_inv_x1", "u_second": "mvh_inv_x1", "u_out\\[0\\]": "mvh_inv_x1",
                                 "u_flag": "mvh_inv_x1"}
    assert design.pins[("u_out\\[0\\]", "A")] == "second"
    assert design.pins[("u_flag", "Y")] == "flag\\[0\\]"
    assert len(design.pins) == 8


def test_nets_without_a_clause():
    print("checking that nets with no + clause after their connections read as the same pins as identical.def")
    design = read_def(CASES / "no_clause.def")
    assert design.nets == 6
    assert design.pins == read_def(CASES / "identical.def").pins


def test_def_names():
    print("checking that DEF escapes are kept only where an escaped Verilog name needs them")
    assert def_key("u\\[0\\]") == "u\\[0\\]"
    assert def_key("u\\/1") == "u\\/1"
    assert def_key("u\\.2") == "u.2"
    assert def_key("din[3]") == "din[3]"


# Comparison


@pytest.mark.parametrize("def_name, status, expected", [
    ("identical.def", 0, []),
    ("tap_added.def", 0, []),
    ("added.def", 1, ["added: u_spare (mvh_inv_x1)"]),
    ("removed.def", 1, ["removed: u_second (mvh_inv_x1)"]),
    ("swapped.def", 1, ["swapped: u_second is mvh_inv_x1 in the netlist and mvh_inv_x2 in the DEF"]),
    ("tap_swapped.def", 1, ["swapped: u_flag is mvh_inv_x1 in the netlist and mvh_tap in the DEF"]),
    ("rewired.def", 1, ["rewired: u_second pin A is on first in the netlist and on din[1] in the DEF"]),
    ("open_pin.def", 1, ["rewired: u_first pin VDD is on no net in the netlist and on spare in the DEF"]),
    ("renamed.def", 1, ["design: netlist module small, DEF design other"]),
])
def test_compare(def_name, status, expected, capsys):
    print(f"checking small.v against {def_name}: exit status {status}, differences {expected}")
    found, differences, lines = run(def_name, capsys)
    print("\n".join(lines))
    assert (found, differences) == (status, expected)
    assert lines[-1].startswith("netlist: passed" if status == 0 else "netlist: FAILED")


def test_tap_left_out(capsys):
    print("checking that the tap added in tap_added.def is counted as left out")
    _, _, lines = run("tap_added.def", capsys)
    assert "netlist: left out 1 mvh_tap instance that the netlist does not hold" in lines


def test_tap_from_template(capsys):
    print("checking that the tap master defaults to the [tap] cell of tech/template.toml")
    assert tech.load_template().tap_cell == TAP
    assert run("tap_added.def", capsys, tap=None)[0] == 0

    print("checking that a tap of another master counts as an addition")
    status, differences, _ = run("tap_added.def", capsys, tap="mvh_tap_other")
    assert (status, differences) == (1, ["added: TAP_TAPCELL_ROW_0_0 (mvh_tap)"])


def test_supply_net_on_signal_pin():
    print("checking that a netlist pin moved onto a supply net is a rewire")
    netlist = read_verilog(SMALL, "small")
    design = read_def(CASES / "tap_added.def")
    assert compare(netlist, design, TAP) == ([], ["TAP_TAPCELL_ROW_0_0"])
    design.pins[("u_first", "A")] = "VDD"
    differences, _ = compare(netlist, design, TAP)
    assert differences == ["rewired: u_first pin A is on din[0] in the netlist and on VDD in the DEF"]


def test_several_differences(capsys):
    print("checking that every difference is listed for the DEF of another design")
    status, differences, lines = run("identical.def", capsys, verilog=tech.ROOT / "block" / "housekeeping.v",
                                     top="housekeeping")
    assert status == 1
    assert differences[0] == "design: netlist module housekeeping, DEF design small"
    assert sum(line.startswith("removed: ") for line in differences) == 40
    assert sum(line.startswith("added: ") for line in differences) == 4
    assert lines[-1].startswith("netlist: FAILED, 45 differences")


# Refused inputs


@pytest.mark.parametrize("name, top, message", [
    ("absent.v", "small", "Verilog netlist not found"),
    ("small.v", "other", "no module other"),
    ("assign.v", "small", r"assign.v:12: assign statements are not supported"),
    ("positional.v", "small", r"positional.v:14: positional connections of instance u_second"),
    ("generate.v", "small", r"generate.v:16: generate blocks are not supported"),
    ("unterminated.v", "small", r"unterminated.v:16: statement is not terminated before the end of the file"),
    ("no_endmodule.v", "small", r"no_endmodule.v:3: module small has no endmodule"),
    ("missing_semicolon.v", "small", r"missing_semicolon.v:15: expected ';' after instance u_second"),
    ("unclosed_comment.v", "small", r"unclosed_comment.v:14: block comment is not closed"),
    ("two_modules.v", "small", r"two_modules.v:20: module small is defined again \(first at line 3\)"),
    ("bit_outside.v", "small", r"bit_outside.v:16: din\[2\] lies outside \[1:0\]"),
    ("undeclared.v", "small", r"undeclared.v:14: net frist is not declared"),
    ("hierarchy.v", "small", r"hierarchy.v:21: instance u_inner is a module of this file"),
])
def test_verilog_refused(name, top, message):
    print(f"checking that {name} with top {top} is refused with '{message}'")
    with pytest.raises(NetlistError, match=message):
        read_verilog(CASES / name, top)


@pytest.mark.parametrize("name, message", [
    ("absent.def", "DEF not found"),
    ("no_components.def", "no COMPONENTS section"),
    ("no_nets.def", "no NETS section"),
    ("count_high.def", r"count_high.def:8: COMPONENTS gives a count of 5 but holds 4 entries"),
    ("count_low.def", r"count_low.def:8: COMPONENTS gives a count of 3 but holds 4 entries"),
    ("nets_count.def", r"nets_count.def:24: NETS gives a count of 7 but holds 6 entries"),
    ("unknown_statement.def", r"unknown_statement.def:6: cannot read statement 'FLOORPLAN'"),
    ("garbled_component.def", r"garbled_component.def:10: cannot read component entry"),
    ("garbled_net.def", r"garbled_net.def:29: cannot read connection"),
    ("unterminated_entry.def", r"unterminated_entry.def:10: COMPONENTS entry is not terminated"),
    ("no_end_components.def", r"no_end_components.def:8: COMPONENTS has no END COMPONENTS before PINS"),
    ("no_end_design.def", "missing END DESIGN"),
    ("unknown_component.def", "a net connects pin A of u_third, which is not in COMPONENTS"),
])
def test_def_refused(name, message):
    print(f"checking that {name} is refused with '{message}'")
    with pytest.raises(NetlistError, match=message):
        read_def(CASES / name)


@pytest.mark.parametrize("verilog, def_name", [
    ("absent.v", "identical.def"),
    ("assign.v", "identical.def"),
    ("small.v", "absent.def"),
    ("small.v", "count_high.def"),
])
def test_unreadable_input_exits_2(verilog, def_name, capsys):
    print(f"checking that {verilog} against {def_name} exits with status 2")
    status, differences, lines = run(def_name, capsys, verilog=CASES / verilog)
    assert (status, differences) == (2, [])
    assert lines[-1] == "netlist: FAILED, an input cannot be read"
