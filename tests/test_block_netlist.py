"""Tests of the netlist-kept check."""

import copy
import functools
import subprocess

import pytest

from hardlib import tech
from hardlib.block.netlist import (NetlistError, bit_names, compare, main, pin_nets, read_routed, read_verilog,
                                   unescape)

CASES = tech.ROOT / "tests" / "cases" / "block_netlist"
SMALL = CASES / "small.v"
LEF = CASES / "small.lef"
TAP = "mvh_tap"


def run(def_name, capsys, verilog=SMALL, top="small", tap=TAP, lef=True):
    argv = ["--verilog", str(verilog), "--top", top, "--def", str(CASES / def_name)]
    if lef:
        argv += ["--lef", str(LEF)]
    if tap:
        argv += ["--tap", tap]
    status = main(argv)
    lines = capsys.readouterr().out.splitlines()
    differences = [line.removeprefix("netlist: ") for line in lines
                   if line.startswith(("netlist: added", "netlist: removed", "netlist: swapped", "netlist: rewired",
                                       "netlist: design"))]
    return status, differences, lines


@functools.cache
def read_case(def_name):
    return read_routed(def_path=CASES / def_name, lef=[LEF])


def routed(def_name):
    """The routed design of a DEF case, read once and copied so that a test may change it."""
    return copy.deepcopy(read_case(def_name))


def write_database(tmp_path, def_name):
    """An OpenROAD database of a DEF case, written by OpenROAD."""
    database = tmp_path / "routed.odb"
    script = tmp_path / "write.tcl"
    script.write_text(f"read_lef {LEF}\nread_def {CASES / def_name}\nwrite_db {database}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return database


# Readers


def test_small_netlist():
    print("checking the instances, masters, pins and ports that Yosys reads from small.v")
    netlist = read_verilog(SMALL, "small")
    assert netlist.name == "small"
    assert sorted(netlist.instances) == ["u_first", "u_flag", "u_out[0]", "u_second"]
    assert {instance.master for instance in netlist.instances.values()} == {"mvh_inv_x1"}
    assert netlist.instances["u_first"].pins == {"A": "din[0]", "Y": "first"}
    assert netlist.instances["u_flag"].pins == {"A": "din[1]", "Y": "flag[0]"}
    assert netlist.ports == {"din[0]": "din[0]", "din[1]": "din[1]", "dout": "dout", "flag[0]": "flag[0]"}
    assert netlist.nets == {"din[0]", "din[1]", "first", "second", "dout", "flag[0]"}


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


def test_legal_constructs(capsys):
    print("checking that legal.v, with attributes, parameters, part selects and an assign, keeps identical.def")
    netlist = read_verilog(CASES / "legal.v", "small")
    assert netlist.instances["u_first"].pins == {"A": "din[0]", "Y": "first"}
    assert netlist.instances["u_out[0]"].pins == {"A": "second", "Y": "dout"}
    status, differences, _ = run("identical.def", capsys, verilog=CASES / "legal.v")
    assert (status, differences) == (0, [])


@pytest.mark.parametrize("order", [1, -1], ids=["visible first", "visible last"])
def test_bit_names(order):
    print("checking that a bit takes the visible name before a hidden one, then the shorter, in either order")
    netnames = {
        "$auto$1": {"bits": [7], "hide_name": 1},
        "chain_long": {"bits": [7], "hide_name": 0},
        "chain": {"bits": [7], "hide_name": 0},
        "bus": {"bits": [2, 3, 4], "hide_name": 0, "offset": 4},
        "rising": {"bits": [5, 6], "hide_name": 0, "offset": 0, "upto": 1},
    }
    names = bit_names(dict(list(netnames.items())[::order]))
    assert names == {7: "chain", 2: "bus[4]", 3: "bus[5]", 4: "bus[6]", 5: "rising[1]", 6: "rising[0]"}


def test_pin_nets():
    print("checking that a bus pin splits by bit, an empty connection is open and an unnamed signal fails")
    assert pin_nets("u", {"D": [2, 3], "Q": [], "C": [4]}, {2: "a[0]", 3: "a[1]", 4: "c"}, "x.v") == \
        {"D[0]": "a[0]", "D[1]": "a[1]", "Q": None, "C": "c"}
    with pytest.raises(NetlistError, match="pin A of instance u is on a signal that Yosys names nowhere"):
        pin_nets("u", {"A": [9]}, {2: "a"}, "x.v")


def test_routed_from_def():
    print("checking the instances, pins, ports and supply nets that OpenROAD reads from identical.def")
    design = routed("identical.def")
    assert design.name == "small"
    assert sorted(design.instances) == ["u_first", "u_flag", "u_out[0]", "u_second"]
    assert design.instances["u_out[0]"].pins == {"A": "second", "Y": "dout", "VDD": "VDD", "VSS": "VSS"}
    assert design.ports == {"din[0]": "din[0]", "din[1]": "din[1]", "dout": "dout", "flag[0]": "flag[0]"}
    assert design.supply == {"VDD", "VSS"}


def test_routed_from_database(tmp_path, capsys):
    print("checking that the OpenROAD database of identical.def reads as the DEF does and keeps small.v")
    database = write_database(tmp_path, "identical.def")
    design = read_routed(odb=database)
    expected = routed("identical.def")
    assert design.name == expected.name and design.ports == expected.ports
    assert {name: instance.pins for name, instance in design.instances.items()} == \
           {name: instance.pins for name, instance in expected.instances.items()}
    assert main(["--verilog", str(SMALL), "--top", "small", "--odb", str(database), "--tap", TAP]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("netlist: passed")


def test_unescape():
    print("checking that the database's escapes before bus and divider characters are dropped")
    assert unescape("u_out\\[0\\]") == "u_out[0]"
    assert unescape("a\\/b") == "a/b"
    assert unescape("din[3]") == "din[3]"


# Comparison


@pytest.mark.parametrize("def_name, status, expected", [
    ("identical.def", 0, []),
    ("no_clause.def", 0, []),
    ("tap_added.def", 0, []),
    ("net_renamed.def", 0, []),
    ("added.def", 1, ["added: u_spare (mvh_inv_x1)"]),
    ("removed.def", 1, ["removed: u_second (mvh_inv_x1)"]),
    ("swapped.def", 1, ["swapped: u_second is mvh_inv_x1 in the netlist and mvh_inv_x2 in the routed design"]),
    ("rewired.def", 1, [
        "rewired: port din[1] is on din[1] (u_flag/A) in the netlist and on din[1] (u_flag/A, u_second/A) in the "
        "routed design",
        "rewired: u_first/Y is on first (u_second/A) in the netlist and on first (alone) in the routed design",
        "rewired: u_flag/A is on din[1] (port din[1]) in the netlist and on din[1] (port din[1], u_second/A) in "
        "the routed design",
        "rewired: u_second/A is on first (u_first/Y) in the netlist and on din[1] (port din[1], u_flag/A) in the "
        "routed design",
    ]),
    ("open_pin.def", 1, ["rewired: u_first/VDD is on no net in the netlist and on spare (alone) in the routed design"]),
    ("renamed.def", 1, ["design: netlist module small, routed design other"]),
])
def test_compare(def_name, status, expected, capsys):
    print(f"checking small.v against {def_name}: exit status {status}, differences {expected}")
    found, differences, lines = run(def_name, capsys)
    print("\n".join(lines))
    assert (found, differences) == (status, expected)
    assert lines[-1].startswith("netlist: passed" if status == 0 else "netlist: FAILED")


def test_net_without_pins(capsys):
    print("checking that the nets of no_nets.def, which holds none, leave every pin rewired")
    status, differences, _ = run("no_nets.def", capsys)
    assert status == 1
    assert len(differences) == 12 and all(line.startswith("rewired: ") for line in differences)


def test_assign_joins_nets(capsys):
    print("checking that the assign of assign.v joins first and second, which identical.def keeps apart")
    status, differences, _ = run("identical.def", capsys, verilog=CASES / "assign.v")
    assert status == 1
    assert "rewired: u_second/Y is on first (u_first/Y, u_out[0]/A, u_second/A) in the netlist and on second " \
           "(u_out[0]/A) in the routed design" in differences


def test_empty_generate(capsys):
    print("checking that the empty generate block of generate.v reads and keeps identical.def")
    assert run("identical.def", capsys, verilog=CASES / "generate.v")[:2] == (0, [])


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


@pytest.mark.parametrize("net", ["VDD", "VSS"])
def test_supply_net_on_signal_pin(net):
    print(f"checking that a netlist pin moved onto the supply net {net} is a rewire")
    netlist = read_verilog(SMALL, "small")
    design = routed("tap_added.def")
    assert compare(netlist, design, TAP) == ([], ["TAP_TAPCELL_ROW_0_0"])
    design.instances["u_first"].pins["A"] = net
    differences, _ = compare(netlist, design, TAP)
    assert differences == ["rewired: port din[0] is on din[0] (u_first/A) in the netlist and on din[0] (alone) in "
                           "the routed design",
                           f"rewired: u_first/A is on din[0] (port din[0]) in the netlist and on supply net {net} "
                           f"in the routed design"]


@pytest.mark.parametrize("first, second", [("u_first", "u_second"), ("u_second", "u_first")])
def test_two_pins_swapped(first, second):
    print(f"checking that the A pins of {first} and {second} swapped between their nets are both found")
    netlist = read_verilog(SMALL, "small")
    design = routed("identical.def")
    pins = design.instances
    pins[first].pins["A"], pins[second].pins["A"] = pins[second].pins["A"], pins[first].pins["A"]
    differences, _ = compare(netlist, design, TAP)
    assert any(line.startswith("rewired: u_first/A ") for line in differences)
    assert any(line.startswith("rewired: u_second/A ") for line in differences)


def test_several_differences(capsys):
    print("checking that every difference is listed for the routed design of another block")
    status, differences, lines = run("identical.def", capsys, verilog=tech.ROOT / "block" / "housekeeping.v",
                                     top="housekeeping")
    assert status == 1
    assert differences[0] == "design: netlist module housekeeping, routed design small"
    assert sum(line.startswith("removed: ") for line in differences) == 40
    assert sum(line.startswith("added: ") for line in differences) == 4
    assert lines[-1].startswith(f"netlist: FAILED, {len(differences)} differences")


# Listed misses of the field's readers, in signoff/pending


@pytest.mark.xfail(strict=True, reason="miss:netlist:def_counts in signoff/pending")
@pytest.mark.parametrize("name", ["count_high.def", "count_low.def", "nets_count.def"])
def test_def_count_refused(name):
    print(f"checking that {name}, whose section count differs from its entries, is refused")
    with pytest.raises(NetlistError):
        routed(name)


@pytest.mark.xfail(strict=True, reason="miss:netlist:def_statement in signoff/pending")
def test_def_unknown_statement_refused():
    print("checking that unknown_statement.def, with a FLOORPLAN statement that DEF does not have, is refused")
    with pytest.raises(NetlistError):
        routed("unknown_statement.def")


@pytest.mark.xfail(strict=True, reason="miss:netlist:def_busbitchars in signoff/pending")
def test_other_bus_characters(capsys):
    print("checking that busbit.def, which writes bus bits as <>, keeps small.v")
    assert run("busbit.def", capsys)[:2] == (0, [])


# Refused inputs


@pytest.mark.parametrize("name, top, message", [
    ("absent.v", "small", "Verilog netlist not found"),
    ("small.v", "other", "no module other"),
    ("positional.v", "small", r"instance u_second connects its pins by position"),
    ("tie.v", "small", r"pin A of instance u_flag is tied to the constant 0"),
    ("logic.v", "small", r"module small holds logic \(\$not "),
    ("unterminated.v", "small", r"Yosys failed \(exit 1\): .*unterminated.v:1: ERROR: syntax error"),
    ("no_endmodule.v", "small", r"Yosys failed \(exit 1\): .*no_endmodule.v:1: ERROR: syntax error"),
    ("missing_semicolon.v", "small", r"missing_semicolon.v:15: ERROR: syntax error"),
    ("unclosed_comment.v", "small", r"unclosed_comment.v:20: ERROR: syntax error"),
    ("two_modules.v", "small", r"two_modules.v:20: ERROR: Re-definition of module"),
    ("bit_outside.v", "small", r"Yosys failed \(exit 1\): ERROR: Range select out of bounds on signal"),
    ("undeclared.v", "small", r"Yosys failed \(exit 1\): ERROR: Identifier `\\frist' is implicitly declared"),
    ("hierarchy.v", "small", r"instance u_inner is a module of this file"),
])
def test_verilog_refused(name, top, message):
    print(f"checking that {name} with top {top} is refused with '{message}'")
    with pytest.raises(NetlistError, match=message):
        read_verilog(CASES / name, top)


@pytest.mark.parametrize("name, message", [
    ("absent.def", "DEF not found"),
    ("no_components.def", r"OpenROAD failed \(signal 6\): .*netlist component \(u_first\) is not defined"),
    ("garbled_component.def", r"OpenROAD failed .*DEFPARS-5500.* at line 10"),
    ("garbled_net.def", r"OpenROAD failed .*DEFPARS-5500.* at line 29"),
    ("unterminated_entry.def", r"OpenROAD failed .*DEFPARS-5500.* at line 11"),
    ("no_end_components.def", r"OpenROAD failed .*DEFPARS-5500.* at line 13"),
    ("no_end_design.def", r"OpenROAD failed .*DEFPARS-6002"),
    ("unknown_component.def", r"OpenROAD failed .*netlist component \(u_third\) is not defined"),
    ("tap_swapped.def", r"OpenROAD failed .*ODB-0421"),
])
def test_def_refused(name, message):
    print(f"checking that {name} is refused with '{message}'")
    with pytest.raises(NetlistError, match=message):
        routed(name)


def test_garbled_database(tmp_path):
    print("checking that a database that is not one fails")
    database = tmp_path / "garbled.odb"
    database.write_text("not a database\n")
    with pytest.raises(NetlistError, match=r"garbled.odb: OpenROAD failed"):
        read_routed(odb=database)


def test_absent_lef():
    print("checking that a DEF with an absent LEF fails before OpenROAD runs")
    with pytest.raises(NetlistError, match=r"absent.lef: LEF not found"):
        read_routed(def_path=CASES / "identical.def", lef=[CASES / "absent.lef"])


@pytest.mark.parametrize("verilog, def_name, lef", [
    ("absent.v", "identical.def", True),
    ("two_modules.v", "identical.def", True),
    ("small.v", "absent.def", True),
    ("small.v", "garbled_net.def", True),
    ("small.v", "identical.def", False),
])
def test_unreadable_input_exits_2(verilog, def_name, lef, capsys):
    print(f"checking that {verilog} against {def_name}{'' if lef else ' without LEF'} exits with status 2")
    status, differences, lines = run(def_name, capsys, verilog=CASES / verilog, lef=lef)
    assert (status, differences) == (2, [])
    assert lines[-1] == "netlist: FAILED, an input cannot be read"
