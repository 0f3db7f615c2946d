"""Combinational characterisation"""

import functools
from pathlib import Path

import numpy as np

from oxscan import logic, spice
from oxscan.char import benches, measure, power
from oxscan.char.benches import POWERED, Point, place, pwl, wave
from oxscan.char.common import (CHAR_DIR, EDGES, EXTRACTED_DIR, LEVEL_BAND, ArcTables, CellResult, CharError, Plan,
                                edge_tables, every_state, netlist_path, paired, read_leakage, read_tie_leakage,
                                side_name, side_states)
from oxscan.netlist import PREFIX


def plan(cell, corner, settings, options, models="subset", extracted=EXTRACTED_DIR, out=CHAR_DIR, log=print):
    """The tasks of one cell at one corner."""
    netlist = netlist_path(cell, extracted)
    folder = Path(out) / cell.name / corner.name
    result = Plan(cell, corner, folder, settings, netlist)
    for pin in cell.inputs:
        result.tasks[f"{cell.name}/{corner.name}/{pin}"] = functools.partial(pin_job, result, pin, options, models,
                                                                             log)
    for pin in cell.inputs:
        if quiet_sides(cell, pin):
            result.tasks[f"{cell.name}/{corner.name}/{pin} energy"] = functools.partial(energy_job, result, pin,
                                                                                      options, models, log)
    result.states = every_state(cell)
    text = benches.leakage_deck(cell, corner, result.states, netlist, f"{options} {settings.dc_options}", models)
    name = f"{cell.name}/{corner.name}/leakage"
    result.tasks[name] = functools.partial(spice.run, name, folder / "leakage", text, log)
    return result


def runs_of(cell, pin, output, out_edge, sides):
    """(side, input edge) of every run of pin that moves output in the direction out_edge."""
    tree = logic.parse(cell.functions[output])
    found = []
    for side in sides:
        for in_edge in EDGES:
            rising = in_edge == "rise"
            before = logic.evaluate(tree, dict(side) | {pin: int(not rising)})
            after = logic.evaluate(tree, dict(side) | {pin: int(rising)})
            if before != after and ("rise" if after else "fall") == out_edge:
                found.append((side, in_edge))
    return found


def quiet_sides(cell, pin):
    """The side states in which the pin moves no output."""
    trees = [logic.parse(text) for text in cell.functions.values()]
    return [side for side in side_states(cell, pin)
            if all(logic.evaluate(tree, dict(side) | {pin: 0}) == logic.evaluate(tree, dict(side) | {pin: 1})
                   for tree in trees)]


def gates_output(cell, pin, output):
    """Whether the pin gates a device on the output, so that the output takes the edge's coupling and charge
    sharing without a stage between."""
    return any(device.gate == pin and output in (device.drain, device.source) for device in cell.devices)


def run_name(run):
    side, in_edge = run
    return f"{in_edge[0]}{side_name(side)}"


def read_edge(cell, corner, settings, pin, run, table, slew, load):
    """{(output, output edge): (delay, slew, energy)} of one run's waveforms, each output checked where it settles."""
    vdd = corner.vdd
    side, in_edge = run
    rising = in_edge == "rise"
    where = f"at {corner.name}, slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF, side {side or 'none'}"

    # measure the input and the supplies' energy
    source = table[f"v({benches.node(pin)})"]
    measure.settled(source, vdd if rising else 0.0, vdd, f"{cell.name} {pin} {in_edge} {where} (input)",
                    settings.settle)
    supplied = sum(measure.charge(table["time"], table[f"i(v_{benches.node(supply)})"]) for supply in POWERED) * vdd

    # measure each output that the edge moves
    found = {}
    for output, text in cell.functions.items():
        tree = logic.parse(text)
        after = logic.evaluate(tree, dict(side) | {pin: int(rising)})
        before = logic.evaluate(tree, dict(side) | {pin: int(not rising)})
        sink = table[f"v({benches.node(output)})"]
        arc = f"{cell.name} {pin} {in_edge} to {output} {where}"
        measure.settled(sink, vdd if after else 0.0, vdd, arc, settings.settle)
        if after == before:
            continue
        delay = measure.delay(table["time"], source, sink, vdd, rising, bool(after), arc, settings.thresholds)
        slew_out = measure.slew(table["time"], sink, vdd, bool(after), arc, settings.thresholds)
        found[output, "rise" if after else "fall"] = (delay, slew_out, supplied - (load * vdd * vdd if after else 0.0))
    return found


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


def capacitance(cell, corner, settings, pin, runs):
    """(rise, fall) of one input in F from [(point, waveforms)] of input pulses, the mean over the runs."""
    vdd = corner.vdd
    rises, falls = [], []
    for point, table in runs:
        for edge, half in halves(table, point, settings).items():
            rising = edge == "rise"
            measure.settled(half[f"v({benches.node(pin)})"], vdd if rising else 0.0, vdd,
                            f"{cell.name} {pin} {edge} at {corner.name}, side {point.side or 'none'} (input)",
                            settings.settle)
            charge = measure.charge(half["time"], half[f"i(v_{benches.node(pin)})"])
            (rises if rising else falls).append(charge / vdd if rising else -charge / vdd)
    if not rises or not falls:
        raise CharError(f"{cell.name} {pin} at {corner.name}: no pulse was run for the pin capacitance")
    found = (float(np.mean(rises)), float(np.mean(falls)))
    if not all(value > 0 for value in found):
        raise CharError(f"{cell.name} {pin} at {corner.name}: pin capacitance {found} is not positive")
    return found


class PinBench:
    """One ngspice session on a cell at one corner, in which each run moves one input pin."""

    def __init__(self, plan_, pin, options, models, log, job=""):
        cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
        self.cell, self.corner, self.settings, self.pin, self.log = cell, corner, settings, pin, log
        self.name = f"{cell.name} {pin} {job} at {corner.name}" if job else f"{cell.name} {pin} at {corner.name}"
        self.folder = plan_.folder / (f"{pin}_{job}" if job else pin)
        self.columns = benches.columns(cell, pin)
        self.found = {}
        lines = benches.fixture(cell, corner, f"{PREFIX}{cell.name} {pin} at {corner.name}", plan_.netlist,
                                f"{options} {settings.options}", models)
        self.session = spice.Session(self.name, self.folder, "\n".join(lines + [".end"]) + "\n", log,
                                     ["set wr_singlescale", "set wr_vecnames", f"stop after {settings.max_points}"])

    def transient(self, label, waves, load, end):
        """Run one transient with the given input waves up to end; returns its waveforms."""
        self.session.send(benches.transient(self.cell, label, waves, load, end, self.columns, self.settings))
        return spice.read_table(self.folder / f"{label}.txt", self.columns, self.name)

    def edge(self, run, name, slew, load):
        """{(output, output edge): (delay, slew, energy)} of one input edge from a side state."""
        key = (run, name)
        if key not in self.found:
            side, in_edge = run
            vdd = self.corner.vdd
            ramp, end = benches.edge(slew, in_edge == "rise", vdd, self.settings)
            waves = {other: ramp if other == self.pin else benches.held(dict(side)[other], vdd)
                     for other in self.cell.inputs}
            table = self.transient(f"{run_name(run)}_{name}", waves, load, end)
            self.found[key] = read_edge(self.cell, self.corner, self.settings, self.pin, run, table, slew, load)
        return self.found[key]

    def capacitance(self):
        """(rise, fall) of the pin in F, the mean over every state of the other inputs."""
        cell, settings, pin, vdd = self.cell, self.settings, self.pin, self.corner.vdd
        load = settings.cell_loads(cell.name)[0]
        runs = []
        for side in side_states(cell, pin):
            point = Point(f"c{side_name(side)}", side, settings.capacitance_slew, load)
            waves = {other: benches.pulse(point, vdd, settings) if other == pin else benches.held(dict(side)[other], vdd)
                     for other in cell.inputs}
            runs.append((point, self.transient(point.name, waves, load, benches.edges(point, settings)[2])))
        return capacitance(cell, self.corner, settings, pin, runs)

    def energy(self):
        """[PinGroup] of the pin, from a pulse train at each power slew in every side state that moves no output."""
        cell, corner, settings, pin, vdd = self.cell, self.corner, self.settings, self.pin, self.corner.vdd
        what = f"{cell.name} {pin} energy at {corner.name}"
        placed, end = place(power.train(pin, settings.power_slews, settings.wait), settings, settings.wait)
        trees = {output: logic.parse(text) for output, text in cell.functions.items()}
        measured = {}
        for side in quiet_sides(cell, pin):
            waves = {other: benches.held(dict(side)[other], vdd) for other in cell.inputs if other != pin}
            waves[pin] = pwl(wave(0, [(at, slew) for _, at, slew in placed], vdd, settings))
            table = self.transient(f"energy_{side_name(side)}", waves, settings.cell_loads(cell.name)[0], end)

            # check that no output switches, where an output of the pin's own stage may bump and recover
            for output, tree in trees.items():
                level = logic.evaluate(tree, dict(side) | {pin: 0})
                volts = table[f"v({benches.node(output)})"]
                if gates_output(cell, pin, output):
                    held = measure.quiet(volts, vdd, level, settings.thresholds["output"], LEVEL_BAND)
                else:
                    held = measure.stays(volts, vdd, level, LEVEL_BAND)
                if not held:
                    raise CharError(f"{what}: {output} leaves {level} in side {side_name(side)}")
            measured[side] = power.edge_energies(table, placed, end, vdd, settings, f"{what}, side {side_name(side)}")
        others = [name for name in cell.inputs if name != pin]
        return power.grouped(measured, others, 2 ** len(others), settings.power_spread, what)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        return self.session.__exit__(kind, error, trace)


def pin_job(plan_, pin, options, models, log):
    """The tables of every arc from one pin, and the pin's capacitance."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    slews, loads = settings.cell_slews(cell.name), settings.cell_loads(cell.name)
    results = []
    with PinBench(plan_, pin, options, models, log) as bench:
        for (name, output), arc in logic.arcs(cell.inputs, cell.functions).items():
            if name != pin:
                continue
            tables = ArcTables(pin, output, arc.sense)
            edges = {}
            for out_edge in EDGES:
                runs = runs_of(cell, pin, output, out_edge, arc.sides)
                what = f"{cell.name} {pin} to {output} {out_edge} at {corner.name}"

                def measure_at(run, name, slew, load, output=output, out_edge=out_edge, what=what):
                    found = bench.edge(run, name, slew, load)
                    if (output, out_edge) not in found:
                        raise CharError(f"{what}: run {run_name(run)} at {name} does not move {output}")
                    return found[output, out_edge]

                edge = edges[out_edge] = edge_tables(runs, measure_at, slews, loads, settings, what)
                tables.delay[out_edge], tables.transition[out_edge] = edge.delay, edge.transition
                tables.between[out_edge] = edge.between
                log(f"{what}: {run_name(edge.chosen)} covers the full grid, slowest at {edge.wins} subgrid points, "
                    f"and the other runs raise {edge.raised[0]} delay and {edge.raised[1]} slew entries")

            # take both edges' energy at each point from one side state, so that they sum to a pulse
            tables.energy["rise"], tables.energy["fall"], _ = paired(
                edges["rise"], edges["fall"], lambda run: run[0], f"{cell.name} {pin} to {output} at {corner.name}")
            results.append(tables)
        capacitance = bench.capacitance()
    return results, capacitance


def energy_job(plan_, pin, options, models, log):
    """The energy of one pin where it moves no output, in a session of its own."""
    with PinBench(plan_, pin, options, models, log, job="energy") as bench:
        return bench.energy()


def capacitance_job(plan_, pin, options, models, log):
    """The capacitance of one pin in a session of its own, for a cell whose arcs are measured elsewhere."""
    with PinBench(plan_, pin, options, models, log) as bench:
        return bench.capacitance()


def read(plan_, outputs):
    """The CellResult of one cell at one corner from the outputs of its tasks."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    leakage = outputs[f"{cell.name}/{corner.name}/leakage"]
    if not cell.inputs:
        return CellResult(cell, corner, (), (), leakage=read_tie_leakage(cell, corner, settings, leakage))
    result = CellResult(cell, corner, settings.cell_slews(cell.name), settings.cell_loads(cell.name))
    for pin in cell.inputs:
        tables, capacitance = outputs[f"{cell.name}/{corner.name}/{pin}"]
        result.arcs += tables
        result.capacitance[pin] = capacitance
    result.power_slews = settings.power_slews
    for pin in cell.inputs:
        found = outputs.get(f"{cell.name}/{corner.name}/{pin} energy")
        if found:
            result.pin_energy[pin] = found
    result.leakage = read_leakage(cell, corner, plan_.states, leakage)
    return result
