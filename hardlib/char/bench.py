"""Benches of one cell: switching edges and leakage states."""

import dataclasses

from hardlib.char import CharError, logic, measure, spice

# The first edge waits this long after the operating point, so every window starts from rest.
LEAD = 0.1e-9
# An output must end each window within this share of its swing from the rail it heads for.
SETTLED = 0.02
POINTS = 1000


@dataclasses.dataclass(frozen=True)
class Probe:
    """One instance of the cell: the input it toggles from 0 to 1 and back, the levels of the other inputs and its loads."""

    toggled: str
    levels: tuple
    loads: tuple
    watch: str = None


@dataclasses.dataclass(frozen=True)
class Timing:
    slew: float
    ramp: float
    settle: float

    def window(self, edge):
        start = LEAD + edge * (self.ramp + self.settle)
        return start, start + self.ramp + self.settle

    @property
    def stop(self):
        return self.window(1)[1]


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


def ramp_points(rails, timing):
    low, high = rails
    (first, _), (second, _) = timing.window(0), timing.window(1)
    points = [(0, low), (first, low), (first + timing.ramp, high), (second, high), (second + timing.ramp, low)]
    return " ".join(f"{at:.12g} {volts:.9g}" for at, volts in points)


def timing(settings, slew, settle):
    return Timing(slew, slew * settings.ramp_per_slew, settle)


def edges(label, folder, cell, corner, settings, probes, slew, settle):
    """A transient run of the probes, all driven by the same edges."""
    plan = timing(settings, slew, settle)
    circuit, vectors = [netlist_line(cell)], []
    for index, probe in enumerate(probes):
        levels = dict(probe.levels)
        if set(levels) | {probe.toggled} != set(cell.inputs):
            raise CharError(f"{label}: probe {index} does not set every input of {cell.name}")
        driven = {probe.toggled: ramp_points(cell.rails(probe.toggled, corner), plan)}
        circuit += instance(cell, corner, index, levels, dict(probe.loads), driven)
        vectors += [f"v({probe.toggled.lower()}_{index})", f"i(v{probe.toggled.lower()}_{index})"]
        vectors += [f"i(v{port.lower()}_{index})" for port in cell.powered(corner)]
        if probe.watch:
            vectors.append(f"v({probe.watch.lower()}_{index})")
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
    waves, plan = run.results, run.plan
    time = waves["time"]
    for index, probe in enumerate(run.probes):
        source = waves[f"v({probe.toggled.lower()}_{index})"]
        source_rails = cell.rails(probe.toggled, corner)
        results = []
        for edge in (0, 1):
            start, stop = plan.window(edge)
            rising = edge == 0
            result = {
                "input_rising": rising,
                # A source's current flows into its positive node, so the charge it delivers is the negative.
                "input_charge": -measure.excess_charge(time, waves[f"i(v{probe.toggled.lower()}_{index})"], start, stop),
                "supply_energy": -sum(measure.energy(time, waves[f"i(v{port.lower()}_{index})"], volts, start, stop)
                                      for port, volts in cell.powered(corner).items()),
            }
            if probe.watch:
                result |= watched(run, cell, corner, settings, probe, index, edge, source, source_rails)
            results.append(result)
        yield results


def watched(run, cell, corner, settings, probe, index, edge, source, source_rails):
    """Delay, slew and direction of the watched output over one edge."""
    waves, plan = run.results, run.plan
    time, start, stop = waves["time"], *plan.window(edge)
    levels = dict(probe.levels)
    tree = cell.trees[probe.watch]
    before = logic.evaluate(tree, {**levels, probe.toggled: edge})
    after = logic.evaluate(tree, {**levels, probe.toggled: 1 - edge})
    rails = cell.rails(probe.watch, corner)
    sink = waves[f"v({probe.watch.lower()}_{index})"]
    name = f"{probe.watch} of instance x{index}"
    swing = rails[1] - rails[0]
    for at, level in ((start, before), (stop, after)):
        if abs(measure.sample(time, sink, at) - rails[level]) > SETTLED * swing:
            raise measure.MeasureError(f"{name} is {measure.sample(time, sink, at):.4g} V at {at * 1e9:.4g} ns, "
                                       f"not settled at {rails[level]:.4g} V; the window is too short")
    if before == after:
        return {"output_rising": None}
    rising = after == 1
    return {
        "output_rising": rising,
        "delay": measure.delay(time, source, sink, source_rails, rails, edge == 0, rising, start, stop,
                               settings.delay_pct, (f"{probe.toggled} of instance x{index}", name)),
        "slew": measure.slew(time, sink, rails, rising, start, stop, settings.slew_lower_pct, settings.slew_upper_pct, name),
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
