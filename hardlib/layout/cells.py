"""Cell assemblers."""

import argparse
import math
import sys
import time
from pathlib import Path

import klayout.db as db

from hardlib import tech
from hardlib.layout.pcells import Drawing, GateContact, MosStack, Rail, RuleError, Tie, snap_up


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
        self.side = max(rules["TGO.a"], rules["NW.c1"])
        least = max(rules["Act.a"], rules["Cnt.a"] + 2 * rules["Cnt.c"])
        for kind, low, high in (("NMOS", self.nmos_low, self.nmos_high), ("PMOS", self.pmos_low, self.pmos_high)):
            if high - low < least - 1e-9:
                raise RuleError(f"the template's well boundary leaves no room for a contacted {kind} finger "
                                f"({high - low:.3f} um of {least:.3f} um)")

    def width_for(self, extent):
        """Cell width in whole sites for devices spanning extent um."""
        site = self.template.site_width
        return round(math.ceil(round((extent + 2 * self.side) / site, 6)) * site, 6)


class Cell:
    """A cell being assembled: the frame, the devices and the labelled pins."""

    def __init__(self, name, width, template, rules, layers):
        self.name = name
        self.width = width
        self.template = template
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = template.dbu
        self.drawing = Drawing(self.layout, self.layout.create_cell(name), layers, rules)
        self.pins = {}
        height = template.height
        for layer in template.cover:
            purpose = "boundary" if layer == "prBoundary" else "drawing"
            self.drawing.box(f"{layer}.{purpose}", 0, 0, width, height)
        self.drawing.box("NWell.drawing", 0, template.nwell_bottom, width, height)
        rail = Rail(template)
        self.pins[template.rail_bottom] = [rail.draw(self.drawing, width, 0, template.rail_bottom)]
        self.pins[template.rail_top] = [rail.draw(self.drawing, width, height, template.rail_top)]

    def pmos_implant(self):
        self.drawing.box("pSD.drawing", 0, self.template.psd_bottom, self.width, self.template.height)

    def pin(self, net, box):
        """Mark a Metal1 shape as the pin of a net and label it at its centre."""
        self.drawing.box("Metal1.pin", *box)
        self.drawing.text("Metal1.text", net, round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))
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
    extent = max(nmos.extent, pmos.extent)
    cell = Cell("mvh_inv_x1", row.width_for(extent), template, rules, layers)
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

    # Join drains into the output, widened away from the gate pad
    left = n["columns"][drain][0]
    bottom = n["columns"][drain][1] - rules["M1.c1"]
    top = p["columns"][drain][3] + rules["M1.c1"]
    output = drawing.box("Metal1.drawing", left, bottom, round(left + PIN_WIDTH, 3), top)
    cell.pin("Y", output)

    # Contact the gate between the bands
    gate = n["gates"][0]
    middle = template.nwell_bottom
    pitch = template.metal1_pitch
    pad = GateContact(rules).draw(drawing, gate, middle, pad_width=PIN_WIDTH,
                                  pad_low=middle - pitch, pad_high=middle + pitch)
    cell.pin("A", pad)
    return cell


def tap(template, rules, layers):
    """NWell tie to VDD and substrate tie to VSS."""
    row = Row(template, rules)
    tie_width = 0.34
    cell = Cell("mvh_tap", row.width_for(tie_width), template, rules, layers)
    drawing = cell.drawing
    x0 = round((cell.width - tie_width) / 2, 3)

    # Tie the substrate in the NMOS band
    low = row.nmos_low
    high = round(min(template.nwell_bottom - rules["NW.f1"],
                     template.psd_bottom - rules["pSD.b"] - rules["pSD.c1"]), 6)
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
