"""mux2_1's S arc in the committed Liberty against ngspice in each of its side states

The S arc has two side states, A0 = 0 with A1 = 1 and A0 = 1 with A1 = 0, and its tables carry no when, so a timer
and a power tool read them for both. The runs go through the characteriser's own bench on the netlist that the
sign-off's extraction writes, at the slowest input slew of the grid.
"""

import pytest

from oxscan import sizing, spice, tech
from oxscan.char import benches, liberty, measure
from oxscan.char.benches import POWERED, Point
from oxscan.char.combinational import PinBench
from oxscan.char.common import EXTRACTED_DIR, Plan, netlist_path
from oxscan.netlist import PREFIX

CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
SLEW = 3.2e-9
SLEW_LOADS = (0.5e-15, 3.5e-15)
ENERGY_LOAD = 10e-15
RISING_STATE = (("A0", 0), ("A1", 1))   # S rising moves X up
SIDES = (RISING_STATE, (("A0", 1), ("A1", 0)))

# The requirements' bound on a Liberty figure that is simulated again: 5% or 2 ps
SHARE, FLOOR = 0.05, 2e-12


@pytest.fixture(scope="module")
def cell():
    return sizing.load()["mux2_1"]


def library(corner):
    return liberty.read(tech.ROOT / "lib" / f"{PREFIX}{corner}.lib")


def arc_group(found, kind, related):
    """The one group of this kind of pin X that names related as its related pin."""
    groups = [group for group in found.one("cell", f"{PREFIX}mux2_1").one("pin", "X").all(kind)
              if group.get("related_pin", None) == related]
    assert len(groups) == 1, f"mux2_1 pin X holds {len(groups)} {kind} groups to {related}, not one"
    return groups[0]


def entry(found, group, kind, slew, load):
    """A table's entry at a grid point of the slew and the load."""
    slews, loads, values = liberty.table(found, group.one(kind))
    row, column = liberty.grid_index(slews, slew), liberty.grid_index(loads, load)
    assert row is not None and column is not None, f"{kind} has no entry at {slew * 1e9:g} ns, {load * 1e15:g} fF"
    return float(values[row, column])


def bench(cell, corner, settings, folder):
    plan = Plan(cell, corner, folder, settings, netlist_path(cell, EXTRACTED_DIR))
    return PinBench(plan, "S", spice.read_options(), "subset", lambda line: print(f"test: {line}"))


@pytest.mark.parametrize("corner_name", CORNERS)
def test_rise_slew_of_the_faster_state_is_in_the_table(tmp_path, cell, settings, corners, corner_name):
    corner = corners[corner_name]
    found = library(corner_name)
    timing = arc_group(found, "timing", "S")
    with bench(cell, corner, settings, tmp_path) as pins:
        for load in SLEW_LOADS:
            simulated = pins.edge((RISING_STATE, "rise"), f"slew_{load * 1e15:g}", SLEW, load)["X", "rise"][1]
            stated = entry(found, timing, "rise_transition", SLEW, load)
            bound = max(SHARE * simulated, FLOOR)
            print(f"test: {corner_name} S rise with A0=0, A1=1 into {load * 1e15:g} fF: X rise slew "
                  f"{simulated * 1e12:.1f} ps, rise_transition {stated * 1e12:.1f} ps")
            assert abs(stated - simulated) <= bound, (
                f"{corner_name}: rise_transition at {load * 1e15:g} fF is {stated * 1e12:.1f} ps, and X rises in "
                f"{simulated * 1e12:.1f} ps with A0 = 0, A1 = 1")


@pytest.mark.parametrize("corner_name", CORNERS)
def test_pulse_energy_of_one_state_is_the_pair(tmp_path, cell, settings, corners, corner_name):
    corner = corners[corner_name]
    vdd = corner.vdd
    found = library(corner_name)
    power = arc_group(found, "internal_power", "S")
    stated = sum(entry(found, power, kind, SLEW, ENERGY_LOAD) for kind in ("rise_power", "fall_power"))

    # one pulse of S in each side state, the energy beyond the standing current less the load's C V^2
    pulses = {}
    with bench(cell, corner, settings, tmp_path) as pins:
        for side in SIDES:
            point = Point(f"pulse_{side[0][1]}{side[1][1]}", side, SLEW, ENERGY_LOAD)
            waves = {pin: benches.held(level, vdd) for pin, level in side} | {"S": benches.pulse(point, vdd, settings)}
            table = pins.transient(point.name, waves, ENERGY_LOAD, benches.edges(point, settings)[2])
            supplied = sum(measure.charge(table["time"], table[f"i(v_{benches.node(supply)})"])
                           for supply in POWERED) * vdd
            pulses[side] = supplied - ENERGY_LOAD * vdd * vdd
    shares = {side: abs(stated / energy - 1) for side, energy in pulses.items()}
    print(f"test: {corner_name} S pulse into 10 fF: rise_power + fall_power {stated * 1e15:.1f} fJ, "
          + ", ".join(f"A0={side[0][1]}, A1={side[1][1]} {energy * 1e15:.1f} fJ" for side, energy in pulses.items()))
    assert min(shares.values()) <= SHARE, (
        f"{corner_name}: rise_power + fall_power at 3.2 ns and 10 fF lies {min(shares.values()):.0%} from the "
        "nearer side state's pulse")
