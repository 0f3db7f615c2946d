"""Characterisation results and shared measures"""

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from oxscan import logic, spice, tech
from oxscan.char import benches, measure
from oxscan.netlist import PREFIX

EXTRACTED_DIR = tech.ROOT / "build" / "extracted"
CHAR_DIR = tech.ROOT / "build" / "char"
EDGES = ("rise", "fall")
LEVEL_BAND = 0.1


class CharError(RuntimeError):
    """A characterisation that cannot go on, with the cell, arc and corner named."""


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    delay: dict = field(default_factory=dict)        # edge: array [slew, load] in s
    transition: dict = field(default_factory=dict)   # edge: array in s
    energy: dict = field(default_factory=dict)       # edge: array in J
    between: dict = field(default_factory=dict)      # edge: worst error over its bound
    kind: str = "combinational"                      # Liberty timing_type


@dataclass
class ConstraintTables:
    pin: str
    kind: str                                        # setup or hold
    related: str
    values: dict = field(default_factory=dict)       # edge of the pin: array [clock slew, pin slew] in s


@dataclass
class CellResult:
    cell: object
    corner: object
    slews: tuple
    loads: tuple
    capacitance: dict = field(default_factory=dict)  # pin: (rise, fall) in F
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)      # (levels, W)
    constraints: list = field(default_factory=list)  # ConstraintTables
    pulses: dict = field(default_factory=dict)       # clock edge that starts the pulse: array [clock slew] in s
    constraint_slews: tuple = ()
    pulse_slews: tuple = ()


def netlist_path(cell, folder=EXTRACTED_DIR):
    path = Path(folder) / f"{PREFIX}{cell.name}.spice"
    if not path.is_file():
        raise CharError(f"{cell.name}: extracted netlist {path} is missing; run signoff extract first")
    return path


def side_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    return [tuple(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def every_state(cell):
    return [tuple(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]


def stored_pin(cell):
    """The output that shows a flip-flop's state IQ."""
    found = [output for output, text in cell.functions.items() if "".join(text.split()) == "IQ"]
    if len(found) != 1:
        raise CharError(f"{cell.name}: {len(found)} outputs show the state IQ, not one")
    return found[0]


def flop_states(cell):
    """Every input level, clock level and stored value of a flip-flop, as levels of its inputs and its output."""
    stored = stored_pin(cell)
    return [tuple(zip([*cell.inputs, stored], values))
            for values in itertools.product((0, 1), repeat=len(cell.inputs) + 1)]


def kept_seeds(log, deck):
    """Refuse an operating point that left its .nodeset seeds for gmin or source stepping."""
    if re.search(r"gmin stepping|source stepping", log, re.I):
        raise CharError(f"{deck}: the operating point gave up its .nodeset seeds and stepped gmin or the sources "
                        "from scratch, which can lose the stored value")


def near_rail(volts, vdd):
    return min(abs(volts), abs(vdd - volts)) <= LEVEL_BAND * vdd


def side_name(side):
    return "".join(str(level) for _, level in side) or "x"


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def halves(table, point, settings):
    """The rising and the falling half of one run, split where the falling ramp starts."""
    length = benches.ramp(point.slew, settings)
    _, fall, _ = benches.edges(point, settings)
    split = fall - settings.thresholds["input"] * length
    time_values = table["time"]
    first = time_values <= split
    second = time_values >= split
    return {"rise": {key: values[first] for key, values in table.items()},
            "fall": {key: values[second] for key, values in table.items()}}


def pick(measured, prefix, arc, output, out_edge, i, j):
    """(delay, slew, energy) at one grid point, or None where no side state makes the edge.

    Delay and energy are the slowest side state's. The slew is the greatest over the side states, because the
    slowest state can change between grid points, and its own slew would then step where the delay only bends.
    """
    candidates = {}
    for side in arc.sides:
        found = measured[f"{prefix}{side_name(side)}_{i}_{j}"][0]
        for (name, edge, _), values in found.items():
            if name == output and edge == out_edge:
                candidates[side] = values
    if not candidates:
        return None
    label = f"{arc.pin} to {output} {out_edge} at point {i} {j}"
    worst = measure.slowest({side: values[0] for side, values in candidates.items()}, label)
    widest = measure.slowest({side: values[1] for side, values in candidates.items()}, f"{label} slew")
    delay, _, energy = candidates[worst]
    return delay, candidates[widest][1], energy


def check_between(plan_, measured, arc, output, out_edge, grids):
    """Worst error of the tables between grid points, as a share of the bound; the build stops past the bound."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    loads = settings.cell_loads(cell.name)
    slews, middle_slews, middle_loads = settings.slews, midpoints(settings.slews), midpoints(loads)
    worst = 0.0
    for i, j in itertools.product(range(len(middle_slews)), range(len(middle_loads))):
        chosen = pick(measured, "b", arc, output, out_edge, i, j)
        if chosen is None:
            raise CharError(f"{cell.name} {arc.pin} to {output} {out_edge} at {corner.name}: "
                            f"no side state makes the edge between points {i} and {i + 1}")
        for kind, simulated in (("delay", chosen[0]), ("transition", chosen[1])):
            table = measure.interpolate(slews, loads, grids[kind], middle_slews[i], middle_loads[j])
            bound = max(settings.between_fraction * abs(simulated), settings.between_floor)
            share = abs(table - simulated) / bound
            if share > 1:
                raise CharError(
                    f"{cell.name} {arc.pin} to {output} {out_edge} {kind} at {corner.name}: between points, at slew "
                    f"{middle_slews[i] * 1e9:.4g} ns and load {middle_loads[j] * 1e15:.4g} fF, the table gives "
                    f"{table * 1e12:.4g} ps and ngspice {simulated * 1e12:.4g} ps; the grid needs more points")
            worst = max(worst, share)
    return worst


def read_leakage(cell, corner, states, text):
    """(levels, W) of every input state, with each output confirmed at the level of the function."""
    deck = f"{cell.name} leakage at {corner.name}"
    names = [f"leak{index}" for index in range(len(states))]
    names += [f"out{index}_{benches.node(output)}" for index in range(len(states)) for output in cell.outputs]
    values = spice.printed(text, names, deck)
    found = []
    for index, state in enumerate(states):
        levels = dict(state)
        known = levels | ({"IQ": levels[stored_pin(cell)], "IQN": 1 - levels[stored_pin(cell)]} if cell.flop else {})
        for output, function in cell.functions.items():
            wanted = logic.evaluate(logic.parse(function), known)
            volts = values[f"out{index}_{benches.node(output)}"]
            if abs(volts - (corner.vdd if wanted else 0.0)) > LEVEL_BAND * corner.vdd:
                raise CharError(f"{deck}: in state {logic.condition(levels)} {output} is at {volts:.4g} V, "
                                f"and the function gives {wanted}")
        watts = values[f"leak{index}"]
        if not watts > 0:
            raise CharError(f"{deck}: state {logic.condition(levels)} draws {watts:.4g} W, which is no leakage")
        found.append((levels, watts))
    return found
