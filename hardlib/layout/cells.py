"""Cell assemblers."""

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as db

from hardlib import tech
from hardlib.layout.pcells import Drawing, GateContact, MosStack, Rail, RuleError, Tie, snap_down, snap_up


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


ASSEMBLERS = {"mvh_inv_x1": inv_x1, "mvh_tap": tap}


def build(name, out_dir, template=None, rules=None, layers=None):
    if name not in ASSEMBLERS:
        raise tech.TechError(f"no assembler for cell '{name}'")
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
        cell, path = build(name, arguments.out)
        print(f"gds: {name} {cell.width:.2f} x {cell.template.height:.2f} um -> {path} "
              f"({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
