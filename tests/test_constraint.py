"""Flip-flop constraint search and capture checks"""

import re
from dataclasses import replace

import numpy as np
import pytest

from oxscan import sizing, spice
from oxscan.char import benches, measure, sequential
from oxscan.char.common import CharError
from oxscan.char.sequential import HOLD_LIKE, SETUP_LIKE

NS, PS = 1e-9, 1e-12
VDD = 3.3
THRESHOLDS = {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
ARC = "sdff_1 D setup rise at tt_025C_3v30, CLK slew 0.02 ns, D slew 0.3 ns, side SI=0 SE=0"


@pytest.fixture(scope="module")
def cell():
    return sizing.load()["sdff_1"]


class Counted:
    """A probe on hand-made outcomes that records where it was asked."""

    def __init__(self, captures):
        self.captures, self.asked = captures, []

    def __call__(self, value):
        self.asked.append(value)
        return self.captures(value)


def converged(settings, captured, failed):
    return abs(captured - failed) < max(settings.step_fraction * abs(captured), settings.step_floor)


# the search on hand-made outcomes

@pytest.mark.parametrize("limit", [0.3 * NS, -0.6 * NS, 4.2 * NS, 0.5 * PS])
@pytest.mark.parametrize("guess, stride", [(-2 * NS, None), (0.0, None), (0.29 * NS, None), (0.31 * NS, None),
                                           (3 * NS, None), (0.0, 0.3 * NS)])
def test_hold_like_search_converges_from_either_side(settings, limit, guess, stride):
    probe = Counted(lambda value: value >= limit)
    captured, failed, count = sequential.search(probe, guess, settings.constraint_range, HOLD_LIKE, settings, ARC,
                                                stride)
    print(f"test: hold-like limit {limit / PS:.4g} ps from {guess / PS:.4g} ps: {captured / PS:.4g} ps "
          f"after {count} probes")
    assert failed < limit <= captured
    assert converged(settings, captured, failed)
    assert count == len(probe.asked) <= settings.max_probes
    assert all(settings.constraint_range[0] <= value <= settings.constraint_range[1] for value in probe.asked)


@pytest.mark.parametrize("limit", [-0.8 * NS, 0.45 * NS, -7.5 * NS, -1.5 * PS])
@pytest.mark.parametrize("guess", [-3 * NS, -0.79 * NS, -0.81 * NS, 0.0, 2 * NS])
def test_setup_like_search_converges_from_either_side(settings, limit, guess):
    probe = Counted(lambda value: value <= limit)
    captured, failed, count = sequential.search(probe, guess, settings.constraint_range, SETUP_LIKE, settings, ARC)
    print(f"test: setup-like limit {limit / PS:.4g} ps from {guess / PS:.4g} ps: {captured / PS:.4g} ps "
          f"after {count} probes")
    assert captured <= limit < failed
    assert converged(settings, captured, failed)


def test_search_checks_the_safe_end_first(settings):
    probe = Counted(lambda value: value >= 1 * NS)
    sequential.search(probe, 0.0, settings.constraint_range, HOLD_LIKE, settings, ARC)
    assert probe.asked[0] == settings.constraint_range[1]


def test_guess_within_one_step_needs_two_probes_beside_the_safe_end(settings):
    limit = 1 * NS
    for guess in (limit * 1.02, limit * 0.98):
        probe = Counted(lambda value: value >= limit)
        _, _, count = sequential.search(probe, guess, settings.constraint_range, HOLD_LIKE, settings, ARC)
        print(f"test: guess {guess / PS:.4g} ps for a limit of 1 ns took {count} probes")
        assert count == 3


@pytest.mark.parametrize("sense, beyond, inside", [
    (HOLD_LIKE, -10 * NS - 1 * PS, -10 * NS + 1 * PS),
    (SETUP_LIKE, 10 * NS + 1 * PS, 10 * NS - 1 * PS),
])
def test_limit_just_past_the_search_range_fails_with_the_arc(settings, sense, beyond, inside):
    def rule(limit):
        return (lambda value: value >= limit) if sense == HOLD_LIKE else (lambda value: value <= limit)

    captured, failed, _ = sequential.search(rule(inside), 0.0, settings.constraint_range, sense, settings, ARC)
    assert converged(settings, captured, failed)
    with pytest.raises(CharError, match=f"^{re.escape(ARC)}: the cell still captures at .*the end of the search range"):
        sequential.search(rule(beyond), 0.0, settings.constraint_range, sense, settings, ARC)


@pytest.mark.parametrize("sense", [HOLD_LIKE, SETUP_LIKE])
def test_probe_that_must_capture_and_does_not_stops_with_the_arc(settings, sense):
    with pytest.raises(CharError, match=f"^{re.escape(ARC)}: the cell does not capture even at .*the safe end"):
        sequential.search(lambda value: False, 0.0, settings.constraint_range, sense, settings, ARC)


def test_limit_at_the_safe_end_is_found(settings):
    high = settings.constraint_range[1]
    captured, failed, _ = sequential.search(lambda value: value >= high, 0.0, settings.constraint_range, HOLD_LIKE,
                                            settings, ARC)
    assert captured == high and converged(settings, captured, failed)


def test_search_stops_at_its_probe_limit(settings):
    limited = replace(settings, max_probes=3)
    with pytest.raises(CharError, match=f"^{re.escape(ARC)}: no limit after 3 probes"):
        sequential.search(lambda value: value >= 1 * NS, -5 * NS, settings.constraint_range, HOLD_LIKE, limited, ARC)


def test_pulse_search_stays_positive(settings):
    probe = Counted(lambda value: value >= 0.6 * NS)
    captured, failed, _ = sequential.search(probe, 0.05 * NS, settings.pulse_range, HOLD_LIKE, settings, ARC)
    assert failed < 0.6 * NS <= captured
    assert min(probe.asked) >= settings.pulse_range[0] > 0


# capture of one probe

def edge(time_values, at, rising, length=0.1 * NS):
    share = np.clip((time_values - at) / length + 0.5, 0, 1)
    return VDD * (share if rising else 1 - share)


@pytest.fixture
def time_values():
    return np.linspace(0, 10 * NS, 20001)


@pytest.mark.parametrize("rising", [True, False])
def test_capture_delay_from_the_clock_rise(time_values, rising):
    clock = edge(time_values, 1 * NS, True)
    output = edge(time_values, 2.25 * NS, rising)
    delay = sequential.capture_delay(time_values, clock, output, VDD, rising, THRESHOLDS, 0.1)
    assert delay == pytest.approx(1.25 * NS, abs=1 * PS)


def test_output_that_never_crosses_did_not_capture(time_values):
    clock = edge(time_values, 1 * NS, True)
    flat = np.zeros_like(time_values)
    assert sequential.capture_delay(time_values, clock, flat, VDD, True, THRESHOLDS, 0.1) is None
    assert not sequential.captures(None, 1 * NS, 0.1)


def test_output_that_crosses_and_returns_did_not_capture(time_values):
    clock = edge(time_values, 1 * NS, True)
    glitch = edge(time_values, 2 * NS, True) - edge(time_values, 3 * NS, True) + 0.0
    assert sequential.capture_delay(time_values, clock, glitch, VDD, True, THRESHOLDS, 0.1) is None


def test_output_that_ends_short_of_its_level_did_not_capture(time_values):
    clock = edge(time_values, 1 * NS, True)
    partial = edge(time_values, 2 * NS, True) * 0.85
    assert sequential.capture_delay(time_values, clock, partial, VDD, True, THRESHOLDS, 0.1) is None


def test_clock_too_short_to_cross_did_not_capture(time_values):
    # a 2 ns ramp that turns after 0.5 ns peaks at a quarter of the swing
    clock = np.clip((time_values - 1 * NS) / (2 * NS), 0, 1) - np.clip((time_values - 1.5 * NS) / (2 * NS), 0, 1)
    output = edge(time_values, 4 * NS, True)
    assert sequential.capture_delay(time_values, clock * VDD, output, VDD, True, THRESHOLDS, 0.1) is None


def test_last_output_crossing_counts(time_values):
    clock = edge(time_values, 1 * NS, True)
    output = edge(time_values, 2 * NS, True) - edge(time_values, 3 * NS, True) + edge(time_values, 5 * NS, True)
    delay = sequential.capture_delay(time_values, clock, output, VDD, True, THRESHOLDS, 0.1)
    assert delay == pytest.approx(4 * NS, abs=1 * PS)


# the push-out criterion is 10%, so a delay of 1.1 times the reference captures and one just over it does not
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("share, passes", [(1.0999, True), (1.1001, False), (1.0, True), (0.9, True)])
def test_push_out_just_past_its_limit(settings, time_values, rising, share, passes):
    reference = 1.3 * NS
    clock = edge(time_values, 1 * NS, True)
    output = edge(time_values, 1 * NS + share * reference, rising)
    delay = sequential.capture_delay(time_values, clock, output, VDD, rising, THRESHOLDS, 0.1)
    print(f"test: Q {'rises' if rising else 'falls'} {delay / PS:.5g} ps after CLK against a reference of 1300 ps")
    assert settings.push_out == pytest.approx(0.1)
    assert sequential.captures(delay, reference, settings.push_out) is passes


# worst over side states and the slowest state of the clock arc

# first guesses of a search

def test_guess_takes_the_plane_through_three_neighbours():
    table = np.full((3, 3), np.nan)
    table[1, 0], table[1, 1], table[2, 0] = 1516.0, 1591.0, 1014.0
    assert sequential.start_value(table, (2, 1)) == pytest.approx(1089.0)


def test_guess_moves_a_neighbour_by_the_step_of_the_other_edge():
    table, guide = np.full((3, 3), np.nan), np.full((3, 3), np.nan)
    table[1, 0] = 1500.0
    guide[1, 0], guide[2, 0] = 1600.0, 1100.0
    assert sequential.start_value(table, (2, 0), [guide]) == pytest.approx(1000.0)


def test_guess_takes_the_mean_of_the_neighbours_without_a_guide():
    table = np.full((3, 3), np.nan)
    table[0, 0], table[2, 0] = 1.0, 3.0
    assert sequential.start_value(table, (1, 0)) == 2.0


def test_guess_takes_the_nearest_value_where_no_neighbour_is_known():
    table = np.full((3, 3), np.nan)
    table[0, 0], table[2, 2] = 1.0, 3.0
    assert sequential.start_value(table, (2, 1)) == 3.0


def test_guess_falls_back_on_the_guide_and_then_on_nothing():
    table, guide = np.full(3, np.nan), np.full(3, np.nan)
    guide[1] = 5.0
    assert sequential.start_value(table, (1,), [guide]) == 5.0
    assert sequential.start_value(table, (1,)) is None


# states and waveforms

def test_sides_of_each_pin(cell):
    assert sequential.sides(cell, "D") == [(("SI", 0), ("SE", 0)), (("SI", 1), ("SE", 0))]
    assert sequential.sides(cell, "SI") == [(("D", 0), ("SE", 1)), (("D", 1), ("SE", 1))]
    assert sequential.sides(cell, "SE") == [(("D", 0), ("SI", 1)), (("D", 1), ("SI", 0))]


def test_race_states(cell):
    setup = sequential.race_state(cell, "SE", "setup", "rise", (("D", 1), ("SI", 0)))
    assert setup == sequential.State((("D", 1), ("SI", 0), ("SE", 0)), 0, 1, 1)
    hold = sequential.race_state(cell, "D", "hold", "fall", (("SI", 0), ("SE", 0)))
    assert hold == sequential.State((("D", 1), ("SI", 0), ("SE", 0)), 0, 1, 0)


def test_clock_and_pulse_states_store_the_other_value(cell):
    for state in sequential.clock_states(cell) + sequential.pulse_states(cell, "high"):
        assert state.clock == 0 and state.master == sequential.next_value(cell, dict(state.levels)) != state.stored
    for state in sequential.pulse_states(cell, "low"):
        assert state.clock == 1 and state.master == state.stored != sequential.next_value(cell, dict(state.levels))
    assert len(sequential.clock_states(cell)) == 8


def test_wide_pulse_crosses_at_its_times(settings):
    pairs = benches.wave(0, [(1 * NS, 0.3 * NS), (3 * NS, 0.3 * NS)], VDD, settings)
    times, volts = np.array(pairs).T
    assert measure.crossings(times, volts, VDD / 2, True) == pytest.approx([1 * NS])
    assert measure.crossings(times, volts, VDD / 2, False) == pytest.approx([3 * NS])
    assert volts.max() == pytest.approx(VDD)


def test_pulse_narrower_than_its_edges_is_a_triangle(settings):
    length = 3.2 * NS / 0.6
    pairs = benches.wave(0, [(10 * NS, 3.2 * NS), (10 * NS + 0.3 * length, 3.2 * NS)], VDD, settings)
    times, volts = np.array(pairs).T
    assert volts.max() == pytest.approx(0.3 * VDD)
    assert volts[-1] == 0 and (np.diff(times) > 0).all()


def test_place_starts_at_the_lead(settings):
    placed, end = benches.place([("CLK", 0.0, 0.02 * NS), ("D", -2 * NS, 0.3 * NS)], settings)
    data = dict((pin, at) for pin, at, _ in placed)
    assert data["D"] - 0.5 * 0.3 * NS / 0.6 == pytest.approx(settings.lead)
    assert data["CLK"] - data["D"] == pytest.approx(2 * NS)
    assert end == pytest.approx(data["CLK"] + 0.5 * 0.02 * NS / 0.6 + settings.flop_window)


def test_pwl_text_never_repeats_a_time():
    text = benches.pwl([(0.0, 0.0), (1e-9, 0.0), (1e-9 + 1e-22, 0.0), (2e-9, 3.3)])
    assert text == "0 0 1e-09 0 2e-09 3.3"


# the worst limit over side states

class Limits:
    """Side states with a known limit at each point, where a probe captures at or above the limit."""

    def __init__(self, limits):
        self.limits, self.searched, self.probed = limits, [], []

    def search_at(self, run, point, guess):
        self.searched.append((run, point))
        return self.limits[run][point]

    def captures_at(self, run, point, value):
        self.probed.append((run, point))
        return value >= self.limits[run][point]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_table_takes_the_greatest_limit_in_either_order(order):
    limits = {"a": np.array([1.0, 2.0, 3.0]), "b": np.array([1.5, 1.0, 3.5])}
    runs = list(limits)[::1 if order == 0 else -1]
    found = Limits(limits)
    table = sequential.worst_table(runs, found.search_at, found.captures_at, (3,), "sdff_1 CLK high pulse",
                                   lambda line: print(f"test: {line}"), str)
    np.testing.assert_allclose(table, [1.5, 2.0, 3.5])


def test_worst_table_searches_another_state_only_where_it_fails():
    # other fails at the limit of first at (0, 1) and goes first from then on, until first fails at (1, 1)
    found = Limits({"first": np.array([[1.0, 2.0], [3.0, 4.0]]), "other": np.array([[0.5, 2.5], [3.0, 3.9]])})
    table = sequential.worst_table(["first", "other"], found.search_at, found.captures_at, (2, 2),
                                   "sdff_1 D setup rise", lambda line: None, str)
    np.testing.assert_allclose(table, [[1.0, 2.5], [3.0, 4.0]])
    assert found.searched == [("first", (0, 0)), ("first", (0, 1)), ("other", (0, 1)), ("other", (1, 0)),
                              ("other", (1, 1)), ("first", (1, 1))]
    assert found.probed == [("other", (0, 0)), ("other", (0, 1)), ("first", (1, 0)), ("first", (1, 1))]


def test_worst_table_refuses_a_limit_that_is_no_number():
    found = Limits({"first": np.array([1.0, np.nan])})
    with pytest.raises(CharError, match="sdff_1 D hold fall: a limit is no finite number"):
        sequential.worst_table(["first"], found.search_at, found.captures_at, (2,), "sdff_1 D hold fall",
                               lambda line: None, str)


def test_worst_table_of_no_state_fails():
    with pytest.raises(CharError, match="no side state was searched"):
        sequential.worst_table([], None, None, (3,), "sdff_1 D hold rise", lambda line: None, str)


# a run that loses its stored value

class FakeSession:
    """Answers each transient with the next output, and counts them."""

    def __init__(self, outputs):
        self.outputs, self.sent = list(outputs), []

    def send(self, commands):
        self.sent.append(commands)
        return self.outputs.pop(0)


def fake_bench(cell, settings, outputs, starts, monkeypatch, tmp_path):
    """A Bench whose session and waveforms are stand-ins; Q starts each run at the next of starts."""
    bench = object.__new__(sequential.Bench)
    bench.cell, bench.settings, bench.log = cell, settings, print
    bench.corner = spice.Corner("tt_025C_3v30", "tt", VDD, 25)
    bench.clock, bench.output, bench.folder, bench.name = "CLK", "Q", tmp_path, "sdff_1 test at tt_025C_3v30"
    bench.session = FakeSession(outputs)
    bench.uses = []
    monkeypatch.setattr(bench, "use", lambda state, every=False: bench.uses.append(every), raising=False)
    levels = iter(starts)
    monkeypatch.setattr(spice, "read_table", lambda path, probes, name: {
        "time": np.array([0.0, 1.0]), "v(q)": np.full(2, next(levels))})
    return bench


@pytest.mark.parametrize("outputs, starts, uses, kept", [
    (["ok"], [0.0], [False], True),
    (["Note: Starting dynamic gmin stepping"], [0.0], [False], True),
    (["Note: Starting dynamic gmin stepping", "ok"], [VDD, 0.0], [False, True], True),
    (["ok"], [VDD], [False], False),
    (["Note: Starting dynamic gmin stepping", "Note: Starting dynamic gmin stepping"], [VDD, VDD], [False, True],
     False),
])
def test_run_that_lost_its_value_to_stepping_runs_again_from_every_net(cell, settings, monkeypatch, tmp_path,
                                                                       outputs, starts, uses, kept):
    bench = fake_bench(cell, settings, outputs, starts, monkeypatch, tmp_path)
    state = sequential.State((("D", 0), ("SI", 0), ("SE", 0)), 0, 0, 0)
    events = [("CLK", 0.0, 0.3 * NS)]
    if kept:
        bench.run(state, "probe", events, 1e-15, ["v(q)"])
    else:
        with pytest.raises(CharError, match="lost its stored 0"):
            bench.run(state, "probe", events, 1e-15, ["v(q)"])
    print(f"test: outputs {outputs} and Q at {starts} seed {uses}")
    assert bench.uses == uses and len(bench.session.sent) == len(uses)
