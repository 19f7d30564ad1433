"""Tests of the static bench."""

import contextlib
import io
import os
import re
import shutil
from pathlib import Path

import pytest

from hardlib import tech
from hardlib.char import settings as config, spice
from hardlib.qa import QaError, bench, static
from hardlib.views.liberty import read_liberty

CASES = tech.ROOT / "tests" / "cases" / "qa_static"
CELL = "mvh_lsefls_x1"
EXTRACTED = tech.ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = "build/lib/mvh_{corner}.lib"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
NA = 1e-9

# Band of the bench's current over the Liberty's leakage of the same state. A factor of 2 either way lies outside it.
LOW, HIGH = 0.8, 1.25


class CaseEnvironment(bench.Environment):
    """The bench's environment with the cells of tests/cases/qa_static/library.toml in place of the library's."""

    def cell(self, name):
        try:
            return config.load_cell(name, None, path=CASES / "library.toml", netlist=self.netlist)
        except config.CharError as error:
            raise QaError(str(error)) from None


def typical():
    return config.pick_corner(config.load_corners(), "tt")


def case_environment(folder, netlist="cells.spice", models=None):
    corner = typical()
    models = tuple(spice.model_lines(corner)) if models is None else models
    return CaseEnvironment("static", corner, models, CASES / netlist, folder / "none.lib", folder, 2)


def case_settings(*names):
    """The entries of settings.toml for the cells named."""
    found = static.read_settings(CASES / "settings.toml")
    return static.Settings({name: found.entry(name) for name in names}, found.path)


def case_cell(name, netlist="cells.spice"):
    return config.load_cell(name, None, path=CASES / "library.toml", netlist=CASES / netlist)


# Settings

def test_committed_settings():
    print("checking benches/static.toml gives efls_max_na for the EF-LS, with no other input to hold")
    found = static.read_settings()
    assert found.entry(CELL) == static.CellEntry("efls_max_na", ())
    assert list(found.cells) == [CELL]


def test_settings_read():
    print("checking the test settings: five cells, test_gated with B held high")
    found = static.read_settings(CASES / "settings.toml")
    assert list(found.cells) == ["test_draws_high", "test_draws_low", "test_vddl", "test_return", "test_gated"]
    assert found.entry("test_gated") == static.CellEntry("gated_max_na", (("B", 1),))
    assert found.entry("test_draws_low") == static.CellEntry("low_max_na", ())


@pytest.mark.parametrize("case, message", [
    ("missing_key.toml", r"\[cell.test_draws_high\]: missing keys held"),
    ("unknown_key.toml", "unknown keys settle_us"),
    ("no_cell.toml", "unknown keys cells"),
    ("garbled_level.toml", "held level of B must be 0 or 1, found 'high'"),
    ("half_level.toml", "held level of B must be 0 or 1, found 0.5"),
    ("held_input.toml", "'held' names A, which the bench holds low and high itself"),
    ("not_toml.toml", "not valid TOML"),
    ("absent.toml", "file not found"),
])
def test_settings_refused(case, message):
    print(f"checking that {case} fails with '{message}' and names the file")
    with pytest.raises(tech.TechError, match=message) as caught:
        static.read_settings(CASES / case)
    assert str(CASES / case) in str(caught.value)


def test_settings_without_cells(tmp_path):
    print("checking that settings with no [cell.NAME] table fail")
    path = tmp_path / "static.toml"
    path.write_text("# No cell\n")
    with pytest.raises(QaError, match="missing keys cell"):
        static.read_settings(path)


def test_cell_without_entry():
    print("checking that a cell with no entry fails and names the settings file")
    found = static.read_settings(CASES / "settings.toml")
    with pytest.raises(QaError, match=r"settings.toml: no \[cell.test_renamed\] table"):
        found.entry("test_renamed")


# States and deck

def test_held_input_levels():
    print("checking test_gated is held with B high in both states, A low first")
    cell = case_cell("test_gated")
    found = static.states(cell, static.CellEntry("gated_max_na", (("B", 1),)), CASES / "settings.toml")
    assert found == ({"A": 0, "B": 1}, {"A": 1, "B": 1})


@pytest.mark.parametrize("held, message", [
    ((), r"settings.toml \[cell.test_gated\]: 'held' gives no level for B"),
    ((("B", 1), ("C", 0)), r"'held' names C, which is no other input of test_gated"),
])
def test_held_inputs_must_match(held, message):
    print(f"checking that held levels {held} for test_gated fail with '{message}'")
    with pytest.raises(QaError, match=message):
        static.states(case_cell("test_gated"), static.CellEntry("gated_max_na", held), CASES / "settings.toml")


def test_cell_without_input_a():
    print("checking that a cell whose input is not A fails")
    with pytest.raises(QaError, match="test_renamed: no input A to hold low and high"):
        static.states(case_cell("test_renamed", "renamed.spice"), static.CellEntry("renamed_max_na", ()),
                      CASES / "settings.toml")


def test_deck_of_a_held_input(tmp_path):
    print("checking the deck of test_gated: A at 0 V and at VDDL, B at VDD, a VDD source, Y open")
    environment = case_environment(tmp_path)
    item = static.plan(environment, case_cell("test_gated"), case_settings("test_gated").entry("test_gated"),
                       CASES / "settings.toml")
    body = item.run.body
    for index, level in ((0, "0"), (1, "1.2")):
        assert f"x{index} a_{index} b_{index} y_{index} vdd_{index} 0 test_gated" in body
        assert f"vvdd_{index} vdd_{index} 0 3.3" in body
        assert f"va_{index} a_{index} 0 {level}" in body
        assert f"vb_{index} b_{index} 0 3.3" in body
    assert not any(re.match(r"\S+ y_\d ", line) for line in body)
    assert "op" in body
    assert item.run.prints["values.txt"] == ["i(vvdd_0)", "i(va_0)", "i(vb_0)", "i(vvdd_1)", "i(va_1)", "i(vb_1)"]


def test_deck_of_a_vddl_port(tmp_path):
    print("checking that a VDDL port gets the corner's VDDL and its current is printed")
    environment = case_environment(tmp_path)
    item = static.plan(environment, case_cell("test_vddl"), case_settings("test_vddl").entry("test_vddl"),
                       CASES / "settings.toml")
    assert "vvddl_0 vddl_0 0 1.2" in item.run.body and "vvdd_1 vdd_1 0 3.3" in item.run.body
    assert item.supplies == (("VDD", 3.3), ("VDDL", 1.2))
    assert "i(vvddl_1)" in item.run.prints["values.txt"]


# Totals and the greatest state

def state(level, *draws):
    return static.State((("A", level),), 1.2 * level, tuple(draws), (("A", 0.0),))


def test_total_adds_the_supplies():
    print("checking that VDD 330 nA and VDDL 120 nA give 450 nA")
    assert static.state_total([("VDD", 330 * NA), ("VDDL", 120 * NA)]) == pytest.approx(450 * NA)


@pytest.mark.parametrize("draws, total", [
    ((("VDD", 210 * NA), ("VDDL", -150 * NA)), 210 * NA),
    ((("VDD", -150 * NA), ("VDDL", 210 * NA)), 210 * NA),
])
def test_returned_current_hides_nothing(draws, total):
    print(f"checking that {draws} give {total / NA:g} nA, the returning supply counted as zero")
    assert static.state_total(draws) == pytest.approx(total)


@pytest.mark.parametrize("returned, refused", [(0.999e-12, False), (1.001e-12, True)])
def test_net_return_next_to_the_tolerance(returned, refused):
    print(f"checking that supplies returning {returned * 1e12:g} pA together are {'refused' if refused else 'taken'}")
    draws = [("VDD", 1e-9), ("VDDL", -1e-9 - returned)]
    if refused:
        with pytest.raises(QaError, match="the supplies together take back"):
            static.state_total(draws, "!A")
    else:
        assert static.state_total(draws, "!A") == pytest.approx(1e-9)


def test_no_supply_is_refused():
    print("checking that a state with no supply current fails")
    with pytest.raises(QaError, match="no supply current"):
        static.state_total([])


@pytest.mark.parametrize("low, high, level", [(0.5, 0.7, 1), (0.7, 0.5, 0)])
def test_greatest_in_both_orders(low, high, level):
    print(f"checking that A low at {low} nA and A high at {high} nA give the state with A {'high' if level else 'low'}")
    found = static.greatest([state(0, ("VDD", low * NA)), state(1, ("VDD", high * NA))])
    assert dict(found.levels)["A"] == level
    assert found.total == pytest.approx(max(low, high) * NA)


def test_greatest_counts_both_supplies():
    print("checking that VDDL's draw decides the greatest when VDD draws less in that state")
    found = static.greatest([state(0, ("VDD", 0.6 * NA), ("VDDL", 0.0)),
                             state(1, ("VDD", 0.4 * NA), ("VDDL", 0.3 * NA))])
    assert dict(found.levels)["A"] == 1 and found.total == pytest.approx(0.7 * NA)


# Hand-written cells, run

class Output:
    """What the bench prints while the block runs."""

    def __enter__(self):
        self.buffer = io.StringIO()
        self.redirect = contextlib.redirect_stdout(self.buffer)
        self.redirect.__enter__()
        return self

    def __exit__(self, *exception):
        self.redirect.__exit__(*exception)
        self.text = self.buffer.getvalue()
        return False


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    """The bench on the five cells of cells.spice at tt, with what it printed."""
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    folder = tmp_path_factory.mktemp("cases")
    with pytest.MonkeyPatch.context() as patch, Output() as output:
        patch.setenv("HOME", str(folder))
        found = static.measure_all(case_environment(folder), static.read_settings(CASES / "settings.toml"))
    print(output.text)
    return found, dict(re.findall(r"^(\w+) = (\S+)$", output.text, re.M)), output.text


def amps(found, name, level, supply="VDD"):
    return dict(found[name][level].draws)[supply]


def test_states_of_the_hand_cells(case_run):
    found, _, _ = case_run
    print("checking each hand cell's supply currents in each state against its resistors")
    assert amps(found, "test_draws_high", 0) == pytest.approx(33 * NA, rel=1e-3)
    assert 355 * NA < amps(found, "test_draws_high", 1) < 363.01 * NA
    assert (amps(found, "test_draws_low", 0), amps(found, "test_draws_low", 1)) == pytest.approx((363 * NA, 243 * NA))
    for level in (0, 1):
        assert amps(found, "test_vddl", level, "VDDL") == pytest.approx(120 * NA)
        assert amps(found, "test_return", level, "VDDL") == pytest.approx(-150 * NA)
        assert dict(found["test_gated"][level].inputs)["B"] == pytest.approx(33 * NA)


@pytest.mark.parametrize("name, figure, level", [
    ("test_draws_high", "high_max_na", 1),
    ("test_draws_low", "low_max_na", 0),
])
def test_greatest_state_of_the_hand_cells(case_run, name, figure, level):
    found, figures, text = case_run
    print(f"checking that {name} reports its greatest with A {'high' if level else 'low'}")
    worst = static.greatest(found[name])
    assert dict(worst.levels)["A"] == level
    assert float(figures[figure]) == pytest.approx(worst.total / NA, rel=1e-5)
    assert f"{name}: greatest {static.nanoamps(worst.total)} with A {'high' if level else 'low'}" in text


@pytest.mark.parametrize("figure, value, reason", [
    ("vddl_max_na", 450.0, "VDD's 330 nA and VDDL's 120 nA together"),
    ("return_max_na", 210.0, "VDD's 210 nA, not lowered by the 150 nA that VDDL takes back"),
    ("gated_max_na", 330.0, "VDD's 330 nA, without the 33 nA of B's source"),
])
def test_figures_of_the_hand_cells(case_run, figure, value, reason):
    _, figures, _ = case_run
    print(f"checking {figure} is {reason}")
    assert float(figures[figure]) == pytest.approx(value, rel=1e-5)


def test_returned_current_is_reported(case_run):
    _, _, text = case_run
    print("checking the progress line shows VDDL taking back 150 nA in test_return")
    assert re.search(r"test_return A low at 0 V \(when !A\): VDD 210 nA, VDDL -150 nA returned, total 210 nA", text)


# Cells and netlists that fail

def test_cell_not_in_the_library(tmp_path):
    print("checking that a shifter of the settings that cells/library.toml does not hold fails before any run")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mvh_lsdcvs_x1 A Y VDD VDDL VSS\nR1 VDD VSS 1meg\n.ends\n")
    environment = bench.Environment("static", typical(), (), netlist, tmp_path / "none.lib", tmp_path, 1)
    settings = static.Settings({"mvh_lsdcvs_x1": static.CellEntry("dcvs_max_na", ())}, CASES / "settings.toml")
    with pytest.raises(QaError, match=r"cells/library.toml: no cell mvh_lsdcvs_x1"):
        static.measure_all(environment, settings)
    assert not (tmp_path / "mvh_lsdcvs_x1").exists()


def test_settings_cell_missing_from_the_netlist(tmp_path):
    print("checking that a cell of the settings that the netlist lacks fails, naming the bench's cell list")
    with pytest.raises(QaError, match=r"draws_high.spice: no .subckt test_draws_low; add it to the static bench"):
        static.measure_all(case_environment(tmp_path, "draws_high.spice"),
                           case_settings("test_draws_high", "test_draws_low"))


def test_netlist_cell_without_an_entry(tmp_path):
    print("checking that a cell of the netlist with no [cell.NAME] table fails")
    with pytest.raises(QaError, match=r"settings.toml: no \[cell.test_draws_low\] table for test_draws_low"):
        static.measure_all(case_environment(tmp_path), case_settings("test_draws_high"))


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "absent.spice: netlist not found"),
    ("garbled.spice", r"garbled.spice:5: 'R1 VDD A 10meg' lies outside any subcircuit"),
])
def test_bad_netlist(tmp_path, netlist, message):
    print(f"checking that {netlist} fails with '{message}' before any run")
    with pytest.raises(QaError, match=message):
        static.measure_all(case_environment(tmp_path, netlist), case_settings("test_draws_low"))
    assert not any(tmp_path.iterdir())


def test_netlist_that_ngspice_refuses(tmp_path, monkeypatch):
    print("checking that a device model the kit does not know fails the run, naming the deck")
    monkeypatch.setenv("HOME", str(tmp_path))
    with pytest.raises(tech.TechError, match=r"test_draws_high/deck.sp: ngspice reports"):
        static.measure_all(case_environment(tmp_path, "unknown_model.spice"), case_settings("test_draws_high"))


def test_operating_point_that_does_not_converge(tmp_path, monkeypatch, capsys):
    print("checking that an operating point that ngspice finds only by its transient fallback fails")
    monkeypatch.setenv("HOME", str(tmp_path))
    models = (*spice.model_lines(typical()), ".option itl1=1 gminsteps=0 srcsteps=0 noopiter")
    with pytest.raises(QaError, match=r"test_draws_high/deck.sp: the operating point did not converge"):
        static.measure_all(case_environment(tmp_path, "draws_high.spice", models), case_settings("test_draws_high"))
    assert "high_max_na" not in capsys.readouterr().out


# Result files

def case_plan(tmp_path, log, values):
    """The plan of test_draws_low with a log and a result file of the cases in its run folder."""
    item = static.plan(case_environment(tmp_path), case_cell("test_draws_low"),
                       case_settings("test_draws_low").entry("test_draws_low"), CASES / "settings.toml")
    item.run.folder.mkdir(parents=True)
    if log:
        shutil.copy(CASES / log, item.run.log)
    if values:
        shutil.copy(CASES / values, item.run.folder / "values.txt")
    return item


def test_result_read(tmp_path):
    print("checking a good result file: VDD draws 363 nA with A low and 243 nA with A high")
    item = case_plan(tmp_path, "run.log", "values.txt")
    found = static.read_states(item, typical(), static.read_values(item.run))
    assert [state.total for state in found] == pytest.approx([363 * NA, 243 * NA])
    assert [dict(state.inputs)["A"] for state in found] == pytest.approx([-330 * NA, -210 * NA])


@pytest.mark.parametrize("log, values, message", [
    ("run.log", None, "values.txt: result file not found"),
    ("run.log", "values_missing.txt", r"no value for i\(vvdd_1\)"),
    ("run.log", "values_garbled.txt", "line 3 is not one of the expected values"),
    (None, "values.txt", "no log"),
    ("run_transient.log", "values.txt", "the operating point did not converge"),
])
def test_result_refused(tmp_path, log, values, message):
    print(f"checking that log {log} and result {values} fail with '{message}', naming the deck")
    item = case_plan(tmp_path, log, values)
    with pytest.raises(QaError, match=r"deck.sp: .*" + message):
        static.read_values(item.run)


# Cross-check against the Liberty
#
# The characteriser writes a leakage_power for each state from a DC operating point of its own deck, as the power
# from VDD and any other supply. mvh_lsefls_x1 has VDD alone, so the value over VDD is the current of that state.
# Each state is compared with its own Liberty state, so a swap of A low and A high fails whenever the two states
# differ by more than the band's width, a factor of 1.56. Today they differ by a factor of about 3e5. Where the
# redrawn cell's two states come within that factor, a swap cannot change the figure by more than the band.

def built(corner_name):
    """Fail, never skip, when the extracted netlist, the Liberty or the kit is missing."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make first"
    liberty = tech.ROOT / LIBERTY.format(corner=corner_name)
    assert liberty.is_file(), f"{liberty} is missing: run make lib first"
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    return liberty


def liberty_currents(path, vdd):
    """{when: A} of the cell's leakage_power groups, each value in nW over VDD."""
    library = read_liberty(path)
    assert library.attribute("leakage_power_unit") == "1nW", f"{path}: leakage_power_unit is not 1nW"
    cell = library.child("cell", CELL)
    powers = [pin.name for pin in cell.children("pg_pin") if pin.attribute("pg_type") == "primary_power"]
    assert powers == ["VDD"], f"{path}: {CELL} has power pins {powers}, so the leakage is not VDD's alone"
    return {group.attribute("when"): float(group.attribute("value")) * 1e-9 / vdd
            for group in cell.children("leakage_power")}


def agreement(bench_amps, liberty_amps, when, low=LOW, high=HIGH):
    """Each way the bench's current departs from the Liberty's."""
    if not liberty_amps > 0:
        return [f"when {when}: the Liberty's current {liberty_amps:.4g} A is not positive"]
    ratio = bench_amps / liberty_amps
    if not low <= ratio <= high:
        return [f"when {when}: the bench's {bench_amps / NA:.6g} nA is {ratio:.4g} times the Liberty's "
                f"{liberty_amps / NA:.6g} nA, outside {low:g} to {high:g}; rebuild the Liberty if the cell changed"]
    return []


@pytest.mark.parametrize("bench_amps, agrees", [(0.799, False), (0.801, True), (1.249, True), (1.251, False),
                                                (2.0, False), (0.5, False)])
def test_agreement_band(bench_amps, agrees):
    print(f"checking that {bench_amps} times the Liberty's current {'agrees' if agrees else 'fails'}")
    assert (not agreement(bench_amps * NA, 1 * NA, "A")) == agrees


def test_agreement_catches_a_swap():
    print("checking that today's two states, swapped, fail against the Liberty")
    liberty = {"!A": 0.000659 * NA, "A": 190.9 * NA}
    assert agreement(liberty["A"], liberty["!A"], "!A") and agreement(liberty["!A"], liberty["A"], "A")


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_bench_against_the_liberty(tmp_path, monkeypatch, capsys, corner_name):
    liberty = built(corner_name)
    monkeypatch.setenv("HOME", str(tmp_path))
    print(f"checking the bench's current in each state at {corner_name} against the Liberty's leakage_power")

    # Run the bench alone
    code = static.main(["--corner", corner_name, "--out", str(tmp_path / "command")])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    figures = re.findall(r"^efls_max_na = (\S+)$", output, re.M)
    assert len(figures) == 1, "the bench printed no single efls_max_na"

    # Read each state
    environment = bench.standalone("static", corner_name, [CELL], out=tmp_path / "states", workers=2)
    found = static.measure_all(environment)[CELL]
    capsys.readouterr()
    expected = liberty_currents(liberty, environment.corner.vdd)
    assert sorted(expected) == sorted(state.when for state in found), f"{liberty}: states {sorted(expected)}"

    # Compare each state with its own
    problems = []
    for state in found:
        current = dict(state.draws)["VDD"]
        print(f"  when {state.when}: bench {current / NA:.6g} nA, Liberty {expected[state.when] / NA:.6g} nA, "
              f"ratio {current / expected[state.when]:.5f}")
        problems += agreement(current, expected[state.when], state.when)
    assert not problems, "; ".join(problems)
    assert float(figures[0]) == pytest.approx(static.greatest(found).total / NA, rel=1e-5)
    assert not agreement(float(figures[0]) * NA, max(expected.values()), "the greatest state")
