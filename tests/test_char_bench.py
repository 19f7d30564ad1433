"""Tests of the characteriser's edge benches: every edge starts from the DC operating point."""

import dataclasses

import numpy as np
import pytest

from hardlib import tech
from hardlib.char import CharError, bench, measure, phases, settings, spice

CASES = tech.ROOT / "tests" / "cases"
NETLISTS = CASES / "char_netlists"
LIBRARY = CASES / "char_drift_library.toml"
SETTINGS = CASES / "char_drift_settings.toml"
CELL = "mvh_test_drift"
LOAD = 2e-15
SLEW = 100e-12
# The reference holds A high this long, over 12 time constants of the drift cell's virtual supply.
LONG_HOLD = 1e-6
SHORT_HOLD = 5e-9


def drift_context(tmp_path, chosen=SETTINGS):
    context = phases.make_context(out=tmp_path, netlists=NETLISTS, library=LIBRARY, settings=chosen)
    return context, context.cell(CELL), context.corner("tt")


def drift_probe():
    return bench.Probe("A", (), (("Y", LOAD),), "Y")


def deck_sources(run):
    """Each PWL source of the deck, by name, as (times, volts)."""
    sources = {}
    for line in run.body:
        words = line.split(maxsplit=3)
        if words[:1] and words[0].startswith("v") and words[3].startswith("pwl("):
            values = [float(word) for word in words[3][4:].rstrip(")").split()]
            sources[words[0]] = (values[0::2], values[1::2])
    return sources


# Deck layout

def test_two_instances_for_each_probe(tmp_path):
    print("checking that each probe becomes a rising and a falling instance in one window after LEAD")
    context, cell, corner = drift_context(tmp_path)
    probes = [drift_probe(), bench.Probe("A", (), (("Y", 2 * LOAD),), "Y")]
    run = bench.edges("layout", tmp_path / "run", cell, corner, context.settings, probes, SLEW, 1e-9)
    ramp = SLEW * context.settings.ramp_per_slew
    sources = deck_sources(run)
    assert sorted(sources) == ["va_0", "va_1", "va_2", "va_3"]
    for name in ("va_0", "va_2"):
        assert sources[name] == ([0, bench.LEAD, bench.LEAD + ramp], [0.0, 0.0, 3.3])
    for name in ("va_1", "va_3"):
        assert sources[name] == ([0, bench.LEAD, bench.LEAD + ramp], [3.3, 3.3, 0.0])
    assert [line.split()[0] for line in run.body if line.startswith("x")] == ["x0", "x1", "x2", "x3"]
    assert "cy_3 y_3 0 4e-15" in run.body

    print("checking the single window and the stop time")
    assert run.plan.window == (bench.LEAD, bench.LEAD + ramp + 1e-9)
    assert run.stop == pytest.approx(bench.LEAD + ramp + 1e-9, rel=1e-12)
    assert [bench.instance_index(1, rising) for rising in bench.EDGES] == [2, 3]


# Falling edge from the DC state

def reference(tmp_path, cell, corner, context):
    """A deck that raises A in two instances and drops it after a long and after a short hold, as a cell
    sees it in use and as a bench that falls soon after the rise would see it."""
    ramp = SLEW * context.settings.ramp_per_slew
    circuit = [bench.netlist_line(cell), "vvdd vdd 0 3.3"]
    falls = []
    for index, hold in enumerate((LONG_HOLD, SHORT_HOLD)):
        fall = bench.LEAD + ramp + hold
        points = [(0, 0), (bench.LEAD, 0), (bench.LEAD + ramp, 3.3), (fall, 3.3), (fall + ramp, 0)]
        circuit += [f"x{index} a_{index} y_{index} vdd 0 {cell.name}", f"cy_{index} y_{index} 0 {LOAD:g}",
                    f"va_{index} a_{index} 0 pwl({' '.join(f'{at:.12g} {volts:g}' for at, volts in points)})"]
        falls.append(fall)
    stop = falls[0] + ramp + context.settle(cell)
    vectors = ["v(a_0)", "v(y_0)", "v(a_1)", "v(y_1)"]
    run = spice.transient("drift reference", tmp_path / "reference", corner, circuit, stop, 1e-9, vectors,
                          context.settings.step_limit)
    return run, falls


def reference_delays(run, falls):
    """(rising delay of x0, falling delay after the long hold, falling delay after the short hold)."""
    time, waves, rails = run.results["time"], run.results, (0.0, 3.3)
    rise = measure.delay(time, waves["v(a_0)"], waves["v(y_0)"], rails, rails, True, True, 0, falls[1])
    long_fall, short_fall = (measure.delay(time, waves[f"v(a_{index})"], waves[f"v(y_{index})"], rails, rails,
                                           False, False, falls[index], run.stop) for index in (0, 1))
    return rise, long_fall, short_fall


def test_fall_from_the_dc_state(tmp_path):
    print("checking that the measured fall of the drift cell is the one after a long hold of A high")
    context, cell, corner = drift_context(tmp_path)
    assert context.settle(cell) == pytest.approx(30e-9)
    run = bench.edges("drift", tmp_path / "edges", cell, corner, context.settings, [drift_probe()], SLEW,
                      context.settle(cell))
    check, falls = reference(tmp_path, cell, corner, context)
    spice.run_all([run, check], 2)
    rise, fall = bench.measure_edges(run, cell, corner, context.settings)[0]
    by_hand, long_fall, short_fall = reference_delays(check, falls)
    print(f"bench: rise {rise['delay'] * 1e9:.4g} ns, fall {fall['delay'] * 1e9:.4g} ns")
    print(f"reference: rise {by_hand * 1e9:.4g} ns, fall after {LONG_HOLD * 1e9:g} ns {long_fall * 1e9:.4g} ns, "
          f"after {SHORT_HOLD * 1e9:g} ns {short_fall * 1e9:.4g} ns")
    assert (rise["output_rising"], fall["output_rising"]) == (True, False)
    assert rise["delay"] == pytest.approx(by_hand, rel=0.01)
    assert fall["delay"] == pytest.approx(long_fall, rel=0.01)
    assert fall["delay"] > 10 * short_fall


def test_window_too_short_without_settle_ns(tmp_path):
    print("checking that the drift cell's fall overruns the default window when the settings give no settle_ns")
    plain = tmp_path / "plain.toml"
    text = SETTINGS.read_text()
    assert "[cell.mvh_test_drift]\nsettle_ns = 30\n" in text
    plain.write_text(text.replace("[cell.mvh_test_drift]\nsettle_ns = 30\n", ""))
    context, cell, corner = drift_context(tmp_path, plain)
    assert context.settle(cell) == pytest.approx(6e-9)
    run = bench.edges("drift", tmp_path / "edges", cell, corner, context.settings, [drift_probe()], SLEW,
                      context.settle(cell))
    spice.run_all([run], 1)
    with pytest.raises(CharError, match="Y of instance x1 is .* not settled at 0 V; the window is too short "
                                        r"\(give mvh_test_drift a longer settle_ns"):
        bench.measure_edges(run, cell, corner, context.settings)


def synthetic_run(cell, corner, context, rest, end=0.0):
    """A run of one probe with straight-line waves; the falling instance's output rests at rest volts
    and ends the window at end volts."""
    plan = bench.timing(context.settings, SLEW, 1e-9)
    time = np.linspace(0, plan.stop, 101)
    start, stop = plan.window
    up = np.interp(time, [0, start, start + plan.ramp, stop], [0, 0, 3.3, 3.3])
    down = 3.3 - up
    later = np.interp(time, [0, start + plan.ramp / 2, start + plan.ramp * 1.5, stop], [rest, rest, end, end])
    run = spice.Run("synthetic", cell.netlist.parent, [], plan=plan, probes=(drift_probe(),))
    flat = np.zeros_like(time)
    run.results = {"time": time, "v(a_0)": up, "i(va_0)": flat, "i(vvdd_0)": flat, "v(y_0)": up,
                   "v(a_1)": down, "i(va_1)": flat, "i(vvdd_1)": flat, "v(y_1)": later}
    return run


def test_output_that_does_not_rest_at_its_function(tmp_path):
    print("checking that a falling instance whose output rests off its function's level fails")
    context, cell, corner = drift_context(tmp_path)
    rise, fall = bench.measure_edges(synthetic_run(cell, corner, context, 3.3), cell, corner, context.settings)[0]
    assert fall["delay"] == pytest.approx(bench.timing(context.settings, SLEW, 1e-9).ramp / 2, rel=1e-6)
    assert rise["delay"] == pytest.approx(0, abs=1e-15)

    print("checking 2% of the swing (66 mV) under the rail passes just inside and fails just past")
    bench.measure_edges(synthetic_run(cell, corner, context, 3.236), cell, corner, context.settings)
    with pytest.raises(CharError, match="Y of instance x1 rests at 3.232 V in the operating point, not at 3.3 V"):
        bench.measure_edges(synthetic_run(cell, corner, context, 3.232), cell, corner, context.settings)


def test_output_that_ends_off_its_rail(tmp_path):
    print("checking that a falling instance whose output ends 65 mV over its rail passes and 67 mV fails")
    context, cell, corner = drift_context(tmp_path)
    bench.measure_edges(synthetic_run(cell, corner, context, 3.3, 0.065), cell, corner, context.settings)
    with pytest.raises(CharError, match="Y of instance x1 is 0.067 V at .* not settled at 0 V; the window is too short"):
        bench.measure_edges(synthetic_run(cell, corner, context, 3.3, 0.067), cell, corner, context.settings)


class RaisedLowCell:
    """The drift cell with its output swinging from 1 V to VDD, which no drawn cell does yet."""

    def __init__(self, cell):
        self.cell = cell

    def __getattr__(self, name):
        return getattr(self.cell, name)

    def rails(self, pin, corner):
        low, high = self.cell.rails(pin, corner)
        return (1.0, high) if pin == "Y" else (low, high)


def test_output_with_a_raised_low_rail_is_judged_on_its_own_swing(tmp_path):
    print("checking that an output on 1 V to 3.3 V ending 45 mV over its low rail passes and 47 mV fails, "
          "2% of its 2.3 V swing being 46 mV")
    context, drift, corner = drift_context(tmp_path)
    cell = RaisedLowCell(drift)
    for end, settles in ((1.045, True), (1.047, False)):
        run = synthetic_run(drift, corner, context, 3.3, end)
        run.results["v(y_0)"] = 1.0 + run.results["v(a_0)"] * 2.3 / 3.3
        if settles:
            rise, fall = bench.measure_edges(run, cell, corner, context.settings)[0]
            assert (rise["output_rising"], fall["output_rising"]) == (True, False)
            continue
        with pytest.raises(CharError, match="Y of instance x1 is 1.047 V at .* not settled at 1 V; the window is too short"):
            bench.measure_edges(run, cell, corner, context.settings)


# The settle_ns key

def test_settle_picks_the_greater(tmp_path):
    print("checking that a cell's settle_ns raises its settling time and never lowers it, in both orders")
    context, cell, _ = drift_context(tmp_path)
    for own, default, expected in ((30.0, phases.SETTLE, 30e-9), (2.0, phases.SETTLE, 6e-9),
                                   (30.0, phases.SWEEP_SETTLE, 48e-9), (50.0, phases.SWEEP_SETTLE, 50e-9)):
        context.settings = dataclasses.replace(context.settings, settle_ns=((CELL, own),))
        assert context.settle(cell, default) == pytest.approx(expected)
    context.settings = dataclasses.replace(context.settings, settle_ns=(("mvh_other", 30.0),))
    assert context.settle(cell) == pytest.approx(6e-9)


@pytest.mark.parametrize("replacement, message", [
    ("settle_ns = 0.001", None),
    ("settle_ns = 0", "settle_ns must be positive"),
    ("settle_ns = -30", "settle_ns must be positive"),
    ('settle_ns = "30"', "'settle_ns' is missing or of the wrong type"),
    ("settle_ns = true", "'settle_ns' is missing or of the wrong type"),
    ("settle_ns = nan", "settle_ns must be positive"),
    ("settle = 30", "unknown keys settle"),
    ("", "'settle_ns' is missing"),
])
def test_settle_ns_refused(tmp_path, replacement, message):
    print(f"checking the cell table with '{replacement}'" + (f" fails with '{message}'" if message else " is read"))
    path = tmp_path / "settings.toml"
    path.write_text(SETTINGS.read_text().replace("settle_ns = 30", replacement))
    if message is None:
        assert settings.load_settings(path).cell_settle_ns(CELL) == 0.001
        return
    with pytest.raises(CharError, match=message):
        settings.load_settings(path)


def test_settle_ns_of_an_unknown_cell(tmp_path):
    print("checking that a cell table whose cell the library lacks, or that is no table, fails")
    text = SETTINGS.read_text()
    stranger = tmp_path / "stranger.toml"
    stranger.write_text(text.replace("[cell.mvh_test_drift]", "[cell.mvh_test_drfit]"))
    with pytest.raises(CharError, match="names mvh_test_drfit, which .*char_drift_library.toml does not hold"):
        drift_context(tmp_path, stranger)
    flat = tmp_path / "flat.toml"
    flat.write_text("cell = 30\n" + text.replace("[cell.mvh_test_drift]\nsettle_ns = 30\n", ""))
    with pytest.raises(CharError, match="'cell' must hold one table for each cell"):
        settings.load_settings(flat)
    bare = tmp_path / "bare.toml"
    bare.write_text(text.replace("[cell.mvh_test_drift]\nsettle_ns = 30\n", "[cell]\nmvh_test_drift = 30\n"))
    with pytest.raises(CharError, match=r"\[cell.mvh_test_drift\]: must be a table"):
        settings.load_settings(bare)


# The step_limit key

@pytest.mark.parametrize("limit, message", [(1, None), (0, "step_limit must be positive")])
def test_step_limit_of_one_is_the_least(tmp_path, limit, message):
    print(f"checking that a step_limit of {limit} " + (f"fails with '{message}'" if message else "is read"))
    text = SETTINGS.read_text()
    assert "step_limit = 200000" in text
    path = tmp_path / "settings.toml"
    path.write_text(text.replace("step_limit = 200000", f"step_limit = {limit}"))
    if message is None:
        assert settings.load_settings(path).step_limit == 1
        return
    with pytest.raises(CharError, match=message):
        settings.load_settings(path)
