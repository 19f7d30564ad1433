"""Tests of the characteriser's measurements, picks and index builders on synthetic waveforms."""

import numpy as np
import pytest

from hardlib.char import CharError, measure, phases

# Synthetic edge: the input ramps 0 to 3.3 V from 1 ns to 2 ns, and the output falls linearly from 1.5 ns to 2.5 ns
TIME = np.linspace(0, 10e-9, 10001)
SOURCE = np.interp(TIME, [0, 1e-9, 2e-9, 10e-9], [0, 0, 3.3, 3.3])
SINK = np.interp(TIME, [0, 1.5e-9, 2.5e-9, 10e-9], [3.3, 3.3, 0, 0])
RAILS = (0.0, 3.3)


def test_crossings_interpolate():
    print("checking that a crossing between two points is interpolated")
    time, wave = np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 3.0])
    assert measure.crossings(time, wave, 2.0, True) == [1.5]
    assert measure.crossings(time, wave, 2.0, False) == []
    assert measure.crossings(time[::-1] * -1, wave[::-1], 2.0, False) == [-1.5]


def test_crossing_outside_window_fails():
    print("checking that a wave that never crosses inside the window fails with its name")
    with pytest.raises(measure.MeasureError, match="output never rises through 1.65 V"):
        measure.crossing(TIME, SINK, 1.65, True, 0, 10e-9, "output")
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.crossing(TIME, SINK, 1.65, False, 3e-9, 10e-9, "output")


def test_delay_and_slew():
    print("checking delay 50% to 50% and slew 10% to 90% on linear edges")
    delay = measure.delay(TIME, SOURCE, SINK, RAILS, RAILS, True, False, 0, 10e-9)
    assert delay == pytest.approx(0.5e-9, rel=1e-6)
    assert measure.slew(TIME, SINK, RAILS, False, 0, 10e-9) == pytest.approx(0.8e-9, rel=1e-6)
    assert measure.slew(TIME, SOURCE, RAILS, True, 0, 10e-9) == pytest.approx(0.8e-9, rel=1e-6)

    print("checking that each pin's own swing sets its threshold")
    low_swing = SOURCE * 1.2 / 3.3
    delay = measure.delay(TIME, low_swing, SINK, (0.0, 1.2), RAILS, True, False, 0, 10e-9)
    assert delay == pytest.approx(0.5e-9, rel=1e-6)

    print("checking that an output crossing before its input gives a negative delay")
    early = np.interp(TIME, [0, 0.5e-9, 1.5e-9, 10e-9], [3.3, 3.3, 0, 0])
    assert measure.delay(TIME, SOURCE, early, RAILS, RAILS, True, False, 0, 10e-9) == pytest.approx(-0.5e-9, rel=1e-6)


def test_charge_and_energy():
    print("checking charge and energy of a 1 mA pulse over 2 ns on a 1 uA standing current")
    current = 1e-6 + np.where((TIME >= 2e-9) & (TIME <= 4e-9), 1e-3, 0.0)
    assert measure.charge(TIME, current, 0, 10e-9) == pytest.approx(2e-12 + 1e-14, rel=1e-3)
    assert measure.excess_charge(TIME, current, 0, 10e-9) == pytest.approx(2e-12, rel=1e-3)
    assert measure.energy(TIME, current, 3.3, 0, 10e-9) == pytest.approx(6.6e-12, rel=1e-3)

    print("checking that a window outside the run fails")
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.charge(TIME, current, 0, 11e-9)


def test_least_and_greatest_in_both_orders():
    print("checking every pick of a least or greatest with unequal values in both orders")
    pairs = [("big", 2.0), ("small", 1.0)]
    for order in (pairs, pairs[::-1]):
        assert phases.least_capacitance(order)[0] == "small"
        assert phases.fastest(order)[0] == "small"
        assert phases.smaller_load(order)[0] == "small"
        assert measure.least(order, lambda item: item[1], "items")[0] == "small"
        assert measure.greatest(order, lambda item: item[1], "items")[0] == "big"
    for order in ([1.0, 2.0], [2.0, 1.0]):
        assert phases.pin_capacitance(order) == 2.0

    print("checking that the slowest side state is kept")
    quick = {"cell_rise_ns": [[0.1, 0.2]], "cell_fall_ns": [[0.1, 0.2]]}
    slow = {"cell_rise_ns": [[0.1, 0.3]], "cell_fall_ns": [[0.1, 0.2]]}
    for order in ([("B", quick), ("!B", slow)], [("!B", slow), ("B", quick)]):
        assert phases.slowest_side(order)[0] == "!B"

    print("checking that a pick from nothing fails")
    with pytest.raises(CharError, match="no input pin"):
        phases.least_capacitance([])


def test_index_builders():
    print("checking the geometric slew index")
    assert measure.geometric(0.05, 1.2, 5, "slews")[0] == 0.05
    assert measure.geometric(0.05, 1.2, 5, "slews")[-1] == 1.2

    print("checking that min above max is refused and just inside is accepted")
    with pytest.raises(CharError, match="lies above"):
        measure.load_index(0.0801, 0.08, 0.0059, 5, "loads")
    assert len(measure.load_index(0.0799, 0.08, 0.0059, 5, "loads")) == 5
    with pytest.raises(CharError, match="lies above"):
        measure.geometric(1.2001, 1.2, 5, "slews")
    assert len(measure.geometric(1.1999, 1.2, 5, "slews")) == 5

    print("checking that repeated and decreasing points are refused")
    with pytest.raises(CharError, match="does not rise"):
        measure.geometric(1.2, 1.2, 5, "slews")
    with pytest.raises(CharError, match="does not rise"):
        measure.check_index([0.1, 0.2, 0.2], "loads")
    with pytest.raises(CharError, match="does not rise"):
        measure.check_index([0.1, 0.3, 0.2], "loads")
    with pytest.raises(CharError, match="does not rise"):
        measure.check_index([0.1, 0.1000000001], "loads")

    print("checking that an output that may stay open starts its loads at 0")
    loads = measure.load_index(0.0, 0.08, 0.005, 5, "loads")
    assert loads[0] == 0.0 and loads[1] == 0.005 and loads[-1] == 0.08


def test_max_capacitance_bracket():
    print("checking the max_capacitance bracket and its interpolation")
    points = [(1.0, 0.5), (2.0, 1.0), (3.0, 1.5)]
    low, high = phases.bracket(points, 1.2, "case")
    assert (low, high) == ((2.0, 1.0), (3.0, 1.5))
    assert phases.crossing_load(low, high, 1.2) == pytest.approx(2.4)

    print("checking that a target outside the sweep fails")
    with pytest.raises(CharError, match="already reaches"):
        phases.bracket(points, 0.4, "case")
    with pytest.raises(CharError, match="stays under"):
        phases.bracket(points, 1.6, "case")
