"""Flip-flop characterisation"""

import functools
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oxscan import logic, sizing, spice
from oxscan.char import benches, combinational, measure, power
from oxscan.char.benches import POWERED, node, place, pwl, wave
from oxscan.char.common import (CHAR_DIR, EDGES, LEVEL_BAND, ArcTables, CellResult, CharError, ConstraintTables,
                                Plan, edge_tables, flop_states, kept_seeds, near_rail, netlist_path, read_leakage,
                                side_name, stepped, stored_pin)
from oxscan.netlist import PREFIX

KINDS = ("setup", "hold")
PULSES = (("rise", "high"), ("fall", "low"))     # Liberty's rise_constraint of a pulse is the least high pulse
SETUP_LIKE, HOLD_LIKE = -1, 1
STRIDE = 0.9
NS, FF, PS = 1e-9, 1e-15, 1e-12
NODESET = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)


@dataclass(frozen=True)
class State:
    """Where a run starts: the data inputs' levels, the clock level, and the values in the master latch and on Q."""

    levels: tuple   # ((pin, level), ...) of the data inputs
    clock: int
    master: int
    stored: int

    @property
    def name(self):
        return f"{side_name(self.levels)}_c{self.clock}m{self.master}q{self.stored}"


# logic of the stored state

def stateful(cell):
    """Whether the next state names the stored value IQ or IQN, as an enable flip-flop's does."""
    return bool(logic.names(logic.parse(cell.flop.next_state)) & set(sizing.STATE))


def next_value(cell, levels, stored=None):
    """The value that a clock rise stores from the data inputs' levels and the stored value.

    The stored value is given as stored or as IQ among the levels, and only a next state that names it needs it.
    """
    known = dict(levels)
    if stored is not None:
        known["IQ"] = stored
    if "IQ" in known:
        known["IQN"] = 1 - known["IQ"]
    try:
        return logic.evaluate(logic.parse(cell.flop.next_state), known)
    except KeyError as missing:
        raise CharError(f"{cell.name}: next state {cell.flop.next_state} needs {missing.args[0]}, and the levels "
                        f"{describe(tuple(known.items()))} do not give it") from None


def ordered(cell, levels):
    return tuple((pin, levels[pin]) for pin in cell.data_inputs)


def data_levels(cell):
    return [dict(zip(cell.data_inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.data_inputs))]


def writers(cell, value, stored=None):
    """Every level of the data inputs with which a clock rise stores value over stored, or over either value."""
    held = (0, 1) if stored is None else (stored,)
    return [levels for levels in data_levels(cell) if all(next_value(cell, levels, each) == value for each in held)]


def sides(cell, pin):
    """Levels of the other data inputs with which pin decides the stored value, and IQ where the next state has it."""
    others = [name for name in cell.data_inputs if name != pin]
    stored = (0, 1) if stateful(cell) else (None,)
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        for value in stored:
            side = dict(zip(others, values)) | ({} if value is None else {"IQ": value})
            if next_value(cell, side | {pin: 0}) != next_value(cell, side | {pin: 1}):
                found.append(tuple(side.items()))
    return found


def clock_states(cell):
    """The states from which a clock rise moves Q: a stored value and every writer of the other one."""
    return [State(ordered(cell, levels), 0, value, 1 - value) for value in (1, 0)
            for levels in writers(cell, value, 1 - value)]


def race_state(cell, pin, kind, edge, side):
    """The start of a setup or hold race of pin from side, with the clock low and the levels before the data edge.

    Without IQ in the side, Q holds the value that the clock takes from the levels before the edge for a setup and
    after it for a hold. With IQ, Q holds IQ, and wanted tells whether the race moves Q.
    """
    before = dict(side) | {pin: 0 if edge == "rise" else 1}
    after = dict(side) | {pin: 1 if edge == "rise" else 0}
    stored = before.pop("IQ", None)
    after.pop("IQ", None)
    if stored is None:
        stored = next_value(cell, before if kind == "setup" else after)
    return State(ordered(cell, before), 0, next_value(cell, before, stored), stored)


def wanted(cell, pin, kind, edge, state):
    """The value on Q after the clock rise of a race from state, where the cell captures the data edge in time."""
    if kind == "hold":
        return state.master
    return next_value(cell, dict(state.levels) | {pin: int(edge == "rise")}, state.stored)


def races(cell, pin, kind, edge):
    """{side: State} of the races of one pin, check and data edge.

    A race moves Q where the cell captures, so that a late or early data edge leaves Q where it was. Where no side
    gives such a race, as for an enable that turns off just before the clock or on just after it, Q must stay where
    the cell captures, and a data edge on the wrong side of the clock moves it.
    """
    found = {side: race_state(cell, pin, kind, edge, side) for side in sides(cell, pin)}
    moving = {side: state for side, state in found.items() if wanted(cell, pin, kind, edge, state) != state.stored}
    return moving or found


def pulse_states(cell, kind):
    """The starts of a high or low clock pulse that must store the writer's value, for either value."""
    if kind == "high":
        return clock_states(cell)
    return [State(ordered(cell, levels), 1, 1 - value, 1 - value)
            for value in (1, 0) for levels in writers(cell, value, 1 - value)]


def describe(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels) or "none"


# capture

def capture_delay(time_values, clock, output, vdd, rising, thresholds, band):
    """From the clock's last rise to the output's last crossing toward its new level, or None where it never gets there.

    An output that never crosses, or that ends away from its new level, did not capture, and neither did a cell whose
    clock pulse was too short to cross its threshold.
    """
    found = measure.crossings(time_values, output, thresholds["output"] * vdd, rising)
    rises = measure.crossings(time_values, clock, thresholds["input"] * vdd, True)
    final = float(output[-1])
    if not found or not rises or not math.isfinite(final) or abs(final - (vdd if rising else 0.0)) > band * vdd:
        return None
    return found[-1] - rises[-1]


def captures(delay, reference, push_out):
    """Whether a probe captured: Q got there, and no more than push_out later than with the data far away."""
    return delay is not None and delay <= (1 + push_out) * reference


def search(probe, guess, span, sense, settings, arc, stride=None):
    """Bisect on capture for the limit between capturing and failing probes; returns (captured, failed, probes).

    sense is HOLD_LIKE where probes above the limit capture and SETUP_LIKE where those below it do. The search walks
    from the guess, with a stride that doubles, until the outcome turns, and then halves the bracket until it is
    narrower than a tenth of the value or the floor, whichever is larger.
    """
    low, high = span
    safe, far = (high, low) if sense == HOLD_LIKE else (low, high)
    count = 0

    def outcome(value):
        nonlocal count
        count += 1
        if count > settings.max_probes:
            raise CharError(f"{arc}: no limit after {settings.max_probes} probes")
        return probe(value)

    def width(value):
        return max(settings.step_fraction * abs(value), settings.step_floor)

    # check the safe end, which must capture
    if not outcome(safe):
        raise CharError(f"{arc}: the cell does not capture even at {safe / NS:.4g} ns, the safe end of "
                                     f"the search range")
    captured, failed = safe, None
    value = min(max(guess, low), high)

    # stride just under the final step, so that a guess within one step needs a single probe more
    stride = stride or STRIDE * width(value)
    if value != safe:
        if outcome(value):
            captured = value
        else:
            failed = value

    # walk toward failure until a probe fails
    while failed is None:
        if captured == far:
            raise CharError(f"{arc}: the cell still captures at {far / NS:.4g} ns, the end of the search "
                                         f"range, so the limit lies past it")
        value = captured - sense * stride
        if sense * (value - far) < 0:
            value = far
        if outcome(value):
            captured = value
            stride *= 2
        else:
            failed = value

    # walk toward safety until a probe captures
    while captured == safe and sense * (failed + sense * stride - safe) < 0:
        value = failed + sense * stride
        if outcome(value):
            captured = value
        else:
            failed = value
            stride *= 2

    # halve the bracket
    while abs(captured - failed) >= width(captured):
        middle = (captured + failed) / 2
        if outcome(middle):
            captured = middle
        else:
            failed = middle
    return captured, failed, count


def start_value(table, point, guides=()):
    """A first guess at a point of table from the values already found, or None.

    The plane through three known neighbours comes first. Then a known neighbour moved by the step that a guide,
    the table of the other edge, takes between the same two points, the mean of the known neighbours along each
    axis, the nearest known value, and last a guide's own value at the point.
    """
    known = np.isfinite(table)
    if table.ndim == 2 and point[0] > 0 and point[1] > 0:
        i, j = point
        if known[i - 1, j] and known[i, j - 1] and known[i - 1, j - 1]:
            return float(table[i - 1, j] + table[i, j - 1] - table[i - 1, j - 1])
    neighbours = []
    for axis, step in itertools.product(range(table.ndim), (-1, 1)):
        near = list(point)
        near[axis] += step
        if 0 <= near[axis] < table.shape[axis] and known[tuple(near)]:
            neighbours.append(tuple(near))
    for guide in guides:
        for near in neighbours:
            if np.isfinite(guide[point]) and np.isfinite(guide[near]):
                return float(table[near] + guide[point] - guide[near])
    if neighbours:
        return float(np.mean([table[near] for near in neighbours]))
    if known.any():
        nearest = min(np.argwhere(known), key=lambda index: np.abs(index - np.array(point)).sum())
        return float(table[tuple(nearest)])
    for guide in guides:
        if np.isfinite(guide[point]):
            return float(guide[point])
    return None


# one ngspice session

class Bench:
    """One ngspice session on a flip-flop at one corner, whose runs start from the operating points of stored states.

    Each state is stored once by a transient from the plain deck, and the voltages that it leaves on the cell's nets
    seed a deck of the state's own by .nodeset. A run sources that deck and starts from its operating point, so it
    needs no clock cycle to store the state first.
    """

    def __init__(self, job, plan_, options, models, log, generator=benches.GENERATOR, window=None, slew=None):
        cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
        self.cell, self.corner, self.settings, self.log = cell, corner, settings, log
        self.window = settings.flop_window if window is None else window
        self.slew = settings.cell_slews(cell.name)[0] if slew is None else slew
        self.name = f"{cell.name} {job} at {corner.name}"
        self.folder = plan_.folder / job.replace(" ", "_")
        self.clock = cell.flop.clocked_on
        self.output = stored_pin(cell)
        self.deck = functools.partial(benches.fixture, cell, corner, netlist=plan_.netlist,
                                      options=f"{options} {settings.options}", models=models, generator=generator)
        self.seeds, self.nodes, self.loaded = {}, {}, None
        title = f"{PREFIX}{cell.name} {job} at {corner.name}"
        self.session = spice.Session(self.name, self.folder, deck_text(self.deck(title)), log,
                                     ["set wr_singlescale", "set wr_vecnames", f"stop after {settings.max_points}"])

    def storing(self, state, after=()):
        """(waves, end, placed events) of a transient from the plain deck that stores state, then makes the events
        after, (pin, time, slew) each with its time from the end of the storing."""
        settings, vdd, clock, slew, window = self.settings, self.corner.vdd, self.clock, self.slew, self.window
        levels = dict(state.levels)
        writer = min(writers(self.cell, state.stored), key=lambda found: sum(found[pin] != levels[pin] for pin in levels))
        events = [(clock, 0.0, slew)]
        if not state.clock:
            events.append((clock, window, slew))
        events += [(pin, 2 * window, slew) for pin in levels if writer[pin] != levels[pin]]
        events += [(pin, 3 * window + at, ramp) for pin, at, ramp in after]
        placed, end = place(events, settings, window)
        waves = {pin: pwl(wave(writer.get(pin, 0), [(at, ramp) for other, at, ramp in placed if other == pin], vdd,
                               settings)) for pin in self.cell.inputs}
        return waves, end, placed

    def discover(self, states):
        """Store each state by a transient from the plain deck, and keep the nets that it leaves as .nodeset lines."""
        settings, vdd, clock = self.settings, self.corner.vdd, self.clock
        for state in states:
            if state in self.seeds:
                continue
            name = f"discover_{state.name}"
            waves, end, _ = self.storing(state)
            lines = benches.transient(self.cell, name, waves, self.cell_load, end, [f"v({node(self.output)})"],
                                      settings)
            self.session.send(lines[:-1] + [f"wrnodev {name}.nodes", lines[-1]])
            table = spice.read_table(self.folder / f"{name}.txt", [f"v({node(self.output)})"], self.name)
            final = float(table[f"v({node(self.output)})"][-1])
            if abs(final - vdd * state.stored) > LEVEL_BAND * vdd:
                raise CharError(f"{self.name}: storing {describe(state.levels)} {clock}={state.clock} "
                                             f"left {self.output} at {final:.4g} V, not at {state.stored}")
            self.nodes[state] = self.folder / f"{name}.nodes"
            self.seeds[state] = self.nodesets(self.nodes[state])

    @property
    def cell_load(self):
        return self.settings.cell_loads(self.cell.name)[0]

    def nodesets(self, path, every=False):
        """.nodeset lines of the cell's own nets and outputs near a rail, or of every one, from a wrnodev file.

        A net between two off devices charges through picoamperes or less and is still far from its operating point
        when the transient ends. Seeded there, it led Newton's method astray in sdff_1 at L = 3.93 um, and the gmin
        stepping that followed lost the stored value, so such nets are left to the solver unless every is set.
        """
        inner = f"x_{self.cell.name}.".lower()
        outputs = {node(output) for output in self.cell.outputs}
        lines = []
        for line in path.read_text().splitlines():
            match = NODESET.match(line.strip())
            if (match and (match[1].lower().startswith(inner) or match[1].lower() in outputs)
                    and (every or near_rail(float(match[2]), self.corner.vdd))):
                lines.append(f".nodeset v({match[1]})={match[2]}")
        if not any(line.lower().startswith(f".nodeset v({inner}") for line in lines):
            raise CharError(f"{self.name}: {path.name} holds no net of the cell")
        return lines

    def use(self, state, every=False):
        """Make the deck of a discovered state the current circuit, seeded near the rails or on every net."""
        if self.loaded == (state, every):
            return
        if self.loaded is not None:
            self.session.send(["remcirc"])
        path = self.folder / f"state_{state.name}{'_every' if every else ''}.spice"
        lines = self.deck(f"{PREFIX}{self.cell.name} from state {state.name} at {self.corner.name}")
        seeds = self.nodesets(self.nodes[state], True) if every else self.seeds[state]
        path.write_text(deck_text(lines + seeds))
        self.session.send([f"source {path.name}", f"stop after {self.settings.max_points}"])
        self.loaded = (state, every)

    def run(self, state, name, events, load, probes):
        """One transient from state with the events, (pin, time, slew) each; returns its waveforms.

        A run whose operating point left the seeds near the rails for gmin stepping and lost the stored value runs
        again from a deck seeded on every net, as the leakage states are solved.
        """
        settings, vdd = self.settings, self.corner.vdd
        self.use(state)
        placed, end = place(events, settings)
        starts = dict(state.levels) | {self.clock: state.clock}
        waves = {pin: pwl(wave(starts[pin], [(at, slew) for other, at, slew in placed if other == pin], vdd, settings))
                 for pin in self.cell.inputs}
        commands = benches.transient(self.cell, name, waves, load, end, probes, settings)
        output = self.session.send(commands)
        table = spice.read_table(self.folder / f"{name}.txt", probes, self.name)
        first = float(table[f"v({node(self.output)})"][0])
        if abs(first - vdd * state.stored) > LEVEL_BAND * vdd and stepped(output):
            self.log(f"{self.name}: run {name} stepped gmin and lost the stored value, so it runs again from every "
                     "net of the stored state")
            self.use(state, every=True)
            self.session.send(commands)
            table = spice.read_table(self.folder / f"{name}.txt", probes, self.name)
            first = float(table[f"v({node(self.output)})"][0])
        if abs(first - vdd * state.stored) > LEVEL_BAND * vdd:
            raise CharError(f"{self.name}: run {name} starts with {self.output} at {first:.4g} V, so the "
                                         f"operating point of state {state.name} lost its stored {state.stored}")
        return table

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        return self.session.__exit__(kind, error, trace)


# leakage

def leakage_state(cell, levels):
    """The State of one leakage state: its data inputs, clock level and stored value, with the master's value."""
    data = {pin: levels[pin] for pin in cell.data_inputs}
    clock, stored = levels[cell.flop.clocked_on], levels[stored_pin(cell)]
    return State(ordered(cell, data), clock, stored if clock else next_value(cell, data, stored), stored)


def chosen_states(cell, only=None):
    """Every leakage state of a flip-flop in their order, or those of only, a list of {pin: level} with Q."""
    states = flop_states(cell)
    if only is None:
        return states
    wanted = [dict(levels) for levels in only]
    kept = [state for state in states if dict(state) in wanted]
    if not wanted or len(kept) != len(wanted):
        known = [dict(state) for state in states]
        unknown = [levels for levels in wanted if levels not in known]
        raise CharError(f"{cell.name}: the states {unknown or wanted} are not a choice of its "
                        f"{len(states)} leakage states")
    return kept


def flop_leakage(cell, corner, netlist, settings, options, models="subset", folder=None,
                 generator=benches.GENERATOR, log=print, voltages=False, only=None):
    """(levels, W) of every state of a flip-flop, each a DC operating point from its stored state's seeds.

    An operating point alone can settle on either stored value. Each state is therefore stored by a transient on a
    bench, and its operating point starts from the nets that the transient leaves near a rail. Q is confirmed at the
    stored value after the transient and in the operating point, and an operating point that falls back on gmin or
    source stepping stops the build. With voltages, each state comes as (levels, W, {net: V}), with every net of the
    subcircuit, its ports and supplies among them, named as the netlist names it. only limits the run to some
    states, as chosen_states takes them.
    """
    vdd, states = corner.vdd, chosen_states(cell, only)
    folder = Path(folder) if folder else CHAR_DIR / cell.name / corner.name / "leakage"
    plan_ = Plan(cell, corner, folder, settings, Path(netlist))
    nets = net_nodes(cell, netlist) if voltages else {}
    outputs, volts = [], []
    # Store each state with the store wait and the middle slew of the constraint grid, because an edge of 20 ps after
    # a wait of 100 ns stopped a transient of sdff_1 with "Timestep too small" at W = 0.63 um and 100 C.
    with Bench("leakage", plan_, options, models, log, generator, settings.store_wait,
               settings.constraint_slews[1]) as bench:
        for index, state in enumerate(states):
            levels = dict(state)
            start = leakage_state(cell, levels)
            bench.discover([start])
            bench.use(start)
            what = f"{cell.name} leakage in state {logic.condition(levels)} at {corner.name}"

            # hold the inputs and solve
            commands = [f"alter @v_{node(pin)}[pwl] = [ {benches.held(levels[pin], vdd)} ]" for pin in cell.inputs]
            commands += [f"option {settings.dc_options}", "op"]
            if voltages:
                commands.append(f"wrnodev op_{index}.nodes")
            commands += benches.leakage_lines(cell, index, benches.state_sources(cell, levels, vdd), False)
            output = bench.session.send(commands)

            # solve once more from every net where the seeds near the rails led Newton's method astray
            if stepped(output):
                log(f"{what}: the operating point stepped gmin from the seeds near the rails, so it is solved again "
                    "from every net of the transient")
                bench.use(start, every=True)
                output = bench.session.send(commands)
            kept_seeds(output, what)
            outputs.append(output)
            if voltages:
                volts.append(node_voltages(bench.folder / f"op_{index}.nodes", nets, what))
                same_point(cell, index, output, volts[-1], what)
    found = read_leakage(cell, corner, states, "".join(outputs))
    if not voltages:
        return found
    return [(levels, watts, state_volts) for (levels, watts), state_volts in zip(found, volts)]


def net_nodes(cell, netlist):
    """{ngspice node: net} of every port and inner net of the cell's subcircuit in the bench.

    ngspice folds names to lower case, so two nets that differ only in case cannot be told apart and are refused.
    """
    ports, inner = spice.subcircuit_nodes(netlist, f"{PREFIX}{cell.name}")
    if [port.lower() for port in ports] != [node(port) for port in cell.ports]:
        raise CharError(f"{cell.name}: netlist {Path(netlist).name} has ports {ports}, and the bench wires "
                        f"{cell.ports}")
    nodes = {node(port): port for port in ports}
    nodes |= {f"x_{cell.name}.{net}".lower(): net for net in inner}
    if len(nodes) != len(ports) + len(inner):
        raise CharError(f"{cell.name}: netlist {Path(netlist).name} names two nets that differ only in case")
    return nodes


def same_point(cell, index, output, volts, what):
    """Refuse node voltages whose outputs differ from the ones that the operating point printed."""
    printed = spice.printed(output, [f"out{index}_{node(pin)}" for pin in cell.outputs], what)
    for pin in cell.outputs:
        if abs(printed[f"out{index}_{node(pin)}"] - volts[pin]) > 1e-6:
            raise CharError(f"{what}: the node voltages give {pin} at {volts[pin]:.6g} V, and the operating point "
                            f"{printed[f'out{index}_{node(pin)}']:.6g} V")


def node_voltages(path, nets, what):
    """{net: V} of an operating point from the file that wrnodev wrote, for exactly the nets of {node: net}."""
    try:
        text = path.read_text()
    except OSError as reason:
        raise CharError(f"{what}: node voltages {path.name} cannot be read: {reason}") from None
    found = {}
    for line in text.splitlines():
        match = NODESET.match(line.strip())
        if match and match[1].lower() in nets:
            try:
                value = float(match[2])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CharError(f"{what}: {path.name} gives {match[1]} at {match[2]}, which is no voltage")
            found[nets[match[1].lower()]] = value
    missing = sorted(set(nets.values()) - set(found))
    if missing:
        raise CharError(f"{what}: {path.name} holds no voltage of {', '.join(missing)}")
    return {net: found[net] for net in nets.values()}


def deck_text(lines):
    return "\n".join(lines + [".end"]) + "\n"


# clock to Q

def clock_to_q(bench, edge):
    """EdgeTables of the clock to Q delay, slew and energy of one edge of Q, over the states that make it."""
    cell, corner, settings, clock, output = bench.cell, bench.corner, bench.settings, bench.clock, bench.output
    vdd, loads = corner.vdd, settings.cell_loads(cell.name)
    states = [state for state in clock_states(cell) if ("rise" if state.master else "fall") == edge]
    bench.discover(states)
    rising = edge == "rise"
    probes = [f"v({node(clock)})", f"v({node(output)})"] + [f"i(v_{node(supply)})" for supply in POWERED]

    def measure_at(state, name, slew, load):
        table = bench.run(state, f"{side_name(state.levels)}_{name}", [(clock, 0.0, slew)], load, probes)
        arc = (f"{cell.name} {clock} rise to {output} {edge} at {corner.name}, slew {slew / NS:.4g} ns, "
               f"load {load / FF:.4g} fF, side {describe(state.levels)}")
        time_values, source, sink = table["time"], table[probes[0]], table[probes[1]]
        measure.settled(source, vdd, vdd, f"{arc} (input)", settings.settle)
        measure.settled(sink, vdd if rising else 0.0, vdd, arc, settings.settle)
        delay = measure.delay(time_values, source, sink, vdd, True, rising, arc, settings.thresholds)
        slew_out = measure.slew(time_values, sink, vdd, rising, arc, settings.thresholds)
        supplied = sum(measure.charge(time_values, table[probe]) for probe in probes[2:]) * vdd
        return delay, slew_out, supplied - (load * vdd * vdd if rising else 0.0)

    what = f"{cell.name} {clock} to {output} {edge} at {corner.name}"
    found = edge_tables(states, measure_at, settings.cell_slews(cell.name), loads, settings, what)
    bench.log(f"{what}: {describe(found.chosen.levels)} covers the full grid, slowest at {found.wins} subgrid points, "
              f"and the other states raise {found.raised[0]} delay and {found.raised[1]} slew entries")
    return found


# setup, hold and pulse width

class Searches:
    """The searches of one session, which share the reference delay of each state and clock slew."""

    def __init__(self, bench, span, sense, start):
        self.bench, self.span, self.sense, self.start = bench, span, sense, start
        self.safe = span[1] if sense == HOLD_LIKE else span[0]
        self.references = {}
        self.count = 0

    def probe(self, state, events, slew, wanted):
        """A probe function of the search variable; the safe end of the span gives the reference delay.

        Where wanted is the stored value, the cell captures when Q stays within the level band all through the run,
        and the state has no reference delay.
        """
        bench = self.bench
        settings, vdd = bench.settings, bench.corner.vdd
        key = (state, slew)
        columns = [f"v({node(bench.clock)})", f"v({node(bench.output)})"]

        def outcome(value):
            if value == self.safe and key in self.references:
                return True
            self.count += 1
            table = bench.run(state, f"probe{self.count}", events(value), bench.cell_load, columns)
            if wanted == state.stored:
                kept = measure.stays(table[columns[1]], vdd, wanted, LEVEL_BAND)
                if kept and value == self.safe:
                    self.references[key] = None
                return kept
            delay = capture_delay(table["time"], table[columns[0]], table[columns[1]], vdd, wanted == 1,
                                  settings.thresholds, LEVEL_BAND)
            if value == self.safe:
                if delay is None:
                    return False
                self.references[key] = delay
                return True
            return captures(delay, self.references[key], settings.push_out)
        return outcome

    def captures(self, state, events, slew, wanted, value):
        """Whether the cell captures at one value of the search variable."""
        probe = self.probe(state, events, slew, wanted)
        if not probe(self.safe):
            return False
        return probe(value)

    def run(self, state, events, slew, wanted, arc, guess):
        """The limit at one grid point, searched from guess, or else from a share of the reference delay."""
        probe = self.probe(state, events, slew, wanted)
        stride = None
        if guess is None:
            guess = self.safe
            if probe(self.safe) and self.references[state, slew] is not None:
                reference = self.references[state, slew]
                guess, stride = self.start * reference, reference / 4
        captured, _, count = search(probe, guess, self.span, self.sense, self.bench.settings, arc, stride)
        return captured, count


def worst_table(runs, search_at, captures_at, shape, what, log, label, guides=()):
    """The worst limit at each point of a table over its runs, as an array of the stated values.

    At each point one run is searched, and every other run is probed once at its limit and searched only where it
    fails there, because a run that captures at that value cannot raise the entry. The run found worst goes first at
    the points that follow, since the worst run seldom changes between neighbours.
    """
    if not runs:
        raise CharError(f"{what}: no side state was searched")
    table = np.full(shape, np.nan)
    own = {run: np.full(shape, np.nan) for run in runs}
    order = list(runs)
    searches = 0
    for point in np.ndindex(*shape):
        first = order[0]
        guess = start_value(own[first], point, guides)
        own[first][point] = value = search_at(first, point, start_value(table, point, guides) if guess is None
                                              else guess)
        searches += 1
        for run in order[1:]:
            if captures_at(run, point, value):
                continue
            own[run][point] = found = search_at(run, point, value)
            searches += 1
            value = max(value, found)
            order.remove(run)
            order.insert(0, run)
        table[point] = value
    if not np.isfinite(table).all():
        raise CharError(f"{what}: a limit is no finite number")
    log(f"{what}: {searches} searches at {table.size} points, {label(order[0])} worst at the last")
    return table


def constraints(bench, pin, kind):
    """{edge: 3 x 3 array in s} of one data pin's setup or hold, indexed by clock slew and data slew.

    Each entry is the worst of the pin's side states, and a setup is stated as the time before the clock edge.
    """
    cell, corner, settings, clock = bench.cell, bench.corner, bench.settings, bench.clock
    slews = settings.constraint_slews
    sign = -1 if kind == "setup" else 1
    searches = Searches(bench, settings.constraint_range, SETUP_LIKE if kind == "setup" else HOLD_LIKE, 0.0)
    tables = {}
    for edge in EDGES:
        states = races(cell, pin, kind, edge)
        bench.discover(list(states.values()))

        def probe(side, point, edge=edge, states=states):
            state = states[side]
            clock_slew, data_slew = slews[point[0]], slews[point[1]]
            value = wanted(cell, pin, kind, edge, state)
            arc = (f"{cell.name} {pin} {kind} {edge} at {corner.name}, {clock} slew {clock_slew / NS:.4g} ns, "
                   f"{pin} slew {data_slew / NS:.4g} ns, side {describe(side)}"
                   + (f", {bench.output} held at {value}" if value == state.stored else ""))

            def events(offset):
                return [(clock, 0.0, clock_slew), (pin, offset, data_slew)]

            return state, events, clock_slew, value, arc

        def search_at(side, point, guess, probe=probe):
            state, events, slew, value, arc = probe(side, point)
            offset, count = searches.run(state, events, slew, value, arc, None if guess is None else sign * guess)
            bench.log(f"{arc}: {sign * offset / PS:.4g} ps after {count} probes")
            return sign * offset

        def captures_at(side, point, value, probe=probe):
            return searches.captures(*probe(side, point)[:4], sign * value)

        tables[edge] = worst_table(list(states), search_at, captures_at, (len(slews), len(slews)),
                                   f"{cell.name} {pin} {kind} {edge} at {corner.name}", bench.log, describe,
                                   list(tables.values()))
    return tables


def pulses(bench, kind):
    """Array in s of the least high or low clock pulse that stores, the worst over its states, by clock slew."""
    cell, corner, settings, clock = bench.cell, bench.corner, bench.settings, bench.clock
    slews = settings.pulse_slews
    states = pulse_states(cell, kind)
    bench.discover(states)
    searches = Searches(bench, settings.pulse_range, HOLD_LIKE, 0.5)

    def probe(state, point):
        slew = slews[point[0]]
        stored = state.master if kind == "high" else 1 - state.master
        arc = (f"{cell.name} {clock} {kind} pulse at {corner.name}, slew {slew / NS:.4g} ns, storing {stored} "
               f"from {describe(state.levels)}")

        def events(width):
            return [(clock, 0.0, slew), (clock, width, slew)]

        return state, events, slew, stored, arc

    def search_at(state, point, guess):
        found = probe(state, point)
        width, count = searches.run(*found, guess)
        bench.log(f"{found[4]}: {width / PS:.4g} ps after {count} probes")
        return width

    def captures_at(state, point, value):
        return searches.captures(*probe(state, point)[:4], value)

    return worst_table(states, search_at, captures_at, (len(slews),), f"{cell.name} {clock} {kind} pulse at "
                       f"{corner.name}", bench.log, lambda state: f"{describe(state.levels)} from Q={state.stored}")


# pin energy

def energy_states(cell, pin):
    """{State: side} of the pulses of one pin that leave Q where it is, each with the levels of the other data inputs.

    A data pin pulses with CLK low, so that the master follows each edge at once. With CLK high the master would
    follow at the next CLK fall, which the clock's own energy leaves out, so an edge of a data pin costs the same
    in either phase and its when does not name CLK. It pulses over either stored value where the next state names
    it and from Q = 0 elsewhere, because the slave then takes no part. CLK pulses from each level of the data inputs
    over the stored values that a rise keeps, so that the master never changes.
    """
    clock = cell.flop.clocked_on
    values = (0, 1) if stateful(cell) else (0,)
    found = {}
    for levels in data_levels(cell):
        if pin == clock:
            for stored in (0, 1):
                if next_value(cell, levels, stored) == stored:
                    found[State(ordered(cell, levels), 0, stored, stored)] = ordered(cell, levels)
        elif not levels[pin]:
            side = tuple((name, levels[name]) for name in cell.data_inputs if name != pin)
            for stored in values:
                found[State(ordered(cell, levels), 0, next_value(cell, levels, stored), stored)] = side
    return found


def pin_energy(bench):
    """{pin: [PinGroup]} of every input of a flip-flop, from a pulse train at each power slew that leaves Q alone.

    Each run stores its state in the same transient before the pulses, because the operating points of some states
    of sedff_1, seeded from a transient that stored them, fell back on gmin stepping and lost the stored value. The
    when of a group names only the other data inputs, so the energies of the two stored values under one set of
    levels are averaged, because a power tool cannot tell them apart.
    """
    cell, corner, settings, vdd = bench.cell, bench.corner, bench.settings, bench.corner.vdd
    probes = [f"v({node(bench.output)})"] + [f"i(v_{node(supply)})" for supply in POWERED]
    found = {}
    for pin in cell.inputs:
        what = f"{cell.name} {pin} energy at {corner.name}"
        measured = {}
        for state, side in energy_states(cell, pin).items():
            name = f"energy_{node(pin)}_{state.name}"
            waves, end, placed = bench.storing(state, power.train(pin, settings.power_slews, bench.window))
            bench.session.send(benches.transient(cell, name, waves, bench.cell_load, end, probes, settings))
            table = spice.read_table(bench.folder / f"{name}.txt", probes, bench.name)

            # check that Q holds its value through the pulses
            pulses = placed[-2 * (len(settings.power_slews) + 1):]
            start = power.windows(pulses, end, settings)[0][0]
            after = table["time"] >= start
            if not measure.stays(table[probes[0]][after], vdd, state.stored, LEVEL_BAND):
                raise CharError(f"{what}: {bench.output} is not held at {state.stored} through run {name}")
            measured.setdefault(side, []).append(
                power.edge_energies(table, pulses, end, vdd, settings, f"{what}, from state {state.name}"))
        sides = {side: {edge: np.mean([energy[edge] for energy in runs], axis=0) for edge in EDGES}
                 for side, runs in measured.items()}
        others = [name for name in cell.data_inputs if name != pin]
        found[pin] = power.grouped(sides, others, 2 ** len(others), settings.power_spread, what)
        bench.log(f"{what}: {sum(len(runs) for runs in measured.values())} runs in {len(found[pin])} when groups")
    return found


def clock_free(tables, groups, slews, power_slews, what):
    """The energy table of a Q edge less the energy of the CLK rise that moves no Q, entry by entry.

    Each entry is taken from the run with the greatest delay, and the CLK rise of the when group that holds in that
    run's data levels is interpolated at the entry's CLK slew, as a power tool reads it.
    """
    energy = np.array(tables.energy, dtype=float)
    for point in np.ndindex(*energy.shape):
        group = power.covering(groups, dict(tables.runs[point].levels), what)
        energy[point] -= np.interp(slews[point[0]], power_slews, group.energy["rise"])
    return energy


# plan and results

def session(plan_, job, options, models, log, work):
    """A task that runs work on a bench of its own."""
    def task():
        with Bench(job, plan_, options, models, log) as bench:
            return work(bench)
    return task


def plan(cell, corner, settings, options, models, extracted, out, log=print):
    """The tasks of one flip-flop at one corner: clock to Q from every state, constraints, pulses and capacitance."""
    netlist = netlist_path(cell, extracted)
    folder = Path(out) / cell.name / corner.name
    result = Plan(cell, corner, folder, settings, netlist)
    clock, output, key = cell.flop.clocked_on, stored_pin(cell), f"{cell.name}/{corner.name}"
    for edge in EDGES:
        job = f"{clock} to {output} {edge}"
        result.tasks[f"{key}/{job}"] = session(result, job, options, models, log,
                                               functools.partial(clock_to_q, edge=edge))
    for pin, kind in itertools.product(cell.data_inputs, KINDS):
        result.tasks[f"{key}/{pin} {kind}"] = session(result, f"{pin} {kind}", options, models, log,
                                                       functools.partial(constraints, pin=pin, kind=kind))
    for _, kind in PULSES:
        result.tasks[f"{key}/{clock} {kind} pulse"] = session(result, f"{clock} {kind} pulse", options, models, log,
                                                               functools.partial(pulses, kind=kind))

    result.tasks[f"{key}/energy"] = session(result, "energy", options, models, log, pin_energy)

    # measure pin capacitance in pin sessions, as for the combinational cells
    for pin in cell.inputs:
        result.tasks[f"{key}/{pin} capacitance"] = functools.partial(combinational.capacitance_job, result, pin, options,
                                                                     models, log)
    return result


def read(plan_, outputs):
    """The CellResult of one flip-flop at one corner, without its leakage, from the outputs of its tasks."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    clock, output, key = cell.flop.clocked_on, stored_pin(cell), f"{cell.name}/{corner.name}"
    loads = settings.cell_loads(cell.name)
    result = CellResult(cell, corner, settings.cell_slews(cell.name), loads, constraint_slews=settings.constraint_slews,
                        pulse_slews=settings.pulse_slews)

    # take the pin energies, and the clock to Q tables of each edge without the CLK rise that moves no Q
    result.pin_energy, result.power_slews = outputs[f"{key}/energy"], settings.power_slews
    tables = ArcTables(clock, output, "non_unate", kind="rising_edge")
    for edge in EDGES:
        found = outputs[f"{key}/{clock} to {output} {edge}"]
        tables.delay[edge], tables.transition[edge], tables.between[edge] = found.delay, found.transition, found.between
        tables.energy[edge] = clock_free(found, result.pin_energy[clock], result.slews, settings.power_slews,
                                         f"{cell.name} {clock} to {output} {edge} at {corner.name}")
    result.arcs.append(tables)

    # take the constraint and pulse tables, each the worst of its side states
    for pin, kind in itertools.product(cell.data_inputs, KINDS):
        result.constraints.append(ConstraintTables(pin, kind, clock, outputs[f"{key}/{pin} {kind}"]))
    for edge, kind in PULSES:
        result.pulses[edge] = outputs[f"{key}/{clock} {kind} pulse"]
    for pin in cell.inputs:
        result.capacitance[pin] = outputs[f"{key}/{pin} capacitance"]
    return result
