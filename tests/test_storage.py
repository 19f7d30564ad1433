"""Tests of the DICE storage assembler."""

import pytest

from hardlib import tech
from hardlib.layout import storage
from hardlib.layout.cells import Row
from hardlib.layout.pcells import RuleError
from hardlib.qa import dice

TEMPLATE = tech.load_template()
RULES = tech.load_rules(kit=TEMPLATE.kit)
NAME = "mvh_dfrbp_dice_x1"


def placed(floorplan=None):
    """The regions of the flip-flop's stacks, placed and aligned as the assembler does."""
    row = Row(TEMPLATE, RULES)
    saved = storage.FLOORPLANS[NAME]
    if floorplan is not None:
        storage.FLOORPLANS[NAME] = floorplan
    try:
        bands, _, _ = storage.place(NAME, row, RULES)
    finally:
        storage.FLOORPLANS[NAME] = saved
    bands = storage.align(NAME, bands, RULES)
    return storage.regions(bands, row.side, row)


def measured(found):
    return storage.pair_distances(dice.read(tech.ROOT / "cells" / f"{NAME}.spice", NAME), found)


def test_every_pair_at_least_the_spacing_apart():
    print("checking that every generated sensitive pair of the flip-flop's floorplan lies 2.0 um apart or more")
    result = measured(placed())
    assert len(result) == 70
    least = dice.least_by_kind(result)
    for kind, (value, pair) in sorted(least.items()):
        print(f"  least {kind} pair: {value:.3f} um, {pair.first} with {pair.second}")
    assert set(least) == {"same value", "PMOS drain with the successor's NMOS drain", "writer"}
    assert min(value for value, _ in result) >= storage.SPACING_UM


def test_pair_pulled_close_is_found():
    print("checking that moving m_x3's gate next to m_x1 in the NMOS band brings a pair under 2.0 um")
    floorplan = dict(storage.FLOORPLANS[NAME])
    nmos = list(floorplan["nmos"])
    moved = ("m_x3", "MNTM3", "d_n", "MND1", "d_s", "MND2", "VSS", "MNQ", "Q")
    nmos.remove(moved)
    nmos.insert(nmos.index(("m_x1", "MNTM1", "d_n")) + 1, ("d_n", "MNTM3", "m_x3"))
    nmos.insert(nmos.index(("m_x1", "MNTM1", "d_n")), ("VSS", "MND2", "d_s", "MND1", "d_n"))
    nmos.insert(0, ("VSS", "MNQ", "Q"))
    floorplan["nmos"] = tuple(nmos)
    least = min(value for value, _ in measured(placed(floorplan)))
    assert least < storage.SPACING_UM


def test_pair_distances_pick_the_least_in_either_order():
    print("checking that a pair's distance is its closest drains, with the drains listed in both orders")
    pair = dice.Pair(dice.Drains("a"), dice.Drains("b"), ("m",), "same value")
    analysis = dice.Analysis(NAME, (), (), {}, (pair,))
    near = storage.Region("b", "nmos", (5.0, 0.0, 6.0, 1.0))
    far = storage.Region("b", "nmos", (9.0, 0.0, 10.0, 1.0))
    first = storage.Region("a", "nmos", (0.0, 0.0, 2.5, 1.0))
    for found in ([first, near, far], [far, near, first]):
        [(value, _)] = storage.pair_distances(analysis, found)
        assert value == pytest.approx(2.5)


def test_pair_distances_respect_the_device_kind():
    print("checking that a pair on PMOS drains only ignores a closer NMOS drain")
    pair = dice.Pair(dice.Drains("a", "pmos"), dice.Drains("b", "nmos"), ("m",), "PMOS drain with the successor's NMOS drain")
    analysis = dice.Analysis(NAME, (), (), {}, (pair,))
    found = [storage.Region("a", "nmos", (0.0, 0.0, 1.0, 1.0)), storage.Region("a", "pmos", (0.0, 4.0, 1.0, 5.0)),
             storage.Region("b", "nmos", (1.5, 0.0, 2.0, 1.0))]
    [(value, _)] = storage.pair_distances(analysis, found)
    assert value == pytest.approx((0.5 ** 2 + 3.0 ** 2) ** 0.5)


def test_pair_without_a_drawn_drain_fails():
    print("checking that a pair whose net has no drawn drain fails")
    pair = dice.Pair(dice.Drains("a"), dice.Drains("missing"), ("m",), "same value")
    analysis = dice.Analysis(NAME, (), (), {}, (pair,))
    with pytest.raises(RuleError, match="no drawn drain"):
        storage.pair_distances(analysis, [storage.Region("a", "nmos", (0.0, 0.0, 1.0, 1.0))])


@pytest.mark.parametrize("stack, message", [
    (("m_x1", "MPM1", "VDD"), "PMOS in the NMOS band"),
    (("m_x1", "MNM1", "m_x2"), "joins m_x1 and VSS"),
    (("m_x1", "MNM1", "VSS", "MNB1", "s_d1"), "mixes widths"),
    (("m_x1", "MNM1"), "does not alternate"),
    (("m_x1", "MNXX", "VSS"), "schematic lacks"),
])
def test_bad_stack_fails(stack, message):
    print(f"checking that the stack {stack} is refused")
    devices, _ = storage.read_devices(NAME)
    with pytest.raises(RuleError, match=message):
        storage.check_stack(stack, devices, "nmos")


def test_device_in_no_stack_fails():
    print("checking that a floorplan leaving a device out fails")
    floorplan = dict(storage.FLOORPLANS[NAME])
    floorplan["nmos"] = tuple(stack for stack in floorplan["nmos"] if "MNB1" not in stack)
    with pytest.raises(RuleError, match="MNB1 are in no stack"):
        placed(floorplan)


def test_bands_keep_sensitive_drains_apart_across():
    print("checking that every sensitive NMOS drain lies at least 2.2 um below every sensitive PMOS drain")
    row = Row(TEMPLATE, RULES)
    sensitive = {net for pair in dice.read(tech.ROOT / "cells" / f"{NAME}.spice", NAME).pairs
                 for net in (pair.first.net, pair.second.net)}
    found = [region for region in placed() if region.net in sensitive]
    top = max(region.box[3] for region in found if region.kind == "nmos")
    bottom = min(region.box[1] for region in found if region.kind == "pmos")

    # By hand, a 1.0 um NMOS on the band's floor and a 1.0 um PMOS under its ceiling
    by_hand = (row.pmos_high - 1.0) - (row.nmos_low + 1.0)
    print(f"  highest NMOS drain top {top} um, lowest PMOS drain bottom {bottom} um, by hand {by_hand:.2f} um")
    assert by_hand == pytest.approx(2.2)
    assert bottom - top == pytest.approx(by_hand)


def test_strap_joins_terminals_one_over_the_other():
    print("checking that a strap joins an NMOS and a PMOS terminal of one net straight over each other")
    lower = storage.Terminal("a", 1.0, 0.5, 0.9, "n")
    upper = storage.Terminal("a", 1.0, 3.8, 4.5, "p")
    other = storage.Terminal("b", 2.0, 0.5, 0.9, "n")
    drawn = []

    class Drawing:
        def box(self, layer, *box):
            drawn.append((layer, box))

    fixed = []
    joined = storage.strap({"a": [lower, upper], "b": [other]}, fixed, Drawing(), RULES)
    assert joined["a"] == [storage.Terminal("a", 1.0, 0.5, 4.5, "n")]
    assert drawn == [("Metal1.drawing", (0.92, 0.5, 1.08, 4.5))]
    assert fixed == [("a", (0.92, 0.5, 1.08, 4.5), False)]


def test_strap_refused_beside_another_net():
    print("checking that no strap is drawn where it would pass within M1.b of another net's Metal1")
    lower = storage.Terminal("a", 1.0, 0.5, 0.9, "n")
    upper = storage.Terminal("a", 1.0, 3.8, 4.5, "p")
    fixed = [("b", (1.2, 2.0, 1.4, 2.3), False)]

    class Drawing:
        def box(self, layer, *box):
            raise AssertionError("no strap may be drawn")

    joined = storage.strap({"a": [lower, upper]}, fixed, Drawing(), RULES)
    assert joined["a"] == [lower, upper]


class Routed(Exception):
    """Raised in place of routing, once the assembler has passed its spacing check."""


@pytest.mark.parametrize("margin, passes", [(0.005, False), (-0.005, True)])
def test_spacing_check_just_past_and_inside(monkeypatch, margin, passes):
    least = min(value for value, _ in measured(placed()))
    limit = round(least + margin, 3)
    print(f"checking the assembler with a spacing limit of {limit} um against the least drawn pair of {least:.3f} um")
    monkeypatch.setattr(storage, "SPACING_UM", limit)

    def stop(*arguments, **keywords):
        raise Routed()

    monkeypatch.setattr(storage.Router, "route", stop)
    monkeypatch.setattr(storage, "PLANS", {})
    layers = tech.load_layers()
    if passes:
        with pytest.raises(Routed):
            storage.assemble(NAME, TEMPLATE, RULES, layers, ("D", "CLK", "RESET_B", "Q", "Q_N"))
    else:
        with pytest.raises(RuleError, match=f"under {limit} um"):
            storage.assemble(NAME, TEMPLATE, RULES, layers, ("D", "CLK", "RESET_B", "Q", "Q_N"))
