"""Flip-flop characterisation"""

import functools
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from oxscan import logic, spice
from oxscan.char import benches, measure
from oxscan.char.benches import POWERED, node
from oxscan.char.common import (CHAR_DIR, EDGES, LEVEL_BAND, ArcTables, CellResult, CharError, ConstraintTables,
                                check_between, flop_states, halves, kept_seeds, midpoints, near_rail, netlist_path,
                                pick, read_leakage, side_name, side_states, stored_pin)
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


@dataclass
class FlopPlan:
    """The runs of one flip-flop at one corner, each a task of the shared pool, and how to read them back."""

    cell: object
    corner: object
    folder: Path
    settings: object
    netlist: Path
    tasks: dict = field(default_factory=dict)       # name: callable
    clock_states: list = field(default_factory=list)
    points: dict = field(default_factory=dict)      # pin: [Point], for the capacitance decks


# logic of the stored state

def next_value(cell, levels):
    return logic.evaluate(logic.parse(cell.flop.next_state), dict(levels))


def ordered(cell, levels):
    return tuple((pin, levels[pin]) for pin in cell.data_inputs)


def data_levels(cell):
    return [dict(zip(cell.data_inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.data_inputs))]


def writers(cell, value):
    """Every level of the data inputs with which a clock rise stores value."""
    return [levels for levels in data_levels(cell) if next_value(cell, levels) == value]


def sides(cell, pin):
    """Levels of the other data inputs with which pin decides the stored value."""
    others = [name for name in cell.data_inputs if name != pin]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if next_value(cell, side | {pin: 0}) != next_value(cell, side | {pin: 1}):
            found.append(tuple(side.items()))
    return found


def clock_states(cell):
    """The states from which a clock rise moves Q: a stored value and every writer of the other one."""
    return [State(ordered(cell, levels), 0, value, 1 - value) for value in (1, 0) for levels in writers(cell, value)]


def race_state(cell, pin, kind, edge, side):
    """The start of a setup or hold race, in which Q moves on the clock rise only if the race goes right."""
    before = dict(side) | {pin: 0 if edge == "rise" else 1}
    after = dict(side) | {pin: 1 if edge == "rise" else 0}
    taken = next_value(cell, before)
    stored = taken if kind == "setup" else next_value(cell, after)
    return State(ordered(cell, before), 0, taken, stored)


def pulse_states(cell, kind):
    """The starts of a high or low clock pulse that must store the writer's value, for either value."""
    if kind == "high":
        return clock_states(cell)
    return [State(ordered(cell, levels), 1, 1 - value, 1 - value)
            for value in (1, 0) for levels in writers(cell, value)]


def describe(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels) or "none"


# input waveforms

def wave(start, events, vdd, settings):
    """PWL points of an input that starts at level start and turns over at each (time, slew), timed at its threshold.

    Ramps that overlap are added and clipped to the rails, so that a pulse shorter than its edges is a triangle.
    """
    share = settings.thresholds["input"]
    ramps, level = [], start
    for at, slew in sorted(events):
        length = benches.ramp(slew, settings)
        ramps.append((at - share * length, length, 1 - 2 * level))
        level = 1 - level
    times = sorted({0.0, *(begin for begin, _, _ in ramps), *(begin + length for begin, length, _ in ramps)})
    pairs = []
    for time_value in times:
        total = start + sum(sign * min(max((time_value - begin) / length, 0.0), 1.0) for begin, length, sign in ramps)
        pairs.append((time_value, min(max(total, 0.0), 1.0) * vdd))
    return pairs


def pwl(pairs):
    """PWL text with no two points at one printed time."""
    kept, last = [], None
    for time_value, volts in pairs:
        text = f"{time_value:.6g}"
        if text != last:
            kept.append((time_value, volts))
            last = text
    return benches.pwl_text(kept)


def place(events, settings, window=None):
    """Shift (pin, time, slew) events so that the first ramp starts at the lead; returns them and the run's end.

    The run ends window after the last ramp, by default the flip-flop window of the settings.
    """
    share = settings.thresholds["input"]
    lengths = [benches.ramp(slew, settings) for _, _, slew in events]
    shift = settings.lead - min(at - share * length for (_, at, _), length in zip(events, lengths))
    placed = [(pin, at + shift, slew) for pin, at, slew in events]
    end = max(at + (1 - share) * length for (_, at, _), length in zip(placed, lengths))
    end += settings.flop_window if window is None else window
    return placed, end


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


def start_value(tables, table, i, j):
    """A first guess at grid point i, j from the values already found, or None.

    Another table's value at the same point comes first, since side states differ little. Then the plane through
    the table's own neighbours, then its nearest neighbour.
    """
    for other in tables:
        if other is not table and np.isfinite(other[i, j]):
            return float(other[i, j])
    if i > 0 and j > 0:
        return float(table[i - 1, j] + table[i, j - 1] - table[i - 1, j - 1])
    if i > 0:
        return float(table[i - 1, j])
    if j > 0:
        return float(table[i, j - 1])
    return None


def worst(values, what):
    """The greatest value at each grid point of {side: array}, which holds for every side."""
    if not values:
        raise CharError(f"{what}: no side state was searched")
    for side, array in values.items():
        if not np.isfinite(array).all():
            raise CharError(f"{what}: side {describe(side)} has a value that is no finite number")
    return np.max(np.stack(list(values.values())), axis=0)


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
        self.slew = settings.slews[0] if slew is None else slew
        self.name = f"{cell.name} {job} at {corner.name}"
        self.folder = plan_.folder / job.replace(" ", "_")
        self.clock = cell.flop.clocked_on
        self.output = stored_pin(cell)
        self.deck = functools.partial(benches.fixture, cell, corner, netlist=plan_.netlist,
                                      options=f"{options} {settings.options}", models=models, generator=generator)
        self.seeds, self.loaded = {}, None
        title = f"{PREFIX}{cell.name} {job} at {corner.name}"
        self.session = spice.Session(self.name, self.folder, deck_text(self.deck(title)), log,
                                     ["set wr_singlescale", "set wr_vecnames", f"stop after {settings.max_points}"])

    def discover(self, states):
        """Store each state by a transient from the plain deck, and keep the nets that it leaves as .nodeset lines."""
        settings, vdd, clock = self.settings, self.corner.vdd, self.clock
        slew, window = self.slew, self.window
        for state in states:
            if state in self.seeds:
                continue
            levels = dict(state.levels)
            writer = min(writers(self.cell, state.stored),
                         key=lambda found: sum(found[pin] != levels[pin] for pin in levels))
            events = [(clock, 0.0, slew)]
            if not state.clock:
                events.append((clock, window, slew))
            events += [(pin, 2 * window, slew) for pin in levels if writer[pin] != levels[pin]]
            name = f"discover_{state.name}"
            placed, end = place(events, settings, window)
            waves = {pin: pwl(wave(writer.get(pin, 0), [(at, ramp) for other, at, ramp in placed if other == pin],
                                   vdd, settings)) for pin in self.cell.inputs}
            lines = benches.transient(self.cell, name, waves, self.cell_load, end, [f"v({node(self.output)})"],
                                      settings)
            self.session.send(lines[:-1] + [f"wrnodev {name}.nodes", lines[-1]])
            table = spice.read_table(self.folder / f"{name}.txt", [f"v({node(self.output)})"], self.name)
            final = float(table[f"v({node(self.output)})"][-1])
            if abs(final - vdd * state.stored) > LEVEL_BAND * vdd:
                raise CharError(f"{self.name}: storing {describe(state.levels)} {clock}={state.clock} "
                                             f"left {self.output} at {final:.4g} V, not at {state.stored}")
            self.seeds[state] = self.nodesets(self.folder / f"{name}.nodes")

    @property
    def cell_load(self):
        return self.settings.cell_loads(self.cell.name)[0]

    def nodesets(self, path):
        """.nodeset lines of the cell's own nets and outputs that lie near a rail, from a wrnodev file.

        A net between two off devices charges through picoamperes or less and is still far from its operating point
        when the transient ends. Seeded there, it led Newton's method astray in sdff_1 at L = 3.93 um, and the gmin
        stepping that followed lost the stored value, so such nets are left to the solver.
        """
        inner = f"x_{self.cell.name}.".lower()
        outputs = {node(output) for output in self.cell.outputs}
        lines = []
        for line in path.read_text().splitlines():
            match = NODESET.match(line.strip())
            if (match and (match[1].lower().startswith(inner) or match[1].lower() in outputs)
                    and near_rail(float(match[2]), self.corner.vdd)):
                lines.append(f".nodeset v({match[1]})={match[2]}")
        if not any(line.lower().startswith(f".nodeset v({inner}") for line in lines):
            raise CharError(f"{self.name}: {path.name} holds no net of the cell")
        return lines

    def use(self, state):
        """Make the deck of a discovered state the current circuit."""
        if self.loaded == state:
            return
        if self.loaded is not None:
            self.session.send(["remcirc"])
        path = self.folder / f"state_{state.name}.spice"
        lines = self.deck(f"{PREFIX}{self.cell.name} from state {state.name} at {self.corner.name}")
        path.write_text(deck_text(lines + self.seeds[state]))
        self.session.send([f"source {path.name}", f"stop after {self.settings.max_points}"])
        self.loaded = state

    def run(self, state, name, events, load, probes):
        """One transient from state with the events, (pin, time, slew) each; returns its waveforms."""
        settings, vdd = self.settings, self.corner.vdd
        self.use(state)
        placed, end = place(events, settings)
        starts = dict(state.levels) | {self.clock: state.clock}
        waves = {pin: pwl(wave(starts[pin], [(at, slew) for other, at, slew in placed if other == pin], vdd, settings))
                 for pin in self.cell.inputs}
        self.session.send(benches.transient(self.cell, name, waves, load, end, probes, settings))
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
    return State(ordered(cell, data), clock, stored if clock else next_value(cell, data), stored)


def flop_leakage(cell, corner, netlist, settings, options, models="subset", folder=None,
                 generator=benches.GENERATOR, log=print):
    """(levels, W) of every state of a flip-flop, each a DC operating point from its stored state's seeds.

    An operating point alone can settle on either stored value. Each state is therefore stored by a transient on a
    bench, and its operating point starts from the nets that the transient leaves near a rail. Q is confirmed at the
    stored value after the transient and in the operating point, and an operating point that falls back on gmin or
    source stepping stops the build.
    """
    vdd, states = corner.vdd, flop_states(cell)
    folder = Path(folder) if folder else CHAR_DIR / cell.name / corner.name / "leakage"
    plan_ = FlopPlan(cell, corner, folder, settings, Path(netlist))
    outputs = []
    # Store each state with the combinational cells' half period, which a gate of 4.89 um at 25 C needs, and with
    # the middle slew of the constraint grid, because an edge of 20 ps after so long a wait stopped a transient of
    # sdff_1 with "Timestep too small" at W = 0.63 um and 100 C.
    with Bench("leakage", plan_, options, models, log, generator, settings.half_period,
               settings.constraint_slews[1]) as bench:
        for index, state in enumerate(states):
            levels = dict(state)
            start = leakage_state(cell, levels)
            bench.discover([start])
            bench.use(start)

            # hold the inputs and solve
            commands = [f"alter @v_{node(pin)}[pwl] = [ {benches.held(levels[pin], vdd)} ]" for pin in cell.inputs]
            commands += [f"option {settings.dc_options}", "op"]
            commands += benches.leakage_lines(cell, index, benches.state_sources(cell, levels, vdd), False)
            output = bench.session.send(commands)
            kept_seeds(output, f"{cell.name} leakage in state {logic.condition(levels)} at {corner.name}")
            outputs.append(output)
    return read_leakage(cell, corner, states, "".join(outputs))


def deck_text(lines):
    return "\n".join(lines + [".end"]) + "\n"


# clock to Q

def clock_to_q(bench, edge):
    """{point name: ({(output, edge, 'rise'): (delay, slew, energy)}, {})} of the states that make one edge of Q.

    Every state runs at every grid point. The midpoint of each cell of the grid runs only the state that is slowest at
    the most grid points, since the states differ far less than the bound between points, and the midpoints are a
    check of the grid and not of the states.
    """
    cell, corner, settings, clock, output = bench.cell, bench.corner, bench.settings, bench.clock, bench.output
    vdd, loads = corner.vdd, settings.cell_loads(cell.name)
    states = [state for state in clock_states(cell) if ("rise" if state.master else "fall") == edge]
    bench.discover(states)
    rising = edge == "rise"
    probes = [f"v({node(clock)})", f"v({node(output)})"] + [f"i(v_{node(supply)})" for supply in POWERED]

    def measured(state, name, slew, load):
        table = bench.run(state, name, [(clock, 0.0, slew)], load, probes)
        arc = (f"{cell.name} {clock} rise to {output} {edge} at {corner.name}, slew {slew / NS:.4g} ns, "
               f"load {load / FF:.4g} fF, side {describe(state.levels)}")
        time_values, source, sink = table["time"], table[probes[0]], table[probes[1]]
        measure.settled(source, vdd, vdd, f"{arc} (input)", settings.settle)
        measure.settled(sink, vdd if rising else 0.0, vdd, arc, settings.settle)
        delay = measure.delay(time_values, source, sink, vdd, True, rising, arc, settings.thresholds)
        slew_out = measure.slew(time_values, sink, vdd, rising, arc, settings.thresholds)
        supplied = sum(measure.charge(time_values, table[probe]) for probe in probes[2:]) * vdd
        return {(output, edge, "rise"): (delay, slew_out, supplied - (load * vdd * vdd if rising else 0.0))}, {}

    # run every state at every grid point
    found = {}
    for state in states:
        side = side_name(state.levels)
        for (i, slew), (j, load) in itertools.product(enumerate(settings.slews), enumerate(loads)):
            found[f"t{side}_{i}_{j}"] = measured(state, f"t{side}_{i}_{j}", slew, load)
        bench.log(f"{bench.name}: {len(settings.slews) * len(loads)} grid points from {describe(state.levels)}")

    # run the midpoints in the state that is slowest at the most grid points
    grid = list(itertools.product(range(len(settings.slews)), range(len(loads))))
    delays = {state: [found[f"t{side_name(state.levels)}_{i}_{j}"][0][output, edge, "rise"][0]
                      for i, j in grid] for state in states}
    slowest, wins = most_often_slowest(delays, f"{bench.name}: {clock} to {output} {edge}")
    for state in states:
        side = side_name(state.levels)
        for (i, slew), (j, load) in itertools.product(enumerate(midpoints(settings.slews)),
                                                      enumerate(midpoints(loads))):
            name = f"b{side}_{i}_{j}"
            found[name] = measured(state, name, slew, load) if state == slowest else ({}, {})
    bench.log(f"{bench.name}: midpoints from {describe(slowest.levels)}, the slowest state at {wins} of "
              f"{len(grid)} grid points")
    return found


def most_often_slowest(delays, what):
    """The state of {state: [delay at each grid point]} that is slowest at the most points, and at how many."""
    states = list(delays)
    wins = dict.fromkeys(states, 0)
    for values in zip(*delays.values()):
        chosen = measure.slowest(dict(zip(states, values)), what)
        wins[chosen] += 1
    slowest = max(states, key=lambda state: wins[state])
    return slowest, wins[slowest]


# setup, hold and pulse width

class Searches:
    """The searches of one session, which share the reference delay of each state and clock slew."""

    def __init__(self, bench, span, sense, start):
        self.bench, self.span, self.sense, self.start = bench, span, sense, start
        self.safe = span[1] if sense == HOLD_LIKE else span[0]
        self.references = {}
        self.count = 0

    def probe(self, state, events, slew, rising):
        """A probe function of the search variable; the safe end of the span gives the reference delay."""
        bench = self.bench
        settings, vdd = bench.settings, bench.corner.vdd
        key = (state, slew)
        columns = [f"v({node(bench.clock)})", f"v({node(bench.output)})"]

        def outcome(value):
            if value == self.safe and key in self.references:
                return True
            self.count += 1
            table = bench.run(state, f"probe{self.count}", events(value), bench.cell_load, columns)
            delay = capture_delay(table["time"], table[columns[0]], table[columns[1]], vdd, rising,
                                  settings.thresholds, LEVEL_BAND)
            if value == self.safe:
                if delay is None:
                    return False
                self.references[key] = delay
                return True
            return captures(delay, self.references[key], settings.push_out)
        return outcome

    def run(self, state, events, slew, rising, arc, guess):
        """The limit at one grid point, searched from guess, or else from a share of the reference delay."""
        probe = self.probe(state, events, slew, rising)
        stride = None
        if guess is None:
            guess = self.safe
            if probe(self.safe):
                reference = self.references[state, slew]
                guess, stride = self.start * reference, reference / 4
        captured, _, count = search(probe, guess, self.span, self.sense, self.bench.settings, arc, stride)
        return captured, count


def constraints(bench, pin, kind):
    """{(edge, side): 3 x 3 array in s} of one data pin's setup or hold, indexed by clock slew and data slew."""
    cell, corner, settings, clock = bench.cell, bench.corner, bench.settings, bench.clock
    slews = settings.constraint_slews
    states = {(edge, side): race_state(cell, pin, kind, edge, side) for edge in EDGES for side in sides(cell, pin)}
    bench.discover(list(states.values()))
    searches = Searches(bench, settings.constraint_range, SETUP_LIKE if kind == "setup" else HOLD_LIKE, 0.0)
    offsets = {}
    for (edge, side), state in states.items():
        table = np.full((len(slews), len(slews)), np.nan)
        same = [found for (other, _), found in offsets.items() if other == edge] + [table]
        rest = [found for (other, _), found in offsets.items() if other != edge] + [table]
        wanted = next_value(cell, dict(state.levels) | {pin: int(edge == "rise")}) if kind == "setup" else state.master
        for (i, clock_slew), (j, data_slew) in itertools.product(enumerate(slews), enumerate(slews)):
            arc = (f"{cell.name} {pin} {kind} {edge} at {corner.name}, {clock} slew {clock_slew / NS:.4g} ns, "
                   f"{pin} slew {data_slew / NS:.4g} ns, side {describe(side)}")
            guess = start_value(same, table, i, j)
            if guess is None:
                guess = start_value(rest, table, i, j)

            def events(offset, clock_slew=clock_slew, data_slew=data_slew):
                return [(clock, 0.0, clock_slew), (pin, offset, data_slew)]

            table[i, j], count = searches.run(state, events, clock_slew, wanted == 1, arc, guess)
            stated = -table[i, j] if kind == "setup" else table[i, j]
            bench.log(f"{arc}: {stated / PS:.4g} ps after {count} probes")
        offsets[edge, side] = table
    return {key: -table if kind == "setup" else table for key, table in offsets.items()}


def pulses(bench, kind):
    """{state: array in s} of the least high or low clock pulse that stores, indexed by clock slew."""
    cell, corner, settings, clock = bench.cell, bench.corner, bench.settings, bench.clock
    states = pulse_states(cell, kind)
    bench.discover(states)
    searches = Searches(bench, settings.pulse_range, HOLD_LIKE, 0.5)
    found = {}
    for state in states:
        stored = state.master if kind == "high" else 1 - state.master
        widths = np.full(len(settings.pulse_slews), np.nan)
        for i, slew in enumerate(settings.pulse_slews):
            arc = (f"{cell.name} {clock} {kind} pulse at {corner.name}, slew {slew / NS:.4g} ns, storing {stored} "
                   f"from {describe(state.levels)}")
            earlier = [values[i] for values in found.values()]
            guess = earlier[0] if earlier else None

            def events(width, slew=slew):
                return [(clock, 0.0, slew), (clock, width, slew)]

            widths[i], count = searches.run(state, events, slew, stored == 1, arc, guess)
            bench.log(f"{arc}: {widths[i] / PS:.4g} ps after {count} probes")
        found[state] = widths
    return found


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
    result = FlopPlan(cell, corner, folder, settings, netlist)
    clock, output, key = cell.flop.clocked_on, stored_pin(cell), f"{cell.name}/{corner.name}"
    result.clock_states = clock_states(cell)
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

    # measure pin capacitance in plain decks, as for the combinational cells
    load = settings.cell_loads(cell.name)[0]
    for pin in cell.inputs:
        points = [benches.Point(f"c{side_name(side)}", side, settings.capacitance_slew, load)
                  for side in side_states(cell, pin)]
        result.points[pin] = points
        deck = benches.timing_deck(cell, corner, pin, points, netlist, options, settings, models)
        result.tasks[f"{key}/{pin} capacitance"] = functools.partial(
            spice.run, f"{cell.name} {pin} capacitance at {corner.name}", folder / f"{pin}_capacitance", deck, log)
    return result


def capacitance(plan_, pin):
    """(rise, fall) of one input in F, the mean over the states of the other inputs."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    vdd = corner.vdd
    columns = benches.columns(cell, pin)
    rises, falls = [], []
    for point in plan_.points[pin]:
        table = spice.read_table(plan_.folder / f"{pin}_capacitance" / f"{point.name}.txt", columns,
                                 f"{cell.name} {pin} capacitance at {corner.name}")
        for edge, half in halves(table, point, settings).items():
            rising = edge == "rise"
            measure.settled(half[f"v({node(pin)})"], vdd if rising else 0.0, vdd,
                            f"{cell.name} {pin} {edge} at {corner.name}, side {describe(point.side)} (input)",
                            settings.settle)
            charge = measure.charge(half["time"], half[f"i(v_{node(pin)})"])
            (rises if rising else falls).append(charge / vdd if rising else -charge / vdd)
    found = (float(np.mean(rises)), float(np.mean(falls)))
    if not all(value > 0 for value in found):
        raise CharError(f"{cell.name} {pin} at {corner.name}: pin capacitance {found} is not positive")
    return found


def read(plan_, outputs):
    """The CellResult of one flip-flop at one corner, without its leakage, from the outputs of its tasks."""
    cell, corner, settings = plan_.cell, plan_.corner, plan_.settings
    clock, output, key = cell.flop.clocked_on, stored_pin(cell), f"{cell.name}/{corner.name}"
    loads = settings.cell_loads(cell.name)
    result = CellResult(cell, corner, settings.slews, loads, constraint_slews=settings.constraint_slews,
                                     pulse_slews=settings.pulse_slews)

    # take each clock to Q entry from its slowest state
    measured = {}
    for edge in EDGES:
        measured |= outputs[f"{key}/{clock} to {output} {edge}"]
    arc = logic.Arc(clock, output, "non_unate", tuple(state.levels for state in plan_.clock_states))
    tables = ArcTables(clock, output, arc.sense, kind="rising_edge")
    for edge in EDGES:
        grids = {kind: np.full((len(settings.slews), len(loads)), np.nan) for kind in ("delay", "transition", "energy")}
        for i, j in itertools.product(range(len(settings.slews)), range(len(loads))):
            chosen = pick(measured, "t", arc, output, edge, i, j)
            if chosen is None:
                raise CharError(f"{cell.name} {clock} to {output} {edge} at {corner.name}: no state "
                                             f"makes the edge at point {i} {j}")
            grids["delay"][i, j], grids["transition"][i, j], grids["energy"][i, j] = chosen
        tables.delay[edge], tables.transition[edge], tables.energy[edge] = (
            grids["delay"], grids["transition"], grids["energy"])
        tables.between[edge] = check_between(plan_, measured, arc, output, edge, grids)
    result.arcs.append(tables)

    # take each constraint as the worst of its side states
    for pin, kind in itertools.product(cell.data_inputs, KINDS):
        found = outputs[f"{key}/{pin} {kind}"]
        values = {edge: worst({side: table for (other, side), table in found.items() if other == edge},
                              f"{cell.name} {pin} {kind} {edge} at {corner.name}") for edge in EDGES}
        result.constraints.append(ConstraintTables(pin, kind, clock, values))
    for edge, kind in PULSES:
        found = outputs[f"{key}/{clock} {kind} pulse"]
        result.pulses[edge] = worst({state.levels + (("stored", state.stored),): widths
                                     for state, widths in found.items()},
                                    f"{cell.name} {clock} {kind} pulse at {corner.name}")
    for pin in cell.inputs:
        result.capacitance[pin] = capacitance(plan_, pin)
    return result
