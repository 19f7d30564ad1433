"""Cell schematic reader."""

import dataclasses
import re
from pathlib import Path

from hardlib import tech
from hardlib.qa import QaError, netlist

SCHEMATICS = tech.ROOT / "cells"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
SIZES = ("w", "l", "ng")
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
PIN = re.compile(r"([A-Za-z_]\w*):([IOB])")

# Unlike netlist.VALUE, a size takes no letters after its scale, so a typo such as 1.0x is refused
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[tgkmunpfa])?", re.I)


class SchematicError(tech.TechError):
    """A schematic that is not one cell of sg13_hv devices with a direction for each port."""


@dataclasses.dataclass(frozen=True)
class Mos:
    """An sg13_hv device with its drain, gate, source and body, sized in um."""

    name: str
    kind: str
    nets: tuple
    width: float
    length: float
    fingers: int
    line: int


@dataclasses.dataclass(frozen=True)
class Schematic:
    name: str
    path: Path
    ports: tuple
    devices: tuple


def path_of(name):
    return SCHEMATICS / f"{name}.spice"


def size(device, key, where):
    """One of w, l and ng, refused unless it is a positive number and ng a whole one."""
    text = dict(device.parameters)[key]
    if not NUMBER.fullmatch(text):
        raise SchematicError(f"{where}: {device.name}: {key}={text} is not a number")
    number = netlist.value(text, where)
    if key == "ng":
        if number < 1 or number != int(number):
            raise SchematicError(f"{where}: {device.name}: ng={text} is not a whole number of fingers")
        return int(number)
    if number <= 0:
        raise SchematicError(f"{where}: {device.name}: {key}={text} is not a positive size")
    return round(number * 1e6, 6)


def mos(device, path):
    """A kit device of the subcircuit, refused unless it is an sg13_hv instance with four nets and w, l, ng."""
    where = f"{path}:{device.line}"
    if not device.name.upper().startswith("X"):
        raise SchematicError(f"{where}: {device.name} is not an X instance of {' or '.join(MODELS)}")
    kind = MODELS.get(device.model.lower())
    if kind is None:
        raise SchematicError(f"{where}: {device.name} is an instance of {device.model}, "
                             f"not of {' or '.join(MODELS)}")
    if len(device.nets) != 4:
        raise SchematicError(f"{where}: {device.name} has {len(device.nets)} nets, "
                             f"not a drain, gate, source and body")
    keys = [key for key, _ in device.parameters]
    for key in keys:
        if key not in SIZES:
            raise SchematicError(f"{where}: {device.name}: parameter {key} is not one of {', '.join(SIZES)}")
        if keys.count(key) > 1:
            raise SchematicError(f"{where}: {device.name} gives {key} twice")
    if set(keys) != set(SIZES):
        raise SchematicError(f"{where}: {device.name} does not give w, l and ng")
    width, length, fingers = (size(device, key, where) for key in SIZES)
    return Mos(device.name, kind, device.nets, width, length, fingers, device.line)


def pininfo(path, name, ports, header):
    """((port, direction), ...) in port order, from the one '*.PININFO NAME:I NAME:O NAME:B' line."""
    found = [(number, line.split()[1:]) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.split()[:1] == ["*.PININFO"]]
    if not found:
        raise SchematicError(f"{path}:{header}: subcircuit {name} has no *.PININFO line")
    if len(found) > 1:
        raise SchematicError(f"{path}:{found[1][0]}: a second *.PININFO line")
    number, items = found[0]
    where = f"{path}:{number}"
    directions = {}
    for item in items:
        match = PIN.fullmatch(item)
        if not match:
            raise SchematicError(f"{where}: PININFO item '{item}' is not NAME:I, NAME:O or NAME:B")
        pin = match[1]
        if pin not in ports:
            raise SchematicError(f"{where}: PININFO names {pin}, which is not a port of {name}")
        if pin in directions:
            raise SchematicError(f"{where}: PININFO gives {pin} twice")
        directions[pin] = DIRECTIONS[match[2]]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise SchematicError(f"{where}: PININFO gives no direction for {', '.join(missing)}")
    return tuple((port, directions[port]) for port in ports)


def read(path, name=None):
    """The one subcircuit of a cell's schematic, named after the cell (the file's stem unless given).

    Any line that is not a comment, the subcircuit, its sg13_hv devices, its *.PININFO line or '.end' is refused
    with the file and line.
    """
    path = Path(path)
    name = name or path.stem
    if not path.is_file():
        raise SchematicError(f"{path}: schematic of {name} not found")

    # Read the subcircuits with the netlist reader, which refuses lines outside them
    try:
        subckts = netlist.read_subckts(path)
        headers = [(number, words) for number, words in netlist.logical_lines(path) if words[0].lower() == ".subckt"]
    except QaError as error:
        raise SchematicError(str(error)) from error

    # Keep one subcircuit named after the cell
    header, words = headers[0]
    if words[1] != name:
        raise SchematicError(f"{path}:{header}: subcircuit {words[1]} is not named after the cell {name}")
    if len(headers) > 1:
        number, words = headers[1]
        raise SchematicError(f"{path}:{number}: a second subcircuit {words[1]}, where the schematic holds {name} alone")
    subckt = subckts[name]
    for port in subckt.ports:
        if subckt.ports.count(port) > 1:
            raise SchematicError(f"{path}:{header}: port {port} appears twice")

    # Check each device and the pin directions
    devices = tuple(mos(device, path) for device in subckt.devices)
    ports = pininfo(path, name, subckt.ports, header)
    return Schematic(name, path, ports, devices)
