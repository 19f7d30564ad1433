"""Tests of the strike sanity run of the DICE flip-flop."""

import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hardlib import tech
from hardlib.char import CharError, settings as config, spice
from hardlib.source import read_source
from hardlib.study import dice_sanity as sanity

CASES = tech.ROOT / "tests" / "cases" / "study_dice_sanity"
VDD = 3.3
CAPACITANCE = 1e-12
STEP_LIMIT = 200000


def corner(name="tt"):
    return config.pick_corner(config.load_corners(), name)


@pytest.fixture(scope="module")
def cell():
    return sanity.read_cell(sanity.CELL)


# Pulse charge

def hand_step(charge, after):
    """Q/C times the share of the double exponential's charge delivered by the given time after its start."""
    rise, fall = sanity.RISE_TAU, sanity.FALL_TAU
    share = (fall * (1 - math.exp(-after / fall)) - rise * (1 - math.exp(-after / rise))) / (fall - rise)
    return charge / CAPACITANCE * share


@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    """One run of three strike sources, each into a lone 1 pF capacitor: 200 fC in, 200 fC out and 100 fC in."""
    start = 0.1e-9
    strikes = {"full_in": sanity.Strike("full_in", "in", 200e-15, start),
               "full_out": sanity.Strike("full_out", "out", 200e-15, start),
               "half_in": sanity.Strike("half_in", "in", 100e-15, start)}
    # The 1 TOhm resistors give the operating point a path to ground and take under 1e-6 of the charge
    lines = [f"vvdd vdd 0 {VDD}"]
    for index, (net, strike) in enumerate(strikes.items()):
        lines += [f"c{net} {net} 0 {CAPACITANCE:g}", f"r{net} {net} 0 1e12", *strike.lines(index, net)]
    run = spice.transient("pulse charge", tmp_path_factory.mktemp("pulse"), corner(), lines, start + 1e-9,
                          sanity.MAX_STEP, [f"v({net})" for net in strikes], STEP_LIMIT, models=[])
    spice.run_all([run], 1, "test")
    return start, sanity.read_results(run)


@pytest.mark.parametrize("net, volts", [("full_in", 0.2), ("full_out", -0.2), ("half_in", 0.1)])
def test_pulse_charge_against_the_hand_step(pulses, net, volts):
    start, waves = pulses
    found = waves[f"v({net})"][-1]
    print(f"checking the step of {net} on 1 pF, {found:.5f} V, against Q/C = {volts:g} V within 2%")
    assert found == pytest.approx(volts, rel=0.02)


def test_half_charge_gives_half_the_step(pulses):
    _, waves = pulses
    ratio = waves["v(half_in)"][-1] / waves["v(full_in)"][-1]
    print(f"checking 100 fC gives half the step of 200 fC: ratio {ratio:.4f}")
    assert ratio == pytest.approx(0.5, rel=0.02)


def test_pulse_follows_the_double_exponential(pulses):
    start, waves = pulses
    after = sanity.FALL_TAU
    found = float(np.interp(start + after, waves["time"], waves["v(full_in)"]))
    print(f"checking 50 ps into the pulse the step is {found:.5f} V, against {hand_step(200e-15, after):.5f} V "
          "from the formula, so ngspice takes TD2 equal to TD1")
    assert found == pytest.approx(hand_step(200e-15, after), rel=0.02)


# Sense rule

@pytest.mark.parametrize("volts, sense", [(VDD, "out"), (0.0, "in")])
def test_sense_follows_the_level(volts, sense):
    print(f"checking a net at {volts:g} V gets charge {sense}")
    assert sanity.sense_of("m_x1", volts, VDD) == sense


def test_sense_lines_in_both_orders():
    print("checking charge out runs from the net to ground and charge in from VDD into the net")
    out = sanity.Strike("m_x1", "out").lines(0, "xdut.m_x1")
    into = sanity.Strike("m_x1", "in").lines(1, "xdut.m_x1")
    assert out[0].startswith("istrike_0 xdut.m_x1 0 EXP(0 0.00444444444 1e-08 5e-12 1e-08 5e-11)")
    assert into[0].startswith("istrike_1 vdd xdut.m_x1 EXP(")
    assert out[1] == "vmark_0 mark_0 0 pwl(0 0 1e-08 0)"


@pytest.mark.parametrize("share, sense", [(0.0999, "in"), (0.1001, None), (0.8999, None), (0.9001, "out"),
                                          (0.5, None)])
def test_sense_at_the_band(share, sense):
    print(f"checking a net at {share:.2%} of VDD {'gets charge ' + sense if sense else 'has no sense'}")
    if sense:
        assert sanity.sense_of("m_x1", share * VDD, VDD) == sense
    else:
        with pytest.raises(sanity.SanityError, match="not within 10% of VDD of a rail"):
            sanity.sense_of("m_x1", share * VDD, VDD)


# Flip judgement

REFERENCE = {"Q": VDD, "m_x1": 0.0, "m_x2": VDD, "m_x3": 0.0, "m_x4": VDD}


def flipped(values):
    return {net: VDD - volts for net, volts in values.items()}


def test_kept_and_flipped():
    print("checking an unchanged state is kept and a fully inverted one flipped")
    assert sanity.judge(REFERENCE, dict(REFERENCE), VDD).outcome == "kept"
    judgement = sanity.judge(REFERENCE, flipped(REFERENCE), VDD)
    assert judgement.outcome == "flipped"
    assert [entry[0] for entry in judgement.moved()] == list(REFERENCE)


@pytest.mark.parametrize("net", list(REFERENCE))
def test_each_net_is_checked(net):
    print(f"checking {net} at mid level is not settled and {net} alone at the other rail is mixed")
    assert sanity.judge(REFERENCE, REFERENCE | {net: VDD / 2}, VDD).outcome == "not settled"
    judgement = sanity.judge(REFERENCE, REFERENCE | {net: VDD - REFERENCE[net]}, VDD)
    assert judgement.outcome == "mixed"
    assert [entry[0] for entry in judgement.moved()] == [net]


@pytest.mark.parametrize("net, volts, outcome", [("m_x1", 0.0999 * VDD, "kept"), ("m_x1", 0.1001 * VDD, "not settled"),
                                                 ("m_x2", 0.9001 * VDD, "kept"), ("m_x2", 0.8999 * VDD, "not settled"),
                                                 ("Q", 0.1001 * VDD, "not settled"), ("Q", 0.0999 * VDD, "mixed")])
def test_judgement_at_the_band(net, volts, outcome):
    print(f"checking {net} at {volts / VDD:.2%} of VDD gives {outcome}")
    assert sanity.judge(REFERENCE, REFERENCE | {net: volts}, VDD).outcome == outcome


@pytest.mark.parametrize("order", [("m_x1", "m_x3"), ("m_x3", "m_x1")])
def test_not_settled_outweighs_flipped(order):
    first, second = order
    print(f"checking {first} flipped with {second} at mid level is not settled, in this order of nets")
    found = dict(REFERENCE)
    found[first] = VDD
    found[second] = VDD / 2
    reference = {net: REFERENCE[net] for net in (second, first, "Q")}
    assert sanity.judge(reference, found, VDD).outcome == "not settled"


def test_unstruck_net_off_its_rail_fails():
    print("checking a reference net at mid level cannot be judged")
    with pytest.raises(sanity.SanityError, match="m_x2 is 1.65 V in the unstruck run"):
        sanity.judge(REFERENCE | {"m_x2": VDD / 2}, dict(REFERENCE), VDD)


def test_missing_struck_net_fails():
    print("checking a struck run without one of the nets fails")
    found = dict(REFERENCE)
    del found["m_x4"]
    with pytest.raises(sanity.SanityError, match="no value of m_x4"):
        sanity.judge(REFERENCE, found, VDD)


@pytest.mark.parametrize("must_flip, outcome, failed", [(False, "kept", False), (False, "flipped", True),
                                                        (False, "not settled", True), (False, "mixed", True),
                                                        (True, "flipped", False), (True, "kept", True),
                                                        (True, "not settled", True), (True, "mixed", True)])
def test_pass_rule(must_flip, outcome, failed):
    print(f"checking a {'pair' if must_flip else 'single'} strike that is {outcome} {'fails' if failed else 'passes'}")
    result = sanity.Outcome("tt", ("m_x1",), ("in",), sanity.Case(1, "high"), sanity.Judgement(outcome, ()), must_flip)
    assert result.failed == failed


# Function check levels

def check_waves(check, shift=0.0):
    """Q and Q_N at the levels each sample wants, Q shifted by a share of VDD at the last sample."""
    time = np.array(sorted({0.0, check.stop} | {sample.at for sample in check.samples}))
    waves = {"time": time}
    for pin in ("Q", "Q_N"):
        levels = {sample.at: sample.level for sample in check.samples if sample.pin == pin}
        waves[sanity.vector(pin)] = np.array([levels.get(at, 0) * VDD for at in time])
    last = max(sample.at for sample in check.samples)
    waves["v(q)"][time == last] += shift * VDD
    return waves


@pytest.mark.parametrize("shift, passed", [(0.0, True), (0.0999, True), (0.1001, False)])
def test_function_levels_at_the_band(shift, passed):
    check = sanity.write_check()
    levels = sanity.judge_check(check, check_waves(check, shift), VDD)
    print(f"checking Q {shift:+.2%} of VDD off its rail at {levels[-2].sample.at * 1e9:g} ns "
          f"{'passes' if passed else 'fails'}")
    assert [level.passed for level in levels[:-2]] == [True] * (len(levels) - 2)
    assert levels[-2].sample.pin == "Q" and levels[-2].passed == passed


def write_waves(delays=(0.7e-9, 0.5e-9), falls=True):
    """CLK with the write check's two rising edges and Q following each after its delay (or staying high)."""
    check = sanity.write_check()
    time = np.linspace(0, check.stop, 20001)
    first, second = sanity.edge(0), sanity.edge(1)
    clock = np.interp(time, [0, first, first + sanity.EDGE, first + 5e-9, first + 5e-9 + sanity.EDGE, second,
                             second + sanity.EDGE, check.stop], [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    middle = first + sanity.EDGE / 2
    q = np.where(time >= middle + delays[0], VDD, 0.0)
    if falls:
        q[time >= second + sanity.EDGE / 2 + delays[1]] = 0.0
    return check, {"time": time, "v(clk)": clock, "v(q)": q, "v(q_n)": VDD - q}


def test_clock_to_q():
    check, waves = write_waves()
    verdict = sanity.judge_function(corner(), check, waves)
    print(f"checking CLK to Q of Q steps 0.7 ns and 0.5 ns after CLK: {[delay * 1e9 for delay in verdict.delays]}")
    assert not verdict.failed
    assert verdict.delays == pytest.approx((0.7e-9, 0.5e-9), abs=2e-12)


def test_clock_to_q_missing_fails():
    check, waves = write_waves(falls=False)
    verdict = sanity.judge_function(corner(), check, waves)
    print(f"checking a Q that never falls fails the write check: {verdict.problems}")
    assert verdict.failed
    assert any("CLK to Q not found" in problem for problem in verdict.problems)
    assert any("Q is 3.300 V at 18 ns (after writing 0), expected 0" in problem for problem in verdict.problems)


def master_waves(cell, flips):
    """The master's nodes before D changes and at the strike; nets in flips change rail, a net 'mid' ends at VDD/2."""
    time = np.array([0.0, sanity.OPPOSITE["low"], sanity.STRIKE, sanity.STRIKE + 1e-9])
    waves = {"time": time}
    for index, net in enumerate(sanity.holding(cell.analysis, "high").nodes):
        start = VDD * (index % 2)
        end = VDD / 2 if flips.get(net) == "mid" else VDD - start if flips.get(net) else start
        waves[sanity.vector(net)] = np.array([start, start, end, end])
    return waves


def test_master_follows_d(cell):
    print("checking a master whose four nodes change before the strike passes")
    nodes = sanity.holding(cell.analysis, "high").nodes
    sanity.check_master(master_waves(cell, {net: True for net in nodes}), cell.analysis, VDD, "deck.sp")


@pytest.mark.parametrize("kind", [False, "mid"])
def test_master_that_does_not_follow_fails(cell, kind):
    nodes = sanity.holding(cell.analysis, "high").nodes
    flips = {net: True for net in nodes} | {nodes[2]: kind}
    print(f"checking a master with {nodes[2]} {'at mid level' if kind else 'unchanged'} at the strike fails")
    with pytest.raises(sanity.SanityError, match="the master has not settled"):
        sanity.check_master(master_waves(cell, flips), cell.analysis, VDD, "deck.sp")


def test_source_changes_out_of_order_fail():
    print("checking a source that changes again before its ramp has ended fails")
    with pytest.raises(sanity.SanityError, match="before its previous change has ended"):
        sanity.Wave(0, ((1e-9, 1), (1.05e-9, 0))).points(VDD)


def test_toggling_wave_points():
    print("checking a toggling wave ramps in 100 ps at each change")
    assert sanity.toggling(0, (1e-9, 2e-9)).points(VDD) == "0 0 1e-09 0 1.1e-09 3.3 2e-09 3.3 2.1e-09 0"


# Second attempt

def fake_execute(errors):
    """A stand-in for spice.execute that raises the given messages in turn, then returns the run."""
    calls = []

    def execute(run):
        calls.append((run.folder, next(line for line in run.body if line.startswith(".option"))))
        if len(calls) <= len(errors):
            raise CharError(errors[len(calls) - 1])
        return run
    return execute, calls


def option_run(folder):
    return spice.Run("tt case", Path(folder), ["* case", f".option {spice.OPTIONS}", ".end"])


def test_too_small_step_runs_again(tmp_path, monkeypatch):
    print("checking a deck that stops on a too-small time step runs once more with gear of order 1 in order1")
    execute, calls = fake_execute(["deck.sp: ngspice reports 'doAnalyses: TRAN:  Timestep too small; time = 1e-08'"])
    monkeypatch.setattr(spice, "execute", execute)
    run, again = sanity.execute(option_run(tmp_path))
    assert again and run.folder == tmp_path / "order1"
    assert calls == [(tmp_path, f".option {spice.OPTIONS}"), (tmp_path / "order1", f".option {spice.OPTIONS} maxord=1")]


def test_second_too_small_step_fails(tmp_path, monkeypatch):
    print("checking a deck that stops again with gear of order 1 fails")
    message = "deck.sp: ngspice reports 'Timestep too small'"
    execute, _ = fake_execute([message, message])
    monkeypatch.setattr(spice, "execute", execute)
    with pytest.raises(CharError, match="Timestep too small"):
        sanity.execute(option_run(tmp_path))


def test_other_errors_do_not_run_again(tmp_path, monkeypatch):
    print("checking a deck that fails otherwise is not run again")
    execute, calls = fake_execute(["deck.sp: ngspice reports 'singular matrix'"])
    monkeypatch.setattr(spice, "execute", execute)
    with pytest.raises(CharError, match="singular matrix"):
        sanity.execute(option_run(tmp_path))
    assert len(calls) == 1


# Result files

def wave_run(folder, case=None):
    if case:
        shutil.copy(CASES / case, Path(folder) / "waves.txt")
    return spice.Run("tt case", Path(folder), [], waves={"waves.txt": ["time", "v(q)", "v(q_n)"]}, stop=4e-9)


def test_missing_waves_fail(tmp_path):
    print("checking a run whose result file is missing fails and names its deck")
    with pytest.raises(sanity.SanityError, match=r"deck.sp: .*result file not found"):
        sanity.read_results(wave_run(tmp_path))


def test_garbled_waves_fail(tmp_path):
    print("checking a result file with a garbled number fails")
    with pytest.raises(sanity.SanityError, match=r"deck.sp: .*line 5 is garbled"):
        sanity.read_results(wave_run(tmp_path, "waves_garbled.txt"))


def test_short_waves_fail(tmp_path):
    print("checking a result file that ends before the run's stop fails")
    with pytest.raises(sanity.SanityError, match="short of"):
        sanity.read_results(wave_run(tmp_path, "waves_short.txt"))


# Nets from the schematic

def test_nets_come_from_the_schematic(cell):
    analysis = cell.analysis
    print(f"checking the struck nets of {cell.name}: {analysis.storage_nodes()} and "
          f"{sanity.driver_nets(analysis)}")
    assert analysis.storage_nodes() == tuple(f"{latch}_x{index}" for latch in "ms" for index in range(1, 5))
    assert set(sanity.driver_nets(analysis)) == {f"{kind}_{side}{suffix}" for kind in ("clk", "rst")
                                                 for side in "ab" for suffix in ("", "_n")}


def test_driver_a_is_the_clock_on_x1(cell):
    analysis = cell.analysis
    print("checking driver a is clk_a and clk_a_n; rst_a also reaches m_x1 and s_x1 but is no clock net")
    assert set(analysis.writers["rst_a"]) == {("m", "m_x1"), ("s", "s_x1")}
    assert sanity.driver_a(analysis) == ("clk_a", "clk_a_n")
    assert sanity.pair_strikes(analysis) == [("clk_a", "m_x3", "high"), ("clk_a_n", "m_x3", "high"),
                                             ("clk_a", "s_x3", "low"), ("clk_a_n", "s_x3", "low")]


def test_missing_latch_fails(cell):
    print("checking a cell without the slave latch has no holding latch with CLK low")
    analysis = cell.analysis
    alone = dataclasses.replace(analysis, latches=analysis.latches[:1])
    assert sanity.holding(alone, "high").name == "m"
    with pytest.raises(sanity.SanityError, match="no latch 's', which holds with CLK low"):
        sanity.holding(alone, "low")


def test_other_pins_fail():
    print("checking a cell with other pins than the flip-flop's fails")
    with pytest.raises(sanity.SanityError, match="has pins D GATE Q VDD VSS"):
        sanity.read_cell("dice_latch", CASES / "other_pins.spice")


def test_missing_schematic_fails(tmp_path):
    print("checking a missing schematic fails")
    with pytest.raises(sanity.SanityError, match="schematic not found"):
        sanity.read_cell(sanity.CELL, tmp_path / "none.spice")


# Schematic run at tt

def test_schematic_at_tt(cell, tmp_path):
    tt = corner("tt")
    case = sanity.Case(1, "high")
    check = sanity.write_check()
    print("running the write check and the unstruck case Q = 1, CLK high at tt")
    write = sanity.check_run(cell, tt, check, tmp_path / "write", STEP_LIMIT)
    reference = sanity.case_run(cell, tt, case, tmp_path / "reference", STEP_LIMIT)
    spice.run_all([write, reference], 2, "test")
    levels = sanity.judge_check(check, sanity.read_results(write), tt.vdd)
    print("checking reset, write 1 and write 0: " + ", ".join(
        f"{level.sample.pin} {level.volts:.2f} V at {level.sample.at * 1e9:g} ns" for level in levels))
    assert all(level.passed for level in levels)

    senses, held = sanity.read_reference(cell, case, reference, tt.vdd)
    print(f"striking m_x1 ({senses['m_x1']}) alone and clk_a_n ({senses['clk_a_n']}) with m_x3 ({senses['m_x3']})")
    assert (senses["m_x1"], senses["clk_a_n"], senses["m_x3"]) == ("in", "in", "in")
    single = sanity.case_run(cell, tt, case, tmp_path / "single", STEP_LIMIT, [sanity.Strike("m_x1", "in")])
    pair = sanity.case_run(cell, tt, case, tmp_path / "pair", STEP_LIMIT,
                           [sanity.Strike("clk_a_n", "in"), sanity.Strike("m_x3", "in")])
    spice.run_all([single, pair], 2, "test")
    alone, both = sanity.judge_strike(single, held, tt.vdd), sanity.judge_strike(pair, held, tt.vdd)
    print(f"checking m_x1 alone is kept ({alone.outcome}) and clk_a_n with m_x3 flips ({both.outcome})")
    assert alone.outcome == "kept"
    assert both.outcome == "flipped"


# Exit status

def fake_sanity(cell, failed):
    """A run with one passing function check, one single strike kept or flipped, and one pair that flips."""
    tt = corner()
    check = sanity.write_check()
    verdict = sanity.Verdict("tt", check, tuple(sanity.Level(sample, sample.level * VDD, True)
                                                for sample in check.samples), (), (0.7e-9, 0.5e-9))
    single = sanity.Outcome("tt", ("m_x1",), ("in",), sanity.Case(1, "high"),
                            sanity.Judgement("flipped" if failed else "kept", (("Q", VDD, 0.0 if failed else VDD,
                                                                                 "flipped" if failed else "kept"),)),
                            False)
    pair = sanity.Outcome("tt", ("clk_a_n", "m_x3"), ("in", "in"), sanity.Case(1, "high"),
                          sanity.Judgement("flipped", (("Q", VDD, 0.0, "flipped"),)), True)
    failures = [single.describe()] if failed else []
    facts = {"cell": cell, "corners": [tt], "out": Path("out"), "workers": 1, "runs": 3, "seconds": 1.0,
             "again": []}

    def run(out, cell_name, corners, workers):
        return [verdict], [single, pair], failures, facts
    return run


@pytest.mark.parametrize("failed, status", [(False, 0), (True, 1)])
def test_exit_status_and_report(cell, tmp_path, monkeypatch, failed, status):
    print(f"checking a run {'with' if failed else 'without'} a flipped single strike exits {status} and writes "
          "its report")
    monkeypatch.setattr(sanity, "sanity", fake_sanity(cell, failed))
    report = tmp_path / "dice_sanity.md"
    assert sanity.main(["--out", str(tmp_path / "out"), "--report", str(report)]) == status
    text = report.read_text()
    assert text.startswith(f"# Strike sanity run of {sanity.CELL}\n\nThis page is generated by {sanity.GENERATOR} with "
                           f"`python -m hardlib.study.dice_sanity --out {tmp_path / 'out'} --report {report}` on "
                           f"{read_source(tech.ROOT).text}, with 1 workers ")
    assert "| tt | m_x1 | 1 | high | in | " + ("flipped | Q 0.00 V |" if failed else "kept |  |") in text


def test_unreadable_run_exits_without_report(tmp_path, monkeypatch):
    print("checking a run that cannot be read exits 1 and writes no report")

    def broken(out, cell_name, corners, workers):
        raise sanity.SanityError("tt/strike/m_x1_q1_clk_high/deck.sp: waves.txt: result file not found")
    monkeypatch.setattr(sanity, "sanity", broken)
    report = tmp_path / "dice_sanity.md"
    assert sanity.main(["--out", str(tmp_path / "out"), "--report", str(report)]) == 1
    assert not report.exists()
