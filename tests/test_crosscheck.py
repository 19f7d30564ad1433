"""Second simulations of the figures that signoff does not simulate again."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from hardlib import tech
from hardlib.char import settings as config, spice
from hardlib.study import sizing_efls as study

ROOT = tech.ROOT
NETLIST = ROOT / "build" / "extracted" / "mvh_inv_x1.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def liberty_text(corner):
    path = ROOT / "lib" / f"mvh_{corner}.lib"
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def cell_block(text, cell):
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:] if end < 0 else text[start:end]


def attribute(text, name):
    found = re.findall(rf"\b{name} : ([-+0-9.eE]+);", text)
    assert len(found) == 1, f"expected one {name}, found {found}"
    return float(found[0])


def table(block, kind):
    """index_1, index_2 and rows of one table in a timing group."""
    match = re.search(rf"\b{kind} \(\w+\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*values \((.*?)\);",
                      block, re.S)
    assert match, f"no {kind} table"
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", match[3])]
    return [float(value) for value in match[1].split(",")], [float(value) for value in match[2].split(",")], rows


# Output slew at max_capacitance, by a deck of its own with ngspice measures

def slews_at(tmp_path, load_pf, corner):
    """Rising and falling output slew (ns) of mvh_inv_x1 at ss, driven by max_transition ramps."""
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make first"
    assert KIT.is_dir(), f"PDK_ROOT holds no ihp-sg13g2 kit ({KIT})"
    vdd, temp = corner["vdd"], corner["temp"]
    ramp = corner["max_transition"] / 0.8
    models = KIT / "libs.tech" / "ngspice" / "models"
    osdi = sorted((KIT / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{path}'\n" for path in osdi))
    deck = tmp_path / "slew.sp"
    deck.write_text(f"""* output slew of mvh_inv_x1 at max_capacitance
.lib {models}/cornerMOShv.lib mos_ss
.lib {models}/cornerRES.lib res_wcs
.lib {models}/cornerCAP.lib cap_wcs
.include {NETLIST}
.temp {temp}
vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 {1 + ramp}n {vdd} 21n {vdd} {21 + ramp}n 0)
x1 a y vdd 0 mvh_inv_x1
cload y 0 {load_pf}p
.tran 1p 41n
.meas tran fall_slew trig v(y) val={0.9 * vdd} fall=1 targ v(y) val={0.1 * vdd} fall=1
.meas tran rise_slew trig v(y) val={0.1 * vdd} rise=1 targ v(y) val={0.9 * vdd} rise=1
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "HOME": str(tmp_path)})
    found = dict(re.findall(r"^(rise_slew|fall_slew)\s*=\s*(\S+)", done.stdout, re.M))
    assert done.returncode == 0 and len(found) == 2, f"ngspice failed or measured nothing:\n{done.stdout[-2000:]}"
    return float(found["rise_slew"]) * 1e9, float(found["fall_slew"]) * 1e9


@pytest.fixture(scope="module")
def slow_corner():
    text = liberty_text("ss")
    corner = next(entry for entry in tech.read_toml(ROOT / "signoff" / "hardlib.limits.toml")["corner"]
                  if entry["name"] == "ss")
    assert (corner["process"], corner["res"], corner["cap"]) == ("ss", "wcs", "wcs")
    return {"vdd": corner["vdd"], "temp": corner["temp"], "max_transition": attribute(text, "default_max_transition"),
            "max_capacitance": attribute(cell_block(text, "mvh_inv_x1"), "max_capacitance")}


def test_max_capacitance_meets_max_transition(tmp_path, slow_corner):
    limit, load = slow_corner["max_transition"], slow_corner["max_capacitance"]
    rise, fall = slews_at(tmp_path, load, slow_corner)
    print(f"checking mvh_inv_x1 at ss with {load * 1e3:.2f} fF: rising slew {rise:.4f} ns, falling {fall:.4f} ns, "
          f"max_transition {limit} ns")
    assert rise == pytest.approx(limit, rel=0.02)
    assert fall < 0.9 * limit


def test_half_and_double_load(tmp_path, slow_corner):
    limit, load = slow_corner["max_transition"], slow_corner["max_capacitance"]
    for scale, side in ((0.5, "under"), (2.0, "over")):
        rise, _ = slews_at(tmp_path, load * scale, slow_corner)
        print(f"checking {scale} times max_capacitance gives a rising slew of {rise:.4f} ns, {side} {limit} ns")
        assert (rise < 0.7 * limit) if scale < 1 else (rise > 1.4 * limit)


# Verilog delays against the Liberty entry they name

def test_verilog_delay_is_the_named_entry():
    verilog = (ROOT / "verilog" / "mvh_inv_x1.v").read_text()
    match = re.search(r"// cell_rise and cell_fall of A to Y, (\w+), slew index (\d) \(([\d.e-]+) ns\), "
                      r"load index (\d) \(([\d.e-]+) pF\)\s*\n\s*\(A => Y\) = \(([\d.e-]+), ([\d.e-]+)\);", verilog)
    assert match, "the Verilog model names no table entry for A to Y"
    corner, slew_at, slew, load_at, load, rise, fall = match.groups()
    block = cell_block(liberty_text(corner), "mvh_inv_x1")
    slews, loads, rises = table(block, "cell_rise")
    _, _, falls = table(block, "cell_fall")
    slew_at, load_at = int(slew_at), int(load_at)
    print(f"checking Verilog A to Y ({rise}, {fall}) ns against {corner} cell_rise and cell_fall at "
          f"slew {slews[slew_at]} ns and load {loads[load_at]} pF")
    assert float(slew) == pytest.approx(slews[slew_at]) and float(load) == pytest.approx(loads[load_at])
    assert float(rise) == pytest.approx(rises[slew_at][load_at], rel=1e-5)
    assert float(fall) == pytest.approx(falls[slew_at][load_at], rel=1e-5)
    assert abs(float(rise) - float(fall)) > 0.1 * float(fall)


# Fastest edge against the tables that signoff simulates again

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_slew_index_starts_at_the_fastest_edge(corner):
    block = cell_block(liberty_text(corner), "mvh_inv_x1")
    slews, loads, rises = table(block, "rise_transition")
    _, _, falls = table(block, "fall_transition")
    fastest = min(rises[0][0], falls[0][0])
    print(f"checking at {corner}: the fastest output edge {fastest:.5f} ns at slew {slews[0]} ns and load "
          f"{loads[0]} pF starts the slew index")
    assert fastest == pytest.approx(slews[0], rel=0.02)
    assert loads[0] == pytest.approx(attribute(block, "min_capacitance"))


# Load of a routed net, from the SPEF and the Liberty by hand

def spef_net_capacitance(path, net):
    """Total capacitance in pF of one net of a SPEF, through its name map."""
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT 1 (PF|FF)$", text, re.M)
    assert unit, f"{path} has no C_UNIT line"
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    keys = [key for key, name in names.items() if name == net] or [net]
    found = re.findall(rf"^\*D_NET {re.escape(keys[0])} ([0-9.eE+-]+)$", text, re.M)
    assert len(found) == 1, f"{path}: expected one D_NET for {net}, found {found}"
    return float(found[0]) * (1.0 if unit[1] == "PF" else 1e-3)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_routed_load_is_pins_and_wire(corner):
    from hardlib.block import limits

    block = ROOT / "build" / "block"
    spef, verilog = block / f"5_final.{corner}.spef", block / "5_final.v"
    assert spef.is_file() and verilog.is_file(), "the routed block is missing: run make block first"
    print(f"checking the {corner} load of mode_n (four inverter inputs) against the SPEF and Liberty sum")

    # Add four pin capacitances to the extracted wire
    pin = attribute(cell_block(liberty_text(corner), "mvh_inv_x1"), "capacitance")
    by_hand = spef_net_capacitance(spef, "mode_n") + 4 * pin

    # Read the load that the limits check reports
    script = block / f"crosscheck_{corner}.tcl"
    limits.write_script(script, (ROOT / "lib" / f"mvh_{corner}.lib").resolve(), verilog.resolve(), "housekeeping",
                        (ROOT / "block" / "housekeeping.sdc").resolve(), spef.resolve())
    open_cells = limits.read_pending(ROOT / "signoff" / "pending", "housekeeping")
    reported = limits.parse_report(limits.run_sta(script, spef), str(spef), open_cells)
    load = reported[("u_mode", "Y")][1][0] / limits.PICOFARAD
    print(f"by hand {by_hand:.5f} pF, OpenSTA {load:.5f} pF")
    assert load == pytest.approx(by_hand, rel=0.05)


# EF-LS delays of the study's schematic against the characterised tables

SHIFTER = "mvh_lsefls_x1"
SLEW_AT, LOAD_AT = 2, 2
# The schematic lacks the extracted wiring (about 8 fF on the cell), so its delays run a little short.
DELAY_TOLERANCE = 0.20


def delay_problems(simulated, liberty):
    """Each way a simulated (rise, fall) pair in ns departs from the Liberty pair."""
    problems = []
    for edge, ours, theirs in zip(("rise", "fall"), simulated, liberty):
        if not theirs > 0:
            problems.append(f"the Liberty {edge} delay {theirs} ns is not a positive number")
        elif not abs(ours - theirs) <= DELAY_TOLERANCE * theirs:
            problems.append(f"the simulated {edge} delay {ours} ns is more than {DELAY_TOLERANCE:.0%} from the "
                            f"Liberty {theirs} ns")

    # Require the slow falling edge in both, so a swapped edge fails
    for source, (rise, fall) in (("simulated", simulated), ("Liberty", liberty)):
        if not fall > rise:
            problems.append(f"the {source} falling delay {fall} ns does not exceed the rising {rise} ns")
    return problems


@pytest.mark.parametrize("simulated, liberty, count", [
    ((0.3597, 1.1997), (0.30, 1.00), 0),
    ((0.2403, 0.8003), (0.30, 1.00), 0),
    ((0.3603, 1.00), (0.30, 1.00), 1),
    ((0.30, 0.7997), (0.30, 1.00), 1),
    ((0.50, 0.48), (0.48, 0.50), 1),
    ((0.48, 0.50), (0.50, 0.48), 1),
    ((1.00, 0.30), (0.30, 1.00), 3),
    ((float("nan"), 1.00), (0.30, 1.00), 2),
    ((0.30, 1.00), (0.0, 1.00), 1),
])
def test_delay_comparison_limits(simulated, liberty, count):
    print(f"checking simulated {simulated} ns against Liberty {liberty} ns gives {count} problem{'' if count == 1 else 's'}")
    assert len(delay_problems(simulated, liberty)) == count


def schematic_candidate():
    """The study's grid point that matches cells/mvh_lsefls_x1.spice in every device, and its device stacks."""
    template = tech.load_template()
    rules = tech.load_rules(kit=template.kit)
    schematic = study.read_schematic()
    found = []
    for candidate in study.grid():
        stacks, _ = study.stacks(candidate, template, rules)
        if not study.differences(candidate, stacks, schematic):
            found.append((candidate, stacks))
    assert len(found) == 1, f"{study.SCHEMATIC}: {len(found)} grid points of the study match it, expected one"
    return found[0]


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_shifter_delays_match_the_liberty(tmp_path, monkeypatch, corner_name):
    monkeypatch.setenv("HOME", str(tmp_path))

    # Read one interior entry of the A to Y tables
    block = cell_block(liberty_text(corner_name), SHIFTER)
    assert block.count("timing ()") == 1, f"{SHIFTER} at {corner_name}: expected one timing group"
    assert 'related_pin : "A";' in block and "timing_sense : positive_unate;" in block
    slews, loads, rises = table(block, "cell_rise")
    fall_slews, fall_loads, falls = table(block, "cell_fall")
    assert (fall_slews, fall_loads) == (slews, loads)
    assert 0 < SLEW_AT < len(slews) - 1 and 0 < LOAD_AT < len(loads) - 1
    slew, load = slews[SLEW_AT], loads[LOAD_AT]
    liberty = (rises[SLEW_AT][LOAD_AT], falls[SLEW_AT][LOAD_AT])

    # Simulate the schematic on a straight ramp into the same load
    candidate, stacks = schematic_candidate()
    corner = config.pick_corner(config.load_corners(), corner_name)
    print(f"checking {SHIFTER} ({candidate.name}) at {corner_name} with a {slew} ns slew and {load} pF "
          f"against cell_rise and cell_fall at slew index {SLEW_AT} and load index {LOAD_AT}")
    run = study.ramp_deck(candidate, corner, tmp_path / "run", config.load_settings(), stacks, slew * 1e-9,
                          load * 1e-12)
    spice.run_all([run], 1)
    simulated = tuple(delay * 1e9 for delay in study.ramp_delays(run, corner))

    # Compare each edge
    for edge, ours, theirs in zip(("rise", "fall"), simulated, liberty):
        print(f"  {edge}: simulated {ours:.4f} ns, Liberty {theirs:.4f} ns ({ours / theirs - 1:+.1%})")
    assert delay_problems(simulated, liberty) == []
