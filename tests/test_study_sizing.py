"""Tests of the EF-LS sizing study."""

import dataclasses
import shutil

import numpy as np
import pytest

from hardlib import tech
from hardlib.char import measure, settings as config, spice
from hardlib.layout.pcells import RuleError
from hardlib.source import Source
from hardlib.study import sizing_efls as study

CASES = tech.ROOT / "tests" / "cases" / "study_efls"
LEAD = study.Candidate(1.0, 8.0, 2.0, 0.5, 0.5)
LIMITS = {"rated": 3.6, "static": 1.0, "kick": 0.25}


def corner(name):
    return config.pick_corner(config.load_corners(), name)


def figures(delay=1.0, kick=0.1, ratio=1.0, low=0.05, high=0.1, volts=3.5, missed=(), held=True):
    """Figures of one corner; missed names (VDDL, edge) pairs that do not convert."""
    vddls = ("nominal", "lowered")
    return {"converts": {vddl: {edge: (vddl, edge) not in missed for edge in ("rise", "fall")} for vddl in vddls},
            "kick": kick, "pin_ratio": ratio, "static_na": {"low": {"VDD": low}, "high": {"VDD": high}},
            "static_held": {"low": held, "high": held}, "max_terminal_v": volts, "delay_mean_ns": delay}


def record(name, area=30.0, tt=None, ss=None):
    return {"name": name, "area_um2": area, "corners": {"tt": tt or figures(), "ss": ss or figures()}}


# Candidate grid and layout checks

def test_grid_holds_every_knob_once():
    print("checking the grid holds 72 distinct two-drop candidates, the exploration's sizing among them")
    names = [candidate.name for candidate in study.grid()]
    assert len(names) == len(set(names)) == 72
    assert LEAD in study.grid()
    assert all(candidate.drops == 2 for candidate in study.grid())


def test_earlier_design_is_not_a_candidate():
    print("checking the earlier design keeps its one-drop name and devices and is not in the grid")
    assert study.EARLIER.name == "buffered_drop1_mn2w2_mp2l1_mp1w0.5"
    assert study.EARLIER not in study.grid()
    names = [device.name for device in study.EARLIER.devices()]
    assert "MN1" in names and not {"MN1A", "MN1B", "MCB", "MCV"} & set(names)
    devices = {device.name: device for device in study.EARLIER.devices()}
    assert (devices["MP2"].width, devices["MP2"].length, devices["MP3"].length) == (0.5, 1.0, 0.45)


def test_two_drops_and_capacitors_are_wired():
    print("checking the diodes chain VDD to V1 to V and the capacitors hang on B and V with their bodies as drawn")
    devices = {device.name: device for device in LEAD.devices()}
    assert devices["MN1A"].terminals == ("VDD", "VDD", "V1", "VSS")
    assert devices["MN1B"].terminals == ("V1", "V1", "V", "VSS")
    assert devices["MCB"].terminals == ("VSS", "B", "VSS", "VSS")
    assert devices["MCV"].terminals == ("VDD", "V", "VDD", "VDD")
    assert devices["MP2"].terminals == ("B", "A", "V", "VDD") and devices["MP3"].length == 1.0
    assert LEAD.internal_nets() == ["B", "OUT", "OUT_N", "V", "V1"]


@pytest.mark.parametrize("area, width, length", [(2.0, 1.2, 1.665), (3.0, 1.2, 2.5), (4.0, 2.0, 2.0), (16.0, 2.0, 8.0)])
def test_capacitor_length_on_the_grid(area, width, length):
    print(f"checking {area:g} um2 at W = {width:g} um gives L = {length:g} um")
    assert study.capacitor_length(area, width) == length


def test_drop_count_is_checked():
    print("checking three diode drops are refused")
    with pytest.raises(study.StudyError, match="3 diode drops, expected 1 or 2"):
        dataclasses.replace(LEAD, drops=3).devices()


def test_fingers_follow_the_bands():
    print("checking 2.0 um NMOS and 4 um diodes split into 1.0 um fingers, and each capacitor is one finger")
    found, _ = study.stacks(dataclasses.replace(LEAD, diode_width=4.0))
    assert (found["MN2"].fingers, found["MN2"].width) == (2, 1.0)
    assert (found["MN1A"].fingers, found["MN1A"].width) == (4, 1.0)
    assert (found["MCV"].fingers, found["MCV"].width, found["MCV"].length) == (1, 2.0, 4.0)
    assert (found["MCB"].fingers, found["MCB"].width, found["MCB"].length) == (1, 1.2, 1.665)
    assert (found["MP5"].fingers, found["MP5"].width) == (1, 2.0)


@pytest.mark.parametrize("candidate, sites", [
    (study.EARLIER, 16),
    (study.Candidate(1.0, 4.0, 2.0, 0.5, 0.5), 24),
    (study.Candidate(4.0, 4.0, 3.0, 1.0, 1.0), 36),
    (study.Candidate(1.0, 16.0, 2.0, 0.5, 0.5), 34),
])
def test_width_from_the_wider_band(candidate, sites):
    print(f"checking {candidate.name} is estimated at {sites} sites from its wider band")
    found, row = study.stacks(candidate)
    assert study.estimate_width(candidate, found, row) == pytest.approx(sites * 0.48)


@pytest.mark.parametrize("knobs, message", [
    ({"mp2_length": 0.395}, "Gat.a4"),
    ({"mp2_width": 0.255}, "finger width 0.255 um is under 0.26 um"),
    ({"mn3_width": 0.502}, "off the 0.005 um drawing grid"),
])
def test_knob_past_a_rule_is_refused(knobs, message):
    candidate = dataclasses.replace(LEAD, **knobs)
    print(f"checking {candidate.name} is refused by the PCell with '{message}'")
    with pytest.raises(RuleError, match=message):
        study.stacks(candidate)


@pytest.mark.parametrize("knobs", [{"mp2_length": 0.40}, {"mp2_width": 0.26}])
def test_knob_at_a_rule_is_accepted(knobs):
    candidate = dataclasses.replace(LEAD, **knobs)
    print(f"checking {candidate.name}, exactly at its rule, is accepted")
    study.stacks(candidate)


# Specification and Liberty

def test_limits_are_read_from_the_lock():
    print("checking the locked limits give 3.6 V, 1 nA and a kick of 0.25")
    assert study.locked_limits() == LIMITS


@pytest.mark.parametrize("case, message", [("limits_no_static.toml", "no static_efls spec"),
                                           ("limits_garbled.toml", "'max' is missing or not a number")])
def test_bad_limits_fail(case, message):
    print(f"checking {case} is refused with '{message}'")
    with pytest.raises(study.StudyError, match=message):
        study.locked_limits(CASES / case)


def test_liberty_edge_is_read():
    print("checking the tt Liberty gives 5.87 fF on Y and 1.32 V at the top of A's range, and a case file the same")
    load, top = study.liberty_edge(corner("tt"))
    assert (load, top) == pytest.approx((5.86994e-15, 1.32))
    assert study.liberty_edge(corner("tt"), CASES / "liberty_good.lib") == pytest.approx((5.86994e-15, 1.32))


@pytest.mark.parametrize("case, message", [("absent.lib", "the Liberty is missing"),
                                           ("liberty_no_min.lib", "has no attribute min_capacitance")])
def test_bad_liberty_fails(case, message):
    print(f"checking {case} is refused with '{message}'")
    with pytest.raises(study.StudyError, match=message):
        study.liberty_edge(corner("tt"), CASES / case)


def test_lowered_vddl_of_an_unknown_corner_fails():
    print("checking a corner with no lowered VDDL is refused")
    with pytest.raises(study.StudyError, match="corner ff: no lowered VDDL"):
        study.lowered_vddl(dataclasses.replace(corner("tt"), name="ff"))


# Choice rule

@pytest.mark.parametrize("corner_name, change, clause", [
    ("tt", {"kick": 0.2501}, "kick"),
    ("ss", {"kick": 0.2501}, "kick"),
    ("ss", {"kick": None}, "kick"),
    ("tt", {"pin_ratio": 1.3501}, "pin_ratio"),
    ("ss", {"pin_ratio": 1.3501}, "pin_ratio"),
    ("ss", {"pin_ratio": None}, "pin_ratio"),
    ("tt", {"static_na": {"low": {"VDD": 0.05}, "high": {"VDD": 1.001}}}, "static"),
    ("ss", {"static_na": {"low": {"VDD": 1.001}, "high": {"VDD": 0.05}}}, "static"),
    ("ss", {"static_na": {"low": {"VDD": 1.2, "VDDL": -0.5}, "high": {"VDD": 0.05}}}, "static"),
    ("tt", {"static_held": {"low": True, "high": False}}, "static"),
    ("tt", {"max_terminal_v": 3.6001}, "stress"),
    ("ss", {"max_terminal_v": 3.6001}, "stress"),
    ("tt", {"converts": {"nominal": {"rise": False, "fall": True}, "lowered": {"rise": True, "fall": True}}},
     "conversion"),
    ("ss", {"converts": {"nominal": {"rise": True, "fall": True}, "lowered": {"rise": True, "fall": False}}},
     "conversion"),
])
def test_just_past_a_limit_fails(corner_name, change, clause):
    print(f"checking {change} at {corner_name} breaks the {clause} clause alone")
    changed = record("changed")
    changed["corners"][corner_name] |= change
    assert [found for found, _ in study.failures(changed, LIMITS)] == [clause]


def test_at_the_limits_passes():
    print("checking a kick of 0.25, a ratio of 1.35, 1 nA in both states and 3.6 V pass at both corners")
    edge = figures(kick=0.25, ratio=1.35, low=1.0, high=1.0, volts=3.6)
    assert study.failures(record("edge", tt=edge, ss=edge), LIMITS) == []


def test_returned_current_is_not_counted():
    print("checking 0.5 nA returned into VDDL neither adds to nor offsets 0.9 nA drawn from VDD")
    quiet = record("quiet")
    quiet["corners"]["tt"]["static_na"]["high"] = {"VDD": 0.9, "VDDL": -0.5}
    assert study.failures(quiet, LIMITS) == []


def test_failures_name_the_edge_and_value():
    print("checking the verdict names the missed edge, the state and the voltage")
    broken = record("broken", ss=figures(missed=(("lowered", "fall"),), high=1.5, volts=3.65))
    reasons = [reason for _, reason in study.failures(broken, LIMITS)]
    assert reasons == ["no conversion at ss at VDDL lowered V (fall)", "static current 1.5 nA with A high at ss",
                       "3.650 V across a terminal pair at ss"]


BOUND = 64.94


def test_fastest_within_the_area_wins_in_either_order():
    small = record("small", area=20.0, ss=figures(delay=1.4))
    large = record("large", area=30.0, ss=figures(delay=1.0))
    for order in ([small, large], [large, small]):
        print(f"checking {' then '.join(item['name'] for item in order)} within {BOUND} um2 gives the 1.0 ns design")
        assert study.pick_winner(order, BOUND, LIMITS)["name"] == "large"
        print(f"checking {' then '.join(item['name'] for item in order)} within 25 um2 gives the 20 um2 design")
        assert study.pick_winner(order, 25.0, LIMITS)["name"] == "small"


def test_area_bound_edge():
    print("checking a design of exactly the bound fits and one 0.01 um2 over it does not")
    edge = record("edge", area=BOUND, ss=figures(delay=1.0))
    slow = record("slow", area=20.0, ss=figures(delay=2.0))
    assert study.pick_winner([edge, slow], BOUND, LIMITS)["name"] == "edge"
    edge["area_um2"] = BOUND + 0.01
    assert study.pick_winner([edge, slow], BOUND, LIMITS)["name"] == "slow"


def test_delay_tie_goes_to_the_smaller_area():
    large = record("large", area=30.0, ss=figures(delay=1.0))
    small = record("small", area=25.0, ss=figures(delay=1.004))
    for order in ([large, small], [small, large]):
        print(f"checking {' then '.join(item['name'] for item in order)} breaks a 0.4% tie by area")
        assert study.pick_winner(order, BOUND, LIMITS)["name"] == "small"
    small["corners"]["ss"]["delay_mean_ns"] = 1.006
    for order in ([large, small], [small, large]):
        print(f"checking {' then '.join(item['name'] for item in order)} at 0.6% apart is no tie")
        assert study.pick_winner(order, BOUND, LIMITS)["name"] == "large"


def test_failing_candidate_does_not_win():
    print("checking a faster design loses when it breaks a clause")
    quick = record("quick", area=10.0, ss=figures(delay=0.5, volts=3.61))
    slow = record("slow", area=30.0, ss=figures(delay=2.0))
    for order in ([quick, slow], [slow, quick]):
        assert study.pick_winner(order, BOUND, LIMITS)["name"] == "slow"


def test_tt_delay_does_not_decide():
    print("checking the winner is chosen on the ss delay, not the tt delay")
    quick_tt = record("quick_tt", tt=figures(delay=0.1), ss=figures(delay=2.0))
    quick_ss = record("quick_ss", tt=figures(delay=3.0), ss=figures(delay=1.0))
    assert study.pick_winner([quick_tt, quick_ss], BOUND, LIMITS)["name"] == "quick_ss"


@pytest.mark.parametrize("bound, message", [
    (10.0, "none of the 1 passing candidates fits in 10.00 um2"),
    (0.0, "the area bound must be a positive number"),
    (float("nan"), "the area bound must be a positive number"),
    ("64.94", "the area bound must be a positive number"),
])
def test_bad_or_tight_bound_fails(bound, message):
    print(f"checking an area bound of {bound!r} is refused")
    with pytest.raises(study.StudyError, match=message):
        study.pick_winner([record("large", area=30.0)], bound, LIMITS)


@pytest.mark.parametrize("corner_name, change, message", [
    ("tt", {"kick": "0.1"}, "'kick' is missing or not a number"),
    ("ss", {"pin_ratio": "1.2"}, "'pin_ratio' is missing or not a number"),
    ("tt", {"max_terminal_v": float("nan")}, "'max_terminal_v' is missing or not a number"),
    ("ss", {"static_na": {"low": {"VDD": 0.1}}}, "'static_na' must give the supply currents"),
    ("tt", {"static_na": {"low": {"VDD": 0.1}, "high": {"VDD": None}}}, "'VDD' is missing or not a number"),
    ("tt", {"static_held": {"low": True, "high": "yes"}}, "'static_held' must give yes or no"),
    ("ss", {"converts": {"nominal": {"rise": True, "fall": True}}}, "'converts' must give yes or no"),
    ("tt", {"converts": {"nominal": {"rise": True}, "lowered": {"rise": True, "fall": True}}},
     "'converts' must give yes or no"),
    ("tt", {"converts": {"nominal": {"rise": True, "fall": "yes"}, "lowered": {"rise": True, "fall": True}}},
     "'converts' must give yes or no"),
])
def test_garbled_record_fails(corner_name, change, message):
    print(f"checking a record with {change} at {corner_name} is refused")
    garbled = record("garbled")
    garbled["corners"][corner_name] |= change
    with pytest.raises(study.StudyError, match=message):
        study.pick_winner([record("good"), garbled], BOUND, LIMITS)


@pytest.mark.parametrize("key", ["kick", "pin_ratio"])
def test_record_without_a_figure_fails(key):
    print(f"checking a record with no '{key}' at all is refused")
    garbled = record("garbled")
    del garbled["corners"]["tt"][key]
    with pytest.raises(study.StudyError, match=f"no '{key}'"):
        study.pick_winner([garbled], BOUND, LIMITS)


def test_record_without_a_corner_fails():
    print("checking a record with no ss figures is refused")
    garbled = record("garbled")
    del garbled["corners"]["ss"]
    with pytest.raises(study.StudyError, match="candidate garbled at ss: no figures"):
        study.pick_winner([garbled], BOUND, LIMITS)


def test_no_winner_fails():
    print("checking an empty list and a list with no passing candidate both fail")
    with pytest.raises(study.StudyError, match="no candidate records"):
        study.pick_winner([], BOUND, LIMITS)
    with pytest.raises(study.StudyError, match="none of the 1 candidates passes"):
        study.pick_winner([record("loud", tt=figures(high=900.0))], BOUND, LIMITS)


def test_passing_record_without_delay_fails():
    print("checking a passing candidate with no mean delay at ss is refused, not ranked")
    garbled = record("garbled", ss=figures(delay=None))
    with pytest.raises(study.StudyError, match="'delay_mean_ns' is missing"):
        study.pick_winner([garbled], BOUND, LIMITS)


def test_front_keeps_only_unbeaten_designs():
    print("checking the front holds the smallest and each faster design, not one beaten in both")
    found = [record("small", 20.0, ss=figures(delay=3.0)), record("beaten", 30.0, ss=figures(delay=3.5)),
             record("fast", 40.0, ss=figures(delay=1.0)), record("middle", 25.0, ss=figures(delay=2.0))]
    for order in (found, found[::-1]):
        assert [item["name"] for item in study.front(order)] == ["small", "middle", "fast"]


# Measurements

TIME = np.linspace(0, study.LEAD + study.WINDOW, 40001)
STOP = study.LEAD + study.WINDOW


def step(at, low, high, length=0.2e-9):
    """A straight edge from low to high starting at a time."""
    return low + (high - low) * np.clip((TIME - at) / length, 0, 1)


@pytest.mark.parametrize("share, converted", [(0.099, True), (0.101, False)])
def test_conversion_is_judged_at_ten_percent_at_the_end(share, converted):
    print(f"checking Y {share:.1%} of VDD short of its rail at the end of the window {'converts' if converted else 'does not'}")
    output = step(1e-9, 0.0, 3.3 * (1 - share))
    assert study.edge_converts(TIME, output, 3.3, True, STOP) is converted


@pytest.mark.parametrize("share, converted", [(0.099, True), (0.101, False)])
def test_conversion_is_judged_at_ten_percent_at_rest(share, converted):
    print(f"checking Y {share:.1%} of VDD off its rail at rest {'converts' if converted else 'does not'}")
    output = step(1e-9, 3.3 * (1 - share), 0.0)
    assert study.edge_converts(TIME, output, 3.3, False, STOP) is converted


def driven_waves(corner_name, delays=None, stuck=(), kick=0.0, never=False):
    """Waves of every driven instance: A's edge at LEAD, Y's 50% crossing a given delay later, a pin charge of
    20 fC rising and 40 fC falling; stuck instances stop Y at mid-rail; kick bumps A of the rising main edge."""
    instances = study.driven_instances(corner(corner_name))
    vdd = corner(corner_name).vdd
    delays = delays or {}
    waves = {"time": TIME}
    for index, instance in enumerate(instances):
        start, end = instance.levels()
        source = step(study.LEAD, start, end, 0.1e-9)
        if index == 0 and kick:
            source = source - kick * instance.vddl * np.exp(-((TIME - 2e-9) / 0.3e-9) ** 2)
        if index == 0 and never:
            source = np.minimum(source, 0.8 * instance.vddl)
        delay = delays.get(index, 1e-9)
        low, high = (0.0, vdd) if instance.rising else (vdd, 0.0)
        final = vdd / 2 if index in stuck else high
        waves[f"v(a_{index})"] = source
        waves[f"v(y_{index})"] = step(study.LEAD + 0.05e-9 + delay - 0.1e-9, low, final)
        charge = (20e-15 if instance.rising else -40e-15)
        waves[f"i(vsense_{index})"] = charge / 0.5e-9 * ((TIME > study.LEAD) & (TIME < study.LEAD + 0.5e-9))
    run = spice.Run("synthetic", tech.ROOT / "build" / "study" / "synthetic", [])
    run.results, run.probes = waves, tuple(instances)
    return run


def test_delays_are_read_from_each_edge():
    print("checking a 0.7 ns rise and a 3.5 ns fall give a mean of 2.1 ns, with charges of 20 and 40 fC at both loads")
    run = driven_waves("tt", {0: 0.7e-9, 1: 3.5e-9})
    found = study.measure_delays(run, corner("tt"))
    assert found["converts"] == {"1.2": {"rise": True, "fall": True}, "0.97": {"rise": True, "fall": True}}
    assert (found["delay_rise_ns"], found["delay_fall_ns"], found["delay_mean_ns"]) == pytest.approx((0.7, 3.5, 2.1), abs=1e-3)
    assert found["pin_ratio"] == pytest.approx(1.0)
    assert found["pin_charge_fc"]["5"] == pytest.approx({"rise": 20.0, "fall": 40.0}, rel=1e-2)


def test_edge_that_does_not_converge_gives_no_delay():
    print("checking a fall that stops at mid-rail gives no falling delay, no mean and a missed edge, not an error")
    run = driven_waves("ss", stuck=(1, 3))
    found = study.measure_delays(run, corner("ss"))
    assert found["converts"] == {"1.08": {"rise": True, "fall": False}, "0.9": {"rise": True, "fall": False}}
    assert found["delay_rise_ns"] == pytest.approx(1.0, abs=1e-3)
    assert found["delay_fall_ns"] is None and found["delay_mean_ns"] is None


def test_loaded_instance_that_does_not_converge_gives_no_ratio():
    print("checking a 40 fF instance whose fall stops at mid-rail gives no pin-charge ratio")
    found = study.measure_delays(driven_waves("tt", stuck=(7,)), corner("tt"))
    assert found["pin_ratio"] is None and found["pin_charge_fc"] is None
    assert all(all(edges.values()) for edges in found["converts"].values())


def test_kick_is_measured_with_the_bench_function():
    print("checking a bump of 30% of VDDL after the rising edge gives a kick of 0.30")
    found = study.measure_delays(driven_waves("tt", kick=0.30), corner("tt"))
    assert found["kick"] == pytest.approx(0.30, abs=2e-3) and found["kick_error"] is None


def test_input_that_never_arrives_gives_no_kick():
    print("checking A held at 80% of VDDL gives no kick and a reason, which breaks the clause")
    found = study.measure_delays(driven_waves("tt", never=True), corner("tt"))
    assert found["kick"] is None and "never rises" in found["kick_error"]


def stress_waves(candidate, corner_name, rise_peak=3.3, fall_dip=0.0):
    """Waves of the stress instances with every inner net at mid-rail, B peaking in the rise at 1.32 V and dipping
    in the fall at 1.32 V."""
    instances = study.stress_instances(corner(corner_name), 5.87e-15, 1.32)
    vdd = corner(corner_name).vdd
    waves = {"time": TIME}
    for index, instance in enumerate(instances):
        waves[f"v(a_{index})"] = np.zeros_like(TIME)
        waves[f"v(y_{index})"] = np.zeros_like(TIME)
        waves[f"v(vdd_{index})"] = np.full_like(TIME, vdd)
        for name in candidate.internal_nets():
            waves[f"v({study.net(name, index)})"] = np.full_like(TIME, vdd / 2)
        waves[f"v(xcell_{index}.v)"][0] = 2.03 if not instance.rising else vdd
    waves["v(xcell_2.b)"][100] = rise_peak
    waves["v(xcell_3.b)"][200] = fall_dip
    run = spice.Run("synthetic", tech.ROOT / "build" / "study" / "synthetic", [])
    run.results, run.probes = waves, tuple(instances)
    return run


@pytest.mark.parametrize("rise_peak, fall_dip, volts, where, case", [
    (3.45, -0.30, 3.60, "MP2 DB", "A falling from 1.32 V"),
    (3.70, -0.20, 3.70, "MP2 DG", "A rising to 1.32 V"),
])
def test_stress_takes_the_greatest_pair_and_edge(rise_peak, fall_dip, volts, where, case):
    print(f"checking B at {rise_peak} V rising and {fall_dip} V falling give {volts} V at {where}, {case}")
    found = study.measure_stress(stress_waves(LEAD, "tt", rise_peak, fall_dip), LEAD, corner("tt"))
    assert (found["max_terminal_v"], found["max_terminal_at"], found["max_terminal_case"]) == (pytest.approx(volts), where, case)
    assert found["stress_rise_v"] == pytest.approx(rise_peak)
    assert found["stress_fall_v"] == pytest.approx(3.3 - fall_dip)
    assert found["virtual_high_v"] == pytest.approx(2.03)


@pytest.mark.parametrize("undershoot, overshoot, where", [(-0.45, 3.6, "MP2 DS"), (-0.2, 3.9, "MN3 DS")])
def test_terminal_voltage_takes_the_greatest_pair(undershoot, overshoot, where):
    print(f"checking B at {undershoot} V and OUT at {overshoot} V give the greatest pair at {where}")
    waves = stress_waves(LEAD, "tt").results
    for name in ("v", "v1", "b"):
        waves[f"v(xcell_0.{name})"][:] = 3.3
    waves["v(xcell_0.out)"][:] = waves["v(xcell_0.out_n)"][:] = 0.0
    waves["v(xcell_0.b)"][100] = undershoot
    waves["v(xcell_0.out)"][200] = overshoot
    found, volts = study.terminal_voltage(waves, LEAD.devices(), [0])
    assert found == where
    assert volts == pytest.approx(max(3.3 - undershoot, overshoot))


@pytest.mark.parametrize("light, heavy, ratio", [
    ({"rise": 10.0, "fall": 20.0}, {"rise": 12.0, "fall": 50.0}, 2.5),
    ({"rise": 10.0, "fall": 20.0}, {"rise": 30.0, "fall": 22.0}, 3.0),
    ({"rise": 30.0, "fall": 20.0}, {"rise": 10.0, "fall": 22.0}, 3.0),
])
def test_pin_ratio_takes_the_worse_edge(light, heavy, ratio):
    print(f"checking charges {light} and {heavy} give a ratio of {ratio}")
    assert study.pin_ratio(light, heavy) == pytest.approx(ratio)


def test_pin_ratio_without_charge_fails():
    print("checking a pin that draws no charge on an edge fails")
    with pytest.raises(measure.MeasureError, match="no charge on its fall edge"):
        study.pin_ratio({"rise": 10.0, "fall": 0.0}, {"rise": 12.0, "fall": 5.0})


def static_run(folder, design, values, log=""):
    run = study.static_deck(design, corner("tt"), folder, None if design is not LEAD else study.stacks(LEAD)[0])
    folder.mkdir(parents=True, exist_ok=True)
    run.log.write_text(log)
    run.results = values
    return run


def test_static_current_is_read_from_the_operating_point(tmp_path):
    print("checking the operating point gives 0.02 nA with A high and Y on each rail")
    values = {"i(vvdd_0)": -1e-12, "v(y_0)": 1e-6, "i(vvdd_1)": -2e-11, "v(y_1)": 3.3}
    found = study.measure_static(static_run(tmp_path, LEAD, values), LEAD, corner("tt"))
    assert found["static_na"]["low"] == pytest.approx({"VDD": 0.001})
    assert found["static_na"]["high"] == pytest.approx({"VDD": 0.02})
    assert found["static_held"] == {"low": True, "high": True}


def test_static_state_off_its_rail_is_seen(tmp_path):
    print("checking Y at 2.9 V with A high (12% of VDD off its rail) is not held")
    values = {"i(vvdd_0)": -1e-12, "v(y_0)": 0.0, "i(vvdd_1)": -2e-11, "v(y_1)": 2.9}
    found = study.measure_static(static_run(tmp_path, LEAD, values), LEAD, corner("tt"))
    assert found["static_held"] == {"low": True, "high": False}


def test_kit_static_current_from_vddl_is_a_draw(tmp_path):
    print("checking the kit cell's vcore current, positive into the cell, counts as a draw from VDDL")
    kit = study.kit_cell()
    values = {"i(vvdd_0)": -1e-12, "v(y_0)": 0.0, "i(vcore_0)": 1.7e-10,
              "i(vvdd_1)": -1e-12, "v(y_1)": 3.3, "i(vcore_1)": 1.5e-10}
    found = study.measure_static(static_run(tmp_path, kit, values), kit, corner("tt"))
    assert found["static_na"]["high"] == pytest.approx({"VDD": 0.001, "VDDL": 0.15})


def test_operating_point_from_a_transient_fails(tmp_path):
    print("checking an operating point that ngspice found by its transient fallback fails, naming the deck")
    run = static_run(tmp_path, LEAD, {}, (CASES / "static_transient_op.log").read_text())
    with pytest.raises(study.StudyError, match=r"deck.sp: the operating point did not converge"):
        study.measure_static(run, LEAD, corner("tt"))


# Decks

def lead_runs(folder, corner_name="tt"):
    found, _ = study.stacks(LEAD)
    return study.design_runs(LEAD, corner(corner_name), folder, 200000, found, (5.87e-15, 1.32))


def test_delay_deck_starts_each_edge_from_rest(tmp_path):
    print("checking the delay deck drives eight instances through sg13g2_buf_1, the falling ones from A high")
    run = lead_runs(tmp_path)["delays"]
    body = "\n".join(run.body)
    assert "vin_0 in_0 0 pwl(0 0 1e-10 0 1.3e-10 1.2)" in body
    assert "vin_1 in_1 0 pwl(0 1.2 1e-10 1.2 1.3e-10 0)" in body
    assert "vvddl_3 vddl_3 0 0.97" in body and "cy_7 y_7 0 4e-14" in body
    assert "xbuf_5 x_5 in_5 vddl_5 0 sg13g2_buf_1" in body and "xcell_5 a_5 y_5 vdd_5 0 efls" in body
    assert "tran 2e-12 2.001e-07 0 2e-11" in body
    assert [instance.role for instance in run.probes] == ["main", "main", "low", "low", "pin", "pin", "pin", "pin"]


def test_stress_deck_drives_an_ideal_ramp_into_min_capacitance(tmp_path):
    print("checking the stress deck has no driver, 5.87 fF on Y and edges to 1.2 V and 1.32 V")
    run = lead_runs(tmp_path)["stress"]
    body = "\n".join(run.body)
    assert "va_2 a_2 0 pwl(0 0 1e-10 0 1.3e-10 1.32)" in body and "va_3 a_3 0 pwl(0 1.32 1e-10 1.32 1.3e-10 0)" in body
    assert "cy_0 y_0 0 5.87e-15" in body and study.DRIVER not in body
    assert "XMCB VSS B VSS VSS sg13_hv_nmos w=1.2u l=1.665u ng=1" in body
    assert {"v(xcell_3.v1)", "v(xcell_3.b)", "v(vdd_3)"} <= set(run.waves["waves.txt"])


def test_static_deck_is_an_operating_point(tmp_path):
    print("checking the static deck holds A at 0 and at VDDL in an operating point")
    run = lead_runs(tmp_path, "ss")["static"]
    body = "\n".join(run.body)
    assert "va_0 a_0 0 0" in body and "va_1 a_1 0 1.08" in body and "\nop\n" in body
    assert run.prints["values.txt"] == ["i(vvdd_0)", "v(y_0)", "i(vvdd_1)", "v(y_1)"]


def test_kit_decks_set_the_pair_for_each_state(tmp_path):
    print("checking the kit decks put vdd on VDDL through a sense source and set the pair for A low and A high")
    runs = study.design_runs(study.kit_cell(), corner("tt"), tmp_path, 200000, None, (5.87e-15, 1.32))
    delays, stress = "\n".join(runs["delays"].body), "\n".join(runs["stress"].body)
    assert "xcell_0 core_0 vdd_0 0 a_0 y_0 sg13g2_LevelUp" in delays and "vcore_0 vddl_0 core_0 0" in delays
    assert ".nodeset v(xcell_0.lvld)=0 v(xcell_0.lvld_n)=3.3" in delays
    assert ".nodeset v(xcell_1.lvld)=3.3 v(xcell_1.lvld_n)=0" in delays
    assert "vvddl_2 vddl_2 0 1.32" in stress and {"v(xcell_3.lvld_n)", "v(xcell_3.i_n)"} <= set(runs["stress"].waves["waves.txt"])
    assert "i(vcore_1)" in runs["static"].prints["values.txt"]


def test_kit_without_the_latch_nets_fails():
    print("checking a kit cell without the lvld net of its cross-coupled pair is refused before the run")
    kit = study.kit_cell()
    with pytest.raises(study.StudyError, match="has no net LVLD to set before the run"):
        study.check_kit_latch(dataclasses.replace(kit, thick=kit.thick[:1]))


# Result files

def test_garbled_result_file_fails(tmp_path):
    print("checking a result file with a garbled number fails, naming the deck")
    run = lead_runs(tmp_path)["delays"]
    run.folder.mkdir(parents=True)
    shutil.copy(CASES / "waves_garbled.txt", run.folder / "waves.txt")
    with pytest.raises(study.StudyError, match=r"deck.sp: .*line 4 is garbled"):
        study.read_results(run)


def test_missing_result_file_fails(tmp_path):
    print("checking a missing result file fails, naming the deck")
    run = lead_runs(tmp_path)["delays"]
    with pytest.raises(study.StudyError, match=r"deck.sp: .*waves.txt: result file not found"):
        study.read_results(run)


def test_missing_vector_fails(tmp_path):
    print("checking a run whose results lack a vector fails, naming the deck")
    runs = lead_runs(tmp_path)
    runs["delays"].results = driven_waves("tt").results
    runs["stress"].results = {"time": TIME}
    with pytest.raises(study.StudyError, match=r"stress/deck.sp: 'v\(vdd_0\)'"):
        study.measure_design(LEAD, corner("tt"), runs)


# Schematic comparison

def test_schematic_is_read():
    print("checking the cell's schematic reads, with MN2 as two fingers of 1.0 um")
    devices = study.read_schematic()
    assert len(devices) >= 10
    assert devices["MN2"] == (("B", "A", "VSS", "VSS"), 2.0, 0.45, 2)


def test_matching_schematic_has_no_differences():
    print("checking the two-drop case schematic matches the exploration's grid point")
    found, _ = study.stacks(LEAD)
    assert study.differences(LEAD, found, study.read_schematic(CASES / "schematic_two_drops.spice")) == []


def test_differing_schematic_is_named():
    print("checking a candidate with a larger MCV, and the earlier design, differ from the case schematic")
    schematic = study.read_schematic(CASES / "schematic_two_drops.spice")
    other = dataclasses.replace(LEAD, mcv_area=16.0)
    found, _ = study.stacks(other)
    assert study.differences(other, found, schematic) == ["MCV has W/L 2/8 against 2/4"]
    found, _ = study.stacks(study.EARLIER)
    phrases = study.differences(study.EARLIER, found, schematic)
    assert "MN1 is not in the schematic" in phrases and "the schematic's MCB is not in the candidate" in phrases
    assert "MP2 has W/L 0.5/1 against 0.5/0.45" in phrases


def test_garbled_schematic_fails():
    print("checking a device line without its length fails, naming the line")
    with pytest.raises(study.StudyError, match="line 4 is not a device line"):
        study.read_schematic(CASES / "schematic_garbled.spice")


def test_missing_schematic_fails(tmp_path):
    print("checking a missing schematic fails")
    with pytest.raises(study.StudyError, match="schematic not found"):
        study.read_schematic(tmp_path / "absent.spice")


# Kit comparison

def test_kit_cell_is_read():
    print("checking sg13g2_LevelUp reads into six sg13_hv devices and two sg13_lv devices, in the study's net names")
    kit = study.kit_cell()
    assert kit.ports == ("vdd", "iovdd", "vss", "i", "o")
    assert kit.thin == ("n_i_inv", "p_i_inv")
    assert len(kit.devices()) == 6
    assert study.Device("p_lvld", "pmos", "LVLD", "LVLD_N", "VDD", 0.3, 0.45) in kit.devices()
    assert kit.internal_nets() == ["I_N", "LVLD", "LVLD_N"]
    assert kit.lines[0].startswith(".subckt sg13g2_LevelUp") and kit.lines[-1].startswith(".ends")


def test_missing_kit_netlist_fails(tmp_path):
    print("checking a missing io netlist fails, naming the file")
    with pytest.raises(study.StudyError, match=r"absent.spi: the kit's io netlist is missing"):
        study.kit_cell(tmp_path / "absent.spi")


@pytest.mark.parametrize("case, message", [
    ("kit_no_cell.spi", "no .subckt sg13g2_LevelUp"),
    ("kit_no_ends.spi", "has no .ends"),
    ("kit_ports.spi", "has ports vdd vddio vss i o"),
    ("kit_garbled.spi", "line 4 is not a device line"),
    ("kit_unknown_word.spi", "line 4 is not a device line this study reads: Xn_lvld_n .* m=2"),
    ("kit_body.spi", "line 4 puts the body of p_lvld on VDDL, expected VDD"),
    ("kit_thin_only.spi", "holds no sg13_hv device"),
])
def test_garbled_kit_netlist_fails(case, message):
    print(f"checking {case} is refused with '{message}'")
    with pytest.raises(study.StudyError, match=message):
        study.kit_cell(CASES / case)


def test_kit_area_is_read_from_the_gds():
    print("checking sg13g2_LevelUp is 3.51 um wide and 18.5 um from its iovdd rail to its vdd rail")
    area = study.kit_area()
    assert (area["width_um"], area["height_um"]) == (3.51, 18.5)
    assert area["area_um2"] == pytest.approx(64.935)
    assert area["rails"] == [["iovdd", 0.0], ["vss", 8.5], ["vdd", 18.5]]
    assert (area["box_width_um"], area["box_height_um"]) == pytest.approx((4.75, 20.04))


def test_kit_area_takes_labels_anywhere_on_a_rail():
    print("checking two full-width rails labelled near their ends give 3.51 um by 18.5 um")
    area = study.kit_area(CASES / "kit_two_rails_gds.txt")
    assert (area["width_um"], area["height_um"], area["rails"]) == (3.51, 18.5, [["iovdd", 0.0], ["vdd", 18.5]])


@pytest.mark.parametrize("case, message", [
    ("absent.gds", "the kit's io layout is missing"),
    ("kit_garbled.spi", "not a readable layout"),
    ("kit_no_cell_gds.txt", "no cell sg13g2_LevelUp"),
    ("kit_short_rail_gds.txt", "has 1 Metal1 rail across its width, expected at least 2"),
    ("kit_unlabelled_gds.txt", "rail at y = 18.5 um carries 0 Metal1 labels"),
])
def test_bad_kit_layout_fails(case, message):
    print(f"checking {case} is refused with '{message}'")
    with pytest.raises(study.StudyError, match=message):
        study.kit_area(CASES / case)


def test_kit_lef_has_no_macro():
    print("checking the kit's io LEF files hold no sg13g2_LevelUp macro, and a LEF that does is seen")
    files, macro = study.kit_lef()
    assert len(files) >= 1 and macro is False
    assert study.kit_lef(CASES / "lef_with_macro") == ([str(CASES / "lef_with_macro" / "io.lef")], True)


def test_missing_kit_lef_fails(tmp_path):
    print("checking a folder without LEF files fails")
    with pytest.raises(study.StudyError, match="io LEF files are missing"):
        study.kit_lef(tmp_path)


# Report

def full_figures(record, corner_name, index):
    """Figures that every table of the report reads, varying with the knobs so the cure paragraph has pairs."""
    slow = 3.0 if corner_name == "ss" else 1.0
    fall = slow * 20.0 / ((record["mcv_area_um2"] or 2.0) * (1 + record["diode_width_um"] / 8))
    found = figures(delay=(0.7 + fall) / 2, volts=3.5 + 0.05 * (index % 3))
    found |= {"converts": {"1.2": {"rise": True, "fall": True}, "0.97": {"rise": True, "fall": index % 7 != 0}},
              "delay_rise_ns": 0.7 + 0.01 * record["mcb_area_um2"], "delay_fall_ns": fall,
              "static_na": {"low": {"VDD": 0.001}, "high": {"VDD": 0.02 if record["drops"] == 2 else 191.0}},
              "max_terminal_at": "MP2 DB", "max_terminal_case": "A falling from 1.32 V",
              "stress_rise_v": 3.5 - 0.02 * record["mcb_area_um2"], "stress_fall_v": 3.6 - 0.03 * record["mcb_area_um2"],
              "virtual_high_v": 2.0 + 0.01 * record["diode_width_um"], "kick_error": None}
    return found


def report_records():
    records = []
    for index, candidate in enumerate([*study.grid(), study.EARLIER]):
        found = {"name": candidate.name, **candidate.knobs(), "width_sites": 20 + index % 9,
                 "area_um2": (20 + index % 9) * 0.48 * 5.04, "corners": {}}
        for name in study.CORNERS:
            found["corners"][name] = full_figures(found, name, index)
        records.append(found)
    earlier = records.pop()
    kit = record("sg13g2_LevelUp", area=64.935)
    for name in study.CORNERS:
        kit["corners"][name] = full_figures({"mcv_area_um2": 8.0, "diode_width_um": 1.0, "mcb_area_um2": 2.0,
                                             "drops": 2}, name, 1)
        kit["corners"][name]["static_na"] = {"low": {"VDD": 0.001, "VDDL": 0.17}, "high": {"VDD": 0.002, "VDDL": 0.15}}
        kit["corners"][name]["virtual_high_v"] = None
    kit |= {"lef_files": ["/kit/io.lef"], "lef_macro": False, "width_um": 3.51, "height_um": 18.5,
            "rails": [["iovdd", 0.0], ["vss", 8.5], ["vdd", 18.5]], "box_width_um": 4.75, "box_height_um": 20.04,
            "thick_devices": ["n_lvld", "p_lvld_n"], "thin_devices": ["n_i_inv"]}
    return records, earlier, kit


def report_text(tmp_path, schematic=()):
    records, earlier, kit = report_records()
    winner = study.pick_winner(records, kit["area_um2"], LIMITS)
    facts = {"corners": [corner("tt"), corner("ss")], "seconds": 1234.0,
             "source": Source("abc1234", ("tech/corners.toml",), ("tech",)),
             "runs": 444, "workers": 8, "command": "python3 -m hardlib.study.sizing_efls --out /tmp/x",
             "site_width": 0.48, "height": 5.04, "edges": {"tt": (5.87e-15, 1.32), "ss": (5.62e-15, 1.32)},
             "schematic": list(schematic)}
    study.write_report(tmp_path / "report.md", records, winner, earlier, kit, facts, LIMITS)
    return (tmp_path / "report.md").read_text(), winner


def test_report_names_its_run_and_rule(tmp_path):
    print("checking the report names the command, commit, run time and workers, the rule and the clause counts")
    text, winner = report_text(tmp_path)
    assert ("`python3 -m hardlib.study.sizing_efls --out /tmp/x`; do not edit it. The run used commit abc1234 with "
            "changes in tech/corners.toml." in text)
    assert "It took 1234 s for 444 ngspice runs on 8 workers." in text
    assert ("at most that of the kit's sg13g2_LevelUp (64.94 um2), the winner has the least mean delay at ss" in text
            and "Mean delays within 0.5% of the least are a tie" in text)
    assert "| conversion of both edges at both VDDL values | 11 |" in text
    assert f"The winner is {winner['name']}" in text
    assert "| Current from VDDL, A high (nA) | no VDDL pin | no VDDL pin | no VDDL pin | no VDDL pin | 0.15 | 0.15 |" in text
    assert "The winner matches cells/mvh_lsefls_x1.spice" in text

    print("checking the design paragraph gives the winner's leakage in each state")
    assert ("the cell draws only leakage. The winner below draws 0.001 nA with A low and 0.02 nA with A high at tt "
            "and 0.001 nA with A low and 0.02 nA with A high at ss in the static deck." in text)


def test_report_marks_the_reference_rows(tmp_path):
    print("checking the area table holds every candidate and marks the earlier design and the kit's cell")
    text, _ = report_text(tmp_path)
    rows = [line for line in text.splitlines() if line.startswith("| drop2_") or "(the " in line]
    assert len([row for row in rows if row.startswith("| drop2_")]) >= 72
    assert any(row.startswith("| buffered_drop1_mn2w2_mp2l1_mp1w0.5 (the earlier design) |") and "| fails |" in row
               for row in rows)
    assert any(row.startswith("| sg13g2_LevelUp (the kit's cell) | 64.94 |") and "not judged" in row for row in rows)
    assert "static current 191 nA with A high at tt" in text


def test_report_states_what_each_cure_did(tmp_path):
    print("checking the cure paragraphs give MCB's effect on both edges and the effect of MCV and the diodes on the fall")
    text, _ = report_text(tmp_path)
    assert "The 36 pairs of candidates that differ only in MCB, 2 against 3 um2" in text
    assert "has a median of 3.460 V with 2 um2, and the larger MCB lowers it by a median of 20 mV" in text
    assert "the median is 3.540 V, and the larger MCB lowers it by a median of 30 mV" in text
    assert "raises the rising delay by a median of 10 ps and changes the falling delay by a median of +0%" in text
    assert "The median falling delay at ss is 12.00 ns with 4 um2, 6.00 ns with 8 um2 and 3.00 ns with 16 um2 of MCV" in text
    assert ("Widening both diodes from 1 to 4 um changes the falling delay at ss by a median of -25% over 24 pairs and "
            "raises V at rest with A high by a median of 30 mV") in text
    assert "MCB and MCV are sg13_hv_nmos and sg13_hv_pmos devices whose drain and source are one net" in text


def test_report_lists_schematic_differences(tmp_path):
    print("checking a differing schematic is listed device by device")
    text, _ = report_text(tmp_path, ["MCV has W/L 2/8 against 2/4"])
    assert "The winner differs from cells/mvh_lsefls_x1.spice as follows:\n\n- MCV has W/L 2/8 against 2/4" in text


def test_report_without_a_figure_fails(tmp_path):
    print("checking a kit record without its VDDL current fails the report")
    records, earlier, kit = report_records()
    del kit["corners"]["tt"]["static_na"]
    with pytest.raises(KeyError, match="static_na"):
        study.comparison([("Kit, tt", kit, "tt")])


# One real run

def test_exploration_sizing_at_tt(tmp_path, monkeypatch):
    print("checking one real run of the exploration's sizing at tt converts, stays quiet and under 3.6 V")
    monkeypatch.setenv("HOME", str(tmp_path))
    tt = corner("tt")
    runs = lead_runs(tmp_path / "run")
    spice.run_all(runs.values(), 3)
    found = study.measure_design(LEAD, tt, runs)
    print(f"  rise {found['delay_rise_ns']:.3f} ns, fall {found['delay_fall_ns']:.3f} ns, kick {found['kick']:.3f}, "
          f"{found['static_na']['high']['VDD']:.3g} nA with A high, {found['max_terminal_v']:.3f} V at "
          f"{found['max_terminal_at']}, V at rest {found['virtual_high_v']:.2f} V")
    assert all(all(edges.values()) for edges in found["converts"].values())
    assert 0 < found["delay_rise_ns"] < found["delay_fall_ns"] < 10
    assert found["kick"] < 0.25 and found["pin_ratio"] < 1.05
    assert found["static_na"]["high"]["VDD"] < 1 and found["static_held"] == {"low": True, "high": True}
    assert 3.3 < found["max_terminal_v"] < 3.6
    assert 1.7 < found["virtual_high_v"] < 2.3
    assert study.read_results(runs["delays"])["time"][-1] == pytest.approx(study.LEAD + study.WINDOW)


def test_kit_cell_at_tt(tmp_path, monkeypatch):
    print("checking one real run of sg13g2_LevelUp at tt converts and draws current from both supplies")
    monkeypatch.setenv("HOME", str(tmp_path))
    tt = corner("tt")
    kit = study.kit_cell()
    runs = study.design_runs(kit, tt, tmp_path / "run", 200000, None, study.liberty_edge(tt))
    spice.run_all(runs.values(), 3)
    found = study.measure_design(kit, tt, runs)
    high = found["static_na"]["high"]
    print(f"  rise {found['delay_rise_ns']:.3f} ns, fall {found['delay_fall_ns']:.3f} ns, {high['VDD']:.3g} nA from "
          f"VDD and {high['VDDL']:.3g} nA from VDDL with A high, {found['max_terminal_v']:.3f} V at "
          f"{found['max_terminal_at']}")
    assert found["converts"]["1.2"] == {"rise": True, "fall": True}
    assert 0 < found["delay_rise_ns"] < 2 and 0 < found["delay_fall_ns"] < 2
    assert 0 < high["VDDL"] < 10 and 0 < found["static_na"]["low"]["VDDL"] < 10 and high["VDD"] < 1
    assert found["kick"] < 0.25 and found["virtual_high_v"] is None
    assert found["max_terminal_at"].split()[0] in [device.name for device in kit.devices()]


# Ramp decks for the Liberty cross-check

def ramp_run(folder, slew=0.3e-9, load=20e-15):
    found, _ = study.stacks(LEAD)
    return study.ramp_deck(LEAD, corner("tt"), folder, config.load_settings(), found, slew, load)


def test_ramp_deck_starts_each_edge_from_rest(tmp_path):
    print("checking a 0.3 ns slew gives 0.375 ns ramps, rising from A low and falling from A high, with no driver")
    body = ramp_run(tmp_path).body
    assert "va_0 a_0 0 pwl(0 0 1e-10 0 4.75e-10 1.2)" in body
    assert "va_1 a_1 0 pwl(0 1.2 1e-10 1.2 4.75e-10 0)" in body
    assert "cy_1 y_1 0 2e-14" in body and "xcell_1 a_1 y_1 vdd 0 efls" in body
    assert not any(study.DRIVER in line for line in body)


@pytest.mark.parametrize("slew, load, message", [
    (0.0, 20e-15, "a slew of 0 s gives no ramp"),
    (160e-9, 20e-15, "a slew of 1.6e-07 s gives no ramp"),
    (0.3e-9, -1e-15, "a load of -1e-15 F is negative"),
])
def test_ramp_deck_refuses_a_bad_edge(tmp_path, slew, load, message):
    print(f"checking a slew of {slew:g} s and a load of {load:g} F are refused")
    with pytest.raises(study.StudyError, match=message):
        ramp_run(tmp_path, slew, load)


def test_ramp_deck_accepts_an_edge_inside_the_window(tmp_path):
    print("checking a 159 ns slew, whose ramp ends inside the 200 ns window, and an open output are accepted")
    body = ramp_run(tmp_path, 159e-9, 0.0).body
    assert "cy_0 y_0 0 0" in body


def test_ramp_delays_are_read(tmp_path):
    print("checking a stored ramp run gives a rising delay of 0.35 ns and a falling delay of 1.05 ns")
    run = ramp_run(tmp_path)
    shutil.copy(CASES / "ramp_waves.txt", tmp_path / "waves.txt")
    rise, fall = study.ramp_delays(run, corner("tt"))
    assert rise == pytest.approx(0.35e-9, abs=1e-15)
    assert fall == pytest.approx(1.05e-9, abs=1e-15)


def test_ramp_delays_of_an_unconverted_output_fail(tmp_path):
    print("checking a ramp run whose Y stops at 1.8 V on its falling edge fails, naming the deck")
    run = ramp_run(tmp_path)
    shutil.copy(CASES / "ramp_waves_stuck.txt", tmp_path / "waves.txt")
    with pytest.raises(study.StudyError, match=r"deck.sp: Y of instance 1 does not go"):
        study.ramp_delays(run, corner("tt"))


def test_ramp_delays_of_a_garbled_result_file_fail(tmp_path):
    print("checking a ramp run's result file with a garbled number fails, naming the deck")
    run = ramp_run(tmp_path)
    shutil.copy(CASES / "ramp_waves_garbled.txt", tmp_path / "waves.txt")
    with pytest.raises(study.StudyError, match=r"deck.sp: .*line 4 is garbled"):
        study.ramp_delays(run, corner("tt"))


def test_ramp_delays_without_a_result_file_fail(tmp_path):
    print("checking a ramp run with no result file fails, naming the deck")
    with pytest.raises(study.StudyError, match=r"deck.sp: .*waves.txt: result file not found"):
        study.ramp_delays(ramp_run(tmp_path), corner("tt"))
