"""Side-state choice of the characteriser"""

import pytest

from oxscan import logic, sizing
from oxscan.char import measure
from oxscan.char.common import pick, side_name

FUNCTION = {"X": "(A0&!S) | (A1&S)"}
INPUTS = ["A0", "A1", "S"]


@pytest.fixture(scope="module")
def mux_arcs():
    return logic.arcs(INPUTS, FUNCTION)


def measured_for(arc, values):
    """Canned points at grid entry 0 0: {side: {(output, edge, input edge): (delay, slew, energy)}}."""
    table = {}
    for side in arc.sides:
        table[f"t{side_name(side)}_0_0"] = (values.get(side, {}), {})
    return table


def test_mux_arcs_from_the_sizing_table(mux_arcs):
    print("test: mux2_1 arcs from its function")
    cell = sizing.load()["mux2_1"]
    assert logic.arcs(cell.inputs, cell.functions) == mux_arcs
    assert mux_arcs["A0", "X"].sense == "positive_unate"
    assert mux_arcs["A1", "X"].sense == "positive_unate"
    assert mux_arcs["S", "X"].sense == "non_unate"
    assert set(mux_arcs["A0", "X"].sides) == {(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))}
    assert set(mux_arcs["S", "X"].sides) == {(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))}


@pytest.mark.parametrize("delays", [(310e-12, 290e-12), (290e-12, 310e-12)])
def test_data_arc_takes_the_slower_side_state(mux_arcs, delays):
    arc = mux_arcs["A0", "X"]
    first, second = arc.sides
    print(f"test: A0 to X rise with delays {delays} at sides {side_name(first)} and {side_name(second)}")
    values = {first: {("X", "rise", "rise"): (delays[0], 1e-10, 1e-15)},
              second: {("X", "rise", "rise"): (delays[1], 2e-10, 2e-15)}}
    delay, slew, energy = pick(measured_for(arc, values), "t", arc, "X", "rise", 0, 0)
    slower = first if delays[0] > delays[1] else second
    assert delay == max(delays)
    assert energy == values[slower]["X", "rise", "rise"][2]

    # the slew is the greatest of the side states, whichever is slower
    assert slew == 2e-10


@pytest.mark.parametrize("delays", [(400e-12, 380e-12), (380e-12, 400e-12)])
def test_select_arc_takes_each_edge_from_the_side_that_makes_it(mux_arcs, delays):
    arc = mux_arcs["S", "X"]
    rising_side, falling_side = (("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))
    print(f"test: S to X with rise {delays[0]} and fall {delays[1]}")

    # S rising makes X rise with A1 high, and X fall with A0 high; S falling makes the opposite edges
    values = {rising_side: {("X", "rise", "rise"): (delays[0], 1e-10, 0.0), ("X", "fall", "fall"): (1e-12, 1e-10, 0.0)},
              falling_side: {("X", "fall", "rise"): (delays[1], 1e-10, 0.0), ("X", "rise", "fall"): (2e-12, 1e-10, 0.0)}}
    measured = measured_for(arc, values)
    assert pick(measured, "t", arc, "X", "rise", 0, 0)[0] == delays[0]
    assert pick(measured, "t", arc, "X", "fall", 0, 0)[0] == delays[1]


def test_edge_that_no_side_makes_gives_none(mux_arcs):
    arc = mux_arcs["A1", "X"]
    print("test: A1 to X with no measured edge")
    assert pick(measured_for(arc, {}), "t", arc, "X", "rise", 0, 0) is None


def test_garbled_delay_fails(mux_arcs):
    arc = mux_arcs["A1", "X"]
    first, second = arc.sides
    print("test: A1 to X with a NaN delay in one side state")
    values = {first: {("X", "fall", "fall"): (float("nan"), 1e-10, 0.0)},
              second: {("X", "fall", "fall"): (3e-10, 1e-10, 0.0)}}
    with pytest.raises(measure.MeasureError):
        pick(measured_for(arc, values), "t", arc, "X", "fall", 0, 0)
