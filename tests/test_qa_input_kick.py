"""Tests of the input kick bench."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hardlib import tech
from hardlib.char import measure, settings as config, spice
from hardlib.qa import QaError, bench, input_kick
from hardlib.qa.netlist import read_subckts, value

CASES = tech.ROOT / "tests" / "cases" / "qa_input_kick"
CELL = "mvh_lsefls_x1"
EXTRACTED = tech.ROOT / "build" / "extracted" / f"{CELL}.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"

# Synthetic input on a 1 ps grid: A rises at 1.1 ns and falls at 21.1 ns
SWING = 1.2
TIME = np.linspace(0, 40e-9, 40001)
RISING = (1e-9, 20e-9, True)
FALLING = (21e-9, 40e-9, False)


def triangle(time, apex, height):
    return np.interp(time, [apex - 0.5e-9, apex, apex + 0.5e-9], [0.0, height, 0.0])


def input_wave(rise_bump=0.0, fall_bump=0.0):
    """A on its rails, with a dip of rise_bump below VDDL at 3 ns and a bump of fall_bump above 0 at 23 ns,
    both as shares of the swing."""
    wave = np.where((TIME >= 1.1e-9) & (TIME < 21.1e-9), SWING, 0.0)
    return wave - triangle(TIME, 3e-9, rise_bump * SWING) + triangle(TIME, 23e-9, fall_bump * SWING)


# Kick measurement

def test_clean_edges_have_no_kick():
    print("checking edges that land on their rails and stay there give no kick")
    for window in (RISING, FALLING):
        found = input_kick.edge_kick(TIME, input_wave(), SWING, *window)
        assert found.share == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("window, bumps, apex", [(RISING, (0.2, 0.0), 3e-9), (FALLING, (0.0, 0.2), 23e-9)],
                         ids=["rising", "falling"])
def test_bump_after_arrival(window, bumps, apex):
    print(f"checking a bump of 0.2 of the swing after the {'rising' if window[2] else 'falling'} edge is "
          f"measured as 0.2 at {apex * 1e9:g} ns")
    found = input_kick.edge_kick(TIME, input_wave(*bumps), SWING, *window)
    assert found.share == pytest.approx(0.2, abs=1e-9)
    assert found.at == pytest.approx(apex, abs=1e-15)
    assert found.rising == window[2]


@pytest.mark.parametrize("stall", [0.05, 0.09])
def test_bump_before_the_net_settles_counts_in_full(stall):
    print(f"checking a falling edge that stalls at {stall} of the swing and then bumps to 0.30 reports 0.30")
    wave = input_wave(fall_bump=0.30)
    stalled = (TIME > 21.1e-9) & (TIME < 22.7e-9)
    wave = np.where(stalled, np.maximum(wave, stall * SWING), wave)
    found = input_kick.edge_kick(TIME, wave, SWING, *FALLING)
    assert found.share == pytest.approx(0.30, abs=1e-9)


@pytest.mark.parametrize("rise_bump, fall_bump, rising", [(0.10, 0.30, False), (0.30, 0.10, True)])
def test_greatest_of_two_edges(rise_bump, fall_bump, rising):
    print(f"checking bumps of {rise_bump} rising and {fall_bump} falling give 0.30 from the "
          f"{'rising' if rising else 'falling'} edge")
    found = input_kick.input_kick(TIME, input_wave(rise_bump, fall_bump), SWING, (RISING, FALLING))
    assert found.share == pytest.approx(0.30, abs=1e-9)
    assert found.rising == rising


@pytest.mark.parametrize("share", [0.2499, 0.2501])
def test_kick_next_to_the_limit_is_exact(share):
    print(f"checking a bump of {share} of the swing is measured as {share}")
    found = input_kick.input_kick(TIME, input_wave(fall_bump=share), SWING, (RISING, FALLING))
    assert found.share == pytest.approx(share, abs=1e-12)


def test_input_that_never_arrives_fails():
    print("checking an input held at 0.2 of the swing after its falling edge fails")
    wave = np.maximum(input_wave(), np.where(TIME > 21e-9, 0.2 * SWING, 0.0))
    with pytest.raises(measure.MeasureError, match="input A never falls"):
        input_kick.input_kick(TIME, wave, SWING, (RISING, FALLING))


def test_input_without_a_swing_fails():
    print("checking a swing of 0 V is refused")
    with pytest.raises(measure.MeasureError, match="swing of 0 V"):
        input_kick.edge_kick(TIME, input_wave(), 0.0, *RISING)


# Settings

def test_settings_are_read():
    print("checking benches/input_kick.toml gives a 30 ps ramp, a 20 ns window and efls_ratio for the EF-LS")
    found = input_kick.read_settings()
    assert (found.ramp, found.window, found.max_step) == pytest.approx((30e-12, 20e-9, 20e-12))
    assert found.figure(CELL) == "efls_ratio"


@pytest.mark.parametrize("case, message", [
    ("missing_key", "missing keys window_ns"),
    ("unknown_key", "unknown keys settle_ns"),
    ("garbled_value", "'window_ns' must be a positive number, found 'twenty'"),
    ("not_toml", "not valid TOML"),
    ("bad_figure", "figure 'efls ratio' must be lower-case letters"),
    ("long_ramp", "ramp of 30000 ps does not end inside the window of 20 ns"),
])
def test_bad_settings_fail(case, message):
    print(f"checking settings with {case.replace('_', ' ')} are refused, naming the file")
    path = CASES / f"{case}.toml"
    with pytest.raises(tech.TechError, match=re.escape(str(path)) + ".*" + re.escape(message)):
        input_kick.read_settings(path)


def test_missing_settings_fail(tmp_path):
    print("checking a settings file that does not exist fails, naming it")
    with pytest.raises(tech.TechError, match=re.escape(str(tmp_path / "input_kick.toml")) + ": file not found"):
        input_kick.read_settings(tmp_path / "input_kick.toml")


def test_cell_without_an_entry_fails():
    print("checking a cell with no entry fails, naming the settings file")
    found = input_kick.read_settings()
    with pytest.raises(QaError, match=re.escape(str(found.path)) + r": no \[cell.mvh_inv_x1\] entry"):
        found.figure("mvh_inv_x1")


def test_netlist_cell_without_an_entry_fails(tmp_path):
    print("checking a bench netlist that holds a cell with no entry fails before any run")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mvh_inv_x1 A Y VDD VSS\nC1 A Y 1f\n.ends\n")
    corner = config.pick_corner(config.load_corners(), "tt")
    environment = bench.Environment("input_kick", corner, (), netlist, tmp_path / "none.lib", tmp_path, 1)
    with pytest.raises(QaError, match=r"input_kick.toml: no \[cell.mvh_inv_x1\] entry"):
        input_kick.measure_cells(environment)
    assert not (tmp_path / "mvh_inv_x1").exists()


# Result files

def built():
    """Fail, never skip, when the extracted netlist, the Liberty or the kit is missing."""
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing: run make first"
    assert (tech.ROOT / "build" / "lib" / "mvh_tt.lib").is_file(), "build/lib/mvh_tt.lib is missing: run make first"
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"


def environment_at(corner_name, out):
    built()
    return bench.standalone("input_kick", corner_name, [CELL], out=out, workers=2)


def shifter_of(environment):
    return input_kick.shifter(environment.cell(CELL), environment.corner, environment.liberty)


def bench_run(tmp_path):
    environment = environment_at("tt", tmp_path)
    return input_kick.deck(shifter_of(environment), environment.corner, environment.models, environment.netlist,
                           tmp_path / "run", input_kick.read_settings(), 200000)


@pytest.mark.parametrize("vddl, refused", [(0.0, True), (0.001, False)])
def test_input_on_a_zero_volt_supply_fails(tmp_path, vddl, refused):
    print(f"checking a corner with VDDL at {vddl} V {'is refused' if refused else 'gives that swing'}")
    environment = environment_at("tt", tmp_path)
    params = tuple((name, vddl if name == "vddl" else value) for name, value in environment.corner.params)
    corner = dataclasses.replace(environment.corner, params=params)
    if not refused:
        assert input_kick.shifter(environment.cell(CELL), corner, environment.liberty).swing == vddl
        return
    with pytest.raises(QaError, match="corner tt: VDDL is 0 V, so A has no swing"):
        input_kick.shifter(environment.cell(CELL), corner, environment.liberty)


def test_deck_drives_each_instance_from_its_own_buffer(tmp_path):
    print("checking the deck gives each instance its own sg13g2_buf_1 on VDDL, sense source and max_capacitance")
    body = "\n".join(bench_run(tmp_path).body)
    load = bench.pin_figure(bench.liberty_cell(tech.ROOT / "build" / "lib" / "mvh_tt.lib", CELL), "Y",
                            "max_capacitance") * 1e-12
    for index, points in ((0, "0 0 1e-10 0 1.3e-10 1.2"), (1, "0 1.2 1e-10 1.2 1.3e-10 0")):
        assert f"vvddl_{index} vddl_{index} 0 1.2" in body
        assert f"vin_{index} in_{index} 0 pwl({points})" in body
        assert f"xdrive_{index} drive_{index} in_{index} vddl_{index} 0 sg13g2_buf_1" in body
        assert f"vsense_{index} drive_{index} a_{index} 0" in body
        assert f"x{index} a_{index} y_{index} vdd_{index} 0 {CELL}" in body
        assert f"cy_{index} y_{index} 0 {load:.9g}" in body
    assert "tran 2e-12 2.01e-08 0 2e-11" in body


def test_missing_result_file_fails(tmp_path):
    print("checking a missing result file fails, naming the deck")
    run = bench_run(tmp_path)
    with pytest.raises(QaError, match=r"deck.sp: .*waves.txt: result file not found"):
        input_kick.read_results(run)


@pytest.mark.parametrize("case, message", [("waves_empty.txt", "empty result file"),
                                           ("waves_garbled.txt", "line 4 is garbled")])
def test_bad_result_file_fails(tmp_path, case, message):
    print(f"checking {case} fails with '{message}', naming the deck")
    run = bench_run(tmp_path)
    run.folder.mkdir(parents=True)
    shutil.copy(CASES / case, run.folder / "waves.txt")
    with pytest.raises(QaError, match=rf"deck.sp: .*{message}"):
        input_kick.read_results(run)


def synthetic_results(settled=True):
    """Waves of both instances: A of x0 rises and A of x1 falls at 0.1 ns, and Y follows 1 ns later."""
    time = np.linspace(0, 20.1e-9, 20101)
    rise = np.where(time >= 0.13e-9, SWING, 0.0)
    output = np.where(time >= 1.1e-9, 3.3, 0.0)
    late = np.where(time >= 1.1e-9, 0.0 if settled else 2.0, 3.3)
    zero = np.zeros_like(time)
    return {"time": time, "v(a_0)": rise, "v(y_0)": output, "i(vsense_0)": zero,
            "v(a_1)": SWING - rise + triangle(time, 2e-9, 0.05 * SWING), "v(y_1)": late, "i(vsense_1)": zero}


def test_edges_are_measured(tmp_path):
    print("checking synthetic waves give no kick rising and 0.05 falling, 1.9 ns after the edge starts")
    found = shifter_of(environment_at("tt", tmp_path))
    edges = input_kick.measure_edges(synthetic_results(), found, input_kick.read_settings(), "deck.sp")
    assert [edge.kick.rising for edge in edges] == [True, False]
    assert edges[0].kick.share == pytest.approx(0.0, abs=1e-12)
    assert edges[1].kick.share == pytest.approx(0.05, abs=1e-9)
    assert edges[1].kick.at - edges[1].start == pytest.approx(1.9e-9, abs=1e-15)


def test_output_off_its_rail_fails(tmp_path):
    print("checking an output left at 2.0 V at the end of its window fails as too short a window")
    found = shifter_of(environment_at("tt", tmp_path))
    with pytest.raises(QaError, match="Y of instance x1 is 2 V at 20.1 ns, not within 10% of VDD of 0 V"):
        input_kick.measure_edges(synthetic_results(settled=False), found, input_kick.read_settings(), "deck.sp")


# Real runs

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


@pytest.fixture(scope="module")
def bench_at_tt(tmp_path_factory):
    """The bench's own command at tt, as signoff would start it, and the figure it prints."""
    built()
    out = tmp_path_factory.mktemp("kick")
    done = subprocess.run([sys.executable, "-m", "hardlib.qa.input_kick", "--corner", "tt", "--out", str(out)],
                          cwd=tech.ROOT, capture_output=True, text=True, env={**os.environ, "HOME": str(out)})
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    figures = FIGURE_LINE.findall(done.stdout)
    assert [name for name, _ in figures] == ["efls_ratio"], done.stdout
    return float(figures[0][1]), done.stdout


def test_bench_at_tt(bench_at_tt):
    figure, text = bench_at_tt
    print(f"checking the bench at tt prints one figure, {figure:.4f}, and a progress line for each edge")
    assert 0 < figure < 1
    assert re.search(r"mvh_lsefls_x1 A rising: kick \d\.\d{4} of VDDL, peak [\d.]+ ns", text)
    assert re.search(rf"mvh_lsefls_x1 A falling: kick {figure:.4f} of VDDL", text)


def test_short_window_fails(tmp_path, monkeypatch):
    print("checking a 0.5 ns window, shorter than either delay into max_capacitance, fails on Y")
    monkeypatch.setenv("HOME", str(tmp_path))
    environment = environment_at("tt", tmp_path)
    short = dataclasses.replace(input_kick.read_settings(), window=0.5e-9)
    with pytest.raises(QaError, match=r"Y of instance x0 is -?[\d.]+ V at 0.6 ns, .* the window is too short"):
        input_kick.measure_cells(environment, short)


# Cross-check against a charge-sharing estimate
#
# On the falling edge B rises, MN3 turns on and pulls OUT, charged to VDD, down into A, which sg13g2_buf_1 holds
# low. The buffer's time constant R*C_A is far shorter than the transfer, so A stores almost none of the returned
# charge and stands where the buffer's sink current equals the inflow (a first-order RC discharge, whose factor
# 1 - exp(-T/tau) is printed). The inflow is taken at OUT's steepest fall: the charge OUT gives up per second over
# every capacitance on it, each against its neighbour's own slope so that OUT_N rising counts in full, the current
# MP3 still supplies against MN3, and what the rising B and V couple into A. OUT's own charge over the transfer
# alone falls well short of the kick, so the last three terms must stay in. Device capacitances are the gate,
# overlap and junction capacitances at the two operating points (A low and A high), averaged.

DEVICE_VALUES = ("cgd", "cgs", "cgb", "cgdol", "cgsol", "cjd", "cjs")
SCHEMATIC = tech.ROOT / "cells" / f"{CELL}.spice"
PROBE_STOP = 5e-9
PROBE_STEP = 2e-12
FALLING_INSTANCE = 1


def device_vector(instance, device, value_name):
    return f"@n.{instance}.{device.name.lower()}.n{device.model}[{value_name}]"


def device_pairs(device, values, instances, nets, label):
    """(net, net, F, label) of a device's gate, overlap and junction capacitances, the mean over the instances."""
    mean = {name: float(np.mean([values[device_vector(instance, device, name)] for instance in instances]))
            for name in DEVICE_VALUES}
    drain, gate, source, body = (nets.get(net, net) for net in device.nets[:4])
    return [(gate, drain, mean["cgd"] + mean["cgdol"], label), (gate, source, mean["cgs"] + mean["cgsol"], label),
            (gate, body, mean["cgb"], label), (drain, body, mean["cjd"], label), (source, body, mean["cjs"], label)]


def on_net(pairs, net):
    """(other net, F, label) of each capacitance on a net."""
    return [(second if first == net else first, farads, label) for first, second, farads, label in pairs
            if net in (first, second) and first != second]


def by_label(pairs, net):
    found = {}
    for _, farads, label in on_net(pairs, net):
        found[label] = found.get(label, 0.0) + farads
    return found


def schematic_names(cell):
    """The schematic's name of each extracted device, matched on kind, gate and channel nets."""
    schematic = read_subckts(SCHEMATIC)[CELL]

    def key(device):
        drain, gate, source = (net.lower() for net in device.nets[:3])
        return device.model, gate, frozenset((drain, source))

    names = {key(device): device.name.removeprefix("X") for device in schematic.devices}
    found = {}
    for device in cell.devices:
        if device.model.startswith("sg13_"):
            assert key(device) in names, f"{cell.path}: {device.name} matches no device of {SCHEMATIC}"
            found[device.name] = names[key(device)]
    return found


def one_device(subckt, model, nets):
    found = [device for device in subckt.devices if device.model == model and device.nets == nets]
    assert len(found) == 1, f"{subckt.path}: expected one {model} on {' '.join(nets)}, found {len(found)}"
    return found[0]


@pytest.fixture(scope="module")
def estimate_runs(tmp_path_factory):
    """An operating point of both instances, a finer transient of the falling one, and the buffer's sink current."""
    built()
    out = tmp_path_factory.mktemp("estimate")
    environment = environment_at("tt", out)
    corner, settings = environment.corner, input_kick.read_settings()
    found = shifter_of(environment)
    cell = read_subckts(EXTRACTED)[CELL]
    driver = read_subckts(input_kick.driver_netlist())[input_kick.DRIVER]
    lines, vectors = input_kick.circuit(found, corner, environment.netlist, settings)

    # Print every device's capacitances at the operating point
    devices = [(f"x{index}", device) for index in (0, 1) for device in cell.devices if device.model.startswith("sg13_")]
    devices += [(f"xdrive_{index}", device) for index in (0, 1) for device in driver.devices if device.nets[0] == "X"]
    prints = [device_vector(instance, device, name) for instance, device in devices for name in DEVICE_VALUES]
    op = spice.operating_point("tt capacitances", out / "op", corner, lines, prints, models=environment.models)

    # Follow the falling instance's internal nets and MP3's current
    mp3 = one_device(cell, "sg13_hv_pmos", ("out", "b", "VDD", "VDD"))
    internal = [net for net in cell.nets() if net not in (*cell.ports, "0")]
    probes = vectors + [f"v(x{FALLING_INSTANCE}.{net.lower()})" for net in internal]
    probes.append(device_vector(f"x{FALLING_INSTANCE}", mp3, "ids"))
    transient = spice.transient("tt probes", out / "probes", corner, lines + [f".save {' '.join(probes)}"],
                                input_kick.LEAD + PROBE_STOP, PROBE_STEP, probes, 200000, models=environment.models)

    # Sweep the current that the buffer sinks with its input low
    swing = found.swing
    body = [f"* tt {input_kick.DRIVER} sink current", *environment.models, f'.include "{input_kick.driver_netlist()}"',
            f"vsupply supply 0 {swing:.9g}", f"xdrive drive 0 supply 0 {input_kick.DRIVER}", "vforce drive 0 0",
            ".control", "set wr_singlescale", "set wr_vecnames", f"dc vforce 0 {swing / 2:.6g} 1m",
            "wrdata sink.txt i(vforce)", "quit", ".endc", ".end"]
    sink = spice.Run("tt sink current", out / "sink", body, waves={"sink.txt": ["v-sweep", "i(vforce)"]})

    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(out))
        environment.run_all([op, transient, sink])
    return {"found": found, "cell": cell, "driver": driver, "op": op.results, "waves": transient.results,
            "sink": sink.results, "mp3": mp3, "internal": internal}


def test_kick_against_charge_sharing(estimate_runs, bench_at_tt):
    figure, _ = bench_at_tt
    runs = estimate_runs
    found, cell, driver = runs["found"], runs["cell"], runs["driver"]
    vdd, swing = found.vdd, found.swing
    print(f"checking the bench's kick at tt, {figure:.4f}, against a charge-sharing estimate")

    # Gather the capacitances on OUT and A
    names = schematic_names(cell)
    pairs = [(device.nets[0], device.nets[1], value(device.parameter("value"), device.name), device.name)
             for device in cell.devices if device.model == "C"]
    for device in cell.devices:
        if device.model.startswith("sg13_"):
            pairs += device_pairs(device, runs["op"], ("x0", "x1"), {}, names[device.name])
    for device in driver.devices:
        if device.nets[0] == "X":
            pairs += device_pairs(device, runs["op"], ("xdrive_0", "xdrive_1"),
                                  {"X": "A", "VDD": "VDDL", "A": "buffer input", "net1": "buffer net1"},
                                  f"buffer {device.name}")
    total = {}
    for net in ("out", "A"):
        parts = by_label(pairs, net)
        total[net] = sum(parts.values())
        print(f"  on {net}: " + ", ".join(f"{label} {farads * 1e15:.3f}" for label, farads in parts.items())
              + f" fF, total {total[net] * 1e15:.3f} fF")

    # Take every slope at OUT's steepest fall
    waves = runs["waves"]
    time = waves["time"]
    after = time > input_kick.LEAD + input_kick.read_settings().ramp
    wave_of = {"A": waves[f"v(a_{FALLING_INSTANCE})"], "Y": waves[f"v(y_{FALLING_INSTANCE})"]}
    wave_of |= {net: waves[f"v(x{FALLING_INSTANCE}.{net.lower()})"] for net in runs["internal"]}
    slopes = {net: np.gradient(wave, time) for net, wave in wave_of.items()}
    steepest = int(np.argmin(np.where(after, slopes["out"], np.inf)))
    slope = {net: float(values[steepest]) for net, values in slopes.items()}
    print(f"  OUT falls fastest {(time[steepest] - input_kick.LEAD) * 1e9:.3f} ns after the edge starts: "
          + ", ".join(f"{net} {slope[net] * 1e-9:+.2f}" for net in slope) + " V/ns")

    # Add up the inflow into A
    supplied = abs(float(waves[device_vector(f"x{FALLING_INSTANCE}", runs["mp3"], "ids")][steepest]))
    given = sum(farads * (slope.get(other, 0.0) - slope["out"]) for other, farads, _ in on_net(pairs, "out"))
    own = total["out"] * -slope["out"]
    coupled = sum(farads * (slope.get(other, 0.0) - slope["A"]) for other, farads, _ in on_net(pairs, "A"))
    inflow = supplied + given + coupled
    print(f"  OUT gives up {given * 1e6:.2f} uA ({own * 1e6:.2f} uA against still neighbours), MP3 supplies "
          f"{supplied * 1e6:.2f} uA, neighbours couple {coupled * 1e6:+.2f} uA into A, inflow {inflow * 1e6:.2f} uA")

    # Find where the buffer sinks the inflow
    sweep, current = runs["sink"]["v-sweep"], -runs["sink"]["i(vforce)"]
    resistance = (sweep[1] - sweep[0]) / (current[1] - current[0])
    tau = resistance * total["A"]
    transfer = vdd / -slope["out"]
    factor = 1 - math.exp(-transfer / tau)
    assert current[-1] > inflow * factor, "the sweep of the buffer's sink current stops short of the inflow"
    volts = float(np.interp(inflow * factor, current, sweep))
    estimate = volts / swing
    plain = total["out"] * vdd / (total["out"] + total["A"]) / swing
    out_only = float(np.interp(own * factor, current, sweep)) / swing
    print(f"  buffer {resistance:.0f} ohm at rest, tau {tau * 1e12:.1f} ps, transfer T = VDD over OUT's slope "
          f"{transfer * 1e12:.0f} ps, RC factor {factor:.4f}")
    print(f"  OUT sharing its charge with A and no buffer: {plain:.3f} of VDDL")
    print(f"  OUT's charge C*VDD over T alone, sunk by the buffer: {out_only:.4f} of VDDL")
    print(f"  estimate {estimate:.4f} of VDDL ({volts * 1e3:.1f} mV), bench {figure:.4f}, "
          f"ratio {figure / estimate:.3f}")
    assert 0.7 <= figure / estimate <= 1.4
