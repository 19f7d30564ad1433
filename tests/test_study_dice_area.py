"""DICE area estimate."""

import math

import pytest

from hardlib import tech
from hardlib.layout.cells import Row
from hardlib.qa import dice
from hardlib.study import dice_area

TEMPLATE = tech.load_template()
RULES = tech.load_rules()
ROW = Row(TEMPLATE, RULES)
SPACE = RULES["Act.b"]

# Contacted end and shared middle of a diffusion, from the Cont and Activ rules
END = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
MIDDLE = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]


def mos(name, kind, drain, gate, source, width=0.5, length=0.45):
    return dice.Mos(name, kind, drain, gate, source, width, length, 1, 0)


def analysis(devices, pairs=()):
    return dice.Analysis("case", tuple(devices), (), {}, tuple(pairs))


def pair(first, second, first_kind="any", second_kind="any", reason="same value"):
    return dice.Pair(dice.Drains(first, first_kind), dice.Drains(second, second_kind), ("l",), reason)


# Activ strips

def test_one_finger_is_a_contacted_device_long():
    print("dice_area: one finger")
    member = dice_area.band([mos("MP", "pmos", "a", "g", "VDD")], "pmos", ROW, RULES)
    assert member.extent == pytest.approx(2 * END + 0.45)
    assert member.strips == 1
    assert (member.low, member.high) == pytest.approx((ROW.pmos_high - 0.5, ROW.pmos_high))


def test_fingers_on_a_shared_net_make_one_strip():
    print("dice_area: two inverters sharing VDD, and two unjoined devices")
    joined = [mos("MP1", "pmos", "a", "g", "VDD"), mos("MP2", "pmos", "b", "h", "VDD")]
    assert dice_area.strips(joined) == 1
    member = dice_area.band(joined, "pmos", ROW, RULES)
    assert member.extent == pytest.approx(2 * END + 2 * 0.45 + MIDDLE)

    apart = [mos("MP1", "pmos", "a", "g", "VDD"), mos("MP2", "pmos", "b", "h", "c")]
    assert dice_area.strips(apart) == 2
    member = dice_area.band(apart, "pmos", ROW, RULES)
    assert member.extent == pytest.approx(2 * (2 * END + 0.45) + SPACE)


def test_three_fingers_on_one_node_make_one_strip():
    print("dice_area: keeper, reset and gate on one node")
    devices = [mos("MK", "pmos", "x", "g1", "VDD"), mos("MR", "pmos", "x", "g2", "VDD"), mos("MT", "pmos", "x", "g3", "d")]
    assert dice_area.strips(devices) == 1
    assert dice_area.band(devices, "pmos", ROW, RULES).extent == pytest.approx(2 * END + 3 * 0.45 + 2 * MIDDLE)


def test_device_wider_than_its_band_fails():
    print("dice_area: NMOS wider than its band")
    with pytest.raises(Exception, match="does not fit its band"):
        dice_area.band([mos("MN", "nmos", "a", "g", "VSS", width=2.0)], "nmos", ROW, RULES)


# Gaps for pairs

def two_groups(spacing, first_kind="nmos", second_kind="nmos"):
    devices = [mos("M1", first_kind, "a", "g", "VSS" if first_kind == "nmos" else "VDD"),
               mos("M2", second_kind, "b", "h", "VSS" if second_kind == "nmos" else "VDD")]
    floorplan = (("first", ("a",)), ("second", ("b",)))
    return dice_area.place(analysis(devices, [pair("a", "b")]), floorplan, ROW, RULES, spacing)


def test_pair_at_the_natural_space_needs_no_gap():
    print("dice_area: pair one Activ space apart")
    groups = two_groups(SPACE)
    assert groups[1].gap == 0
    assert groups[1].left - groups[0].right == pytest.approx(SPACE)


def test_pair_just_past_the_natural_space_moves_the_group():
    print("dice_area: pair 0.05 um further than one Activ space")
    groups = two_groups(SPACE + 0.05)
    assert groups[1].gap == pytest.approx(0.05)
    assert groups[1].left - groups[0].right == pytest.approx(SPACE + 0.05)


def test_pair_across_the_bands_uses_the_vertical_gap():
    print("dice_area: PMOS drain with NMOS drain")
    vertical = (ROW.pmos_high - 0.5) - (ROW.nmos_low + 0.5)
    assert two_groups(vertical - 0.01, "pmos", "nmos")[1].gap == 0
    gap = two_groups(vertical + 0.5, "pmos", "nmos")[1].gap
    assert gap == pytest.approx(math.ceil((math.sqrt((vertical + 0.5) ** 2 - vertical ** 2) - SPACE) / 0.005) * 0.005)


def test_least_distance_of_each_kind_in_both_orders():
    print("dice_area: least of two pairs, in both orders")
    devices = [mos("M1", "nmos", "a", "g", "VSS"), mos("M2", "nmos", "b", "g", "VSS"), mos("M3", "nmos", "c", "g", "VSS")]
    floorplan = (("first", ("a",)), ("second", ("b",)), ("third", ("c",)))
    near, far = pair("a", "b"), pair("a", "c")
    for pairs in ((near, far), (far, near)):
        case = analysis(devices, pairs)
        groups = dice_area.place(case, floorplan, ROW, RULES, 0.1)
        (kind, value, found), = dice_area.least_distances(case, groups)
        assert (kind, found) == ("same value", near)
        assert value == pytest.approx(SPACE)


def test_least_distance_of_a_pair_with_two_boxes_in_both_orders():
    print("dice_area: pair whose second net has a near NMOS box and a far PMOS box, in both orders")
    near = dice_area.Band("nmos", frozenset({"b"}), 1.0, 1, 0.0, 0.5)
    far = dice_area.Band("pmos", frozenset({"b"}), 1.0, 1, 3.0, 3.5)
    first = dice_area.Group("first", 0.0, 1.0, 0.0, (dice_area.Band("nmos", frozenset({"a"}), 1.0, 1, 0.0, 0.5),))
    case = analysis([], [pair("a", "b")])
    for bands in ((near, far), (far, near)):
        groups = (first, dice_area.Group("second", 2.0, 1.0, 0.0, bands))
        assert dice_area.least_distances(case, groups) == (("same value", 1.0, pair("a", "b")),)


# Refused floorplans

def test_pair_inside_one_group_fails():
    print("dice_area: pair in one group")
    devices = [mos("M1", "nmos", "a", "g", "VSS"), mos("M2", "nmos", "b", "g", "VSS")]
    with pytest.raises(dice_area.AreaError, match="holds both"):
        dice_area.place(analysis(devices, [pair("a", "b")]), (("both", ("a", "b")),), ROW, RULES)


def test_net_in_no_group_or_two_groups_fails():
    print("dice_area: net left out, net listed twice, device across groups")
    devices = [mos("M1", "nmos", "a", "g", "VSS"), mos("M2", "nmos", "b", "g", "a")]
    with pytest.raises(dice_area.AreaError, match="M2 joins b, which no group holds"):
        dice_area.assign(analysis(devices), (("first", ("a",)),))
    with pytest.raises(dice_area.AreaError, match="net a is in groups"):
        dice_area.assign(analysis(devices), (("first", ("a",)), ("second", ("a", "b"))))
    with pytest.raises(dice_area.AreaError, match="M2 joins groups first and second"):
        dice_area.assign(analysis(devices), (("first", ("a",)), ("second", ("b",))))


def test_empty_group_fails():
    print("dice_area: group with no device")
    with pytest.raises(dice_area.AreaError, match="group 'second' holds no device"):
        dice_area.assign(analysis([mos("M1", "nmos", "a", "g", "VSS")]), (("first", ("a",)), ("second", ("z",))))


def test_missing_kit_lef_fails(tmp_path):
    print("dice_area: kit LEF missing")
    with pytest.raises(dice_area.AreaError, match="not found"):
        dice_area.kit_size(tmp_path / "nokit")


# The flip-flop

def test_flip_flop_estimate():
    print("dice_area: mvh_dfrbp_dice_x1")
    case = dice.read(tech.ROOT / "cells" / "mvh_dfrbp_dice_x1.spice", "mvh_dfrbp_dice_x1")
    result = dice_area.estimate(case, dice_area.FLOORPLANS["mvh_dfrbp_dice_x1"], TEMPLATE, RULES)
    assert sum(len(group.bands) for group in result.groups) == 18
    assert all(value >= dice_area.SPACING_UM for _, value, _ in result.distances)
    assert {kind for kind, _, _ in result.distances} == {"same value", "writer",
                                                          "PMOS drain with the successor's NMOS drain"}

    # Check the m_x1 column by hand: keeper, reset and gate PMOS fingers on one strip
    column = next(group for group in result.groups if group.name == "m_x1")
    assert column.width == pytest.approx(2 * END + 3 * 0.45 + 2 * MIDDLE)
    assert result.width == pytest.approx(result.sites * TEMPLATE.site_width)
    assert result.width >= result.groups[-1].right


def test_command_writes_the_report(tmp_path, capsys):
    print("dice_area: command line")
    report = tmp_path / "area.md"
    assert dice_area.main(["--report", str(report)]) == 0
    assert "times sg13g2_dfrbp_1" in capsys.readouterr().out
    text = report.read_text()
    assert text.startswith("# Area estimate of mvh_dfrbp_dice_x1")
    assert "generated by hardlib/study/dice_area.py with `python -m hardlib.study.dice_area" in text
    assert "| mvh_dfrbp_dice_x1 | " in text and "| sg13g2_dfrbp_1 | 13.92 | 3.78 | 52.62 | 1.00 |" in text
    assert dice_area.main(["--cell", "nosuch"]) == 1
    assert "no floorplan for nosuch" in capsys.readouterr().err
