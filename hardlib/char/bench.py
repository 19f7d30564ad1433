"""Benches of one cell: switching edges and leakage states."""

import dataclasses

from hardlib.char import CharError, logic, measure, spice

# Each edge waits this long after the operating point.
LEAD = 0.1e-9
# An output must rest in the operating point and end the window within this share of its swing from its rail.
SETTLED = 0.02
# The longest time step is the window over this count.
POINTS = 500


@dataclasses.dataclass(frozen=True)
class Probe:
    """A case of the cell: the input it toggles both ways, the levels of the other inputs and its loads.
    It becomes two instances, one whose input rises and one whose input falls."""

    toggled: str
    levels: tuple
    loads: tuple
    watch: str = None


@dataclasses.dataclass(frozen=True)
class Timing:
    slew: float
    ramp: float
    settle: float

    @property
    def window(self):
        """(start, stop) of the single window that holds both edges."""
        return LEAD, LEAD + self.ramp + self.settle

    @property
    def stop(self):
        return self.window[1]


# Edges of a probe in the order measure_edges gives them: the input rises, then falls.
EDGES = (True, False)


def instance_index(probe, rising):
    """Index of the instance of a probe whose input rises or falls."""
    return 2 * probe + (0 if rising else 1)


def netlist_line(cell):
    return f'.include "{cell.netlist.resolve()}"'


def instance(cell, corner, index, levels, loads, driven=None):
    """The cell with a source on each powered supply and input, and a capacitor on each output.
    driven maps an input to its PWL points; the other inputs are held at the rail of their level."""
    driven = driven or {}
    powered = cell.powered(corner)

    def net(port):
        if port in cell.supplies and port not in powered:
            return "0"
        return f"{port.lower()}_{index}"

    lines = [f"x{index} {' '.join(net(port) for port in cell.ports)} {cell.name}"]
    lines += [f"v{net(port)} {net(port)} 0 {volts:.9g}" for port, volts in powered.items()]
    for pin in cell.inputs:
        if pin in driven:
            lines.append(f"v{net(pin)} {net(pin)} 0 pwl({driven[pin]})")
        else:
            lines.append(f"v{net(pin)} {net(pin)} 0 {cell.rails(pin, corner)[levels[pin]]:.9g}")
    lines += [f"c{net(pin)} {net(pin)} 0 {loads[pin]:.9g}" for pin in cell.outputs if loads[pin] > 0]
    return lines


def ramp_points(rails, timing, rising):
    """One ramp from the rail the input rests at in the operating point to the other rail."""
    low, high = rails
    start, end = (low, high) if rising else (high, low)
    points = [(0, start), (LEAD, start), (LEAD + timing.ramp, end)]
    return " ".join(f"{at:.12g} {volts:.9g}" for at, volts in points)


def timing(settings, slew, settle):
    return Timing(slew, slew * settings.ramp_per_slew, settle)


def edges(label, folder, cell, corner, settings, probes, slew, settle):
    """A transient run of the probes, all driven by the same edge. Each probe is two instances, so every
    edge starts from the DC operating point with the toggled input at its level before the edge."""
    plan = timing(settings, slew, settle)
    circuit, vectors = [netlist_line(cell)], []
    for index, probe in enumerate(probes):
        levels = dict(probe.levels)
        if set(levels) | {probe.toggled} != set(cell.inputs):
            raise CharError(f"{label}: probe {index} does not set every input of {cell.name}")
        for rising in EDGES:
            number = instance_index(index, rising)
            driven = {probe.toggled: ramp_points(cell.rails(probe.toggled, corner), plan, rising)}
            circuit += instance(cell, corner, number, levels, dict(probe.loads), driven)
            vectors += [f"v({probe.toggled.lower()}_{number})", f"i(v{probe.toggled.lower()}_{number})"]
            vectors += [f"i(v{port.lower()}_{number})" for port in cell.powered(corner)]
            if probe.watch:
                vectors.append(f"v({probe.watch.lower()}_{number})")
    run = spice.transient(label, folder, corner, circuit, plan.stop, plan.stop / POINTS, vectors, settings.step_limit)
    run.plan, run.probes = plan, tuple(probes)
    return run


def measure_edges(run, cell, corner, settings):
    """For each probe, its two edges: the input rises, then falls."""
    try:
        return list(each_edge(run, cell, corner, settings))
    except measure.MeasureError as error:
        raise CharError(f"{run.deck}: {error}") from None


def each_edge(run, cell, corner, settings):
    waves = run.results
    time, (start, stop) = waves["time"], run.plan.window
    for index, probe in enumerate(run.probes):
        source_rails = cell.rails(probe.toggled, corner)
        results = []
        for rising in EDGES:
            number = instance_index(index, rising)
            result = {
                "input_rising": rising,
                # A source's current flows into its positive node, so the charge it delivers is the negative.
                "input_charge": -measure.excess_charge(time, waves[f"i(v{probe.toggled.lower()}_{number})"], start, stop),
                "supply_energy": -sum(measure.energy(time, waves[f"i(v{port.lower()}_{number})"], volts, start, stop)
                                      for port, volts in cell.powered(corner).items()),
            }
            if probe.watch:
                result |= watched(run, cell, corner, settings, probe, number, rising, source_rails)
            results.append(result)
        yield results


def watched(run, cell, corner, settings, probe, number, rising, source_rails):
    """Delay, slew and direction of the watched output of one instance over its edge."""
    waves = run.results
    time, (start, stop) = waves["time"], run.plan.window
    levels = dict(probe.levels)
    tree = cell.trees[probe.watch]
    before = logic.evaluate(tree, {**levels, probe.toggled: 0 if rising else 1})
    after = logic.evaluate(tree, {**levels, probe.toggled: 1 if rising else 0})
    rails = cell.rails(probe.watch, corner)
    source = waves[f"v({probe.toggled.lower()}_{number})"]
    sink = waves[f"v({probe.watch.lower()}_{number})"]
    name = f"{probe.watch} of instance x{number}"
    swing = rails[1] - rails[0]
    # Check the operating point and the end of the window
    rest = measure.sample(time, sink, start)
    if abs(rest - rails[before]) > SETTLED * swing:
        raise measure.MeasureError(f"{name} rests at {rest:.4g} V in the operating point, not at {rails[before]:.4g} V "
                                   f"as its function gives")
    end = measure.sample(time, sink, stop)
    if abs(end - rails[after]) > SETTLED * swing:
        raise measure.MeasureError(f"{name} is {end:.4g} V at {stop * 1e9:.4g} ns, not settled at {rails[after]:.4g} V; "
                                   f"the window is too short (give {cell.name} a longer settle_ns in its "
                                   f"characterisation settings)")

    if before == after:
        return {"output_rising": None}
    output_rising = after == 1
    return {
        "output_rising": output_rising,
        "delay": measure.delay(time, source, sink, source_rails, rails, rising, output_rising, start, stop,
                               settings.delay_pct, (f"{probe.toggled} of instance x{number}", name)),
        "slew": measure.slew(time, sink, rails, output_rising, start, stop, settings.slew_lower_pct,
                             settings.slew_upper_pct, name),
    }


def leakage(label, folder, cell, corner, states):
    """A DC operating point of one instance for each input state."""
    circuit, prints = [netlist_line(cell)], []
    open_outputs = {pin: 0.0 for pin in cell.outputs}
    for index, levels in enumerate(states):
        circuit += instance(cell, corner, index, levels, open_outputs)
        prints += [f"i(v{port.lower()}_{index})" for port in cell.powered(corner)]
    run = spice.operating_point(label, folder, corner, circuit, prints)
    run.states = tuple(states)
    return run


def measure_leakage(run, cell, corner):
    """Power from the supplies in each state, in W."""
    found = []
    for index, _ in enumerate(run.states):
        watts = -sum(volts * run.results[f"i(v{port.lower()}_{index})"] for port, volts in cell.powered(corner).items())
        if watts < 0:
            raise CharError(f"{run.deck}: instance x{index} returns {-watts:.4g} W to its supplies at rest")
        found.append(watts)
    return found
