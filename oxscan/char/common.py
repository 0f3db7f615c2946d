"""Characterisation results and shared measures"""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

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
    pin_energy: dict = field(default_factory=dict)   # pin: [PinGroup], for the pins that move no output
    power_slews: tuple = ()


@dataclass
class Plan:
    """The tasks of one cell at one corner, each a task of the shared pool, and what reading them back needs."""

    cell: object
    corner: object
    folder: Path
    settings: object
    netlist: Path
    tasks: dict = field(default_factory=dict)        # name: callable
    states: list = field(default_factory=list)       # input states of the leakage deck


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


def stepped(log):
    """Whether an operating point left its .nodeset seeds for gmin or source stepping."""
    return bool(re.search(r"gmin stepping|source stepping", log, re.I))


def kept_seeds(log, deck):
    """Refuse an operating point that left its .nodeset seeds for gmin or source stepping."""
    if stepped(log):
        raise CharError(f"{deck}: the operating point gave up its .nodeset seeds and stepped gmin or the sources "
                        "from scratch, which can lose the stored value")


def near_rail(volts, vdd):
    return min(abs(volts), abs(vdd - volts)) <= LEVEL_BAND * vdd


def side_name(side):
    return "".join(str(level) for _, level in side) or "x"


def midpoints(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


# side states thinned on a subgrid

def bound(value, settings):
    """The bound between grid points: a share of the value, or the floor."""
    return max(settings.between_fraction * abs(value), settings.between_floor)


def subgrid(count, stride):
    """Every stride-th index of an axis of count points, with the last one."""
    indices = list(range(0, count, stride))
    if indices[-1] != count - 1:
        indices.append(count - 1)
    return indices


def most_often_slowest(values, what):
    """The run of {run: [value at each point]} that is greatest at the most points, and at how many."""
    runs = list(values)
    wins = dict.fromkeys(runs, 0)
    for column in zip(*values.values()):
        wins[measure.slowest(dict(zip(runs, column)), what)] += 1
    chosen = max(runs, key=lambda run: wins[run])
    return chosen, wins[chosen]


def left_out(chosen, other, settings):
    """Whether a run lies below the chosen one by more than the bound at every point given."""
    return all(high - low > bound(high, settings) for high, low in zip(chosen, other))


def checked(values, what, run, point):
    """A run's values at one point as floats, refusing one that is no finite number."""
    values = tuple(float(value) for value in values)
    if not all(math.isfinite(value) for value in values):
        raise CharError(f"{what}: run {run} gives {values} at point {point}, which is no finite value")
    return values


class Thinned:
    """The runs of one table over slew and load, with all but one run on a subgrid.

    Every run covers the subgrid, and the run whose delay is the greatest at the most subgrid points covers the full
    grid. A delay entry is the greatest of that run's own delay and the other runs' delays, measured on the subgrid
    and interpolated from it elsewhere, and a slew entry is the greatest slew of the runs in the same way. A run
    leaves the delay table only where its delay lies below the chosen run's by more than the bound at every subgrid
    point, and it leaves the slew table only where its slew lies below the table's by more than the bound at every
    subgrid point, so a run with the lesser delay and the greater slew keeps its slew. Every run's energy is kept.

    Leaving a run out of single cells of the subgrid made the tables step, because a point on the edge of two cells
    took the slew of a run that the cell on one side had left out.
    """

    def __init__(self, runs, measure_at, axes, settings, what):
        if not runs:
            raise CharError(f"{what}: no side state makes this edge")
        self.what = what
        self.slews, self.loads = (np.asarray(axis, dtype=float) for axis in axes)
        stride = settings.side_stride if len(runs) > 1 else 1
        self.rows, self.columns = subgrid(len(self.slews), stride), subgrid(len(self.loads), stride)

        # run every run on the subgrid, and the slowest there on the full grid
        coarse_points = list(itertools.product(self.rows, self.columns))
        self.coarse = {run: {point: checked(measure_at(run, point), what, run, point) for point in coarse_points}
                       for run in runs}
        self.chosen, self.wins = most_often_slowest(
            {run: [values[point][0] for point in coarse_points] for run, values in self.coarse.items()}, what)
        own = self.coarse[self.chosen]
        self.fine = {point: own[point] if point in own else checked(measure_at(self.chosen, point), what,
                                                                    self.chosen, point)
                     for point in itertools.product(range(len(self.slews)), range(len(self.loads)))}

        # leave out of each table the runs that lie far below it everywhere
        others = [run for run in runs if run != self.chosen]
        chosen = [own[point][0] for point in coarse_points]
        self.delay_runs = [self.chosen] + [run for run in others if not left_out(
            chosen, [self.coarse[run][point][0] for point in coarse_points], settings)]
        greatest = [max(self.coarse[run][point][1] for run in runs) for point in coarse_points]
        self.slew_runs = [self.chosen] + [run for run in others if not left_out(
            greatest, [self.coarse[run][point][1] for point in coarse_points], settings)]
        self.runs = [self.chosen] + others

    def interpolated(self, run, slew, load):
        """A run's delay, slew and energy interpolated from its subgrid."""
        values = self.coarse[run]
        return tuple(measure.interpolate(self.slews[self.rows], self.loads[self.columns],
                                         np.array([[values[row, column][field] for column in self.columns]
                                                   for row in self.rows]), slew, load)
                     for field in range(3))

    def entries(self, point, slew, load, own):
        """{run: values} of the chosen run's own values at a point, and of every other run's, measured or
        interpolated."""
        return {run: own if run == self.chosen else
                self.coarse[run][point] if point in self.coarse[run] else self.interpolated(run, slew, load)
                for run in self.runs}

    def compose(self, found):
        return compose(found, self.delay_runs, self.slew_runs)

    def table(self):
        """({point: composed values and run}, {run: {point: energy}}) over the full grid, and how many delay and slew
        entries another run raised."""
        composed, energies, raised = {}, {run: {} for run in self.runs}, [0, 0]
        for (i, j), own in self.fine.items():
            found = self.entries((i, j), self.slews[i], self.loads[j], own)
            composed[i, j] = self.compose(found)
            for run, values in found.items():
                energies[run][i, j] = values[2]
            raised[0] += composed[i, j][0] > own[0]
            raised[1] += composed[i, j][1] > own[1]
        return composed, energies, tuple(raised)


def compose(found, delay_runs, slew_runs):
    """The greatest delay of delay_runs, the greatest slew of slew_runs, and the energy of the run with the greatest
    delay, with that run.

    found is {run: (delay, slew, energy)}, and the first of equal delays is taken.
    """
    run = max(delay_runs, key=lambda name: found[name][0])
    return found[run][0], max(found[name][1] for name in slew_runs), found[run][2], run


def paired(rise, fall, side_of, what):
    """The rise and the fall energy tables of an arc without a when, both entries of a point from one side state.

    rise and fall are the EdgeTables of the arc's two output edges, and side_of(run) gives a run's side state. Each
    side state makes one rise and one fall, so its two entries are the energy of a real pulse. A point takes the side
    state whose pulse, rise plus fall, draws the most there; returns (rise, fall, side state at each point).
    """
    sides = {edge: {side_of(run): run for run in tables.energies} for edge, tables in (("rise", rise), ("fall", fall))}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        lone = [side for side in sides[edge] if side not in sides[other]]
        if lone:
            raise CharError(f"{what}: side state {lone[0]} makes the output {edge} and never {other}")
    if any(len(found) != len(tables.energies) for found, tables in ((sides["rise"], rise), (sides["fall"], fall))):
        raise CharError(f"{what}: a side state makes two runs of one output edge")
    shape = rise.energy.shape
    tables = {edge: np.full(shape, np.nan) for edge in EDGES}
    states = np.empty(shape, dtype=object)
    for point in np.ndindex(*shape):
        pulses = {side: float(rise.energies[sides["rise"][side]][point] + fall.energies[sides["fall"][side]][point])
                  for side in sides["rise"]}
        side = measure.extremes(pulses, f"{what}, pulse energy at point {point}")[1][0]
        tables["rise"][point] = rise.energies[sides["rise"][side]][point]
        tables["fall"][point] = fall.energies[sides["fall"][side]][point]
        states[point] = side
    return tables["rise"], tables["fall"], states


@dataclass
class EdgeTables:
    """Delay, slew and energy of one output edge over the grid, from its thinned runs."""

    delay: np.ndarray
    transition: np.ndarray
    energy: np.ndarray       # the energy of the run with the greatest delay at each entry
    between: float           # worst error between grid points, as a share of the bound
    chosen: object
    wins: int
    raised: tuple            # how many delay and slew entries another run raised
    runs: np.ndarray = None  # the run whose energy each entry of energy holds
    energies: dict = None    # run: its energy over the full grid, measured on its subgrid and interpolated elsewhere


def edge_tables(runs, measure_at, slews, loads, settings, what):
    """Delay, slew and energy tables of one output edge, checked between grid points.

    measure_at(run, name, slew, load) gives (delay, slew, energy) of one run at one point, with name t_i_j at a grid
    point and b_i_j at the middle of a grid cell. The check between points simulates the chosen run at every middle
    and takes the other runs there as the table does. The build stops where the table is off by more than the bound.
    """
    thinned = Thinned(runs, lambda run, point: measure_at(run, f"t_{point[0]}_{point[1]}", slews[point[0]],
                                                          loads[point[1]]), (slews, loads), settings, what)
    composed, found, raised = thinned.table()
    shape = (len(slews), len(loads))
    tables = [np.full(shape, np.nan) for _ in range(3)]
    chosen = np.empty(shape, dtype=object)
    for point, values in composed.items():
        for table, value in zip(tables, values):
            table[point] = value
        chosen[point] = values[3]
    energies = {run: np.full(shape, np.nan) for run in found}
    for run, points in found.items():
        for point, value in points.items():
            energies[run][point] = value

    # check the table at the middle of every grid cell
    worst = 0.0
    middle_slews, middle_loads = midpoints(slews), midpoints(loads)
    for i, j in itertools.product(range(len(middle_slews)), range(len(middle_loads))):
        own = checked(measure_at(thinned.chosen, f"b_{i}_{j}", middle_slews[i], middle_loads[j]), what,
                      thinned.chosen, (i, j))
        truth = thinned.compose(thinned.entries(None, middle_slews[i], middle_loads[j], own))
        for kind, table, simulated in (("delay", tables[0], truth[0]), ("transition", tables[1], truth[1])):
            value = measure.interpolate(slews, loads, table, middle_slews[i], middle_loads[j])
            share = abs(value - simulated) / bound(simulated, settings)
            if share > 1:
                raise CharError(
                    f"{what} {kind}: between points, at slew {middle_slews[i] * 1e9:.4g} ns and load "
                    f"{middle_loads[j] * 1e15:.4g} fF, the table gives {value * 1e12:.4g} ps and ngspice "
                    f"{simulated * 1e12:.4g} ps; the grid needs more points")
            worst = max(worst, share)
    return EdgeTables(*tables, worst, thinned.chosen, thinned.wins, raised, chosen, energies)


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


def read_tie_leakage(cell, corner, settings, text):
    """[(levels, W)] of the one state of a cell without inputs, with each output confirmed within the settle band.

    A tie cell holds no device that is off, so the figure of the deck is round-off. It must lie within the bound of
    [tie], and the bound is stated.
    """
    deck = f"{cell.name} leakage at {corner.name}"
    names = ["leak0", *(f"out0_{benches.node(output)}" for output in cell.outputs)]
    values = spice.printed(text, names, deck)

    # confirm each output at its rail
    for output, function in cell.functions.items():
        wanted = logic.evaluate(logic.parse(function), {})
        rail = corner.vdd if wanted else 0.0
        volts = values[f"out0_{benches.node(output)}"]
        if abs(volts - rail) > settings.settle * corner.vdd:
            raise CharError(f"{deck}: {output} is at {volts:.4g} V, not within {settings.settle:.0%} of the "
                            f"{rail:g} V that its function {function} gives")

    # hold the round-off within the bound
    watts = values["leak0"]
    if abs(watts) > settings.tie_leakage:
        raise CharError(f"{deck}: the cell draws {watts:.4g} W, and a cell with no device off can draw no more than "
                        f"the round-off bound of {settings.tie_leakage:.4g} W")
    return [({}, settings.tie_leakage)]
