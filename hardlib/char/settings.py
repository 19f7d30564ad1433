"""Characterisation settings, corners and cells."""

import dataclasses
import math
import re
from pathlib import Path

from hardlib import tech
from hardlib.char import CharError, logic
from hardlib.logic import FunctionError, read_cells

SETTINGS = tech.TECH / "characterisation.toml"
LIBRARY = tech.ROOT / "cells" / "library.toml"
LIMITS = tech.ROOT / "signoff" / "hardlib.limits.toml"

CORNER_KEYS = {"name": str, "process": str, "vdd": (int, float), "temp": (int, float),
               "res": str, "cap": str, "hbt": str, "params": dict}
GROUNDS = re.compile(r"VSS|GND", re.I)


def require(table, key, kind, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise CharError(f"{where}: '{key}' is missing or of the wrong type, found {value!r}")
    return value


def check_keys(table, known, where):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise CharError(f"{where}: unknown keys {', '.join(unknown)}")


@dataclasses.dataclass(frozen=True)
class Settings:
    delay_pct: int | float
    slew_lower_pct: int | float
    slew_upper_pct: int | float
    name: str
    max_transition_ns: float
    max_capacitance_corner: str
    slews: int
    loads: int
    step_limit: int
    # (cell, ns) pairs of the cells that need a settling time of their own
    settle_ns: tuple = ()

    @property
    def thresholds(self):
        return {"delay_pct": self.delay_pct, "slew_lower_pct": self.slew_lower_pct, "slew_upper_pct": self.slew_upper_pct}

    @property
    def ramp_per_slew(self):
        """Length of a straight rail-to-rail ramp for each unit of slew."""
        return 100 / (self.slew_upper_pct - self.slew_lower_pct)

    def cell_settle_ns(self, name):
        """The settling time in ns that the cell's table gives, or None."""
        return dict(self.settle_ns).get(name)


def load_settings(path=SETTINGS):
    path = Path(path)
    data = tech.read_toml(path)
    check_keys(data, ("thresholds", "library", "grid", "run", "level_shifter", "cell"), path)
    tables = {key: require(data, key, dict, path) for key in ("thresholds", "library", "grid", "run")}
    check_keys(tables["thresholds"], ("delay_pct", "slew_lower_pct", "slew_upper_pct"), f"{path} [thresholds]")
    check_keys(tables["library"], ("name", "max_transition_ns", "max_capacitance_corner"), f"{path} [library]")
    check_keys(tables["grid"], ("slews", "loads"), f"{path} [grid]")
    check_keys(tables["run"], ("step_limit",), f"{path} [run]")
    number = (int, float)
    settings = Settings(
        delay_pct=require(tables["thresholds"], "delay_pct", number, f"{path} [thresholds]"),
        slew_lower_pct=require(tables["thresholds"], "slew_lower_pct", number, f"{path} [thresholds]"),
        slew_upper_pct=require(tables["thresholds"], "slew_upper_pct", number, f"{path} [thresholds]"),
        name=require(tables["library"], "name", str, f"{path} [library]"),
        max_transition_ns=float(require(tables["library"], "max_transition_ns", number, f"{path} [library]")),
        max_capacitance_corner=require(tables["library"], "max_capacitance_corner", str, f"{path} [library]"),
        slews=require(tables["grid"], "slews", int, f"{path} [grid]"),
        loads=require(tables["grid"], "loads", int, f"{path} [grid]"),
        step_limit=require(tables["run"], "step_limit", int, f"{path} [run]"),
        settle_ns=cell_settle(data, path),
    )
    if not 0 < settings.slew_lower_pct < settings.delay_pct < settings.slew_upper_pct < 100:
        raise CharError(f"{path}: thresholds must rise from slew_lower_pct through delay_pct to slew_upper_pct inside 0..100")
    if settings.max_transition_ns <= 0:
        raise CharError(f"{path}: max_transition_ns must be positive")
    if settings.slews < 2 or settings.loads < 2:
        raise CharError(f"{path}: the grid needs at least 2 slews and 2 loads")
    if settings.step_limit < 1:
        raise CharError(f"{path}: step_limit must be positive")
    return settings


def cell_settle(data, path):
    """(cell, ns) pairs from the [cell.NAME] tables, each with a positive settle_ns."""
    cells = data.get("cell", {})
    if not isinstance(cells, dict):
        raise CharError(f"{path}: 'cell' must hold one table for each cell, found {cells!r}")
    pairs = []
    for name, table in cells.items():
        where = f"{path} [cell.{name}]"
        if not isinstance(table, dict):
            raise CharError(f"{where}: must be a table, found {table!r}")
        check_keys(table, ("settle_ns",), where)
        value = float(require(table, "settle_ns", (int, float), where))
        if not (math.isfinite(value) and value > 0):
            raise CharError(f"{where}: settle_ns must be positive, found {value:g}")
        pairs.append((name, value))
    return tuple(pairs)


@dataclasses.dataclass(frozen=True)
class LevelShifter:
    """Supply ranges (low, high) in V that the Liberty states for a shifter's input and output."""

    input_range_v: tuple
    output_range_v: tuple
    source: Path


def voltage_range(table, key, where):
    value = table.get(key)
    if (not isinstance(value, list) or len(value) != 2
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value)):
        raise CharError(f"{where}: '{key}' must be a list of two numbers in V, found {value!r}")
    low, high = (float(item) for item in value)
    if not (math.isfinite(high) and 0 < low < high):
        raise CharError(f"{where}: '{key}' must rise from a positive lower to a higher upper voltage, found {value!r}")
    return low, high


def load_level_shifter(path=SETTINGS):
    path = Path(path)
    table = require(tech.read_toml(path), "level_shifter", dict, path)
    where = f"{path} [level_shifter]"
    check_keys(table, ("input_range_v", "output_range_v"), where)
    return LevelShifter(voltage_range(table, "input_range_v", where), voltage_range(table, "output_range_v", where), path)


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: tuple

    def volts(self, supply):
        """Voltage of a supply port: VDD is vdd, VSS or GND is ground, any other a corner parameter."""
        if supply.upper() == "VDD":
            return self.vdd
        if GROUNDS.fullmatch(supply):
            return 0.0
        values = dict(self.params)
        if supply.lower() not in values:
            raise CharError(f"corner {self.name} has no parameter {supply.lower()} for supply {supply}")
        return values[supply.lower()]

    def record(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp,
                "res": self.res, "cap": self.cap, "params": dict(self.params)}


def load_corners(path=LIMITS):
    path = Path(path)
    entries = tech.read_toml(path).get("corner")
    if not isinstance(entries, list) or not entries:
        raise CharError(f"{path}: no [[corner]] tables")
    corners = {}
    for entry in entries:
        where = f"{path} corner {entry.get('name', '?')}"
        check_keys(entry, CORNER_KEYS, where)
        for key, kind in CORNER_KEYS.items():
            require(entry, key, kind, where)
        params = []
        for name, value in entry["params"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CharError(f"{where}: parameter {name} must be a number, found {value!r}")
            params.append((name, float(value)))
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry["res"], entry["cap"], entry["hbt"], tuple(params))
        if corner.name in corners:
            raise CharError(f"{path}: corner {corner.name} is listed twice")
        corners[corner.name] = corner
    return corners


def pick_corner(corners, name, path=LIMITS):
    if name not in corners:
        raise CharError(f"{path}: no corner named {name} (corners: {', '.join(corners)})")
    return corners[name]


@dataclasses.dataclass(frozen=True)
class Cell:
    """A cell's ports as its extracted netlist orders them, and its logic from cells/library.toml."""

    name: str
    kind: str
    netlist: Path
    ports: tuple
    supplies: tuple
    inputs: tuple
    outputs: tuple
    functions: dict
    trees: dict
    may_stay_open: tuple
    supply_of: dict
    library: Path

    def arcs(self):
        return logic.arcs(self.inputs, {output: self.trees[output] for output in self.outputs})

    def supply(self, pin):
        """The supply a signal pin swings to: a supply port, or a corner supply such as VDDL that is no port."""
        return self.supply_of.get(pin, "VDD")

    def rails(self, pin, corner):
        """(low, high) volts of a signal pin's swing."""
        return 0.0, corner.volts(self.supply(pin))

    def powered(self, corner):
        """Supplies that deliver energy, with their volts."""
        return {port: corner.volts(port) for port in self.supplies if not GROUNDS.fullmatch(port)}


def read_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: extracted netlist not found")
    ports = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            if ports is not None:
                raise CharError(f"{path}: .subckt {name} appears twice")
            ports = tuple(words[2:])
    if ports is None:
        raise CharError(f"{path}: no .subckt {name}")
    return ports


def load_library(path=LIBRARY):
    try:
        return read_cells(Path(path))
    except FunctionError as error:
        raise CharError(str(error)) from None


def load_cell(name, netlists, path=LIBRARY, library=None, netlist=None):
    """Join a cell's entry in cells/library.toml with the ports of its extracted netlist, which is
    NAME.spice in the netlists folder unless netlist names a file that holds it among others."""
    library = load_library(path) if library is None else library
    if name not in library:
        raise CharError(f"{path}: no cell {name}")
    entry, where = library[name], f"{path} cell {name}"
    kind, functions, parsed = entry["kind"], entry["function"], entry["trees"]
    netlist = Path(netlist) if netlist else Path(netlists) / f"{name}.spice"
    ports = read_ports(netlist, name)

    outputs = tuple(port for port in ports if port in functions)
    used = {variable for expression in parsed.values() for variable in logic.variables(expression)}
    inputs = tuple(port for port in ports if port in used)
    missing = sorted((set(functions) | used) - set(ports))
    if missing:
        raise CharError(f"{netlist}: {name} has no port for {', '.join(missing)}")
    if set(functions) & used:
        raise CharError(f"{where}: an output appears in a function, which needs a sequential model")
    supplies = tuple(port for port in ports if port not in inputs and port not in outputs)

    may_stay_open = tuple(entry["may_stay_open"])
    if any(pin not in outputs for pin in may_stay_open):
        raise CharError(f"{where}: may_stay_open names a pin that is no output")
    # A supply that is no port of the cell is checked against the corner in check_supplies
    supply_of = dict(entry["supply"])
    for pin, supply in supply_of.items():
        if pin not in inputs + outputs:
            raise CharError(f"{where}: supply names {pin}, which is no signal pin of {name}")
        if supply in inputs + outputs:
            raise CharError(f"{where}: supply maps {pin} to {supply}, which is a signal pin of {name}, not a supply")
    return Cell(name, kind, netlist, ports, supplies, inputs, outputs, dict(functions), parsed, may_stay_open, supply_of,
                Path(path))


def check_supplies(cell, corner):
    """Fail on a port that is neither a pin of the function nor a supply the corner can give, and on a
    signal pin that follows no such supply."""
    for port in cell.supplies:
        try:
            corner.volts(port)
        except CharError as error:
            raise CharError(f"{cell.netlist}: port {port} of {cell.name} is no pin of its function and no supply ({error})") from None
    for pin, supply in cell.supply_of.items():
        try:
            volts = corner.volts(supply)
        except CharError as error:
            raise CharError(f"{cell.library} cell {cell.name}: supply maps {pin} to {supply}, which is neither a port "
                            f"of the cell nor a supply of corner {corner.name} ({error})") from None
        if volts <= 0:
            raise CharError(f"{cell.library} cell {cell.name}: {pin} follows {supply}, which is {volts:g} V at corner "
                            f"{corner.name}, so the pin has no swing")
