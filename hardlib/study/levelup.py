"""The drawn EF-LS shifter beside the kit's sg13g2_LevelUp on one deck."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import shlex
import sys
import time
from pathlib import Path

import numpy as np

from hardlib import tech
from hardlib.char import CharError, measure, phases, spice
from hardlib.char import bench as char_bench
from hardlib.char import settings as config
from hardlib.qa import QaError, bench, static, vddl_sweep
from hardlib.qa.netlist import read_subckts
from hardlib.source import read_source
from hardlib.study import sizing_efls as study
from hardlib.views.lef import LefError, read_size

GENERATOR = "hardlib/study/levelup.py"
PREFIX = "levelup"
CELL = study.CELL
KIT_CELL = study.KIT_CELL
NETLIST = tech.ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = tech.ROOT / bench.LIBERTY
LEF = tech.ROOT / "build" / "lef" / f"{CELL}.lef"
OUT = Path("build/study/levelup")
REPORT = Path("doc/levelup.md")
CORNERS = ("tt", "ss")
PORTS = {"A", "Y", "VDD", "VSS"}
STATES = ("low", "high")
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}
NS, PF, FF, FJ, PJ, NA = 1e-9, 1e-12, 1e-15, 1e-15, 1e-12, 1e-9

# Drive and load come from this entry of the cell's Liberty tables, on both axes
INDEX = 2

# Delays run from A at half of VDDL to Y at half of VDD
DELAY_PCT = 50

# The characteriser's edge start, settling share and step count
LEAD = char_bench.LEAD
SETTLED = char_bench.SETTLED
POINTS = char_bench.POINTS

# Paths whose working-tree state the report names against the commit
READ_PATHS = ["hardlib/study", "hardlib/char", "hardlib/qa", "hardlib/views", "hardlib/tech.py", "tech",
              "benches/vddl_sweep.toml", "signoff/hardlib.limits.toml", "cells/library.toml", f"cells/{CELL}.spice"]


class ComparisonError(CharError):
    """An input, run or result of the comparison that cannot give a true figure."""


# Devices under test

@dataclasses.dataclass(frozen=True)
class Device:
    """A device under test: the lines that define it and, for the kit's cell, its netlist as read."""

    name: str
    definition: tuple
    ports: tuple = ()
    kit: study.KitCell = None

    @property
    def has_vddl(self):
        return self.kit is not None

    def lines(self, corner, index, high):
        """The device as instance index on the deck's nets, at rest with A high or low."""
        if self.kit is not None:
            return study.cell_lines(self.kit, corner, index, high)
        nets = {"A": f"a_{index}", "Y": f"y_{index}", "VDD": f"vdd_{index}", "VSS": "0"}
        return [f"xcell_{index} {' '.join(nets[port] for port in self.ports)} {self.name}"]


def extracted_device(path=NETLIST):
    """mvh_lsefls_x1 from the netlist that `signoff extract` writes."""
    path = Path(path)
    try:
        subckts = read_subckts(path)
    except QaError as error:
        raise ComparisonError(str(error)) from None
    if CELL not in subckts:
        raise ComparisonError(f"{path}: no .subckt {CELL}")
    ports = subckts[CELL].ports
    if sorted(ports) != sorted(PORTS):
        raise ComparisonError(f"{path}: {CELL} has ports {' '.join(ports)}, expected {' '.join(sorted(PORTS))}")
    return Device(CELL, (f'.include "{path.resolve()}"',), tuple(ports))


def kit_device(path=None):
    """sg13g2_LevelUp from the kit's io netlist, with vdd on VDDL and iovdd on VDD."""
    kit = study.kit_cell(path)
    study.check_kit_latch(kit)
    return Device(kit.name, tuple(kit.lines), kit.ports, kit)


def lef_area(path=LEF, name=CELL):
    """Area in um2 of the macro's SIZE."""
    try:
        width, height = read_size(path, name)
    except LefError as error:
        raise ComparisonError(str(error)) from None
    return float(width * height), float(width), float(height)


# Liberty

@dataclasses.dataclass(frozen=True)
class LibertyPoint:
    """One entry of the cell's A to Y tables: the slew (ns) and load (pF) it sits at, and its values."""

    path: Path
    index: int
    slew_ns: float
    load_pf: float
    cell_rise_ns: float
    cell_fall_ns: float
    rise_power_pj: float
    fall_power_pj: float


def liberty_point(path, index=INDEX):
    """The entry at slew index and load index `index` of every A to Y table of the cell; the tables must share
    their indexes."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"{path}: the Liberty is missing")
    try:
        pin = bench.liberty_cell(path, CELL).child("pin", "Y")
        tables = {"cell_rise": pin.child("timing").table("cell_rise"),
                  "cell_fall": pin.child("timing").table("cell_fall"),
                  "rise_power": pin.child("internal_power").table("rise_power"),
                  "fall_power": pin.child("internal_power").table("fall_power")}
    except (QaError, CharError, tech.TechError) as error:
        raise ComparisonError(f"{path}: {error}") from None
    slews, loads, _ = tables["cell_rise"]
    for kind, (their_slews, their_loads, _) in tables.items():
        if (their_slews, their_loads) != (slews, loads):
            raise ComparisonError(f"{path}: {CELL} {kind} has other indexes than cell_rise")
    if not 0 <= index < min(len(slews), len(loads)):
        raise ComparisonError(f"{path}: {CELL} tables have no index {index}")
    values = {kind: float(rows[index][index]) for kind, (_, _, rows) in tables.items()}
    return LibertyPoint(path, index, float(slews[index]), float(loads[index]), values["cell_rise"],
                        values["cell_fall"], values["rise_power"], values["fall_power"])


# Decks

@dataclasses.dataclass(frozen=True)
class Plan:
    """The drive and load of one corner: the Liberty entry, the ramp of A and the time each edge settles."""

    corner: config.Corner
    point: LibertyPoint
    ramp: float
    settle: float
    step_limit: int

    @property
    def vddl(self):
        return self.corner.volts("VDDL")

    @property
    def slew(self):
        return self.point.slew_ns * NS

    @property
    def load(self):
        return self.point.load_pf * PF

    @property
    def half(self):
        """An edge and its settling time: half of the energy deck's cycle."""
        return self.ramp + self.settle

    @property
    def stop(self):
        return LEAD + self.half

    @property
    def max_step(self):
        return self.stop / POINTS


def corner_plan(corner, settings, liberty=None):
    """A ramp of the Liberty's slew at INDEX over settings.ramp_per_slew, as the characteriser drives an input,
    the load at INDEX, and the characteriser's settling time of the cell."""
    path = Path(liberty) if liberty else Path(str(LIBERTY).format(corner=corner.name))
    point = liberty_point(path)
    if not (point.slew_ns > 0 and point.load_pf > 0):
        raise ComparisonError(f"{path}: index {INDEX} gives a slew of {point.slew_ns:g} ns and a load of "
                              f"{point.load_pf:g} pF, expected both above 0")
    settle = max(phases.SETTLE * settings.max_transition_ns, settings.cell_settle_ns(CELL) or 0) * NS
    return Plan(corner, point, point.slew_ns * NS * settings.ramp_per_slew, settle, settings.step_limit)


def points(pairs):
    return " ".join(f"{at:.12g} {volts:.9g}" for at, volts in pairs)


def supplies(device, corner, index, vddl):
    lines = [f"vvdd_{index} vdd_{index} 0 {corner.vdd:.9g}"]
    if device.has_vddl:
        lines.append(f"vvddl_{index} vddl_{index} 0 {vddl:.9g}")
    return lines


def supply_vectors(device, index):
    """Currents of VDD and VDDL; the kit cell's VDDL current is read through its sense source vcore."""
    return [f"i(vvdd_{index})"] + ([f"i(vcore_{index})"] if device.has_vddl else [])


def edge_instance(device, corner, index, vddl, ramp, rising, load):
    """One instance of the device at rest with A at one rail, which ramps to the other 0.1 ns into the run."""
    start, end = (0.0, vddl) if rising else (vddl, 0.0)
    return [*supplies(device, corner, index, vddl),
            f"va_{index} a_{index} 0 pwl({points([(0, start), (LEAD, start), (LEAD + ramp, end)])})",
            *device.lines(corner, index, not rising),
            f"cy_{index} y_{index} 0 {load:.9g}"]


def delay_deck(device, plan, folder):
    """Two instances: A rises from the DC state with A low in the first and falls from the one with A high in
    the second."""
    corner = plan.corner
    circuit, vectors = list(device.definition), []
    for index, rising in enumerate(char_bench.EDGES):
        circuit += edge_instance(device, corner, index, plan.vddl, plan.ramp, rising, plan.load)
        vectors += [f"v(a_{index})", f"v(y_{index})"]
    return spice.transient(f"{corner.name} {device.name} delays", folder, corner, circuit, plan.stop, plan.max_step,
                           vectors, plan.step_limit)


def energy_deck(device, plan, folder):
    """One instance from the DC state with A low: A rises, holds, falls and holds, each hold the settling time."""
    corner, vddl, ramp, half = plan.corner, plan.vddl, plan.ramp, plan.half
    edges = [(0, 0.0), (LEAD, 0.0), (LEAD + ramp, vddl), (LEAD + half, vddl), (LEAD + half + ramp, 0.0)]
    circuit = [*device.definition, *supplies(device, corner, 0, vddl), f"va_0 a_0 0 pwl({points(edges)})",
               *device.lines(corner, 0, False), f"cy_0 y_0 0 {plan.load:.9g}"]
    vectors = ["v(a_0)", "v(y_0)", "i(va_0)", *supply_vectors(device, 0)]
    return spice.transient(f"{corner.name} {device.name} energy", folder, corner, circuit, LEAD + 2 * half,
                           plan.max_step, vectors, plan.step_limit)


def static_deck(device, corner, folder):
    """A DC operating point of two instances at the corner's VDDL, A held low and high, Y open."""
    vddl = corner.volts("VDDL")
    circuit, prints = list(device.definition), []
    for index, state in enumerate(STATES):
        circuit += [*supplies(device, corner, index, vddl),
                    f"va_{index} a_{index} 0 {vddl if state == 'high' else 0.0:.9g}",
                    *device.lines(corner, index, state == "high")]
        prints += [*supply_vectors(device, index), f"v(y_{index})"]
    return spice.operating_point(f"{corner.name} {device.name} static", folder, corner, circuit, prints)


def sweep_deck(device, corner, sweep, vddl, folder):
    """Both edges at one VDDL, A swinging to it and the kit cell's vdd on it, as hardlib.qa.vddl_sweep drives them."""
    circuit, vectors = list(device.definition), []
    for index, rising in enumerate(char_bench.EDGES):
        circuit += edge_instance(device, corner, index, vddl, sweep.ramp, rising, dict(sweep.loads)["Y"])
        vectors.append(f"v(y_{index})")
    return spice.transient(f"{corner.name} {device.name} VDDL {vddl:.5f} V", folder, corner, circuit, sweep.stop,
                           sweep.stop / vddl_sweep.POINTS, vectors, sweep.step_limit)


# Results

def read_results(run):
    """A run's result file read again from its folder, naming the deck on any failure. An operating point that
    ngspice found only by its transient fallback fails, as in hardlib.qa.static."""
    if not run.waves:
        try:
            return static.read_values(run)
        except QaError as error:
            raise ComparisonError(str(error)) from None
    try:
        return spice.read_waves(run.folder / "waves.txt", run.waves["waves.txt"], run.stop)
    except CharError as error:
        raise ComparisonError(f"{run.deck}: {error}") from None


def settled(time, wave, rail, vdd, at, what):
    """Fail unless the wave lies within SETTLED of VDD of the rail at the given time."""
    volts = measure.sample(time, wave, at)
    if abs(volts - rail) > SETTLED * vdd:
        raise measure.MeasureError(f"{what}: Y is {volts:.4g} V at {at / NS:.4g} ns, not within {SETTLED:.0%} of "
                                   f"VDD ({SETTLED * vdd:.4g} V) of {rail:.4g} V")


def edge_delay(time, source, sink, vddl, vdd, rising, stop, what):
    """A at half of VDDL to Y at half of VDD, with Y at rest before the edge and settled at the stop."""
    rest, end = (0.0, vdd) if rising else (vdd, 0.0)
    settled(time, sink, rest, vdd, LEAD, f"{what}, in the DC state")
    settled(time, sink, end, vdd, stop, f"{what}, has not settled after the edge")
    return measure.delay(time, source, sink, (0.0, vddl), (0.0, vdd), rising, rising, LEAD, stop, DELAY_PCT,
                         ("A", "Y"))


def cycle_energy(time, drawn, volts, start, stop, standing):
    """Energy a supply at fixed volts gives over [start, stop], less its standing current over that time.
    drawn is the current into the cell in A, standing the static current in A."""
    return volts * (measure.charge(time, drawn, start, stop) - standing * (stop - start))


def measure_delays(waves, plan, name):
    time, vdd, found = waves["time"], plan.corner.vdd, {}
    for index, rising in enumerate(char_bench.EDGES):
        edge = "rise" if rising else "fall"
        found[edge] = edge_delay(time, waves[f"v(a_{index})"], waves[f"v(y_{index})"], plan.vddl, vdd, rising,
                                 plan.stop, f"{name} {'rising' if rising else 'falling'} edge")
    return {"delay_rise_ns": found["rise"] / NS, "delay_fall_ns": found["fall"] / NS,
            "delay_mean_ns": (found["rise"] + found["fall"]) / 2 / NS}


def measure_static(values, corner, device):
    """Current from each supply with A held low and high, in A; Y must rest at its rail."""
    found = {}
    for index, state in enumerate(STATES):
        # A source's current flows into its positive node; vcore's positive node is VDDL, so its current is the draw
        draws = {"VDD": -values[f"i(vvdd_{index})"]}
        if device.has_vddl:
            draws["VDDL"] = values[f"i(vcore_{index})"]
        static.state_total(draws.items(), f"{device.name} with A {state}")
        rail = corner.vdd if state == "high" else 0.0
        output = values[f"v(y_{index})"]
        if abs(output - rail) > SETTLED * corner.vdd:
            raise measure.MeasureError(f"{device.name} with A {state}: Y rests at {output:.4g} V in the operating "
                                       f"point, not within {SETTLED:.0%} of VDD of {rail:g} V")
        found[state] = draws
    return found


def measure_energy(waves, plan, device, currents):
    """Energy per cycle from VDD and VDDL in J, less the mean static current of the two states over the cycle.
    A is at or above half of VDDL for exactly half the cycle, so the mean is the static draw of the cycle."""
    time, vdd, vddl, half = waves["time"], plan.corner.vdd, plan.vddl, plan.half
    start, stop = LEAD, LEAD + 2 * half
    output = waves["v(y_0)"]
    settled(time, output, 0.0, vdd, start, f"{device.name} energy cycle, in the DC state")
    settled(time, output, vdd, vdd, LEAD + half, f"{device.name} energy cycle, has not settled after A rises")
    settled(time, output, 0.0, vdd, stop, f"{device.name} energy cycle, has not settled after A falls")
    draws = {"VDD": (-waves["i(vvdd_0)"], vdd)}
    if device.has_vddl:
        draws["VDDL"] = (waves["i(vcore_0)"], vddl)
    energy = {}
    for supply, (drawn, volts) in draws.items():
        standing = np.mean([currents[state][supply] for state in STATES])
        energy[supply] = cycle_energy(time, drawn, volts, start, stop, standing)
    source = measure.charge(time, waves["v(a_0)"] * -waves["i(va_0)"], start, stop)
    return energy, source


def measure_device(device, plan, runs):
    """Delays, energy per cycle and static currents of one device at one corner from its three runs."""
    record = {}
    try:
        record |= measure_delays(read_results(runs["delays"]), plan, device.name)
        currents = measure_static(read_results(runs["static"]), plan.corner, device)
        energy, source = measure_energy(read_results(runs["energy"]), plan, device, currents)
    except (measure.MeasureError, QaError, KeyError) as error:
        raise ComparisonError(f"{plan.corner.name} {device.name}: {error}") from None
    record["static_na"] = {state: {supply: amps / NA for supply, amps in draws.items()}
                           for state, draws in currents.items()}
    record["energy_fj"] = {supply: joules / FJ for supply, joules in energy.items()}
    record["energy_total_fj"] = sum(energy.values()) / FJ
    record["input_energy_fj"] = source / FJ
    return record


# VDDL sweep

def sweep_checks(waves, corner, vddl, sweep):
    """Y of both instances just before its edge and step_ns after it, against the rails of the conversion."""
    time, checks = waves["time"], []
    for index, rising in enumerate(char_bench.EDGES):
        wave = waves[f"v(y_{index})"]
        before, after = (0.0, corner.vdd) if rising else (corner.vdd, 0.0)
        checks.append(vddl_sweep.Check(f"x{index} A {'rising' if rising else 'falling'}, Y",
                                       measure.sample(time, wave, vddl_sweep.LEAD),
                                       measure.sample(time, wave, sweep.stop), before, after))
    return checks


def lowest_vddl(converts, settings, highest):
    """Bisection of hardlib.qa.vddl_sweep over [lowest_vddl_v, highest] with converts(vddl) judging one point."""
    return vddl_sweep.bisect(lambda vddls: [converts(vddl) for vddl in vddls], settings.lowest_vddl, highest,
                             settings.steps)


def sweep_plan(corner, workers):
    """The project's conversion plan of mvh_lsefls_x1 at a corner: the Liberty's first slew, max_capacitance on Y
    and the cell's step_ns, from hardlib.qa.vddl_sweep."""
    settings = vddl_sweep.read_settings()
    liberty = Path(str(LIBERTY).format(corner=corner.name))
    environment = bench.Environment(PREFIX, corner, tuple(spice.model_lines(corner)), NETLIST, liberty, OUT, workers)
    plan = vddl_sweep.plan_of(environment, environment.cell(CELL), settings.entry(CELL))
    return settings, plan


def sweep_device(device, corner, settings, sweep, folder, workers):
    """Lowest working VDDL of one device at one corner, point by point."""
    numbers = itertools.count()

    def converts(vddl):
        run = sweep_deck(device, corner, sweep, vddl, Path(folder) / f"point_{next(numbers):02d}")
        spice.run_all([run], workers, PREFIX)
        checks = sweep_checks(read_results(run), corner, vddl, sweep)
        problems = vddl_sweep.failures(checks, corner.vdd)
        shown = "; ".join(f"{check.label} {check.before:.4f} V before, {check.after:.4f} V after" for check in checks)
        say(f"{corner.name} {device.name} VDDL {vddl:.5f} V {'does not convert' if problems else 'converts'}: {shown}")
        return not problems

    highest = corner.volts("VDDL")
    try:
        found = lowest_vddl(converts, settings, highest)
    except QaError as error:
        raise ComparisonError(f"{corner.name} {device.name}: {error}") from None
    low, high = found.bracket
    say(f"{corner.name} {device.name} " + (f"converts at the sweep's floor, {high:g} V" if found.at_lowest else
                                           f"converts at {high:.5f} V and not at {low:.5f} V"))
    return {"lowest_vddl_v": found.least, "bracket_v": [low, high], "at_floor": found.at_lowest,
            "sweep_points": next(numbers)}


def sweep_all(jobs, workers):
    """Run the bisections side by side; each takes its share of the workers."""
    share = max(1, workers // len(jobs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(sweep_device, *job, share) for job in jobs]
        return [future.result() for future in futures]


# Run

def say(text):
    spice.say(text, PREFIX)


def compare(out, corner_names=CORNERS, workers=None):
    """Run both devices at each corner; return their figures and the run's facts."""
    started = time.monotonic()
    count = workers or spice.workers()
    settings = config.load_settings()
    corners = [config.pick_corner(config.load_corners(), name) for name in corner_names]
    devices = [extracted_device(), kit_device()]
    kit = devices[1].kit
    area, width, height = lef_area()
    kit_layout = study.kit_area()
    areas = {CELL: area, kit.name: kit_layout["area_um2"]}
    say(f"{CELL} from {NETLIST.relative_to(tech.ROOT)}, {area:.2f} um2; {kit.name} from {kit.path}, "
        f"{kit_layout['area_um2']:.2f} um2")

    # Plan each corner
    plans, sweeps = {}, {}
    for corner in corners:
        plans[corner.name] = plan = corner_plan(corner, settings)
        sweeps[corner.name] = sweep_plan(corner, count)
        say(f"{corner.name}: VDD {corner.vdd:g} V, VDDL {plan.vddl:g} V, slew {plan.point.slew_ns:.4g} ns (ramp "
            f"{plan.ramp / NS:.4g} ns), load {plan.point.load_pf * 1e3:.4g} fF, each edge settles for "
            f"{plan.settle / NS:g} ns")

    # Run the delay, energy and static decks
    runs = {}
    for corner in corners:
        for device in devices:
            folder = Path(out) / corner.name / device.name
            runs[corner.name, device.name] = {
                "delays": delay_deck(device, plans[corner.name], folder / "delays"),
                "energy": energy_deck(device, plans[corner.name], folder / "energy"),
                "static": static_deck(device, corner, folder / "static")}
    flat = [run for group in runs.values() for run in group.values()]
    say(f"running {len(flat)} decks on {count} workers")
    spice.run_all(flat, count, PREFIX)
    figures = {corner.name: {device.name: measure_device(device, plans[corner.name], runs[corner.name, device.name])
                             for device in devices} for corner in corners}
    for corner in corners:
        for device in devices:
            record = figures[corner.name][device.name]
            say(f"{corner.name} {device.name}: rise {record['delay_rise_ns']:.4f} ns, fall "
                f"{record['delay_fall_ns']:.4f} ns, energy {record['energy_total_fj']:.1f} fJ per cycle")

    # Find the lowest working VDDL
    jobs = []
    for corner in corners:
        settings_sweep, sweep = sweeps[corner.name]
        for device in devices:
            jobs.append((device, corner, settings_sweep, sweep, Path(out) / corner.name / device.name / "sweep"))
    say(f"bisecting VDDL for {len(jobs)} device and corner pairs, {max(1, count // len(jobs))} workers each")
    for job, found in zip(jobs, sweep_all(jobs, count)):
        figures[job[1].name][job[0].name] |= found

    facts = {"corners": corners, "plans": plans, "sweeps": {name: plan for name, (_, plan) in sweeps.items()},
             "sweep_settings": sweeps[corners[0].name][0], "areas": areas, "lef_size": (width, height),
             "kit_layout": kit_layout, "kit": kit, "workers": count, "seconds": time.monotonic() - started,
             "runs": len(flat) + sum(figures[corner.name][device.name]["sweep_points"]
                                     for corner in corners for device in devices)}
    return figures, facts


# Report

def table(head, rows):
    return study.table(head, rows)


def nanoamps(value):
    return f"{value + 0.0:.3g}"


def vddl_cell(record, sweep_settings):
    if record["at_floor"]:
        return f"{sweep_settings.lowest_vddl:g} or lower"
    return f"{record['lowest_vddl_v']:.3f}"


def corner_rows(corner, figures, plan, areas, sweep_settings):
    """The rows of one corner's table, one column for each device."""
    names = list(figures)
    kit_name = names[1]

    def row(label, pick):
        return [label] + [pick(name, figures[name]) for name in names]

    def energy(supply):
        def pick(name, record):
            value = record["energy_fj"].get(supply)
            return "no VDDL pin" if value is None else f"{value:.1f}"
        return pick

    def current(supply, state):
        def pick(name, record):
            value = record["static_na"][state].get(supply)
            return "no VDDL pin" if value is None else nanoamps(value)
        return pick

    drive = f"{plan.point.slew_ns:.3f} ns, {plan.point.load_pf * 1e3:.2f} fF"
    return [
        row("Area (um2)", lambda name, record: f"{areas[name]:.2f}"),
        row("Input slew and load on Y", lambda name, record: drive if name != kit_name else "the same"),
        row("Rising delay (ns)", lambda name, record: f"{record['delay_rise_ns']:.3f}"),
        row("Falling delay (ns)", lambda name, record: f"{record['delay_fall_ns']:.3f}"),
        row("Mean delay (ns)", lambda name, record: f"{record['delay_mean_ns']:.3f}"),
        row("Energy per cycle from VDD (fJ)", energy("VDD")),
        row("Energy per cycle from VDDL (fJ)", energy("VDDL")),
        row("Energy per cycle, total (fJ)", lambda name, record: f"{record['energy_total_fj']:.1f}"),
        row("Static current from VDD, A low (nA)", current("VDD", "low")),
        row("Static current from VDD, A high (nA)", current("VDD", "high")),
        row("Static current from VDDL, A low (nA)", current("VDDL", "low")),
        row("Static current from VDDL, A high (nA)", current("VDDL", "high")),
        row("Lowest working VDDL (V)", lambda name, record: vddl_cell(record, sweep_settings)),
    ]


def percent(value, reference):
    return f"{(value / reference - 1) * 100:+.2f}%"


def liberty_rows(figures, plans):
    """mvh_lsefls_x1 against its own Liberty at the same entry, for each corner."""
    rows = []
    for name, plan in plans.items():
        record, point = figures[name][CELL], plan.point
        energy = (point.rise_power_pj + point.fall_power_pj) * PJ + plan.load * plan.corner.vdd ** 2
        rows += [[name, "Rising delay (cell_rise)", f"{point.cell_rise_ns:.3f} ns",
                  percent(record["delay_rise_ns"], point.cell_rise_ns)],
                 [name, "Falling delay (cell_fall)", f"{point.cell_fall_ns:.3f} ns",
                  percent(record["delay_fall_ns"], point.cell_fall_ns)],
                 [name, "Energy per cycle (rise_power + fall_power + C VDD2)", f"{energy / FJ:.1f} fJ",
                  percent(record["energy_total_fj"], energy / FJ)]]
    return rows


def write_report(path, figures, facts, command, source):
    """The user-guide page of one run."""
    corners, plans, sweeps = facts["corners"], facts["plans"], facts["sweeps"]
    sweep_settings, kit, layout = facts["sweep_settings"], facts["kit"], facts["kit_layout"]
    width, height = facts["lef_size"]
    first = plans[corners[0].name]
    entry = sweep_settings.entry(CELL)
    widths = [f"{(corner.volts('VDDL') - sweep_settings.lowest_vddl) / 2 ** sweep_settings.steps * 1e3:.1f} mV wide "
              f"at {corner.name}" for corner in corners]
    rails = [rail for rail, _ in layout["rails"]]
    thin = ", ".join(kit.thin)
    lines = [
        f"# {CELL} beside the kit's {KIT_CELL}",
        "",
        f"This page is generated by {GENERATOR} with `{command}`; do not edit it. The run used {source.text}. "
        f"It took {facts['seconds']:.0f} s for {facts['runs']} ngspice runs on {facts['workers']} workers.",
        "",
        f"The page sets the drawn EF-LS shifter {CELL} beside {KIT_CELL}, the low-to-high level shifter of the kit's "
        f"sg13g2_io library. Both devices run on the same decks at each corner. You can run it again with "
        f"`python -m hardlib.study.levelup --report doc/levelup.md`. Add `--corner tt` to run one corner, and "
        f"`--out` to put the decks somewhere other than {OUT}.",
        "",
        "## What was run",
        "",
        f"{CELL} is its extracted netlist, {NETLIST.relative_to(tech.ROOT)}, as `signoff extract` writes it. "
        f"{KIT_CELL} is read from the kit's netlist ({study.IO_NETLIST}), with vdd on VDDL, iovdd on VDD, i on A "
        f"and o on Y. Its current from VDDL is read through a sense source between VDDL and vdd, and its "
        f"cross-coupled pair gets a .nodeset at its state with A at rest, as hardlib.study.sizing_efls sets it up. "
        f"The corners come from signoff/hardlib.limits.toml, and VDDL is each corner's vddl parameter. The "
        f"netlist, the Liberty files and the LEF of {CELL} are read from build/ as they stood at the run.",
        "",
        *table(["Corner", "Models", "VDD (V)", "VDDL (V)", "Temperature (C)"],
               [[corner.name, f"mos_{corner.process}", f"{corner.vdd:g}", f"{corner.volts('VDDL'):g}",
                 f"{corner.temp:g}"] for corner in corners]),
        "",
        f"A is a straight ramp from 0 V to VDDL that lasts the slew divided by 0.8, as the characteriser drives an "
        f"input. The slew is entry {INDEX} of the slew index of {CELL} in its Liberty at that corner "
        f"(build/lib/mvh_CORNER.lib), and Y carries entry {INDEX} of its load index. Each edge starts 0.1 ns into "
        f"the run from a DC operating point and is followed for {first.settle / NS:g} ns after the ramp, the "
        f"characteriser's settling time of {CELL}.",
        "",
        *table(["Figure", "How it is measured"], [
            ["Rising and falling delay", "A at VDDL/2 to Y at VDD/2, each edge in its own instance, the rising one "
                                         "from the DC state with A low and the falling one from the DC state with A "
                                         f"high. Y must rest within {SETTLED:.0%} of VDD of its rail before the edge "
                                         "and end within it of the other rail, or the run fails"],
            ["Energy per cycle", "one instance from the DC state with A low; A rises, holds, falls and holds again, "
                                 "each hold as long as the settling time, and Y must settle after each edge. The "
                                 "energy from VDD and from VDDL (the kit cell's vdd) over the cycle, less the static "
                                 "power times the cycle length. A sits above VDDL/2 for half the cycle, so the static "
                                 "power is the mean of the two states of the static figure"],
            ["Static current", "a DC operating point (.op) with A held low and held high at the corner's VDDL and Y "
                               "open, as hardlib.qa.static takes it. An operating point that ngspice finds only by "
                               "its transient fallback fails"],
            ["Lowest working VDDL", f"bisection from {sweep_settings.lowest_vddl:g} V to the corner's VDDL in "
                                    f"{sweep_settings.steps} steps (benches/vddl_sweep.toml), with hardlib.qa."
                                    f"vddl_sweep's search and rule. At each point both edges start from their DC "
                                    f"state, and Y must lie within {vddl_sweep.TOLERANCE:.0%} of VDD of its rail "
                                    f"before the edge and of the other rail {entry.step / NS:g} ns after it (step_ns "
                                    f"of {CELL})"],
            ["Area", f"{CELL}: the SIZE of build/lef/{CELL}.lef, {width:g} um by {height:g} um. {KIT_CELL}: its "
                     f"Metal1 width, {layout['width_um']:.2f} um, times the distance between its outermost supply "
                     f"rails ({rails[0]} and {rails[-1]}), {layout['height_um']:.2f} um, in the kit's GDS, as "
                     "hardlib.study.sizing_efls reads it"],
        ]),
        "",
        "The VDDL sweep drives both devices as the project's sweep drives the EF-LS: a ramp of the first slew of "
        f"the Liberty over 0.8 and max_capacitance of {CELL} on Y. "
        + "The ramp and load are "
        + ", and ".join(f"{plan.ramp * 1e12:.1f} ps into {dict(plan.loads)['Y'] / FF:.1f} fF at {name}"
                        for name, plan in sweeps.items())
        + f". After {sweep_settings.steps} steps the bracket is {' and '.join(widths)}, and the table gives its "
        "upper end, the least VDDL found to convert. hardlib.qa.vddl_sweep's deck and result reader take a cell of "
        f"cells/library.toml, which {KIT_CELL} is not, so this tool writes its own two-instance deck and reuses the "
        "bench's plan, check and bisection.",
        "",
        "The energy drawn from the source of A is not counted, as a driver on VDDL would give it. Over the cycle "
        "that source gives "
        + "; ".join(f"{figures[corner.name][CELL]['input_energy_fj']:.1f} fJ to {CELL} and "
                    f"{figures[corner.name][KIT_CELL]['input_energy_fj']:.1f} fJ to {KIT_CELL} at {corner.name}"
                    for corner in corners) + ".",
        "",
        "## Results",
        "",
    ]
    for corner in corners:
        lines += [f"### {corner.name}", "",
                  *table(["Figure", CELL, KIT_CELL],
                         corner_rows(corner, figures[corner.name], plans[corner.name], facts["areas"],
                                     sweep_settings)), ""]
    lines += [
        "## Supplies",
        "",
        f"{KIT_CELL} holds {COUNTS.get(len(kit.thin), len(kit.thin))} thin-oxide devices ({thin}), an input "
        "inverter that runs from its vdd pin, which takes VDDL. The cell therefore needs a VDDL pin and a VDDL "
        f"rail where it is placed. {CELL} has no VDDL pin, as it takes its input swing from A alone, and draws "
        "from VDD only, so its VDDL rows read \"no VDDL pin\".",
        "",
        "## Against the Liberty",
        "",
        f"You can set the figures of {CELL} beside its Liberty at the same entry. The Liberty's energy per cycle "
        "is the rise_power plus the fall_power of pin Y, plus the load's C VDD2, which the rise_power leaves out. "
        "The difference is this page's figure against the Liberty's. tests/test_study_levelup.py checks the "
        "delays within 5% and the energy within 10% at tt.",
        "",
        "The two energies are not taken from the same states. Each Liberty edge starts from its DC state, while the "
        f"falling edge of the cycle here starts {first.settle / NS:g} ns after the rising one. The virtual supply V "
        f"of {CELL} falls slowly towards its DC level after A rises, so at the falling edge it still lies above "
        "that level, and MP1 then draws less charge from VDD to pull it back up. This is why the cycle can take "
        "less energy than the two Liberty edges.",
        "",
        *table(["Corner", "Figure", "Liberty", "Difference"], liberty_rows(figures, plans)),
        "",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def results_record(figures, facts, command, source):
    plans = facts["plans"]
    return {"generator": GENERATOR, "command": command, **source.record(),
            "workers": facts["workers"], "seconds": facts["seconds"], "areas_um2": facts["areas"],
            "corners": {name: {"slew_ns": plan.point.slew_ns, "load_pf": plan.point.load_pf,
                               "ramp_ns": plan.ramp / NS, "settle_ns": plan.settle / NS, "devices": figures[name]}
                        for name, plan in plans.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hardlib.study.levelup",
                                     description=f"Run {CELL} and the kit's {KIT_CELL} on the same decks")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="a corner to run; give it again for more (default: tt and ss)")
    parser.add_argument("--out", default=str(OUT), help="folder of the runs and results.json")
    parser.add_argument("--report", default=str(REPORT), help="the page to write")
    parser.add_argument("--workers", type=int,
                        help="ngspice processes at once (default: the cores this process may use)")
    given = sys.argv[1:] if argv is None else argv
    arguments = parser.parse_args(given)
    command = shlex.join(["python", "-m", "hardlib.study.levelup", *given])
    corners = tuple(name for name in CORNERS if name in (arguments.corner or CORNERS))
    try:
        source = read_source(tech.ROOT, READ_PATHS)
        figures, facts = compare(arguments.out, corners, arguments.workers)
        record = results_record(figures, facts, command, source)
        results = Path(arguments.out) / "results.json"
        phases.write(results, record)
        say(f"figures -> {results}")
        write_report(arguments.report, figures, facts, command, source)
    except (tech.TechError, OSError) as error:
        print(f"{PREFIX}: error: {error}", file=sys.stderr, flush=True)
        return 1
    say(f"report -> {arguments.report} ({facts['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
