"""Waveform measurements, picks and index builders."""

import numpy as np

from hardlib.char import CharError


class MeasureError(CharError):
    """A waveform that does not show the figure asked of it."""


def crossings(time, wave, level, rising, start=-np.inf, stop=np.inf):
    """Interpolated times inside [start, stop] at which the wave passes the level in one direction."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    over = wave - level if rising else level - wave
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    times = time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])
    return [float(value) for value in times if start <= value <= stop]


def crossing(time, wave, level, rising, start, stop, name):
    """The first crossing inside the window."""
    found = crossings(time, wave, level, rising, start, stop)
    if not found:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"{name} never {direction} through {level:.4g} V between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    return found[0]


def level(rails, percent):
    low, high = rails
    return low + (high - low) * percent / 100


def delay(time, source, sink, source_rails, sink_rails, source_rising, sink_rising, start, stop, percent=50, names=("input", "output")):
    """From the source's crossing of percent of its swing to the sink's crossing of percent of its own."""
    begin = crossing(time, source, level(source_rails, percent), source_rising, start, stop, names[0])
    end = crossing(time, sink, level(sink_rails, percent), sink_rising, start, stop, names[1])
    return end - begin


def slew(time, wave, rails, rising, start, stop, lower=10, upper=90, name="output"):
    """From lower to upper percent of the swing on a rising wave, and from upper to lower on a falling one."""
    first, second = (lower, upper) if rising else (upper, lower)
    begin = crossing(time, wave, level(rails, first), rising, start, stop, name)
    end = crossing(time, wave, level(rails, second), rising, begin, stop, name)
    return end - begin


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def charge(time, current, start, stop):
    """Integral of the current over [start, stop], by the trapezoid rule on the simulator's points."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    # Result files round time to 9 digits, so an end a rounding past the last point is that point.
    if time[-1] < stop <= time[-1] + 1e-6 * (time[-1] - time[0]):
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns lies outside the run "
                           f"({time[0] * 1e9:.4g} ns to {time[-1] * 1e9:.4g} ns)")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def excess_charge(time, current, start, stop):
    """Charge over the window less the standing current at its end, which leakage keeps flowing."""
    return charge(time, current, start, stop) - sample(time, current, stop) * (stop - start)


def energy(time, current, volts, start, stop):
    """Energy a supply at fixed volts delivers over the window, less its leakage."""
    return volts * excess_charge(time, current, start, stop)


def least(items, key, what):
    items = list(items)
    if not items:
        raise CharError(f"no {what} to pick the least of")
    return min(items, key=key)


def greatest(items, key, what):
    items = list(items)
    if not items:
        raise CharError(f"no {what} to pick the greatest of")
    return max(items, key=key)


def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


def check_index(points, what):
    """Refuse an index with a repeated or decreasing point, after rounding."""
    points = [significant(point) for point in points]
    for before, after in zip(points, points[1:]):
        if after <= before:
            raise CharError(f"{what}: index point {after:g} does not rise above {before:g}")
    return points


def geometric(first, last, count, what):
    if count < 2:
        raise CharError(f"{what}: an index needs at least 2 points")
    if first <= 0:
        raise CharError(f"{what}: a geometric index starts above 0, found {first:g}")
    if first > last:
        raise CharError(f"{what}: least point {first:g} lies above the greatest {last:g}")
    return check_index([first * (last / first) ** (k / (count - 1)) for k in range(count)], what)


def load_index(minimum, maximum, library_minimum, count, what):
    """Loads from an output's min_capacitance to its max_capacitance; an output that may stay open starts at 0."""
    if minimum > maximum:
        raise CharError(f"{what}: min_capacitance {minimum:g} pF lies above max_capacitance {maximum:g} pF")
    if minimum == 0:
        return [0.0] + geometric(library_minimum, maximum, count - 1, what)
    return geometric(minimum, maximum, count, what)
