"""Combinational characterisation"""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from oxscan import logic, spice
from oxscan.char import benches, measure
from oxscan.char.benches import POWERED, Point
from oxscan.char.common import (CHAR_DIR, EDGES, EXTRACTED_DIR, ArcTables, CellResult, CharError, check_between,
                                every_state, halves, midpoints, netlist_path, pick, read_leakage, side_name,
                                side_states)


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


def read(plan_, outputs):
    """The CellResult of one cell at one corner from the outputs of its decks."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    result = CellResult(cell, corner, settings.slews, settings.cell_loads(cell.name))
    arcs = logic.arcs(cell.inputs, cell.functions)
    for pin in cell.inputs:
        tables, capacitance = read_timing(plan_, pin, arcs)
        result.arcs += tables
        result.capacitance[pin] = capacitance
    result.leakage = read_leakage(cell, corner, plan_.states, outputs[f"{cell.name}/{corner.name}/leakage"])
    return result
