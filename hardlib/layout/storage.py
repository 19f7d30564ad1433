"""DICE storage cells."""

import dataclasses

from hardlib.layout.cells import Cell, Row
from hardlib.layout.pcells import GateContact, MosStack, RuleError, snap_up
from hardlib.layout.route import Router, Terminal, boxes_region, distance, wire_half
from hardlib.qa import dice
from hardlib import schematic

SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}
SPACING_UM = dice.SPACING_UM

# Routing plans already found in this process, so that one cell drawn again is not routed again
PLANS = {}

# Stacks of each band from left to right. A stack lists its diffusions' nets with the device between
# each two, and every device of a stack has one width. The B half (x3 and its writers) lies left of the
# data gate and the A half (x1 and its writers) right of it. The even nodes change halves between the
# bands, because x2's NMOS drain pairs with the A writers and its PMOS drain with the B writers (x4 the
# other way round), so each lies next to the data gate with its two drains on either side of it.
FLOORPLANS = {
    "mvh_dfrbp_dice_x1": {
        "nmos": (
            ("clk_b", "MNCB2", "VSS", "MNCB1", "clk_b_n"),
            ("rst_b_n", "MNRB2", "VSS", "MNRB1", "rst_b"),
            ("s_d3", "MNB3", "VSS"),
            ("s_d3", "MNTS3", "s_x3", "MNRS3", "VSS", "MNQN", "Q_N"),
            ("s_x3", "MNS3", "VSS", "MNS2", "s_x2"),
            ("m_x3", "MNM3", "VSS", "MNM2", "m_x2"),
            ("m_x3", "MNTM3", "d_n", "MND1", "d_s", "MND2", "VSS", "MNQ", "Q"),
            ("m_x4", "MNM4", "VSS", "MNM1", "m_x1"),
            ("s_x4", "MNS4", "VSS", "MNS1", "s_x1"),
            ("m_x1", "MNTM1", "d_n"),
            ("s_x1", "MNRS1", "VSS"),
            ("s_d1", "MNTS1", "s_x1"),
            ("s_d1", "MNB1", "VSS"),
            ("rst_a", "MNRA1", "VSS", "MNRA2", "rst_a_n"),
            ("clk_a_n", "MNCA1", "VSS", "MNCA2", "clk_a"),
        ),
        "pmos": (
            ("clk_b", "MPCB2", "VDD", "MPCB1", "clk_b_n"),
            ("rst_b_n", "MPRB2", "VDD", "MPRB1", "rst_b"),
            ("d_n", "MPTM3", "m_x3", "MPRM3", "VDD", "MPB3", "s_d3", "MPTS3", "s_x3"),
            ("s_x3", "MPS3", "VDD", "MPS4", "s_x4"),
            ("m_x3", "MPM3", "VDD", "MPM4", "m_x4"),
            ("d_n", "MPD1", "VDD", "MPD2", "d_n"),
            ("m_x2", "MPM2", "VDD", "MPM1", "m_x1"),
            ("s_x2", "MPS2", "VDD", "MPS1", "s_x1"),
            ("Q_N", "MPQN", "VDD", "MPQ", "Q"),
            ("s_x1", "MPTS1", "s_d1", "MPB1", "VDD", "MPRM1", "m_x1", "MPTM1", "d_n"),
            ("rst_a", "MPRA1", "VDD", "MPRA2", "rst_a_n"),
            ("clk_a_n", "MPCA1", "VDD", "MPCA2", "clk_a"),
        ),
    },
}


# PMOS stacks placed over NMOS stacks so that terminals of one net lie one over the other and can be
# joined by straight Metal1 straps. A PMOS device's gate lies over an NMOS device's gate, or the
# diffusion left or right of it over the same diffusion of the NMOS device.
ALIGNED = {
    "mvh_dfrbp_dice_x1": {
        "MPCB2": ("MNCB2", "gate"), "MPRB2": ("MNRB2", "gate"), "MPS3": ("MNS3", "left"),
        "MPM3": ("MNM3", "left"), "MPD1": ("MND1", "gate"), "MPM1": ("MNM1", "right"),
        "MPS1": ("MNS1", "right"), "MPRA1": ("MNRA1", "gate"), "MPCA1": ("MNCA1", "gate"),
    },
}


@dataclasses.dataclass(frozen=True)
class Region:
    """One diffusion of a stack: its net, device kind and Activ box."""

    net: str
    kind: str
    box: tuple


def read_devices(name):
    cell = schematic.read(schematic.path_of(name), name)
    return {device.name[1:]: device for device in cell.devices}, cell


def check_stack(stack, devices, kind):
    """The devices of one stack, each joining the two diffusions beside it."""
    if len(stack) < 3 or len(stack) % 2 == 0:
        raise RuleError(f"stack {stack} does not alternate diffusions and devices")
    found = []
    for index in range(1, len(stack), 2):
        name = stack[index]
        if name not in devices:
            raise RuleError(f"stack {stack} names {name}, which the schematic lacks")
        device = devices[name]
        drain, gate, source, _ = device.nets
        if device.kind != kind:
            raise RuleError(f"{name} is an {device.kind.upper()} in the {kind.upper()} band")
        if sorted((drain, source)) != sorted((stack[index - 1], stack[index + 1])):
            raise RuleError(f"{name} joins {drain} and {source}, not {stack[index - 1]} and {stack[index + 1]}")
        if device.fingers != 1:
            raise RuleError(f"{name} is drawn as one finger")
        found.append(device)
    widths = {device.width for device in found}
    if len(widths) != 1:
        raise RuleError(f"stack {stack} mixes widths {sorted(widths)}")
    return found


def place(name, row, rules):
    """Stacks of each band with their left edges, before the cell is framed."""
    devices, cell = read_devices(name)
    used = set()
    bands = {}
    for kind in ("nmos", "pmos"):
        x, placed = 0.0, []
        for stack in FLOORPLANS[name][kind]:
            members = check_stack(stack, devices, kind)
            for device in stack[1::2]:
                if device in used:
                    raise RuleError(f"{device} is drawn twice")
                used.add(device)
            shape = MosStack(rules, kind, members[0].width, [device.length for device in members])
            row.check_fits(shape.width if kind == "nmos" else 0, shape.width if kind == "pmos" else 0)
            placed.append((stack, members, shape, x))
            x = round(x + shape.extent + rules["Act.b"], 6)
        bands[kind] = placed
    missing = sorted(set(devices) - used)
    if missing:
        raise RuleError(f"{name}: devices {', '.join(missing)} are in no stack")
    return bands, devices, cell


def align(name, bands, rules):
    """Move each PMOS stack that holds an aligned device over its NMOS partner, where the stacks
    before it leave room."""
    spots = {}
    for stack, members, shape, x in bands["nmos"]:
        for index, (device, gate) in enumerate(zip(stack[1::2], shape.gate_spans(x))):
            centres = shape.diffusion_centers(x)
            spots[device] = {"gate": round((gate[0] + gate[1]) / 2, 6), "left": centres[index],
                             "right": centres[index + 1]}
    partners = ALIGNED.get(name, {})
    placed, least = [], 0.0
    for stack, members, shape, x in bands["pmos"]:
        x = least
        for index, device in enumerate(stack[1::2]):
            if device in partners:
                partner, spot = partners[device]
                gate = shape.gate_spans(0.0)[index]
                centres = shape.diffusion_centers(0.0)
                own = {"gate": (gate[0] + gate[1]) / 2, "left": centres[index], "right": centres[index + 1]}[spot]
                x = max(least, round(spots[partner][spot] - own, 6))
        placed.append((stack, members, shape, x))
        least = round(x + shape.extent + rules["Act.b"], 6)
    return {"nmos": bands["nmos"], "pmos": placed}


def regions(bands, offset, row):
    """Diffusion regions of every stack."""
    found = []
    for kind, placed in bands.items():
        for stack, members, shape, x in placed:
            x0 = round(x + offset, 6)
            y0 = row.nmos_low if kind == "nmos" else round(row.pmos_high - shape.width, 6)
            y1 = round(y0 + shape.width, 6)
            gates = shape.gate_spans(x0)
            edges = [x0] + [edge for gate in gates for edge in gate] + [round(x0 + shape.extent, 6)]
            for index in range(0, len(stack), 2):
                left, right = edges[index], edges[index + 1]
                found.append(Region(stack[index], kind, (left, y0, right, y1)))
    return found


def pair_distances(analysis, found):
    """Least drain to drain distance of each sensitive pair: [(distance, pair)]."""
    def drains(side):
        return [region.box for region in found if region.net == side.net
                and (side.kind == "any" or region.kind == side.kind)]

    result = []
    for pair in analysis.pairs:
        first, second = drains(pair.first), drains(pair.second)
        if not first or not second:
            raise RuleError(f"pair {pair.first} with {pair.second} has a net with no drawn drain")
        result.append((min(distance(a, b) for a in first for b in second), pair))
    return result


def series_nets(bands, devices, ports):
    """Nets that only join two devices of one stack, which need no contact."""
    count = {}
    for placed in bands.values():
        for stack, _, _, _ in placed:
            for net in stack[0::2]:
                count[net] = count.get(net, 0) + 1
    gates = {device.nets[1] for device in devices.values()}
    return {net for net, seen in count.items()
            if seen == 1 and net not in gates and net not in ports and net not in SUPPLIES.values()
            and sum(net in (d.nets[0], d.nets[2]) for d in devices.values()) == 2}


def assemble(name, template, rules, layers, pins):
    """Draw a DICE cell from its floorplan and route its nets."""
    row = Row(template, rules)
    bands, devices, cell_schematic = place(name, row, rules)
    bands = align(name, bands, rules)
    span = max(placed[-1][3] + placed[-1][2].extent for placed in bands.values())
    cell = Cell(name, row.width_for(span), row, layers)
    offset = round(snap_up((cell.width - span) / 2, rules["grid"]), 6)
    drawing = cell.drawing
    cell.pmos_implant()
    contact = GateContact(rules)
    half = rules["Cnt.a"] / 2
    grid = rules["grid"]
    series = series_nets(bands, devices, cell_schematic.ports)

    # Draw the stacks, NMOS on the bottom of their band and PMOS on the top of theirs
    terminals, fixed = {}, []
    for kind, placed in bands.items():
        supply = SUPPLIES[kind]
        for stack, members, shape, x in placed:
            x0 = round(x + offset, 6)
            if kind == "nmos":
                y0 = row.nmos_low
                gate_row = round(snap_up(y0 + shape.width + rules["Cnt.e"] + half, grid), 6)
                poly = {"poly_high": round(gate_row + half + rules["Cnt.d"], 6)}
            else:
                y0 = round(row.pmos_high - shape.width, 6)
                gate_row = round(-snap_up(-(y0 - rules["Cnt.e"] - half), grid), 6)
                poly = {"poly_low": round(gate_row - half - rules["Cnt.d"], 6)}
            nets = stack[0::2]
            contacted = [index for index, net in enumerate(nets) if net not in series]
            drawn = shape.draw(drawing, x0, y0, contacts=contacted, **poly)
            for index in contacted:
                column = drawn["columns"][index]
                low, high = round(column[1] - rules["M1.c1"], 6), round(column[3] + rules["M1.c1"], 6)
                centre = round((column[0] + column[2]) / 2, 6)
                if nets[index] == supply:
                    if kind == "nmos":
                        box = drawing.box("Metal1.drawing", column[0], 0, column[2], high)
                    else:
                        box = drawing.box("Metal1.drawing", column[0], low, column[2], template.height)
                    fixed.append((supply, box, False))
                    continue
                terminal = Terminal(nets[index], centre, low, high, kind[0])
                terminals.setdefault(nets[index], []).append(terminal)
            for device, gate in zip(members, drawn["gates"]):
                pad = contact.draw(drawing, gate, gate_row)
                net = device.nets[1]
                centre = round((gate[0] + gate[1]) / 2, 6)
                terminals.setdefault(net, []).append(Terminal(net, centre, pad[1], pad[3], kind[0]))
    terminals = strap(terminals, fixed, drawing, rules)
    for net, boxes in cell.pins.items():
        fixed += [(net, box, True) for box in boxes]
    for net, found in terminals.items():
        fixed += [(net, terminal.box(), False) for terminal in found]

    # Keep every sensitive pair apart
    analysis = dice.read(schematic.path_of(name), name)
    measured = pair_distances(analysis, regions(bands, offset, row))
    for distance_um, pair in measured:
        if distance_um < SPACING_UM - 1e-9:
            raise RuleError(f"{name}: {pair.first} and {pair.second} lie {distance_um:.3f} um apart, "
                            f"under {SPACING_UM} um ({pair.reason})")
    for kind, (distance_um, pair) in sorted(dice.least_by_kind(measured).items()):
        cell.notes.append(f"least drawn Activ distance {distance_um:.3f} um of the pairs of kind '{kind}' "
                          f"({pair.first} with {pair.second})")

    # Route every net over the cell, clear of the power vias that the block drops on the rails
    pitch = template.metal1_pitch
    edge = template.rail_width / 2 + rules["Mn.e"] + wire_half(rules)
    tracks = [round(step * pitch, 6) for step in range(1, int(round(template.height / pitch)))
              if edge - 1e-9 <= step * pitch <= template.height - edge + 1e-9]
    site = template.site_width
    reach = max(rules["V1.a"], rules["Vn.a"]) / 2 + rules["Mn.c1"] + rules["Mn.b"] / 2
    columns = [round(site / 2 + step * site, 6) for step in range(int(round(cell.width / site)))
               if reach <= site / 2 + step * site <= cell.width - reach]
    router = Router(rules, cell.width, template.height, tracks, columns, fixed, template.dbu)
    key = (name, cell.width, template.height, tuple(tracks), tuple(columns), tuple(fixed), tuple(pins),
           tuple((net, tuple(found)) for net, found in terminals.items()), tuple(sorted(rules.values.items())))
    if key not in PLANS:
        PLANS[key] = router.route(terminals, pins=pins)
    draw_routes(cell, router, PLANS[key], pins, rules)
    return cell


def close_gaps(boxes, space):
    """Metal1 that fills the gap between two stubs of one net lying closer than space side by side."""
    fills = []
    for first, second in ((a, b) for index, a in enumerate(boxes) for b in boxes[index + 1:]):
        left, right = sorted((first, second))
        gap = right[0] - left[2]
        low, high = max(left[1], right[1]), min(left[3], right[3])
        if 1e-9 < gap < space - 1e-9 and high > low:
            fills.append((left[2], low, right[0], high))
    return fills


def lone_vias(vias, pitch):
    """The vias of one net without those that lie closer than pitch to one kept before them on the same
    track. The stub of a dropped via is joined to the kept one by close_gaps."""
    kept = []
    for x, y in sorted(vias):
        if not any(abs(y - other_y) < 1e-9 and abs(x - other_x) < pitch - 1e-9 for other_x, other_y in kept):
            kept.append((x, y))
    return kept


def draw_routes(cell, router, plan, pins, rules):
    """Draw the routed nets, with each pin's label on its Metal3 run."""
    drawing = cell.drawing
    half = wire_half(rules)
    end3 = router.end["Metal3"]
    for net, route in sorted(plan.routes.items()):
        for box in route.stubs + close_gaps(route.stubs, rules["M1.b"]):
            drawing.box("Metal1.drawing", *box)
        for x, y in lone_vias(route.vias, rules["V1.a"] + rules["V1.b"]):
            size = rules["V1.a"] / 2
            drawing.box("Via1.drawing", round(x - size, 6), round(y - size, 6), round(x + size, 6), round(y + size, 6))
        for x, y in route.jumps:
            size = rules["Vn.a"] / 2
            drawing.box("Via2.drawing", round(x - size, 6), round(y - size, 6), round(x + size, 6), round(y + size, 6))
        for x, low, high in route.rises:
            drawing.box("Metal2.drawing", round(x - half, 6), round(low - half, 6), round(x + half, 6),
                        round(high + half, 6))
        for track, found in sorted(route.boxes.items()):
            for box in found:
                drawing.box("Metal2.drawing", *box)
        if route.pin is not None:
            (x0, y), (x1, _) = route.pin
            box = (round(x0 - end3, 6), round(y - half, 6), round(x1 + end3, 6), round(y + half, 6))
            drawing.box("Metal3.pin", *box)
            grid = rules["grid"]
            x = round(int(round((x0 + x1) / 2 / grid, 6)) * grid, 6)
            drawing.text("Metal3.text", net, x, y)
            cell.pins.setdefault(net, []).append(box)
        metal3 = []
        for (x0, y0), (x1, y1) in route.metal3:
            if y0 == y1 and x0 != x1:
                metal3.append((min(x0, x1) - end3, y0 - half, max(x0, x1) + end3, y0 + half))
            else:
                metal3.append((x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half))
                metal3 += [(x0 - end3, y - half, x0 + end3, y + half) for y in sorted({y0, y1})]
        metal3 = [tuple(round(value, 6) for value in box) for box in metal3]
        for polygon in boxes_region(metal3, cell.layout.dbu).each():
            if polygon.area() * cell.layout.dbu ** 2 < rules["Mn.d"] - 1e-9:
                raise RuleError(f"{cell.name}: a Metal3 piece of {net} is under {rules.cite('Mn.d')}")
        for box in metal3:
            drawing.box("Metal3.drawing", *box)


def strap(terminals, fixed, drawing, rules):
    """Join each NMOS terminal to a PMOS terminal of its net straight above it by a Metal1 strap.

    A strap is drawn where it keeps M1.b from the Metal1 of every other net, and the two terminals
    become one that spans both bands.
    """
    others = [(net, box) for net, box, _ in fixed] + [(net, terminal.box()) for net, found in terminals.items()
                                                      for terminal in found]
    joined = {}
    for net, found in terminals.items():
        lower = [terminal for terminal in found if terminal.band == "n"]
        upper = [terminal for terminal in found if terminal.band == "p"]
        kept = list(found)
        for low in lower:
            for high in upper:
                if abs(low.x - high.x) > 1e-6 or high not in kept or low not in kept:
                    continue
                box = (round(low.x - low.half, 6), low.low, round(low.x + low.half, 6), high.high)
                if all(other == net or distance(box, far) >= rules["M1.b"] - 1e-9 for other, far in others):
                    drawing.box("Metal1.drawing", *box)
                    fixed.append((net, box, False))
                    kept.remove(low)
                    kept.remove(high)
                    kept.append(Terminal(net, low.x, low.low, high.high, "n", low.half))
                    break
        joined[net] = kept
    return joined
