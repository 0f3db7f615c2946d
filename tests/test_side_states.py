"""Side states of the characteriser, thinned on a subgrid"""

from dataclasses import replace

import numpy as np
import pytest

from oxscan import logic, sizing
from oxscan.char import measure
from oxscan.char.combinational import runs_of
from oxscan.char.common import (CharError, EdgeTables, Thinned, compose, edge_tables, left_out, most_often_slowest,
                                paired, subgrid)

PS = 1e-12
FUNCTION = {"X": "(A0&!S) | (A1&S)"}
INPUTS = ["A0", "A1", "S"]
SLEWS = np.array([0.02, 0.1, 0.2, 0.45, 0.9, 1.6, 2.6]) * 1e-9
LOADS = np.array([0.5, 1.2, 3.5, 5.0, 10.0]) * 1e-15


@pytest.fixture(scope="module")
def mux_arcs():
    return logic.arcs(INPUTS, FUNCTION)


def plane(base, slope_slew=0.0, slope_load=0.0):
    """A delay, slew and energy that lie on a plane in slew and load, where interpolation is exact."""
    def values(slew, load):
        delay = base + slope_slew * slew + slope_load * load
        return delay, 0.5 * delay, 1e-15
    return values


class Recorder:
    """A measure function over named runs, each a function of slew and load, that counts its calls."""

    def __init__(self, runs):
        self.runs, self.calls = runs, []

    def __call__(self, run, name, slew, load):
        self.calls.append((run, name))
        return self.runs[run](slew, load)


# arcs and runs

def test_mux_arcs_from_the_sizing_table(mux_arcs):
    print("test: mux2_1 arcs from its function")
    cell = sizing.load()["mux2_1"]
    assert logic.arcs(cell.inputs, cell.functions) == mux_arcs
    assert mux_arcs["A0", "X"].sense == "positive_unate"
    assert mux_arcs["S", "X"].sense == "non_unate"
    assert set(mux_arcs["S", "X"].sides) == {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}


def test_select_runs_make_each_edge_from_the_side_that_makes_it(mux_arcs):
    cell = sizing.load()["mux2_1"]
    sides = mux_arcs["S", "X"].sides
    print("test: S rising makes X rise with A1 high and fall with A0 high, and S falling the opposite")
    assert set(runs_of(cell, "S", "X", "rise", sides)) == {((("A0", 0), ("A1", 1)), "rise"),
                                                           ((("A0", 1), ("A1", 0)), "fall")}
    assert set(runs_of(cell, "S", "X", "fall", sides)) == {((("A0", 0), ("A1", 1)), "fall"),
                                                           ((("A0", 1), ("A1", 0)), "rise")}
    assert runs_of(cell, "A0", "X", "fall", mux_arcs["A0", "X"].sides) == [
        ((("A1", 0), ("S", 0)), "fall"), ((("A1", 1), ("S", 0)), "fall")]


# the rule's parts

@pytest.mark.parametrize("count, stride, indices", [
    (14, 2, [0, 2, 4, 6, 8, 10, 12, 13]), (13, 2, [0, 2, 4, 6, 8, 10, 12]), (2, 2, [0, 1]), (3, 2, [0, 2]),
    (7, 3, [0, 3, 6]), (8, 3, [0, 3, 6, 7]),
])
def test_subgrid_keeps_both_ends(count, stride, indices):
    assert subgrid(count, stride) == indices


@pytest.mark.parametrize("order", [0, 1])
def test_chosen_run_is_the_one_slowest_most_often(order):
    delays = {"a": [1.0, 2.0, 3.0], "b": [1.1, 1.9, 3.1]}
    if order:
        delays = dict(reversed(list(delays.items())))
    assert most_often_slowest(delays, "sdff_1 CLK to Q rise") == ("b", 2)


def test_chosen_run_refuses_a_missing_delay():
    with pytest.raises(measure.MeasureError, match="has no finite delay"):
        most_often_slowest({"a": [1.0, float("nan")], "b": [1.0, 2.0]}, "sdff_1 CLK to Q rise")


# the bound is 5% of the chosen value or 2 ps, so at 100 ps a run 5 ps below is just inside it
@pytest.mark.parametrize("gap, out", [(5.001, True), (4.999, False)])
def test_run_left_out_just_past_the_bound(settings, gap, out):
    chosen = [100 * PS, 200 * PS, 300 * PS]
    other = [100 * PS - gap * PS, 100 * PS, 100 * PS]
    print(f"test: a run {gap} ps below a chosen 100 ps is left out: {out}")
    assert left_out(chosen, other, settings) is out


@pytest.mark.parametrize("low, out", [(7.999, True), (8.001, False)])
def test_run_left_out_at_the_floor(settings, low, out):
    assert left_out([10 * PS], [low * PS], settings) is out


@pytest.mark.parametrize("order", [0, 1])
def test_compose_takes_the_greatest_delay_and_slew_in_either_order(order):
    found = {"r0": (200 * PS, 90 * PS, 1e-15), "r1": (210 * PS, 80 * PS, 2e-15)}
    runs = ["r1", "r0"] if order else ["r0", "r1"]
    assert compose(found, runs, runs) == (210 * PS, 90 * PS, 2e-15, "r1")


def test_compose_takes_each_figure_from_its_own_runs():
    # r1 has left the delay table and r0 the slew table
    found = {"r0": (200 * PS, 90 * PS, 1e-15), "r1": (100 * PS, 120 * PS, 2e-15), "r2": (150 * PS, 60 * PS, 3e-15)}
    assert compose(found, ["r2", "r0"], ["r2", "r1"]) == (200 * PS, 120 * PS, 1e-15, "r0")


# the thinned table

def run_table(settings, runs, stride=2):
    recorder = Recorder(runs)
    thinned = Thinned(list(runs), lambda run, point: recorder(run, f"t_{point[0]}_{point[1]}", SLEWS[point[0]],
                                                              LOADS[point[1]]),
                      (SLEWS, LOADS), replace(settings, side_stride=stride), "mux2_1 S to X rise at tt_025C_3v30")
    return thinned, recorder


def test_only_the_chosen_run_covers_the_full_grid(settings):
    thinned, recorder = run_table(settings, {"fast": plane(100 * PS, 1e-3), "slow": plane(150 * PS, 1e-3)})
    rows, columns = subgrid(len(SLEWS), 2), subgrid(len(LOADS), 2)
    print(f"test: {len(recorder.calls)} runs, the subgrid holding {len(rows) * len(columns)} points")
    assert thinned.chosen == "slow"
    assert sum(run == "fast" for run, _ in recorder.calls) == len(rows) * len(columns)
    assert sum(run == "slow" for run, _ in recorder.calls) == len(SLEWS) * len(LOADS)


@pytest.mark.parametrize("order", [0, 1])
def test_other_run_raises_the_entries_where_it_is_slower(settings, order):
    # the slower run at most points is chosen, and the other one crosses above it at long slews
    runs = {"steep": plane(235 * PS, 0.01), "flat": plane(250 * PS)}
    if order:
        runs = dict(reversed(list(runs.items())))
    thinned, _ = run_table(settings, runs)
    composed, _, raised = thinned.table()
    print(f"test: {thinned.chosen} chosen, {raised} delay and slew entries raised by the other run")
    assert thinned.chosen == "flat"
    for (i, j), values in composed.items():
        expected = max(250 * PS, 235 * PS + 0.01 * SLEWS[i])
        assert values[0] == pytest.approx(expected, rel=1e-9)
    assert raised[0] == raised[1] == sum(235 * PS + 0.01 * slew > 250 * PS for slew in SLEWS) * len(LOADS) > 0


def test_run_far_below_everywhere_is_left_out(settings):
    thinned, _ = run_table(settings, {"chosen": plane(200 * PS, 1e-3), "far": plane(100 * PS, 1e-3)})
    composed, energies, raised = thinned.table()
    assert thinned.delay_runs == thinned.slew_runs == ["chosen"]
    assert raised == (0, 0)
    assert all(values[0] == pytest.approx(200 * PS + 1e-3 * SLEWS[i]) for (i, _), values in composed.items())
    assert set(energies) == {"chosen", "far"}


def constant_run(delay, slew):
    """A run of fixed delay and slew at every point."""
    def values(_slew, _load):
        return delay, slew, 1e-15
    return values


@pytest.mark.parametrize("order", [0, 1])
def test_faster_run_with_the_greater_slew_gives_the_slew(settings, order):
    # as S rising with A0 = 0, A1 = 1 in mux2_1: the lesser delay by far, and the greater slew
    runs = {"slow": constant_run(2000 * PS, 180 * PS), "fast": constant_run(800 * PS, 220 * PS)}
    if order:
        runs = dict(reversed(list(runs.items())))
    thinned, _ = run_table(settings, runs)
    composed, _, raised = thinned.table()
    print(f"test: delay runs {thinned.delay_runs}, slew runs {thinned.slew_runs}")
    assert thinned.chosen == "slow" and thinned.delay_runs == ["slow"]
    assert sorted(thinned.slew_runs) == ["fast", "slow"]
    assert all(values[:2] == pytest.approx((2000 * PS, 220 * PS)) for values in composed.values())
    assert raised == (0, len(SLEWS) * len(LOADS))


# the bound is 5% of the table's 200 ps slew, so a run 10 ps below it is just inside
@pytest.mark.parametrize("gap, kept", [(9.999, True), (10.001, False)])
def test_run_leaves_the_slew_table_just_past_the_bound(settings, gap, kept):
    runs = {"slow": constant_run(2000 * PS, 200 * PS), "fast": constant_run(800 * PS, (200 - gap) * PS)}
    thinned, _ = run_table(settings, runs)
    print(f"test: a slew {gap} ps below the table's 200 ps is kept: {kept}")
    assert ("fast" in thinned.slew_runs) is kept


def test_run_near_at_one_subgrid_point_stays_in(settings):
    # the other run comes within the bound only at the longest slew and heaviest load
    def near(slew, load):
        delay = 196 * PS if (slew, load) == (SLEWS[-1], LOADS[-1]) else 100 * PS
        return delay, 0.5 * delay, 1e-15

    thinned, _ = run_table(settings, {"chosen": plane(200 * PS), "near": near})
    assert thinned.delay_runs == thinned.slew_runs == ["chosen", "near"]


def test_single_run_covers_the_full_grid_once(settings):
    thinned, recorder = run_table(settings, {"only": plane(100 * PS, 1e-3)})
    assert len(recorder.calls) == len(SLEWS) * len(LOADS)
    assert thinned.table()[2] == (0, 0)


def test_run_with_a_value_that_is_no_number_fails(settings):
    def broken(slew, load):
        return float("nan"), 1e-10, 1e-15

    with pytest.raises(CharError, match="mux2_1 S to X rise at tt_025C_3v30: run broken gives"):
        run_table(settings, {"good": plane(100 * PS), "broken": broken})


def test_no_run_fails(settings):
    with pytest.raises(CharError, match="no side state makes this edge"):
        run_table(settings, {})


# the check between grid points

def between(settings, scale, base=100 * PS):
    """Tables on a plane, where interpolation is exact, and a chosen run that is off the plane by scale between."""
    def measure_at(run, name, slew, load):
        delay = base * (scale if name.startswith("b_") else 1.0)
        return delay, base, 0.0
    return edge_tables(["only"], measure_at, SLEWS, LOADS, settings, "inv_1 A to Y fall at tt_025C_3v30")


# the bound is 5% of the simulated value, so the table may lie 5.26% under it or 4.76% over it
@pytest.mark.parametrize("scale, passes", [(1.052, True), (1.054, False), (0.953, True), (0.951, False)])
def test_between_points_at_the_percentage(settings, scale, passes):
    if passes:
        assert between(settings, scale).between <= 1
    else:
        with pytest.raises(CharError, match="inv_1 A to Y fall at tt_025C_3v30 delay: between points"):
            between(settings, scale)


@pytest.mark.parametrize("scale, passes", [(2.99, True), (3.01, False)])
def test_between_points_at_the_floor(settings, scale, passes):
    # a table of 1 ps sits under the 2 ps floor, so a midpoint of 3 ps is just at the bound
    if passes:
        between(settings, scale, 1 * PS)
    else:
        with pytest.raises(CharError, match="the grid needs more points"):
            between(settings, scale, 1 * PS)


@pytest.mark.parametrize("order", [0, 1])
def test_between_points_takes_the_other_run_where_it_is_slower(settings, order):
    # the other run is slower at long slews; between points it enters by interpolation as in the table
    runs = {"steep": plane(235 * PS, 0.01), "flat": plane(250 * PS)}
    if order:
        runs = dict(reversed(list(runs.items())))
    found = edge_tables(list(runs), Recorder(runs), SLEWS, LOADS, settings, "mux2_1 S to X rise at tt_025C_3v30")
    print(f"test: worst error between points {found.between:.3f} of the bound")
    assert found.chosen == "flat"
    assert found.between <= 1
    assert found.delay[-1, 0] == pytest.approx(235 * PS + 0.01 * SLEWS[-1])


def test_between_points_fails_where_runs_cross_inside_a_cell(settings):
    # the runs cross between 0.45 and 0.9 ns, where the table's line through the greater ends lies 15 ps high
    runs = {"steep": plane(100 * PS, 0.2), "flat": plane(250 * PS)}
    with pytest.raises(CharError, match="at slew 0.675 ns and load 0.85 fF, the table gives 265 ps and ngspice 250"):
        edge_tables(list(runs), Recorder(runs), SLEWS, LOADS, settings, "mux2_1 S to X rise at tt_025C_3v30")


# both edges' energy from one side state

def edge(energies):
    """EdgeTables of one output edge holding only the energy of each run, a constant over a 2 x 2 grid."""
    tables = {run: np.full((2, 2), value) for run, value in energies.items()}
    first = next(iter(tables.values()))
    return EdgeTables(first, first, first, 0.0, None, 0, (0, 0), energies=tables)


FJ = 1e-15


@pytest.mark.parametrize("order", [0, 1])
def test_pair_takes_the_side_state_whose_pulse_draws_most(order):
    # S of mux2_1: the side "01" rises on S rising and falls on S falling, "10" the opposite. Each edge's greatest
    # entry (138 fJ and 164 fJ) comes from a different state, and no state's pulse holds both.
    rise = {("01", "rise"): 43 * FJ, ("10", "fall"): 138 * FJ}
    fall = {("01", "fall"): 162 * FJ, ("10", "rise"): 59 * FJ}
    if order:
        rise, fall = (dict(reversed(list(found.items()))) for found in (rise, fall))
    rises, falls, states = paired(edge(rise), edge(fall), lambda run: run[0], "mux2_1 S to X at tt_025C_3v30")
    print(f"test: pair {rises[0, 0] / FJ:.0f} + {falls[0, 0] / FJ:.0f} fJ from side {states[0, 0]}")
    assert (rises == 43 * FJ).all() and (falls == 162 * FJ).all()
    assert (states == "01").all()


def test_pair_of_one_side_state_is_its_own_edges():
    rises, falls, _ = paired(edge({("1", "rise"): 20 * FJ}), edge({("1", "fall"): -4 * FJ}), lambda run: run[0],
                             "nand2_1 A to Y at tt_025C_3v30")
    assert (rises == 20 * FJ).all() and (falls == -4 * FJ).all()


def test_pair_refuses_a_side_state_with_one_edge():
    with pytest.raises(CharError, match="side state 10 makes the output rise and never fall"):
        paired(edge({("01", "rise"): FJ, ("10", "fall"): FJ}), edge({("01", "fall"): FJ}), lambda run: run[0],
               "mux2_1 S to X at tt_025C_3v30")


def test_pair_refuses_an_energy_that_is_no_number():
    with pytest.raises(measure.MeasureError, match="mux2_1 S to X at tt_025C_3v30, pulse energy at point"):
        paired(edge({("01", "rise"): float("nan"), ("10", "fall"): FJ}),
               edge({("01", "fall"): FJ, ("10", "rise"): FJ}), lambda run: run[0], "mux2_1 S to X at tt_025C_3v30")
