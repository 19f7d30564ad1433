"""SPICE subcircuit reader."""

import dataclasses
import re
from pathlib import Path

from hardlib.qa import QaError

PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(t|g|meg|k|m|u|n|p|f|a)?[a-z]*", re.I)


@dataclasses.dataclass(frozen=True)
class Device:
    """A subcircuit instance (a kit device or a cell) or a plain element, with its nets in order."""

    name: str
    nets: tuple
    model: str
    parameters: tuple
    line: int

    def parameter(self, key):
        return dict(self.parameters).get(key.lower())


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    path: Path

    def nets(self):
        """Every net of the subcircuit, ports first, in order of first use."""
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.nets))
        return tuple(found)


def value(text, where):
    """A SPICE number with an optional scale suffix, such as 0.45u or 1e-15."""
    match = VALUE.fullmatch(text)
    if not match:
        raise QaError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    """(line number, words) of each statement, with comments dropped and '+' continuations joined."""
    statements = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise QaError(f"{path}:{number}: a continuation line with no statement before it")
            statements[-1][1].extend(text[1:].split())
            continue
        statements.append((number, text.split()))
    return statements


def element(words, number, path):
    """One element line inside a subcircuit."""
    where = f"{path}:{number}"
    name, kind = words[0], words[0][0].upper()
    settings = [word for word in words[1:] if "=" in word]
    positional = [word for word in words[1:] if "=" not in word]
    parameters = []
    for word in settings:
        match = PARAMETER.fullmatch(word)
        if not match:
            raise QaError(f"{where}: '{word}' is not a parameter setting")
        parameters.append((match[1].lower(), match[2]))
    if kind == "X":
        if len(positional) < 2:
            raise QaError(f"{where}: instance {name} needs nets and a subcircuit name")
        return Device(name, tuple(positional[:-1]), positional[-1], tuple(parameters), number)
    if kind in "RC":
        if len(positional) != 3:
            raise QaError(f"{where}: element {name} needs two nets and a value")
        value(positional[2], where)
        return Device(name, tuple(positional[:2]), kind, (("value", positional[2]),) + tuple(parameters), number)
    raise QaError(f"{where}: element {name} is of a kind the reader does not know ({kind})")


def read_subckts(path):
    """{name: Subckt} of a netlist that holds only subcircuits of instances, resistors and capacitors."""
    path = Path(path)
    if not path.is_file():
        raise QaError(f"{path}: netlist not found")
    found, current = {}, None
    for number, words in logical_lines(path):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise QaError(f"{path}:{number}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise QaError(f"{path}:{number}: .subckt with no name")
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise QaError(f"{path}:{number}: .ends with no .subckt")
            name, ports, devices = current
            if name in found:
                raise QaError(f"{path}:{number}: .subckt {name} appears twice")
            found[name] = Subckt(name, ports, tuple(devices), path)
            current = None
        elif keyword in (".end",) and current is None:
            continue
        elif current is None:
            raise QaError(f"{path}:{number}: '{' '.join(words)[:60]}' lies outside any subcircuit")
        else:
            current[2].append(element(words, number, path))
    if current is not None:
        raise QaError(f"{path}: .subckt {current[0]} is never closed")
    if not found:
        raise QaError(f"{path}: no subcircuit")
    return found
