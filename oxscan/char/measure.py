"""Waveform measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that gives no measurement, named by its arc in the message."""


def crossings(time, volts, level, rising):
    """Every time at which volts crosses level in the given direction, by linear interpolation."""
    over = (np.asarray(volts) - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return [float(time[k] + (time[k + 1] - time[k]) * over[k] / (over[k] - over[k + 1])) for k in at]


def last_crossing(time, volts, level, rising, arc, what):
    found = crossings(time, volts, level, rising)
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"{arc}: {what} never crosses {level:.4g} V as it must {direction}")
    return found[-1]


def delay(time, source, sink, vdd, source_rising, sink_rising, arc, thresholds):
    """From the source's input-threshold crossing to the sink's output-threshold crossing, last of each."""
    start = last_crossing(time, source, thresholds["input"] * vdd, source_rising, arc, "the input")
    end = last_crossing(time, sink, thresholds["output"] * vdd, sink_rising, arc, "the output")
    return end - start


def slew(time, volts, vdd, rising, arc, thresholds):
    """Time between the lower and upper slew thresholds, by the last crossing of each."""
    lower = last_crossing(time, volts, thresholds["slew_lower"] * vdd, rising, arc, "the output")
    upper = last_crossing(time, volts, thresholds["slew_upper"] * vdd, rising, arc, "the output")
    value = upper - lower if rising else lower - upper
    if value <= 0:
        raise MeasureError(f"{arc}: the output crosses its slew thresholds out of order")
    return value


def settled(volts, level, vdd, arc, tolerance):
    """Refuse an output that has not reached its rail by the end of the window."""
    final = float(volts[-1])
    if not math.isfinite(final) or abs(final - level) > tolerance * vdd:
        raise MeasureError(f"{arc}: the output ends at {final:.4g} V, not within {tolerance:.0%} of {level:g} V")


def stays(output, vdd, level, band):
    """Whether the output stays within band of its level all through a run, so that the cell kept its value."""
    volts = np.asarray(output, dtype=float)
    return bool(np.isfinite(volts).all() and (np.abs(volts - level * vdd) <= band * vdd).all())


def quiet(output, vdd, level, threshold, band):
    """Whether an output that must hold its level never crosses the threshold toward the other level and ends
    within band of its level.

    A single stage's output takes the coupling of a moving gate and the charge of its inner stack nodes, so it bumps
    and recovers without switching. nand2_1's Y dips by 27% of the supply on a 20 ps edge of B with A low and
    0.5 fF on Y.
    """
    volts = np.asarray(output, dtype=float)
    if not np.isfinite(volts).all():
        return False
    crossed = (volts < threshold * vdd).any() if level else (volts > threshold * vdd).any()
    return bool(not crossed and abs(volts[-1] - level * vdd) <= band * vdd)


def charge(time, amperes):
    """Charge that a source delivers over the window beyond its final, standing current."""
    amperes = np.asarray(amperes)
    return float(-np.trapezoid(amperes - amperes[-1], time))


def interpolate(slews, loads, table, slew_value, load_value):
    """Bilinear interpolation of a table indexed by slew and load."""
    row = min(max(int(np.searchsorted(slews, slew_value)) - 1, 0), len(slews) - 2)
    column = min(max(int(np.searchsorted(loads, load_value)) - 1, 0), len(loads) - 2)
    x = (slew_value - slews[row]) / (slews[row + 1] - slews[row])
    y = (load_value - loads[column]) / (loads[column + 1] - loads[column])
    corner = table[row:row + 2, column:column + 2]
    return float((1 - x) * (1 - y) * corner[0, 0] + x * (1 - y) * corner[1, 0]
                 + (1 - x) * y * corner[0, 1] + x * y * corner[1, 1])


def _ranked(values, what, noun, quantity, empty):
    """Refuse an empty table or one with a value that is no finite number."""
    if not values:
        raise MeasureError(f"{what}: {empty}")
    for state, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasureError(f"{what}: {noun} {state} has no finite {quantity} ({value!r})")


def slowest(delays, arc):
    """The side state whose delay is the greatest, from {state: delay}."""
    _ranked(delays, arc, "side state", "delay", "no side state was measured")
    return max(delays, key=lambda state: delays[state])


def extremes(states, what):
    """The least and the greatest of {state: value}, each as (state, value)."""
    _ranked(states, what, "state", "value", "there are no states to rank")
    least = min(states, key=lambda state: states[state])
    greatest = max(states, key=lambda state: states[state])
    return (least, states[least]), (greatest, states[greatest])
