"""EF-LS sizing study."""

import argparse
import dataclasses
import itertools
import math
import re
import shlex
import subprocess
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
from hardlib.qa import input_kick as kick

GENERATOR = "hardlib/study/sizing_efls.py"
SCHEMATIC = tech.ROOT / "cells" / "mvh_lsefls_x1.spice"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_1"
IO_NETLIST = "libs.ref/sg13g2_io/spice/sg13g2_io.spi"
IO_LAYOUT = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
IO_LEF = "libs.ref/sg13g2_io/lef"
KIT_CELL = "sg13g2_LevelUp"
KIT_PORTS = {"vdd": "VDDL", "iovdd": "VDD", "vss": "VSS", "i": "A", "o": "Y"}
KIT_LATCH = {"LVLD": 0.0, "LVLD_N": 1.0}
SUBCKT = "efls"
PORTS = ("A", "Y", "VDD", "VSS")
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
NS, NA, FC, FF = 1e-9, 1e-9, 1e-15, 1e-15

# Candidate grid, widths and lengths in um
FORMS = ("bare", "buffered")
DROPS = (1, 2)
MN2_WIDTHS = (1.0, 2.0)
MP2_LENGTHS = (0.45, 1.0, 2.0)
MP1_WIDTHS = (0.5, 1.0)
LENGTH = 0.45
MN1_WIDTH = 1.0
MP2_WIDTH = 0.5
OUTPUT_STAGE = {
    "bare": {"MP3": 1.0, "MN3": 1.0},
    "buffered": {"MP3": 0.5, "MN3": 0.5, "MP4": 1.0, "MN4": 1.0, "MP5": 2.0, "MN5": 1.0},
}

# Testbench
CORNERS = ("tt", "ss")
LEVEL = 20e-9
RAMP = 30e-12
MAX_STEP = 20e-12
LOAD = 20e-15
PIN_LOADS = (5e-15, 40e-15)
LOW_VDDL = (0.97, 0.90)
LEVEL_ENDS = ((LEVEL, 0), (2 * LEVEL, 1), (3 * LEVEL, 0))

# Shares of VDD for conversion, and of VDDL for the input edge's arrival
CONVERTED = 0.10
ARRIVED = 0.10

# Choice rule
KICK_LIMIT = 0.25
PIN_RATIO_LIMIT = 1.35
STATIC_LIMIT_NA = 200.0
STATIC_CORNER = "tt"
DELAY_CORNER = "ss"
TIE_NS = 0.001


class StudyError(CharError):
    """A study input, run or record that cannot give a true figure."""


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


@dataclasses.dataclass(frozen=True)
class Candidate:
    form: str
    drops: int
    mn2_width: float
    mp2_length: float
    mp1_width: float

    @property
    def name(self):
        return (f"{self.form}_drop{self.drops}_mn2w{self.mn2_width:g}_mp2l{self.mp2_length:g}"
                f"_mp1w{self.mp1_width:g}")

    def knobs(self):
        return {"form": self.form, "drops": self.drops, "mn2_width_um": self.mn2_width,
                "mp2_length_um": self.mp2_length, "mp1_width_um": self.mp1_width}

    def devices(self):
        """The circuit with every body as it will be drawn: NMOS on VSS, PMOS on VDD."""
        if self.form not in FORMS:
            raise StudyError(f"candidate {self.name}: form must be one of {', '.join(FORMS)}")
        if self.drops not in DROPS:
            raise StudyError(f"candidate {self.name}: {self.drops} diode drops, expected one of {DROPS}")
        out = "Y" if self.form == "bare" else "OUT"
        stage = OUTPUT_STAGE[self.form]
        if self.drops == 1:
            found = [Device("MN1", "nmos", "VDD", "VDD", "V", MN1_WIDTH)]
        else:
            found = [Device("MN1A", "nmos", "VDD", "VDD", "V1", MN1_WIDTH),
                     Device("MN1B", "nmos", "V1", "V1", "V", MN1_WIDTH)]
        found += [
            Device("MP1", "pmos", "V", out, "VDD", self.mp1_width),
            Device("MP2", "pmos", "B", "A", "V", MP2_WIDTH, self.mp2_length),
            Device("MN2", "nmos", "B", "A", "VSS", self.mn2_width),
            Device("MP3", "pmos", out, "B", "VDD", stage["MP3"]),
            Device("MN3", "nmos", out, "B", "A", stage["MN3"]),
        ]
        if self.form == "buffered":
            found += [
                Device("MP4", "pmos", "OUT_N", "OUT", "VDD", stage["MP4"]),
                Device("MN4", "nmos", "OUT_N", "OUT", "VSS", stage["MN4"]),
                Device("MP5", "pmos", "Y", "OUT_N", "VDD", stage["MP5"]),
                Device("MN5", "nmos", "Y", "OUT_N", "VSS", stage["MN5"]),
            ]
        return found

    def internal_nets(self):
        nets = {net for device in self.devices() for net in device.terminals}
        return sorted(nets - set(PORTS))


def grid():
    return [Candidate(*knobs) for knobs in itertools.product(FORMS, DROPS, MN2_WIDTHS, MP2_LENGTHS, MP1_WIDTHS)]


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


# Decks

@dataclasses.dataclass(frozen=True)
class Instance:
    role: str
    vddl: float
    load: float


def instances(corner):
    """The main instance, the two lowered VDDL, and the two pin-charge loads, each with its own driver."""
    nominal = corner.volts("VDDL")
    return ([Instance("main", nominal, LOAD)] + [Instance("low", vddl, LOAD) for vddl in LOW_VDDL]
            + [Instance("pin", nominal, load) for load in PIN_LOADS])


def subckt(candidate, found):
    lines = [f".subckt {SUBCKT} {' '.join(PORTS)}"]
    for device in candidate.devices():
        lines.append(f"X{device.name} {' '.join(device.terminals)} {MODELS[device.kind]} "
                     f"w={device.width:g}u l={device.length:g}u ng={found[device.name].fingers}")
    return lines + [".ends"]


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


def ramp(vddl):
    points = [(0, 0), (LEVEL, 0), (LEVEL + RAMP, vddl), (2 * LEVEL, vddl), (2 * LEVEL + RAMP, 0)]
    return " ".join(f"{at:.12g} {volts:.9g}" for at, volts in points)


def deck(candidate, corner, folder, step_limit, found):
    """One transient of every instance of a candidate at a corner."""
    circuit = [f'.include "{stdcell_netlist()}"', *subckt(candidate, found)]
    vectors = []
    for index, instance in enumerate(instances(corner)):
        circuit += [
            f"vvdd_{index} vdd_{index} 0 {corner.vdd:.9g}",
            f"vvddl_{index} vddl_{index} 0 {instance.vddl:.9g}",
            f"vin_{index} in_{index} 0 pwl({ramp(instance.vddl)})",
            f"xbuf_{index} x_{index} in_{index} vddl_{index} 0 {DRIVER}",
            f"vsense_{index} x_{index} a_{index} 0",
            f"xcell_{index} a_{index} y_{index} vdd_{index} 0 {SUBCKT}",
            f"cy_{index} y_{index} 0 {instance.load:.9g}",
        ]
        vectors += [f"v(a_{index})", f"v(y_{index})", f"i(vvdd_{index})", f"i(vsense_{index})"]
        if instance.role != "low":
            vectors += [f"v(vdd_{index})", *(f"v({net(name, index)})" for name in candidate.internal_nets())]
    label = f"{corner.name} {candidate.name}"
    run = spice.transient(label, folder, corner, circuit, 3 * LEVEL, MAX_STEP, vectors, step_limit)
    run.plan, run.probes = candidate, tuple(instances(corner))
    return run


def read_results(run):
    """Read a run's result file again, naming the deck on any failure."""
    try:
        return spice.read_waves(run.folder / "waves.txt", run.waves["waves.txt"], run.stop)
    except CharError as error:
        raise StudyError(f"{run.deck}: {error}") from None


def ramp_deck(candidate, corner, folder, settings, found, slew, load):
    """One instance of a candidate driven by an ideal ramp of a given 10-90% slew, with a given load on Y.

    The ramp is straight from 0 to VDDL over settings.ramp_per_slew times the slew, as the characteriser drives
    an input, so its delays can be set beside the Liberty tables.
    """
    if not 0 < slew * settings.ramp_per_slew < LEVEL:
        raise StudyError(f"{corner.name} {candidate.name}: a slew of {slew:.4g} s gives no ramp inside a {LEVEL:.4g} s level")
    if load < 0:
        raise StudyError(f"{corner.name} {candidate.name}: a load of {load:.4g} F is negative")
    vddl, length = corner.volts("VDDL"), slew * settings.ramp_per_slew
    points = [(0, 0), (LEVEL, 0), (LEVEL + length, vddl), (2 * LEVEL, vddl), (2 * LEVEL + length, 0)]
    circuit = [
        *subckt(candidate, found),
        f"vvdd vdd 0 {corner.vdd:.9g}",
        f"va a 0 pwl({' '.join(f'{at:.12g} {volts:.9g}' for at, volts in points)})",
        f"xcell a y vdd 0 {SUBCKT}",
        f"cy y 0 {load:.9g}",
    ]
    label = f"{corner.name} {candidate.name} ramp {slew / NS:.4g} ns load {load / FF:.4g} fF"
    run = spice.transient(label, folder, corner, circuit, 3 * LEVEL, MAX_STEP, ["v(a)", "v(y)"], settings.step_limit)
    run.plan = candidate
    return run


# Measurements

def converts(time, output, vdd):
    """Y within CONVERTED of VDD of the rail it must hold at the end of every level."""
    return all(abs(measure.sample(time, output, at) - vdd * high) <= CONVERTED * vdd for at, high in LEVEL_ENDS)


def input_kick(time, wave, vddl):
    """Greatest kick of the input net over the rising and the falling level, as a share of VDDL."""
    edges = ((LEVEL, 2 * LEVEL, True), (2 * LEVEL, 3 * LEVEL, False))
    return kick.input_kick(time, wave, vddl, edges, "input A", ARRIVED).share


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


def pin_charges(time, current):
    """Charge into A on the rising edge and out of A on the falling edge, less the standing current."""
    rise = measure.excess_charge(time, current, LEVEL, 2 * LEVEL)
    fall = -measure.excess_charge(time, current, 2 * LEVEL, 3 * LEVEL)
    return {"rise": rise, "fall": fall}


def pin_ratio(light, heavy):
    """Worst ratio over the two edges of the greater pin charge to the lesser, between two loads."""
    ratios = []
    for edge in ("rise", "fall"):
        lesser, greater = sorted((light[edge], heavy[edge]))
        if lesser <= 0:
            raise measure.MeasureError(f"pin A draws no charge on its {edge} edge ({light[edge]:.4g} C, {heavy[edge]:.4g} C)")
        ratios.append(greater / lesser)
    return measure.greatest(ratios, lambda value: value, "edge")


def measure_run(run, candidate, corner):
    """Figures of one candidate at one corner."""
    try:
        return figures(run.results, candidate, corner)
    except (measure.MeasureError, KeyError) as error:
        raise StudyError(f"{run.deck}: {error}") from None


def figures(waves, candidate, corner):
    time, vdd = waves["time"], corner.vdd
    found = instances(corner)
    main = next(index for index, instance in enumerate(found) if instance.role == "main")
    vddl = found[main].vddl
    record = {"converts": {}}

    # Judge conversion at each VDDL
    for index, instance in enumerate(found):
        if instance.role in ("main", "low"):
            record["converts"][f"{instance.vddl:g}"] = converts(time, waves[f"v(y_{index})"], vdd)

    # Time both edges of the main instance
    record["delay_rise_ns"] = record["delay_fall_ns"] = record["delay_mean_ns"] = None
    source, sink = waves[f"v(a_{main})"], waves[f"v(y_{main})"]
    if record["converts"][f"{vddl:g}"]:
        rise = measure.delay(time, source, sink, (0, vddl), (0, vdd), True, True, LEVEL, 2 * LEVEL, 50, ("A", "Y"))
        fall = measure.delay(time, source, sink, (0, vddl), (0, vdd), False, False, 2 * LEVEL, 3 * LEVEL, 50, ("A", "Y"))
        record |= {"delay_rise_ns": rise / NS, "delay_fall_ns": fall / NS, "delay_mean_ns": (rise + fall) / 2 / NS}

    # Read the static current at the end of each level
    supply = -waves[f"i(vvdd_{main})"]
    record["static_high_na"] = measure.sample(time, supply, 2 * LEVEL) / NA
    record["static_low_na"] = measure.sample(time, supply, 3 * LEVEL) / NA

    # Measure the input kick of the main instance
    record["kick"] = input_kick(time, source, vddl)

    # Find the greatest terminal voltage at nominal VDDL
    nominal = [index for index, instance in enumerate(found) if instance.role != "low"]
    where, volts = terminal_voltage(waves, candidate.devices(), nominal)
    record |= {"max_terminal_v": volts, "max_terminal_at": where}

    # Compare the pin charge at the two loads
    # An instance that does not convert has not finished its edge, so its charge gives no figure.
    charges = {}
    for index, instance in enumerate(found):
        if instance.role == "pin" and converts(time, waves[f"v(y_{index})"], vdd):
            charges[instance.load] = pin_charges(time, waves[f"i(vsense_{index})"])
    record["pin_ratio"] = record["pin_charge_fc"] = None
    if len(charges) == len(PIN_LOADS):
        light, heavy = charges[min(charges)], charges[max(charges)]
        record["pin_ratio"] = pin_ratio(light, heavy)
        record["pin_charge_fc"] = {f"{load / FF:g}": {edge: value / FC for edge, value in charge.items()}
                                   for load, charge in sorted(charges.items())}
    return record


def ramp_delays(run, corner):
    """Rising and falling delay (s) of a ramp run, from A at 50% of VDDL to Y at 50% of VDD."""
    waves = read_results(run)
    vddl, vdd = corner.volts("VDDL"), corner.vdd
    try:
        time, source, sink = waves["time"], waves["v(a)"], waves["v(y)"]
        if not converts(time, sink, vdd):
            raise measure.MeasureError(f"Y is not within {CONVERTED:.0%} of VDD of its rail at the end of every level")
        rise = measure.delay(time, source, sink, (0, vddl), (0, vdd), True, True, LEVEL, 2 * LEVEL, 50, ("A", "Y"))
        fall = measure.delay(time, source, sink, (0, vddl), (0, vdd), False, False, 2 * LEVEL, 3 * LEVEL, 50, ("A", "Y"))
    except (measure.MeasureError, KeyError) as error:
        raise StudyError(f"{run.deck}: {error}") from None
    return rise, fall


# Choice rule

def number(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where}: '{key}' is missing or not a number, found {value!r}")
    return float(value)


def corner_figures(record, corner):
    name = record.get("name", "?") if isinstance(record, dict) else "?"
    where = f"candidate {name} at {corner}"
    corners = record.get("corners") if isinstance(record, dict) else None
    if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
        raise StudyError(f"{where}: no figures")
    figures = corners[corner]
    conversion = figures.get("converts")
    if (not isinstance(conversion, dict) or len(conversion) != 1 + len(LOW_VDDL)
            or not all(isinstance(value, bool) for value in conversion.values())):
        raise StudyError(f"{where}: 'converts' must give yes or no at {1 + len(LOW_VDDL)} VDDL values, found {conversion!r}")
    if "pin_ratio" not in figures:
        raise StudyError(f"{where}: no 'pin_ratio'")
    ratio = None if figures["pin_ratio"] is None else number(figures, "pin_ratio", where)
    return {"converts": conversion, "kick": number(figures, "kick", where), "pin_ratio": ratio,
            "static_high_na": number(figures, "static_high_na", where)}


CLAUSES = {"conversion": "conversion at every VDDL", "kick": "input kick", "pin_ratio": "pin-charge ratio",
           "static": "static current with A high"}


def failures(record):
    """(clause, reason) of each clause of the choice rule that a record breaks; a record that breaks none passes."""
    reasons = []
    for corner in CORNERS:
        figures = corner_figures(record, corner)
        missed = [vddl for vddl, converted in figures["converts"].items() if not converted]
        if missed:
            reasons.append(("conversion", f"no conversion at {corner} at VDDL {', '.join(missed)} V"))
        if figures["kick"] > KICK_LIMIT:
            reasons.append(("kick", f"kick {figures['kick']:.3f} at {corner}"))
        if figures["pin_ratio"] is None:
            reasons.append(("pin_ratio", f"no pin-charge ratio at {corner}, as a loaded instance does not convert"))
        elif figures["pin_ratio"] > PIN_RATIO_LIMIT:
            reasons.append(("pin_ratio", f"pin-charge ratio {figures['pin_ratio']:.3f} at {corner}"))
    static = corner_figures(record, STATIC_CORNER)["static_high_na"]
    if static > STATIC_LIMIT_NA:
        reasons.append(("static", f"static current {static:.4g} nA with A high at {STATIC_CORNER}"))
    return reasons


def rank(record):
    """Least mean delay at ss first; delays equal when rounded to TIE_NS are a tie, broken by estimated area, then by name."""
    name = record.get("name")
    where = f"candidate {name} at {DELAY_CORNER}"
    if not isinstance(name, str):
        raise StudyError(f"a candidate record has no name: {record!r:.120}")
    delay = number(record["corners"][DELAY_CORNER], "delay_mean_ns", where)
    return (round(delay / TIE_NS), number(record, "area_um2", f"candidate {name}"), name)


def pick_winner(records):
    """The passing candidate with the least mean delay at ss, ties broken by estimated area."""
    records = list(records)
    if not records:
        raise StudyError("no candidate records to pick a winner from")
    passing = [record for record in records if not failures(record)]
    if not passing:
        raise StudyError(f"none of the {len(records)} candidates passes the choice rule")
    return min(passing, key=rank)


def best_of(records, form):
    """The form's candidate that breaks the fewest clauses, then has the least mean delay at ss."""
    chosen = [record for record in records if record["form"] == form]
    if not chosen:
        raise StudyError(f"no candidate of the {form} form")

    def order(record):
        delay = record["corners"][DELAY_CORNER]["delay_mean_ns"]
        broken = {clause for clause, _ in failures(record)}
        return (len(broken), math.inf if delay is None else delay, record["area_um2"], record["name"])
    return min(chosen, key=order)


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


def kit_deck(kit, corner, folder, step_limit):
    """One transient of every instance of the kit cell at a corner, on the candidates' testbench.

    The cell's vdd is fed from VDDL through a sense source of its own, so the driver's current is not counted.
    The cross-coupled pair is set near its state with A low, because without it ngspice reports failed gmin
    stepping at tt before source stepping finds the operating point, and the run pool voids any such run.
    """
    missing = sorted(set(KIT_LATCH) - set(kit.internal_nets()))
    if missing:
        raise StudyError(f"{kit.path}: {kit.name} has no net {', '.join(missing)} to set before the run")
    circuit = [f'.include "{stdcell_netlist()}"', *kit.lines]
    vectors = []
    for index, instance in enumerate(instances(corner)):
        latch = " ".join(f"v({net(name, index)})={share * corner.vdd:.9g}" for name, share in KIT_LATCH.items())
        nets = {"VDDL": f"core_{index}", "VDD": f"vdd_{index}", "VSS": "0", "A": f"a_{index}", "Y": f"y_{index}"}
        circuit += [
            f"vvdd_{index} vdd_{index} 0 {corner.vdd:.9g}",
            f"vvddl_{index} vddl_{index} 0 {instance.vddl:.9g}",
            f"vcore_{index} vddl_{index} core_{index} 0",
            f"vin_{index} in_{index} 0 pwl({ramp(instance.vddl)})",
            f"xbuf_{index} x_{index} in_{index} vddl_{index} 0 {DRIVER}",
            f"vsense_{index} x_{index} a_{index} 0",
            f"xcell_{index} {' '.join(nets[KIT_PORTS[port]] for port in kit.ports)} {kit.name}",
            f"cy_{index} y_{index} 0 {instance.load:.9g}",
            f".nodeset {latch}",
        ]
        vectors += [f"v(a_{index})", f"v(y_{index})", f"i(vvdd_{index})", f"i(vsense_{index})", f"i(vcore_{index})"]
        if instance.role != "low":
            vectors += [f"v(vdd_{index})", *(f"v({net(name, index)})" for name in kit.internal_nets())]
    label = f"{corner.name} {kit.name}"
    run = spice.transient(label, folder, corner, circuit, 3 * LEVEL, MAX_STEP, vectors, step_limit)
    run.plan, run.probes = kit, tuple(instances(corner))
    return run


def measure_kit(run, kit, corner):
    """The candidates' figures of the kit cell at one corner, and its current from VDDL at the end of each level."""
    record = measure_run(run, kit, corner)
    main = next(index for index, instance in enumerate(instances(corner)) if instance.role == "main")
    try:
        time, core = run.results["time"], run.results[f"i(vcore_{main})"]
    except KeyError as error:
        raise StudyError(f"{run.deck}: no vector {error}") from None
    record["core_high_na"] = measure.sample(time, core, 2 * LEVEL) / NA
    record["core_low_na"] = measure.sample(time, core, 3 * LEVEL) / NA
    return record


# Report

def commit_of(root):
    """Short commit of the tree, and the paths the study reads that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise StudyError(f"{root}: git rev-parse failed ({head.stderr.strip()[:120]})")
    paths = ["hardlib/study", "hardlib/char", "hardlib/layout", "hardlib/tech.py", "tech",
             "signoff/hardlib.limits.toml", "cells/mvh_lsefls_x1.spice"]
    status = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise StudyError(f"{root}: git status failed ({status.stderr.strip()[:120]})")
    changed = sorted(line[3:] for line in status.stdout.splitlines() if line.strip())
    return head.stdout.strip(), changed


def knob_cells(record):
    return [record["form"], str(record["drops"]), um(record["mn2_width_um"]), um(record["mp2_length_um"]),
            um(record["mp1_width_um"])]


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def shown(value, digits, missing="none"):
    return missing if value is None else f"{value:.{digits}f}"


def conversion_cell(figures):
    missed = [vddl for vddl, converted in figures["converts"].items() if not converted]
    return "yes" if not missed else "not at " + ", ".join(missed)


def figure_rows(records, corner):
    rows = []
    for record in records:
        figures = record["corners"][corner]
        rows.append(knob_cells(record) + [
            shown(figures["delay_rise_ns"], 3), shown(figures["delay_fall_ns"], 3), shown(figures["delay_mean_ns"], 3),
            f"{figures['static_low_na']:.3g}", f"{figures['static_high_na']:.3g}", f"{figures['kick']:.3f}",
            f"{figures['max_terminal_v']:.3f}", shown(figures["pin_ratio"], 2), conversion_cell(figures)])
    return rows


def charge_cell(figures, load):
    charges = figures["pin_charge_fc"]
    return "none" if charges is None else "{rise:.2f}/{fall:.2f}".format(**charges[load])


def side_by_side(bare, buffered):
    records = [(bare, "tt"), (bare, "ss"), (buffered, "tt"), (buffered, "ss")]
    light, heavy = (f"{load / FF:g}" for load in PIN_LOADS)

    def row(label, pick):
        return [label] + [pick(record, record["corners"][corner]) for record, corner in records]
    rows = [
        row("Diode drops", lambda record, figures: str(record["drops"])),
        row("MN2 width (um)", lambda record, figures: um(record["mn2_width_um"])),
        row("MP2 length (um)", lambda record, figures: um(record["mp2_length_um"])),
        row("MP1 width (um)", lambda record, figures: um(record["mp1_width_um"])),
        row("Rising delay (ns)", lambda record, figures: shown(figures["delay_rise_ns"], 3)),
        row("Falling delay (ns)", lambda record, figures: shown(figures["delay_fall_ns"], 3)),
        row("Mean delay (ns)", lambda record, figures: shown(figures["delay_mean_ns"], 3)),
        row("Static current, A low (nA)", lambda record, figures: f"{figures['static_low_na']:.3g}"),
        row("Static current, A high (nA)", lambda record, figures: f"{figures['static_high_na']:.3g}"),
        row("Input kick (share of VDDL)", lambda record, figures: f"{figures['kick']:.3f}"),
        row("Greatest terminal voltage (V)", lambda record, figures: f"{figures['max_terminal_v']:.3f}"),
        row("Device pair at that voltage", lambda record, figures: figures["max_terminal_at"]),
        row(f"Pin charge at {light} fF, rise/fall (fC)", lambda record, figures: charge_cell(figures, light)),
        row(f"Pin charge at {heavy} fF, rise/fall (fC)", lambda record, figures: charge_cell(figures, heavy)),
        row("Pin-charge ratio", lambda record, figures: shown(figures["pin_ratio"], 2)),
        row("Converts", lambda record, figures: conversion_cell(figures)),
        row("Estimated area (um2)", lambda record, figures: f"{record['area_um2']:.2f}"),
    ]
    return table(["Figure", "Bare, tt", "Bare, ss", "Buffered, tt", "Buffered, ss"], rows)


def kit_side_by_side(winner, kit):
    """Table of the winner and the kit cell at tt and ss."""
    columns = [(winner, "tt"), (winner, "ss"), (kit, "tt"), (kit, "ss")]

    def row(label, pick):
        return [label] + [pick(record, record["corners"][corner]) for record, corner in columns]

    def core(key):
        return lambda record, figures: f"{figures[key]:.3g}" if record is kit else "no VDDL pin"
    rows = [
        row("Rising delay (ns)", lambda record, figures: shown(figures["delay_rise_ns"], 3)),
        row("Falling delay (ns)", lambda record, figures: shown(figures["delay_fall_ns"], 3)),
        row("Mean delay (ns)", lambda record, figures: shown(figures["delay_mean_ns"], 3)),
        row("Current from VDD, A low (nA)", lambda record, figures: f"{figures['static_low_na']:.3g}"),
        row("Current from VDD, A high (nA)", lambda record, figures: f"{figures['static_high_na']:.3g}"),
        row("Current from VDDL, A low (nA)", core("core_low_na")),
        row("Current from VDDL, A high (nA)", core("core_high_na")),
        row("Input kick (share of VDDL)", lambda record, figures: f"{figures['kick']:.3f}"),
        row("Greatest terminal voltage (V)", lambda record, figures: f"{figures['max_terminal_v']:.3f}"),
        row("Device pair at that voltage", lambda record, figures: figures["max_terminal_at"]),
        row("Pin-charge ratio", lambda record, figures: shown(figures["pin_ratio"], 2)),
        row("Converts", lambda record, figures: conversion_cell(figures)),
        row("Area (um2)", lambda record, figures: f"{record['area_um2']:.2f}"),
    ]
    return table(["Figure", "Winner, tt", "Winner, ss", f"{kit['name']}, tt", f"{kit['name']}, ss"], rows)


def kit_section(winner, kit, rated):
    """The report's comparison of the winner with the kit's level shifter."""
    name = kit["name"]
    kit_ss, kit_tt = kit["corners"][DELAY_CORNER], kit["corners"][STATIC_CORNER]
    winner_ss, winner_tt = winner["corners"][DELAY_CORNER], winner["corners"][STATIC_CORNER]
    stressed = max(CORNERS, key=lambda corner: kit["corners"][corner]["max_terminal_v"])
    stress = kit["corners"][stressed]
    rails = [rail for rail, _ in kit["rails"]]
    missed = {corner: [vddl for vddl, converted in kit["corners"][corner]["converts"].items() if not converted]
              for corner in CORNERS}
    lefs = ", ".join(Path(lef).name for lef in kit["lef_files"])
    lines = [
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
        "is not counted. Its cross-coupled pair is given a .nodeset at its state with A low, because ngspice "
        "otherwise reports failed gmin stepping at tt. The greatest terminal voltage covers only its "
        f"{len(kit['thick_devices'])} sg13_hv devices. Its sg13_lv devices "
        f"({', '.join(kit['thin_devices'])}) are rated for the core supply and are not judged against the "
        f"{rated:g} V rating.",
        "",
        ("None of the kit's LEF files (" + lefs + f") has a macro for {name}, so its area is read from the kit's "
         f"GDS ({IO_LAYOUT})." if not kit["lef_macro"] else
         f"The kit's LEF has a macro for {name}, but its area is read from the kit's GDS ({IO_LAYOUT}).")
        + f" The cell has no prBoundary shape. Its area is the width of its Metal1, {kit['width_um']:.2f} um, times "
        f"the distance between the centre lines of its outermost full-width Metal1 rails ({rails[0]} and "
        f"{rails[-1]}), {kit['height_um']:.2f} um."
        + (f" The {' and '.join(rails[1:-1])} rail runs between them." if len(rails) > 2 else "")
        + f" Its bounding box, which includes the NWell overhang, is {kit['box_width_um']:.2f} um by "
        f"{kit['box_height_um']:.2f} um. The winner's area is the estimate described under Testbench.",
        "",
        f"At {DELAY_CORNER}, {name} has a mean delay of {shown(kit_ss['delay_mean_ns'], 3)} ns against "
        f"{shown(winner_ss['delay_mean_ns'], 3)} ns for the winner. With A high at {STATIC_CORNER} it draws "
        f"{kit_tt['static_high_na']:.3g} nA from VDD and {kit_tt['core_high_na']:.3g} nA from VDDL, against "
        f"{winner_tt['static_high_na']:.3g} nA from VDD for the winner. Its greatest sg13_hv terminal voltage is "
        f"{stress['max_terminal_v']:.3f} V at {stressed}, {terminal_phrase(stress['max_terminal_at'])}, which is "
        + ("over" if stress["max_terminal_v"] > rated else "within") + " the rating.",
    ]
    if any(missed.values()):
        lines[-1] += " It does not convert " + " or ".join(
            f"at {corner} at VDDL {', '.join(vddls)} V" for corner, vddls in missed.items() if vddls) + "."
    return lines + ["", *kit_side_by_side(winner, kit)]


def verdict(record):
    reasons = failures(record)
    return "passes" if not reasons else "; ".join(reason for _, reason in reasons)


def um(value):
    text = f"{value:g}"
    return text if "." in text else text + ".0"


TERMINALS = {"D": "drain", "G": "gate", "S": "source", "B": "body"}


def terminal_phrase(where):
    device, pair = where.split()
    return f"between the {TERMINALS[pair[0]]} and {TERMINALS[pair[1]]} of {device}"


def rated_voltage(path=config.LIMITS):
    """The rated_hv limit of the locked specification."""
    for spec in tech.read_toml(path).get("spec", []):
        if isinstance(spec, dict) and spec.get("name") == "rated_hv":
            return number(spec, "max", f"{path} spec rated_hv")
    raise StudyError(f"{path}: no rated_hv spec")


def write_report(path, records, winner, run):
    """The study's user-guide report, from the records of one run."""
    corners = run["corners"]
    passing = sorted((record for record in records if not failures(record)), key=rank)
    bare, buffered = best_of(records, "bare"), best_of(records, "buffered")
    commit, changed = run["commit"], run["changed"]
    light, heavy = (f"{load / FF:g}" for load in PIN_LOADS)
    rated = rated_voltage()
    runner = passing[1] if len(passing) > 1 else None
    winner_ss, winner_tt = winner["corners"][DELAY_CORNER], winner["corners"][STATIC_CORNER]
    stressed = max(CORNERS, key=lambda corner: winner["corners"][corner]["max_terminal_v"])
    stress = winner["corners"][stressed]
    drops = {1: "one diode drop", 2: "two diode drops"}
    broken = {clause: sum(1 for record in records if clause in {found for found, _ in failures(record)})
              for clause in CLAUSES}

    lines = [
        "# EF-LS sizing study",
        "",
        f"Generated by {GENERATOR}; do not edit.",
        "",
        "mvh_lsefls_x1 is the EF-LS low-to-high level shifter of the thesis *Voltage Scaling Interfaces for "
        "Multi-Voltage Digital Systems* (section 5.1), redrawn with sg13_hv devices. A 0 to VDDL input A becomes a "
        "0 to VDD output Y. The diode MN1 (or the pair MN1A and MN1B) and the feedback device MP1 make a virtual "
        "supply V one or two threshold drops under VDD. MP2 and MN2 invert A onto B from V. MP3 pulls the output "
        "node up with its gate on B, and the pass transistor MN3 joins A to the output node with its gate on B. "
        "In the bare form the output node is Y. In the buffered form MP4 and MN4, then MP5 and MN5, buffer it "
        "onto Y, so the pass transistor no longer sees the load.",
        "",
        "This study sizes the cell before it is drawn. Every figure comes from ngspice runs of the schematic, with "
        "every NMOS body on VSS and every PMOS body on VDD as they will be drawn, not from an extracted netlist. "
        f"The run used commit {commit}"
        + (f", with these files differing from it: {', '.join(changed)}." if changed else ".")
        + f" It was made with `{run['command']}` and took {run['seconds']:.0f} s for {run['runs']} runs "
        f"on {run['workers']} workers.",
        "",
        "## Candidates",
        "",
        "Each candidate is one point of the grid below. Every device not named here has L = 0.45 um.",
        "",
        *table(["Knob", "Values"], [
            ["Form", ", ".join(FORMS)],
            ["Diode drops", ", ".join(str(value) for value in DROPS)],
            ["MN2 width (um)", ", ".join(um(value) for value in MN2_WIDTHS)],
            [f"MP2 length (um), at a width of {um(MP2_WIDTH)} um", ", ".join(um(value) for value in MP2_LENGTHS)],
            ["MP1 width (um)", ", ".join(um(value) for value in MP1_WIDTHS)],
        ]),
        "",
        "The other widths are fixed for each form. With two drops, MN1A and MN1B each have MN1's width.",
        "",
        *table(["Form", *(f"{name} (um)" for name in ("MN1", "MP3", "MN3", "MP4", "MN4", "MP5", "MN5"))], [
            [form, um(MN1_WIDTH), *(um(OUTPUT_STAGE[form][name]) if name in OUTPUT_STAGE[form] else "none"
                                    for name in ("MP3", "MN3", "MP4", "MN4", "MP5", "MN5"))]
            for form in FORMS]),
        "",
        "Every device is built as a hardlib.layout.pcells.MosStack before any run, in fingers no wider than its band "
        "of the row, so a value past a layout rule stops the study with RuleError. A 2.0 um NMOS is two fingers of "
        "1.0 um, and a 2.0 um PMOS fits its band as one finger.",
        "",
        "## Testbench",
        "",
        f"A is driven by the kit's {DRIVER} on VDDL from a {RAMP * 1e12:.0f} ps ramp, and each level lasts "
        f"{LEVEL / NS:.0f} ns (A low, high, low). Y is loaded with {LOAD / FF:g} fF, the least max_capacitance that "
        "the Liberty must state. Each deck holds five instances of the candidate, each with its own driver and "
        "supplies: one at nominal VDDL, two at lowered VDDL and two with the pin-charge loads.",
        "",
        *table(["Corner", "Models", "VDD (V)", "VDDL (V)", "Temperature (C)"], [
            [corner.name, f"mos_{corner.process}", f"{corner.vdd:g}", f"{corner.volts('VDDL'):g}", f"{corner.temp:g}"]
            for corner in corners]),
        "",
        *table(["Figure", "How it is measured"], [
            ["Delay", "A at 50% of VDDL to Y at 50% of VDD, rising and falling, and their mean"],
            ["Static current", "current from VDD at the end of the high level and of the last low level"],
            ["Input kick", "greatest distance of A from its new rail after the edge, over both edges, as a share of "
                           f"VDDL. Each edge is followed until A comes within {ARRIVED:.0%} of VDDL of the rail and "
                           "first turns back, and the distance is taken from there to the end of the level"],
            ["Greatest terminal voltage", "greatest voltage across any terminal pair of any device over the run, "
                                          f"over the instances at nominal VDDL ({light}, {LOAD / FF:g} and {heavy} fF)"],
            ["Conversion", f"Y within {CONVERTED:.0%} of VDD of its rail at the end of every level, at nominal VDDL, "
                           f"{LOW_VDDL[0]:.2f} V and {LOW_VDDL[1]:.2f} V"],
            ["Pin charge", "charge into A over the rising edge and out of A over the falling edge, less the standing "
                           f"current at the end of the level, with {light} fF and {heavy} fF on Y"],
            ["Pin-charge ratio", "greater over lesser of the two loads' charges, for the worse edge"],
            ["Estimated area", f"cell width in whole {run['site_width']:g} um sites times the {run['height']:g} um "
                               "row height"],
        ]),
        "",
        "The area is an estimate from the device stacks, not a drawn layout. In each band the MosStack extents are "
        "placed side by side at the Activ space (Act.b), inside the row's side margins, and the wider band sets the "
        "width. Gate contacts and wiring are not counted.",
        "",
        "A candidate whose output has not converted by the end of a level gives no delay, and a loaded instance "
        "that does not convert gives no pin charge. Its current at the end of a level is then still the switching "
        "current, not a static one.",
        "",
        "## Choice rule",
        "",
        "A candidate passes when, at both tt and ss, it converts at nominal VDDL, "
        f"{LOW_VDDL[0]:.2f} V and {LOW_VDDL[1]:.2f} V, its input kick is at most {KICK_LIMIT}, and its pin-charge ratio "
        f"is at most {PIN_RATIO_LIMIT} (the factor that signoff's arcs check allows for pin capacitance). Its static "
        f"current from VDD with A high at {STATIC_CORNER} must also be at most {STATIC_LIMIT_NA:g} nA. The winner is the "
        f"passing candidate with the least mean delay at {DELAY_CORNER}. Mean delays that are equal when rounded to "
        f"{TIE_NS * 1e3:g} ps are a tie, which the smaller estimated area breaks.",
        "",
        "The greatest terminal voltage is reported beside the other figures but is not part of the rule, because the "
        f"stress bench judges the {rated:g} V rating (rated_hv) on the extracted cell at its Liberty min_capacitance.",
        "",
        "## Winner",
        "",
        f"{len(passing)} of the {len(records)} candidates pass. The winner is {winner['name']}, the {winner['form']} "
        f"form with {drops[winner['drops']]}, MN2 {um(winner['mn2_width_um'])} um wide, MP2 "
        f"{um(winner['mp2_length_um'])} um long and MP1 {um(winner['mp1_width_um'])} um wide. Its mean delay at "
        f"{DELAY_CORNER} is {winner_ss['delay_mean_ns']:.3f} ns"
        + (f", against {runner['corners'][DELAY_CORNER]['delay_mean_ns']:.3f} ns for the next passing candidate "
           f"({runner['name']})." if runner else ", and no other candidate passes.")
        + f" With A high at {STATIC_CORNER} it draws {winner_tt['static_high_na']:.3g} nA from VDD. Its estimated "
        f"area is {winner['area_um2']:.2f} um2 ({winner['width_sites']} sites).",
        "",
        f"Its greatest terminal voltage is {stress['max_terminal_v']:.3f} V at {stressed}, "
        f"{terminal_phrase(stress['max_terminal_at'])}, which is "
        + ("over" if stress["max_terminal_v"] > rated else "within") + " the rating.",
        "",
        "The table gives the number of candidates that break each clause (a candidate can break several).",
        "",
        *table(["Clause", "Candidates that break it"], [[label, str(broken[clause])] for clause, label in CLAUSES.items()]),
        "",
    ]
    if run["schematic"]:
        lines += ["The winner differs from cells/mvh_lsefls_x1.spice as follows:", ""]
        lines += [f"- {phrase}" for phrase in run["schematic"]]
    else:
        lines += ["The winner matches cells/mvh_lsefls_x1.spice in every device, net, width, length and finger count."]
    lines += [
        "",
        "## Bare and buffered forms",
        "",
        "The table compares the best candidate of each form, which is the one that breaks the fewest clauses of the "
        f"rule and then has the least mean delay at {DELAY_CORNER}. The bare form is {bare['name']} "
        f"({verdict(bare)}), and the buffered form is {buffered['name']} ({verdict(buffered)}).",
        "",
        *side_by_side(bare, buffered),
        "",
        *kit_section(winner, run["kit"], rated),
        "",
        "## Every candidate",
        "",
        *table(["Form", "Drops", "MN2 W (um)", "MP2 L (um)", "MP1 W (um)", "Sites", "Area (um2)", "Verdict"],
               [knob_cells(record) + [str(record["width_sites"]), f"{record['area_um2']:.2f}", verdict(record)]
                for record in records]),
        "",
    ]
    head = ["Form", "Drops", "MN2 W", "MP2 L", "MP1 W", "Rise (ns)", "Fall (ns)", "Mean (ns)", "A low (nA)",
            "A high (nA)", "Kick", "Max (V)", "Q ratio", "Converts"]
    for corner in CORNERS:
        lines += [f"### Figures at {corner}", "", *table(head, figure_rows(records, corner)), ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


# Run

def say(text):
    print(f"study: {text}", flush=True)


def study(out, workers=None):
    """Run every candidate at every corner; return the records and the run's facts."""
    started = time.monotonic()
    template = tech.load_template()
    rules = tech.load_rules(kit=template.kit)
    settings = config.load_settings()
    corners = [config.pick_corner(config.load_corners(), name) for name in CORNERS]

    # Check every device against the layout rules
    candidates = grid()
    layouts = {candidate.name: stacks(candidate, template, rules) for candidate in candidates}
    say(f"{len(candidates)} candidates pass the PCell rule checks")

    # Read the kit's level shifter
    kit = kit_cell()
    lef_files, lef_macro = kit_lef()
    kit_record = {"name": kit.name, "netlist": str(kit.path), "lef_files": lef_files, "lef_macro": lef_macro,
                  **kit_area(), "thick_devices": [device.name for device in kit.thick],
                  "thin_devices": list(kit.thin), "corners": {}}
    say(f"{kit.name} holds {len(kit.thick)} sg13_hv and {len(kit.thin)} sg13_lv devices on "
        f"{kit_record['area_um2']:.2f} um2")

    # Run every candidate at both corners
    runs = []
    for corner in corners:
        for candidate in candidates:
            found, _ = layouts[candidate.name]
            runs.append(deck(candidate, corner, Path(out) / corner.name / candidate.name, settings.step_limit, found))
    kit_runs = [kit_deck(kit, corner, Path(out) / corner.name / kit.name, settings.step_limit) for corner in corners]
    count = workers or spice.workers()
    say(f"running {len(runs) + len(kit_runs)} decks on {count} workers")
    spice.run_all(runs + kit_runs, count)

    # Measure each run
    records = {}
    for candidate in candidates:
        found, row = layouts[candidate.name]
        width = estimate_width(candidate, found, row)
        records[candidate.name] = {"name": candidate.name, **candidate.knobs(),
                                   "width_sites": round(width / template.site_width),
                                   "area_um2": width * template.height, "corners": {}}
    for run, corner in zip(runs, [corner for corner in corners for _ in candidates]):
        records[run.plan.name]["corners"][corner.name] = measure_run(run, run.plan, corner)
    for run, corner in zip(kit_runs, corners):
        kit_record["corners"][corner.name] = measure_kit(run, kit, corner)
    facts = {"corners": corners, "runs": len(runs) + len(kit_runs), "workers": count,
             "seconds": time.monotonic() - started, "layouts": layouts, "site_width": template.site_width,
             "height": template.height, "kit": kit_record}
    return list(records.values()), facts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the EF-LS shifter by schematic runs at tt and ss")
    parser.add_argument("--out", default="build/study/efls", help="folder of the runs and results.json")
    parser.add_argument("--report", default="doc/study_efls.md", help="the report to write")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: nproc)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    command = shlex.join(["python3", "-m", "hardlib.study.sizing_efls", *(sys.argv[1:] if argv is None else argv)])

    commit, changed = commit_of(tech.ROOT)
    records, facts = study(arguments.out, arguments.workers)
    results = Path(arguments.out) / "results.json"
    phases.write(results, {"generator": GENERATOR, "commit": commit, "changed": changed, "command": command,
                           "candidates": records, "kit": facts["kit"]})
    say(f"figures -> {results}")

    winner = pick_winner(records)
    candidate = next(candidate for candidate in grid() if candidate.name == winner["name"])
    found, _ = facts["layouts"][winner["name"]]
    schematic = differences(candidate, found, read_schematic())
    write_report(arguments.report, records, winner, facts | {"commit": commit, "changed": changed, "command": command,
                                                              "schematic": schematic})
    say(f"winner {winner['name']}, mean delay at {DELAY_CORNER} {winner['corners'][DELAY_CORNER]['delay_mean_ns']:.3f} ns")
    kit_delay = facts["kit"]["corners"][DELAY_CORNER]["delay_mean_ns"]
    say(f"{KIT_CELL}, mean delay at {DELAY_CORNER} {shown(kit_delay, 3)} ns")
    say("the winner " + ("differs from the schematic: " + "; ".join(schematic) if schematic
                          else "matches the schematic"))
    say(f"report -> {arguments.report} ({facts['seconds']:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
