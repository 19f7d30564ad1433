"""End-to-end characterisation of mvh_inv_x1 at tt, with a hand calculation of its pin capacitance."""

import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hardlib import tech
from hardlib.char import CharError, bench, measure, phases, spice
from hardlib.char.__main__ import main

NETLISTS = tech.ROOT / "build" / "extracted"
CASES = tech.ROOT / "tests" / "cases"
# Cells this test characterises end to end
DRAWN = ["mvh_inv_x1", "mvh_tap"]
EPSILON0 = 8.854e-12


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Run every phase for the inverter and the tap into a fresh folder."""
    out = tmp_path_factory.mktemp("char")
    common = ["--out", str(out), "--netlists", str(NETLISTS), *DRAWN]
    for argv in (["pins", "--corner", "tt"], ["library", "--corner", "tt"], ["limits"], ["tables", "--corner", "tt"]):
        print(f"running python -m hardlib.char {' '.join(argv)}")
        assert main(argv + common) == 0
    return out


def test_tables_of_the_inverter(built):
    print("checking the schema and the tables of build/char/tt/mvh_inv_x1.json")
    record = json.loads((built / "tt" / "mvh_inv_x1.json").read_text())
    assert record["generator"] == "hardlib/char" and record["kind"] == "logic"
    assert record["corner"]["name"] == "tt" and record["corner"]["params"] == {"vddl": 1.2}
    assert record["netlist"] == "build/extracted/mvh_inv_x1.spice"
    assert record["thresholds"] == {"delay_pct": 50, "slew_lower_pct": 10, "slew_upper_pct": 90}
    assert set(record["pins"]) == {"A", "Y"}
    output = record["pins"]["Y"]
    assert output["function"] == "!A" and 0 < output["min_capacitance_pf"] < output["max_capacitance_pf"]

    (arc,) = record["arcs"]
    assert (arc["pin"], arc["related_pin"], arc["timing_sense"], arc["when"]) == ("Y", "A", "negative_unate", None)
    assert arc["loads_pf"][0] == output["min_capacitance_pf"] and arc["loads_pf"][-1] == output["max_capacitance_pf"]
    for key in ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns", "rise_energy_pj", "fall_energy_pj"):
        table = np.array(arc[key])
        assert table.shape == (5, 5), key

    print("checking that delays and slews grow with the load")
    for key in ("cell_rise_ns", "cell_fall_ns", "rise_transition_ns", "fall_transition_ns"):
        assert (np.diff(arc[key], axis=1) > 0).all(), key

    print("checking that a rise and a fall together draw energy")
    assert (np.array(arc["rise_energy_pj"]) + np.array(arc["fall_energy_pj"]) > 0).all()

    print("checking the leakage states")
    assert [entry["when"] for entry in record["leakage"]] == ["!A", "A"]
    powers = [entry["power_nw"] for entry in record["leakage"]]
    assert all(power > 0 for power in powers)
    assert record["leakage_mean_nw"] == pytest.approx(np.mean(powers), rel=1e-5)


def test_library_and_limits(built):
    print("checking library.json and the max_capacitance of mvh_inv_x1")
    library = json.loads((built / "tt" / "library.json").read_text())
    pins = json.loads((built / "tt" / "mvh_inv_x1.pins.json").read_text())["pins"]
    assert library["min_capacitance_pf"] == min(pins["A"]["rise_capacitance_pf"], pins["A"]["fall_capacitance_pf"])
    assert library["slews_ns"][0] == library["fastest_edge_ns"] and library["slews_ns"][-1] == 1.2
    history = library["fastest_edge_iterations_ns"]
    assert abs(history[-1] - history[-2]) <= 0.01 * history[-1]

    limits = json.loads((built / "mvh_inv_x1.limits.json").read_text())
    assert limits["corner"]["name"] == "ss"
    output = limits["outputs"]["Y"]
    assert output["max_capacitance_pf"] == min(output["rise_max_capacitance_pf"], output["fall_max_capacitance_pf"])


def test_library_written_only_on_change(built, tmp_path):
    print("checking that an unchanged record leaves its file untouched")
    path = tmp_path / "library.json"
    record = json.loads((built / "tt" / "library.json").read_text())
    assert phases.write(path, record, only_changed=True)
    stamp = path.stat().st_mtime_ns
    os.utime(path, ns=(stamp - 10**9, stamp - 10**9))
    assert not phases.write(path, record, only_changed=True)
    assert path.stat().st_mtime_ns == stamp - 10**9
    assert phases.write(path, record | {"fastest_edge_ns": 1.0}, only_changed=True)


def test_tap_cell(built):
    print("checking that the tap cell has no pins, arcs or leakage")
    record = json.loads((built / "tt" / "mvh_tap.json").read_text())
    assert record["kind"] == "tap" and record["pins"] == {} and record["arcs"] == [] and record["leakage"] == []


def test_stale_input_refused(built, tmp_path):
    print("checking that tables refuse a pins file of another corner")
    record = json.loads((built / "tt" / "mvh_inv_x1.pins.json").read_text())
    record["corner"]["vdd"] = 3.0
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "mvh_inv_x1.pins.json").write_text(json.dumps(record))
    context = phases.make_context(out=tmp_path, netlists=NETLISTS)
    with pytest.raises(CharError, match="mvh_inv_x1.pins.json: written for corner"):
        phases.tables(context, "mvh_inv_x1", "tt")


def gate_capacitance(netlist, model):
    """Oxide capacitance of every gate on net A, and the wiring capacitance on A, in F."""
    oxides = {kind: float(value) for value, kind in
              re.findall(r"toxo\s*=\s*'([\d.eE+-]+)\*sg13g2_hv_(nmos|pmos)_toxo'", model.read_text())}
    gates = wiring = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].startswith("X") and words[2] == "A":
            size = dict(word.split("=") for word in words[6:] if "=" in word)
            area = float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * 1e-12
            gates += 3.9 * EPSILON0 / oxides[words[5].removeprefix("sg13_hv_")] * area
        elif words[:1] and words[0].startswith("Cw") and "A" in words[1:3]:
            wiring += float(words[3])
    return gates, wiring


def test_pin_capacitance_by_hand(built):
    print("checking the pin capacitance of A against its gate oxide and wiring capacitance")
    model = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
    gates, wiring = gate_capacitance(NETLISTS / "mvh_inv_x1.spice", model)
    by_hand = (gates + wiring) / 1e-12
    measured = json.loads((built / "tt" / "mvh_inv_x1.pins.json").read_text())["pins"]["A"]["capacitance_pf"]
    print(f"gates {gates * 1e15:.3f} fF, wiring {wiring * 1e15:.3f} fF, simulated {measured * 1e3:.3f} fF")
    assert gates > 0 and wiring > 0
    assert by_hand / 1.5 <= measured <= by_hand * 1.5


def test_side_states_of_a_three_input_cell(tmp_path):
    print("checking pins and tables of a hand-written AOI21 with side states and an output that may stay open")
    context = phases.make_context(out=tmp_path, netlists=CASES / "char_netlists", library=CASES / "char_library.toml",
                                  settings=CASES / "char_settings.toml")
    typical, slow = context.corner("tt"), context.corner("ss")
    phases.pins(context, "mvh_test_aoi21", "tt")

    # Stand in for the library and limits phases, which the inverter run covers
    phases.write(phases.library_path(tmp_path, "tt"), {"generator": "hardlib/char", "corner": typical.record(),
                                                        "min_capacitance_pf": 0.005, "slews_ns": [0.05, 1.2]})
    phases.write(phases.limits_path(tmp_path, "mvh_test_aoi21"),
                 {"generator": "hardlib/char", "cell": "mvh_test_aoi21", "corner": slow.record(),
                  "outputs": {"Y": {"max_capacitance_pf": 0.04}}})
    record = phases.tables(context, "mvh_test_aoi21", "tt")

    assert set(record["pins"]) == {"A", "B", "C", "Y"}
    assert all(record["pins"][pin]["capacitance_pf"] > 0 for pin in "ABC")
    assert record["pins"]["Y"]["min_capacitance_pf"] == 0.0
    arcs = {arc["related_pin"]: arc for arc in record["arcs"]}
    assert arcs["A"]["when"] is None and arcs["B"]["when"] is None
    assert arcs["C"]["when"] in ("!A&!B", "!A&B", "A&!B")
    assert all(arc["timing_sense"] == "negative_unate" for arc in arcs.values())
    assert arcs["C"]["loads_pf"] == [0.0, 0.005, 0.04]
    assert np.array(arcs["C"]["cell_rise_ns"]).shape == (2, 3)
    assert len(record["leakage"]) == 8 and record["leakage"][5]["when"] == "A&!B&C"


def test_shifter_measured_on_its_own_swing(tmp_path):
    print("checking the test shifter's pin capacitance at ss is its charge over VDDL (1.08 V)")
    context = phases.make_context(out=tmp_path, netlists=CASES / "char_netlists",
                                  library=CASES / "char_shifter_library.toml", settings=CASES / "char_settings.toml")
    cell, corner = context.cell("mvh_test_shifter"), context.corner("ss")
    record = phases.pins(context, "mvh_test_shifter", "ss")
    assert record["pins"]["A"]["supply"] == "VDDL" and record["pins"]["Y"]["supply"] == "VDD"
    waves = spice.read_waves(context.folder(corner, cell, "pin_A") / "waves.txt",
                             ["time", "v(a_0)", "i(va_0)", "i(vvdd_0)", "v(a_1)", "i(va_1)", "i(vvdd_1)"])
    assert max(waves["v(a_0)"]) == pytest.approx(1.08, abs=1e-6)
    assert waves["v(a_1)"][0] == pytest.approx(1.08, abs=1e-6) and waves["v(a_1)"][-1] == pytest.approx(0, abs=1e-6)
    plan = bench.timing(context.settings, phases.QUICK_SLEW, context.settle(cell))
    for number, key in ((0, "rise_capacitance_pf"), (1, "fall_capacitance_pf")):
        charge = abs(measure.excess_charge(waves["time"], waves[f"i(va_{number})"], *plan.window))
        print(f"{key}: {record['pins']['A'][key] * 1e3:.4g} fF from {charge * 1e15:.4g} fC")
        assert record["pins"]["A"][key] * 1e-12 == pytest.approx(charge / 1.08, rel=1e-5)

    print("checking the shifter's delays run from A at 0.54 V to Y at 1.5 V")
    probe = bench.Probe("A", (), (("Y", 5e-15),), "Y")
    run = bench.edges("shifter delay", tmp_path / "delay", cell, corner, context.settings, [probe], 0.1e-9,
                      context.settle(cell))
    spice.run_all([run], 1)
    edges = bench.measure_edges(run, cell, corner, context.settings)[0]
    time, (start, stop) = run.results["time"], run.plan.window
    for number, rising in ((0, True), (1, False)):
        source, sink = run.results[f"v(a_{number})"], run.results[f"v(y_{number})"]
        begin = measure.crossing(time, source, 0.54, rising, start, stop, "A")
        end = measure.crossing(time, sink, 1.5, rising, start, stop, "Y")
        print(f"{'rising' if rising else 'falling'} delay {edges[number]['delay'] * 1e9:.4g} ns")
        assert edges[number]["output_rising"] is rising and edges[number]["delay"] == pytest.approx(end - begin, rel=1e-9)


@pytest.mark.parametrize("supply, message", [("VDD", "pin A was measured on VDD, but .* puts it on VDDL"),
                                             (None, "no 'supply'")])
def test_shifter_pins_of_another_supply_refused(tmp_path, supply, message):
    print(f"checking tables refuse a pins file of the test shifter with A {'on ' + supply if supply else 'on no supply'}")
    context = phases.make_context(out=tmp_path, netlists=CASES / "char_netlists",
                                  library=CASES / "char_shifter_library.toml", settings=CASES / "char_settings.toml")
    typical, slow = context.corner("tt"), context.corner("ss")
    pin = {"direction": "input", "capacitance_pf": 0.02, "rise_capacitance_pf": 0.02, "fall_capacitance_pf": 0.02}
    if supply:
        pin["supply"] = supply
    header = {"generator": "hardlib/char", "cell": "mvh_test_shifter"}
    phases.write(phases.pins_path(tmp_path, "tt", "mvh_test_shifter"),
                 header | {"corner": typical.record(), "pins": {"A": pin}})
    phases.write(phases.library_path(tmp_path, "tt"), {"generator": "hardlib/char", "corner": typical.record(),
                                                        "min_capacitance_pf": 0.005, "slews_ns": [0.05, 1.2]})
    phases.write(phases.limits_path(tmp_path, "mvh_test_shifter"),
                 header | {"corner": slow.record(), "outputs": {"Y": {"max_capacitance_pf": 0.04}}})
    with pytest.raises(CharError, match=message):
        phases.tables(context, "mvh_test_shifter", "tt")


# Fastest edge

@pytest.mark.parametrize("slews_ps, settles", [((20, 30, 40, 50, 50), True), ((20, 30, 40, 50, 60), False)],
                         ids=["settles at the last step", "still moving at the last step"])
def test_fastest_edge_takes_every_step(tmp_path, monkeypatch, slews_ps, settles):
    print(f"checking the fastest-edge search with output slews {slews_ps} ps over its {phases.EDGE_ITERATIONS} steps")
    context = phases.make_context(out=tmp_path, netlists=CASES / "char_netlists",
                                  library=CASES / "char_shifter_library.toml", settings=CASES / "char_settings.toml")
    cell, corner = context.cell("mvh_test_shifter"), context.corner("tt")
    driven = []

    # Stand in for the benches: step N gives its output slew from the table
    def edges(label, folder, cell, corner, settings, probes, slew, settle):
        driven.append(slew)
        return SimpleNamespace(probes=probes, step=int(folder.name.removeprefix("edge_")))

    def measure_edges(run, cell, corner, settings):
        slew = slews_ps[run.step - 1] * 1e-12
        return [[{"slew": slew, "output_rising": True}, {"slew": 2 * slew, "output_rising": False}]
                for _ in run.probes]

    monkeypatch.setattr(bench, "edges", edges)
    monkeypatch.setattr(bench, "measure_edges", measure_edges)
    monkeypatch.setattr(spice, "run_all", lambda runs, count=None: runs)
    if not settles:
        with pytest.raises(CharError, match="tt: fastest edge did not settle within 1% in 5 iterations"):
            phases.fastest_edge(context, corner, [cell], 5e-15)
        return
    slew, where, history = phases.fastest_edge(context, corner, [cell], 5e-15)
    assert slew == pytest.approx(50e-12) and where == "mvh_test_shifter A->Y"
    assert history == pytest.approx([10e-12, 20e-12, 30e-12, 40e-12, 50e-12, 50e-12])
    assert driven == pytest.approx([10e-12, 20e-12, 30e-12, 40e-12, 50e-12])
