"""Area estimate of a DICE cell with its sensitive pairs apart."""

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from hardlib import tech
from hardlib.layout.cells import Row
from hardlib.layout.pcells import MosStack
from hardlib.layout.route import distance
from hardlib.qa import QaError, dice
from hardlib.source import SourceError, read_source
from hardlib.views.lef import LefError, read_size

GENERATOR = "hardlib/study/dice_area.py"
KIT = "ihp-sg13g2"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CELL = "sg13g2_dfrbp_1"
REPORT = Path("doc/dice_area.md")
SPACING_UM = dice.SPACING_UM
TARGET_RATIO = 2.5

# Device groups of each cell from left to right. Each group is the devices whose channel joins one of its
# nets, storage nodes first. Master and slave nodes of opposite value share a group, as they never pair.
FLOORPLANS = {
    "mvh_dfrbp_dice_x1": (
        ("driver a", ("clk_a_n", "clk_a", "rst_a", "rst_a_n")),
        ("m_x1", ("m_x1",)),
        ("s_x1", ("s_x1",)),
        ("m_x2 and s_x4", ("m_x2", "s_x4")),
        ("data, slave inputs and outputs", ("d_n", "d_s", "s_d1", "s_d3", "Q", "Q_N")),
        ("m_x4 and s_x2", ("m_x4", "s_x2")),
        ("m_x3", ("m_x3",)),
        ("s_x3", ("s_x3",)),
        ("driver b", ("clk_b_n", "clk_b", "rst_b", "rst_b_n")),
    ),
}


class AreaError(QaError):
    """A floorplan or schematic that the estimate cannot place."""


@dataclasses.dataclass(frozen=True)
class Band:
    """One group's devices of one kind: the Activ strips they need and their vertical span."""

    kind: str
    nets: frozenset
    extent: float
    strips: int
    low: float
    high: float


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    left: float
    width: float
    gap: float
    bands: tuple

    @property
    def right(self):
        return round(self.left + self.width, 6)


@dataclasses.dataclass(frozen=True)
class Estimate:
    cell: str
    groups: tuple
    width: float
    sites: int
    height: float
    distances: tuple

    @property
    def area(self):
        return self.width * self.height


# Devices into groups

def assign(analysis, floorplan):
    """{group name: devices}, each device in the group of its storage node or of its other channel nets."""
    owner = {}
    for name, nets in floorplan:
        for net in nets:
            if net in owner:
                raise AreaError(f"net {net} is in groups '{owner[net]}' and '{name}'")
            owner[net] = name
    storage = set(analysis.storage_nodes())
    found = {name: [] for name, _ in floorplan}
    for device in analysis.devices:
        nets = [net for net in device.channel if net not in dice.RAILS]
        stored = [net for net in nets if net in storage]
        choices = {owner.get(net) for net in (stored or nets)}
        if None in choices or not choices:
            missing = [net for net in (stored or nets) if net not in owner] or ["no signal net"]
            raise AreaError(f"{device.name} joins {', '.join(missing)}, which no group holds")
        if len(choices) > 1:
            raise AreaError(f"{device.name} joins groups {' and '.join(sorted(choices))}; put its nets in one group")
        found[choices.pop()].append(device)
    empty = [name for name, devices in found.items() if not devices]
    if empty:
        raise AreaError(f"group '{empty[0]}' holds no device")
    return found


def strips(devices):
    """Least number of Activ strips: each strip is a trail of fingers through shared diffusions."""
    links = {}
    for device in devices:
        for net in device.channel:
            links.setdefault(net, set())
        links[device.drain].add(device.source)
        links[device.source].add(device.drain)
    degree = {net: 0 for net in links}
    for device in devices:
        degree[device.drain] += device.fingers
        degree[device.source] += device.fingers
    seen, count = set(), 0
    for start in links:
        if start in seen:
            continue
        component, frontier = set(), [start]
        while frontier:
            net = frontier.pop()
            if net not in component:
                component.add(net)
                frontier += list(links[net] - component)
        seen |= component
        odd = sum(1 for net in component if degree[net] % 2)
        count += max(1, odd // 2)
    return count


def band(devices, kind, row, rules):
    """The Activ length and vertical span of one kind of a group's devices."""
    chosen = [device for device in devices if device.kind == kind]
    if not chosen:
        return None
    fingers = sum(device.fingers for device in chosen)
    lengths = sum(device.length * device.fingers for device in chosen)
    width = max(device.width / device.fingers for device in chosen)
    row.check_fits(width if kind == "nmos" else 0, width if kind == "pmos" else 0)
    stack = MosStack(rules, kind, round(width, 6), chosen[0].length)
    count = strips(chosen)
    extent = count * 2 * stack.end + lengths + (fingers - count) * stack.middle + (count - 1) * rules["Act.b"]

    # Place NMOS on the bottom of its band and PMOS on the top of its own, as the cells are drawn
    low, high = (row.nmos_low, row.nmos_low + width) if kind == "nmos" else (row.pmos_high - width, row.pmos_high)
    nets = frozenset(net for device in chosen for net in device.channel if net not in dice.RAILS)
    return Band(kind, nets, round(extent, 6), count, round(low, 6), round(high, 6))


# Placement

def regions(group, drains):
    """Boxes of a group that hold drains of the net, of the kind the pair names."""
    return [(group.left, member.low, group.right, member.high) for member in group.bands
            if drains.net in member.nets and drains.kind in ("any", member.kind)]


def shift_needed(box, earlier, spacing):
    """How far a box must move right to lie spacing from a box on its left."""
    dy = max(0.0, box[1] - earlier[3], earlier[1] - box[3])
    if dy >= spacing:
        return 0.0
    dx = box[0] - earlier[2]
    return max(0.0, math.sqrt(spacing ** 2 - dy ** 2) - dx)


def place(analysis, floorplan, row, rules, spacing=SPACING_UM):
    """Groups left to right, each one Activ space after the last or further where a pair needs it."""
    assigned = assign(analysis, floorplan)
    placed, x = [], row.side
    for name, _ in floorplan:
        bands = tuple(member for member in (band(assigned[name], kind, row, rules) for kind in ("pmos", "nmos"))
                      if member)
        width = max(member.extent for member in bands)
        group = Group(name, round(x, 6), width, 0.0, bands)

        # Move right until every pair with an earlier group holds
        move = 0.0
        for pair in analysis.pairs:
            for mine, theirs in ((pair.first, pair.second), (pair.second, pair.first)):
                for box in regions(group, mine):
                    if regions(group, theirs):
                        raise AreaError(f"group '{name}' holds both {mine} and {theirs}, a sensitive pair")
                    for other in placed:
                        for earlier in regions(other, theirs):
                            move = max(move, shift_needed(box, earlier, spacing))
        move = math.ceil(round(move / rules["grid"], 6)) * rules["grid"]
        group = dataclasses.replace(group, left=round(x + move, 6), gap=round(move, 6))
        placed.append(group)
        x = group.right + rules["Act.b"]
    return placed


def estimate(analysis, floorplan, template, rules, spacing=SPACING_UM):
    row = Row(template, rules)
    groups = place(analysis, floorplan, row, rules, spacing)
    sites = math.ceil(round((groups[-1].right + row.side) / template.site_width, 6))
    width = round(sites * template.site_width, 6)
    return Estimate(analysis.cell, tuple(groups), width, sites, template.height, least_distances(analysis, groups))


def least_distances(analysis, groups):
    """(reason kind, least distance, pair) of each kind of pair, from the placed boxes."""
    measured = []
    for pair in analysis.pairs:
        boxes = [(first, second) for group in groups for first in regions(group, pair.first)
                 for other in groups for second in regions(other, pair.second)]
        if not boxes:
            raise AreaError(f"no drains of {pair.first} or {pair.second} are placed")
        measured.append((min(distance(first, second) for first, second in boxes), pair))
    least = dice.least_by_kind(measured)
    return tuple((kind, round(value, 3), pair) for kind, (value, pair) in sorted(least.items()))


# Kit cell

def kit_size(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "")
    path = root / KIT / KIT_LEF
    try:
        width, height = read_size(path, KIT_CELL)
    except LefError as error:
        raise AreaError(str(error)) from None
    return float(width), float(height)


# Report

def report(estimate, kit, command, source):
    kit_area = kit[0] * kit[1]
    ratio = estimate.area / kit_area
    lines = [f"# Area estimate of {estimate.cell}", "",
             f"This page is generated by {GENERATOR} with `{command}` on {source.text}; do not edit it.", "",
             f"This estimate places the schematic's devices on the 5.04 um row before the cell is drawn, with every "
             f"sensitive pair at least {SPACING_UM} um apart. Each group of devices is a column of Activ strips, "
             f"NMOS on the bottom of its band and PMOS on the top of its own, as the drawn cells are. Fingers that "
             f"share a net share a diffusion, and a group needs as many strips as its diffusion graph has trails. "
             f"A pair counts the whole strip span of each group that holds one of its drains, so the distances are "
             f"least values of the estimate, not of a layout.", "",
             "| Group | Left (um) | Width (um) | Gap for pairs (um) | PMOS strips | NMOS strips |",
             "|---|---|---|---|---|---|"]
    for group in estimate.groups:
        counts = {member.kind: member.strips for member in group.bands}
        lines.append(f"| {group.name} | {group.left:.2f} | {group.width:.2f} | {group.gap:.2f} | "
                     f"{counts.get('pmos', 0)} | {counts.get('nmos', 0)} |")
    lines += ["", "| Kind of pair | Least distance (um) | Pair |", "|---|---|---|"]
    for kind, value, pair in estimate.distances:
        lines.append(f"| {kind} | {value:.2f} | {pair.first} with {pair.second} |")
    lines += ["", "| Cell | Width (um) | Height (um) | Area (um2) | Ratio to the kit cell |", "|---|---|---|---|---|",
              f"| {estimate.cell} | {estimate.width:.2f} ({estimate.sites} sites) | {estimate.height:.2f} | "
              f"{estimate.area:.2f} | {ratio:.2f} |",
              f"| {KIT_CELL} | {kit[0]:.2f} | {kit[1]:.2f} | {kit_area:.2f} | 1.00 |", "",
              f"The target is at most {TARGET_RATIO} times the kit cell's area. "
              + ("The estimate meets it." if ratio <= TARGET_RATIO else
                 f"The estimate misses it by {ratio / TARGET_RATIO - 1:.0%}, and no pair is drawn closer to meet it.")]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate a DICE cell's width with its sensitive pairs apart")
    parser.add_argument("--cell", default="mvh_dfrbp_dice_x1")
    parser.add_argument("--report", type=Path, help="write the report here")
    arguments = parser.parse_args(argv)
    command = f"python -m hardlib.study.dice_area --cell {arguments.cell}" + (
        f" --report {arguments.report}" if arguments.report else "")
    try:
        if arguments.cell not in FLOORPLANS:
            raise AreaError(f"no floorplan for {arguments.cell} (found {', '.join(sorted(FLOORPLANS))})")
        analysis = dice.read(tech.ROOT / "cells" / f"{arguments.cell}.spice", arguments.cell)
        result = estimate(analysis, FLOORPLANS[arguments.cell], tech.load_template(), tech.load_rules())
        kit = kit_size()
    except (QaError, tech.TechError) as error:
        print(f"dice_area: {error}", file=sys.stderr)
        return 1
    for group in result.groups:
        print(f"dice_area: {group.name}: {group.left:.2f} to {group.right:.2f} um (gap {group.gap:.2f} um)")
    for kind, value, pair in result.distances:
        print(f"dice_area: least {kind} distance {value:.2f} um ({pair.first} with {pair.second})")
    print(f"dice_area: {result.cell} {result.width:.2f} x {result.height:.2f} um = {result.area:.2f} um2, "
          f"{result.area / (kit[0] * kit[1]):.2f} times {KIT_CELL}")
    if arguments.report:
        try:
            source = read_source(tech.ROOT)
        except SourceError as error:
            print(f"dice_area: {error}", file=sys.stderr)
            return 1
        arguments.report.write_text(report(result, kit, command, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
