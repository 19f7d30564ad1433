"""Characterisation phases: pins, library, limits and tables."""

import dataclasses
import json
import time
from pathlib import Path

import numpy as np

from hardlib import tech
from hardlib.char import CharError, bench, logic, measure, settings as config, spice

GENERATOR = "hardlib/char"
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9

# Pin capacitance is taken at a quick edge into a light load, as the arcs check takes it.
QUICK_SLEW = 50e-12
LIGHT_LOAD = 2e-15

# Fastest edge: a fixed point from a 10 ps start
EDGE_START = 10e-12
EDGE_ITERATIONS = 5
EDGE_TOLERANCE = 0.01

# max_capacitance: a sweep, then refinements that each cut the bracket twelvefold
SWEEP_LOADS = (1e-15, 1e-12, 11)
REFINEMENTS = 2
REFINE_POINTS = 11
LOAD_TOLERANCE = 0.01

# Settling time after each edge, in multiples of max_transition. Sweep loads reach far past max_capacitance.
# A cell's settle_ns in the settings file raises it for that cell.
SETTLE = 5
SWEEP_SETTLE = 40


@dataclasses.dataclass
class Context:
    settings: config.Settings
    corners: dict
    library: dict
    library_path: Path
    netlists: Path
    out: Path
    workers: int

    def cell(self, name):
        return config.load_cell(name, self.netlists, self.library_path, self.library)

    def corner(self, name):
        return config.pick_corner(self.corners, name)

    def folder(self, corner, cell, run):
        return self.out / corner.name / cell.name / run

    def settle(self, cell, factor=SETTLE):
        """Settling time after an edge of the cell: factor times max_transition, or the cell's settle_ns if greater."""
        own = self.settings.cell_settle_ns(cell.name)
        return max(factor * self.settings.max_transition_ns, own or 0) * NS


def make_context(out="build/char", netlists="build/extracted", library=config.LIBRARY, settings=config.SETTINGS,
                 limits=config.LIMITS, workers=None):
    chosen, cells = config.load_settings(settings), config.load_library(library)
    strangers = sorted(name for name, _ in chosen.settle_ns if name not in cells)
    if strangers:
        raise CharError(f"{settings}: [cell] names {', '.join(strangers)}, which {library} does not hold")
    return Context(chosen, config.load_corners(limits), cells, Path(library), Path(netlists), Path(out),
                   workers or spice.workers())


# Paths

def pins_path(out, corner, name):
    return Path(out) / corner / f"{name}.pins.json"


def library_path(out, corner):
    return Path(out) / corner / "library.json"


def limits_path(out, name):
    return Path(out) / f"{name}.limits.json"


def tables_path(out, corner, name):
    return Path(out) / corner / f"{name}.json"


# Records

def rounded(value):
    if isinstance(value, float):
        return measure.significant(value)
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    return value


def text_of(record):
    return json.dumps(rounded(record), indent=2) + "\n"


def write(path, record, only_changed=False):
    """Write a record; with only_changed, leave an identical file untouched."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    content = text_of(record)
    if only_changed and path.is_file() and path.read_text() == content:
        return False
    path.write_text(content)
    return True


def read(path, corner=None, cell=None):
    """A record this package wrote, checked against the corner and cell it is read for."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: not found; run its phase first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict) or record.get("generator") != GENERATOR:
        raise CharError(f"{path}: not written by {GENERATOR}")
    if corner is not None and record.get("corner") != rounded(corner.record()):
        raise CharError(f"{path}: written for corner {record.get('corner')}, not {corner.record()}")
    if cell is not None and record.get("cell") != cell:
        raise CharError(f"{path}: holds cell {record.get('cell')}, not {cell}")
    return record


def field(record, key, path):
    if key not in record:
        raise CharError(f"{path}: no '{key}'")
    return record[key]


def netlist_name(cell):
    path = cell.netlist.resolve()
    return str(path.relative_to(tech.ROOT)) if path.is_relative_to(tech.ROOT) else str(path)


def header(cell, corner):
    return {"generator": GENERATOR, "cell": cell.name, "kind": cell.kind, "corner": corner.record(),
            "netlist": netlist_name(cell)}


# Picks

def pin_capacitance(values):
    """The greatest charge over swing of a pin over its side states."""
    return measure.greatest(values, lambda value: value, "side state")


def least_capacitance(candidates):
    """(where, pF) of the least input capacitance in the library."""
    return measure.least(candidates, lambda item: item[1], "input pin")


def fastest(candidates):
    """(where, s) of the fastest output edge."""
    return measure.least(candidates, lambda item: item[1], "output edge")


def smaller_load(candidates):
    """(where, F) of the least load that brings an output to max_transition."""
    return measure.least(candidates, lambda item: item[1], "output edge")


def slowest_side(candidates):
    """(when, tables) of the side state with the greatest delays over its tables."""
    return measure.greatest(candidates, lambda item: float(np.sum(item[1]["cell_rise_ns"]) + np.sum(item[1]["cell_fall_ns"])),
                            "side state")


# Phase 1: input pin capacitance

def pins(context, name, corner_name):
    started = time.monotonic()
    cell, corner = context.cell(name), context.corner(corner_name)
    config.check_supplies(cell, corner)
    record = header(cell, corner) | {"slew_ns": QUICK_SLEW / NS, "load_pf": LIGHT_LOAD / PF, "pins": {}}
    loads = tuple((pin, LIGHT_LOAD) for pin in cell.outputs)
    runs = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        probes = [bench.Probe(pin, tuple(state.items()), loads) for state in logic.states(others)]
        runs.append(bench.edges(f"{corner.name} {cell.name} pin {pin}", context.folder(corner, cell, f"pin_{pin}"),
                                cell, corner, context.settings, probes, QUICK_SLEW, context.settle(cell)))
    spice.run_all(runs, context.workers)

    for pin, run in zip(cell.inputs, runs):
        low, high = cell.rails(pin, corner)
        found = bench.measure_edges(run, cell, corner, context.settings)
        rise = pin_capacitance([edges[0]["input_charge"] / (high - low) for edges in found])
        fall = pin_capacitance([-edges[1]["input_charge"] / (high - low) for edges in found])
        if min(rise, fall) <= 0:
            raise CharError(f"{run.deck}: pin {pin} draws no charge on an edge ({rise:.4g} F rising, {fall:.4g} F falling)")
        record["pins"][pin] = {"direction": "input", "supply": cell.supply(pin), "capacitance_pf": (rise + fall) / 2 / PF,
                               "rise_capacitance_pf": rise / PF, "fall_capacitance_pf": fall / PF}
    for pin in cell.outputs:
        record["pins"][pin] = {"direction": "output", "supply": cell.supply(pin), "function": cell.functions[pin]}
    path = pins_path(context.out, corner.name, cell.name)
    write(path, record)
    spice.say(f"{corner.name} {cell.name} pins -> {path} ({time.monotonic() - started:.1f} s)")
    return record


# Phase 2: library figures

def arc_cases(cell):
    """(arc, side state) pairs of a cell."""
    return [(arc, side) for arc in cell.arcs() for side in arc.side_states]


def arc_probes(cell, cases, other_load):
    """A probe for each (arc, side state, load), watching the arc's output; other outputs take other_load.
    Inputs outside the arc's function are held at 0."""
    probes = []
    for arc, side, load in cases:
        levels = tuple((pin, dict(side).get(pin, 0)) for pin in cell.inputs if pin != arc.related)
        loads = tuple((pin, load if pin == arc.pin else other_load) for pin in cell.outputs)
        probes.append(bench.Probe(arc.related, levels, loads, arc.pin))
    return probes


def fastest_edge(context, corner, cells, load):
    """The output slew that reproduces itself through the library's fastest arc."""
    slew, history = EDGE_START, [EDGE_START]
    logic_cells = [cell for cell in cells if arc_cases(cell)]
    if not logic_cells:
        raise CharError("the library has no arc to find its fastest edge")
    for iteration in range(1, EDGE_ITERATIONS + 1):
        runs = []
        for cell in logic_cells:
            probes = arc_probes(cell, [(arc, side, load) for arc, side in arc_cases(cell)], load)
            runs.append(bench.edges(f"{corner.name} {cell.name} fastest edge {iteration} at {slew / NS * 1e3:.4g} ps",
                                    context.folder(corner, cell, f"edge_{iteration}"), cell, corner, context.settings,
                                    probes, slew, context.settle(cell)))
        spice.run_all(runs, context.workers)
        candidates = []
        for cell, run in zip(logic_cells, runs):
            for probe, edges in zip(run.probes, bench.measure_edges(run, cell, corner, context.settings)):
                candidates += [(f"{cell.name} {probe.toggled}->{probe.watch}", edge["slew"]) for edge in edges
                               if edge["output_rising"] is not None]
        where, slew = fastest(candidates)
        history.append(slew)
    if abs(history[-1] - history[-2]) > EDGE_TOLERANCE * history[-1]:
        raise CharError(f"{corner.name}: fastest edge did not settle within {EDGE_TOLERANCE:.0%} in {EDGE_ITERATIONS} "
                        f"iterations ({', '.join(f'{value / NS:.4g}' for value in history)} ns)")
    return slew, where, history


def library(context, corner_name, names=None):
    """Library figures over the named cells, by default every cell of the library."""
    started = time.monotonic()
    corner = context.corner(corner_name)
    cells = [context.cell(name) for name in names or context.library]
    candidates = []
    for cell in cells:
        config.check_supplies(cell, corner)
        path = pins_path(context.out, corner.name, cell.name)
        record = read(path, corner, cell.name)
        found = field(record, "pins", path)
        for pin in cell.inputs:
            entry = field(found, pin, path)
            candidates.append((f"{cell.name}/{pin}", min(field(entry, "rise_capacitance_pf", path),
                                                           field(entry, "fall_capacitance_pf", path))))
    least_pin, least = least_capacitance(candidates)
    slew, fastest_arc, history = fastest_edge(context, corner, cells, least * PF)
    maximum = context.settings.max_transition_ns
    record = {
        "generator": GENERATOR, "corner": corner.record(), "library": context.settings.name,
        "min_capacitance_pf": least, "min_capacitance_pin": least_pin,
        "fastest_edge_ns": slew / NS, "fastest_edge_arc": fastest_arc,
        "fastest_edge_iterations_ns": [value / NS for value in history],
        "max_transition_ns": maximum,
        "slews_ns": measure.geometric(slew / NS, maximum, context.settings.slews, f"{corner.name} slew index"),
    }
    path = library_path(context.out, corner.name)
    changed = write(path, record, only_changed=True)
    spice.say(f"{corner.name} library -> {path} ({'written' if changed else 'unchanged'}, {time.monotonic() - started:.1f} s)")
    return record


# Phase 3: max_capacitance

def bracket(points, target, what):
    """The neighbouring (load, slew) pair whose slews straddle the target; loads ascending."""
    for (load, slew), (next_load, next_slew) in zip(points, points[1:]):
        if next_load <= load:
            raise CharError(f"{what}: loads do not rise")
        if slew < target <= next_slew:
            return (load, slew), (next_load, next_slew)
    if points[0][1] >= target:
        raise CharError(f"{what}: slew {points[0][1] / NS:.4g} ns already reaches {target / NS:.4g} ns at {points[0][0] / PF:.4g} pF")
    raise CharError(f"{what}: slew stays under {target / NS:.4g} ns up to {points[-1][0] / PF:.4g} pF")


def crossing_load(low, high, target):
    (load, slew), (next_load, next_slew) = low, high
    return load + (target - slew) * (next_load - load) / (next_slew - slew)


def find_max_capacitance(context, name, corner_name=None):
    """{output: {"rise" or "fall": (where, F)}} of the least load at which the output's slew, driven at
    max_transition, reaches max_transition, and the corner used."""
    cell = context.cell(name)
    corner = context.corner(corner_name or context.settings.max_capacitance_corner)
    target = context.settings.max_transition_ns * NS
    cases = arc_cases(cell)

    def when(index):
        side = logic.when(dict(cases[index][1]))
        return f" when {side}" if side else ""

    # Sweep each case, one deck each
    sweep = list(np.geomspace(*SWEEP_LOADS))
    runs = []
    for index, (arc, side) in enumerate(cases):
        probes = arc_probes(cell, [(arc, side, load) for load in sweep], LIGHT_LOAD)
        runs.append(bench.edges(f"{corner.name} {cell.name} max_capacitance {arc.label}{when(index)} sweep",
                                context.folder(corner, cell, f"limit_c{index}_sweep"), cell, corner, context.settings,
                                probes, target, context.settle(cell, SWEEP_SETTLE)))
    spice.run_all(runs, context.workers)
    known, decks = {}, {}
    for index, run in enumerate(runs):
        found = bench.measure_edges(run, cell, corner, context.settings)
        for rising in (True, False):
            known[index, rising] = [(load, edge["slew"]) for load, edges in zip(sweep, found)
                                    for edge in edges if edge["output_rising"] is rising]
            decks[index, rising] = run.deck

    # Refine each case and output direction inside its bracket
    for round_number in range(REFINEMENTS + 1):
        tracks = {}
        for key, points in known.items():
            arc = cases[key[0]][0]
            low, high = bracket(sorted(points), target, f"{decks[key]}: {arc.label}{when(key[0])}")
            known[key], tracks[key] = [low, high], list(np.linspace(low[0], high[0], REFINE_POINTS + 2)[1:-1])
        if round_number == REFINEMENTS:
            break
        runs = []
        for (index, rising), loads in tracks.items():
            arc, side = cases[index]
            direction = "rise" if rising else "fall"
            probes = arc_probes(cell, [(arc, side, load) for load in loads], LIGHT_LOAD)
            runs.append(bench.edges(f"{corner.name} {cell.name} max_capacitance {arc.label}{when(index)} {direction} "
                                    f"refinement {round_number + 1}",
                                    context.folder(corner, cell, f"limit_c{index}_{direction}_{round_number + 1}"),
                                    cell, corner, context.settings, probes, target, context.settle(cell)))
        spice.run_all(runs, context.workers)
        for key, run in zip(tracks, runs):
            found = bench.measure_edges(run, cell, corner, context.settings)
            known[key] += [(load, edge["slew"]) for load, edges in zip(tracks[key], found)
                           for edge in edges if edge["output_rising"] is key[1]]
            decks[key] = run.deck

    # Interpolate inside the last bracket
    found = {pin: {True: [], False: []} for pin in cell.outputs}
    for (index, rising), (low, high) in known.items():
        arc = cases[index][0]
        load = crossing_load(low, high, target)
        if high[0] - low[0] > LOAD_TOLERANCE * load:
            raise CharError(f"{decks[index, rising]}: {arc.label}{when(index)} max_capacitance bracket {low[0] / PF:.5g} to "
                            f"{high[0] / PF:.5g} pF is wider than {LOAD_TOLERANCE:.0%}")
        found[arc.pin][rising].append((arc.label + when(index), load))
    return {pin: {"rise": smaller_load(edges[True]), "fall": smaller_load(edges[False])} for pin, edges in found.items()}, corner


def limits(context, name):
    started = time.monotonic()
    cell = context.cell(name)
    corner = context.corner(context.settings.max_capacitance_corner)
    config.check_supplies(cell, corner)
    record = header(cell, corner) | {"max_transition_ns": context.settings.max_transition_ns, "outputs": {}}
    if cell.outputs:
        found, _ = find_max_capacitance(context, name, corner.name)
        for pin, edges in found.items():
            (rise_where, rise), (fall_where, fall) = edges["rise"], edges["fall"]
            where, load = smaller_load([(f"{rise_where} rising", rise), (f"{fall_where} falling", fall)])
            record["outputs"][pin] = {"max_capacitance_pf": load / PF, "rise_max_capacitance_pf": rise / PF,
                                      "fall_max_capacitance_pf": fall / PF, "limited_by": where}
    path = limits_path(context.out, cell.name)
    write(path, record)
    spice.say(f"{corner.name} {cell.name} limits -> {path} ({time.monotonic() - started:.1f} s)")
    return record


# Phase 4: tables

def arc_tables(run_list, cell, corner, context, arc, loads):
    """Delay, slew and energy tables [slew][load] of one arc in one side state."""
    tables = {key: [] for key in ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns",
                                  "rise_energy_pj", "fall_energy_pj")}
    swing = np.ptp(cell.rails(arc.pin, corner))
    for run in run_list:
        rows = {key: [] for key in tables}
        for probe, load, edges in zip(run.probes, loads, bench.measure_edges(run, cell, corner, context.settings)):
            by_direction = {edge["output_rising"]: edge for edge in edges}
            if set(by_direction) != {True, False}:
                raise CharError(f"{run.deck}: {arc.label} does not switch {arc.pin} both ways")
            rise, fall = by_direction[True], by_direction[False]
            rows["cell_rise_ns"].append(rise["delay"] / NS)
            rows["cell_fall_ns"].append(fall["delay"] / NS)
            rows["rise_transition_ns"].append(rise["slew"] / NS)
            rows["fall_transition_ns"].append(fall["slew"] / NS)
            rows["rise_energy_pj"].append((rise["supply_energy"] - load * PF * swing ** 2) / PJ)
            rows["fall_energy_pj"].append(fall["supply_energy"] / PJ)
        for key in tables:
            tables[key].append(rows[key])
    return tables


def tables(context, name, corner_name):
    started = time.monotonic()
    cell, corner = context.cell(name), context.corner(corner_name)
    config.check_supplies(cell, corner)
    record = header(cell, corner) | {"thresholds": context.settings.thresholds,
                                     "max_transition_ns": context.settings.max_transition_ns,
                                     "pins": {}, "arcs": [], "leakage": [], "leakage_mean_nw": None}
    if cell.kind == "tap":
        path = tables_path(context.out, corner.name, cell.name)
        write(path, record)
        spice.say(f"{corner.name} {cell.name} tables -> {path} (a tap cell has no pins)")
        return record

    # Read the earlier phases
    pins_file = pins_path(context.out, corner.name, cell.name)
    pin_record = field(read(pins_file, corner, cell.name), "pins", pins_file)
    library_file = library_path(context.out, corner.name)
    library_record = read(library_file, corner)
    least, slews = (field(library_record, key, library_file) for key in ("min_capacitance_pf", "slews_ns"))
    limits_file = limits_path(context.out, cell.name)
    limit_corner = context.corner(context.settings.max_capacitance_corner)
    limit_record = field(read(limits_file, limit_corner, cell.name), "outputs", limits_file)

    loads = {}
    for pin in cell.inputs:
        entry = field(pin_record, pin, pins_file)
        if field(entry, "supply", pins_file) != cell.supply(pin):
            raise CharError(f"{pins_file}: pin {pin} was measured on {entry['supply']}, but {cell.library} puts it "
                            f"on {cell.supply(pin)}; run pins again")
        record["pins"][pin] = {"direction": "input", "supply": cell.supply(pin)} | {
            key: field(entry, key, pins_file) for key in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf")}
    for pin in cell.outputs:
        minimum = 0.0 if pin in cell.may_stay_open else least
        maximum = field(field(limit_record, pin, limits_file), "max_capacitance_pf", limits_file)
        loads[pin] = measure.load_index(minimum, maximum, least, context.settings.loads, f"{cell.name} {pin} load index")
        record["pins"][pin] = {"direction": "output", "supply": cell.supply(pin), "function": cell.functions[pin],
                               "min_capacitance_pf": minimum, "max_capacitance_pf": maximum}

    # Simulate every arc, side state and slew, with the leakage states beside them
    arcs, runs = cell.arcs(), []
    planned = {}
    for arc in arcs:
        for side_index, side in enumerate(arc.side_states):
            when = logic.when(dict(side)) if len(arc.side_states) > 1 else None
            tag = f"arc_{arc.related}_{arc.pin}" + (f"_w{side_index}" if when else "")
            for slew_index, slew in enumerate(slews):
                probes = arc_probes(cell, [(arc, side, load * PF) for load in loads[arc.pin]], least * PF)
                label = f"{corner.name} {cell.name} arc {arc.label}" + (f" when {when}" if when else "") + f" slew {slew_index}"
                run = bench.edges(label, context.folder(corner, cell, f"{tag}_s{slew_index}"), cell, corner,
                                  context.settings, probes, slew * NS, context.settle(cell))
                planned.setdefault((arc, when), []).append(run)
                runs.append(run)
    states = logic.states(cell.inputs)
    leak_run = bench.leakage(f"{corner.name} {cell.name} leakage", context.folder(corner, cell, "leakage"), cell, corner, states)
    spice.run_all(runs + [leak_run], context.workers)

    # Keep the slowest side state of each arc
    for arc in arcs:
        candidates = [(when, arc_tables(run_list, cell, corner, context, arc, loads[arc.pin]))
                      for (other, when), run_list in planned.items() if other == arc]
        when, chosen = slowest_side(candidates)
        seconds = sum(run.seconds for (other, _), run_list in planned.items() if other == arc for run in run_list)
        count = sum(len(run_list) for (other, _), run_list in planned.items() if other == arc)
        spice.say(f"{corner.name} {cell.name} arc {arc.label}: {count} runs, {seconds:.1f} s of ngspice"
                  + (f", slowest when {when}" if when else ""))
        record["arcs"].append({"pin": arc.pin, "related_pin": arc.related, "timing_type": "combinational",
                               "timing_sense": arc.sense, "when": when, "slews_ns": slews, "loads_pf": loads[arc.pin]}
                              | chosen)

    watts = bench.measure_leakage(leak_run, cell, corner)
    record["leakage"] = [{"when": logic.when(state), "power_nw": power / NW} for state, power in zip(states, watts)]
    record["leakage_mean_nw"] = float(np.mean(watts)) / NW
    path = tables_path(context.out, corner.name, cell.name)
    write(path, record)
    spice.say(f"{corner.name} {cell.name} tables -> {path} ({time.monotonic() - started:.1f} s)")
    return record
