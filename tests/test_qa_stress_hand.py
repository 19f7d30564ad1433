"""Stress bench against a hand calculation."""

import dataclasses
import math
import os
import shutil
from pathlib import Path

import pytest

from hardlib import logic, tech
from hardlib.char import measure, spice
from hardlib.qa import QaError, bench, netlist, stress

CASES = tech.ROOT / "tests" / "cases" / "qa_stress_hand"
EXTRACTED = tech.ROOT / "build" / "extracted"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
CELL = "mvh_inv_x1"
PULL_UP, PULL_DOWN = "sg13_hv_pmos", "sg13_hv_nmos"
FF, PS, NS = 1e-15, 1e-12, 1e-9

# Band of the bench's overshoot over the hand result. A factor of 2 either way lies well outside it.
LOW, HIGH = 0.8, 1.25

# Hand sums of the model's capacitances and conductance against the small-signal run of the same chain
SUM_TOLERANCE = 0.02

# The bench's figure must be the driven node's own level at the reported time, to this many volts.
LEVEL_TOLERANCE = 1e-3

# Frequency of the small-signal run, far under every pole of the chain, so each susceptance is a capacitance
FREQUENCY = 1e8


# Hand formulas

def coupled_overshoot(swing, coupling, total):
    """Overshoot of a floating node that shares the charge of a whole edge through its coupling capacitance."""
    return swing * coupling / total


def held_overshoot(coupling, rate, resistance, total, hold):
    """Overshoot of a node held by a resistance after an edge of constant rate has coupled into it for hold
    seconds. The node charges toward the coupled current times the resistance with time constant R times C."""
    return coupling * rate * resistance * (1 - math.exp(-hold / (resistance * total)))


def agreement(bench_overshoot, hand_overshoot, low=LOW, high=HIGH):
    """Each way the bench's overshoot departs from the hand result."""
    if not hand_overshoot > 0:
        return [f"the hand overshoot {hand_overshoot:.4g} V is not positive"]
    ratio = bench_overshoot / hand_overshoot
    if not low <= ratio <= high:
        return [f"the bench's overshoot {bench_overshoot:.4f} V is {ratio:.3f} times the hand result "
                f"{hand_overshoot:.4f} V, outside {low:g} to {high:g}"]
    return []


def sum_problems(hand, run, what, tolerance=SUM_TOLERANCE):
    """A hand sum that departs from the small-signal run of the same chain."""
    if not abs(hand - run) <= tolerance * abs(run):
        return [f"the hand sum of {what} {hand:.6g} departs from the small-signal run's {run:.6g} by more than "
                f"{tolerance:.0%}"]
    return []


def sense_problems(time, node, vdd, start, length, at, figure):
    """Each way the bench's figure is not the driven node's overshoot above VDD on the driver's falling output."""
    problems = []
    if not start <= at <= start + length:
        problems.append(f"the greatest stress at {at / NS:.4f} ns lies outside the driver's falling output edge "
                        f"({start / NS:.4f} ns to {(start + length) / NS:.4f} ns)")
    level = measure.sample(time, node, at)
    if level < 0:
        problems.append(f"the driven node is {level:.4f} V at the greatest stress, below 0 V")
    elif level <= vdd:
        problems.append(f"the driven node is {level:.4f} V at the greatest stress, not above VDD ({vdd:g} V)")
    if abs(level - figure) > LEVEL_TOLERANCE:
        problems.append(f"the driven node is {level:.4f} V at the greatest stress, not the figure {figure:.4f} V")
    return problems


# Chain of the driver and the driven inverter

TERMINALS = {"d": "drain", "s": "source", "g": "gate"}


@dataclasses.dataclass(frozen=True)
class Part:
    """A device of the chain with the terminal (d, s or g) on the driven node."""

    instance: str
    name: str
    model: str
    terminal: str

    @property
    def label(self):
        return f"{self.instance} {self.name} ({self.model})"

    def vector(self, quantity):
        """The ngspice name of a device quantity, through the kit's subcircuit around its PSP device."""
        return f"@n.{self.instance}.{self.name.lower()}.n{self.model.lower()}[{quantity}]"


@dataclasses.dataclass(frozen=True)
class Chain:
    """What couples the driver's input edge into the driven node and what loads that node."""

    coupling_wires: tuple
    load_wires: tuple
    drivers: tuple
    gates: tuple

    def coupling_vectors(self):
        return [(f"{part.label} gate-{TERMINALS[part.terminal]} {kind}", part.vector(quantity))
                for part in self.drivers
                for kind, quantity in (("intrinsic", f"cg{part.terminal}"), ("overlap", f"cg{part.terminal}ol"))]

    def load_vectors(self):
        found = []
        for part in self.drivers:
            t, terminal = part.terminal, TERMINALS[part.terminal]
            found += [(f"{part.label} {terminal} intrinsic", part.vector(f"c{t}{t}")),
                      (f"{part.label} gate-{terminal} overlap", part.vector(f"cg{t}ol")),
                      (f"{part.label} {terminal} junction", part.vector(f"cj{t}"))]
        for part in self.gates:
            found += [(f"{part.label} gate intrinsic", part.vector("cgg")),
                      (f"{part.label} gate-source overlap", part.vector("cgsol")),
                      (f"{part.label} gate-drain overlap", part.vector("cgdol")),
                      (f"{part.label} gate-body overlap", part.vector("lp_cgbov"))]
        return found

    def hold_vectors(self):
        return [(f"{part.label} output conductance", part.vector("gds"))
                for part in self.drivers if part.model == PULL_UP]


def chain(path, driver, driver_pins, cell, cell_pin, instances=("xdrive", "xcell")):
    """The chain of one extracted netlist: the driver (a single stage from driver_pins' input to their output)
    and the gates of the cell on cell_pin."""
    subckts = netlist.read_subckts(path)
    for name in (driver, cell):
        if name not in subckts:
            raise QaError(f"{path}: no subcircuit {name}")
    entry, driven = (pin.lower() for pin in driver_pins)

    # Sort the driver's wiring and devices
    coupling_wires, load_wires, drivers = [], [], []
    for device in subckts[driver].devices:
        nets = [net.lower() for net in device.nets]
        where = f"{path}:{device.line}: {driver} {device.name}"
        if device.model == "R":
            if driven in nets or entry in nets:
                raise QaError(f"{where}: a resistor on {driver}'s input or output splits the node of the hand model")
            continue
        if device.model == "C":
            farads = netlist.value(device.parameter("value"), where)
            if driven in nets:
                load_wires.append((f"{instances[0]} {device.name}", farads))
                if entry in nets:
                    coupling_wires.append((f"{instances[0]} {device.name}", farads))
            continue
        drain, gate, source = nets[:3]
        if driven not in (drain, source):
            continue
        if gate != entry:
            raise QaError(f"{where}: its gate is on {device.nets[1]}, not the input; the hand model needs a "
                          f"single-stage driver")
        drivers.append(Part(instances[0], device.name, device.model, "d" if drain == driven else "s"))
    for model, role in ((PULL_UP, "pull-up"), (PULL_DOWN, "pull-down")):
        if not any(part.model == model for part in drivers):
            raise QaError(f"{path}: {driver} has no {role} ({model}) on its output {driver_pins[1]}")

    # Sort the cell's wiring and gates
    gates = []
    pin = cell_pin.lower()
    for device in subckts[cell].devices:
        nets = [net.lower() for net in device.nets]
        where = f"{path}:{device.line}: {cell} {device.name}"
        if device.model == "C":
            if pin in nets:
                load_wires.append((f"{instances[1]} {device.name}", netlist.value(device.parameter("value"), where)))
            continue
        if pin not in nets:
            continue
        if device.model == "R" or nets.index(pin) != 1 or nets.count(pin) != 1:
            raise QaError(f"{where}: {cell_pin} reaches more than a gate; the hand model needs a gate-only input")
        gates.append(Part(instances[1], device.name, device.model, "g"))
    if not gates:
        raise QaError(f"{path}: no gate of {cell} is on {cell_pin}")
    return Chain(tuple(coupling_wires), tuple(load_wires), tuple(drivers), tuple(gates))


# Decks

def instance_line(name, subject, corner, nets):
    """An instance of a cell with its signal pins on the given nets, VDD on vdd and the grounds on 0."""
    mapped = dict(nets)
    for port, volts in subject.powered(corner).items():
        if port != "VDD":
            raise QaError(f"{subject.name} has a supply {port} ({volts:g} V); the hand chain feeds VDD alone")
        mapped[port] = "vdd"
    mapped.update({port: "0" for port in subject.supplies if port not in mapped})
    return f"{name} {' '.join(mapped[port] for port in subject.ports)} {subject.name}"


def hand_run(environment, driver, cell, found, load, folder):
    """An operating point and a small-signal run of the chain at rest before the driver's output falls: one copy
    with its driven node excited, one with the driver's input excited, and the driver alone at its switching
    threshold beside them."""
    corner, vdd = environment.corner, environment.corner.vdd
    (entry,), (driven,), (pin,), (output,) = driver.inputs, driver.outputs, cell.inputs, cell.outputs
    circuit = [f'.include "{environment.netlist}"', f"vvdd vdd 0 {vdd:.9g}"]
    for copy, (input_ac, node_ac) in (("total", (0, 1)), ("coupling", (1, 0))):
        suffix = "" if copy == "total" else "_coupling"
        circuit += [instance_line(f"xdrive{suffix}", driver, corner, {entry: f"in_{copy}", driven: f"a_{copy}"}),
                    instance_line(f"xcell{suffix}", cell, corner, {pin: f"a_{copy}", output: f"y_{copy}"}),
                    f"vin_{copy} in_{copy} 0 dc 0 ac {input_ac}",
                    f"va_{copy} a_{copy} 0 dc {vdd:.9g} ac {node_ac}",
                    f"cy_{copy} y_{copy} 0 {load:.9g}"]
    circuit.append(instance_line("xswitch", driver, corner, {entry: "threshold", driven: "threshold"}))
    operating = [vector for _, vector in found.coupling_vectors() + found.load_vectors() + found.hold_vectors()]
    operating = list(dict.fromkeys(operating)) + ["v(threshold)"]
    small = ["c_total", "g_total", "c_coupling"]
    omega = 2 * math.pi * FREQUENCY
    body = [f"* {corner.name} {driver.name} driving {cell.name}, by hand", *environment.models, *circuit,
            ".control", "set numdgt=10", "op", f"print {' '.join(operating)} > op.txt",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let c_total = -imag(i(va_total))/{omega:.12g}",
            "let g_total = -real(i(va_total))",
            f"let c_coupling = imag(i(va_coupling))/{omega:.12g}",
            f"print {' '.join(small)} > ac.txt", "quit", ".endc", ".end"]
    return spice.Run(f"{corner.name} {driver.name} driving {cell.name} by hand", Path(folder), body,
                     prints={"op.txt": operating, "ac.txt": small})


def bench_deck(environment, settings, driver, cell):
    """The stress bench's deck of the cell alone, built by the bench's own functions as its run builds it, with
    the length of the driver's input ramp and the cell's output load."""
    stress.check_driver(driver)
    ramp = stress.driver_ramp(environment, driver)
    subckts = netlist.read_subckts(environment.netlist)
    item = stress.cell_deck(environment, settings, subckts[cell.name], cell, driver, ramp)
    assert len(item.instances) == 1 and item.instances[0].driven, f"{cell.name} should have one input driven by the driver"
    return item, ramp, item.loads[cell.outputs[0]]


# Hand formulas

@pytest.mark.parametrize("swing, coupling, total, expected", [(3.3, 1e-15, 10e-15, 0.33), (3.0, 2e-15, 8e-15, 0.75)])
def test_coupled_overshoot(swing, coupling, total, expected):
    print(f"checking that {swing} V through {coupling / FF:g} fF of {total / FF:g} fF gives {expected} V")
    assert coupled_overshoot(swing, coupling, total) == pytest.approx(expected)


@pytest.mark.parametrize("hold, expected", [(1e-9, 0.1), (20e-12, 0.1 * (1 - math.exp(-1)))])
def test_held_overshoot(hold, expected):
    print(f"checking that 1 fF at 50 V/ns into 2 kOhm and 10 fF gives {expected:.5f} V after {hold / PS:g} ps")
    assert held_overshoot(1e-15, 50e9, 2e3, 10e-15, hold) == pytest.approx(expected)


@pytest.mark.parametrize("ratio, passes", [(LOW * 0.999, False), (LOW * 1.001, True), (HIGH * 0.999, True),
                                           (HIGH * 1.001, False)])
def test_agreement_at_the_band(ratio, passes):
    print(f"checking that the bench at {ratio:.4f} times the hand result {'passes' if passes else 'fails'}")
    assert (not agreement(0.2 * ratio, 0.2)) == passes


def test_agreement_needs_a_positive_hand_result():
    print("checking that a hand result of zero fails")
    assert agreement(0.2, 0.0) == ["the hand overshoot 0 V is not positive"]


@pytest.mark.parametrize("ratio, passes", [(1 - SUM_TOLERANCE * 1.01, False), (1 - SUM_TOLERANCE * 0.99, True),
                                           (1 + SUM_TOLERANCE * 0.99, True), (1 + SUM_TOLERANCE * 1.01, False)])
def test_sum_at_its_tolerance(ratio, passes):
    print(f"checking that a hand sum {ratio:.4f} times the small-signal run {'passes' if passes else 'fails'}")
    assert (not sum_problems(7.5e-15 * ratio, 7.5e-15, "the node capacitance")) == passes


# Sense of the edge

def edge_waves(points):
    """Time and level lists of (ns, V) points."""
    return [at * NS for at, _ in points], [level for _, level in points]


# The driven node rests on VDD and overshoots 20 ps into the driver's 60 ps falling output edge at 20.1 ns.
OVERSHOOT = [(0, 3.3), (20.1, 3.3), (20.12, 3.48), (20.16, 1.0), (20.5, 0)]


def test_sense_overshoot_on_the_falling_edge():
    print("checking that an overshoot above VDD early in the driver's falling output edge passes")
    time, node = edge_waves(OVERSHOOT)
    assert sense_problems(time, node, 3.3, 20.1e-9, 60e-12, 20.12e-9, 3.48) == []


@pytest.mark.parametrize("offset, passes", [(-1.1, False), (-0.9, True), (0.9, True), (1.1, False)])
def test_sense_figure_at_its_tolerance(offset, passes):
    figure = 3.48 + offset * LEVEL_TOLERANCE
    print(f"checking that a figure of {figure:.4f} V on a node at 3.48 V {'passes' if passes else 'fails'}")
    time, node = edge_waves(OVERSHOOT)
    assert (not sense_problems(time, node, 3.3, 20.1e-9, 60e-12, 20.12e-9, figure)) == passes


@pytest.mark.parametrize("points, at, figure, message", [
    ([(0, 3.3), (20.1, 3.3), (20.12, -3.48), (20.16, 1.0), (20.5, 0)], 20.12, 3.48, "below 0 V"),
    (OVERSHOOT, 20.12, 3.38, "not the figure"),
    ([(0, 0), (0.1, 0), (0.12, 3.48), (0.2, 3.3), (20.1, 3.3), (20.16, 1.0), (20.5, 0)], 0.12, 3.48,
     "outside the driver's falling output edge"),
    ([(0, 3.3), (20.1, 3.3), (20.12, 3.25), (20.16, 1.0), (20.5, 0)], 20.12, 3.25, "not above VDD"),
])
def test_sense_refused(points, at, figure, message):
    print(f"checking that a stress of {figure} V at {at} ns fails ({message})")
    time, node = edge_waves(points)
    problems = sense_problems(time, node, 3.3, 20.1e-9, 60e-12, at * NS, figure)
    assert any(message in problem for problem in problems), problems


# Chain reader

def test_chain_read():
    print("checking the coupling, the load wiring and the devices of a case chain")
    found = chain(CASES / "chain.spice", "drive", ("A", "Y"), "cell", "A")
    assert found.coupling_wires == (("xdrive Cw0", pytest.approx(0.2e-15)),)
    assert [name for name, _ in found.load_wires] == ["xdrive Cw0", "xdrive Cw1", "xcell Cw0", "xcell Cw1"]
    assert sum(farads for _, farads in found.load_wires) == pytest.approx(0.5e-15)
    assert [(part.name, part.terminal) for part in found.drivers] == [("X0", "d"), ("X1", "s")]
    assert [part.name for part in found.gates] == ["X0", "X1"]
    assert found.hold_vectors() == [("xdrive X1 (sg13_hv_pmos) output conductance",
                                     "@n.xdrive.x1.nsg13_hv_pmos[gds]")]
    assert ("xdrive X1 (sg13_hv_pmos) gate-source overlap", "@n.xdrive.x1.nsg13_hv_pmos[cgsol]") in \
        found.coupling_vectors()
    assert ("xdrive X1 (sg13_hv_pmos) source junction", "@n.xdrive.x1.nsg13_hv_pmos[cjs]") in found.load_vectors()


@pytest.mark.parametrize("case, message", [
    ("missing.spice", "netlist not found"),
    ("garbled.spice", "needs two nets and a value"),
    ("cut.spice", "never closed"),
    ("no_cell.spice", "no subcircuit cell"),
    ("no_pull_up.spice", "no pull-up"),
    ("two_stages.spice", "single-stage driver"),
    ("diffusion.spice", "gate-only input"),
    ("resistor.spice", "splits the node"),
])
def test_chain_refused(case, message):
    print(f"checking that {case} fails with '{message}' and names the file")
    with pytest.raises(QaError, match=message) as caught:
        chain(CASES / case, "drive", ("A", "Y"), "cell", "A")
    assert str(CASES / case) in str(caught.value)


# Bench against the hand calculation

@pytest.fixture
def built(tmp_path, monkeypatch):
    """Fail, never skip, when the extracted cells, the Liberty, ngspice or the kit is missing."""
    for name in stress.cells_of():
        assert (EXTRACTED / f"{name}.spice").is_file(), f"{EXTRACTED}/{name}.spice is missing: run make first"
    for corner_name in ("tt", "ss"):
        liberty = tech.ROOT / bench.LIBERTY.format(corner=corner_name)
        assert liberty.is_file(), f"{liberty} is missing: run make first"
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setenv("HOME", str(tmp_path))


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_bench_overshoot_against_hand(built, tmp_path, corner_name):
    print(f"checking the stress bench's figure for {CELL} at {corner_name} against a hand calculation")
    environment = bench.standalone("stress", corner_name, stress.cells_of(), out=tmp_path)
    corner, vdd = environment.corner, environment.corner.vdd
    settings = stress.load_settings()
    driver, cell = environment.cell(settings.driver), environment.cell(CELL)
    assert logic.evaluate(driver.trees[driver.outputs[0]], {driver.inputs[0]: 0}) == 1, \
        f"the hand model needs an inverting driver, and {driver.name} is not one"
    found = chain(environment.netlist, driver.name, (driver.inputs[0], driver.outputs[0]), cell.name,
                  cell.inputs[0])

    # Run the bench's deck and the hand chain
    item, edge, load = bench_deck(environment, settings, driver, cell)
    hand = hand_run(environment, driver, cell, found, load, environment.folder / "hand")
    environment.run_all([item.run, hand])
    (stressed,) = stress.measure_deck(item, corner, settings.window)
    values = hand.results
    print(f"bench: {stressed.sentence()}")

    # Check the sense of the bench's figure
    start = stress.LEAD + settings.window
    node = item.run.results[f"v({stress.node(cell, corner, 0, cell.inputs[0])})"]
    problems = sense_problems(item.run.results["time"], node, vdd, start, edge, stressed.time, stressed.volts)
    assert stressed.phase == "input falling", f"the greatest stress falls while the input is {stressed.phase}"
    assert not problems, "; ".join(problems)
    bench_overshoot = stressed.volts - vdd
    print(f"bench overshoot {stressed.volts:.4f} V - {vdd:g} V = {bench_overshoot:.4f} V, "
          f"{(stressed.time - start) / PS:.1f} ps into the driver's input ramp, with its input at "
          f"{vdd * (stressed.time - start) / edge:.3f} V")

    # Name the node that overshoots
    print(f"node: {driver.name} output = {cell.name} input {cell.inputs[0]}. The driver's input rises and pushes "
          f"charge through the driver's gate-drain capacitance into it, while the driver's PMOS still holds it at "
          f"VDD and before its NMOS takes over")

    # Add the coupling capacitance
    coupling = 0.0
    for label, farads in list(found.coupling_wires) + [(label, values[vector])
                                                       for label, vector in found.coupling_vectors()]:
        coupling += farads
        print(f"  coupling {label}: {farads / FF:.4f} fF")
    print(f"coupling C_c = {coupling / FF:.4f} fF (small-signal run {values['c_coupling'] / FF:.4f} fF)")
    problems = sum_problems(coupling, values["c_coupling"], "the coupling capacitance")

    # Add the node capacitance
    total = 0.0
    for label, farads in list(found.load_wires) + [(label, values[vector]) for label, vector in found.load_vectors()]:
        total += farads
        print(f"  node {label}: {farads / FF:.4f} fF")
    print(f"node C_total = {total / FF:.4f} fF (small-signal run {values['c_total'] / FF:.4f} fF), "
          f"C_node = C_total - C_c = {(total - coupling) / FF:.4f} fF")
    problems += sum_problems(total, values["c_total"], "the node capacitance")

    # Read the restoring conductance and the switching threshold
    conductance = 0.0
    for label, vector in found.hold_vectors():
        conductance += values[vector]
        print(f"  {label}: {values[vector] * 1e6:.2f} uS")
    resistance = 1 / conductance
    print(f"R_on = {resistance / 1e3:.4f} kOhm (small-signal run {1e-3 / values['g_total']:.4f} kOhm)")
    problems += sum_problems(conductance, values["g_total"], "the restoring conductance")
    assert not problems, "; ".join(problems)
    switching = values["v(threshold)"]
    print(f"switching threshold of {driver.name}: V_M = {switching:.4f} V")

    # Work out the edge rate
    rate = vdd / edge
    print(f"edge: {vdd:g} V in {edge / PS:.3f} ps, dV/dt = {rate * NS:.3f} V/ns")

    # Start from pure charge sharing. It leaves out the PMOS that holds A and came out at four to five times
    # the bench's overshoot at both corners, so the model below adds the restoring current.
    shared = coupled_overshoot(vdd, coupling, total)
    print(f"pure coupling: {vdd:g} V x C_c / (C_c + C_node) = {vdd:g} V x {coupling / FF:.4f} fF / "
          f"{total / FF:.4f} fF = {shared:.4f} V, "
          f"{shared / bench_overshoot:.2f} times the bench's {bench_overshoot:.4f} V")

    # The PMOS holds A like a resistor R_on while the input climbs to the driver's switching threshold, so A
    # charges toward C_c dV/dt R_on with time constant R_on C_total until the NMOS takes over at V_M. The final
    # value C_c dV/dt R_on alone lies about 40% over the bench, because tau is close to the hold time.
    steady = coupling * rate * resistance
    constant = resistance * total
    hold = switching / rate
    result = held_overshoot(coupling, rate, resistance, total, hold)
    print(f"held: C_c x dV/dt x R_on = {coupling / FF:.4f} fF x {rate * NS:.3f} V/ns x {resistance / 1e3:.4f} kOhm "
          f"= {steady:.4f} V")
    print(f"held: tau = R_on x C_total = {constant / PS:.3f} ps, hold = V_M / (dV/dt) = {hold / PS:.3f} ps")
    print(f"held: {steady:.4f} V x (1 - exp(-{hold / PS:.3f} / {constant / PS:.3f})) = {result:.4f} V")
    print(f"bench {bench_overshoot:.4f} V against hand {result:.4f} V: ratio {bench_overshoot / result:.3f}, "
          f"band {LOW:g} to {HIGH:g}")
    problems = agreement(bench_overshoot, result)
    assert not problems, "; ".join(problems)
