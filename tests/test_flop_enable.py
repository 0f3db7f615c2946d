"""Enable flip-flop states"""

import itertools
from dataclasses import replace

import numpy as np
import pytest

from oxscan import sizing, spice
from oxscan.char import common, measure, sequential
from oxscan.char.common import CharError, Plan, flop_states
from oxscan.char.sequential import HOLD_LIKE, SETUP_LIKE, State
from oxscan.studies.cell_gate_length import subcircuit
from oxscan.studies.gate_length import end_column

VDD = 3.3


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


@pytest.fixture(scope="module")
def sedff(table):
    return table["sedff_1"]


@pytest.fixture(scope="module")
def edff(table):
    return table["edff_1"]


def race_table(cell, pin, kind, edge):
    """(state name, value on Q where the cell captures) of each race."""
    return [(state.name, sequential.wanted(cell, pin, kind, edge, state))
            for state in sequential.races(cell, pin, kind, edge).values()]


# the next state

def test_only_a_next_state_with_iq_or_iqn_is_stateful(table, sedff, edff):
    assert not sequential.stateful(table["sdff_1"])
    assert sequential.stateful(sedff) and sequential.stateful(edff)
    assert sequential.stateful(replace(edff, flop=sizing.Flop("CLK", "(D&DE) | (!IQN&!DE)")))


def test_next_value_takes_iq_or_iqn(edff):
    inverted = replace(edff, flop=sizing.Flop("CLK", "(D&DE) | (!IQN&!DE)"))
    for d, de, stored in itertools.product((0, 1), repeat=3):
        levels = {"D": d, "DE": de}
        value = sequential.next_value(edff, levels, stored)
        print(f"test: D={d} DE={de} IQ={stored} stores {value}")
        assert value == (d if de else stored)
        assert sequential.next_value(inverted, levels, stored) == value
        assert sequential.next_value(edff, levels | {"IQ": stored}) == value


def test_next_value_without_the_stored_value_fails(edff):
    with pytest.raises(CharError, match=r"edff_1: next state \(D&DE\) \| \(IQ&!DE\) needs IQ, and the levels D=1 DE=0"):
        sequential.next_value(edff, {"D": 1, "DE": 0})


def test_writers_store_over_either_value_unless_one_is_given(sedff):
    free = sequential.writers(sedff, 1)
    print(f"test: {len(free)} levels store 1 over either value")
    assert all(levels["SE"] and levels["SI"] or not levels["SE"] and levels["DE"] and levels["D"] for levels in free)
    assert len(free) == 6
    over_one = sequential.writers(sedff, 1, 1)
    assert len(over_one) == 10
    assert {"D": 0, "DE": 0, "SI": 0, "SE": 0} in over_one and {"D": 0, "DE": 0, "SI": 0, "SE": 0} not in free


# sides and races of an enable flip-flop with no scan

def test_sides_of_the_enable_flop_carry_the_stored_value(edff):
    assert sequential.sides(edff, "D") == [(("DE", 1), ("IQ", 0)), (("DE", 1), ("IQ", 1))]
    assert sequential.sides(edff, "DE") == [(("D", 0), ("IQ", 1)), (("D", 1), ("IQ", 0))]


# State names give D and DE before the data edge, the clock level, the master and Q.
EDFF_RACES = {
    ("D", "setup", "rise"): [("01_c0m0q0", 1)],
    ("D", "setup", "fall"): [("11_c0m1q1", 0)],
    ("D", "hold", "rise"): [("01_c0m0q1", 0)],
    ("D", "hold", "fall"): [("11_c0m1q0", 1)],
    ("DE", "setup", "rise"): [("00_c0m1q1", 0), ("10_c0m0q0", 1)],
    ("DE", "setup", "fall"): [("01_c0m0q1", 1), ("11_c0m1q0", 0)],
    ("DE", "hold", "rise"): [("00_c0m1q1", 1), ("10_c0m0q0", 0)],
    ("DE", "hold", "fall"): [("01_c0m0q1", 0), ("11_c0m1q0", 1)],
}


@pytest.mark.parametrize("arc", list(EDFF_RACES), ids=["_".join(arc) for arc in EDFF_RACES])
def test_races_of_the_enable_flop(edff, arc):
    found = race_table(edff, *arc)
    print(f"test: edff {' '.join(arc)}: {found}")
    assert found == EDFF_RACES[arc]


def test_enable_turning_off_before_the_clock_must_keep_q(edff):
    """DE falling in time for a setup, or rising late enough for a hold, leaves Q where it was, which is not D."""
    for kind, edge in (("setup", "fall"), ("hold", "rise")):
        for state in sequential.races(edff, "DE", kind, edge).values():
            levels = dict(state.levels)
            assert sequential.wanted(edff, "DE", kind, edge, state) == state.stored != levels["D"]


def test_clock_and_pulse_states_of_edff_1_move_q(edff):
    clock = sequential.clock_states(edff)
    print(f"test: {len(clock)} clock states {[state.name for state in clock]}")
    assert [state.name for state in clock] == ["11_c0m1q0", "01_c0m0q1"]
    for state in clock + sequential.pulse_states(edff, "high"):
        levels = dict(state.levels)
        assert state.clock == 0 and levels["DE"] == 1
        assert state.master == sequential.next_value(edff, levels, state.stored) != state.stored
    for state in sequential.pulse_states(edff, "low"):
        assert state.clock == 1 and state.master == state.stored
        assert sequential.next_value(edff, dict(state.levels), state.stored) != state.stored


# races of sedff_1

def race_outcomes(cell, pin, kind, edge, state):
    """(value on Q where the cell captures the data edge, value where the edge falls on the wrong side)."""
    before = dict(state.levels)
    after = before | {pin: int(edge == "rise")}
    if kind == "setup":
        return sequential.next_value(cell, after, state.stored), sequential.next_value(cell, before, state.stored)
    return sequential.next_value(cell, before, state.stored), sequential.next_value(cell, after, state.stored)


ARCS = [(pin, kind, edge) for pin in ("D", "DE", "SI", "SE") for kind in ("setup", "hold") for edge in ("rise", "fall")]


@pytest.mark.parametrize("arc", ARCS, ids=["_".join(arc) for arc in ARCS])
def test_every_race_of_sedff_1_is_decided_by_its_data_edge(sedff, arc):
    pin, kind, edge = arc
    states = sequential.races(sedff, *arc)
    print(f"test: sedff_1 {' '.join(arc)}: {race_table(sedff, *arc)}")
    assert states
    for side, state in states.items():
        levels = dict(state.levels)
        assert levels[pin] == int(edge == "fall") and state.clock == 0
        assert state.master == sequential.next_value(sedff, levels, state.stored)
        assert dict(side)["IQ"] == state.stored
        captured, missed = race_outcomes(sedff, *arc, state)
        assert captured == sequential.wanted(sedff, *arc, state) != missed
        assert (captured == state.stored) is (pin == "DE" and (kind, edge) in (("setup", "fall"), ("hold", "rise")))


def test_hold_states_of_d_and_de(sedff):
    """A hold race starts with Q at the value of the levels after the edge, and captures the levels before it."""
    assert race_table(sedff, "D", "hold", "rise") == [("0100_c0m0q1", 0), ("0110_c0m0q1", 0)]
    assert race_table(sedff, "D", "hold", "fall") == [("1100_c0m1q0", 1), ("1110_c0m1q0", 1)]
    assert race_table(sedff, "DE", "hold", "fall") == [("0100_c0m0q1", 0), ("0110_c0m0q1", 0), ("1100_c0m1q0", 1),
                                                       ("1110_c0m1q0", 1)]
    assert race_table(sedff, "DE", "hold", "rise") == [("0000_c0m1q1", 1), ("0010_c0m1q1", 1), ("1000_c0m0q0", 0),
                                                       ("1010_c0m0q0", 0)]


def test_scan_enable_races_of_sedff_1(sedff):
    assert race_table(sedff, "SE", "setup", "fall") == [("0111_c0m1q1", 0), ("1101_c0m0q0", 1)]
    rising = race_table(sedff, "SE", "setup", "rise")
    assert len(rising) == 6 and all(name.endswith(("m0q0", "m1q1")) for name, _ in rising)


def test_clock_and_pulse_states_of_sedff_1_move_q(sedff):
    clock = sequential.clock_states(sedff)
    print(f"test: {len(clock)} clock states {[state.name for state in clock]}")
    assert len(clock) == 12
    for state in clock + sequential.pulse_states(sedff, "high"):
        levels = dict(state.levels)
        assert state.clock == 0
        assert state.master == sequential.next_value(sedff, levels, state.stored) != state.stored
        assert levels["SE"] or levels["DE"]
    for state in sequential.pulse_states(sedff, "low"):
        assert state.clock == 1 and state.master == state.stored
        assert sequential.next_value(sedff, dict(state.levels), state.stored) != state.stored


@pytest.mark.parametrize("name, count", [("sedff_1", 64), ("edff_1", 16)])
def test_every_leakage_state_of_an_enable_flop(table, name, count):
    cell = table[name]
    states = flop_states(cell)
    assert len(states) == count and len(set(states)) == count
    held = [sequential.leakage_state(cell, dict(state)) for state in states]
    assert len({state.name for state in held}) == count
    for levels, state in zip(map(dict, states), held):
        wanted = levels["Q"] if levels["CLK"] else sequential.next_value(cell, levels, levels["Q"])
        assert (state.clock, state.master, state.stored) == (levels["CLK"], wanted, levels["Q"])


def test_a_leakage_state_of_sedff_1_holds_with_de_low(sedff):
    assert sequential.leakage_state(sedff, {"D": 1, "DE": 0, "SI": 0, "SE": 0, "CLK": 0, "Q": 0}) == State(
        (("D", 1), ("DE", 0), ("SI", 0), ("SE", 0)), 0, 0, 0)


# sdff_1 runs the states that it ran before its next state could name IQ

SDFF_RACES = {
    ("D", "setup"): (["000_c0m0q0", "010_c0m0q0"], ["100_c0m1q1", "110_c0m1q1"]),
    ("D", "hold"): (["000_c0m0q1", "010_c0m0q1"], ["100_c0m1q0", "110_c0m1q0"]),
    ("SI", "setup"): (["001_c0m0q0", "101_c0m0q0"], ["011_c0m1q1", "111_c0m1q1"]),
    ("SI", "hold"): (["001_c0m0q1", "101_c0m0q1"], ["011_c0m1q0", "111_c0m1q0"]),
    ("SE", "setup"): (["010_c0m0q0", "100_c0m1q1"], ["011_c0m1q1", "101_c0m0q0"]),
    ("SE", "hold"): (["010_c0m0q1", "100_c0m1q0"], ["011_c0m1q0", "101_c0m0q1"]),
}


def test_sdff_1_states_are_unchanged(table):
    cell = table["sdff_1"]
    assert [state.name for state in sequential.clock_states(cell)] == [
        "011_c0m1q0", "100_c0m1q0", "110_c0m1q0", "111_c0m1q0", "000_c0m0q1", "001_c0m0q1", "010_c0m0q1", "101_c0m0q1"]
    assert [state.name for state in sequential.pulse_states(cell, "low")] == [
        "011_c1m0q0", "100_c1m0q0", "110_c1m0q0", "111_c1m0q0", "000_c1m1q1", "001_c1m1q1", "010_c1m1q1", "101_c1m1q1"]
    for (pin, kind), names in SDFF_RACES.items():
        for edge, wanted in zip(("rise", "fall"), names):
            found = [name for name, _ in race_table(cell, pin, kind, edge)]
            print(f"test: sdff_1 {pin} {kind} {edge}: {found}")
            assert found == wanted


# a probe that must keep Q

@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("step, kept", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_q_that_strays_just_past_the_band_was_not_kept(level, step, kept):
    """A positive step goes toward the other rail, and a negative one past the rail."""
    volts = np.full(50, level * VDD)
    volts[20] += (step if level == 0 else -step) * VDD
    assert measure.stays(volts, VDD, level, 0.1) is kept


def test_q_that_is_no_number_was_not_kept():
    volts = np.zeros(10)
    volts[4] = np.nan
    assert not measure.stays(volts, VDD, 0, 0.1)


@pytest.fixture(scope="module")
def standin(rules, sedff, tmp_path_factory):
    """sedff_1 from the sizing table with drawn junctions, standing in for its extraction."""
    path = tmp_path_factory.mktemp("sedff_1") / "oxscan__sedff_1.spice"
    path.write_text(subcircuit(sedff, end_column(rules)))
    return path


@pytest.mark.parametrize("arc, sense", [(("DE", "hold", "rise"), HOLD_LIKE), (("DE", "setup", "fall"), SETUP_LIKE),
                                        (("D", "hold", "rise"), HOLD_LIKE)])
def test_enable_race_on_the_stand_in(sedff, settings, corners, standin, tmp_path, arc, sense):
    """At the safe end of the range the cell captures, and with the data edge 10 ns on the wrong side it does not."""
    pin, kind, edge = arc
    corner = corners["tt_025C_3v30"]
    plan = Plan(sedff, corner, tmp_path, settings, standin)
    side, state = next(iter(sequential.races(sedff, *arc).items()))
    value = sequential.wanted(sedff, *arc, state)
    slew = settings.constraint_slews[1]

    def events(offset):
        return [("CLK", 0.0, slew), (pin, offset, slew)]

    with sequential.Bench(f"{pin} {kind}", plan, spice.read_options(), "subset",
                         lambda line: print(f"test: {line}", flush=True)) as bench:
        bench.discover([state])
        searches = sequential.Searches(bench, settings.constraint_range, sense, 0.0)
        far = settings.constraint_range[0] if sense == HOLD_LIKE else settings.constraint_range[1]
        captured = searches.captures(state, events, slew, value, searches.safe)
        missed = searches.captures(state, events, slew, value, far)
    print(f"test: sedff_1 {' '.join(arc)} from {state.name}, side {sequential.describe(side)}, Q to {value}: "
          f"captures at the safe end {captured}, 10 ns on the wrong side {missed}")
    assert captured and not missed


def test_second_deck_of_a_state_seeds_every_net(sedff, settings, corners, standin, tmp_path):
    """The deck that a leakage state falls back on, where the seeds near the rails stepped gmin, seeds every net."""
    plan = Plan(sedff, corners["tt_025C_3v30"], tmp_path, settings, standin)
    state = sequential.leakage_state(sedff, {"D": 1, "DE": 1, "SI": 1, "SE": 1, "CLK": 1, "Q": 0})
    with sequential.Bench("leakage", plan, spice.read_options(), "subset",
                         lambda line: print(f"test: {line}", flush=True), window=settings.store_wait,
                         slew=settings.constraint_slews[1]) as bench:
        bench.discover([state])
        bench.use(state, every=True)
        bench.use(state)
    seeded = {}
    for every in (False, True):
        text = (tmp_path / "leakage" / f"state_{state.name}{'_every' if every else ''}.spice").read_text()
        seeded[every] = {line.split("(")[1].split(")")[0] for line in text.splitlines() if line.startswith(".nodeset")}
    inner = {f"x_sedff_1.{net}" for net in sedff.nets}
    print(f"test: {len(seeded[False])} nets seeded near the rails, {len(seeded[True])} in all")
    assert inner | {"q"} <= seeded[True]
    assert seeded[False] < seeded[True]


@pytest.mark.parametrize("log, stepped", [("Note: Starting dynamic gmin stepping\n", True),
                                          ("Note: Starting source stepping\n", True),
                                          ("Using KLU as Direct Linear Solver\nleak0 = 1e-12\n", False), ("", False)])
def test_stepping_is_found_in_the_log(log, stepped):
    assert common.stepped(log) is stepped
