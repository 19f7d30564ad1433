"""Input kick bench."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from hardlib.char import CharError, logic, measure, spice
from hardlib.char import settings as config
from hardlib.char.bench import LEAD
from hardlib.qa import QaError, bench
from hardlib.qa.netlist import read_subckts

BENCH = "input_kick"
SETTINGS = bench.BENCHES / f"{BENCH}.toml"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_1"
DRIVER_PORTS = ("X", "A", "VDD", "VSS")
KEYS = ("ramp_ps", "window_ns", "max_step_ps", "cell")
PS, NS, FF, FC, PF = 1e-12, 1e-9, 1e-15, 1e-15, 1e-12

# An edge has arrived once the net is within this share of its swing from the new rail
ARRIVED = 0.10
# The output must end each window within this share of VDD from its rail
SETTLED = 0.10


# Measurement

@dataclasses.dataclass(frozen=True)
class Kick:
    """Greatest distance of an input from its new rail after one edge, as a share of its swing, and its time."""

    share: float
    at: float
    rising: bool


def edge_kick(time, wave, swing, start, stop, rising, name="input A", arrived=ARRIVED):
    """Kick of one edge inside [start, stop].

    The edge is followed until the net first comes within arrived of its swing from the new rail and then
    first turns back. The kick is the greatest distance from that turn to the end of the window, so a bump
    that starts before the net has settled still counts in full.
    """
    if not swing > 0:
        raise measure.MeasureError(f"{name} has a swing of {swing:g} V")
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    rail = swing if rising else 0.0
    near = rail - arrived * swing if rising else rail + arrived * swing
    reached = measure.crossing(time, wave, near, rising, start, stop, name)
    inside = (time >= reached) & (time <= stop)
    distance = np.abs(wave[inside] - rail)
    if distance.size == 0:
        raise measure.MeasureError(f"{name} has no time point between {reached / NS:.4g} ns and {stop / NS:.4g} ns")
    turns = np.flatnonzero(np.diff(distance) > 0)
    first = int(turns[0]) if turns.size else distance.size - 1
    peak = first + int(np.argmax(distance[first:]))
    return Kick(float(distance[peak]) / swing, float(time[inside][peak]), rising)


def greatest_kick(kicks):
    return measure.greatest(kicks, lambda kick: kick.share, "input edge")


def input_kick(time, wave, swing, windows, name="input A", arrived=ARRIVED):
    """Greatest kick of one wave over its edges, each given as (start, stop, rising)."""
    return greatest_kick([edge_kick(time, wave, swing, start, stop, rising, name, arrived)
                          for start, stop, rising in windows])


# Settings

@dataclasses.dataclass(frozen=True)
class Settings:
    ramp: float
    window: float
    max_step: float
    figures: dict
    path: Path

    def figure(self, cell):
        if cell not in self.figures:
            raise QaError(f"{self.path}: no [cell.{cell}] entry to name the figure of {cell}")
        return self.figures[cell]


def read_settings(path=SETTINGS):
    """The driver's ramp, the window and step of each edge, and each cell's figure name."""
    path = Path(path)
    data = bench.settings(path.stem, path.parent)
    where = str(path)
    bench.check_keys(data, KEYS, where)
    ramp = bench.positive(data, "ramp_ps", where) * PS
    window = bench.positive(data, "window_ns", where) * NS
    max_step = bench.positive(data, "max_step_ps", where) * PS
    if ramp >= window:
        raise QaError(f"{where}: the ramp of {ramp / PS:g} ps does not end inside the window of {window / NS:g} ns")
    if max_step >= window:
        raise QaError(f"{where}: max_step_ps {max_step / PS:g} is not shorter than the window")
    figures = {name: entry["figure"] for name, entry in bench.cell_entries(data, ("figure",), where).items()}
    return Settings(ramp, window, max_step, figures, path)


# Deck

@dataclasses.dataclass(frozen=True)
class Shifter:
    """The pins that the bench drives and loads, and the levels that they swing between."""

    cell: config.Cell
    pin: str
    output: str
    supply: str
    swing: float
    vdd: float
    load: float

    def output_level(self, level):
        return logic.evaluate(self.cell.trees[self.output], {self.pin: level})


def shifter(cell, corner, liberty):
    """The single input and output of a cell, the supply its input follows and its Liberty max_capacitance."""
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise QaError(f"{cell.library} cell {cell.name}: the bench needs one input and one output, found "
                      f"inputs {', '.join(cell.inputs) or 'none'} and outputs {', '.join(cell.outputs) or 'none'}")
    pin, output = cell.inputs[0], cell.outputs[0]
    supply = cell.supply(pin)
    if supply.upper() == "VDD" or supply in cell.ports:
        raise QaError(f"{cell.library} cell {cell.name}: input {pin} follows {supply}, but the bench drives it from "
                      f"{DRIVER} on a corner supply that is no port of the cell, such as VDDL")
    try:
        swing = corner.volts(supply)
    except CharError as error:
        raise QaError(str(error)) from None
    if swing <= 0:
        raise QaError(f"corner {corner.name}: {supply} is {swing:g} V, so {pin} has no swing")
    load = bench.pin_figure(bench.liberty_cell(liberty, cell.name), output, "max_capacitance") * PF
    found = Shifter(cell, pin, output, supply, swing, corner.vdd, load)
    if found.output_level(0) == found.output_level(1):
        raise QaError(f"{cell.library} cell {cell.name}: {output} does not follow {pin}")
    return found


def driver_netlist():
    """The kit's standard-cell netlist, with the driver's ports checked."""
    path = spice.pdk_root() / spice.KIT / STDCELL
    cells = read_subckts(path)
    if DRIVER not in cells:
        raise QaError(f"{path}: no .subckt {DRIVER}")
    if cells[DRIVER].ports != DRIVER_PORTS:
        raise QaError(f"{path}: {DRIVER} has ports {' '.join(cells[DRIVER].ports)}, expected {' '.join(DRIVER_PORTS)}")
    return path


def edge_window(settings):
    """(start, stop) of each edge, the same in both instances."""
    return LEAD, LEAD + settings.window


def instance(found, corner, index, rising, settings):
    """The cell with its own driver, supplies and load; its input rises or falls once from a DC operating point."""
    cell, pin, output = found.cell, found.pin, found.output
    low, high = (0.0, found.swing) if rising else (found.swing, 0.0)
    points = [(0, low), (LEAD, low), (LEAD + settings.ramp, high)]
    powered = cell.powered(corner)

    def net(port):
        if port in cell.supplies and port not in powered:
            return "0"
        return f"{port.lower()}_{index}"

    supply = f"{found.supply.lower()}_{index}"
    lines = [
        f"v{supply} {supply} 0 {found.swing:.9g}",
        f"vin_{index} in_{index} 0 pwl({' '.join(f'{at:.12g} {volts:.9g}' for at, volts in points)})",
        f"xdrive_{index} drive_{index} in_{index} {supply} 0 {DRIVER}",
        f"vsense_{index} drive_{index} {net(pin)} 0",
        f"x{index} {' '.join(net(port) for port in cell.ports)} {cell.name}",
        *(f"v{net(port)} {net(port)} 0 {volts:.9g}" for port, volts in powered.items()),
        f"c{net(output)} {net(output)} 0 {found.load:.9g}",
    ]
    vectors = [f"v({net(pin)})", f"v({net(output)})", f"i(vsense_{index})"]
    return lines, vectors


def circuit(found, corner, netlist, settings):
    """Lines and vectors of two instances: the input rises in x0 and falls in x1."""
    lines = [f'.include "{driver_netlist()}"', f'.include "{Path(netlist).resolve()}"']
    vectors = []
    for index, rising in enumerate((True, False)):
        more, probes = instance(found, corner, index, rising, settings)
        lines += more
        vectors += probes
    return lines, vectors


def deck(found, corner, models, netlist, folder, settings, step_limit):
    lines, vectors = circuit(found, corner, netlist, settings)
    label = f"{corner.name} {found.cell.name}"
    return spice.transient(label, folder, corner, lines, edge_window(settings)[1], settings.max_step, vectors,
                           step_limit, models=models)


def read_results(run):
    """The run's result file, read again, naming the deck on any failure."""
    try:
        return spice.read_waves(run.folder / "waves.txt", run.waves["waves.txt"], run.stop)
    except CharError as error:
        raise QaError(f"{run.deck}: {error}") from None


# Figures

@dataclasses.dataclass(frozen=True)
class Edge:
    kick: Kick
    start: float
    charge: float


def measure_edges(waves, found, settings, deck_path):
    """Kick and charge drawn through the input of each instance, with its output checked at both rails."""
    time = waves["time"]
    start, stop = edge_window(settings)
    pin, output = found.pin.lower(), found.output.lower()
    edges = []
    try:
        for index, rising in enumerate((True, False)):
            name = f"{found.pin} of instance x{index}"
            for at, level in ((start, 1 - rising), (stop, int(rising))):
                rail = found.vdd * found.output_level(level)
                volts = measure.sample(time, waves[f"v({output}_{index})"], at)
                if abs(volts - rail) > SETTLED * found.vdd:
                    raise QaError(f"{deck_path}: {found.output} of instance x{index} is {volts:.4g} V at "
                                  f"{at / NS:.4g} ns, not within {SETTLED:.0%} of VDD of {rail:.4g} V; the window "
                                  "is too short or the cell does not convert")
            kick = edge_kick(time, waves[f"v({pin}_{index})"], found.swing, start, stop, rising, name)
            charge = measure.excess_charge(time, waves[f"i(vsense_{index})"], start, stop)
            edges.append(Edge(kick, start, charge))
    except measure.MeasureError as error:
        raise QaError(f"{deck_path}: {error}") from None
    return edges


def measure_cells(environment, settings=None):
    """Print the kick figure of every cell in the bench's netlist."""
    settings = settings or read_settings()
    step_limit = config.load_settings().step_limit
    names = list(read_subckts(environment.netlist))
    plans = []
    for name in names:
        figure = settings.figure(name)
        found = shifter(environment.cell(name), environment.corner, environment.liberty)
        run = deck(found, environment.corner, environment.models, environment.netlist,
                   Path(environment.folder) / name, settings, step_limit)
        plans.append((figure, found, run))
        environment.say(f"{name}: {DRIVER} on {found.supply} at {found.swing:g} V drives {found.pin} with a "
                        f"{settings.ramp / PS:g} ps ramp, {found.output} carries max_capacitance "
                        f"{found.load / FF:.2f} fF, {settings.window / NS:g} ns for each edge")
    environment.run_all([run for _, _, run in plans])

    for figure, found, run in plans:
        edges = measure_edges(read_results(run), found, settings, run.deck)
        for edge in edges:
            direction = "rising" if edge.kick.rising else "falling"
            environment.say(f"{found.cell.name} {found.pin} {direction}: kick {edge.kick.share:.4f} of "
                            f"{found.supply}, peak {(edge.kick.at - edge.start) / NS:.3f} ns after the edge "
                            f"starts, {edge.charge / FC:+.2f} fC into {found.pin}")
        bench.figure(figure, greatest_kick([edge.kick for edge in edges]).share)


def cells_of():
    return list(read_settings().figures)


if __name__ == "__main__":
    sys.exit(bench.main(BENCH, measure_cells, cells_of))
