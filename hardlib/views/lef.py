"""LEF writer."""

import argparse
import re
import sys
import time
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from hardlib import tech

METALS = ["Metal1", "Metal2", "Metal3"]
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
POWER = {"VDD": "POWER", "VDDL": "POWER", "VSS": "GROUND"}


class LefError(tech.TechError):
    """A layout or schematic that cannot give a true abstract."""


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def read_pininfo(path):
    """Pin directions from the schematic's '*.PININFO NAME:I' line, in port order."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: schematic not found")
    ports, directions = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[:1] == ["*.PININFO"]:
            for item in words[1:]:
                match = re.fullmatch(r"([A-Za-z_][\w]*):([IOB])", item)
                if not match:
                    raise LefError(f"{path}: PININFO item '{item}' is not NAME:I, NAME:O or NAME:B")
                directions[match.group(1)] = DIRECTIONS[match.group(2)]
    if ports is None:
        raise LefError(f"{path}: no .subckt line")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{path}: PININFO gives no direction for {', '.join(missing)}")
    return [(port, directions[port]) for port in ports]


def read_size(path, name):
    """Width and height of a macro's SIZE in um, as Decimals of the numbers as written."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: LEF of {name} not found")
    inside, size = False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise LefError(f"{path}: garbled SIZE line '{line.strip()}'")
            size = words[1], words[3]
            break
        elif inside and words[:1] == ["END"] and words[1:2] == [name]:
            break
    if not inside:
        raise LefError(f"{path}: no MACRO {name}")
    if size is None:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    try:
        width, height = Decimal(size[0]), Decimal(size[1])
    except ArithmeticError:
        raise LefError(f"{path}: SIZE {size[0]} BY {size[1]} is not two numbers") from None
    if not (width > 0 and height > 0):
        raise LefError(f"{path}: SIZE {size[0]} BY {size[1]} is not positive")
    return width, height


def rectangles(region):
    boxes = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"shape {piece} is not Manhattan")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def abstract(gds, name, layers):
    """Pins and obstructions of one cell: {net: {metal: Region}}, {metal: Region}, boundary box, dbu."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell named {name}")

    def region(purpose_name):
        if purpose_name not in layers:
            return db.Region()
        index = layout.find_layer(*layers[purpose_name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    boundary = region("prBoundary.boundary")
    if boundary.is_empty():
        raise LefError(f"{gds}: {name} has no prBoundary")
    pins, obstructions = {}, {}
    for metal in METALS:
        drawn = region(f"{metal}.drawing").merged()
        pin_shapes = region(f"{metal}.pin")
        used = db.Region()
        index = layout.find_layer(*layers[f"{metal}.text"]) if f"{metal}.text" in layers else None
        labels = []
        if index is not None:
            for shape in cell.each_shape(index):
                if shape.is_text():
                    labels.append((shape.text.string, shape.text.trans.disp))
        for net, point in labels:
            marker = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            under = pin_shapes.interacting(db.Region(marker))
            if under.is_empty():
                raise LefError(f"{gds}: label {net} on {metal} lies on no {metal}.pin shape")
            metal_shape = drawn.interacting(under)
            if metal_shape.is_empty():
                raise LefError(f"{gds}: pin {net} on {metal} has no {metal} under it")
            for other, shapes in pins.items():
                if other != net and not shapes.get(metal, db.Region()).interacting(metal_shape).is_empty():
                    raise LefError(f"{gds}: pins {other} and {net} share one piece of {metal}")
            pins.setdefault(net, {}).setdefault(metal, db.Region())
            pins[net][metal] += metal_shape
            used += metal_shape
        rest = drawn - used
        if not rest.is_empty():
            obstructions[metal] = rest
    return pins, obstructions, boundary.bbox(), layout.dbu


def write_macro(gds, schematic, name, template, layers, site_class="CORE"):
    pins, obstructions, box, dbu = abstract(gds, name, layers)
    ports = read_pininfo(schematic)
    missing = [port for port, _ in ports if port not in pins]
    if missing:
        raise LefError(f"{gds}: ports without a labelled pin: {', '.join(missing)}")
    extra = [net for net in pins if net not in dict(ports)]
    if extra:
        raise LefError(f"{gds}: labels that are not ports of {schematic}: {', '.join(extra)}")

    def rect(box):
        return (f"        RECT {number(box.left * dbu)} {number(box.bottom * dbu)} "
                f"{number(box.right * dbu)} {number(box.top * dbu)} ;")

    width, height = box.width() * dbu, box.height() * dbu
    lines = [f"MACRO {name}", f"  CLASS {site_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;",
             f"  SITE {template.site_name} ;"]
    for port, direction in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;",
                  f"    USE {POWER.get(port, 'SIGNAL')} ;"]
        if port in (template.rail_bottom, template.rail_top):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                lines += [rect(item) for item in rectangles(pins[port][metal])]
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += ["  " + rect(item) for item in rectangles(obstructions[metal])]
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def header(source):
    return [f"# Generated by hardlib/views/lef.py from {source}; do not edit.",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def write_site(template, out):
    lines = header("tech/template.toml") + [
        f"SITE {template.site_name}", f"  CLASS {template.site_class} ;",
        f"  SYMMETRY {template.site_symmetry} ;",
        f"  SIZE {number(template.site_width)} BY {number(template.height)} ;",
        f"END {template.site_name}", "", "END LIBRARY"]
    Path(out).write_text("\n".join(lines) + "\n")


def write_cell(name, gds, schematic, out, template, layers):
    site_class = "CORE WELLTAP" if name == template.tap_cell else "CORE"
    lines = header(f"{gds} and {schematic}")
    lines += write_macro(gds, schematic, name, template, layers, site_class) + ["", "END LIBRARY"]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts from the cells' GDS")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--site", action="store_true", help="write the site alone")
    arguments = parser.parse_args(argv)
    template = tech.load_template()
    layers = tech.load_layers()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.site:
        write_site(template, out / f"{template.site_name}.lef")
        print(f"lef: {template.site_name} -> {out / (template.site_name + '.lef')}")
        return 0
    for name in arguments.cells or sorted(path.stem for path in Path(arguments.gds).glob("*.gds")):
        start = time.monotonic()
        write_cell(name, Path(arguments.gds) / f"{name}.gds", Path(arguments.schematics) / f"{name}.spice",
                   out / f"{name}.lef", template, layers)
        print(f"lef: {name} -> {out / (name + '.lef')} ({time.monotonic() - start:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
