"""Tests of the cell-edge margins."""

import klayout.db as db
import pytest

from hardlib import tech
from hardlib.layout import cells
from hardlib.layout.pcells import RuleError

TEMPLATE = tech.load_template()
RULES = tech.load_rules()
LAYERS = tech.load_layers()


def rules_with(name, value):
    """The real rules with one value changed."""
    values = dict(RULES.values)
    values[name] = value
    return tech.Rules(values, RULES.sections, RULES.kit)


def drawn_boxes(cell, name):
    index = cell.layout.find_layer(*LAYERS[name])
    region = db.Region(cell.drawing.cell.begin_shapes_rec(index)).merged()
    return [box.to_dtype(cell.layout.dbu) for box in (polygon.bbox() for polygon in region.each())]


def test_side_margin_is_half_a_space():
    row = cells.Row(TEMPLATE, RULES)
    print(f"checking the side margin {row.side} um is half of Act.b {RULES['Act.b']} um")
    assert 2 * row.side == pytest.approx(RULES["Act.b"])


@pytest.mark.parametrize("layer, rules", [("NWell.drawing", ("NW.c1", "NW.e1")), ("pSD.drawing", ("pSD.c",)),
                                          ("ThickGateOx.drawing", ("TGO.a",))])
def test_reach_meets_enclosure(layer, rules):
    row = cells.Row(TEMPLATE, RULES)
    need = max(RULES[rule] for rule in rules)
    print(f"checking {layer} reaches {row.reach[layer]} um past the edge, enclosing the side margin by {need} um")
    assert row.side + row.reach[layer] == pytest.approx(need)


@pytest.mark.parametrize("reach, accepted", [(0.075, True), (0.08, False)])
def test_psd_reach_against_nwell_tie(reach, accepted):
    rules = rules_with("pSD.c", round(cells.Row(TEMPLATE, RULES).side + reach, 6))
    print(f"checking a pSD reach of {reach} um is {'accepted' if accepted else 'refused'} by pSD.d1")
    if accepted:
        cells.Row(TEMPLATE, rules)
    else:
        with pytest.raises(RuleError, match="pSD.d1"):
            cells.Row(TEMPLATE, rules)


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_layers_reach_past_side_edges(tmp_path, name):
    cell, _ = cells.build(name, tmp_path)
    row = cell.row
    print(f"checking {name} draws NWell, ThickGateOx and DigiBnd against its {cell.width} um box")
    for layer, reach in row.reach.items():
        for box in drawn_boxes(cell, layer):
            if layer == "pSD.drawing" and box.left > 0:
                continue
            assert (box.left, box.right) == (pytest.approx(-reach), pytest.approx(cell.width + reach)), layer
    assert [(box.left, box.right) for box in drawn_boxes(cell, "DigiBnd.drawing")] == [(0, pytest.approx(cell.width))]


@pytest.mark.parametrize("name", sorted(cells.ASSEMBLERS))
def test_activ_keeps_side_margin(tmp_path, name):
    cell, _ = cells.build(name, tmp_path)
    boxes = drawn_boxes(cell, "Activ.drawing")
    print(f"checking {len(boxes)} Activ areas of {name} keep {cell.row.side} um from the side edges")
    assert boxes
    for box in boxes:
        assert box.left >= cell.row.side - 1e-9 and box.right <= cell.width - cell.row.side + 1e-9


def test_inverter_is_three_sites(tmp_path):
    cell, _ = cells.build("mvh_inv_x1", tmp_path)
    print(f"checking mvh_inv_x1 is {cell.width / TEMPLATE.site_width:g} sites wide")
    assert cell.width == pytest.approx(3 * TEMPLATE.site_width)


def test_tap_keeps_implant_spaces(tmp_path):
    cell, _ = cells.build("mvh_tap", tmp_path)
    row = cell.row
    activ = sorted(drawn_boxes(cell, "Activ.drawing"), key=lambda box: box.bottom)
    implant = [box for box in drawn_boxes(cell, "pSD.drawing") if box.top < TEMPLATE.psd_bottom]
    print("checking the substrate tie's pSD keeps pSD.d from a neighbour and the NWell tie keeps Cnt.g1")
    assert len(implant) == 1
    assert implant[0].left + row.side >= RULES["pSD.d"] - 1e-9
    assert activ[-1].left + RULES["Cnt.c"] - row.reach["pSD.drawing"] >= RULES["Cnt.g1"] - 1e-9


@pytest.mark.parametrize("name", ["mvh_inv_x1"])
def test_pins_hold_a_via_on_a_track(tmp_path, name):
    cell, _ = cells.build(name, tmp_path)
    half = cells.PIN_WIDTH / 2
    for net, boxes in cell.pins.items():
        if net in (TEMPLATE.rail_top, TEMPLATE.rail_bottom):
            continue
        box = boxes[0]
        track = cell.metal2_track((box[0] + box[2]) / 2)
        print(f"checking pin {net} from {box[0]} to {box[2]} um holds the Metal2 track at {track} um")
        assert box[0] <= track - half + 1e-9 and box[2] >= track + half - 1e-9
        assert (track - TEMPLATE.metal2_offset) / TEMPLATE.metal2_pitch == pytest.approx(
            round((track - TEMPLATE.metal2_offset) / TEMPLATE.metal2_pitch))


@pytest.mark.parametrize("low, high, accepted", [(0.09, 0.40, True), (0.085, 0.40, False),
                                                  (1.04, 1.35, True), (1.04, 1.355, False)])
def test_pin_span_margin(tmp_path, low, high, accepted):
    cell, _ = cells.build("mvh_inv_x1", tmp_path)
    print(f"checking a pin from {low} to {high} um in a {cell.width} um cell is "
          f"{'accepted' if accepted else 'refused'}")
    if accepted:
        assert cell.pin_span(low, high) == (low, high)
    else:
        with pytest.raises(RuleError, match="M1.b"):
            cell.pin_span(low, high)


@pytest.mark.parametrize("psd_c1, cnt_g2, grow", [(0.03, 0.09, 0.04), (0.06, 0.09, 0.06), (0.03, 0.12, 0.07)])
def test_tie_implant_takes_the_greater_rule(psd_c1, cnt_g2, grow):
    from hardlib.layout.pcells import Tie

    values = dict(RULES.values, **{"pSD.c1": psd_c1, "Cnt.g2": cnt_g2})
    rules = tech.Rules(values, RULES.sections, RULES.kit)
    print(f"checking pSD.c1 {psd_c1} and Cnt.g2 {cnt_g2} give a substrate tie implant of {grow} um")
    assert Tie(rules, "substrate", 0.3, 1.0).implant_grow == pytest.approx(grow)
    assert Tie(rules, "nwell", 0.3, 1.0).implant_grow == 0


@pytest.mark.parametrize("psd_bottom, fits", [(2.10, True), (2.22, True), (2.225, False), (2.30, False)])
def test_inverter_devices_fit_their_bands(tmp_path, psd_bottom, fits):
    text = (tech.TECH / "template.toml").read_text()
    path = tmp_path / "template.toml"
    path.write_text(text.replace("psd_bottom_um = 2.10", f"psd_bottom_um = {psd_bottom}"))
    template = tech.load_template(path)
    row = cells.Row(template, RULES)
    print(f"checking pSD at {psd_bottom} um leaves a PMOS band of {row.pmos_high - row.pmos_low:.3f} um for 2.0 um")
    if fits:
        cells.inv_x1(template, RULES, LAYERS)
    else:
        with pytest.raises(RuleError, match="PMOS finger does not fit"):
            cells.inv_x1(template, RULES, LAYERS)
