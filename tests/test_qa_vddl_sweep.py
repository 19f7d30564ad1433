"""Tests of the VDDL sweep bench."""

import dataclasses
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from hardlib import tech
from hardlib.char import settings as config
from hardlib.qa import QaError, bench, vddl_sweep

CASES = tech.ROOT / "tests" / "cases" / "qa_vddl_sweep"
NETLIST = tech.ROOT / "build" / "extracted" / "mvh_lsefls_x1.spice"
LIBERTY = tech.ROOT / "build" / "lib" / "mvh_ss.lib"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
VDD = 3.0


def check(before, after, rail_before=0.0, rail_after=VDD):
    return vddl_sweep.Check("x0 A rising, Y", before, after, rail_before, rail_after)


def case_cell(name):
    return config.load_cell(name, None, path=CASES / "library.toml", netlist=CASES / "cells.spice")


def cell_block(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:] if end < 0 else text[start:end]


def liberty_figures(block):
    """First slew (ns) of the cell_rise index and max_capacitance (pF) of one cell's Liberty text."""
    first_slew = re.search(r'cell_rise \(\w+\) \{\s*index_1 \("([^",]+)', block)
    load = re.search(r"max_capacitance : ([\d.eE+-]+);", block)
    assert first_slew and load, "the Liberty block has no cell_rise index or max_capacitance"
    return float(first_slew[1]), float(load[1])


def slow_corner():
    return config.pick_corner(config.load_corners(), "ss")


# Conversion judgement

@pytest.mark.parametrize("share, converts", [(0.0999, True), (0.1001, False)])
def test_rising_output_near_the_limit(share, converts):
    print(f"checking that Y {share:.2%} of VDD under the high rail {'converts' if converts else 'fails'}")
    assert (not vddl_sweep.failures([check(0.0, VDD * (1 - share))], VDD)) == converts


@pytest.mark.parametrize("share, converts", [(0.0999, True), (0.1001, False)])
def test_falling_output_near_the_limit(share, converts):
    print(f"checking that Y {share:.2%} of VDD over the low rail {'converts' if converts else 'fails'}")
    assert (not vddl_sweep.failures([check(VDD, VDD * share, VDD, 0.0)], VDD)) == converts


@pytest.mark.parametrize("share, converts", [(0.0999, True), (0.1001, False)])
def test_old_rail_near_the_limit(share, converts):
    print(f"checking that Y {share:.2%} of VDD off the old rail before the edge {'passes' if converts else 'fails'}")
    assert (not vddl_sweep.failures([check(VDD * share, VDD)], VDD)) == converts


def test_wrong_rail_before_the_edge():
    print("checking that Y on the new rail before the edge fails, though it ends right")
    problems = vddl_sweep.failures([check(VDD, VDD)], VDD)
    assert len(problems) == 1 and "before the edge" in problems[0]


def test_one_bad_output_of_several():
    print("checking that one failing output among good ones fails the point")
    checks = [check(0.0, VDD), check(VDD, 0.0, VDD, 0.0), check(0.0, 0.5 * VDD)]
    problems = vddl_sweep.failures(checks, VDD)
    assert len(problems) == 1 and "end of the step" in problems[0]


def test_no_checks_is_undecided():
    print("checking that a point with no output checked fails")
    with pytest.raises(QaError, match="undecided"):
        vddl_sweep.failures([], VDD)


# Bisection

class Converter:
    """A made-up cell that converts at and above a threshold, and records each call."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return [point >= self.threshold for point in points]


@pytest.mark.parametrize("first, second", [(0.8, 0.9), (0.9, 0.8)])
def test_bisection_finds_the_least_converting_vddl(first, second):
    print(f"checking converters that pass above {first} V and above {second} V, in that order")
    width = (1.08 - 0.5) / 2 ** 8
    found = {}
    for threshold in (first, second):
        found[threshold] = vddl_sweep.bisect(Converter(threshold), 0.5, 1.08, 8)
        low, high = found[threshold].bracket
        print(f"  threshold {threshold} V: {found[threshold].least:.5f} V, bracket {low:.5f} to {high:.5f} V")
        assert found[threshold].least == high
        assert low < threshold <= high
        assert high - low == pytest.approx(width)
        assert not found[threshold].at_lowest
    assert found[0.8].least < found[0.9].least
    assert found[0.9].least - found[0.8].least == pytest.approx(0.1, abs=width)


@pytest.mark.parametrize("steps", [4, 8])
def test_bisection_shrinks_by_the_step_count(steps):
    print(f"checking that {steps} steps halve the bracket {steps} times, one point at a time after both ends")
    converter = Converter(0.83)
    found = vddl_sweep.bisect(converter, 0.5, 1.08, steps)
    assert converter.calls[0] == [1.08, 0.5]
    assert len(converter.calls) == steps + 1 and all(len(points) == 1 for points in converter.calls[1:])
    assert found.bracket[1] - found.bracket[0] == pytest.approx(0.58 / 2 ** steps)


def test_bisection_fails_when_the_corner_vddl_fails():
    print("checking that a cell that does not convert at the corner's VDDL ends the bisection")
    with pytest.raises(vddl_sweep.NoConversion, match="does not convert at the corner's VDDL of 1.08 V"):
        vddl_sweep.bisect(Converter(1.1), 0.5, 1.08, 8)


def test_cell_that_converts_nowhere_prints_a_failed_figure(tmp_path, monkeypatch, capsys):
    print("checking that a cell that does not convert at the corner's VDDL gets a failed figure, and the next cell "
          "its number")
    settings = vddl_sweep.read_settings(CASES / "settings.toml")

    def sweep(environment, cell, entry, given):
        if cell.name == "test_shifter":
            raise vddl_sweep.NoConversion("test_shifter at ss: the cell does not convert at the corner's VDDL")
        return vddl_sweep.Sweep(0.85, (0.84, 0.85), False)

    monkeypatch.setattr(vddl_sweep, "read_settings", lambda: settings)
    monkeypatch.setattr(vddl_sweep, "sweep_cell", sweep)
    monkeypatch.setattr(bench.Environment, "cell", lambda environment, name: case_cell(name))
    monkeypatch.setattr(vddl_sweep, "cells_in", lambda netlist: ["test_shifter", "test_shifter_vddl"])
    vddl_sweep.measure_all(fake_environment(tmp_path))
    output = capsys.readouterr().out
    print(output)
    assert re.findall(r"^(\w+) = (\S+)$", output, re.M) == [("test_min_vddl_v", "failed"),
                                                            ("test_vddl_min_vddl_v", "0.85")]
    assert "does not convert at the corner's VDDL, so test_min_vddl_v has no value" in output


def test_other_sweep_errors_still_stop_the_bench(tmp_path, monkeypatch):
    print("checking that an error other than a missing conversion stops the bench")
    settings = vddl_sweep.read_settings(CASES / "settings.toml")

    def sweep(environment, cell, entry, given):
        raise QaError("result file not found")

    monkeypatch.setattr(vddl_sweep, "read_settings", lambda: settings)
    monkeypatch.setattr(vddl_sweep, "sweep_cell", sweep)
    monkeypatch.setattr(bench.Environment, "cell", lambda environment, name: case_cell(name))
    with pytest.raises(QaError, match="result file not found"):
        vddl_sweep.measure_all(fake_environment(tmp_path))


def test_bisection_stops_at_the_lowest_vddl():
    print("checking that a cell that converts at the lowest VDDL reports that value")
    converter = Converter(0.2)
    found = vddl_sweep.bisect(converter, 0.5, 1.08, 8)
    assert found.least == 0.5 and found.at_lowest
    assert len(converter.calls) == 1


@pytest.mark.parametrize("lowest, highest", [(1.08, 1.08), (1.2, 1.08), (0.0, 1.08)])
def test_bisection_needs_a_rising_range(lowest, highest):
    print(f"checking that a sweep from {lowest} V to {highest} V fails")
    with pytest.raises(QaError, match="lowest VDDL"):
        vddl_sweep.bisect(Converter(0.8), lowest, highest, 8)


# Settings

def test_settings_read():
    print("checking a good settings file")
    found = vddl_sweep.read_settings(CASES / "settings.toml")
    assert (found.lowest_vddl, found.steps) == (0.5, 8)
    assert found.entry("test_shifter") == vddl_sweep.CellEntry("test_min_vddl_v", 5e-9)
    assert found.entry("test_shifter_vddl").step == pytest.approx(10e-9)


def test_committed_settings():
    print("checking benches/vddl_sweep.toml: EF-LS at the step of signoff's logic check, and a resolution well "
          "under 20 mV at both corners")
    found = vddl_sweep.read_settings()
    with open(tech.ROOT / "signoff" / "hardlib.toml", "rb") as handle:
        cells = {cell["name"]: cell for cell in tomllib.load(handle)["cell"]}
    step = cells["mvh_lsefls_x1"]["step_ns"] * 1e-9
    assert found.entry("mvh_lsefls_x1") == vddl_sweep.CellEntry("efls_min_vddl_v", pytest.approx(step))
    for corner in config.load_corners().values():
        assert (corner.volts("VDDL") - found.lowest_vddl) / 2 ** found.steps < 0.005


@pytest.mark.parametrize("case, message", [
    ("missing_key.toml", "missing keys steps"),
    ("unknown_key.toml", r"\[cell.test_shifter\]: unknown keys step"),
    ("garbled_value.toml", "'step_ns' must be a positive number, found 'five'"),
    ("not_toml.toml", "not valid TOML"),
    ("absent.toml", "file not found"),
])
def test_settings_refused(case, message):
    print(f"checking that {case} fails with '{message}' and names the file")
    with pytest.raises(tech.TechError, match=message) as caught:
        vddl_sweep.read_settings(CASES / case)
    assert str(CASES / case) in str(caught.value)


def test_cell_without_entry():
    print("checking that a cell with no entry fails and names the settings file")
    found = vddl_sweep.read_settings(CASES / "settings.toml")
    with pytest.raises(QaError, match=r"settings.toml: no \[cell.test_inverter\] table"):
        found.entry("test_inverter")


def test_figure_names_differ(tmp_path):
    print("checking that two cells with one figure name fail")
    path = tmp_path / "vddl_sweep.toml"
    path.write_text((CASES / "settings.toml").read_text().replace("test_vddl_min_vddl_v", "test_min_vddl_v"))
    with pytest.raises(QaError, match="is also the figure of test_shifter"):
        vddl_sweep.read_settings(path)


# Decks

def fake_environment(tmp_path):
    return bench.Environment("vddl_sweep", slow_corner(), ("* models",), CASES / "cells.spice",
                             tech.ROOT / "lib" / "mvh_ss.lib", tmp_path, 1)


def test_deck_of_a_cell_without_vddl_port(tmp_path):
    print("checking the deck of a shifter with no VDDL port: A ramps to the swept VDDL, VDD is the corner's")
    cell, plan = case_cell("test_shifter"), vddl_sweep.Plan(80e-12, 5e-9, (("Y", 86e-15),), 200000)
    lines = vddl_sweep.deck(fake_environment(tmp_path), cell, plan, 0.85, tmp_path / "point").body
    assert "x0 a_0 y_0 vdd_0 0 test_shifter" in lines and "x1 a_1 y_1 vdd_1 0 test_shifter" in lines
    assert "vvdd_0 vdd_0 0 3" in lines
    assert "va_0 a_0 0 pwl(0 0 1e-10 0 1.8e-10 0.85)" in lines
    assert "va_1 a_1 0 pwl(0 0.85 1e-10 0.85 1.8e-10 0)" in lines
    assert "cy_0 y_0 0 8.6e-14" in lines
    assert any(line.startswith("tran ") and " 5.1e-09 " in line for line in lines)


def test_deck_of_a_cell_with_vddl_port(tmp_path):
    print("checking that a VDDL port gets the swept VDDL, not the corner's")
    cell, plan = case_cell("test_shifter_vddl"), vddl_sweep.Plan(80e-12, 10e-9, (("Y", 86e-15),), 200000)
    lines = vddl_sweep.deck(fake_environment(tmp_path), cell, plan, 0.85, tmp_path / "point").body
    assert "x0 a_0 y_0 vdd_0 vddl_0 0 test_shifter_vddl" in lines
    assert "vvddl_0 vddl_0 0 0.85" in lines and "vvdd_0 vdd_0 0 3" in lines


def test_cell_without_vddl_input():
    print("checking that a cell with no input on VDDL fails")
    with pytest.raises(QaError, match="no input follows VDDL"):
        vddl_sweep.probes(case_cell("test_inverter"))


def test_plan_from_the_liberty(tmp_path):
    print("checking the ramp and load that the committed ss Liberty gives mvh_lsefls_x1")
    environment = fake_environment(tmp_path)
    cell = dataclasses.replace(case_cell("test_shifter"), name="mvh_lsefls_x1")
    plan = vddl_sweep.plan_of(environment, cell, vddl_sweep.CellEntry("efls_min_vddl_v", 5e-9))
    print(f"  ramp {plan.ramp * 1e12:.2f} ps, load {plan.loads}")
    block = cell_block((tech.ROOT / "lib" / "mvh_ss.lib").read_text(), "mvh_lsefls_x1")
    first_slew, load = liberty_figures(block)
    assert plan.ramp == pytest.approx(first_slew * 1e-9 / 0.8)
    assert plan.loads == (("Y", pytest.approx(load * 1e-12)),)

    print("checking that a step shorter than the ramp fails")
    with pytest.raises(QaError, match="does not fit in step_ns"):
        vddl_sweep.plan_of(environment, cell, vddl_sweep.CellEntry("efls_min_vddl_v", 0.05e-9))


def test_lowest_vddl_over_the_corner(tmp_path):
    print("checking that a lowest VDDL at or over the corner's VDDL fails before any run and names the file")
    entry = vddl_sweep.CellEntry("test_min_vddl_v", 5e-9)
    settings = vddl_sweep.Settings(1.08, 8, {"test_shifter": entry}, CASES / "settings.toml")
    with pytest.raises(QaError, match=r"settings.toml: lowest_vddl_v 1.08 V is not under the VDDL of corner ss"):
        vddl_sweep.sweep_cell(fake_environment(tmp_path), case_cell("test_shifter"), entry, settings)
    assert not any(tmp_path.iterdir())


# Results

PLAN = vddl_sweep.Plan(80e-12, 5e-9, (("Y", 86e-15),), 200000)


def test_result_read():
    print("checking a good result file: Y of both instances before the edge and at the end of the step")
    checks = vddl_sweep.read_point(CASES / "waves.txt", case_cell("test_shifter"), slow_corner(), 0.85, PLAN)
    assert [(item.before, item.after, item.rail_before, item.rail_after) for item in checks] == [
        (0.0001, 2.98, 0.0, 3.0), (2.9999, 0.02, 3.0, 0.0)]
    assert vddl_sweep.failures(checks, VDD) == []


def test_result_of_a_stuck_cell():
    print("checking that an instance stuck low fails on the old rail, though its falling edge ends low")
    checks = vddl_sweep.read_point(CASES / "waves_stuck.txt", case_cell("test_shifter"), slow_corner(), 0.85, PLAN)
    problems = vddl_sweep.failures(checks, VDD)
    assert len(problems) == 1 and problems[0].startswith("x1 A falling, Y is 0.05 V before the edge")


@pytest.mark.parametrize("case, message", [
    ("waves_absent.txt", "result file not found"),
    ("waves_empty.txt", "empty result file"),
    ("waves_garbled.txt", "line 3 is garbled"),
])
def test_result_refused(case, message):
    print(f"checking that {case} fails with '{message}' and names the file")
    with pytest.raises(QaError, match=message) as caught:
        vddl_sweep.read_point(CASES / case, case_cell("test_shifter"), slow_corner(), 0.85, PLAN)
    assert str(CASES / case) in str(caught.value)


def test_result_short_of_the_step():
    print("checking that a result file that ends before the end of the step fails")
    with pytest.raises(QaError, match="short of"):
        vddl_sweep.read_point(CASES / "waves.txt", case_cell("test_shifter"), slow_corner(), 0.85,
                              vddl_sweep.Plan(80e-12, 10e-9, (("Y", 86e-15),), 200000))


# Cross-check: the bench at ss against a deck of the test's own

@pytest.fixture
def built(tmp_path, monkeypatch):
    """Fail, never skip, when the extracted cell, its Liberty or the kit is missing."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make first"
    assert LIBERTY.is_file(), f"{LIBERTY} is missing: run make first"
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    monkeypatch.setenv("HOME", str(tmp_path))


def own_levels(folder, vddl, ramp_ns, step_ns, load_pf):
    """Y of a rising and a falling instance of mvh_lsefls_x1 at ss, before the edge and at the end of the step."""
    folder.mkdir(parents=True, exist_ok=True)
    models = KIT / "libs.tech" / "ngspice" / "models"
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    edge, end = 1.0, 1.0 + step_ns
    deck = folder / "conversion.sp"
    deck.write_text(f"""* conversion of mvh_lsefls_x1 at ss, VDDL {vddl} V
.lib {models}/cornerMOShv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.include {NETLIST}
.temp 125
vdd vdd 0 3.0
vrise a_rise 0 pwl(0 0 {edge}n 0 {edge + ramp_ns}n {vddl})
vfall a_fall 0 pwl(0 {vddl} {edge}n {vddl} {edge + ramp_ns}n 0)
xrise a_rise y_rise vdd 0 mvh_lsefls_x1
xfall a_fall y_fall vdd 0 mvh_lsefls_x1
crise y_rise 0 {load_pf}p
cfall y_fall 0 {load_pf}p
.tran 5p {end + 0.1}n
.meas tran rise_before find v(y_rise) at={edge}n
.meas tran rise_end find v(y_rise) at={end}n
.meas tran fall_before find v(y_fall) at={edge}n
.meas tran fall_end find v(y_fall) at={end}n
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(rise_before|rise_end|fall_before|fall_end)\s*=\s*(\S+)", done.stdout, re.M))
    assert done.returncode == 0 and len(found) == 4, f"ngspice failed or measured nothing:\n{done.stdout[-2000:]}"
    return {name: float(value) for name, value in found.items()}


def own_converts(levels):
    """Y within 0.3 V (10% of 3.0 V) of each rail that Y = A gives."""
    return (abs(levels["rise_before"]) <= 0.3 and abs(levels["rise_end"] - 3.0) <= 0.3
            and abs(levels["fall_before"] - 3.0) <= 0.3 and abs(levels["fall_end"]) <= 0.3)


def test_sweep_against_own_deck(tmp_path, capsys, built):
    print("checking the bench's figure at ss against a deck of this test's own")

    # Run the bench alone at ss
    code = vddl_sweep.main(["--corner", "ss", "--out", str(tmp_path / "bench")])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    figures = re.findall(r"^efls_min_vddl_v = (\S+)$", output, re.M)
    assert len(figures) == 1, "the bench printed no single efls_min_vddl_v"
    figure = float(figures[0])

    # Read the ramp, load and step as the test's own
    first_slew, load = liberty_figures(cell_block(LIBERTY.read_text(), "mvh_lsefls_x1"))
    with (tech.ROOT / "benches" / "vddl_sweep.toml").open("rb") as handle:
        step = tomllib.load(handle)["cell"]["mvh_lsefls_x1"]["step_ns"]
    settings = vddl_sweep.read_settings()
    resolution = (1.08 - settings.lowest_vddl) / 2 ** settings.steps
    print(f"ramp {first_slew / 0.8:.5f} ns, load {load} pF, step {step} ns, resolution {resolution * 1e3:.2f} mV")
    assert resolution < 0.005

    # Judge both edges at the figure and 20 mV under it
    at = own_levels(tmp_path / "at", figure, first_slew / 0.8, step, load)
    under = own_levels(tmp_path / "under", figure - 0.020, first_slew / 0.8, step, load)
    for name, volts, levels in (("at", figure, at), ("20 mV under", figure - 0.020, under)):
        shown = ", ".join(f"{key} {value:.4f} V" for key, value in levels.items())
        print(f"  {name} the figure, VDDL {volts:.5f} V: {shown}")
    assert own_converts(at), f"the own deck does not convert at the bench's {figure} V"
    assert not own_converts(under), f"the own deck converts 20 mV under the bench's {figure} V"
