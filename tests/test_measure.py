"""Waveform measurement checks"""

import re

import numpy as np
import pytest

from oxscan.char import measure
from oxscan.char.measure import MeasureError

THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
VDD = 3.3
NS = 1e-9
ARC = "inv_1 A rise to Y at tt_025C_3v30, slew 0.1 ns, load 10 fF, side none"
NAMED = f"^{re.escape(ARC)}: "


def ramp(time, start, length, rising, vdd=VDD):
    """A linear edge from one rail to the other that starts at start and lasts length."""
    share = np.clip((np.asarray(time) - start) / length, 0.0, 1.0)
    return vdd * share if rising else vdd * (1 - share)


@pytest.fixture
def time():
    return np.linspace(0.0, 10 * NS, 1001)


# crossings

def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(time, volts, 1.0, True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, volts, 1.0, False) == pytest.approx([1.5, 3.5])


def test_crossing_interpolates_between_samples():
    assert measure.crossings([0.0, 2.0], [0.0, 4.0], 1.0, True) == pytest.approx([0.5])
    assert measure.crossings([0.0, 2.0], [4.0, 0.0], 3.0, False) == pytest.approx([0.5])


def test_crossing_onto_the_level_counts():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 1.0, True) == pytest.approx([1.0])


def test_flat_waveform_has_no_crossing():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 1.0, True) == []
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 1.0, False) == []


# delay

@pytest.mark.parametrize("source_rising", [True, False])
def test_delay_of_an_inverting_edge(time, source_rising):
    source = ramp(time, 1 * NS, 0.2 * NS, source_rising)
    sink = ramp(time, 1.15 * NS, 0.4 * NS, not source_rising)

    # cross 50% at 1.1 ns in and 1.35 ns out
    value = measure.delay(time, source, sink, VDD, source_rising, not source_rising, ARC, THRESHOLDS)
    assert value == pytest.approx(0.25 * NS)
    print(f"measure: delay {value * 1e12:.1f} ps with the input {'rising' if source_rising else 'falling'}")


def test_output_before_input_gives_negative_delay(time):
    source = ramp(time, 2 * NS, 2 * NS, False)
    sink = ramp(time, 2 * NS, 1 * NS, True)
    value = measure.delay(time, source, sink, VDD, False, True, ARC, THRESHOLDS)
    assert value == pytest.approx(-0.5 * NS)


def test_output_after_input_gives_positive_delay(time):
    source = ramp(time, 2 * NS, 1 * NS, False)
    sink = ramp(time, 2 * NS, 2 * NS, True)
    value = measure.delay(time, source, sink, VDD, False, True, ARC, THRESHOLDS)
    assert value == pytest.approx(0.5 * NS)


def test_delay_takes_the_last_crossing(time):
    source = ramp(time, 4 * NS, 0.2 * NS, True)
    glitch = np.where((time > 1 * NS) & (time < 2 * NS), VDD, 0.0)
    sink = np.maximum(glitch, ramp(time, 4.2 * NS, 0.2 * NS, True))
    value = measure.delay(time, source, sink, VDD, True, True, ARC, THRESHOLDS)
    assert value == pytest.approx(0.2 * NS)


def test_input_that_never_crosses_raises(time):
    source = np.full_like(time, 0.2 * VDD)
    sink = ramp(time, 1 * NS, 0.2 * NS, False)
    with pytest.raises(MeasureError, match=f"{NAMED}the input never crosses"):
        measure.delay(time, source, sink, VDD, True, False, ARC, THRESHOLDS)


def test_output_that_never_crosses_raises(time):
    source = ramp(time, 1 * NS, 0.2 * NS, True)
    sink = ramp(time, 1 * NS, 0.2 * NS, True, vdd=0.4 * VDD)
    with pytest.raises(MeasureError, match=f"{NAMED}the output never crosses 1.65 V as it must rise"):
        measure.delay(time, source, sink, VDD, True, True, ARC, THRESHOLDS)


def test_output_in_the_wrong_direction_raises(time):
    source = ramp(time, 1 * NS, 0.2 * NS, True)
    sink = ramp(time, 1 * NS, 0.2 * NS, True)
    with pytest.raises(MeasureError, match="as it must fall"):
        measure.delay(time, source, sink, VDD, True, False, ARC, THRESHOLDS)


# slew

@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_a_ramp(time, rising):
    volts = ramp(time, 2 * NS, 1 * NS, rising)
    value = measure.slew(time, volts, VDD, rising, ARC, THRESHOLDS)
    assert value == pytest.approx(0.6 * NS)
    print(f"measure: {'rising' if rising else 'falling'} slew {value * 1e12:.1f} ps")


def test_slew_that_never_crosses_raises(time):
    volts = np.full_like(time, 0.5 * VDD)
    with pytest.raises(MeasureError, match=f"{NAMED}the output never crosses"):
        measure.slew(time, volts, VDD, True, ARC, THRESHOLDS)


def test_slew_thresholds_out_of_order_raise():
    # rise through both thresholds, drop to the floor, then rise past the lower one only
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    volts = np.array([0.0, 1.0, 0.0, 0.5]) * VDD
    with pytest.raises(MeasureError, match=f"{NAMED}the output crosses its slew thresholds out of order"):
        measure.slew(time, volts, VDD, True, ARC, THRESHOLDS)


def test_falling_slew_thresholds_out_of_order_raise():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    volts = np.array([1.0, 0.0, 1.0, 0.5]) * VDD
    with pytest.raises(MeasureError, match="out of order"):
        measure.slew(time, volts, VDD, False, ARC, THRESHOLDS)


# settling

def ending(level, share):
    """An edge toward level that stops share of the supply short of it."""
    inward = 1 if level == 0.0 else -1
    return np.array([VDD - level, level + inward * share * VDD])


@pytest.mark.parametrize("level", [0.0, VDD])
def test_settled_just_inside_the_tolerance(level):
    measure.settled(ending(level, 0.0099), level, VDD, ARC, 0.01)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_settled_just_past_the_tolerance(level):
    with pytest.raises(MeasureError, match=f"{NAMED}the output ends at .* not within 1% of"):
        measure.settled(ending(level, 0.0101), level, VDD, ARC, 0.01)


def test_settled_refuses_nan():
    with pytest.raises(MeasureError, match=re.escape(ARC)):
        measure.settled(np.array([0.0, np.nan]), 0.0, VDD, ARC, 0.01)


# charge

def test_charge_removes_the_standing_current():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    standing = -2e-9
    pulse = np.array([0.0, 0.0, -1e-3, 0.0, 0.0, 0.0])

    # a triangle 2 ns wide and 1 mA high delivers 1 pC
    assert measure.charge(time, standing + pulse) == pytest.approx(1e-12)
    assert measure.charge(time, pulse) == pytest.approx(1e-12)


def test_charge_of_a_sinking_pulse_is_negative():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    assert measure.charge(time, [5e-9, 5e-9 + 2e-4, 5e-9, 5e-9]) == pytest.approx(-2e-13)


# interpolation

SLEWS = (0.1 * NS, 0.2 * NS, 0.4 * NS)
LOADS = (1e-15, 2e-15, 4e-15, 8e-15)


def plane(slew, load):
    return 3e-11 + 0.5 * slew + 20.0 * load


def test_interpolate_at_grid_points():
    table = np.arange(12, dtype=float).reshape(3, 4)
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert measure.interpolate(SLEWS, LOADS, table, slew, load) == pytest.approx(table[i, j])


def test_interpolate_at_a_midpoint():
    table = np.array([[1.0, 3.0, 0.0, 0.0], [5.0, 11.0, 0.0, 0.0], [0.0, 0.0, 0.0, 0.0]])
    value = measure.interpolate(SLEWS, LOADS, table, 0.15 * NS, 1.5e-15)
    assert value == pytest.approx(5.0)


def test_interpolate_is_exact_on_a_plane():
    table = np.array([[plane(slew, load) for load in LOADS] for slew in SLEWS])
    for slew in (0.1 * NS, 0.13 * NS, 0.2 * NS, 0.31 * NS, 0.4 * NS):
        for load in (1e-15, 1.7e-15, 3e-15, 5.5e-15, 8e-15):
            assert measure.interpolate(SLEWS, LOADS, table, slew, load) == pytest.approx(plane(slew, load))


def test_interpolate_is_exact_on_a_bilinear_cell():
    slews, loads = (1.0, 2.0), (10.0, 20.0)
    table = np.array([[s * l for l in loads] for s in slews])
    assert measure.interpolate(slews, loads, table, 1.25, 17.5) == pytest.approx(1.25 * 17.5)


# side-state choice

@pytest.mark.parametrize("delays", [
    {(("B", 0),): 1.2e-10, (("B", 1),): 1.5e-10},
    {(("B", 1),): 1.5e-10, (("B", 0),): 1.2e-10},
])
def test_slowest_in_either_order(delays):
    assert measure.slowest(delays, ARC) == (("B", 1),)


def test_slowest_takes_numpy_values():
    assert measure.slowest({"a": np.float64(2e-10), "b": np.float64(1e-10)}, ARC) == "a"


def test_slowest_keeps_a_negative_delay():
    assert measure.slowest({"a": -3e-11, "b": -5e-11}, ARC) == "a"


def test_slowest_of_nothing_raises():
    with pytest.raises(MeasureError, match=f"{NAMED}no side state"):
        measure.slowest({}, ARC)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1e-10", True])
def test_slowest_refuses_a_bad_delay(bad):
    with pytest.raises(MeasureError, match=f"{NAMED}side state b has no finite delay"):
        measure.slowest({"a": 1e-10, "b": bad}, ARC)


@pytest.mark.parametrize("states", [
    {"!A": 12.6704e-12, "A": 0.182272e-12},
    {"A": 0.182272e-12, "!A": 12.6704e-12},
])
def test_extremes_in_either_order(states):
    least, greatest = measure.extremes(states, "inv_1 leakage")
    assert least == ("A", 0.182272e-12)
    assert greatest == ("!A", 12.6704e-12)


def test_extremes_of_one_state():
    assert measure.extremes({"A": 1.0}, "inv_1 leakage") == (("A", 1.0), ("A", 1.0))


def test_extremes_of_nothing_raises():
    with pytest.raises(MeasureError, match="^inv_1 leakage: there are no states"):
        measure.extremes({}, "inv_1 leakage")


@pytest.mark.parametrize("bad", [float("nan"), None, False])
def test_extremes_refuse_a_bad_value(bad):
    with pytest.raises(MeasureError, match="^inv_1 leakage: state A has no finite value"):
        measure.extremes({"!A": 1.0, "A": bad}, "inv_1 leakage")


# an output held beside a moving input

@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("share, quiet", [(0.4999, True), (0.5001, False), (-0.3, True)])
def test_bump_toward_the_threshold(level, share, quiet):
    """A positive share goes toward the other rail, and a negative one past the rail."""
    volts = np.full(50, level * VDD)
    volts[20] += (share if level == 0 else -share) * VDD
    assert measure.quiet(volts, VDD, level, 0.5, 0.1) is quiet


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("share, quiet", [(0.0999, True), (0.1001, False)])
def test_output_must_end_within_the_band(level, share, quiet):
    volts = np.full(50, level * VDD)
    volts[-1] += (share if level == 0 else -share) * VDD
    assert measure.quiet(volts, VDD, level, 0.5, 0.1) is quiet


def test_output_that_is_no_number_is_not_quiet():
    volts = np.full(10, VDD)
    volts[4] = np.nan
    assert not measure.quiet(volts, VDD, 1, 0.5, 0.1)
