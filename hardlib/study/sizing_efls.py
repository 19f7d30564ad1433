"""EF-LS sizing study with two diode drops."""

import argparse
import dataclasses
import functools
import itertools
import math
import re
import shlex
import statistics
import sys
import time
from pathlib import Path

import klayout.db as db
import numpy as np

from hardlib import tech
from hardlib.char import CharError, measure, phases, spice
from hardlib.char import settings as config
from hardlib.layout.cells import Row
from hardlib.layout.pcells import MosStack
from hardlib.qa import QaError, bench
from hardlib.qa import input_kick as kick
from hardlib.source import read_source

GENERATOR = "hardlib/study/sizing_efls.py"
CELL = "mvh_lsefls_x1"
SCHEMATIC = tech.ROOT / "cells" / f"{CELL}.spice"
LIBERTY = tech.ROOT / "lib" / "mvh_{corner}.lib"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_1"
IO_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
IO_LAYOUT = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
IO_LEF = "libs.ref/sg13g2_io/lef"
KIT_CELL = "sg13g2_LevelUp"
KIT_PORTS = {"vdd": "VDDL", "iovdd": "VDD", "vss": "VSS", "i": "A", "o": "Y"}
# Shares of VDD of the kit cell's cross-coupled pair with A low; A high takes the opposite
KIT_LATCH = {"LVLD": 0.0, "LVLD_N": 1.0}
SUBCKT = "efls"
PORTS = ("A", "Y", "VDD", "VSS")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
NS, NA, FC, FF, PF = 1e-9, 1e-9, 1e-15, 1e-15, 1e-12

# Candidate grid, widths and lengths in um, areas in um2
# The ranges come from a schematic exploration made while planning this study, which is not part of it (ngspice,
# 20 fF on Y, ideal 30 ps edges, every fall from the DC state with A high). With 1 um diodes, MCB 2 um2 and
# MCV 8 um2, the fall took 2.4 to 3.5 ns at tt and 5.6 to 8.4 ns at ss. MCV 4 um2 took up to 42 ns at ss and
# 16 um2 about 2.9 ns, 2 um diodes shortened the fall by only about 10%, MCB 3 um2 lowered the falling-edge peak
# to about 3.52 V, and without MCB the rising edge peaked at 3.78 to 3.86 V.
DIODE_WIDTHS = (1.0, 2.0, 4.0)
MCV_AREAS = (4.0, 8.0, 16.0)
MCB_AREAS = (2.0, 3.0)
MP2_WIDTHS = (0.5, 1.0)
MN3_WIDTHS = (0.5, 1.0)
KNOBS = ("diode_width_um", "mcv_area_um2", "mcb_area_um2", "mp2_width_um", "mn3_width_um")

# Fixed sizes; every length not named is LENGTH
LENGTH = 0.45
MP3_LENGTH = 1.0
MCV_WIDTH = 2.0
MCB_WIDTH = 1.2
FIXED = {"MN2": 2.0, "MP1": 0.5, "MP3": 0.5, "MN4": 1.0, "MP4": 1.0, "MN5": 1.0, "MP5": 2.0}
# The kit's drawing grid (rule 3.1); a capacitor's length is its area over its width, rounded to it
GRID = 0.005

# Testbench
# The exploration's slowest fall took 42 ns, so each edge is followed for 200 ns. ngspice's step control refines
# the edges: on the exploration's sizing at tt, a 2 ps step moved B's peaks by under 0.1 mV against this 20 ps one.
CORNERS = ("tt", "ss")
LEAD = 0.1e-9
RAMP = 30e-12
WINDOW = 200e-9
MAX_STEP = 20e-12
LOAD = 20e-15
PIN_LOADS = (5e-15, 40e-15)
LOW_VDDL = {"tt": 0.97, "ss": 0.90}
EDGES = (True, False)
STATES = ("low", "high")

# Shares of VDD for conversion, and of VDDL for the input edge's arrival
CONVERTED = 0.10
ARRIVED = 0.10

# Choice rule; the other limits are read from the locked specification
PIN_RATIO_LIMIT = 1.35
DELAY_CORNER = "ss"
TIE = 0.005
LIMIT_ROWS = {"rated": "rated_hv", "static": "static_efls", "kick": "input_kick_efls"}

# When Newton iteration, gmin stepping and source stepping all fail, ngspice takes the end of a transient as the
# operating point, where a virtual supply may not have settled.
TRANSIENT_OP = re.compile(r"transient op started", re.I)

# Paths whose working-tree state the report names against the commit
READ_PATHS = ["hardlib/study", "hardlib/char", "hardlib/layout", "hardlib/qa/input_kick.py", "hardlib/qa/bench.py",
              "hardlib/tech.py", "tech", "signoff/hardlib.limits.toml", "lib/mvh_tt.lib", "lib/mvh_ss.lib",
              f"cells/{CELL}.spice"]


class StudyError(CharError):
    """A study input, run or record that cannot give a true figure."""


# Candidates

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = LENGTH

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.body)


def capacitor_length(area, width):
    """Gate length of a MOS capacitor of the given area, on the drawing grid."""
    return round(round(area / width / GRID) * GRID, 6)


@dataclasses.dataclass(frozen=True)
class Candidate:
    """A sizing of the buffered EF-LS. Every grid point has two drops; the earlier design has one drop, no MOS
    capacitor and its own MP2 and MP3 lengths, and keeps the previous study's name."""

    diode_width: float
    mcv_area: float
    mcb_area: float
    mp2_width: float
    mn3_width: float
    drops: int = 2
    mp2_length: float = LENGTH
    mp3_length: float = MP3_LENGTH

    @property
    def name(self):
        if self.drops == 1:
            return f"buffered_drop1_mn2w{FIXED['MN2']:g}_mp2l{self.mp2_length:g}_mp1w{FIXED['MP1']:g}"
        return (f"drop2_d{self.diode_width:g}_mcv{self.mcv_area:g}_mcb{self.mcb_area:g}_mp2w{self.mp2_width:g}"
                f"_mn3w{self.mn3_width:g}")

    def knobs(self):
        return {"drops": self.drops, "diode_width_um": self.diode_width, "mcv_area_um2": self.mcv_area,
                "mcb_area_um2": self.mcb_area, "mp2_width_um": self.mp2_width, "mn3_width_um": self.mn3_width}

    def devices(self):
        """The circuit with every body as it will be drawn: NMOS on VSS, PMOS on VDD."""
        if self.drops == 1:
            found = [Device("MN1", "nmos", "VDD", "VDD", "V", self.diode_width)]
        elif self.drops == 2:
            found = [Device("MN1A", "nmos", "VDD", "VDD", "V1", self.diode_width),
                     Device("MN1B", "nmos", "V1", "V1", "V", self.diode_width)]
        else:
            raise StudyError(f"candidate {self.name}: {self.drops} diode drops, expected 1 or 2")
        found += [
            Device("MP1", "pmos", "V", "OUT", "VDD", FIXED["MP1"]),
            Device("MP2", "pmos", "B", "A", "V", self.mp2_width, self.mp2_length),
            Device("MN2", "nmos", "B", "A", "VSS", FIXED["MN2"]),
            Device("MP3", "pmos", "OUT", "B", "VDD", FIXED["MP3"], self.mp3_length),
            Device("MN3", "nmos", "OUT", "B", "A", self.mn3_width),
            Device("MP4", "pmos", "OUT_N", "OUT", "VDD", FIXED["MP4"]),
            Device("MN4", "nmos", "OUT_N", "OUT", "VSS", FIXED["MN4"]),
            Device("MP5", "pmos", "Y", "OUT_N", "VDD", FIXED["MP5"]),
            Device("MN5", "nmos", "Y", "OUT_N", "VSS", FIXED["MN5"]),
        ]
        if self.mcb_area:
            found.append(Device("MCB", "nmos", "VSS", "B", "VSS", MCB_WIDTH, capacitor_length(self.mcb_area, MCB_WIDTH)))
        if self.mcv_area:
            found.append(Device("MCV", "pmos", "VDD", "V", "VDD", MCV_WIDTH, capacitor_length(self.mcv_area, MCV_WIDTH)))
        return found

    def internal_nets(self):
        nets = {net for device in self.devices() for net in device.terminals}
        return sorted(nets - set(PORTS))


def grid():
    return [Candidate(*knobs) for knobs in itertools.product(DIODE_WIDTHS, MCV_AREAS, MCB_AREAS, MP2_WIDTHS, MN3_WIDTHS)]


# The one-drop winner of the previous study, run on the same testbench as the earlier design, not as a candidate
EARLIER = Candidate(diode_width=1.0, mcv_area=0.0, mcb_area=0.0, mp2_width=0.5, mn3_width=0.5, drops=1,
                    mp2_length=1.0, mp3_length=0.45)


# Layout estimate

def stacks(candidate, template=None, rules=None):
    """A MosStack for each device, split into fingers no wider than the row's band for its kind.
    A value past a layout rule raises RuleError here, before any run."""
    template = template or tech.load_template()
    rules = rules or tech.load_rules(kit=template.kit)
    row = Row(template, rules)
    bands = {"nmos": round(row.nmos_high - row.nmos_low, 6), "pmos": round(row.pmos_high - row.pmos_low, 6)}
    found = {}
    for device in candidate.devices():
        fingers = max(1, math.ceil(round(device.width / bands[device.kind], 6)))
        finger = round(device.width / fingers, 6)
        stack = MosStack(rules, device.kind, finger, device.length, fingers)
        row.check_fits(finger if device.kind == "nmos" else 0, finger if device.kind == "pmos" else 0)
        found[device.name] = stack
    return found, row


def estimate_width(candidate, found, row):
    """Cell width in whole sites: each band's stacks side by side, Act.b apart, inside the side margins."""
    spans = []
    for kind in ("nmos", "pmos"):
        extents = [found[device.name].extent for device in candidate.devices() if device.kind == kind]
        spans.append(sum(extents) + row.rules["Act.b"] * (len(extents) - 1))
    return row.width_for(max(spans))


# Specification and Liberty

@functools.cache
def locked_limits(path=config.LIMITS):
    """The study's limits from the locked specification: rated volts, static nA and kick share."""
    specs = {spec.get("name"): spec for spec in tech.read_toml(path).get("spec", []) if isinstance(spec, dict)}
    found = {}
    for key, row in LIMIT_ROWS.items():
        if row not in specs:
            raise StudyError(f"{path}: no {row} spec")
        found[key] = number(specs[row], "max", f"{path} spec {row}")
    return found


def liberty_edge(corner, path=None):
    """(min_capacitance in F, top of the input range in V) of the cell's Liberty at a corner, which the stress
    bench loads Y with and drives A to."""
    path = Path(path) if path else Path(str(LIBERTY).format(corner=corner.name))
    if not path.is_file():
        raise StudyError(f"{path}: the Liberty is missing")
    try:
        cell = bench.liberty_cell(path, CELL)
        load = bench.pin_figure(cell, "Y", "min_capacitance") * PF
        _, top = bench.pin_range(cell, "A", "input_voltage_range")
    except QaError as error:
        raise StudyError(str(error)) from None
    if not load > 0:
        raise StudyError(f"{path}: {CELL} Y has a min_capacitance of {load / PF:g} pF, expected a load above 0")
    return load, top


def lowered_vddl(corner):
    if corner.name not in LOW_VDDL:
        raise StudyError(f"corner {corner.name}: no lowered VDDL to check conversion at (corners: {', '.join(LOW_VDDL)})")
    return LOW_VDDL[corner.name]


# Decks

@dataclasses.dataclass(frozen=True)
class Instance:
    """One instance of a design in a transient: what it is for, its VDDL, the load on Y and the edge of A."""

    role: str
    vddl: float
    load: float
    rising: bool

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    def levels(self):
        """A at rest, then after the edge."""
        return (0.0, self.vddl) if self.rising else (self.vddl, 0.0)

    def describe(self):
        return f"A rising to {self.vddl:g} V" if self.rising else f"A falling from {self.vddl:g} V"


def driven_instances(corner):
    """Both edges at nominal VDDL into 20 fF, at the lowered VDDL, and into each pin-charge load."""
    nominal = corner.volts("VDDL")
    cases = [("main", nominal, LOAD), ("low", lowered_vddl(corner), LOAD),
             *(("pin", nominal, load) for load in PIN_LOADS)]
    return [Instance(role, vddl, load, rising) for role, vddl, load in cases for rising in EDGES]


def stress_instances(corner, load, top):
    """Both edges of an ideal ramp at the corner's VDDL and at the top of the input range."""
    return [Instance("stress", vddl, load, rising) for vddl in (corner.volts("VDDL"), top) for rising in EDGES]


def subckt(candidate, found):
    lines = [f".subckt {SUBCKT} {' '.join(PORTS)}"]
    for device in candidate.devices():
        lines.append(f"X{device.name} {' '.join(device.terminals)} {MODELS[device.kind]} "
                     f"w={device.width:g}u l={device.length:g}u ng={found[device.name].fingers}")
    return lines + [".ends"]


def definition(design, found):
    return list(design.lines) if isinstance(design, KitCell) else subckt(design, found)


def cell_lines(design, corner, index, high):
    """The design's instance index on its port nets. The kit cell's vdd takes VDDL through a sense source of its
    own, so the driver's current is not counted, and its pair is set near its state with A at rest.

    Without that .nodeset ngspice reports failed gmin stepping at tt before source stepping finds the operating
    point, and the run pool voids any such run."""
    if not isinstance(design, KitCell):
        return [f"xcell_{index} a_{index} y_{index} vdd_{index} 0 {SUBCKT}"]
    nets = {"VDDL": f"core_{index}", "VDD": f"vdd_{index}", "VSS": "0", "A": f"a_{index}", "Y": f"y_{index}"}
    latch = " ".join(f"v({net(name, index)})={(1 - share if high else share) * corner.vdd:.9g}"
                     for name, share in KIT_LATCH.items())
    return [f"vcore_{index} vddl_{index} core_{index} 0",
            f"xcell_{index} {' '.join(nets[KIT_PORTS[port]] for port in design.ports)} {design.name}",
            f".nodeset {latch}"]


def net(name, index):
    """Deck name of a net of instance index; internal nets are reached through the instance."""
    if name == "VSS":
        return "0"
    if name in PORTS:
        return f"{name.lower()}_{index}"
    return f"xcell_{index}.{name.lower()}"


def stdcell_netlist():
    path = spice.pdk_root() / spice.KIT / STDCELL
    if not path.is_file():
        raise StudyError(f"{path}: the kit's standard-cell netlist is missing")
    return path


def edge_points(start, end, length):
    points = [(0, start), (LEAD, start), (LEAD + length, end)]
    return " ".join(f"{at:.12g} {volts:.9g}" for at, volts in points)


def delay_deck(design, corner, folder, step_limit, found=None):
    """One transient of every driven instance: A from sg13g2_buf_1 on VDDL, each edge from its DC state."""
    circuit = [f'.include "{stdcell_netlist()}"', *definition(design, found)]
    vectors = []
    for index, instance in enumerate(driven_instances(corner)):
        circuit += [
            f"vvdd_{index} vdd_{index} 0 {corner.vdd:.9g}",
            f"vvddl_{index} vddl_{index} 0 {instance.vddl:.9g}",
            f"vin_{index} in_{index} 0 pwl({edge_points(*instance.levels(), RAMP)})",
            f"xbuf_{index} x_{index} in_{index} vddl_{index} 0 {DRIVER}",
            f"vsense_{index} x_{index} a_{index} 0",
            *cell_lines(design, corner, index, not instance.rising),
            f"cy_{index} y_{index} 0 {instance.load:.9g}",
        ]
        vectors += [f"v(a_{index})", f"v(y_{index})", f"i(vsense_{index})"]
    run = spice.transient(f"{corner.name} {design.name} delays", folder, corner, circuit, LEAD + WINDOW, MAX_STEP,
                          vectors, step_limit)
    run.plan, run.probes = design, tuple(driven_instances(corner))
    return run


def stress_deck(design, corner, folder, step_limit, found=None, edge=None):
    """One transient of every stress instance: an ideal ramp on A, Y at min_capacitance, each edge from its DC state."""
    load, top = edge or liberty_edge(corner)
    instances = stress_instances(corner, load, top)
    circuit = definition(design, found)
    vectors = []
    for index, instance in enumerate(instances):
        circuit += [
            f"vvdd_{index} vdd_{index} 0 {corner.vdd:.9g}",
            f"vvddl_{index} vddl_{index} 0 {instance.vddl:.9g}",
            f"va_{index} a_{index} 0 pwl({edge_points(*instance.levels(), RAMP)})",
            *cell_lines(design, corner, index, not instance.rising),
            f"cy_{index} y_{index} 0 {instance.load:.9g}",
        ]
        vectors += [f"v(a_{index})", f"v(y_{index})", f"v(vdd_{index})",
                    *(f"v({net(name, index)})" for name in design.internal_nets())]
    run = spice.transient(f"{corner.name} {design.name} stress", folder, corner, circuit, LEAD + WINDOW, MAX_STEP,
                          vectors, step_limit)
    run.plan, run.probes = design, tuple(instances)
    return run


def static_deck(design, corner, folder, found=None):
    """One DC operating point of the design with A held low and held high at the corner's VDDL."""
    vddl = corner.volts("VDDL")
    circuit = definition(design, found)
    prints = []
    for index, state in enumerate(STATES):
        circuit += [
            f"vvdd_{index} vdd_{index} 0 {corner.vdd:.9g}",
            f"vvddl_{index} vddl_{index} 0 {vddl:.9g}",
            f"va_{index} a_{index} 0 {vddl if state == 'high' else 0.0:.9g}",
            *cell_lines(design, corner, index, state == "high"),
        ]
        prints += [f"i(vvdd_{index})", f"v(y_{index})"]
        if isinstance(design, KitCell):
            prints.append(f"i(vcore_{index})")
    run = spice.operating_point(f"{corner.name} {design.name} static", folder, corner, circuit, prints)
    run.plan, run.states = design, STATES
    return run


def read_results(run):
    """Read a run's result file again, naming the deck on any failure."""
    try:
        return spice.read_waves(run.folder / "waves.txt", run.waves["waves.txt"], run.stop)
    except CharError as error:
        raise StudyError(f"{run.deck}: {error}") from None


def ramp_deck(candidate, corner, folder, settings, found, slew, load):
    """Two instances of a candidate driven by an ideal ramp of a given 10-90% slew, with a given load on Y; A rises
    in the first and falls in the second, each from its DC state.

    The ramp is straight from rail to rail over settings.ramp_per_slew times the slew, as the characteriser drives
    an input, so its delays can be set beside the Liberty tables.
    """
    length = slew * settings.ramp_per_slew
    if not 0 < length < WINDOW:
        raise StudyError(f"{corner.name} {candidate.name}: a slew of {slew:.4g} s gives no ramp inside a {WINDOW:.4g} s window")
    if load < 0:
        raise StudyError(f"{corner.name} {candidate.name}: a load of {load:.4g} F is negative")
    vddl = corner.volts("VDDL")
    circuit = [*subckt(candidate, found), f"vvdd vdd 0 {corner.vdd:.9g}"]
    vectors = []
    for index, rising in enumerate(EDGES):
        start, end = (0.0, vddl) if rising else (vddl, 0.0)
        circuit += [f"va_{index} a_{index} 0 pwl({edge_points(start, end, length)})",
                    f"xcell_{index} a_{index} y_{index} vdd 0 {SUBCKT}",
                    f"cy_{index} y_{index} 0 {load:.9g}"]
        vectors += [f"v(a_{index})", f"v(y_{index})"]
    label = f"{corner.name} {candidate.name} ramp {slew / NS:.4g} ns load {load / FF:.4g} fF"
    run = spice.transient(label, folder, corner, circuit, LEAD + WINDOW, MAX_STEP, vectors, settings.step_limit)
    run.plan = candidate
    return run


# Measurements

def edge_converts(time, output, vdd, rising, stop):
    """Y starts within CONVERTED of VDD of the rail it holds at rest and ends within it of the other rail."""
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    return bool(abs(measure.sample(time, output, LEAD) - start) <= CONVERTED * vdd
                and abs(measure.sample(time, output, stop) - end) <= CONVERTED * vdd)


def edge_delay(time, source, sink, vddl, vdd, rising, stop):
    """A at 50% of VDDL to Y at 50% of VDD."""
    return measure.delay(time, source, sink, (0, vddl), (0, vdd), rising, rising, LEAD, stop, 50, ("A", "Y"))


def voltage(waves, name, index):
    if name == "VSS":
        return np.zeros_like(waves["time"])
    return waves[f"v({net(name, index)})"]


def terminal_voltage(waves, devices, indexes):
    """(where, volts) of the greatest voltage across any terminal pair of any device of the instances."""
    found = []
    for index in indexes:
        for device in devices:
            for first, second in itertools.combinations(range(4), 2):
                spread = voltage(waves, device.terminals[first], index) - voltage(waves, device.terminals[second], index)
                names = "DGSB"
                found.append((f"{device.name} {names[first]}{names[second]}", float(np.max(np.abs(spread)))))
    return measure.greatest(found, lambda item: item[1], "device terminal pair")


def pin_ratio(light, heavy):
    """Worst ratio over the two edges of the greater pin charge to the lesser, between two loads."""
    ratios = []
    for edge in ("rise", "fall"):
        lesser, greater = sorted((light[edge], heavy[edge]))
        if lesser <= 0:
            raise measure.MeasureError(f"pin A draws no charge on its {edge} edge ({light[edge]:.4g} C, {heavy[edge]:.4g} C)")
        ratios.append(greater / lesser)
    return measure.greatest(ratios, lambda value: value, "edge")


def measure_delays(run, corner):
    """Conversion, delays, kick and pin charge of the driven instances."""
    waves, instances = run.results, run.probes
    time, vdd, stop = waves["time"], corner.vdd, LEAD + WINDOW
    nominal = corner.volts("VDDL")
    converted, main, pins = {}, {}, {}
    for index, instance in enumerate(instances):
        ok = edge_converts(time, waves[f"v(y_{index})"], vdd, instance.rising, stop)
        if instance.role in ("main", "low"):
            converted.setdefault(f"{instance.vddl:g}", {})[instance.edge] = ok
        if instance.role == "main":
            main[instance.edge] = index
        if instance.role == "pin":
            pins.setdefault(instance.load, {})[instance.edge] = (index, ok)
    record = {"converts": converted}

    # Time each edge that converts at nominal VDDL
    delays = {}
    for edge, index in main.items():
        if converted[f"{nominal:g}"][edge]:
            delays[edge] = edge_delay(time, waves[f"v(a_{index})"], waves[f"v(y_{index})"], nominal, vdd,
                                      edge == "rise", stop) / NS
    record["delay_rise_ns"], record["delay_fall_ns"] = delays.get("rise"), delays.get("fall")
    record["delay_mean_ns"] = (delays["rise"] + delays["fall"]) / 2 if len(delays) == 2 else None

    # Measure the input kick of both edges
    # A cell that holds A away from its rail gives no kick, which breaks the clause rather than stopping the study.
    try:
        kicks = [kick.edge_kick(time, waves[f"v(a_{index})"], nominal, LEAD, stop, edge == "rise",
                                f"input A ({edge} edge)", ARRIVED) for edge, index in main.items()]
        record["kick"], record["kick_error"] = kick.greatest_kick(kicks).share, None
    except measure.MeasureError as error:
        record["kick"], record["kick_error"] = None, str(error)

    # Compare the pin charge at the two loads
    # An instance that does not convert has not finished its edge, so its charge gives no figure.
    charges = {}
    for load, edges in pins.items():
        if all(ok for _, ok in edges.values()):
            rise = measure.excess_charge(time, waves[f"i(vsense_{edges['rise'][0]})"], LEAD, stop)
            fall = -measure.excess_charge(time, waves[f"i(vsense_{edges['fall'][0]})"], LEAD, stop)
            charges[load] = {"rise": rise, "fall": fall}
    record["pin_ratio"] = record["pin_charge_fc"] = None
    if len(charges) == len(PIN_LOADS):
        record["pin_ratio"] = pin_ratio(charges[min(charges)], charges[max(charges)])
        record["pin_charge_fc"] = {f"{load / FF:g}": {edge: value / FC for edge, value in charge.items()}
                                   for load, charge in sorted(charges.items())}
    return record


def measure_stress(run, design, corner):
    """Greatest terminal voltage over the stress instances, with the edge that gives it, and the greatest of each edge."""
    waves, instances = run.results, run.probes
    found = []
    for index, instance in enumerate(instances):
        where, volts = terminal_voltage(waves, design.devices(), [index])
        found.append((volts, where, instance))
    volts, where, instance = measure.greatest(found, lambda item: item[0], "stress instance")
    record = {"max_terminal_v": volts, "max_terminal_at": where, "max_terminal_case": instance.describe()}
    for edge in ("rise", "fall"):
        record[f"stress_{edge}_v"] = max(item[0] for item in found if item[2].edge == edge)

    # Read V at rest with A high at the corner's VDDL
    record["virtual_high_v"] = None
    if "V" in design.internal_nets():
        index = next(index for index, instance in enumerate(instances)
                     if not instance.rising and instance.vddl == corner.volts("VDDL"))
        record["virtual_high_v"] = float(voltage(waves, "V", index)[0])
    return record


def measure_static(run, design, corner):
    """Current from each supply of the design with A held low and high, and whether Y holds its rail."""
    if not run.log.is_file():
        raise StudyError(f"{run.deck}: no log {run.log}; the run did not take place")
    for line in run.log.read_text(errors="replace").splitlines():
        if TRANSIENT_OP.search(line):
            raise StudyError(f"{run.deck}: the operating point did not converge by iteration, gmin stepping or "
                             f"source stepping, and ngspice fell back on a transient ('{line.strip()}')")
    values = run.results
    draws, held = {}, {}
    for index, state in enumerate(STATES):
        # A source's current flows into its positive node; vcore's positive node is VDDL, so its current is the draw
        draws[state] = {"VDD": -values[f"i(vvdd_{index})"] / NA}
        if isinstance(design, KitCell):
            draws[state]["VDDL"] = values[f"i(vcore_{index})"] / NA
        rail = corner.vdd if state == "high" else 0.0
        held[state] = bool(abs(values[f"v(y_{index})"] - rail) <= CONVERTED * corner.vdd)
    return {"static_na": draws, "static_held": held}


def measure_design(design, corner, runs):
    """Figures of one design at one corner from its delay, stress and static runs."""
    record = {}
    for kind, reader in (("delays", lambda run: measure_delays(run, corner)),
                         ("stress", lambda run: measure_stress(run, design, corner)),
                         ("static", lambda run: measure_static(run, design, corner))):
        run = runs[kind]
        try:
            record |= reader(run)
        except (measure.MeasureError, KeyError, StopIteration) as error:
            raise StudyError(f"{run.deck}: {error}") from None
    return record


def ramp_delays(run, corner):
    """Rising and falling delay (s) of a ramp run, from A at 50% of VDDL to Y at 50% of VDD."""
    waves = read_results(run)
    vddl, vdd, stop = corner.volts("VDDL"), corner.vdd, LEAD + WINDOW
    found = []
    try:
        for index, rising in enumerate(EDGES):
            time, source, sink = waves["time"], waves[f"v(a_{index})"], waves[f"v(y_{index})"]
            if not edge_converts(time, sink, vdd, rising, stop):
                raise measure.MeasureError(f"Y of instance {index} does not go from within {CONVERTED:.0%} of VDD of "
                                           f"one rail to within it of the other in {WINDOW / NS:g} ns")
            found.append(edge_delay(time, source, sink, vddl, vdd, rising, stop))
    except (measure.MeasureError, KeyError) as error:
        raise StudyError(f"{run.deck}: {error}") from None
    return tuple(found)


# Choice rule

def number(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: '{key}' is missing or not a number, found {value!r}")
    return float(value)


def optional(record, key, where):
    if key not in record:
        raise StudyError(f"{where}: no '{key}'")
    return None if record[key] is None else number(record, key, where)


def corner_figures(record, corner):
    """The figures of a record at a corner that the rule reads, each checked; anything garbled raises."""
    name = record.get("name", "?") if isinstance(record, dict) else "?"
    where = f"candidate {name} at {corner}"
    corners = record.get("corners") if isinstance(record, dict) else None
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise StudyError(f"{where}: no figures")
    figures = corners[corner]
    conversion = figures.get("converts")
    if (not isinstance(conversion, dict) or len(conversion) != 2
            or not all(isinstance(edges, dict) and set(edges) == {"rise", "fall"}
                       and all(isinstance(value, bool) for value in edges.values()) for edges in conversion.values())):
        raise StudyError(f"{where}: 'converts' must give yes or no for both edges at 2 VDDL values, found {conversion!r}")
    static, held = figures.get("static_na"), figures.get("static_held")
    if not isinstance(static, dict) or set(static) != set(STATES) or not all(
            isinstance(draws, dict) and draws for draws in static.values()):
        raise StudyError(f"{where}: 'static_na' must give the supply currents with A low and high, found {static!r}")
    totals = {state: sum(max(number(draws, supply, f"{where} A {state}"), 0.0) for supply in draws)
              for state, draws in static.items()}
    if not isinstance(held, dict) or set(held) != set(STATES) or not all(isinstance(value, bool) for value in held.values()):
        raise StudyError(f"{where}: 'static_held' must give yes or no with A low and high, found {held!r}")
    return {"converts": conversion, "static": totals, "held": held, "kick": optional(figures, "kick", where),
            "pin_ratio": optional(figures, "pin_ratio", where),
            "max_terminal_v": number(figures, "max_terminal_v", where)}


CLAUSES = {"conversion": "conversion of both edges at both VDDL values", "static": "static current in either state",
           "stress": "greatest terminal voltage", "kick": "input kick", "pin_ratio": "pin-charge ratio"}


def failures(record, limits=None):
    """(clause, reason) of each clause of the choice rule that a record breaks; a record that breaks none passes."""
    limits = limits or locked_limits()
    reasons = []
    for corner in CORNERS:
        figures = corner_figures(record, corner)
        missed = [f"{vddl} V ({' and '.join(edge for edge, ok in edges.items() if not ok)})"
                  for vddl, edges in figures["converts"].items() if not all(edges.values())]
        if missed:
            reasons.append(("conversion", f"no conversion at {corner} at VDDL {', '.join(missed)}"))
        off = [state for state, ok in figures["held"].items() if not ok]
        if off:
            reasons.append(("static", f"Y off its rail in the DC state with A {' and '.join(off)} at {corner}"))
        else:
            state, amps = max(figures["static"].items(), key=lambda item: item[1])
            if amps > limits["static"]:
                reasons.append(("static", f"static current {amps:.3g} nA with A {state} at {corner}"))
        if figures["max_terminal_v"] > limits["rated"]:
            reasons.append(("stress", f"{figures['max_terminal_v']:.3f} V across a terminal pair at {corner}"))
        if figures["kick"] is None:
            reasons.append(("kick", f"no input kick at {corner}, as A does not reach its rail"))
        elif figures["kick"] > limits["kick"]:
            reasons.append(("kick", f"kick {figures['kick']:.3f} at {corner}"))
        if figures["pin_ratio"] is None:
            reasons.append(("pin_ratio", f"no pin-charge ratio at {corner}, as a loaded instance does not convert"))
        elif figures["pin_ratio"] > PIN_RATIO_LIMIT:
            reasons.append(("pin_ratio", f"pin-charge ratio {figures['pin_ratio']:.3f} at {corner}"))
    return reasons


def ranked(record):
    """(mean delay at ss in ns, estimated area in um2) of a record, each checked to be a number."""
    name = record.get("name")
    if not isinstance(name, str):
        raise StudyError(f"a candidate record has no name: {record!r:.120}")
    corners = record.get("corners") or {}
    delay = number(corners.get(DELAY_CORNER), "delay_mean_ns", f"candidate {name} at {DELAY_CORNER}")
    return delay, number(record, "area_um2", f"candidate {name}")


def fitting(records, bound, limits=None):
    """The passing candidates whose estimated area is at most bound, fastest at ss first."""
    passing = [record for record in records if not failures(record, limits)]
    return sorted((record for record in passing if ranked(record)[1] <= bound),
                  key=lambda record: (*ranked(record), record["name"]))


def pick_winner(records, bound, limits=None):
    """The passing candidate with the least mean delay at ss among those whose estimated area is at most bound,
    the kit cell's area. Delays within TIE of the least are a tie, which the smaller area breaks, then the name."""
    records = list(records)
    if not records:
        raise StudyError("no candidate records to pick a winner from")
    if not isinstance(bound, (int, float)) or isinstance(bound, bool) or not math.isfinite(bound) or bound <= 0:
        raise StudyError(f"the area bound must be a positive number of um2, found {bound!r}")
    passing = [record for record in records if not failures(record, limits)]
    if not passing:
        raise StudyError(f"none of the {len(records)} candidates passes the choice rule")
    small = fitting(passing, bound, limits)
    if not small:
        raise StudyError(f"none of the {len(passing)} passing candidates fits in {bound:.2f} um2")
    least = ranked(small[0])[0]
    tied = [record for record in small if ranked(record)[0] <= least * (1 + TIE)]
    return min(tied, key=lambda record: (ranked(record)[1], record["name"]))


def front(records):
    """The records that no other record beats in both area and mean delay at ss, by area."""
    found = []
    for record in sorted(records, key=lambda item: (item["area_um2"], item["corners"][DELAY_CORNER]["delay_mean_ns"])):
        delay = record["corners"][DELAY_CORNER]["delay_mean_ns"]
        if not found or delay < found[-1]["corners"][DELAY_CORNER]["delay_mean_ns"]:
            found.append(record)
    return found


# Schematic comparison

DEVICE_LINE = re.compile(r"X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)\s*",
                         re.I)


def read_schematic(path=SCHEMATIC):
    """{device: (terminals, width, length, fingers)} of the cell's hand-written schematic."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: schematic not found")
    devices = {}
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith(("*", ".")):
            continue
        match = DEVICE_LINE.fullmatch(line.strip())
        if not match:
            raise StudyError(f"{path}: line {number_} is not a device line this study reads: {line.strip()[:80]}")
        devices[match[1].upper()] = (tuple(net.upper() for net in match.group(2, 3, 4, 5)),
                                     float(match[7]), float(match[8]), int(match[9]))
    if not devices:
        raise StudyError(f"{path}: no devices")
    return devices


def differences(candidate, found, schematic):
    """How a candidate differs from the schematic, one phrase per device."""
    drawn = {device.name: (device.terminals, device.width, device.length, found[device.name].fingers)
             for device in candidate.devices()}
    phrases = []
    for name in sorted(set(drawn) | set(schematic)):
        if name not in schematic:
            phrases.append(f"{name} is not in the schematic")
        elif name not in drawn:
            phrases.append(f"the schematic's {name} is not in the candidate")
        elif drawn[name] != schematic[name]:
            (nets, width, length, fingers), (their_nets, their_width, their_length, their_fingers) = drawn[name], schematic[name]
            parts = []
            if nets != their_nets:
                parts.append(f"nets {' '.join(nets)} against {' '.join(their_nets)}")
            if (width, length) != (their_width, their_length):
                parts.append(f"W/L {width:g}/{length:g} against {their_width:g}/{their_length:g}")
            if fingers != their_fingers:
                parts.append(f"{fingers} finger{'s' if fingers > 1 else ''} against ng={their_fingers}")
            phrases.append(f"{name} has {', '.join(parts)}")
    return phrases


# Kit comparison

KIT_DEVICE = re.compile(r"X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_(hv|lv)_([np]mos)((?:\s+\S+)*)", re.I)
KIT_SIZE = re.compile(r"([wl])=(\d+\.?\d*|\.\d+)um?", re.I)


@dataclasses.dataclass(frozen=True)
class KitCell:
    """The kit's level shifter as its netlist gives it, with its nets in the study's names."""
    path: Path
    ports: tuple
    lines: tuple
    thick: tuple
    thin: tuple
    name: str = KIT_CELL

    def devices(self):
        """The sg13_hv devices only, as the sg13_lv devices are rated for the core supply."""
        return list(self.thick)

    def internal_nets(self):
        nets = {net for device in self.thick for net in device.terminals}
        return sorted(nets - set(PORTS))


def kit_cell(path=None):
    """Read sg13g2_LevelUp from the kit's io netlist, with every sg13_hv body checked against the study's."""
    path = Path(path) if path else spice.pdk_root() / spice.KIT / IO_NETLIST
    if not path.is_file():
        raise StudyError(f"{path}: the kit's io netlist is missing")
    lines = path.read_text().splitlines()
    words = [line.lower().split() for line in lines]
    start = next((index for index, found in enumerate(words) if found[:2] == [".subckt", KIT_CELL.lower()]), None)
    if start is None:
        raise StudyError(f"{path}: no .subckt {KIT_CELL}")
    end = next((index for index in range(start + 1, len(lines)) if words[index][:1] == [".ends"]), None)
    if end is None:
        raise StudyError(f"{path}: .subckt {KIT_CELL} has no .ends")
    ports = tuple(words[start][2:])
    if sorted(ports) != sorted(KIT_PORTS):
        raise StudyError(f"{path}: {KIT_CELL} has ports {' '.join(ports)}, expected {' '.join(KIT_PORTS)}")

    # Read each device line
    thick, thin = [], []
    for index in range(start + 1, end):
        line = lines[index].strip()
        if not line or line.startswith("*"):
            continue
        match = KIT_DEVICE.fullmatch(line)
        sizes = [KIT_SIZE.fullmatch(word) for word in match[8].split()] if match else []
        if not match or not all(sizes) or sorted(size[1].lower() for size in sizes) != ["l", "w"]:
            raise StudyError(f"{path}: line {index + 1} is not a device line this study reads: {line[:80]}")
        size = {found[1].lower(): float(found[2]) for found in sizes}
        if match[6].lower() == "lv":
            thin.append(match[1])
            continue
        drain, gate, source, body = (KIT_PORTS.get(name.lower(), name.upper()) for name in match.group(2, 3, 4, 5))
        device = Device(match[1], match[7].lower(), drain, gate, source, size["w"], size["l"])
        if body != device.body:
            raise StudyError(f"{path}: line {index + 1} puts the body of {match[1]} on {body}, expected {device.body}")
        thick.append(device)
    if not thick:
        raise StudyError(f"{path}: {KIT_CELL} holds no sg13_hv device")
    return KitCell(path, ports, tuple(lines[start:end + 1]), tuple(thick), tuple(thin))


def kit_lef(folder=None):
    """The kit's io LEF files, and whether any holds a macro for the kit cell."""
    folder = Path(folder) if folder else spice.pdk_root() / spice.KIT / IO_LEF
    files = sorted(folder.glob("*.lef"))
    if not files:
        raise StudyError(f"{folder}: the kit's io LEF files are missing")
    macro = re.compile(rf"^\s*MACRO\s+{KIT_CELL}\s*$", re.M)
    return [str(path) for path in files], any(macro.search(path.read_text(errors="replace")) for path in files)


def kit_area(path=None):
    """Footprint of the kit cell in its GDS: the Metal1 width times the distance between its outermost supply rails."""
    path = Path(path) if path else spice.pdk_root() / spice.KIT / IO_LAYOUT
    if not path.is_file():
        raise StudyError(f"{path}: the kit's io layout is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StudyError(f"{path}: not a readable layout ({str(error)[:120]})") from None
    cell = layout.cell(KIT_CELL)
    if cell is None:
        raise StudyError(f"{path}: no cell {KIT_CELL}")
    layer = layout.find_layer(*tech.load_layers()["Metal1.drawing"])
    metal = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer)).merged()
    if metal.is_empty():
        raise StudyError(f"{path}: {KIT_CELL} has no Metal1")
    box = metal.bbox()

    # Keep only the Metal1 that spans the whole width
    # Shrinking across by one unit less than half the width leaves a sliver of each shape that nearly spans it,
    # at its full height, and the straps that join the rails vanish. A rail must then lie wholly in Metal1.
    slivers = metal.sized(-(box.width() // 2 - 1), 0, 2).merged()
    spans = [db.Box(box.left, piece.bbox().bottom, box.right, piece.bbox().top) for piece in slivers.each()]
    rails = sorted((span for span in spans if (db.Region(span) - metal).is_empty()), key=lambda rail: rail.center().y)
    if len(rails) < 2:
        raise StudyError(f"{path}: {KIT_CELL} has {len(rails)} Metal1 rail across its width, expected at least 2")

    # Name each rail by its label
    layer = layout.find_layer(*tech.load_layers()["Metal1.text"])
    labels = [] if layer is None else [shape.text for shape in cell.shapes(layer).each() if shape.is_text()]
    names = []
    for rail in rails:
        found = [label.string for label in labels if rail.contains(label.trans.disp)]
        if len(found) != 1:
            raise StudyError(f"{path}: the {KIT_CELL} rail at y = {rail.center().y * layout.dbu:g} um carries "
                             f"{len(found)} Metal1 labels, expected 1")
        names.append(found[0])
    width = round(box.width() * layout.dbu, 6)
    height = round((rails[-1].center().y - rails[0].center().y) * layout.dbu, 6)
    whole = cell.dbbox()
    return {"layout": str(path), "width_um": width, "height_um": height, "area_um2": width * height,
            "rails": [[name, rail.center().y * layout.dbu] for name, rail in zip(names, rails)],
            "box_width_um": whole.width(), "box_height_um": whole.height()}


def check_kit_latch(kit):
    missing = sorted(set(KIT_LATCH) - set(kit.internal_nets()))
    if missing:
        raise StudyError(f"{kit.path}: {kit.name} has no net {', '.join(missing)} to set before the run")


# Report

def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def shown(value, digits, missing="none"):
    return missing if value is None else f"{value:.{digits}f}"


def um(value):
    text = f"{value:g}"
    return text if "." in text else text + ".0"


def knob_cells(record):
    return [um(record["diode_width_um"]), f"{record['mcv_area_um2']:g}", f"{record['mcb_area_um2']:g}",
            um(record["mp2_width_um"]), um(record["mn3_width_um"])]


KNOB_HEAD = ["Diodes W", "MCV (um2)", "MCB (um2)", "MP2 W", "MN3 W"]
TERMINALS = {"D": "drain", "G": "gate", "S": "source", "B": "body"}


def terminal_phrase(where):
    device, pair = where.split()
    return f"between the {TERMINALS[pair[0]]} and {TERMINALS[pair[1]]} of {device}"


def state_total(figures, state):
    return sum(max(value, 0.0) for value in figures["static_na"][state].values())


def missed_edges(figures):
    return [f"{vddl} V {edge}" for vddl, edges in figures["converts"].items() for edge, ok in edges.items() if not ok]


def conversion_cell(figures):
    missed = missed_edges(figures)
    return "yes" if not missed else "not at " + ", ".join(missed)


def lowest_converted(figures):
    """The lowest VDDL checked at which both edges convert, or None."""
    found = [float(vddl) for vddl, edges in figures["converts"].items() if all(edges.values())]
    return min(found) if found else None


def figure_rows(records, corner):
    rows = []
    for record in records:
        figures = record["corners"][corner]
        rows.append(knob_cells(record) + [
            shown(figures["delay_rise_ns"], 3), shown(figures["delay_fall_ns"], 3), shown(figures["delay_mean_ns"], 3),
            f"{state_total(figures, 'low'):.3g}", f"{state_total(figures, 'high'):.3g}",
            shown(figures["kick"], 3), f"{figures['max_terminal_v']:.3f}", figures["max_terminal_at"],
            shown(figures["pin_ratio"], 2), conversion_cell(figures)])
    return rows


def verdict(record, limits=None):
    reasons = failures(record, limits)
    return "passes" if not reasons else "; ".join(reason for _, reason in reasons)


def comparison(columns):
    """Table of designs at tt and ss; columns are (heading, record, corner)."""

    def row(label, pick):
        return [label] + [pick(record, record["corners"][corner]) for _, record, corner in columns]

    def supply(name, state):
        def pick(record, figures):
            value = figures["static_na"][state].get(name)
            return "no VDDL pin" if value is None else f"{value:.3g}"
        return pick

    rows = [
        row("Rising delay (ns)", lambda record, figures: shown(figures["delay_rise_ns"], 3)),
        row("Falling delay from the DC state (ns)", lambda record, figures: shown(figures["delay_fall_ns"], 3)),
        row("Mean delay (ns)", lambda record, figures: shown(figures["delay_mean_ns"], 3)),
        row("Current from VDD, A low (nA)", supply("VDD", "low")),
        row("Current from VDD, A high (nA)", supply("VDD", "high")),
        row("Current from VDDL, A low (nA)", supply("VDDL", "low")),
        row("Current from VDDL, A high (nA)", supply("VDDL", "high")),
        row("Input kick (share of VDDL)", lambda record, figures: shown(figures["kick"], 3)),
        row("Greatest terminal voltage (V)", lambda record, figures: f"{figures['max_terminal_v']:.3f}"),
        row("Device and pair at that voltage", lambda record, figures: figures["max_terminal_at"]),
        row("Edge that gives it", lambda record, figures: figures["max_terminal_case"]),
        row("V at rest with A high (V)", lambda record, figures: shown(figures.get("virtual_high_v"), 2, "no V node")),
        row("Pin-charge ratio", lambda record, figures: shown(figures["pin_ratio"], 2)),
        row("Lowest VDDL checked at which both edges convert (V)",
            lambda record, figures: shown(lowest_converted(figures), 2)),
    ]
    return table(["Figure", *(heading for heading, _, _ in columns)], rows)


def pairs(records, knob, low, high):
    """(low, high) records that differ only in one knob."""
    def others(record):
        return tuple(record[key] for key in KNOBS if key != knob)
    lows = {others(record): record for record in records if record[knob] == low}
    return [(lows[others(record)], record) for record in records if record[knob] == high and others(record) in lows]


def median_change(records, knob, low, high, pick, relative=False):
    """Median change of a figure from the knob's low value to its high value over pairs that give it, and the count."""
    changes = []
    for first, second in pairs(records, knob, low, high):
        before, after = pick(first), pick(second)
        if before is not None and after is not None:
            changes.append(after / before - 1 if relative else after - before)
    return (statistics.median(changes), len(changes)) if changes else (None, 0)


def median_figure(records, knob, value, pick):
    found = [pick(record) for record in records if record[knob] == value and pick(record) is not None]
    return statistics.median(found) if found else None


def cures(records, earlier):
    """The paragraphs on which cure served which edge, from the grid's own figures."""
    def at(corner, key):
        return lambda record: record["corners"][corner][key]

    def lowers(value, unit, scale, what="it"):
        if value is None:
            return f"leaves {what} unknown, as no pair of candidates gives a figure"
        return f"{'lowers' if value < 0 else 'raises'} {what} by a median of {abs(value) * scale:.0f} {unit}"

    def percent(value):
        return "no pair of candidates gives a figure" if value is None else f"{value:+.0%}"

    def listed(items):
        return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else items[0]

    # MCB against the rise and the undershoot of B
    low, high = MCB_AREAS[0], MCB_AREAS[-1]
    rise, count = median_change(records, "mcb_area_um2", low, high, at("tt", "stress_rise_v"))
    fall, _ = median_change(records, "mcb_area_um2", low, high, at("tt", "stress_fall_v"))
    rise_delay, _ = median_change(records, "mcb_area_um2", low, high, at(DELAY_CORNER, "delay_rise_ns"))
    fall_delay, _ = median_change(records, "mcb_area_um2", low, high, at(DELAY_CORNER, "delay_fall_ns"), relative=True)
    first = [
        f"MCB works on B. The {count} pairs of candidates that differ only in MCB, {low:g} against {high:g} um2, "
        "separate its effect from the other knobs'. On a rising edge of A the greatest terminal voltage at tt has a "
        f"median of {shown(median_figure(records, 'mcb_area_um2', low, at('tt', 'stress_rise_v')), 3)} V with "
        f"{low:g} um2, and the larger MCB {lowers(rise, 'mV', 1e3)}. On a falling edge, where B undershoots VSS, the "
        f"median is {shown(median_figure(records, 'mcb_area_um2', low, at('tt', 'stress_fall_v')), 3)} V, and the "
        f"larger MCB {lowers(fall, 'mV', 1e3)}. It costs delay on both edges at {DELAY_CORNER}, where the larger MCB "
        f"{lowers(rise_delay, 'ps', 1e3, 'the rising delay')} and changes the falling delay by a "
        f"median of {percent(fall_delay)}, as MP2 must charge it from V."
    ]
    if earlier is not None:
        figures = earlier["corners"]["tt"]
        first[0] += (f" The earlier design, which has no MCB, reaches {figures['stress_rise_v']:.3f} V on a rising "
                     f"edge and {figures['stress_fall_v']:.3f} V on a falling edge at tt.")

    # MCV, the diodes, MP2 and MN3 against the fall from the DC state
    falls = [f"{shown(median_figure(records, 'mcv_area_um2', area, at(DELAY_CORNER, 'delay_fall_ns')), 2)} ns with "
             f"{area:g} um2" for area in MCV_AREAS]
    rises = [shown(median_figure(records, "mcv_area_um2", area, at(DELAY_CORNER, "delay_rise_ns")), 3)
             for area in MCV_AREAS]
    widened, count = median_change(records, "diode_width_um", DIODE_WIDTHS[0], DIODE_WIDTHS[-1],
                                   at(DELAY_CORNER, "delay_fall_ns"), relative=True)
    rested, _ = median_change(records, "diode_width_um", DIODE_WIDTHS[0], DIODE_WIDTHS[-1],
                              at(DELAY_CORNER, "virtual_high_v"))
    pulled, _ = median_change(records, "mp2_width_um", MP2_WIDTHS[0], MP2_WIDTHS[-1],
                              at(DELAY_CORNER, "delay_fall_ns"), relative=True)
    passed, _ = median_change(records, "mn3_width_um", MN3_WIDTHS[0], MN3_WIDTHS[-1],
                              at(DELAY_CORNER, "delay_fall_ns"), relative=True)
    second = [
        "MCV and the diodes work on the fall from the DC state, where V starts two thresholds under VDD. The median "
        f"falling delay at {DELAY_CORNER} is {listed(falls)} of MCV, while the median rising delay is "
        f"{listed(rises)} ns. Widening both diodes from {DIODE_WIDTHS[0]:g} to {DIODE_WIDTHS[-1]:g} um changes the "
        f"falling delay at {DELAY_CORNER} by a median of {percent(widened)} over {count} pairs and "
        f"{lowers(rested, 'mV', 1e3, 'V at rest with A high')}. Widening MP2 from "
        f"{MP2_WIDTHS[0]:g} to {MP2_WIDTHS[-1]:g} um changes the falling delay by a median of {percent(pulled)}, and "
        f"widening MN3 from {MN3_WIDTHS[0]:g} to {MN3_WIDTHS[-1]:g} um by {percent(passed)}."
    ]
    return [*first, "", *second]


def area_rows(records, earlier, kit, limits):
    """Every candidate with the earlier design and the kit cell, by area, with the front of the passing ones marked."""
    passing = [record for record in records if not failures(record, limits)]
    on_front = {record["name"] for record in front(passing)}
    rows = []
    entries = [(record, record["name"], verdict(record, limits)) for record in records]
    entries.append((earlier, f"{earlier['name']} (the earlier design)", verdict(earlier, limits)))
    entries.append((kit, f"{kit['name']} (the kit's cell)", "not judged"))
    for record, label, judged in sorted(entries, key=lambda item: (item[0]["area_um2"], item[1])):
        delay = record["corners"][DELAY_CORNER]["delay_mean_ns"]
        rows.append([label, f"{record['area_um2']:.2f}", shown(delay, 3),
                     "passes" if judged == "passes" else ("not judged" if judged == "not judged" else "fails"),
                     "yes" if record["name"] in on_front else ""])
    return rows


def kit_section(kit):
    """How the kit's level shifter is run and measured."""
    name = kit["name"]
    rails = [rail for rail, _ in kit["rails"]]
    lefs = ", ".join(Path(lef).name for lef in kit["lef_files"])
    return [
        "## The kit's level shifter",
        "",
        f"The kit's sg13g2_io library contains its own low-to-high level shifter, {name}. Its netlist "
        f"({IO_NETLIST}) holds a thin-oxide input inverter on the core supply vdd, a DCVS stage of sg13_hv devices on "
        "the pad supply iovdd, and an sg13_hv output inverter on iovdd. The kit's io Liberty files do not contain "
        "the cell, so its figures come from ngspice runs of that netlist. It is not a candidate, and the choice rule "
        "is not applied to it.",
        "",
        f"It is run on the candidates' testbench, with {name} in place of the candidate, vdd on VDDL and iovdd on "
        "VDD. Its current from VDDL is read through a sense source between VDDL and vdd, so the driver's current "
        "is not counted. Its cross-coupled pair is given a .nodeset at its state with A at rest, because ngspice "
        "otherwise reports failed gmin stepping at tt. In the stress runs at the top of the input range, vdd takes "
        "that voltage with A. The greatest terminal voltage covers only its "
        f"{len(kit['thick_devices'])} sg13_hv devices. Its sg13_lv devices ({', '.join(kit['thin_devices'])}) are "
        "rated for the core supply and are not judged against the sg13_hv rating.",
        "",
        ("None of the kit's LEF files (" + lefs + f") has a macro for {name}, so its area is read from the kit's "
         f"GDS ({IO_LAYOUT})." if not kit["lef_macro"] else
         f"The kit's LEF has a macro for {name}, but its area is read from the kit's GDS ({IO_LAYOUT}).")
        + f" The cell has no prBoundary shape. Its area is the width of its Metal1, {kit['width_um']:.2f} um, times "
        f"the distance between the centre lines of its outermost full-width Metal1 rails ({rails[0]} and "
        f"{rails[-1]}), {kit['height_um']:.2f} um."
        + (f" The {' and '.join(rails[1:-1])} rail runs between them." if len(rails) > 2 else "")
        + f" Its bounding box, which includes the NWell overhang, is {kit['box_width_um']:.2f} um by "
        f"{kit['box_height_um']:.2f} um.",
    ]


def device_rows():
    """The two-drop circuit, with each knob named where it sets a size."""
    sizes = {"MN1A": ("diode width", "0.45"), "MN1B": ("diode width", "0.45"),
             "MP2": ("MP2 width", "0.45"), "MN3": ("MN3 width", "0.45"),
             "MCB": (um(MCB_WIDTH), "MCB area / " + um(MCB_WIDTH)), "MCV": (um(MCV_WIDTH), "MCV area / " + um(MCV_WIDTH))}
    sample = grid()[0]
    rows = []
    for device in sample.devices():
        width, length = sizes.get(device.name, (um(device.width), um(device.length)))
        rows.append([device.name, MODELS[device.kind], *device.terminals, width, length])
    return rows


def write_report(path, records, winner, earlier, kit, run, limits=None):
    """The study's user-guide report, from the records of one run."""
    limits = limits or locked_limits()
    corners = run["corners"]
    passing = [record for record in records if not failures(record, limits)]
    small = fitting(passing, kit["area_um2"], limits)
    broken = {clause: sum(1 for record in records if clause in {found for found, _ in failures(record, limits)})
              for clause in CLAUSES}
    light, heavy = (f"{load / FF:g}" for load in PIN_LOADS)
    runner = next((record for record in small if record["name"] != winner["name"]), None)
    winner_ss = winner["corners"][DELAY_CORNER]
    stressed = max(CORNERS, key=lambda corner: winner["corners"][corner]["max_terminal_v"])
    stress = winner["corners"][stressed]
    earlier_failures = failures(earlier, limits)
    edges = run["edges"]

    lines = [
        "# EF-LS sizing study",
        "",
        f"This report is generated by {GENERATOR} with `{run['command']}`; do not edit it. The run used "
        f"{run['source'].text}. It took {run['seconds']:.0f} s for {run['runs']} ngspice runs on "
        f"{run['workers']} workers.",
        "",
        f"{CELL} is the EF-LS low-to-high level shifter of the thesis *Voltage Scaling Interfaces for Multi-Voltage "
        "Digital Systems* (section 5.1), redrawn with sg13_hv devices. A 0 to VDDL input A becomes a 0 to VDD output "
        "Y. The diodes MN1A and MN1B and the feedback device MP1 make a virtual supply V two threshold drops under "
        "VDD, so MP2 turns off with A high and the cell draws only leakage. The winner below draws "
        + " and ".join(f"{state_total(winner['corners'][corner], 'low'):.3g} nA with A low and "
                       f"{state_total(winner['corners'][corner], 'high'):.3g} nA with A high at {corner}"
                       for corner in CORNERS)
        + " in the static deck. MP2 and MN2 invert A onto B from "
        "V. MP3 pulls the output node OUT up with its gate on B, and the pass transistor MN3 joins A to OUT with its "
        "gate on B. MP4 and MN4, then MP5 and MN5, buffer OUT onto Y, so the pass transistor does not see the load.",
        "",
        "Two MOS capacitors shape the internal edges. MCB is an sg13_hv_nmos with its gate on B and its drain, "
        "source and body on VSS. It is in inversion while B is high, and it damps the rise of B above VDD when A "
        "rises and the fall of B under VSS when A falls. MCV is an sg13_hv_pmos with its gate on V and its drain, "
        "source and body on VDD. It is in inversion while V rests two thresholds under VDD, so it holds V up while "
        "MP2 charges B on a falling edge of A.",
        "",
        "This study sizes the cell before it is drawn. Every figure comes from ngspice runs of the schematic, with "
        "every NMOS body on VSS and every PMOS body on VDD as they will be drawn, not from an extracted netlist.",
        "",
        "## Design and knobs",
        "",
        *table(["Device", "Model", "Drain", "Gate", "Source", "Body", "W (um)", "L (um)"], device_rows()),
        "",
        f"Each candidate is one point of the grid below, {len(grid())} in all.",
        "",
        *table(["Knob", "Values"], [
            ["Diode width, MN1A and MN1B each (um)", ", ".join(um(value) for value in DIODE_WIDTHS)],
            [f"MCV area at W = {um(MCV_WIDTH)} um (um2)", ", ".join(f"{value:g}" for value in MCV_AREAS)],
            [f"MCB area at W = {um(MCB_WIDTH)} um (um2)", ", ".join(f"{value:g}" for value in MCB_AREAS)],
            ["MP2 width at L = 0.45 um (um)", ", ".join(um(value) for value in MP2_WIDTHS)],
            ["MN3 width (um)", ", ".join(um(value) for value in MN3_WIDTHS)],
        ]),
        "",
        "The ranges come from a schematic exploration made while planning this study, which is not part of it. With "
        "1 um diodes, MCB 2 um2 and MCV 8 um2, the fall from the DC state took 2.4 to 3.5 ns at tt and 5.6 to 8.4 ns "
        "at ss. MCV 4 um2 took 7 to 10 ns at tt and 26 to 42 ns at ss, and 16 um2 about 1.5 ns and 2.9 ns. Diodes "
        "2 um wide shortened the fall by only about 10% once MCV was there, MCB 3 um2 lowered the falling edge's "
        "peak to about 3.52 V, and without MCB the rising edge peaked at 3.78 to 3.86 V.",
        "",
        f"A capacitor's length is its area over its width, rounded to the kit's {GRID:g} um drawing grid, so MCB is "
        + " and ".join(f"{capacitor_length(area, MCB_WIDTH):g} um long for {area:g} um2" for area in MCB_AREAS)
        + ". Every device is built as a hardlib.layout.pcells.MosStack before any run, in fingers no wider than its "
        "band of the row, so a value past a layout rule stops the study with RuleError. MN2 and diodes wider than "
        "the NMOS band are split into fingers of 1.0 um.",
        "",
        f"The earlier design is the one-drop winner of the previous study, {EARLIER.name}: one 1.0 um diode MN1, MP2 "
        "0.5 um wide and 1.0 um long, MP3 0.5 um at L = 0.45 um, MN3 0.5 um, no MCB and no MCV, and the same MN2, "
        "MP1 and buffer. It is run on the same testbench so that its figures stand beside the candidates', but it "
        "is not a candidate.",
        "",
        "## Testbench",
        "",
        *table(["Corner", "Models", "VDD (V)", "VDDL (V)", "Lowered VDDL (V)", "Temperature (C)",
                "Y min_capacitance (fF)", "Top of the input range (V)"], [
            [corner.name, f"mos_{corner.process}", f"{corner.vdd:g}", f"{corner.volts('VDDL'):g}",
             f"{LOW_VDDL[corner.name]:.2f}", f"{corner.temp:g}", f"{edges[corner.name][0] / FF:.2f}",
             f"{edges[corner.name][1]:g}"] for corner in corners]),
        "",
        "Each design runs three decks at each corner. Every edge starts from a DC operating point, so a falling edge "
        "starts with V at its level after a long hold with A high.",
        "",
        *table(["Deck", "Instances", "Drive and load"], [
            ["Delays", f"both edges at nominal VDDL into {LOAD / FF:g} fF, at the lowered VDDL into {LOAD / FF:g} fF, "
                       f"and at nominal VDDL into {light} fF and {heavy} fF",
             f"A from the kit's {DRIVER} on VDDL, whose input takes a {RAMP * 1e12:.0f} ps ramp; each edge followed "
             f"for {WINDOW / NS:g} ns with a step of at most {MAX_STEP * 1e12:.0f} ps"],
            ["Stress", "both edges at the corner's VDDL and at the top of the input range",
             f"an ideal {RAMP * 1e12:.0f} ps ramp on A, with no driver, and Y at its Liberty min_capacitance; each "
             f"edge followed for {WINDOW / NS:g} ns"],
            ["Static", "A held low and A held high at nominal VDDL", "a DC operating point (.op), Y open"],
        ]),
        "",
        f"The min_capacitance and the top of the input range are read from the Liberty of {CELL} in the tree "
        "(lib/mvh_tt.lib and lib/mvh_ss.lib) when the study starts, as the stress bench reads them from the Liberty "
        "it judges.",
        "",
        *table(["Figure", "How it is measured"], [
            ["Conversion", f"Y within {CONVERTED:.0%} of VDD of its rail at rest and of the other rail "
                           f"{WINDOW / NS:g} ns after the edge, for both edges at nominal and lowered VDDL"],
            ["Delay", "A at 50% of VDDL to Y at 50% of VDD, rising and falling, each from its DC state, and their mean"],
            ["Static current", "current from VDD (and from VDDL for the kit's cell) at the operating point, with A "
                               "held low and high"],
            ["Greatest terminal voltage", "greatest voltage across any terminal pair of any device, MCB and MCV "
                                          "included, over the four stress instances"],
            ["Input kick", "hardlib.qa.input_kick's measurement on both edges at nominal VDDL into "
                           f"{LOAD / FF:g} fF: greatest distance of A from its new rail after the edge, as a share of "
                           f"VDDL, from where A first comes within {ARRIVED:.0%} of VDDL of the rail and turns back"],
            ["Pin charge", "charge into A over the rising edge and out of A over the falling edge, less the standing "
                           f"current at the end of the window, with {light} fF and {heavy} fF on Y"],
            ["Pin-charge ratio", "greater over lesser of the two loads' charges, for the worse edge"],
            ["Estimated area", f"cell width in whole {run['site_width']:g} um sites times the {run['height']:g} um "
                               "row height"],
        ]),
        "",
        "The area is an estimate from the device stacks, not a drawn layout. In each band the MosStack extents are "
        "placed side by side at the Activ space (Act.b), inside the row's side margins, and the wider band sets the "
        "width. MCB sits in the NMOS band and MCV in the PMOS band. Gate contacts and wiring are not counted.",
        "",
        "A candidate whose output has not reached its rail at the end of the window has no conversion on that edge "
        "and gives no delay for it. A loaded instance that does not convert gives no pin charge.",
        "",
        "## Choice rule",
        "",
        f"A candidate passes when every clause holds at both tt and ss. Both edges convert at nominal VDDL and at the "
        f"lowered VDDL. The static current from VDD is at most {limits['static']:g} nA with A low and with A high "
        f"(static_efls), and Y holds its rail in both states. The greatest terminal voltage is at most "
        f"{limits['rated']:g} V (rated_hv). The input kick is at most {limits['kick']:g} (input_kick_efls). The "
        f"pin-charge ratio is at most {PIN_RATIO_LIMIT} (the factor that signoff's arcs check allows for pin "
        "capacitance, finding R7). The limits are read from signoff/hardlib.limits.toml.",
        "",
        f"Among the passing candidates whose estimated area is at most that of the kit's {kit['name']} "
        f"({kit['area_um2']:.2f} um2), the winner has the least mean delay at {DELAY_CORNER}, so the cell can take "
        f"the kit cell's place without growing. Mean delays within {TIE:.1%} of the least are a tie, which the "
        "smaller area breaks. The area table below shows what a larger cell would buy.",
        "",
        "## Winner",
        "",
        f"{len(passing)} of the {len(records)} candidates pass. The winner is {winner['name']}, with diodes "
        f"{um(winner['diode_width_um'])} um wide, MCV {winner['mcv_area_um2']:g} um2, MCB {winner['mcb_area_um2']:g} "
        f"um2, MP2 {um(winner['mp2_width_um'])} um and MN3 {um(winner['mn3_width_um'])} um. Its estimated area is "
        f"{winner['area_um2']:.2f} um2 ({winner['width_sites']} sites) and its mean delay at {DELAY_CORNER} is "
        f"{winner_ss['delay_mean_ns']:.3f} ns"
        + (f", against {runner['corners'][DELAY_CORNER]['delay_mean_ns']:.3f} ns for the next passing candidate "
           f"within the area ({runner['name']})." if runner else ", and no other passing candidate fits the area.")
        + f" Its greatest terminal voltage is {stress['max_terminal_v']:.3f} V at {stressed}, "
        f"{terminal_phrase(stress['max_terminal_at'])}, with {stress['max_terminal_case']}.",
        "",
        "The table gives the number of candidates that break each clause (a candidate can break several).",
        "",
        *table(["Clause", "Candidates that break it"], [[label, str(broken[clause])] for clause, label in CLAUSES.items()]),
        "",
        f"The winner stands beside the earlier design and the kit's {kit['name']} below. The estimated areas are "
        f"{winner['area_um2']:.2f} um2 for the winner and {earlier['area_um2']:.2f} um2 for the earlier design, and "
        f"{kit['name']} takes {kit['area_um2']:.2f} um2 of the kit's layout.",
        "",
        *comparison([("Winner, tt", winner, "tt"), ("Winner, ss", winner, "ss"),
                     ("Earlier design, tt", earlier, "tt"), ("Earlier design, ss", earlier, "ss"),
                     (f"{kit['name']}, tt", kit, "tt"), (f"{kit['name']}, ss", kit, "ss")]),
        "",
        "The earlier design " + ("passes every clause on this testbench." if not earlier_failures else
                                 "breaks these clauses on this testbench: "
                                 + "; ".join(reason for _, reason in earlier_failures) + "."),
        "",
    ]
    if run["schematic"]:
        lines += [f"The winner differs from cells/{CELL}.spice as follows:", ""]
        lines += [f"- {phrase}" for phrase in run["schematic"]]
    else:
        lines += [f"The winner matches cells/{CELL}.spice in every device, net, width, length and finger count."]
    lines += [
        "",
        "## Area against delay",
        "",
        f"The table lists every candidate by estimated area, with its mean delay at {DELAY_CORNER}. The earlier "
        "design and the kit's cell stand in the same table but are not candidates. A passing candidate is on the "
        "front when no other passing candidate is both smaller and faster.",
        "",
        *table(["Design", "Area (um2)", f"Mean delay at {DELAY_CORNER} (ns)", "Verdict", "On the front"],
               area_rows(records, earlier, kit, limits)),
        "",
        "## Which cure served which edge",
        "",
        *cures(records, earlier),
        "",
        "## MOS capacitors in LVS, extraction and stress",
        "",
        "MCB and MCV are sg13_hv_nmos and sg13_hv_pmos devices whose drain and source are one net. The kit's LVS "
        "and `signoff extract` see ordinary MOS devices and no new device kind, and the stress bench rates them as "
        "any other sg13_hv device. No resistor is used, so the resistor clauses of finding U4 do not apply.",
        "",
        *kit_section(kit),
        "",
        "## Every candidate",
        "",
        *table([*KNOB_HEAD, "Sites", "Area (um2)", "Verdict"],
               [knob_cells(record) + [str(record["width_sites"]), f"{record['area_um2']:.2f}", verdict(record, limits)]
                for record in records]),
        "",
        "Widths are in um. Static currents are the sum from the supplies with A low and with A high.",
        "",
    ]
    head = [*KNOB_HEAD, "Rise (ns)", "Fall (ns)", "Mean (ns)", "A low (nA)", "A high (nA)", "Kick", "Max (V)",
            "Pair", "Q ratio", "Converts"]
    for corner in CORNERS:
        lines += [f"### Figures at {corner}", "", *table(head, figure_rows(records, corner)), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


# Run

def say(text):
    print(f"study: {text}", flush=True)


def design_runs(design, corner, folder, step_limit, found, edge):
    return {"delays": delay_deck(design, corner, folder / "delays", step_limit, found),
            "stress": stress_deck(design, corner, folder / "stress", step_limit, found, edge),
            "static": static_deck(design, corner, folder / "static", found)}


def study(out, workers=None):
    """Run every candidate, the earlier design and the kit cell at every corner; return their records and the run's facts."""
    started = time.monotonic()
    template = tech.load_template()
    rules = tech.load_rules(kit=template.kit)
    settings = config.load_settings()
    corners = [config.pick_corner(config.load_corners(), name) for name in CORNERS]
    limits = locked_limits()
    edges = {corner.name: liberty_edge(corner) for corner in corners}

    # Check every device against the layout rules
    candidates = grid()
    designs = [*candidates, EARLIER]
    layouts = {design.name: stacks(design, template, rules) for design in designs}
    say(f"{len(candidates)} candidates and the earlier design pass the PCell rule checks")

    # Read the kit's level shifter
    kit = kit_cell()
    check_kit_latch(kit)
    lef_files, lef_macro = kit_lef()
    kit_record = {"name": kit.name, "netlist": str(kit.path), "lef_files": lef_files, "lef_macro": lef_macro,
                  **kit_area(), "thick_devices": [device.name for device in kit.thick],
                  "thin_devices": list(kit.thin), "corners": {}}
    say(f"{kit.name} holds {len(kit.thick)} sg13_hv and {len(kit.thin)} sg13_lv devices on "
        f"{kit_record['area_um2']:.2f} um2")

    # Run every design at both corners
    planned = []
    for corner in corners:
        for design in [*designs, kit]:
            found = None if design is kit else layouts[design.name][0]
            runs = design_runs(design, corner, Path(out) / corner.name / design.name, settings.step_limit, found,
                               edges[corner.name])
            planned.append((design, corner, runs))
    count = workers or spice.workers()
    flat = [run for _, _, runs in planned for run in runs.values()]
    say(f"running {len(flat)} decks on {count} workers, each edge for {WINDOW / NS:g} ns")
    spice.run_all(flat, count, "study")

    # Measure each design
    records = {}
    for design in designs:
        found, row = layouts[design.name]
        width = estimate_width(design, found, row)
        records[design.name] = {"name": design.name, **design.knobs(), "width_sites": round(width / template.site_width),
                                "area_um2": width * template.height, "corners": {}}
    for design, corner, runs in planned:
        figures = measure_design(design, corner, runs)
        (kit_record if design is kit else records[design.name])["corners"][corner.name] = figures
    earlier = records.pop(EARLIER.name)
    facts = {"corners": corners, "runs": len(flat), "workers": count, "seconds": time.monotonic() - started,
             "layouts": layouts, "site_width": template.site_width, "height": template.height, "kit": kit_record,
             "earlier": earlier, "edges": edges, "limits": limits}
    return list(records.values()), facts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the two-drop EF-LS shifter by schematic runs at tt and ss")
    parser.add_argument("--out", default="build/study/efls", help="folder of the runs and results.json")
    parser.add_argument("--report", default="doc/study_efls.md", help="the report to write")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: nproc)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    command = shlex.join(["python3", "-m", "hardlib.study.sizing_efls", *(sys.argv[1:] if argv is None else argv)])

    source = read_source(tech.ROOT, READ_PATHS)
    records, facts = study(arguments.out, arguments.workers)
    results = Path(arguments.out) / "results.json"
    phases.write(results, {"generator": GENERATOR, **source.record(), "command": command,
                           "candidates": records, "earlier": facts["earlier"], "kit": facts["kit"]})
    say(f"figures -> {results}")

    # Pick the winner and compare it with the schematic
    limits = facts["limits"]
    winner = pick_winner(records, facts["kit"]["area_um2"], limits)
    candidate = next(candidate for candidate in grid() if candidate.name == winner["name"])
    found, _ = facts["layouts"][winner["name"]]
    schematic = differences(candidate, found, read_schematic())
    write_report(arguments.report, records, winner, facts["earlier"], facts["kit"],
                 facts | {"source": source, "command": command, "schematic": schematic}, limits)
    passing = [record for record in records if not failures(record, limits)]
    say(f"{len(passing)} of {len(records)} candidates pass")
    say(f"winner {winner['name']}, {winner['area_um2']:.2f} um2, mean delay at {DELAY_CORNER} "
        f"{winner['corners'][DELAY_CORNER]['delay_mean_ns']:.3f} ns, within the {facts['kit']['area_um2']:.2f} um2 "
        f"of {KIT_CELL}")
    say("the front of area against mean delay at ss: " + ", ".join(
        f"{record['name']} ({record['area_um2']:.2f} um2, {record['corners'][DELAY_CORNER]['delay_mean_ns']:.3f} ns)"
        for record in front(passing)))
    say("the winner " + ("differs from the schematic: " + "; ".join(schematic) if schematic
                          else "matches the schematic"))
    say(f"report -> {arguments.report} ({facts['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
