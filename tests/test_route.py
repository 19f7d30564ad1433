"""Tests of the router for the wires inside a cell."""

import itertools

import pytest

from hardlib import tech
from hardlib.layout.pcells import RuleError
from hardlib.layout.route import PIN_SPAN, Router, Terminal, distance, grow_runs
from hardlib.layout.storage import close_gaps, lone_vias

RULES = tech.load_rules()
TRACKS = [0.84, 1.26, 1.68, 2.1, 2.52, 2.94, 3.36, 3.78, 4.2]
WIDTH, HEIGHT = 4.8, 5.04
COLUMNS = [round(0.72 + 0.48 * step, 6) for step in range(8)]


def router(fixed=()):
    return Router(RULES, WIDTH, HEIGHT, TRACKS, COLUMNS, fixed, 0.001)


def shapes(plan):
    """{net: {layer: [boxes]}} of a plan, as draw_routes lays them out."""
    found = {}
    for net, route in plan.routes.items():
        layers = found.setdefault(net, {"Metal1": list(route.stubs), "Metal2": [], "Metal3": []})
        for boxes in route.boxes.values():
            layers["Metal2"] += list(boxes)
        for x, low, high in route.rises:
            layers["Metal2"].append((x - 0.1, low - 0.1, x + 0.1, high + 0.1))
        for (x0, y0), (x1, y1) in route.metal3:
            layers["Metal3"].append((min(x0, x1) - 0.1, min(y0, y1) - 0.1, max(x0, x1) + 0.1, max(y0, y1) + 0.1))
    return found


def assert_apart(plan):
    """Every two shapes of different nets keep their layer's space."""
    found = shapes(plan)
    space = {"Metal1": RULES["M1.b"], "Metal2": RULES["Mn.b"], "Metal3": RULES["Mn.b"]}
    for first, second in itertools.combinations(sorted(found), 2):
        for layer, least in space.items():
            for a in found[first][layer]:
                for b in found[second][layer]:
                    assert distance(a, b) >= least - 1e-6, f"{first} and {second} on {layer}: {a} {b}"


def test_distance_is_edge_to_edge():
    print("checking box distances: apart in x, apart diagonally, overlapping")
    assert distance((0, 0, 1, 1), (1.5, 0, 2, 1)) == pytest.approx(0.5)
    assert distance((1.5, 0, 2, 1), (0, 0, 1, 1)) == pytest.approx(0.5)
    assert distance((0, 0, 1, 1), (1.3, 1.4, 2, 2)) == pytest.approx(0.5)
    assert distance((0, 0, 1, 1), (0.5, 0.5, 2, 2)) == 0.0


def test_crossing_nets_are_routed_apart():
    print("checking that two nets whose terminals cross between the bands route without touching")
    nets = {
        "a": [Terminal("a", 1.2, 0.44, 0.7, "n"), Terminal("a", 3.6, 3.9, 4.5, "p")],
        "b": [Terminal("b", 3.6, 0.44, 0.7, "n"), Terminal("b", 1.2, 3.9, 4.5, "p")],
    }
    fixed = [(net, terminal.box(), False) for net, found in nets.items() for terminal in found]
    plan = router(fixed).route(nets)
    assert set(plan.routes) == {"a", "b"}
    for route in plan.routes.values():
        assert len(route.vias) >= 2
    assert_apart(plan)


def test_single_terminal_pin_gets_a_metal3_run():
    print("checking that a pin with one terminal reaches a Metal3 run across the pin's columns")
    nets = {"p": [Terminal("p", 2.0, 1.4, 1.66, "n")]}
    plan = router([("p", nets["p"][0].box(), False)]).route(nets, pins=("p",))
    (x0, y0), (x1, y1) = plan.routes["p"].pin
    assert y0 == y1 and x1 - x0 == pytest.approx(PIN_SPAN * 0.48)
    assert plan.routes["p"].jumps, "the pin's Metal3 is reached through a Via2"


def test_lone_terminal_of_other_net_fails():
    print("checking that a net with one terminal that is no pin fails")
    nets = {"a": [Terminal("a", 2.0, 1.4, 1.66, "n")]}
    with pytest.raises(RuleError, match="nothing to join"):
        router().route(nets)


def test_blocked_terminal_fails():
    print("checking that a terminal walled in by another net's Metal1 fails")
    wall = ("VSS", (1.0, 0.0, 3.0, 5.04), False)
    nets = {"a": [Terminal("a", 2.0, 1.4, 1.66, "n"), Terminal("a", 4.0, 1.4, 1.66, "n")]}
    with pytest.raises(RuleError, match="reaches no track"):
        router([wall]).route(nets)


def test_grow_runs_just_inside_and_just_past():
    print("checking that a short Metal2 piece grows into room of exactly its need and fails 5 nm short")
    space = RULES["Mn.b"]
    piece = (2.0, 0.9, 2.3, 1.1)
    need = 0.72
    left = (0.5, 0.9, 2.0 - space - 0.21, 1.1)
    right = (2.3 + space + 0.21, 0.9, 4.0, 1.1)
    grown, failed = grow_runs([left, piece, right], [0, need, 0], 0.105, 4.7, space, RULES["grid"])
    assert not failed and grown[1][2] - grown[1][0] == pytest.approx(need)
    right = (2.3 + space + 0.205, 0.9, 4.0, 1.1)
    grown, failed = grow_runs([left, piece, right], [0, need, 0], 0.105, 4.7, space, RULES["grid"])
    assert failed == [1]


def test_grow_runs_takes_room_on_either_side():
    print("checking that growth uses the wider side, with the neighbours given in both orders")
    space = RULES["Mn.b"]
    piece = (2.0, 0.9, 2.3, 1.1)
    tight = (0.5, 0.9, 2.0 - space - 0.05, 1.1)
    for boxes in ([tight, piece], [piece, tight]):
        grown, failed = grow_runs(boxes, [0, 0.72] if boxes[1] == piece else [0.72, 0], 0.105, 4.7, space,
                                  RULES["grid"])
        assert not failed
        result = grown[boxes.index(piece)]
        assert result[0] >= tight[2] + space - 1e-9
        assert result[2] - result[0] == pytest.approx(0.72)


def test_close_gaps_joins_near_stubs_of_one_net():
    print("checking that two stubs of one net 0.1 um apart are joined and two 0.2 um apart are not")
    near = [(1.0, 0.5, 1.21, 2.0), (1.31, 1.0, 1.52, 3.0)]
    assert close_gaps(near, RULES["M1.b"]) == [(1.21, 1.0, 1.31, 2.0)]
    assert close_gaps(list(reversed(near)), RULES["M1.b"]) == [(1.21, 1.0, 1.31, 2.0)]
    far = [(1.0, 0.5, 1.21, 2.0), (1.41, 1.0, 1.62, 3.0)]
    assert close_gaps(far, RULES["M1.b"]) == []


def test_lone_vias_drops_crowded_vias_on_one_track():
    print("checking that a via 0.3 um from another on its track is dropped and one on the next track kept")
    pitch = RULES["V1.a"] + RULES["V1.b"]
    assert lone_vias([(1.0, 1.26), (1.3, 1.26)], pitch) == [(1.0, 1.26)]
    assert lone_vias([(1.3, 1.26), (1.0, 1.26)], pitch) == [(1.0, 1.26)]
    assert lone_vias([(1.0, 1.26), (1.3, 1.68)], pitch) == [(1.0, 1.26), (1.3, 1.68)]
    assert lone_vias([(1.0, 1.26), (1.41, 1.26)], pitch) == [(1.0, 1.26), (1.41, 1.26)]
