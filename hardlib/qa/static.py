"""Static current bench of the level shifters."""

import dataclasses
import re
import sys
from pathlib import Path

from hardlib import logic
from hardlib.char import CharError, measure, spice
from hardlib.char import settings as config
from hardlib.qa import QaError, bench
from hardlib.qa.netlist import read_subckts

BENCH = "static"
SETTINGS = bench.BENCHES / f"{BENCH}.toml"
INPUT = "A"
NA = 1e-9

# ngspice's default abstol. A state whose supplies together return more than this is refused.
RETURN_TOLERANCE = 1e-12

# When Newton iteration, gmin stepping and source stepping all fail, ngspice 45 takes the state at the end of a
# 10 us transient as the operating point. The virtual supply of a shifter may not have settled by then.
TRANSIENT_OP = re.compile(r"transient op started", re.I)


# Settings

@dataclasses.dataclass(frozen=True)
class CellEntry:
    """A shifter's figure name and the level, 0 or 1, of each input other than A."""

    figure: str
    held: tuple


@dataclasses.dataclass(frozen=True)
class Settings:
    cells: dict
    path: Path

    def entry(self, name):
        if name not in self.cells:
            raise QaError(f"{self.path}: no [cell.{name}] table, so {name} has no figure name")
        return self.cells[name]


def held_levels(entry, where):
    held = entry.get("held")
    if not isinstance(held, dict):
        raise QaError(f"{where}: 'held' must be a table of input levels, found {held!r}")
    for pin, level in held.items():
        if isinstance(level, bool) or not isinstance(level, int) or level not in (0, 1):
            raise QaError(f"{where}: held level of {pin} must be 0 or 1, found {level!r}")
    if INPUT in held:
        raise QaError(f"{where}: 'held' names {INPUT}, which the bench holds low and high itself")
    return tuple(held.items())


def read_settings(path=SETTINGS):
    """Each shifter's figure name and the levels of its other inputs."""
    path = Path(path)
    data = bench.settings(path.stem, path.parent)
    bench.check_keys(data, ("cell",), str(path))
    cells = {name: CellEntry(entry["figure"], held_levels(entry, f"{path} [cell.{name}]"))
             for name, entry in bench.cell_entries(data, ("figure", "held"), path).items()}
    return Settings(cells, path)


# Deck

@dataclasses.dataclass(frozen=True)
class Plan:
    """One instance of a cell for each level of A, every other input held, every output open."""

    cell: config.Cell
    figure: str
    states: tuple
    supplies: tuple
    run: spice.Run


def states(cell, entry, settings_path):
    """The input levels of each instance: A low, then A high, with the held inputs as the settings give them."""
    where = f"{settings_path} [cell.{cell.name}]"
    if INPUT not in cell.inputs:
        raise QaError(f"{cell.library} cell {cell.name}: no input {INPUT} to hold low and high")
    held = dict(entry.held)
    others = [pin for pin in cell.inputs if pin != INPUT]
    missing = [pin for pin in others if pin not in held]
    if missing:
        raise QaError(f"{where}: 'held' gives no level for {', '.join(missing)}")
    unknown = [pin for pin in held if pin not in others]
    if unknown:
        raise QaError(f"{where}: 'held' names {', '.join(unknown)}, which is no other input of {cell.name}")
    return tuple({INPUT: level, **{pin: held[pin] for pin in others}} for level in (0, 1))


def volts(corner, supply):
    try:
        return corner.volts(supply)
    except CharError as error:
        raise QaError(str(error)) from None


def powered(cell, corner):
    """(supply, volts) of each supply port that is not ground."""
    return tuple((port, volts(corner, port)) for port in cell.supplies if not config.GROUNDS.fullmatch(port))


def net(cell, port, index):
    return "0" if port in cell.supplies and config.GROUNDS.fullmatch(port) else f"{port.lower()}_{index}"


def instance(cell, corner, supplies, levels, index):
    """The cell with a source on each supply and input and nothing on its outputs."""
    lines = [f"x{index} {' '.join(net(cell, port, index) for port in cell.ports)} {cell.name}"]
    lines += [f"v{net(cell, port, index)} {net(cell, port, index)} 0 {level:.9g}" for port, level in supplies]
    for pin in cell.inputs:
        level = volts(corner, cell.supply(pin)) if levels[pin] else 0.0
        lines.append(f"v{net(cell, pin, index)} {net(cell, pin, index)} 0 {level:.9g}")
    return lines


def vectors(cell, supplies, count):
    return [f"i(v{port.lower()}_{index})" for index in range(count)
            for port in [*(supply for supply, _ in supplies), *cell.inputs]]


def plan(environment, cell, entry, settings_path):
    """One operating point of both instances of a cell."""
    corner = environment.corner
    found = states(cell, entry, settings_path)
    supplies = powered(cell, corner)
    if not supplies:
        raise QaError(f"{cell.netlist}: {cell.name} has no supply port other than ground to draw current from")
    circuit = [f'.include "{Path(environment.netlist).resolve()}"']
    for index, levels in enumerate(found):
        circuit += instance(cell, corner, supplies, levels, index)
    run = spice.operating_point(f"{corner.name} {cell.name} static", Path(environment.folder) / cell.name, corner,
                                circuit, vectors(cell, supplies, len(found)), models=environment.models)
    return Plan(cell, entry.figure, found, supplies, run)


# Results

@dataclasses.dataclass(frozen=True)
class State:
    """The current that each supply and each input's source gives one instance, in A. A negative draw is a
    current that the cell returns into that source."""

    levels: tuple
    input_volts: float
    draws: tuple
    inputs: tuple

    @property
    def when(self):
        return logic.when(dict(self.levels))

    @property
    def total(self):
        return state_total(self.draws, self.when)

    def sentence(self):
        level = dict(self.levels)[INPUT]
        supplies = ", ".join(f"{supply} {nanoamps(amps)}" + (" returned" if amps < 0 else "")
                             for supply, amps in self.draws)
        sources = ", ".join(f"{pin} {nanoamps(amps)}" for pin, amps in self.inputs)
        return (f"{INPUT} {'high' if level else 'low'} at {self.input_volts:.4g} V (when {self.when}): {supplies}, "
                f"total {nanoamps(self.total)}; input sources, not counted: {sources}")


def nanoamps(amps):
    """A current for a progress line, with no sign on a zero."""
    return f"{amps / NA + 0.0:.4g} nA"


def state_total(draws, when="the state"):
    """The current drawn from the supplies together, in A.

    A supply that returns current counts as zero, so a return into one supply cannot hide a draw from another.
    A state whose supplies return more than they give together is refused, as no cell at rest can do that.
    """
    draws = list(draws)
    if not draws:
        raise QaError(f"{when}: no supply current to add up")
    signed = sum(amps for _, amps in draws)
    if signed < -RETURN_TOLERANCE:
        raise QaError(f"{when}: the supplies together take back {-signed / NA:.4g} nA, more than the "
                      f"{RETURN_TOLERANCE / NA:g} nA tolerance, which no cell at rest can do; check the deck's sources")
    return sum(max(amps, 0.0) for _, amps in draws)


def greatest(found):
    return measure.greatest(found, lambda state: state.total, "state")


def read_values(run):
    """The run's printed currents, read again, naming the deck on any failure. An operating point that ngspice
    found only by its transient fallback fails."""
    if not run.log.is_file():
        raise QaError(f"{run.deck}: no log {run.log}; the run did not take place")
    for line in run.log.read_text(errors="replace").splitlines():
        if TRANSIENT_OP.search(line):
            raise QaError(f"{run.deck}: the operating point did not converge by iteration, gmin stepping or source "
                          f"stepping, and ngspice fell back on a transient ('{line.strip()}'), whose end state the "
                          "bench does not accept")
    try:
        return spice.read_prints(run.folder / "values.txt", run.prints["values.txt"])
    except CharError as error:
        raise QaError(f"{run.deck}: {error}") from None


def read_states(item, corner, values):
    """Each instance's draws: a source's current flows into its positive node, so the draw is the negative."""
    found = []
    for index, levels in enumerate(item.states):
        draws = tuple((supply, -values[f"i(v{supply.lower()}_{index})"]) for supply, _ in item.supplies)
        inputs = tuple((pin, -values[f"i(v{pin.lower()}_{index})"]) for pin in item.cell.inputs)
        input_volts = volts(corner, item.cell.supply(INPUT)) if levels[INPUT] else 0.0
        found.append(State(tuple(levels.items()), input_volts, draws, inputs))
    return found


# Bench

def bench_cells(settings, netlist):
    """The cells of the settings, each of which must be in the bench's netlist, and nothing else in it."""
    subckts = read_subckts(netlist)
    missing = [name for name in settings.cells if name not in subckts]
    if missing:
        raise QaError(f"{netlist}: no .subckt {', '.join(missing)}; add it to the static bench's cell list in "
                      "signoff/hardlib.toml")
    unknown = [name for name in subckts if name not in settings.cells]
    if unknown:
        raise QaError(f"{settings.path}: no [cell.{unknown[0]}] table for {', '.join(unknown)} of {netlist}")
    return list(settings.cells)


def measure_all(environment, settings=None):
    """Print the figure of every shifter of the settings, and return the states of each, {name: [State]}."""
    settings = settings or read_settings()

    # Plan each shifter
    plans = []
    for name in bench_cells(settings, environment.netlist):
        item = plan(environment, environment.cell(name), settings.entry(name), settings.path)
        plans.append(item)
        supplies = " and ".join(f"{supply} at {level:g} V" for supply, level in item.supplies)
        held = ", ".join(f"{pin} {'high' if level else 'low'}" for pin, level in settings.entry(name).held)
        high = volts(environment.corner, item.cell.supply(INPUT))
        environment.say(f"{name}: operating point with {INPUT} at 0 V and at {item.cell.supply(INPUT)} ({high:g} V), "
                        f"{supplies}" + (f", {held} held" if held else "") + ", outputs open")
    environment.run_all([item.run for item in plans])

    # Report each state and the greatest
    found = {}
    for item in plans:
        each = read_states(item, environment.corner, read_values(item.run))
        for state in each:
            environment.say(f"{item.cell.name} {state.sentence()}")
        worst = greatest(each)
        level = "high" if dict(worst.levels)[INPUT] else "low"
        environment.say(f"{item.cell.name}: greatest {nanoamps(worst.total)} with {INPUT} {level}")
        bench.figure(item.figure, worst.total / NA)
        found[item.cell.name] = each
    return found


def cells_of():
    return list(read_settings().cells)


def main(argv=None):
    return bench.main(BENCH, measure_all, cells_of, argv)


if __name__ == "__main__":
    sys.exit(main())
