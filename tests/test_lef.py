"""Tests of the LEF writer on a hand-drawn probe cell."""

import klayout.db as db
import pytest

from hardlib import tech
from hardlib.layout import cells
from hardlib.views.lef import LefError, read_pininfo, write_cell, write_site

CASES = tech.ROOT / "tests" / "cases"
TEMPLATE = tech.load_template()
LAYERS = tech.load_layers()

# Probe cell in um
BOUNDARY = (0.0, 0.0, 0.96, 5.04)
METAL = {"A": (0.10, 1.00, 0.26, 2.00), "Y": (0.50, 1.00, 0.66, 3.00)}
LOOSE = (0.20, 4.00, 0.80, 4.20)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def draw_probe(path, pins=None, labels=None, metal=()):
    """Write the probe cell: pin shapes and labels default to A and Y on their metal."""
    pins = list(METAL.values()) if pins is None else pins
    labels = [(net, *centre(box)) for net, box in METAL.items()] if labels is None else labels
    layout = db.Layout()
    layout.dbu = TEMPLATE.dbu
    cell = layout.create_cell("probe")

    def shapes(name):
        return cell.shapes(layout.layer(*LAYERS[name]))

    def box(values):
        return db.DBox(*values).to_itype(layout.dbu)

    shapes("prBoundary.boundary").insert(box(BOUNDARY))
    for values in [*METAL.values(), LOOSE, *metal]:
        shapes("Metal1.drawing").insert(box(values))
    for values in pins:
        shapes("Metal1.pin").insert(box(values))
    for net, x, y in labels:
        shapes("Metal1.text").insert(db.DText(net, db.DTrans(x, y)).to_itype(layout.dbu))
    layout.write(str(path))
    return path


def parse_macro(text):
    """Read SIZE, SITE, pin RECTs and OBS RECTs from a one-macro LEF."""
    found = {"pins": {}, "obs": []}
    target = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] or words[:1] == ["SITE"]:
            found[words[0]] = " ".join(words[1:])
        elif words[:1] == ["PIN"]:
            target = found["pins"].setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            target = found["obs"]
        elif words[:1] == ["RECT"]:
            target.append(tuple(float(word) for word in words[1:5]))
        elif words[:2] == ["END", "probe"]:
            target = None
    return found


def write_probe(tmp_path, schematic="probe.spice", **drawn):
    gds = draw_probe(tmp_path / "probe.gds", **drawn)
    out = tmp_path / "probe.lef"
    write_cell("probe", gds, CASES / schematic if isinstance(schematic, str) else schematic, out,
               TEMPLATE, LAYERS)
    return parse_macro(out.read_text())


def test_read_pininfo():
    assert read_pininfo(CASES / "probe.spice") == [("A", "INPUT"), ("Y", "OUTPUT")]


def test_probe_macro(tmp_path):
    print("checking SIZE, SITE, pin RECTs and OBS of the probe cell")
    macro = write_probe(tmp_path)
    assert macro["SIZE"] == "0.96 BY 5.04 ;"
    assert macro["SITE"] == "mvh_site ;"
    assert macro["pins"] == {"A": [METAL["A"]], "Y": [METAL["Y"]]}
    assert macro["obs"] == [LOOSE]


def test_label_on_no_pin(tmp_path):
    labels = [("A", 0.80, 0.50), ("Y", *centre(METAL["Y"]))]
    with pytest.raises(LefError, match="label A on Metal1 lies on no Metal1.pin shape"):
        write_probe(tmp_path, labels=labels)


def test_pin_on_no_metal(tmp_path):
    empty = (0.10, 2.50, 0.26, 3.50)
    labels = [("A", *centre(empty)), ("Y", *centre(METAL["Y"]))]
    with pytest.raises(LefError, match="pin A on Metal1 has no Metal1 under it"):
        write_probe(tmp_path, pins=[empty, METAL["Y"]], labels=labels)


def test_port_without_pin(tmp_path):
    with pytest.raises(LefError, match="ports without a labelled pin: Y"):
        write_probe(tmp_path, labels=[("A", *centre(METAL["A"]))])


def test_label_not_port(tmp_path):
    labels = [(net, *centre(box)) for net, box in METAL.items()] + [("Z", *centre(LOOSE))]
    with pytest.raises(LefError, match="labels that are not ports of .*probe.spice: Z"):
        write_probe(tmp_path, pins=[*METAL.values(), LOOSE], labels=labels)


def test_metal_of_two_nets(tmp_path):
    print("checking metal joining A to Y is refused as a short")
    bridge = (0.26, 1.40, 0.50, 1.60)
    with pytest.raises(LefError, match="A.*Y"):
        write_probe(tmp_path, metal=[bridge])


@pytest.mark.parametrize("schematic, message", [
    ("probe_garbled.spice", "PININFO item 'Y:X' is not NAME:I, NAME:O or NAME:B"),
    ("probe_no_direction.spice", "PININFO gives no direction for Y"),
    ("not_toml.spice", "PININFO gives no direction for A, VSS"),
])
def test_schematic_garbled(tmp_path, schematic, message):
    print(f"checking {schematic} is refused")
    with pytest.raises(LefError, match=message):
        write_probe(tmp_path, schematic=schematic)


def test_schematic_missing(tmp_path):
    with pytest.raises(LefError, match="absent.spice: schematic not found"):
        write_probe(tmp_path, schematic=tmp_path / "absent.spice")


def test_schematic_without_subckt(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("*.PININFO A:I Y:O\n")
    with pytest.raises(LefError, match="no .subckt line"):
        read_pininfo(path)


def test_site(tmp_path):
    out = tmp_path / "mvh_site.lef"
    write_site(TEMPLATE, out)
    lines = [line.strip() for line in out.read_text().splitlines()]
    assert "SITE mvh_site" in lines
    assert "SIZE 0.48 BY 5.04 ;" in lines
    assert "CLASS CORE ;" in lines and "SYMMETRY Y ;" in lines


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_assembled_cell(tmp_path, name):
    print(f"checking {name} gives a LEF with every port")
    cell, gds = cells.build(name, tmp_path)
    out = tmp_path / f"{name}.lef"
    write_cell(name, gds, tech.ROOT / "cells" / f"{name}.spice", out, TEMPLATE, LAYERS)
    text = out.read_text()
    ports = [port for port, _ in read_pininfo(tech.ROOT / "cells" / f"{name}.spice")]
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ports
    assert f"  SIZE {cell.width:g} BY {TEMPLATE.height:g} ;" in text.splitlines()
    site_class = "CORE WELLTAP" if name == TEMPLATE.tap_cell else "CORE"
    assert f"  CLASS {site_class} ;" in text.splitlines()
