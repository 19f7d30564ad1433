"""Tests of the characteriser's ngspice runs, logs and result files."""

import dataclasses

import pytest

from hardlib import tech
from hardlib.char import CharError, bench, phases, settings, spice

CASES = tech.ROOT / "tests" / "cases"
NETLISTS = tech.ROOT / "build" / "extracted"
NAMES = ["time", "v(a_0)", "i(vvdd_0)"]


def test_waves_read():
    print("checking that a good wrdata file is read by vector name")
    waves = spice.read_waves(CASES / "char_waves.txt", NAMES)
    assert list(waves["v(a_0)"]) == [0.0, 1.65, 3.3]
    assert waves["time"][-1] == 2e-11


@pytest.mark.parametrize("case, message", [
    ("char_waves_missing.txt", "not found"),
    ("char_waves_empty.txt", "empty"),
    ("char_waves_garbled.txt", "line 3 is garbled"),
    ("char_waves_short.txt", "line 3 holds 2 values"),
    ("char_waves_header.txt", "header names"),
    ("char_waves_backwards.txt", "time does not rise"),
])
def test_waves_refused(case, message):
    print(f"checking that {case} fails with '{message}'")
    with pytest.raises(CharError, match=message):
        spice.read_waves(CASES / case, NAMES)


def test_waves_short_of_stop():
    print("checking that a run that ends before its stop time fails")
    with pytest.raises(CharError, match="short of"):
        spice.read_waves(CASES / "char_waves.txt", NAMES, stop=3e-11)


def test_printed_values():
    print("checking the printed values of an operating point")
    values = spice.read_prints(CASES / "char_values.txt", ["i(vvdd_0)", "i(vvdd_1)"])
    assert values == {"i(vvdd_0)": -1.190699015e-13, "i(vvdd_1)": -2.162934019e-13}

    print("checking that an unknown, a missing or an absent value fails")
    with pytest.raises(CharError, match="line 3 is not one of the expected"):
        spice.read_prints(CASES / "char_values_unknown.txt", ["i(vvdd_0)", "i(vvdd_1)"])
    with pytest.raises(CharError, match="no value for i\\(vvdd_2\\)"):
        spice.read_prints(CASES / "char_values.txt", ["i(vvdd_0)", "i(vvdd_1)", "i(vvdd_2)"])
    with pytest.raises(CharError, match="empty"):
        spice.read_prints(CASES / "char_waves_empty.txt", ["i(vvdd_0)"])


@pytest.mark.parametrize("case, message", [
    ("char_error_log.txt", "unknown subckt"),
    ("char_timestep_log.txt", "Timestep too small"),
    ("char_stopped_log.txt", "stopped at the step limit"),
])
def test_log_errors(case, message):
    print(f"checking that the log {case} voids its run")
    with pytest.raises(CharError, match=message):
        spice.check_log((CASES / case).read_text(), "deck.sp")


def inverter_bench(tmp_path, step_limit, name="mvh_inv_x1"):
    context = phases.make_context(out=tmp_path, netlists=NETLISTS)
    cell, corner = context.cell("mvh_inv_x1"), context.corner("tt")
    cell = dataclasses.replace(cell, name=name)
    chosen = dataclasses.replace(context.settings, step_limit=step_limit)
    probe = bench.Probe("A", (), (("Y", 2e-15),), "Y")
    return bench.edges("test inverter", tmp_path / "run", cell, corner, chosen, [probe], 50e-12, 1e-9), cell, corner, chosen


def test_real_run(tmp_path, monkeypatch):
    print("checking a real inverter run with an empty HOME, so the run folder's .spiceinit loads the models")
    monkeypatch.setenv("HOME", "")
    run, cell, corner, chosen = inverter_bench(tmp_path, 200000)
    spice.run_all([run], 1)
    edges = bench.measure_edges(run, cell, corner, chosen)[0]
    assert [edge["output_rising"] for edge in edges] == [False, True]
    assert all(0 < edge["delay"] < 1e-9 for edge in edges)
    assert "osdi" in (run.folder / ".spiceinit").read_text()


def test_step_limit(tmp_path):
    print("checking that a run stopped by a tiny step limit fails, naming its deck")
    run, *_ = inverter_bench(tmp_path, 20)
    with pytest.raises(CharError, match=r"deck\.sp: stopped at the step limit"):
        spice.run_all([run], 1)


def test_failed_run(tmp_path):
    print("checking that a deck that names an unknown cell fails, naming its deck")
    run, *_ = inverter_bench(tmp_path, 200000, name="mvh_no_such_cell")
    with pytest.raises(CharError, match=r"run/deck\.sp: ngspice reports"):
        spice.run_all([run], 1)


def test_corner_keys(tmp_path):
    print("checking that a corner with an unknown or a missing key fails")
    text = settings.LIMITS.read_text()
    assert 'hbt = "typ"\n' in text
    extra = tmp_path / "extra.toml"
    extra.write_text(text.replace('hbt = "typ"\n', 'hbt = "typ"\nvddio = 3.3\n', 1))
    with pytest.raises(CharError, match="unknown keys vddio"):
        settings.load_corners(extra)
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace('temp = 25\n', '', 1))
    with pytest.raises(CharError, match="'temp' is missing"):
        settings.load_corners(missing)
    corners = settings.load_corners()
    assert corners["ss"].volts("VDDL") == 1.08 and corners["tt"].volts("VSS") == 0.0


def test_model_header():
    print("checking the model header of the ss corner")
    corner = settings.load_corners()["ss"]
    lines = spice.model_lines(corner)
    assert lines[0].endswith("cornerMOShv.lib mos_ss") and lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2].endswith("cornerRES.lib res_wcs") and lines[3].endswith("cornerCAP.lib cap_wcs")
    assert lines[4:] == [".temp 125", ".param vdd=3", ".param vddl=1.08"]


def test_models_of_a_signoff_bench(tmp_path):
    print("checking that a bench's own model lines, such as signoff's header, replace the corner's")
    corner = settings.load_corners()["ss"]
    header = ['.include "header.spice"']
    for run in (spice.transient("t", tmp_path, corner, ["r1 a 0 1k"], 1e-9, 1e-11, ["v(a)"], 100, models=header),
                spice.operating_point("o", tmp_path, corner, ["r1 a 0 1k"], ["v(a)"], models=header)):
        assert run.body[1:3] == [header[0], "r1 a 0 1k"]
        assert not any("cornerMOShv" in line for line in run.body)


# Levels of a shifter input

def deck_sources(run):
    """Write the run's deck and read back each source line's name and its DC level or PWL values."""
    run.folder.mkdir(parents=True, exist_ok=True)
    run.deck.write_text("\n".join(run.body) + "\n")
    sources = {}
    for line in run.deck.read_text().splitlines():
        words = line.split(maxsplit=3)
        if words[:1] and words[0].startswith("v"):
            text = words[3]
            if text.startswith("pwl("):
                values = [float(word) for word in text[4:].rstrip(")").split()]
                sources[words[0]] = values[1::2]
            else:
                sources[words[0]] = [float(text)]
    return sources


@pytest.mark.parametrize("corner_name, vddl, vdd", [("tt", 1.2, 3.3), ("ss", 1.08, 3.0)])
def test_shifter_deck_levels(tmp_path, corner_name, vddl, vdd):
    print(f"checking the decks of the test shifter at {corner_name} drive A from 0 to {vddl} V and back "
          f"in two instances, with VDD at {vdd} V")
    context = phases.make_context(out=tmp_path, netlists=CASES / "char_netlists",
                                  library=CASES / "char_shifter_library.toml", settings=CASES / "char_settings.toml")
    cell, corner = context.cell("mvh_test_shifter"), context.corner(corner_name)
    probe = bench.Probe("A", (), (("Y", 2e-15),), "Y")
    edges = bench.edges("shifter edges", tmp_path / "edges", cell, corner, context.settings, [probe], 50e-12, 1e-9)
    sources = deck_sources(edges)
    assert sources["va_0"] == [0.0, 0.0, vddl] and sources["va_1"] == [vddl, vddl, 0.0]
    assert sources["vvdd_0"] == sources["vvdd_1"] == [vdd]

    print("checking the leakage deck holds A at 0 V and at VDDL")
    leakage = bench.leakage("shifter leakage", tmp_path / "leakage", cell, corner, [{"A": 0}, {"A": 1}])
    sources = deck_sources(leakage)
    assert (sources["va_0"], sources["va_1"]) == ([0.0], [vddl])
    assert sources["vvdd_0"] == sources["vvdd_1"] == [vdd]
