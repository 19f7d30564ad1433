"""Stress bench: greatest voltage across device terminals."""

import dataclasses
import itertools
import sys

import numpy as np

from hardlib import logic, tech
from hardlib.char import measure, spice
from hardlib.char import settings as config
from hardlib.qa import QaError, bench, netlist

BENCH = "stress"
FIGURE = "max_hv_v"
TERMINALS = ("drain", "gate", "source", "body")
KEYS = ("rated", "driver", "ramp_ps", "window_ns", "max_step_ps")
PS, NS, PF = 1e-12, 1e-9, 1e-12

# The first edge waits this long after the operating point.
LEAD = 0.1e-9
# An output must end each window within this share of its swing from its rail, or the window is too short.
SETTLED = 0.02


@dataclasses.dataclass(frozen=True)
class Settings:
    rated: tuple
    driver: str
    ramp: float
    window: float
    max_step: float


def load_settings(folder=bench.BENCHES):
    where = f"{folder}/{BENCH}.toml"
    table = bench.settings(BENCH, folder)
    bench.check_keys(table, KEYS, where)
    rated = table["rated"]
    if not isinstance(rated, list) or not rated or not all(isinstance(model, str) and model for model in rated):
        raise QaError(f"{where}: 'rated' must be a list of device model names, found {rated!r}")
    found = Settings(tuple(rated), bench.word(table, "driver", where), bench.positive(table, "ramp_ps", where) * PS,
                     bench.positive(table, "window_ns", where) * NS, bench.positive(table, "max_step_ps", where) * PS)
    if found.ramp >= found.window or found.max_step >= found.window:
        raise QaError(f"{where}: ramp_ps and max_step_ps must be shorter than window_ns")
    return found


# Devices

@dataclasses.dataclass(frozen=True)
class Rated:
    """A rated device of the extracted netlist, with the schematic device it matches where one does."""

    name: str
    model: str
    nets: tuple
    schematic: str = None

    @property
    def label(self):
        return f"{self.name} ({self.schematic})" if self.schematic else self.name


def signature(model, nets):
    """A device by its model, gate, body and unordered drain and source, as nets in lower case."""
    drain, gate, source, body = (net.lower() for net in nets)
    return model, gate, body, frozenset((drain, source))


def rated_devices(subckt, rated, schematic=None):
    """The subcircuit's rated devices, named after the schematic where one device matches; any instance of
    another model fails. Resistors and capacitors of an extraction are its wiring."""
    names = {}
    if schematic is not None:
        for device in schematic.devices:
            if device.model in rated and len(device.nets) == 4:
                names.setdefault(signature(device.model, device.nets), []).append(device.name)
    found = []
    for device in subckt.devices:
        if device.model in ("R", "C"):
            continue
        where = f"{subckt.path}:{device.line}: {subckt.name} {device.name}"
        if device.model not in rated:
            raise QaError(f"{where}: the bench has no rating for model {device.model}")
        if len(device.nets) != 4:
            raise QaError(f"{where}: a {device.model} needs four terminals, found {len(device.nets)}")
        matches = names.get(signature(device.model, device.nets), [])
        found.append(Rated(device.name, device.model, device.nets, matches[0] if len(matches) == 1 else None))
    return found


# Instances

@dataclasses.dataclass(frozen=True)
class Instance:
    """One instance of a cell with the input it toggles, its side state and its input swing."""

    cell: str
    toggled: str
    side: tuple
    swing: float
    driven: bool

    def label(self):
        side = logic.when(dict(self.side))
        words = [self.cell]
        if self.toggled:
            words.append(f"{self.toggled} to {self.swing:g} V" + (" through the driver" if self.driven else ""))
        if side:
            words.append(f"when {side}")
        return " ".join(words)


def plan(cell, corner, liberty):
    """Every input transition of a cell: each input in each state of the others, a 1.2 V input at the corner's
    VDDL and at the top of its Liberty input range; a cell with no input is held at rest."""
    if not cell.inputs:
        return [Instance(cell.name, None, (), 0.0, False)]
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        swings = [cell.rails(pin, corner)[1]]
        driven = cell.supply(pin) == "VDD"
        if not driven:
            swings.append(bench.pin_range(liberty, pin, "input_voltage_range")[1])
        for side, swing in itertools.product(logic.states(others), swings):
            found.append(Instance(cell.name, pin, tuple(side.items()), swing, driven))
    return found


def ramp(low, high, length, window):
    """Rise at LEAD, fall one window later."""
    points = [(0, low), (LEAD, low), (LEAD + length, high), (LEAD + window, high), (LEAD + window + length, low)]
    return " ".join(f"{at:.12g} {volts:.9g}" for at, volts in points)


def supply_levels(cell, corner, instance):
    """Volts of every supply of the cell's ports and inputs; the supply of a toggled 1.2 V input takes its swing."""
    names = {*cell.powered(corner), *(cell.supply(pin) for pin in cell.inputs)}
    levels = {name: corner.volts(name) for name in names}
    if instance.toggled:
        levels[cell.supply(instance.toggled)] = instance.swing
    return levels


def node(cell, corner, index, net, prefix="xdut"):
    """Deck node of a cell's net: ground, a port of instance index, or an inner net through the instance."""
    if net == "0" or (net in cell.supplies and net not in cell.powered(corner)):
        return "0"
    if net in cell.ports:
        return f"{net.lower()}_{index}"
    return f"{prefix}{index}.{net.lower()}"


def instance_lines(cell, corner, instance, index, loads, driver, driver_ramp, settings):
    """An instance, its sources, its output loads, and the driver that feeds a 3.3 V input."""
    levels = supply_levels(cell, corner, instance)
    lines = [f"xdut{index} {' '.join(node(cell, corner, index, port) for port in cell.ports)} {cell.name}"]
    lines += [f"v{port.lower()}_{index} {port.lower()}_{index} 0 {levels[port]:.9g}" for port in cell.powered(corner)]
    for pin in cell.inputs:
        name = f"{pin.lower()}_{index}"
        if pin != instance.toggled:
            lines.append(f"v{name} {name} 0 {levels[cell.supply(pin)] * dict(instance.side)[pin]:.9g}")
        elif instance.driven:
            lines += driver_lines(driver, corner, index, name, driver_ramp, settings)
        else:
            lines.append(f"v{name} {name} 0 pwl({ramp(0.0, instance.swing, settings.ramp, settings.window)})")
    lines += [f"c{pin.lower()}_{index} {pin.lower()}_{index} 0 {loads[pin]:.9g}" for pin in cell.outputs
              if loads[pin] > 0]
    return lines


def driver_lines(driver, corner, index, name, driver_ramp, settings):
    """The driver between an ideal edge of the library's fastest slew and the driven node. An inverting driver
    takes the opposite edge, so the driven node still rises first."""
    (pin,), (output,) = driver.inputs, driver.outputs
    inverting = logic.evaluate(driver.trees[output], {pin: 0}) == 1
    low, high = (corner.vdd, 0.0) if inverting else (0.0, corner.vdd)
    nets = {pin: f"drive_{index}", output: name}
    for port in driver.supplies:
        nets[port] = f"{port.lower()}_drive_{index}" if port in driver.powered(corner) else "0"
    lines = [f"xdrive{index} {' '.join(nets[port] for port in driver.ports)} {driver.name}"]
    lines += [f"v{port.lower()}_drive_{index} {port.lower()}_drive_{index} 0 {volts:.9g}"
              for port, volts in driver.powered(corner).items()]
    lines.append(f"vdrive_{index} drive_{index} 0 pwl({ramp(low, high, driver_ramp, settings.window)})")
    return lines


def check_driver(driver):
    if len(driver.inputs) != 1 or len(driver.outputs) != 1:
        raise QaError(f"the driver {driver.name} must have one input and one output, found "
                      f"{', '.join(driver.inputs) or 'none'} and {', '.join(driver.outputs) or 'none'}")
    pin, output = driver.inputs[0], driver.outputs[0]
    if driver.supply(pin) != "VDD" or driver.supply(output) != "VDD":
        raise QaError(f"the driver {driver.name} must swing from VSS to VDD on {pin} and {output}")
    if logic.support(driver.trees[output], [pin]) != [pin]:
        raise QaError(f"the driver {driver.name} does not follow its input {pin}")


# Runs

@dataclasses.dataclass
class Deck:
    """One transient of every instance of a cell, with the nets each rated device touches."""

    cell: config.Cell
    devices: list
    instances: list
    loads: dict
    run: spice.Run = None


def watched(cell, corner, devices, index):
    """Deck nodes of the rated devices' nets in instance index, ground left out."""
    nets = dict.fromkeys(net for device in devices for net in device.nets)
    return [found for found in (node(cell, corner, index, net) for net in nets) if found != "0"]


def deck(environment, cell, devices, instances, loads, driver, settings, driver_ramp):
    circuit = [f'.include "{environment.netlist}"']
    vectors = []
    for index, instance in enumerate(instances):
        circuit += instance_lines(cell, environment.corner, instance, index, loads, driver, driver_ramp, settings)
        vectors += [f"v({name})" for name in watched(cell, environment.corner, devices, index)]
        vectors += [f"v({pin.lower()}_{index})" for pin in cell.outputs]
    vectors = list(dict.fromkeys(vectors))
    stop = LEAD + 2 * settings.window
    run = spice.transient(f"{environment.corner.name} {cell.name} stress", environment.folder / cell.name,
                          environment.corner, circuit, stop, settings.max_step, vectors,
                          config.load_settings().step_limit, models=environment.models)
    return Deck(cell, devices, instances, loads, run)


# Measurements

def volts(waves, name):
    if name == "0":
        return np.zeros_like(waves["time"])
    key = f"v({name})"
    if key not in waves:
        raise QaError(f"no vector {key} in the run")
    return waves[key]


def phase(at, window):
    """The part of the run a time falls in."""
    if at < LEAD:
        return "at rest"
    return "input rising" if at < LEAD + window else "input falling"


def check_settled(found, cell, corner, instance, index, window):
    """Each output ends each edge on the rail that its function gives."""
    time = found["time"]
    if not instance.toggled:
        return
    for edge, level in ((0, 1), (1, 0)):
        at = LEAD + (edge + 1) * window
        state = {**dict(instance.side), instance.toggled: level}
        for pin in cell.outputs:
            rail = cell.rails(pin, corner)[logic.evaluate(cell.trees[pin], state)]
            value = measure.sample(time, volts(found, f"{pin.lower()}_{index}"), min(at, time[-1]))
            if abs(value - rail) > SETTLED * corner.vdd:
                raise QaError(f"{cell.name} {pin} of instance {index} is {value:.4g} V at {at / NS:.4g} ns, "
                              f"not settled at {rail:.4g} V; the window is too short")


def greatest_pair(found, cell, corner, devices, index):
    """(volts, device, terminal pair, time) of the greatest voltage across a terminal pair in one instance."""
    time = found["time"]
    candidates = []
    for device in devices:
        waves = [volts(found, node(cell, corner, index, net)) for net in device.nets]
        for first, second in itertools.combinations(range(4), 2):
            spread = np.abs(waves[first] - waves[second])
            at = int(np.argmax(spread))
            candidates.append((float(spread[at]), device, f"{TERMINALS[first]}-{TERMINALS[second]}", float(time[at])))
    return measure.greatest(candidates, lambda item: item[0], f"rated device of {cell.name}")


@dataclasses.dataclass(frozen=True)
class Stress:
    volts: float
    cell: str
    device: str
    pair: str
    time: float
    instance: str
    phase: str

    def sentence(self):
        return (f"{self.volts:.4f} V across {self.pair} of {self.cell} {self.device}, {self.instance}, "
                f"{self.phase}, at {self.time / NS:.4g} ns")


def measure_deck(item, corner, window):
    """The greatest stress of each instance of a deck."""
    waves = item.run.results
    found = []
    for index, instance in enumerate(item.instances):
        check_settled(waves, item.cell, corner, instance, index, window)
        value, device, pair, at = greatest_pair(waves, item.cell, corner, item.devices, index)
        when = phase(at, window) if instance.toggled else "at rest"
        found.append(Stress(value, item.cell.name, device.label, pair, at, instance.label(), when))
    return found


def worst(stresses):
    return measure.greatest(stresses, lambda item: item.volts, "stressed device")


# Bench

def library_cells(environment, subckts):
    """Cells of cells/library.toml, each of which must be in the bench's netlist, and nothing else in it."""
    names = list(config.load_library())
    missing = [name for name in names if name not in subckts]
    if missing:
        raise QaError(f"{environment.netlist}: no netlist for {', '.join(missing)}; list every cell of the library "
                      f"in the bench's cells")
    unknown = [name for name in subckts if name not in names]
    if unknown:
        raise QaError(f"{environment.netlist}: {', '.join(unknown)} is no cell of {config.LIBRARY.name}")
    return [environment.cell(name) for name in names]


def schematic_of(name):
    path = tech.ROOT / "cells" / f"{name}.spice"
    return netlist.read_subckts(path).get(name) if path.is_file() else None


def driver_ramp(environment, driver):
    """Length of the straight ramp into the driver, from the library's fastest edge in the driver's Liberty."""
    edge = bench.first_slew(bench.liberty_cell(environment.liberty, driver.name), driver.outputs[0])
    return edge * config.load_settings().ramp_per_slew


def cell_deck(environment, settings, subckt, cell, driver, ramp):
    """The deck of one cell with its outputs at min_capacitance, or None for a cell with no device."""
    devices = rated_devices(subckt, settings.rated, schematic_of(cell.name))
    if not devices:
        return None
    liberty = bench.liberty_cell(environment.liberty, cell.name)
    loads = {pin: bench.pin_figure(liberty, pin, "min_capacitance") * PF for pin in cell.outputs}
    return deck(environment, cell, devices, plan(cell, environment.corner, liberty), loads, driver, settings, ramp)


def run(environment, settings=None):
    settings = settings or load_settings()
    subckts = netlist.read_subckts(environment.netlist)
    cells = library_cells(environment, subckts)
    by_name = {cell.name: cell for cell in cells}
    if settings.driver not in by_name:
        raise QaError(f"the driver {settings.driver} is no cell of the library")
    driver = by_name[settings.driver]
    check_driver(driver)
    ramp = driver_ramp(environment, driver)
    environment.say(f"3.3 V inputs through {driver.name} driven by a {ramp / PS:.4g} ps ramp, 1.2 V inputs by a "
                    f"{settings.ramp / PS:g} ps ramp, outputs at their min_capacitance")

    # Plan every cell with devices
    decks = []
    for cell in cells:
        item = cell_deck(environment, settings, subckts[cell.name], cell, driver, ramp)
        if item is None:
            environment.say(f"{cell.name} has no device to stress")
        else:
            decks.append(item)
    if not decks:
        raise QaError("no cell of the library has a device to stress")
    environment.run_all([item.run for item in decks])

    # Find the greatest stress
    stresses = []
    for item in decks:
        found = measure_deck(item, environment.corner, settings.window)
        for stress in found:
            environment.say(stress.sentence())
        stresses += found
    greatest = worst(stresses)
    environment.say(f"greatest {greatest.sentence()}")
    bench.figure(FIGURE, greatest.volts)
    return greatest


def cells_of():
    return list(config.load_library())


def main(argv=None):
    return bench.main(BENCH, run, cells_of, argv)


if __name__ == "__main__":
    sys.exit(main())
