"""VDDL sweep of the level shifters."""

import dataclasses
import itertools
import sys
from pathlib import Path

from hardlib.char import CharError, measure, spice
from hardlib.char import settings as config
from hardlib.logic import evaluate, states
from hardlib.qa import QaError, bench
from hardlib.qa.netlist import read_subckts

BENCH = "vddl_sweep"
SETTINGS = bench.BENCHES / f"{BENCH}.toml"
SWEPT = "VDDL"
# Y must end within this share of VDD of its rail, as in signoff's logic check
TOLERANCE = 0.10
# Each edge starts this long after the operating point
LEAD = 0.1e-9
POINTS = 1000
# The Liberty writer states capacitance in pF
PICOFARAD = 1e-12


# Settings

@dataclasses.dataclass(frozen=True)
class CellEntry:
    figure: str
    step: float


@dataclasses.dataclass(frozen=True)
class Settings:
    lowest_vddl: float
    steps: int
    cells: dict
    path: Path

    def entry(self, name):
        if name not in self.cells:
            raise QaError(f"{self.path}: no [cell.{name}] table, so {name} has no figure name or step_ns")
        return self.cells[name]


def read_settings(path=SETTINGS):
    """The sweep's range and step count, and each cell's figure name and logic step."""
    path = Path(path)
    data = bench.settings(path.stem, path.parent)
    bench.check_keys(data, ("lowest_vddl_v", "steps", "cell"), str(path))
    lowest = bench.positive(data, "lowest_vddl_v", path)
    steps = bench.count(data, "steps", path)
    cells = {name: CellEntry(entry["figure"], bench.positive(entry, "step_ns", f"{path} [cell.{name}]") * 1e-9)
             for name, entry in bench.cell_entries(data, ("figure", "step_ns"), path).items()}
    return Settings(lowest, steps, cells, path)


# Judgement

@dataclasses.dataclass(frozen=True)
class Check:
    """One output of one instance around its input edge, with the rails it must hold."""

    label: str
    before: float
    after: float
    rail_before: float
    rail_after: float


def within(volts, rail, vdd):
    return abs(volts - rail) <= TOLERANCE * vdd


def failures(checks, vdd):
    """Each way the outputs depart from conversion. An empty list means the cell converts."""
    checks = list(checks)
    if not checks:
        raise QaError("no output was checked, so conversion is undecided")
    problems = []
    for check in checks:
        if not within(check.before, check.rail_before, vdd):
            problems.append(f"{check.label} is {check.before:.4g} V before the edge, not within "
                            f"{TOLERANCE * vdd:.4g} V of {check.rail_before:.4g} V")
        if not within(check.after, check.rail_after, vdd):
            problems.append(f"{check.label} is {check.after:.4g} V at the end of the step, not within "
                            f"{TOLERANCE * vdd:.4g} V of {check.rail_after:.4g} V")
    return problems


class NoConversion(QaError):
    """The cell does not convert at the top of the sweep, so it has no working VDDL."""


@dataclasses.dataclass(frozen=True)
class Sweep:
    """The least VDDL known to convert, and the last bracket (highest failing, least converting)."""

    least: float
    bracket: tuple
    at_lowest: bool


def bisect(converts, lowest, highest, steps):
    """Bisect [lowest, highest] a fixed number of times. converts(points) judges a list of VDDL at once.

    The search assumes that a cell which converts at one VDDL converts at every higher one.
    """
    if not 0 < lowest < highest:
        raise QaError(f"the sweep needs 0 < lowest VDDL < corner VDDL, found {lowest:g} V and {highest:g} V")
    top, bottom = converts([highest, lowest])
    if not top:
        raise NoConversion(f"the cell does not convert at the corner's VDDL of {highest:g} V")
    if bottom:
        return Sweep(lowest, (lowest, lowest), True)

    low, high = lowest, highest
    for _ in range(steps):
        middle = (low + high) / 2
        (converted,) = converts([middle])
        if converted:
            high = middle
        else:
            low = middle
    return Sweep(high, (low, high), False)


# Decks

@dataclasses.dataclass(frozen=True)
class Probe:
    """One instance of the cell: the VDDL input it toggles, which way, and the levels of the other inputs."""

    toggled: str
    rising: bool
    levels: tuple

    @property
    def label(self):
        return f"{self.toggled} {'rising' if self.rising else 'falling'}"


@dataclasses.dataclass(frozen=True)
class Plan:
    """Input ramp, logic step, output loads (output, F) and step limit of one cell at one corner."""

    ramp: float
    step: float
    loads: tuple
    step_limit: int

    @property
    def stop(self):
        return LEAD + self.step


def probes(cell):
    """Two instances for each VDDL input and state of the other inputs, one for each edge."""
    swept = [pin for pin in cell.inputs if cell.supply(pin) == SWEPT]
    if not swept:
        raise QaError(f"{cell.library} cell {cell.name}: no input follows {SWEPT}, so there is nothing to sweep")
    found = []
    for pin in swept:
        others = [other for other in cell.inputs if other != pin]
        for side in states(others):
            found += [Probe(pin, rising, tuple(side.items())) for rising in (True, False)]
    return found


def supply_volts(supply, corner, vddl):
    """A supply at one point of the sweep: VDDL is the swept value, any other the corner's."""
    if supply.upper() == SWEPT:
        return vddl
    try:
        return corner.volts(supply)
    except CharError as error:
        raise QaError(str(error)) from None


def net(cell, port, index):
    return "0" if port in cell.supplies and config.GROUNDS.fullmatch(port) else f"{port.lower()}_{index}"


def instance(cell, corner, vddl, plan, index, probe):
    """One instance from rest: its supplies, a ramp on the toggled input, the others held, and each output loaded."""
    lines = [f"x{index} {' '.join(net(cell, port, index) for port in cell.ports)} {cell.name}"]

    # Power the supplies
    for port in cell.supplies:
        if not config.GROUNDS.fullmatch(port):
            lines.append(f"v{net(cell, port, index)} {net(cell, port, index)} 0 {supply_volts(port, corner, vddl):.9g}")

    # Ramp the toggled input and hold the others
    levels = dict(probe.levels)
    for pin in cell.inputs:
        high, node = supply_volts(cell.supply(pin), corner, vddl), net(cell, pin, index)
        if pin == probe.toggled:
            start, end = (0.0, high) if probe.rising else (high, 0.0)
            points = [(0, start), (LEAD, start), (LEAD + plan.ramp, end)]
            lines.append(f"v{node} {node} 0 pwl({' '.join(f'{at:.12g} {volts:.9g}' for at, volts in points)})")
        else:
            lines.append(f"v{node} {node} 0 {high if levels[pin] else 0.0:.9g}")

    # Load each output
    loads = dict(plan.loads)
    lines += [f"c{net(cell, pin, index)} {net(cell, pin, index)} 0 {loads[pin]:.9g}" for pin in cell.outputs]
    return lines


def vectors(cell, count):
    return [f"v({output.lower()}_{index})" for index in range(count) for output in cell.outputs]


def deck(environment, cell, plan, vddl, folder):
    """A transient of every probe at one VDDL, each instance starting from its operating point."""
    circuit = [f'.include "{Path(cell.netlist).resolve()}"']
    found = probes(cell)
    for index, probe in enumerate(found):
        circuit += instance(cell, environment.corner, vddl, plan, index, probe)
    return spice.transient(f"{cell.name} VDDL {vddl:.5f} V", folder, environment.corner, circuit, plan.stop,
                           plan.stop / POINTS, vectors(cell, len(found)), plan.step_limit, models=environment.models)


# Results

def read_point(path, cell, corner, vddl, plan):
    """The checks of one VDDL point from its result file, Y just before the edge and at the end of the step."""
    found = probes(cell)
    try:
        waves = spice.read_waves(path, ["time", *vectors(cell, len(found))], plan.stop)
    except CharError as error:
        raise QaError(str(error)) from None
    time = waves["time"]

    checks = []
    for index, probe in enumerate(found):
        levels = dict(probe.levels)
        for output in cell.outputs:
            rails = (0.0, supply_volts(cell.supply(output), corner, vddl))
            before = evaluate(cell.trees[output], {**levels, probe.toggled: 0 if probe.rising else 1})
            after = evaluate(cell.trees[output], {**levels, probe.toggled: 1 if probe.rising else 0})
            wave = waves[f"v({output.lower()}_{index})"]
            checks.append(Check(f"x{index} {probe.label}, {output}", measure.sample(time, wave, LEAD),
                                measure.sample(time, wave, plan.stop), rails[before], rails[after]))
    return checks


# Bench

def plan_of(environment, cell, entry):
    """Ramp from the Liberty's first slew, the step of the settings and max_capacitance on each output."""
    liberty = bench.liberty_cell(environment.liberty, cell.name)
    try:
        characterisation = config.load_settings()
    except CharError as error:
        raise QaError(str(error)) from None
    if not cell.outputs:
        raise QaError(f"{cell.netlist}: {cell.name} has no output to check")
    ramp = bench.first_slew(liberty, cell.outputs[0]) * characterisation.ramp_per_slew
    loads = tuple((pin, bench.pin_figure(liberty, pin, "max_capacitance") * PICOFARAD) for pin in cell.outputs)
    if not ramp < entry.step:
        raise QaError(f"{cell.name}: the input ramp of {ramp * 1e9:.4g} ns does not fit in step_ns "
                      f"{entry.step * 1e9:g}")
    return Plan(ramp, entry.step, loads, characterisation.step_limit)


def sweep_cell(environment, cell, entry, settings):
    corner = environment.corner
    try:
        highest = corner.volts(SWEPT)
    except CharError as error:
        raise QaError(str(error)) from None
    if not settings.lowest_vddl < highest:
        raise QaError(f"{settings.path}: lowest_vddl_v {settings.lowest_vddl:g} V is not under the VDDL of corner "
                      f"{corner.name}, {highest:g} V")
    plan = plan_of(environment, cell, entry)
    loads = ", ".join(f"{pin} {farads * 1e15:.4g} fF" for pin, farads in plan.loads)
    environment.say(f"{cell.name}: VDDL from {settings.lowest_vddl:g} V to {highest:g} V in {settings.steps} steps, "
                    f"ramp {plan.ramp * 1e12:.4g} ps, step {plan.step * 1e9:g} ns, load {loads}")
    numbers, reasons = itertools.count(), {}

    def converts(vddls):
        runs = [deck(environment, cell, plan, vddl, environment.folder / cell.name / f"point_{next(numbers):02d}")
                for vddl in vddls]
        environment.run_all(runs)
        verdicts = []
        for vddl, run in zip(vddls, runs):
            checks = read_point(run.folder / "waves.txt", cell, corner, vddl, plan)
            problems = failures(checks, corner.vdd)
            shown = "; ".join(f"{check.label} {check.before:.4f} V before, {check.after:.4f} V at "
                              f"{plan.stop * 1e9:.4g} ns" for check in checks)
            environment.say(f"{cell.name} VDDL {vddl:.5f} V {'does not convert' if problems else 'converts'}: {shown}")
            reasons[vddl] = problems
            verdicts.append(not problems)
        return verdicts

    try:
        found = bisect(converts, settings.lowest_vddl, highest, settings.steps)
    except QaError as error:
        details = "; ".join(reasons.get(highest, []))
        raise type(error)(f"{cell.name} at {corner.name}: {error}" + (f" ({details})" if details else "")) from None
    if found.at_lowest:
        environment.say(f"{cell.name} converts at the lowest VDDL of the sweep, {settings.lowest_vddl:g} V, "
                        f"so {entry.figure} is that floor and the cell may convert lower still")
    else:
        low, high = found.bracket
        environment.say(f"{cell.name} converts at {high:.5f} V and not at {low:.5f} V "
                        f"({(high - low) * 1e3:.3g} mV after {settings.steps} steps)")
    return found


def cells_in(netlist):
    return list(read_subckts(netlist))


def measure_all(environment):
    settings = read_settings()
    for name in cells_in(environment.netlist):
        entry = settings.entry(name)

        # Report a cell that converts nowhere as a failed figure, so that signoff fails its row
        try:
            found = sweep_cell(environment, environment.cell(name), entry, settings)
        except NoConversion as error:
            environment.say(f"{error}, so {entry.figure} has no value")
            bench.failed(entry.figure)
            continue
        bench.figure(entry.figure, found.least)


def cells_of():
    return list(read_settings().cells)


def main(argv=None):
    return bench.main(BENCH, measure_all, cells_of, argv)


if __name__ == "__main__":
    sys.exit(main())
