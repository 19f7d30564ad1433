"""DICE single-point rule and sensitive pairs."""

import pytest

from hardlib import tech
from hardlib.qa import QaError
from hardlib.qa import dice

CASES = tech.ROOT / "tests" / "cases"
CELL = "mvh_dfrbp_dice_x1"
SCHEMATIC = tech.ROOT / "cells" / f"{CELL}.spice"


def case(name):
    return dice.read(CASES / f"{name}.spice", name)


def pair_names(analysis):
    return {(pair.first.net, pair.first.kind, pair.second.net, pair.second.kind) for pair in analysis.pairs}


def has_pair(analysis, first, second):
    return any({pair.first.net, pair.second.net} == {first, second} for pair in analysis.pairs)


# Single-point rule

def test_latch_with_a_driver_for_each_node_keeps_the_rule():
    print("dice: latch with drivers a and b")
    analysis = case("dice_latch_kept")
    assert dice.single_point_faults(analysis) == []
    assert analysis.writers == {"g_a": (("l", "l_x1"),), "g_a_n": (("l", "l_x1"),),
                                "g_b": (("l", "l_x3"),), "g_b_n": (("l", "l_x3"),)}


def test_latch_with_one_shared_driver_breaks_the_rule():
    print("dice: latch with one driver on l_x1 and l_x3")
    faults = dice.single_point_faults(case("dice_latch_shared"))
    assert len(faults) == 2
    assert all("l_x1 and l_x3" in fault for fault in faults)
    assert any(fault.startswith("g_a reaches") for fault in faults)
    assert any(fault.startswith("g_a_n reaches") for fault in faults)


def test_clock_devices_behind_data_devices_are_write_devices():
    print("dice: clocked inverters with the clock devices on series nets")
    analysis = case("dice_latch_clocked_inverters")
    assert dice.single_point_faults(analysis) == []
    assert analysis.writers["g_a"] == (("l", "l_x1"),)
    assert analysis.writers["g_b_n"] == (("l", "l_x3"),)
    assert "D" not in analysis.writers


def test_flip_flop_keeps_the_rule():
    print(f"dice: {CELL}")
    analysis = dice.read(SCHEMATIC, CELL)
    assert dice.single_point_faults(analysis) == []
    assert [latch.nodes for latch in analysis.latches] == [("m_x1", "m_x2", "m_x3", "m_x4"),
                                                          ("s_x1", "s_x2", "s_x3", "s_x4")]
    for net in ("clk_a_n", "clk_a", "rst_a"):
        assert analysis.writers[net] == (("m", "m_x1"), ("s", "s_x1"))
    for net in ("clk_b_n", "clk_b", "rst_b"):
        assert analysis.writers[net] == (("m", "m_x3"), ("s", "s_x3"))
    assert analysis.writers["rst_a_n"] == (("m", "m_x1"),)
    assert analysis.writers["rst_b_n"] == (("m", "m_x3"),)


def test_one_driver_on_the_same_node_of_both_latches_is_allowed():
    print("dice: driver a on m_x1 and s_x1")
    analysis = dice.read(SCHEMATIC, CELL)
    assert {node for _, node in analysis.writers["clk_a"]} == {"m_x1", "s_x1"}
    assert dice.single_point_faults(analysis) == []


def test_flip_flop_with_a_shared_reset_driver_breaks_the_rule(tmp_path):
    print("dice: flip-flop with rst_a on both slave reset devices")
    text = SCHEMATIC.read_text().replace("XMNRS3 s_x3 rst_b ", "XMNRS3 s_x3 rst_a ")
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    faults = dice.single_point_faults(dice.read(path, CELL))
    assert faults == ["rst_a reaches the write, set or reset devices of s_x1 and s_x3 of latch 's'"]


# Sensitive pairs

def test_pairs_hold_clock_driver_a_with_x3():
    print("dice: pair of driver a with l_x3")
    analysis = case("dice_latch_kept")
    for net in ("g_a", "g_a_n"):
        assert has_pair(analysis, net, "l_x3")
        assert has_pair(analysis, net, "g_b")
    for net in ("g_b", "g_b_n"):
        assert has_pair(analysis, net, "l_x1")


def test_pairs_of_each_kind():
    print("dice: same value, successor and writer pairs")
    names = pair_names(case("dice_latch_kept"))
    assert ("l_x1", "any", "l_x3", "any") in names
    assert ("l_x2", "any", "l_x4", "any") in names
    for first, second in (("l_x1", "l_x2"), ("l_x2", "l_x3"), ("l_x3", "l_x4")):
        assert (first, "pmos", second, "nmos") in names
    assert ("l_x1", "nmos", "l_x4", "pmos") in names

    # A writer of l_x1 inherits l_x1's partners: l_x3, the NMOS drain of l_x2 and the PMOS drain of l_x4
    assert ("g_a", "any", "l_x2", "nmos") in names
    assert ("g_a", "any", "l_x4", "pmos") in names
    assert ("g_a", "any", "l_x2", "pmos") not in names
    assert ("g_b", "any", "l_x2", "pmos") in names
    assert ("g_b", "any", "l_x4", "nmos") in names


def test_pairs_of_one_node_are_not_listed():
    print("dice: no pair within one node")
    analysis = case("dice_latch_kept")
    assert not has_pair(analysis, "g_a", "g_a_n")
    assert not has_pair(analysis, "g_a", "l_x1")
    assert all(pair.first.net != pair.second.net for pair in analysis.pairs)


def test_flip_flop_pairs():
    print(f"dice: pairs of {CELL}")
    analysis = dice.read(SCHEMATIC, CELL)
    assert len(analysis.devices) == 56
    for latch, writer, node in (("m", "clk_a_n", "m_x3"), ("m", "clk_a", "m_x3"), ("s", "clk_a", "s_x3"),
                                ("s", "clk_a_n", "s_x3"), ("m", "rst_a_n", "m_x3"), ("s", "rst_b", "s_x1")):
        assert any({pair.first.net, pair.second.net} == {writer, node} and latch in pair.latches
                   for pair in analysis.pairs), (writer, node)

    # Buffered slave inputs leave no pair of a master node with a slave node
    master, slave = analysis.latches[0].nodes, analysis.latches[1].nodes
    for pair in analysis.pairs:
        assert not ({pair.first.net, pair.second.net} & set(master) and {pair.first.net, pair.second.net} & set(slave))


def test_unbuffered_slave_inputs_pair_master_and_slave_nodes(tmp_path):
    print("dice: slave transmission gates joined to the master nodes")
    text = SCHEMATIC.read_text()
    for name in ("XMNTS1", "XMPTS1"):
        line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        text = text.replace(line, line.replace(" s_d1 ", " m_x1 "))
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    analysis = dice.read(path, CELL)
    assert ("s", "s_x1") in analysis.writers["m_x1"]
    assert has_pair(analysis, "m_x1", "s_x3")

    # The joined gate writes in both directions, so s_x1 takes m_x1's partners too
    assert ("m", "m_x1") in analysis.writers["s_x1"]
    assert has_pair(analysis, "s_x1", "m_x3")
    assert not has_pair(analysis, "m_x3", "s_x3")


# Refused schematics

def test_garbled_netlist_fails():
    print("dice: garbled line")
    with pytest.raises(QaError, match=r"dice_latch_garbled.spice:17: 'w=' is not a parameter setting"):
        case("dice_latch_garbled")


def test_latch_with_a_node_missing_fails():
    print("dice: latch with three nodes")
    with pytest.raises(dice.DiceError, match="lacks storage node l_x4"):
        case("dice_latch_three_nodes")


def test_latch_with_a_cut_cross_link_fails():
    print("dice: latch with a cross-link cut")
    with pytest.raises(dice.DiceError, match="no PMOS from VDD to l_x2 gated by l_x1"):
        case("dice_latch_cut")


def test_element_that_is_not_a_transistor_fails(tmp_path):
    print("dice: resistor in the cell")
    path = tmp_path / "latch.spice"
    path.write_text((CASES / "dice_latch_kept.spice").read_text().replace(".ends", "R1 l_x1 VSS 1k\n.ends"))
    with pytest.raises(dice.DiceError, match="R1 is a R, not an sg13 MOS device"):
        dice.read(path, "dice_latch_kept")


@pytest.mark.parametrize("fingers, refused", [("1", False), ("0", True), ("two", True)])
def test_finger_count(tmp_path, fingers, refused):
    print(f"dice: output PMOS with ng={fingers}")
    line = "XPQ Q l_x1 VDD VDD sg13_hv_pmos w=2.0u l=0.45u ng=1"
    text = (CASES / "dice_latch_kept.spice").read_text()
    assert line in text
    path = tmp_path / "latch.spice"
    path.write_text(text.replace(line, line.replace("ng=1", f"ng={fingers}")))
    if not refused:
        devices = dice.read(path, "dice_latch_kept").devices
        assert [device.fingers for device in devices if device.name == "XPQ"] == [1]
        return
    with pytest.raises(dice.DiceError, match=f"XPQ has ng={fingers}, not a whole number of fingers"):
        dice.read(path, "dice_latch_kept")


def test_cell_without_storage_nodes_fails():
    print("dice: inverter")
    with pytest.raises(dice.DiceError, match="no storage node"):
        dice.read(tech.ROOT / "cells" / "mvh_inv_x1.spice", "mvh_inv_x1")


def test_missing_schematic_and_missing_cell_fail(tmp_path):
    print("dice: missing file and missing cell")
    with pytest.raises(QaError, match="netlist not found"):
        dice.read(tmp_path / "absent.spice", CELL)
    with pytest.raises(dice.DiceError, match="no subcircuit nosuch"):
        dice.read(SCHEMATIC, "nosuch")


# Command

def test_command_reports_the_rule(capsys):
    print("dice: command line")
    assert dice.main([CELL]) == 0
    out = capsys.readouterr().out
    assert f"dice: {CELL}: single-point rule kept" in out
    assert "pair in m: clk_a_n with m_x3 (clk_a_n writes m_x1)" in out
    assert dice.main(["dice_latch_shared", "--schematic", str(CASES / "dice_latch_shared.spice")]) == 1
    assert "single-point rule broken" in capsys.readouterr().out
    assert dice.main(["dice_latch_garbled", "--schematic", str(CASES / "dice_latch_garbled.spice")]) == 1
    assert "is not a parameter setting" in capsys.readouterr().err
