"""Cell characterisation"""

import functools
import itertools
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from oxscan import logic, spice, tech
from oxscan.char import benches, measure, sequential
from oxscan.char.benches import POWERED, Point
from oxscan.char.measure import MeasureError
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


@dataclass
class Plan:
    """The decks of one cell at one corner, and how to read them back."""

    cell: object
    corner: object
    folder: Path
    settings: object
    decks: dict = field(default_factory=dict)        # name: (folder, text)
    points: dict = field(default_factory=dict)       # pin: [Point]
    states: list = field(default_factory=list)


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


def plan(cell, corner, settings, options, models="subset", extracted=EXTRACTED_DIR, out=CHAR_DIR):
    """Write the decks of one cell at one corner: one for each input pin and one for leakage."""
    netlist = netlist_path(cell, extracted)
    folder = Path(out) / cell.name / corner.name
    result = Plan(cell, corner, folder, settings)
    loads = settings.cell_loads(cell.name)
    arcs = logic.arcs(cell.inputs, cell.functions)
    for pin in cell.inputs:
        sensitive = sorted({side for (name, _), arc in arcs.items() if name == pin for side in arc.sides})
        points = []
        for side in sensitive:
            points += [Point(f"t{side_name(side)}_{i}_{j}", side, slew, load)
                       for (i, slew), (j, load) in itertools.product(enumerate(settings.slews), enumerate(loads))]
            points += [Point(f"b{side_name(side)}_{i}_{j}", side, slew, load)
                       for (i, slew), (j, load) in itertools.product(enumerate(midpoints(settings.slews)),
                                                                     enumerate(midpoints(loads)))]
        points += [Point(f"c{side_name(side)}", side, settings.capacitance_slew, loads[0])
                   for side in side_states(cell, pin)]
        result.points[pin] = points
        text = benches.timing_deck(cell, corner, pin, points, netlist, options, settings, models)
        result.decks[f"{cell.name}/{corner.name}/{pin}"] = (folder / pin, text)
    result.states = every_state(cell)
    text = benches.leakage_deck(cell, corner, result.states, netlist, f"{options} {settings.dc_options}", models)
    result.decks[f"{cell.name}/{corner.name}/leakage"] = (folder / "leakage", text)
    return result


# waveforms of one run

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


def read_point(plan_, pin, point):
    """{(output, output edge, input edge): (delay, slew, energy)} and the input charge of each input edge."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    vdd = corner.vdd
    deck = f"{cell.name} {pin} at {corner.name}"
    columns = benches.columns(cell, pin)
    table = spice.read_table(plan_.folder / pin / f"{point.name}.txt", columns, deck)
    trees = {output: logic.parse(text) for output, text in cell.functions.items()}
    where = (f"at {corner.name}, slew {point.slew * 1e9:.4g} ns, load {point.load * 1e15:.4g} fF, "
             f"side {point.side or 'none'}")
    found, charges = {}, {}
    for edge, half in halves(table, point, settings).items():
        # measure the input's charge and the supplies' energy over this half
        rising = edge == "rise"
        levels = dict(point.side) | {pin: int(rising)}
        source = half[f"v({benches.node(pin)})"]
        measure.settled(source, vdd if rising else 0.0, vdd, f"{cell.name} {pin} {edge} {where} (input)",
                        settings.settle)
        charges[edge] = measure.charge(half["time"], half[f"i(v_{benches.node(pin)})"])
        supplied = sum(measure.charge(half["time"], half[f"i(v_{benches.node(supply)})"]) for supply in POWERED) * vdd

        # measure each output that the edge moves
        for output, tree in trees.items():
            after = logic.evaluate(tree, levels)
            before = logic.evaluate(tree, dict(point.side) | {pin: int(not rising)})
            sink = half[f"v({benches.node(output)})"]
            arc = f"{cell.name} {pin} {edge} to {output} {where}"
            measure.settled(sink, vdd if after else 0.0, vdd, arc, settings.settle)
            if after == before:
                continue
            out_edge = "rise" if after else "fall"
            delay = measure.delay(half["time"], source, sink, vdd, rising, bool(after), arc, settings.thresholds)
            slew = measure.slew(half["time"], sink, vdd, bool(after), arc, settings.thresholds)
            energy = supplied - (point.load * vdd * vdd if after else 0.0)
            found[output, out_edge, edge] = (delay, slew, energy)
    return found, charges


def read_timing(plan_, pin, arcs):
    """The tables of every arc from this pin, each at its slowest side state, and the pin's capacitance."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    loads = settings.cell_loads(cell.name)
    shape = (len(settings.slews), len(loads))
    measured = {point.name: read_point(plan_, pin, point) for point in plan_.points[pin]}
    results = []
    for (name, output), arc in arcs.items():
        if name != pin:
            continue
        tables = ArcTables(pin, output, arc.sense)
        for out_edge in EDGES:
            grids = {kind: np.full(shape, np.nan) for kind in ("delay", "transition", "energy")}
            for i, j in itertools.product(range(shape[0]), range(shape[1])):
                chosen = pick(measured, "t", arc, output, out_edge, i, j)
                if chosen is None:
                    break
                grids["delay"][i, j], grids["transition"][i, j], grids["energy"][i, j] = chosen
            if np.isnan(grids["delay"]).all():
                continue
            if np.isnan(grids["delay"]).any():
                raise CharError(f"{cell.name} {pin} to {output} {out_edge} at {corner.name}: the table has holes")
            tables.delay[out_edge] = grids["delay"]
            tables.transition[out_edge] = grids["transition"]
            tables.energy[out_edge] = grids["energy"]
            tables.between[out_edge] = check_between(plan_, measured, arc, output, out_edge, grids)
        results.append(tables)

    # average the pin capacitance over side states
    rises, falls = [], []
    for point in plan_.points[pin]:
        if point.name.startswith("c"):
            charges = measured[point.name][1]
            rises.append(charges["rise"] / corner.vdd)
            falls.append(-charges["fall"] / corner.vdd)
    capacitance = (float(np.mean(rises)), float(np.mean(falls)))
    if not all(value > 0 for value in capacitance):
        raise CharError(f"{cell.name} {pin} at {corner.name}: pin capacitance {capacitance} is not positive")
    return results, capacitance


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


def characterise(cells, corners, settings, options, models="subset", extracted=EXTRACTED_DIR, out=CHAR_DIR,
                 log=print):
    """Characterise every cell at every corner in one pool of ngspice runs; returns {(cell, corner): CellResult}."""
    # write every deck, and plan the flip-flops' sessions
    plans = [plan(cell, corner, settings, options, models, extracted, out)
             for corner in corners for cell in cells if not cell.flop]
    flops = [sequential.plan(cell, corner, settings, options, models, extracted, out, log)
             for corner in corners for cell in cells if cell.flop]
    tasks = {}
    for one in flops:
        tasks |= one.tasks
        tasks[f"{one.cell.name}/{one.corner.name}/leakage"] = functools.partial(
            sequential.flop_leakage, one.cell, one.corner, one.netlist, settings, options, models,
            one.folder / "leakage", benches.GENERATOR, log)
    decks = {name: deck for one in plans for name, deck in one.decks.items()}
    tasks |= {name: functools.partial(spice.run, name, folder, text, log) for name, (folder, text) in decks.items()}
    log(f"{len(tasks)} decks and sessions for {len(cells)} cells at {len(corners)} corners, {spice.workers()} at a "
        f"time, {models} models")

    # run them side by side, the flip-flops' long sessions first
    start = time.monotonic()
    outputs = spice.run_tasks(tasks)
    log(f"ngspice runs took {time.monotonic() - start:.1f} s")

    # read back each cell's tables and leakage
    results = {}
    for one in flops:
        cell, corner = one.cell, one.corner
        try:
            result = sequential.read(one, outputs)
        except (MeasureError, spice.SpiceError) as error:
            raise CharError(str(error)) from None
        result.leakage = outputs[f"{cell.name}/{corner.name}/leakage"]
        for edge, share in result.arcs[0].between.items():
            log(f"{cell.name} {cell.flop.clocked_on} to {result.arcs[0].output} {edge} at {corner.name}: worst error "
                f"between points {share:.0%} of the bound")
        results[cell.name, corner.name] = result
    for one in plans:
        cell, corner = one.cell, one.corner
        result = CellResult(cell, corner, settings.slews, settings.cell_loads(cell.name))
        arcs = logic.arcs(cell.inputs, cell.functions)
        try:
            for pin in cell.inputs:
                tables, capacitance = read_timing(one, pin, arcs)
                result.arcs += tables
                result.capacitance[pin] = capacitance
            result.leakage = read_leakage(cell, corner, one.states, outputs[f"{cell.name}/{corner.name}/leakage"])
        except (MeasureError, spice.SpiceError) as error:
            raise CharError(str(error)) from None
        for tables in result.arcs:
            for edge, share in tables.between.items():
                log(f"{cell.name} {tables.pin} to {tables.output} {edge} at {corner.name}: worst error between "
                    f"points {share:.0%} of the bound")
        results[cell.name, corner.name] = result
    return results
