"""Tests of the comparison of mvh_lsefls_x1 with the kit's sg13g2_LevelUp."""

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from hardlib import tech
from hardlib.char import measure, settings as config, spice
from hardlib.qa import QaError, vddl_sweep
from hardlib.study import levelup

CASES = tech.ROOT / "tests" / "cases" / "study_levelup"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
NS, FJ = 1e-9, 1e-15
VDD = 3.3
EFLS = levelup.Device(levelup.CELL, ())
KIT_LIKE = levelup.Device(levelup.KIT_CELL, (), kit=object())

# Energy cross-check band
# A 10% band catches a factor of 2 (+100% or -50%), a lost or doubled C VDD2 of the load (about 25% of the
# total at tt) and a lost edge (each edge's internal energy is 35 to 41% of the total at tt). The cycle's falling
# edge starts 30 ns after the rise, with the virtual supply above its DC level, so the cycle may take a few
# percent less than the Liberty's edges, which each start from the DC state.
ENERGY_BAND = 0.10
DELAY_BAND = 0.05


def corner(name="tt"):
    return config.pick_corner(config.load_corners(), name)


def small_plan(settle=1.0 * NS):
    """A tt plan with a 0.25 ns ramp and a short settling time, for synthetic waveforms."""
    point = levelup.LibertyPoint(CASES / "liberty_good.lib", 2, 0.2, 0.0225, 0.9, 2.1, 0.35, 0.41)
    return levelup.Plan(corner(), point, 0.25 * NS, settle, 1000)


def wave_run(folder, case=None, stop=1.35 * NS):
    names = ["time", "v(a_0)", "v(y_0)", "v(a_1)", "v(y_1)"]
    if case:
        shutil.copy(CASES / case, Path(folder) / "waves.txt")
    return spice.Run("tt case delays", Path(folder), [], waves={"waves.txt": names}, stop=stop)


def value_run(folder, values=None, log="op_clean.log"):
    names = ["i(vvdd_0)", "v(y_0)", "i(vvdd_1)", "v(y_1)"]
    if values:
        shutil.copy(CASES / values, Path(folder) / "values.txt")
    if log:
        shutil.copy(CASES / log, Path(folder) / "run.log")
    return spice.Run("tt case static", Path(folder), [], prints={"values.txt": names})


# Result files

def test_missing_waves_fail(tmp_path):
    print("checking a transient whose result file is missing fails and names its deck")
    with pytest.raises(levelup.ComparisonError, match=r"deck.sp: .*result file not found"):
        levelup.read_results(wave_run(tmp_path))


def test_garbled_waves_fail(tmp_path):
    print("checking a result file with a garbled number fails")
    with pytest.raises(levelup.ComparisonError, match="line 6 is garbled"):
        levelup.read_results(wave_run(tmp_path, "waves_garbled.txt"))


def test_short_waves_fail(tmp_path):
    print("checking a result file that ends before the run's stop fails")
    with pytest.raises(levelup.ComparisonError, match="short of"):
        levelup.read_results(wave_run(tmp_path, "delays_settled.txt", stop=2 * NS))


def test_missing_values_fail(tmp_path):
    print("checking an operating point with no values file fails")
    with pytest.raises(levelup.ComparisonError, match="result file not found"):
        levelup.read_results(value_run(tmp_path))


def test_garbled_values_fail(tmp_path):
    print("checking a values file with a garbled number fails")
    with pytest.raises(levelup.ComparisonError, match="line 3 is not one of the expected values"):
        levelup.read_results(value_run(tmp_path, "values_garbled.txt"))


def test_missing_log_fails(tmp_path):
    print("checking an operating point with no log fails, as the run did not take place")
    with pytest.raises(levelup.ComparisonError, match="the run did not take place"):
        levelup.read_results(value_run(tmp_path, "values_good.txt", log=None))


def test_transient_fallback_fails(tmp_path):
    print("checking an operating point that ngspice found only by its transient fallback fails")
    with pytest.raises(levelup.ComparisonError, match="fell back on a transient"):
        levelup.read_results(value_run(tmp_path, "values_good.txt", "op_transient.log"))


# Delays and settling

def test_delays_of_a_settled_case(tmp_path):
    print("checking the delays of synthetic edges: A crosses 0.6 V at 0.225 ns, Y 1.65 V at 0.6 ns and 0.9 ns")
    found = levelup.measure_delays(levelup.read_results(wave_run(tmp_path, "delays_settled.txt")), small_plan(), "case")
    assert found["delay_rise_ns"] == pytest.approx(0.375)
    assert found["delay_fall_ns"] == pytest.approx(0.675)
    assert found["delay_mean_ns"] == pytest.approx(0.525)


def test_device_that_does_not_settle_fails(tmp_path):
    print("checking a falling Y that stops at 1.0 V fails with a clear message")
    waves = levelup.read_results(wave_run(tmp_path, "delays_unsettled.txt"))
    with pytest.raises(measure.MeasureError, match=r"falling edge, has not settled after the edge: Y is 1 V at 1\.35 ns, "
                                                   r"not within 2% of VDD"):
        levelup.measure_delays(waves, small_plan(), "case")


@pytest.mark.parametrize("share, settles", [(0.0199, True), (0.0201, False)])
def test_settling_at_the_limit(share, settles):
    print(f"checking Y {share:.2%} of VDD from its rail {'settles' if settles else 'fails'}")
    time, wave = np.array([0.0, 1.0]), np.full(2, VDD * (1 - share))
    if settles:
        levelup.settled(time, wave, VDD, VDD, 1.0, "case")
    else:
        with pytest.raises(measure.MeasureError, match="not within 2% of VDD"):
            levelup.settled(time, wave, VDD, VDD, 1.0, "case")


@pytest.mark.parametrize("share, settles", [(levelup.SETTLED, True), (0.0201, False)])
def test_settling_exactly_at_the_bound(share, settles):
    print(f"checking Y {share:.2%} of VDD above a 0 V rail {'settles' if settles else 'fails'}")
    time, wave = np.array([0.0, 1.0]), np.full(2, share * VDD)
    if settles:
        levelup.settled(time, wave, 0.0, VDD, 1.0, "case")
    else:
        with pytest.raises(measure.MeasureError, match="not within 2% of VDD"):
            levelup.settled(time, wave, 0.0, VDD, 1.0, "case")


# Static currents

def test_static_currents_and_signs(tmp_path):
    values = levelup.read_results(value_run(tmp_path, "values_good.txt"))
    found = levelup.measure_static(values, corner(), EFLS)
    print(f"checking the static draws {found} are the negated source currents")
    assert found["low"] == {"VDD": pytest.approx(6.158597395e-13)}
    assert found["high"] == {"VDD": pytest.approx(2.559425631e-11)}


def test_static_output_off_its_rail_fails(tmp_path):
    print("checking an operating point with Y 0.2 V under VDD and A high fails")
    values = levelup.read_results(value_run(tmp_path, "values_y_off.txt"))
    with pytest.raises(measure.MeasureError, match="with A high: Y rests at 3.1 V"):
        levelup.measure_static(values, corner(), EFLS)


# Energy

def pulse(time, start, width, peak):
    """A triangle of the given base and peak; its charge is width * peak / 2."""
    return np.clip(peak * (1 - np.abs(time - start - width / 2) / (width / 2)), 0, None)


def test_energy_of_a_known_pulse():
    print("checking a 20 fC pulse at 3.3 V on a 2 uA standing current gives 66 fJ once the standing current is taken off")
    time = np.linspace(0, 3e-9, 3001)
    drawn = 2e-6 + pulse(time, 0.5e-9, 0.2e-9, 200e-6)
    assert levelup.cycle_energy(time, drawn, VDD, 0.1e-9, 2.6e-9, 2e-6) == pytest.approx(66 * FJ, rel=1e-9)
    assert levelup.cycle_energy(time, drawn, VDD, 0.1e-9, 2.6e-9, 0.0) == pytest.approx((66 + 16.5) * FJ, rel=1e-9)


def energy_waves(plan, settles=True):
    """A cycle of plan: Y high after the rise and low after the fall (or stuck at 2 V), a 20 fC pulse from VDD on each
    edge and a 5 fC pulse from VDDL on the rise, over standing currents of 1 uA from VDD and 0.2 uA from VDDL."""
    half, stop = plan.half, levelup.LEAD + 2 * plan.half
    time = np.linspace(0, stop, 2601)
    high = (time > levelup.LEAD + 0.2e-9) & (time < levelup.LEAD + half + 0.1e-9)
    output = np.where(high, VDD, 0.0 if settles else 2.0)
    output[time < levelup.LEAD + 0.2e-9] = 0.0
    vdd = 1e-6 + pulse(time, levelup.LEAD, 0.2e-9, 200e-6) + pulse(time, levelup.LEAD + half, 0.2e-9, 200e-6)
    vddl = 0.2e-6 + pulse(time, levelup.LEAD, 0.1e-9, 100e-6)
    source = pulse(time, levelup.LEAD, 0.1e-9, 20e-6)
    return {"time": time, "v(y_0)": output, "i(vvdd_0)": -vdd, "i(vcore_0)": vddl, "v(a_0)": np.full_like(time, 1.2),
            "i(va_0)": -source}


def test_energy_per_cycle_by_supply():
    print("checking 2 x 20 fC at 3.3 V from VDD and 5 fC at 1.2 V from VDDL give 132 fJ and 6 fJ over the mean of "
          "the two static states, and the source of A gives 1.2 fJ")
    plan = small_plan()
    currents = {"low": {"VDD": 0.5e-6, "VDDL": 0.1e-6}, "high": {"VDD": 1.5e-6, "VDDL": 0.3e-6}}
    energy, source = levelup.measure_energy(energy_waves(plan), plan, KIT_LIKE, currents)
    assert energy["VDD"] == pytest.approx(132 * FJ, rel=1e-6)
    assert energy["VDDL"] == pytest.approx(6 * FJ, rel=1e-6)
    assert source == pytest.approx(1.2 * FJ, rel=1e-6)


def test_energy_without_a_vddl_pin():
    print("checking a device with no VDDL pin gets no VDDL energy")
    plan = small_plan()
    energy, _ = levelup.measure_energy(energy_waves(plan), plan, EFLS, {"low": {"VDD": 0.5e-6}, "high": {"VDD": 1.5e-6}})
    assert set(energy) == {"VDD"}


def test_energy_cycle_that_does_not_settle_fails():
    print("checking a cycle whose Y stops at 2 V after A falls fails")
    plan = small_plan()
    with pytest.raises(measure.MeasureError, match="has not settled after A falls: Y is 2 V"):
        levelup.measure_energy(energy_waves(plan, settles=False), plan, EFLS,
                               {"low": {"VDD": 0.5e-6}, "high": {"VDD": 1.5e-6}})


# Bisection

SWEEP = vddl_sweep.Settings(0.5, 8, {}, Path("vddl_sweep.toml"))
WIDTH = (1.2 - 0.5) / 2 ** 8


@pytest.mark.parametrize("boundary", [0.8, 0.5 + 1e-6, 1.2 - 1e-6, 0.5])
def test_bisection_finds_the_boundary(boundary):
    print(f"checking the bisection brackets a boundary at {boundary:.6f} V within {WIDTH * 1e3:.2f} mV")
    found = levelup.lowest_vddl(lambda vddl: vddl >= boundary, SWEEP, 1.2)
    low, high = found.bracket
    if boundary == 0.5:
        assert found.at_lowest and found.least == 0.5
        return
    assert not found.at_lowest
    assert low < boundary <= high == found.least
    assert high - low == pytest.approx(WIDTH)


def test_boundary_just_under_the_floor():
    print("checking a boundary just under 0.5 V gives the sweep's floor")
    found = levelup.lowest_vddl(lambda vddl: vddl >= 0.5 - 1e-6, SWEEP, 1.2)
    assert found.at_lowest and found.least == 0.5


def test_boundary_just_over_the_corner_fails():
    print("checking a boundary just over the corner's VDDL fails")
    with pytest.raises(QaError, match="does not convert at the corner's VDDL"):
        levelup.lowest_vddl(lambda vddl: vddl >= 1.2 + 1e-6, SWEEP, 1.2)


# Inputs

def test_liberty_point():
    point = levelup.liberty_point(CASES / "liberty_good.lib")
    print(f"checking entry 2 of the case Liberty: {point}")
    assert (point.slew_ns, point.load_pf) == (0.244999, 0.0225178)
    assert (point.cell_rise_ns, point.cell_fall_ns) == (0.877684, 2.14692)
    assert (point.rise_power_pj, point.fall_power_pj) == (0.346754, 0.409734)


def test_liberty_with_other_indexes_fails():
    print("checking a Liberty whose cell_fall has a load index of its own fails")
    with pytest.raises(levelup.ComparisonError, match="cell_fall has other indexes than cell_rise"):
        levelup.liberty_point(CASES / "liberty_mismatch.lib")


def test_missing_liberty_fails(tmp_path):
    print("checking a missing Liberty fails")
    with pytest.raises(levelup.ComparisonError, match="the Liberty is missing"):
        levelup.liberty_point(tmp_path / "mvh_tt.lib")


def test_netlist_with_other_ports_fails():
    print("checking an extracted netlist whose cell has a VDDL port fails")
    with pytest.raises(levelup.ComparisonError, match="has ports A Y VDD VDDL VSS"):
        levelup.extracted_device(CASES / "ports.spice")


def test_lef_without_size_fails():
    print("checking a LEF macro with no SIZE fails")
    with pytest.raises(levelup.ComparisonError, match="has no SIZE"):
        levelup.lef_area(CASES / "no_size.lef")


def test_kit_cell_sits_with_vdd_on_vddl():
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    device = levelup.kit_device()
    body = "\n".join(levelup.delay_deck(device, small_plan(), Path("unused")).body)
    print("checking the kit cell's vdd sits on VDDL through its sense source, iovdd on VDD, with its latch set")
    assert "vvddl_0 vddl_0 0 1.2" in body and "vcore_0 vddl_0 core_0 0" in body
    assert "xcell_0 core_0 vdd_0 0 a_0 y_0 sg13g2_LevelUp" in body
    assert ".nodeset v(xcell_1.lvld)=3.3 v(xcell_1.lvld_n)=0" in body


# Report rows

def test_rows_name_the_missing_vddl_pin_and_the_floor():
    print("checking the table shows 'no VDDL pin' for the EF-LS and the floor of a cell that converts at 0.5 V")
    record = {"delay_rise_ns": 1.0, "delay_fall_ns": 2.0, "delay_mean_ns": 1.5, "energy_total_fj": 10.0,
              "lowest_vddl_v": 0.9, "at_floor": False}
    efls = {"energy_fj": {"VDD": 10.0}, "static_na": {"low": {"VDD": 0.1}, "high": {"VDD": 0.2}}}
    kit = {"energy_fj": {"VDD": 8.0, "VDDL": 2.0}, "lowest_vddl_v": 0.5, "at_floor": True,
           "static_na": {"low": {"VDD": 0.1, "VDDL": 1.0}, "high": {"VDD": 0.2, "VDDL": 2.0}}}
    figures = {levelup.CELL: record | efls, levelup.KIT_CELL: record | kit}
    rows = {row[0]: row[1:] for row in levelup.corner_rows(corner(), figures, small_plan(),
                                                            {levelup.CELL: 60.48, levelup.KIT_CELL: 64.94}, SWEEP)}
    assert rows["Energy per cycle from VDDL (fJ)"] == ["no VDDL pin", "2.0"]
    assert rows["Static current from VDDL, A high (nA)"] == ["no VDDL pin", "2"]
    assert rows["Lowest working VDDL (V)"] == ["0.900", "0.5 or lower"]
    assert rows["Input slew and load on Y"] == ["0.200 ns, 22.50 fF", "the same"]


# Cross-check against the Liberty

@pytest.fixture(scope="module")
def efls_at_tt(tmp_path_factory):
    """Delays, energy and static currents of mvh_lsefls_x1 at tt from the comparison's own decks."""
    assert levelup.NETLIST.is_file(), f"{levelup.NETLIST} is missing: run make first"
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    plan = levelup.corner_plan(corner("tt"), config.load_settings())
    device, folder = levelup.extracted_device(), tmp_path_factory.mktemp("levelup")
    runs = {"delays": levelup.delay_deck(device, plan, folder / "delays"),
            "energy": levelup.energy_deck(device, plan, folder / "energy"),
            "static": levelup.static_deck(device, plan.corner, folder / "static")}
    spice.run_all(list(runs.values()), 3, "test")
    return plan, levelup.measure_device(device, plan, runs)


def test_energy_against_the_liberty(efls_at_tt):
    plan, record = efls_at_tt
    point = plan.point
    load_energy = plan.load * plan.corner.vdd ** 2 / FJ
    liberty = (point.rise_power_pj + point.fall_power_pj) * 1e3 + load_energy
    print(f"checking the energy per cycle of mvh_lsefls_x1 at tt, {record['energy_total_fj']:.1f} fJ, against the "
          f"Liberty's rise_power {point.rise_power_pj * 1e3:.1f} fJ + fall_power {point.fall_power_pj * 1e3:.1f} fJ + "
          f"C VDD2 {load_energy:.1f} fJ = {liberty:.1f} fJ, within {ENERGY_BAND:.0%}")
    assert record["energy_total_fj"] == pytest.approx(liberty, rel=ENERGY_BAND)


@pytest.mark.parametrize("edge, table", [("rise", "cell_rise_ns"), ("fall", "cell_fall_ns")])
def test_delays_against_the_liberty(efls_at_tt, edge, table):
    plan, record = efls_at_tt
    expected = getattr(plan.point, table)
    print(f"checking the {edge} delay of mvh_lsefls_x1 at tt, {record[f'delay_{edge}_ns']:.4f} ns, against the "
          f"Liberty's {table[:-3]} {expected:.4f} ns at slew {plan.point.slew_ns} ns and load {plan.point.load_pf} pF, "
          f"within {DELAY_BAND:.0%}")
    assert record[f"delay_{edge}_ns"] == pytest.approx(expected, rel=DELAY_BAND)


# Command line

@pytest.mark.parametrize("given, corners", [(["--corner", "tt"], ("tt",)), (["--corner", "ss"], ("ss",)),
                                            ([], ("tt", "ss"))], ids=["tt", "ss", "default"])
def test_corners_asked_for(tmp_path, monkeypatch, capsys, given, corners):
    print(f"checking that the arguments {given} run the corners {corners}")
    asked = []

    # Stand in for the comparison, which takes minutes a corner
    def compare(out, corner_names=levelup.CORNERS, workers=None):
        asked.append(tuple(corner_names))
        raise levelup.ComparisonError("stopped by the test")

    monkeypatch.setattr(levelup, "compare", compare)
    assert levelup.main([*given, "--out", str(tmp_path / "out"), "--report", str(tmp_path / "page.md")]) == 1
    assert asked == [corners]
    assert "stopped by the test" in capsys.readouterr().err
