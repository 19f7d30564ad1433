"""DICE storage rules and sensitive pairs."""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

from hardlib import tech
from hardlib.qa import QaError
from hardlib.qa import netlist

RAILS = ("VDD", "VSS", "VDDL")

# Least distance between the drains of a sensitive pair, by the specification's spacing rows
SPACING_UM = 2.0
NODE = re.compile(r"(?:([A-Za-z]\w*)_)?x([1-4])", re.I)
MOS = re.compile(r"sg13_(?:hv|lv)_(nmos|pmos)", re.I)


class DiceError(QaError):
    """A schematic that the DICE rules cannot read or that breaks them."""


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int
    line: int

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclasses.dataclass(frozen=True)
class Latch:
    """Four storage nodes x1 to x4: x1 and x3 hold one value, x2 and x4 the other."""

    name: str
    nodes: tuple


@dataclasses.dataclass(frozen=True)
class Drains:
    """The drains of one net: every drain, or only those of one device kind."""

    net: str
    kind: str = "any"

    def __str__(self):
        return self.net if self.kind == "any" else f"{self.net} ({self.kind.upper()})"


@dataclasses.dataclass(frozen=True)
class Pair:
    """Two drain sets that must lie apart, the latches they belong to and why they pair."""

    first: Drains
    second: Drains
    latches: tuple
    reason: str


@dataclasses.dataclass(frozen=True)
class Analysis:
    cell: str
    devices: tuple
    latches: tuple
    writers: dict
    pairs: tuple

    def storage_nodes(self):
        return tuple(node for latch in self.latches for node in latch.nodes)


def transistors(subckt):
    """The MOS devices of a cell; any other element is refused."""
    found = []
    for device in subckt.devices:
        where = f"{subckt.path}:{device.line}"
        match = MOS.fullmatch(device.model)
        if not match:
            raise DiceError(f"{where}: {device.name} is a {device.model}, not an sg13 MOS device")
        if len(device.nets) != 4:
            raise DiceError(f"{where}: {device.name} has {len(device.nets)} nets, not drain, gate, source and body")
        drain, gate, source, _ = device.nets
        sizes = []
        for key in ("w", "l"):
            text = device.parameter(key)
            if text is None:
                raise DiceError(f"{where}: {device.name} has no {key}")
            sizes.append(netlist.value(text, where) * 1e6)
        fingers = device.parameter("ng") or "1"
        if not fingers.isdigit() or int(fingers) < 1:
            raise DiceError(f"{where}: {device.name} has ng={fingers}, not a whole number of fingers")
        found.append(Mos(device.name, match[1].lower(), drain, gate, source, round(sizes[0], 6), round(sizes[1], 6),
                         int(fingers), device.line))
    if not found:
        raise DiceError(f"{subckt.path}: {subckt.name} holds no MOS device")
    return tuple(found)


def find_latches(subckt):
    """Latches named by their nodes, PREFIX_x1 to PREFIX_x4 (or bare x1 to x4)."""
    groups = {}
    for net in subckt.nets():
        match = NODE.fullmatch(net)
        if match and net not in subckt.ports:
            groups.setdefault((match[1] or "").lower(), {})[int(match[2])] = net
    if not groups:
        raise DiceError(f"{subckt.path}: {subckt.name} has no storage node named x1 to x4")
    latches = []
    for name, nodes in sorted(groups.items()):
        missing = [f"{name}_x{index}" if name else f"x{index}" for index in range(1, 5) if index not in nodes]
        if missing:
            raise DiceError(f"{subckt.path}: latch '{name}' of {subckt.name} lacks storage node {', '.join(missing)}")
        latches.append(Latch(name, tuple(nodes[index] for index in range(1, 5))))
    return tuple(latches)


def keepers(devices, latch, path):
    """The pull-up and pull-down of each node: x(i) has a PMOS gated by x(i-1) and an NMOS gated by x(i+1)."""
    found = {}
    nodes = latch.nodes
    for index, node in enumerate(nodes):
        before, after = nodes[index - 1], nodes[(index + 1) % 4]
        for kind, gate, rail in (("pmos", before, "VDD"), ("nmos", after, "VSS")):
            matches = [device for device in devices if device.kind == kind and device.gate == gate
                       and sorted(device.channel) == sorted((node, rail))]
            if len(matches) != 1:
                what = "no" if not matches else f"{len(matches)}"
                raise DiceError(f"{path}: {what} {kind.upper()} from {rail} to {node} gated by {gate}; "
                                f"latch '{latch.name}' is not interlocked")
            found[matches[0].name] = node
    return found


def write_paths(devices, latches, held, ports):
    """{node: devices} of the write, set and reset paths of each storage node.

    A path starts at a device with its channel on the node, other than the node's keepers, and runs on
    through series nets (internal nets that reach no gate and join exactly two channels), so a clocked
    device behind a data device belongs to the node as much as one beside it.
    """
    storage = {node for latch in latches for node in latch.nodes}
    gates = {device.gate for device in devices}
    channels = {}
    for device in devices:
        for net in device.channel:
            channels.setdefault(net, []).append(device)

    def series(net):
        return (net not in storage and net not in ports and net not in RAILS and net not in gates
                and len(channels[net]) == 2)

    paths = {}
    for node in storage:
        found, frontier = [], [device for device in channels.get(node, []) if device.name not in held]
        while frontier:
            device = frontier.pop()
            if device in found:
                continue
            found.append(device)
            for net in device.channel:
                if net != node and net in channels and series(net):
                    frontier += [other for other in channels[net] if other not in found]
        paths[node] = tuple(found)
    return paths


def reach(devices, latches, paths, ports):
    """{net: {(latch, node)}} of every net that reaches the gates of a node's write, set or reset devices.

    A net reaches what it gates directly, and what the nets its devices drive reach, so every stage of a
    clock or reset driver reaches the node of its last stage. A storage node of another latch that a write
    path joins directly writes the node too.
    """
    storage = {node: latch.name for latch in latches for node in latch.nodes}
    reached = {}
    for latch in latches:
        for node in latch.nodes:
            for device in paths[node]:
                reached.setdefault(device.gate, set()).add((latch.name, node))
                for net in device.channel:
                    if net != node and storage.get(net, latch.name) != latch.name:
                        reached.setdefault(net, set()).add((latch.name, node))
    changed = True
    while changed:
        changed = False
        for device in devices:
            for net in device.channel:
                if net in RAILS or net in storage or net in ports or net == device.gate:
                    continue
                gained = reached.get(net, set()) - reached.get(device.gate, set())
                if gained:
                    reached.setdefault(device.gate, set()).update(gained)
                    changed = True
    return reached


def drained(devices):
    return {net for device in devices for net in device.channel if net not in RAILS}


def single_point_faults(analysis):
    """A line for each net with drains in the cell that reaches two storage nodes of one latch."""
    faults = []
    for net, nodes in sorted(analysis.writers.items()):
        for latch in analysis.latches:
            hit = [node for node in latch.nodes if (latch.name, node) in nodes]
            if len(hit) > 1:
                faults.append(f"{net} reaches the write, set or reset devices of {' and '.join(hit)} "
                              f"of latch '{latch.name}'")
    return faults


def base_pairs(latch):
    """The same-value pairs and each node's PMOS drain with its successor's NMOS drain."""
    x1, x2, x3, x4 = latch.nodes
    pairs = [(Drains(x1), Drains(x3), "same value"), (Drains(x2), Drains(x4), "same value")]
    for index, node in enumerate(latch.nodes):
        successor = latch.nodes[(index + 1) % 4]
        pairs.append((Drains(node, "pmos"), Drains(successor, "nmos"), "PMOS drain with the successor's NMOS drain"))
    return pairs


def sensitive_pairs(latches, writers):
    """Every pair of each latch, with each writer of a node inheriting that node's pairs."""
    by_node = {}
    for net, nodes in writers.items():
        for key in nodes:
            by_node.setdefault(key, set()).add(net)
    found = {}

    def add(first, second, latch, reason):
        if first.net == second.net:
            return
        key = tuple(sorted((first, second), key=lambda drains: (drains.net, drains.kind)))
        if key in found:
            pair = found[key]
            if latch not in pair.latches:
                found[key] = dataclasses.replace(pair, latches=pair.latches + (latch,))
            return
        found[key] = Pair(key[0], key[1], (latch,), reason)

    for latch in latches:
        for first, second, reason in base_pairs(latch):
            add(first, second, latch.name, reason)
            first_writers = sorted(by_node.get((latch.name, first.net), ()))
            second_writers = sorted(by_node.get((latch.name, second.net), ()))
            for net in first_writers:
                add(Drains(net), second, latch.name, f"{net} writes {first.net}")
            for net in second_writers:
                add(first, Drains(net), latch.name, f"{net} writes {second.net}")
            for net in first_writers:
                for other in second_writers:
                    add(Drains(net), Drains(other), latch.name, f"{net} writes {first.net}, {other} writes {second.net}")
    return tuple(found[key] for key in sorted(found, key=lambda key: (found[key].latches, str(key[0]), str(key[1]))))


def pair_kind(pair):
    """The kind of a pair: its reason for the same-value and successor pairs, and writer for the rest."""
    return "writer" if "writes" in pair.reason else pair.reason


def least_by_kind(measured):
    """{kind: (distance, pair)} of the least distance of each kind, from [(distance, pair)] in pair order."""
    least = {}
    for value, pair in measured:
        kind = pair_kind(pair)
        if kind not in least or value < least[kind][0]:
            least[kind] = (value, pair)
    return least


def analyse(subckt):
    """The latches, the writer nets and the sensitive pairs of a DICE cell."""
    devices = transistors(subckt)
    latches = find_latches(subckt)
    held = {}
    for latch in latches:
        held |= keepers(devices, latch, subckt.path)
    ports = set(subckt.ports)
    paths = write_paths(devices, latches, held, ports)
    reached = reach(devices, latches, paths, ports)
    # Input pins have no drain in the cell, so their drivers lie outside it
    with_drains = drained(devices)
    writers = {net: tuple(sorted(nodes)) for net, nodes in reached.items()
               if net in with_drains and net not in RAILS}
    pairs = sensitive_pairs(latches, writers)
    return Analysis(subckt.name, devices, latches, writers, pairs)


def read(path, cell=None):
    """Analyse the named subcircuit of a schematic (the file's only one when cell is None)."""
    subckts = netlist.read_subckts(path)
    if cell is None:
        if len(subckts) != 1:
            raise DiceError(f"{path}: {len(subckts)} subcircuits; name the cell")
        cell = next(iter(subckts))
    if cell not in subckts:
        raise DiceError(f"{path}: no subcircuit {cell} (found {', '.join(sorted(subckts))})")
    return analyse(subckts[cell])


def report(analysis):
    """Lines that list the latches, the writers and the pairs."""
    lines = [f"dice: {analysis.cell}: {len(analysis.devices)} devices, "
             f"{len(analysis.latches)} latches, {len(analysis.writers)} writer nets, {len(analysis.pairs)} pairs"]
    for latch in analysis.latches:
        lines.append(f"dice: latch '{latch.name}': {' '.join(latch.nodes)}")
    for net, nodes in sorted(analysis.writers.items()):
        lines.append(f"dice: writer {net}: {' '.join(node for _, node in nodes)}")
    for pair in analysis.pairs:
        lines.append(f"dice: pair in {' and '.join(pair.latches)}: {pair.first} with {pair.second} ({pair.reason})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the single-point rule and list the sensitive pairs of a DICE cell")
    parser.add_argument("cell", help="cell name, read from cells/CELL.spice")
    parser.add_argument("--schematic", help="schematic file (default cells/CELL.spice)")
    arguments = parser.parse_args(argv)
    path = Path(arguments.schematic) if arguments.schematic else tech.ROOT / "cells" / f"{arguments.cell}.spice"
    try:
        analysis = read(path, arguments.cell)
    except QaError as error:
        print(f"dice: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(analysis)))
    faults = single_point_faults(analysis)
    for fault in faults:
        print(f"dice: single-point rule broken: {fault}")
    print(f"dice: {analysis.cell}: single-point rule {'broken' if faults else 'kept'}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
