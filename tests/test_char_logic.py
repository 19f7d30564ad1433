"""Tests of the characteriser's functions, arcs and cell entries."""

import pytest

from hardlib import tech
from hardlib.char import CharError, logic, settings
from hardlib.logic import FunctionError

NETLISTS = tech.ROOT / "build" / "extracted"


def truth(text, pins):
    tree = logic.parse(text)
    return [logic.evaluate(tree, state) for state in logic.states(pins)]


def test_operators_and_precedence():
    print("checking Liberty operators: ! and ' first, then ^, then & * and a space, then | +")
    assert truth("!A", ["A"]) == [1, 0]
    assert truth("A'", ["A"]) == [1, 0]
    assert truth("A&B", ["A", "B"]) == truth("A*B", ["A", "B"]) == truth("A B", ["A", "B"]) == [0, 0, 0, 1]
    assert truth("A|B", ["A", "B"]) == truth("A+B", ["A", "B"]) == [0, 1, 1, 1]
    assert truth("A|B&C", ["A", "B", "C"]) == truth("A|(B&C)", ["A", "B", "C"])
    assert truth("A^B&C", ["A", "B", "C"]) == truth("(A^B)&C", ["A", "B", "C"])
    assert truth("(A+B)'", ["A", "B"]) == [1, 0, 0, 0]
    assert truth("1", []) == [1]


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A%B", "", "A !"])
def test_garbled_function(text):
    print(f"checking that the function {text!r} fails")
    with pytest.raises(FunctionError):
        logic.parse(text)


def test_arcs_and_senses():
    print("checking arcs, side states and timing senses")
    arcs = logic.arcs(["A"], {"Y": logic.parse("!A")})
    assert [(arc.label, arc.sense, arc.side_states) for arc in arcs] == [("A->Y", "negative_unate", ((),))]

    arcs = {arc.related: arc for arc in logic.arcs(["A", "B", "C"], {"Y": logic.parse("A&B|C")})}
    assert arcs["A"].sense == "positive_unate" and arcs["A"].side_states == ((("B", 1), ("C", 0)),)
    assert len(arcs["C"].side_states) == 3

    arcs = {arc.related: arc for arc in logic.arcs(["A", "B"], {"Y": logic.parse("A^B")})}
    assert arcs["A"].sense == "non_unate" and len(arcs["A"].side_states) == 2

    print("checking that a constant output has no arc")
    assert logic.arcs([], {"Y": logic.parse("1")}) == []


def test_when_text():
    print("checking leakage and side states in Liberty syntax")
    assert logic.when({"A": 0, "B": 1}) == "!A&B"
    assert logic.when({}) is None
    assert [logic.when(state) for state in logic.states(["A"])] == ["!A", "A"]


def test_cells_of_the_library():
    print("checking the cells of cells/library.toml against their extracted netlists")
    inverter = settings.load_cell("mvh_inv_x1", NETLISTS)
    assert (inverter.inputs, inverter.outputs, inverter.supplies) == (("A",), ("Y",), ("VDD", "VSS"))
    tap = settings.load_cell("mvh_tap", NETLISTS)
    assert tap.kind == "tap" and tap.inputs == tap.outputs == ()


def test_bad_cell_entries(tmp_path):
    print("checking that an unknown key, a function on a missing port and a missing netlist fail")
    library = tmp_path / "library.toml"
    library.write_text('[cell.mvh_inv_x1]\nfunction = { Y = "!A" }\ndrive = 1\n')
    with pytest.raises(CharError, match="unknown keys drive"):
        settings.load_cell("mvh_inv_x1", NETLISTS, library)
    library.write_text('[cell.mvh_inv_x1]\nfunction = { Y = "!B" }\n')
    with pytest.raises(CharError, match="no port for B"):
        settings.load_cell("mvh_inv_x1", NETLISTS, library)
    library.write_text('[cell.mvh_inv_x1]\nfunction = { Y = "!A" }\n')
    with pytest.raises(CharError, match="extracted netlist not found"):
        settings.load_cell("mvh_inv_x1", tmp_path, library)
