"""Bench environment under signoff or alone."""

import argparse
import dataclasses
import math
import os
import re
import sys
import time
from pathlib import Path

from hardlib import tech
from hardlib.char import settings as config, spice
from hardlib.qa import QaError
from hardlib.views.liberty import LibertyError, read_liberty

BENCHES = tech.ROOT / "benches"
LIBERTY = "build/lib/mvh_{corner}.lib"
NETLISTS = tech.ROOT / "build" / "extracted"
OUT = tech.ROOT / "build" / "qa"
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")

# Corner keys that signoff sets for a command, against the locked corner of the same name
SIGNOFF_KEYS = {"SIGNOFF_PROCESS": "process", "SIGNOFF_VDD": "vdd", "SIGNOFF_TEMP": "temp", "SIGNOFF_RES": "res",
                "SIGNOFF_CAP": "cap", "SIGNOFF_HBT": "hbt"}


@dataclasses.dataclass(frozen=True)
class Environment:
    """What one run of a bench reads: the corner, the model lines, the cells' netlist, the Liberty and its folder."""

    bench: str
    corner: config.Corner
    models: tuple
    netlist: Path
    liberty: Path
    folder: Path
    workers: int

    def cell(self, name):
        """A cell of cells/library.toml, with its ports from the bench's netlist."""
        try:
            return config.load_cell(name, None, netlist=self.netlist)
        except config.CharError as error:
            raise QaError(str(error)) from None

    def say(self, text):
        spice.say(f"{self.corner.name} {text}", self.bench)

    def run_all(self, runs):
        try:
            return spice.run_all(runs, self.workers, self.bench)
        except config.CharError as error:
            raise QaError(str(error)) from None


def signoff_corner(corners, environ):
    """The locked corner that signoff names, checked against the values it sets."""
    name = environ.get("SIGNOFF_CORNER")
    if not name:
        raise QaError("SIGNOFF_CORNER is not set")
    corner = config.pick_corner(corners, name)
    for key, attribute in SIGNOFF_KEYS.items():
        given, locked = environ.get(key), getattr(corner, attribute)
        if given is None:
            raise QaError(f"{key} is not set")
        if not (same_number(given, locked) if isinstance(locked, float) else given == locked):
            raise QaError(f"{key} is {given}, but corner {name} of {config.LIMITS.name} has {attribute} {locked}")
    for parameter, locked in corner.params:
        given = environ.get(f"SIGNOFF_{parameter.upper()}")
        if given is None or not same_number(given, locked):
            raise QaError(f"SIGNOFF_{parameter.upper()} is {given}, but corner {name} has {parameter} {locked:g}")
    return corner


def same_number(text, value):
    try:
        return math.isclose(float(text), value, rel_tol=1e-9)
    except ValueError:
        return False


def existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise QaError(f"{what} {path} not found")
    return path


def from_signoff(bench, liberty=LIBERTY, environ=None, workers=None):
    """The environment of a command that signoff runs once for each corner."""
    environ = os.environ if environ is None else environ
    corner = signoff_corner(config.load_corners(), environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environ.get(key):
            raise QaError(f"{key} is not set")
    header = existing(environ["SIGNOFF_HEADER"], "signoff's header")
    netlist = existing(environ["SIGNOFF_NETLIST"], "signoff's netlist")
    return Environment(bench, corner, (f'.include "{header}"',), netlist,
                       existing(tech.ROOT / liberty.format(corner=corner.name), "Liberty"),
                       Path(environ["SIGNOFF_DIR"]), workers or spice.workers())


def standalone(bench, corner_name, cells, netlists=NETLISTS, liberty=LIBERTY, out=OUT, workers=None):
    """The environment of a run outside signoff: the kit's models of the corner and the extracted netlists."""
    corner = config.pick_corner(config.load_corners(), corner_name)
    folder = Path(out).resolve() / bench / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    texts = [existing(Path(netlists) / f"{name}.spice", "extracted netlist").read_text() for name in cells]
    netlist = folder / "cells.spice"
    netlist.write_text("".join(texts))
    return Environment(bench, corner, tuple(spice.model_lines(corner)), netlist,
                       existing(tech.ROOT / liberty.format(corner=corner.name), "Liberty"), folder,
                       workers or spice.workers())


# Settings

def settings(bench, folder=BENCHES):
    """The settings of a bench, benches/BENCH.toml."""
    return tech.read_toml(Path(folder) / f"{bench}.toml")


def check_keys(table, known, where):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise QaError(f"{where}: unknown keys {', '.join(unknown)}")
    missing = sorted(set(known) - set(table))
    if missing:
        raise QaError(f"{where}: missing keys {', '.join(missing)}")


def positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise QaError(f"{where}: '{key}' must be a positive number, found {value!r}")
    return float(value)


def count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise QaError(f"{where}: '{key}' must be a whole number of at least 1, found {value!r}")
    return value


def word(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise QaError(f"{where}: '{key}' must be a non-empty string, found {value!r}")
    return value


def cell_entries(data, keys, where):
    """The [cell.NAME] tables of a bench's settings, each with exactly the keys given and a figure of its own."""
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise QaError(f"{where}: 'cell' must hold a table for each cell, found {cells!r}")
    figures = {}
    for name, entry in cells.items():
        place = f"{where} [cell.{name}]"
        if not isinstance(entry, dict):
            raise QaError(f"{place}: must be a table, found {entry!r}")
        check_keys(entry, keys, place)
        figure = word(entry, "figure", place)
        if not FIGURE_NAME.fullmatch(figure):
            raise QaError(f"{place}: figure '{figure}' must be lower-case letters, digits and underscores")
        if figure in figures:
            raise QaError(f"{place}: figure {figure} is also the figure of {figures[figure]}")
        figures[figure] = name
    return cells


# Liberty

def liberty_cell(path, name):
    """A cell group of a Liberty whose units are ns and pF, the units that the benches read."""
    try:
        library = read_liberty(path)
        units = (library.attribute("time_unit"), library.complex_values("capacitive_load_unit"))
        if units != ("1ns", [["1", "pf"]]):
            raise QaError(f"{path}: time_unit {units[0]} and capacitive_load_unit {units[1]} are not 1ns and (1, pf)")
        return library.child("cell", name)
    except LibertyError as error:
        raise QaError(str(error)) from None


def pin_figure(cell, pin, attribute):
    """A number that the Liberty states on one pin of a cell."""
    try:
        text = cell.child("pin", pin).attribute(attribute)
    except LibertyError as error:
        raise QaError(str(error)) from None
    try:
        return float(text)
    except ValueError:
        raise QaError(f"{cell.where()}: pin {pin} {attribute} is '{text}', not a number") from None


def pin_range(cell, pin, attribute):
    """A (low, high) pair that the Liberty states on one pin, such as input_voltage_range."""
    try:
        found = cell.child("pin", pin).complex_values(attribute)
    except LibertyError as error:
        raise QaError(str(error)) from None
    if len(found) != 1 or len(found[0]) != 2:
        raise QaError(f"{cell.where()}: pin {pin} needs one {attribute} of two values, found {found}")
    try:
        low, high = (float(text) for text in found[0])
    except ValueError:
        raise QaError(f"{cell.where()}: pin {pin} {attribute} {found[0]} is not two numbers") from None
    if not 0 < low < high:
        raise QaError(f"{cell.where()}: pin {pin} {attribute} ({low:g}, {high:g}) does not rise from above 0")
    return low, high


def first_slew(cell, pin):
    """The first point of the slew index of a pin's timing tables, the library's fastest edge, in s."""
    try:
        timing = cell.child("pin", pin).child("timing")
        slews, _, _ = timing.table("cell_rise")
    except LibertyError as error:
        raise QaError(str(error)) from None
    return float(slews[0]) * 1e-9


# Command line

def figure(name, value):
    """Print a figure as signoff reads it."""
    if not math.isfinite(value):
        raise QaError(f"figure {name} is {value}, not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def failed(name):
    """Print a figure whose measurement found no value, which signoff reads as a failed row, not a crash."""
    print(f"{name} = failed", flush=True)


def main(bench, measure, cells_of, argv=None):
    """Run a bench under signoff, or alone at a corner with --corner; any failure exits 1 with its reason.

    measure(environment) prints the figures. cells_of() names the cells a standalone run reads.
    """
    parser = argparse.ArgumentParser(prog=f"python -m hardlib.qa.{bench}",
                                     description=f"The {bench} bench. Under signoff it reads SIGNOFF_* from the "
                                                 "environment; alone, give --corner.")
    parser.add_argument("--corner", help="corner of signoff/hardlib.limits.toml, for a run outside signoff")
    parser.add_argument("--out", default=str(OUT), help="run folder of a run outside signoff")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores this process may use)")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if arguments.corner:
            environment = standalone(bench, arguments.corner, cells_of(), out=arguments.out, workers=arguments.workers)
        else:
            environment = from_signoff(bench, workers=arguments.workers)
        measure(environment)
    except (tech.TechError, OSError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr, flush=True)
        return 1
    spice.say(f"done at {environment.corner.name} ({time.monotonic() - started:.1f} s)", bench)
    return 0
