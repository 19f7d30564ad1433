"""Cell assemblers."""

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as db

from hardlib import schematic, tech
from hardlib.layout.pcells import Drawing, GateContact, MosStack, Rail, RuleError, Tie, Via1Array, snap_down, snap_up


# Metal1 pin width that holds a Via1 with its side enclosure (V1.a, V1.c)
PIN_WIDTH = 0.24


class Row:
    """Row geometry that every cell shares, derived from the template and the rules."""

    def __init__(self, template, rules):
        self.template = template
        self.rules = rules
        grid = rules["grid"]
        rail_edge = template.rail_width / 2
        # A drain column's Metal1 ends one space short of the rail, and its end cap reaches past the cut.
        column_reach = rail_edge + rules["M1.b"] + rules["M1.c1"] - rules["Cnt.c"]
        self.nmos_low = snap_up(max(rules["TGO.c"], column_reach), grid)
        self.nmos_high = round(min(template.nwell_bottom - rules["NW.d1"],
                                   template.psd_bottom - rules["pSD.j1"]), 6)
        self.pmos_low = round(max(template.nwell_bottom + rules["NW.c1"],
                                  template.psd_bottom + rules["pSD.i1"]), 6)
        self.pmos_high = round(template.height - self.nmos_low, 6)

        # Keep each Activ half a space from the side edges, so abutted cells keep Act.b between them
        self.side = round(snap_up(rules["Act.b"] / 2, grid), 6)

        # Reach past the side edges by what the enclosures of an Activ at the side margin need
        self.reach = {name: round(snap_up(value - self.side, grid), 6) for name, value in (
            ("NWell.drawing", max(rules["NW.c1"], rules["NW.e1"])),
            ("pSD.drawing", rules["pSD.c"]),
            ("ThickGateOx.drawing", rules["TGO.a"]),
        )}

        # A neighbour's pSD must keep pSD.d1 from an NWell tie at the side margin
        if self.side - self.reach["pSD.drawing"] < rules["pSD.d1"] - 1e-9:
            raise RuleError(f"a pSD reach of {self.reach['pSD.drawing']} um leaves under "
                            f"{rules.cite('pSD.d1')} to an NWell tie {self.side} um inside the next cell")
        least = max(rules["Act.a"], rules["Cnt.a"] + 2 * rules["Cnt.c"])
        for kind, low, high in (("NMOS", self.nmos_low, self.nmos_high), ("PMOS", self.pmos_low, self.pmos_high)):
            if high - low < least - 1e-9:
                raise RuleError(f"the template's well boundary leaves no room for a contacted {kind} finger "
                                f"({high - low:.3f} um of {least:.3f} um)")

    def check_fits(self, nmos_width, pmos_width):
        """Refuse devices wider than their bands."""
        for kind, width, low, high in (("NMOS", nmos_width, self.nmos_low, self.nmos_high),
                                       ("PMOS", pmos_width, self.pmos_low, self.pmos_high)):
            if width > high - low + 1e-9:
                raise RuleError(f"a {width} um {kind} finger does not fit its band of {high - low:.3f} um")

    def width_for(self, extent):
        """Cell width in whole sites for devices spanning extent um."""
        site = self.template.site_width
        return round(math.ceil(round((extent + 2 * self.side) / site, 6)) * site, 6)


class Cell:
    """A cell being assembled: the frame, the devices and the labelled pins."""

    def __init__(self, name, width, row, layers):
        template = row.template
        self.name = name
        self.width = width
        self.row = row
        self.template = template
        self.rules = row.rules
        self.layout = db.Layout()
        self.layout.dbu = template.dbu
        self.drawing = Drawing(self.layout, self.layout.create_cell(name), layers, self.rules)
        self.pins = {}
        self.notes = []
        height = template.height
        for layer in template.cover:
            purpose = "boundary" if layer == "prBoundary" else "drawing"
            self.band(f"{layer}.{purpose}", 0, height)
        self.band("NWell.drawing", template.nwell_bottom, height)
        rail = Rail(template)
        self.pins[template.rail_bottom] = [rail.draw(self.drawing, width, 0, template.rail_bottom)]
        self.pins[template.rail_top] = [rail.draw(self.drawing, width, height, template.rail_top)]

    def band(self, layer, bottom, top):
        """Draw a layer across the cell, past the side edges by the row's reach for that layer."""
        reach = self.row.reach.get(layer, 0)
        return self.drawing.box(layer, -reach, bottom, round(self.width + reach, 6), top)

    def pmos_implant(self):
        self.band("pSD.drawing", self.template.psd_bottom, self.template.height)

    def metal2_track(self, x):
        """The Metal2 track nearest to x."""
        pitch, offset = self.template.metal2_pitch, self.template.metal2_offset
        return round(offset + round((x - offset) / pitch) * pitch, 6)

    def pin_span(self, low, high):
        """Widen [low, high] to hold a Via1 on its nearest Metal2 track, inside the side margin of Metal1."""
        track = self.metal2_track((low + high) / 2)
        half = PIN_WIDTH / 2
        low, high = round(min(low, track - half), 6), round(max(high, track + half), 6)
        margin = self.rules["M1.b"] / 2
        if low < margin - 1e-9 or high > self.width - margin + 1e-9:
            raise RuleError(f"{self.name}: a pin from {low} to {high} um leaves under half of "
                            f"{self.rules.cite('M1.b')} to a side edge")
        return low, high

    def pin(self, net, box):
        """Mark a Metal1 shape as the pin of a net and label it at its centre."""
        self.drawing.box("Metal1.pin", *box)
        grid = self.rules["grid"]
        x, y = (round(snap_down((low + high) / 2, grid), 6) for low, high in ((box[0], box[2]), (box[1], box[3])))
        self.drawing.text("Metal1.text", net, x, y)
        self.pins.setdefault(net, []).append(box)

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def inv_x1(template, rules, layers):
    """Y = !A."""
    row = Row(template, rules)
    length = template.gate_length
    nmos = MosStack(rules, "nmos", 1.0, length)
    pmos = MosStack(rules, "pmos", 2.0, length)
    row.check_fits(nmos.width, pmos.width)
    extent = max(nmos.extent, pmos.extent)
    cell = Cell("mvh_inv_x1", row.width_for(extent), row, layers)
    drawing = cell.drawing
    cell.pmos_implant()

    # Place both devices on one centre line
    x0 = round((cell.width - extent) / 2, 3)
    pmos_low = round(row.pmos_high - pmos.width, 6)
    n = nmos.draw(drawing, x0, row.nmos_low, poly_high=round(pmos_low - rules["Gat.c"], 6))
    p = pmos.draw(drawing, x0, pmos_low)

    # Join sources to the rails
    source, drain = 0, 1
    column = n["columns"][source]
    drawing.box("Metal1.drawing", column[0], 0, column[2], column[3])
    column = p["columns"][source]
    drawing.box("Metal1.drawing", column[0], column[1], column[2], template.height)

    # Join drains into the output over a Metal2 track
    left, right = cell.pin_span(n["columns"][drain][0], n["columns"][drain][2])
    bottom = n["columns"][drain][1] - rules["M1.c1"]
    top = p["columns"][drain][3] + rules["M1.c1"]
    output = drawing.box("Metal1.drawing", left, bottom, right, top)
    cell.pin("Y", output)

    # Contact the gate between the bands
    gate = n["gates"][0]
    middle = template.nwell_bottom
    pitch = template.metal1_pitch
    pad = GateContact(rules).draw(drawing, gate, middle, pad_width=PIN_WIDTH,
                                  pad_low=middle - pitch, pad_high=middle + pitch)
    left, right = cell.pin_span(pad[0], pad[2])
    if (left, right) != (pad[0], pad[2]):
        pad = drawing.box("Metal1.drawing", left, pad[1], right, pad[3])
    cell.pin("A", pad)
    return cell


def tap(template, rules, layers):
    """NWell tie to VDD and substrate tie to VSS."""
    row = Row(template, rules)
    tie_width = round(rules["Cnt.a"] + 2 * rules["Cnt.c"], 6)

    # Keep the substrate tie's pSD at pSD.d from a neighbour's NMOS, and the NWell tie's cuts at Cnt.g1 from its pSD
    grow = Tie.substrate_implant(rules)
    margin = max(row.side, round(rules["pSD.d"] + grow - row.side, 6),
                 round(rules["Cnt.g1"] + row.reach["pSD.drawing"] - rules["Cnt.c"], 6))
    cell = Cell("mvh_tap", row.width_for(round(tie_width + 2 * (margin - row.side), 6)), row, layers)
    drawing = cell.drawing
    x0 = round(snap_down((cell.width - tie_width) / 2, rules["grid"]), 6)

    # Tie the substrate in the NMOS band
    low = row.nmos_low
    high = round(min(template.nwell_bottom - rules["NW.f1"],
                     template.psd_bottom - rules["pSD.b"] - grow), 6)
    column = Tie(rules, "substrate", tie_width, round(high - low, 6)).draw(drawing, x0, low)
    drawing.box("Metal1.drawing", column[0], 0, column[2], column[3] + rules["M1.c1"])

    # Tie the NWell in the PMOS band
    low = round(template.nwell_bottom + rules["NW.e1"], 6)
    low = max(low, row.pmos_low)
    high = row.pmos_high
    column = Tie(rules, "nwell", tie_width, round(high - low, 6)).draw(drawing, x0, low)
    drawing.box("Metal1.drawing", column[0], column[1] - rules["M1.c1"], column[2], template.height)
    return cell


def device_sizes(name, path=None):
    """{device: (width um, length um, fingers)} of the MOS devices in cells/NAME.spice."""
    cell = schematic.read(path or schematic.path_of(name), name)
    sizes = {device.name[1:]: (device.width, device.length, device.fingers) for device in cell.devices}
    if not sizes:
        raise RuleError(f"{cell.path}: no sg13_hv device in the schematic of {name}")
    return sizes


def lsefls_x1(template, rules, layers):
    """Y = A, from an input that swings to VDDL.

    The supply column sits on the left, with the diodes MN1A and MN1B and the capacitor MCB in the
    NMOS band under the capacitor MCV. The input stage (MP1, MP2, MN2) follows, then the pass stage
    (MN3, MP3) and the output buffer (MN4, MP4, MN5, MP5). MP1 and MP2 may differ in width, so each
    has an Activ of its own, joined at V on Metal1. MN2 sits under both, with its second gate under
    the gate of MP2, and B climbs from its drain to a row of the gap that reaches the drain of MP2,
    the pass gate and MCB. OUT reaches the gate of MP1 over Metal2, and V reaches the supply column
    over Metal2 above the gap.
    """
    row = Row(template, rules)
    sizes = device_sizes("mvh_lsefls_x1")

    def stack(device, kind, lengths=None):
        width, length, fingers = sizes[device]
        return MosStack(rules, kind, round(width / fingers, 6), lengths or length, 1 if lengths else fingers)

    def single(*devices):
        for device in devices:
            if sizes[device][2] != 1:
                raise RuleError(f"{device} is drawn as one finger")

    # Size each stack from the schematic
    single("MN1A", "MN1B", "MCB", "MCV")
    if sizes["MN1A"][0] != sizes["MN1B"][0]:
        raise RuleError("MN1A and MN1B share a diffusion, so they need one width")
    diodes = stack("MN1A", "nmos", [sizes["MN1A"][1], sizes["MN1B"][1]])
    cap_b, cap_v = stack("MCB", "nmos"), stack("MCV", "pmos")
    feedback, input_p = stack("MP1", "pmos"), stack("MP2", "pmos")
    if feedback.fingers != 1 or input_p.fingers != 1:
        raise RuleError("MP1 and MP2 are each drawn as one finger")
    inverter = stack("MN2", "nmos")
    if inverter.fingers != 2:
        raise RuleError("MN2 is drawn as two fingers around the drain it shares with MP2")
    pass_n, pass_p = stack("MN3", "nmos"), stack("MP3", "pmos")
    first_n, first_p = stack("MN4", "nmos"), stack("MP4", "pmos")
    second_n, second_p = stack("MN5", "nmos"), stack("MP5", "pmos")
    for nmos, pmos in ((diodes, cap_v), (cap_b, cap_v), (inverter, feedback), (inverter, input_p),
                       (pass_n, pass_p), (first_n, first_p), (second_n, second_p)):
        row.check_fits(nmos.width, pmos.width)

    # Place stacks left to right, one Activ space apart
    space = rules["Act.b"]
    x_diodes = 0.0
    x_cap_b = round(diodes.extent + space, 6)
    supply = round(max(x_cap_b + cap_b.extent, cap_v.extent), 6)
    x_feedback = round(supply + space, 6)
    x_input = round(x_feedback + feedback.extent + space, 6)
    x_inverter = round(input_p.gate_spans(x_input)[0][0] - inverter.gate_spans(0)[1][0], 6)
    if x_inverter < supply + space - 1e-9:
        raise RuleError("MN2 does not clear the supply column by Act.b with its second gate under MP2")
    x_pass = round(max(x_inverter + inverter.extent, x_input + input_p.extent) + space, 6)

    # Line up the drains of MN3 and MP3, whose gate lengths may differ
    drain_n, drain_p = pass_n.diffusion_centers(0)[1], pass_p.diffusion_centers(0)[1]
    x_pass_n = round(x_pass + max(0.0, drain_p - drain_n), 6)
    x_pass_p = round(x_pass + max(0.0, drain_n - drain_p), 6)
    x_first = round(max(x_pass_n + pass_n.extent, x_pass_p + pass_p.extent) + space, 6)
    x_second = round(x_first + max(first_n.extent, first_p.extent) + space, 6)
    span = round(x_second + max(second_n.extent, second_p.extent), 6)

    # Shift the stacks so Y runs up a Metal2 track
    cell = Cell("mvh_lsefls_x1", row.width_for(span), row, layers)
    pitch, offset = template.metal2_pitch, template.metal2_offset
    output = x_second + second_n.diffusion_centers(0)[1]
    shift = None
    for step in range(int(round(cell.width / rules["grid"])) + 1):
        trial = round(row.side + step * rules["grid"], 6)
        if trial + span > cell.width - row.side + 1e-9:
            break
        track = (trial + output - offset) / pitch
        if abs(track - round(track)) < 1e-6:
            shift = trial
            break
    if shift is None:
        raise RuleError("no placement puts Y on a Metal2 track inside the side margins")
    drawing = cell.drawing
    cell.pmos_implant()
    contact = GateContact(rules)
    via = Via1Array(rules)
    half = rules["Cnt.a"] / 2
    grow = max(rules["Mn.c"], (rules["Mn.a"] - rules["V1.a"]) / 2)

    # Draw the devices, NMOS on the bottom of their band and PMOS on the top of theirs
    n_low, p_high = row.nmos_low, row.pmos_high

    def draw(device, x, nmos, **poly):
        y = n_low if nmos else round(p_high - device.width, 6)
        return device.draw(drawing, round(x + shift, 6), y, **poly)

    # Raise the gates of the diodes and MCB to contacts over their Activ
    diode_row = round(snap_up(n_low + diodes.width + rules["Cnt.e"] + half, rules["grid"]) + rules["M1.c1"], 6)
    cap_row = round(snap_up(n_low + cap_b.width + rules["Cnt.e"] + half, rules["grid"]) + rules["M1.c1"]
                    + rules["M1.b"] - rules["M1.c1"], 6)
    p_pass_low = round(p_high - pass_p.width, 6)
    p_first_low = round(p_high - first_p.width, 6)
    p_second_low = round(p_high - second_p.width, 6)
    mn1 = draw(diodes, x_diodes, True, poly_high=round(diode_row + half + rules["Cnt.d"], 6))
    mcb = draw(cap_b, x_cap_b, True, poly_high=round(cap_row + half + rules["Cnt.d"], 6))
    mcv = draw(cap_v, 0.0, False)
    mp1 = draw(feedback, x_feedback, False)
    mp2 = draw(input_p, x_input, False)
    mn2 = draw(inverter, x_inverter, True)
    mn3 = draw(pass_n, x_pass_n, True, poly_high=round(p_pass_low - rules["Gat.c"], 6))
    mp3 = draw(pass_p, x_pass_p, False)
    mn4 = draw(first_n, x_first, True, poly_high=round(p_first_low - rules["Gat.c"], 6))
    mp4 = draw(first_p, x_first, False)
    mn5 = draw(second_n, x_second, True, poly_high=round(p_second_low - rules["Gat.c"], 6))
    mp5 = draw(second_p, x_second, False)

    def column_x(device, index):
        column = device["columns"][index]
        return column[0], column[2]

    def strap(low_device, low_index, high_device, high_index):
        """Join a contact column in the NMOS band to one in the PMOS band."""
        x0, x1 = column_x(low_device, low_index)
        return drawing.box("Metal1.drawing", x0, low_device["columns"][low_index][1], x1,
                           high_device["columns"][high_index][3])

    # Tie sources and capacitor plates to the rails
    for device, index in ((mcb, 0), (mcb, 1), (mn2, 0), (mn2, 2), (mn4, 0), (mn5, 0)):
        column = device["columns"][index]
        drawing.box("Metal1.drawing", column[0], 0, column[2], column[3])
    for device, index in ((mcv, 0), (mcv, 1), (mp1, 0), (mp3, 0), (mp4, 0), (mp5, 0)):
        column = device["columns"][index]
        drawing.box("Metal1.drawing", column[0], column[1], column[2], template.height)
    supply_column = mn1["columns"][0]
    drawing.box("Metal1.drawing", supply_column[0], supply_column[1], supply_column[2], template.height)

    # Join drains across the bands
    out = strap(mn3, 1, mp3, 1)
    out_n = strap(mn4, 1, mp4, 1)

    # Join the drain of MP1 to the source of MP2
    drain, source = mp1["columns"][1], mp2["columns"][0]
    drawing.box("Metal1.drawing", drain[0], max(drain[1], source[1]), source[2], min(drain[3], source[3]))

    # Tie the gate of MN1A to VDD and the gate of MN1B to V1, both just over their Activ
    first_gate, second_gate = mn1["gates"]
    pad = contact.draw(drawing, first_gate, diode_row)
    drawing.box("Metal1.drawing", supply_column[0], pad[1], pad[2], pad[3])
    pad = contact.draw(drawing, second_gate, diode_row)
    middle = mn1["columns"][1]
    drawing.box("Metal1.drawing", middle[0], middle[1], middle[2], pad[3])
    drawing.box("Metal1.drawing", middle[0], pad[1], pad[2], pad[3])

    # Contact the gate of MCV over the source of MN1B
    source = mn1["columns"][2]
    centre = round((source[0] + source[2]) / 2, 6)
    reach = round(rules["Cnt.a"] / 2 + rules["Cnt.d"], 6)
    tab = (round(centre - reach, 6), round(centre + reach, 6))
    v_row = round(snap_up(diode_row + half + rules["Cnt.d"] + rules["Gat.b"] + rules["Cnt.d"] + half,
                          rules["grid"]), 6)
    top = round(v_row + half + rules["Cnt.e"], 6)
    if top > mcv["activ"][1] + 1e-9:
        raise RuleError("the gate contact of MCV does not keep Cnt.e from its Activ")
    drawing.box("GatPoly.drawing", tab[0], v_row, tab[1], mcv["activ"][1])
    contact.draw(drawing, tab, v_row)

    # Carry V from the supply column to MP1 and MP2 over Metal2, above the gap
    p_feedback_low = round(p_high - feedback.width, 6)
    p_input_low = round(p_high - input_p.width, 6)
    strip = round(min(p_feedback_low, p_input_low) - rules["M1.b"] - half - rules["M1.c1"], 6)
    near = via.draw(drawing, centre, strip)
    bridge = mp2["columns"][0]
    far = via.draw(drawing, round((bridge[0] + bridge[2]) / 2, 6), strip)
    drawing.box("Metal1.drawing", source[0], source[1], source[2], near[3])
    drawing.box("Metal1.drawing", bridge[0], far[1], bridge[2], bridge[3])
    drawing.box("Metal2.drawing", near[0] - rules["Mn.c1"], near[1] - grow, far[2] + rules["Mn.c1"], near[3] + grow)

    # Join both fingers of MN2 to the gate of MP2 and contact them as pin A
    n_top = round(n_low + inverter.width, 6)
    first, second = mn2["gates"]
    drawing.box("GatPoly.drawing", second[0], n_top, second[1], p_input_low)
    bar_low = round(n_top + rules["Gat.d"], 6)
    drawing.box("GatPoly.drawing", first[0], bar_low, second[1], round(bar_low + rules["Gat.a"], 6))
    wire_low = round(mn2["columns"][2][3] + rules["M1.c1"] + rules["M1.b"], 6)
    wire_high = round(wire_low + 2 * half + 2 * rules["M1.c1"], 6)
    a_row = round(wire_high + rules["M1.c1"], 6)
    pad = contact.draw(drawing, second, a_row, pad_width=PIN_WIDTH, pad_low=wire_low)
    left, right = cell.pin_span(pad[0], pad[2])
    input_pad = drawing.box("Metal1.drawing", left, pad[1], right, pad[3])
    source = mn3["columns"][0]
    drawing.box("Metal1.drawing", left, wire_low, source[2], wire_high)
    drawing.box("Metal1.drawing", source[0], source[1], source[2], wire_high)
    cell.pin("A", input_pad)

    # Carry B from the drain of MN2 to the drain of MP2, the pass gate and MCB
    b_row = round(input_pad[3] + rules["M1.b"] + half + rules["M1.c1"], 6)
    pad = contact.draw(drawing, mn3["gates"][0], b_row)
    drain_n, drain_p = mn2["columns"][1], mp2["columns"][1]
    drawing.box("Metal1.drawing", drain_n[0], drain_n[1], drain_n[2], pad[3])
    drawing.box("Metal1.drawing", drain_n[0], pad[1], pad[2], pad[3])
    drawing.box("Metal1.drawing", drain_p[0], pad[1], drain_p[2], drain_p[3])
    gate = mcb["gates"][0]
    width = round(rules["Cnt.a"] + 2 * rules["Cnt.d"], 6)
    pad = contact.draw(drawing, (round(gate[1] - width, 6), gate[1]), cap_row)
    drawing.box("Metal1.drawing", pad[0], pad[1], drain_n[2], pad[3])

    # Carry OUT and OUT_N to the buffer gates
    buffer_row = a_row
    for drain, gate in ((out, mn4["gates"][0]), (out_n, mn5["gates"][0])):
        pad = contact.draw(drawing, gate, buffer_row)
        drawing.box("Metal1.drawing", drain[0], pad[1], pad[2], pad[3])

    # Carry OUT to the gate of MP1 over Metal2
    gate = mp1["gates"][0]
    reach = round(snap_up(rules["M1.d"] / PIN_WIDTH, 2 * rules["grid"]) / 2, 6)
    feedback_row = round(b_row + half + rules["M1.c1"] + rules["M1.b"] + reach, 6)
    drawing.box("GatPoly.drawing", gate[0], feedback_row - half - rules["Cnt.d"], gate[1], p_feedback_low)
    contact.draw(drawing, gate, feedback_row, pad_width=PIN_WIDTH, pad_low=round(feedback_row - reach, 6),
                 pad_high=round(feedback_row + reach, 6))
    middle = round((gate[0] + gate[1]) / 2, 6)
    near = via.draw(drawing, middle, feedback_row)
    far = via.draw(drawing, round((out[0] + out[2]) / 2, 6), feedback_row)
    drawing.box("Metal2.drawing", near[0] - rules["Mn.c1"], near[1] - grow, far[2] + rules["Mn.c1"], near[3] + grow)

    # Join the output drains into pin Y over a Metal2 track
    drain_n, drain_p = mn5["columns"][1], mp5["columns"][1]
    left, right = cell.pin_span(drain_n[0], drain_n[2])
    output_box = drawing.box("Metal1.drawing", left, drain_n[1] - rules["M1.c1"], right, drain_p[3] + rules["M1.c1"])
    cell.pin("Y", output_box)
    return cell


def dfrbp_dice_x1(template, rules, layers):
    """DICE flip-flop, rising edge, active-low reset, from the floorplan in hardlib/layout/storage.py."""
    from hardlib.layout import storage
    return storage.assemble("mvh_dfrbp_dice_x1", template, rules, layers, ("D", "CLK", "RESET_B", "Q", "Q_N"))


ASSEMBLERS = {"mvh_dfrbp_dice_x1": dfrbp_dice_x1, "mvh_inv_x1": inv_x1, "mvh_lsefls_x1": lsefls_x1, "mvh_tap": tap}


def build(name, out_dir, template=None, rules=None, layers=None):
    if name not in ASSEMBLERS:
        raise tech.TechError(f"no assembler for cell '{name}'")
    schematic.read(schematic.path_of(name), name)
    template = template or tech.load_template()
    rules = rules or tech.load_rules(kit=template.kit)
    layers = layers or tech.load_layers()
    cell = ASSEMBLERS[name](template, rules, layers)
    path = Path(out_dir) / f"{name}.gds"
    cell.write(path)
    return cell, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw cells into GDS")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args(argv)
    for name in arguments.cells or sorted(ASSEMBLERS):
        start = time.monotonic()
        try:
            cell, path = build(name, arguments.out)
        except tech.TechError as error:
            print(f"gds: {error}", file=sys.stderr)
            return 1
        print(f"gds: {name} {cell.width:.2f} x {cell.template.height:.2f} um -> {path} "
              f"({time.monotonic() - start:.1f} s)")
        for note in cell.notes:
            print(f"gds: {name} {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
