"""Pin energy"""

import math
from dataclasses import dataclass

import numpy as np

from oxscan import logic
from oxscan.char import benches, measure
from oxscan.char.benches import POWERED, node
from oxscan.char.common import EDGES, CharError


@dataclass
class PinGroup:
    """The energy of one input pin in the side states of one when condition, each edge over the power slews in J."""

    when: str           # "" where the group holds every side state of the pin
    sides: tuple        # side states, each ((pin, level), ...)
    energy: dict        # edge: array


def train(pin, slews, spacing):
    """Events (pin, time, slew) of a rise and then a fall at each slew, spacing apart, after one more pulse at the
    first slew that is not measured.

    The first edge of sedff_1's D with CLK low moved a node between two off devices for good, so in the first pulse
    the rise returned 27.3 fJ to the supplies and the fall drew 21.4 fJ, where every later pulse drew within 0.3 fJ of
    what it returned. The pulse in front lets such nodes settle.
    """
    events = []
    for index, slew in enumerate((slews[0], *slews)):
        events += [(pin, 2 * index * spacing, slew), (pin, (2 * index + 1) * spacing, slew)]
    return events


def windows(placed, end, settings):
    """(start, stop) of each placed event: from the start of its ramp to the start of the next ramp, or the end."""
    share = settings.thresholds["input"]
    starts = [at - share * benches.ramp(slew, settings) for _, at, slew in placed]
    return list(zip(starts, starts[1:] + [end]))


def edge_energies(table, placed, end, vdd, settings, what):
    """{edge: array over the slews} of a pulse train from train, the energy that VPWR and VPB deliver in each event's
    window.

    The events alternate rise and fall, one pair a slew, and the first pair is left out. Each window's standing
    current at its end is left out too, as the leakage of the state that the edge leaves.
    """
    time_values = np.asarray(table["time"])
    currents = [np.asarray(table[f"i(v_{node(supply)})"]) for supply in POWERED]
    found = {edge: [] for edge in EDGES}
    for index, (start, stop) in enumerate(windows(placed, end, settings)[2:]):
        inside = (time_values >= start) & (time_values <= stop)
        if inside.sum() < 3:
            raise CharError(f"{what}: the window of edge {index + 1} holds {inside.sum()} time points")
        joules = vdd * sum(measure.charge(time_values[inside], current[inside]) for current in currents)
        if not math.isfinite(joules):
            raise CharError(f"{what}: edge {index + 1} draws {joules!r} J")
        found[EDGES[index % 2]].append(joules)
    if len(found["rise"]) != len(found["fall"]):
        raise CharError(f"{what}: the pulse train ends between a rise and a fall")
    return {edge: np.array(values) for edge, values in found.items()}


# A pulse of an input that reaches only gates returns about as much to the supplies on one edge as it draws on the
# other, and at reltol=1e-3 the pair came out up to 2.1% of the energy moved on its two edges below zero in mux2_1.
NOISE = 0.05


def refused(rise, fall):
    """Why a pulse energy cannot stand, arrays over the slews of each edge in J, or "" where it can.

    Each edge may be negative, because the input's own source moves charge into the cell through its gates, but the
    pair must not lie below zero by more than NOISE of the energy moved on its two edges.
    """
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.shape != fall.shape or rise.ndim != 1 or not rise.size:
        return f"rise {rise.shape} and fall {fall.shape} are no pair of rows"
    if not (np.isfinite(rise).all() and np.isfinite(fall).all()):
        return "a value is no finite number"
    total, moved = rise + fall, np.abs(rise) + np.abs(fall)
    low = np.flatnonzero(total < -NOISE * moved)
    if low.size:
        index = int(low[0])
        return (f"rise plus fall is {total[index] * 1e15:.4g} fJ at slew index {index}, below zero by more than "
                f"{NOISE:.0%} of the {moved[index] * 1e15:.4g} fJ moved on its edges")
    return ""


def alike(first, second, spread):
    """Whether two pulses, each {edge: array over the slews}, differ in rise plus fall by no more than spread of the
    lesser energy moved on two edges, at every slew."""
    totals = [np.asarray(one["rise"], dtype=float) + np.asarray(one["fall"], dtype=float) for one in (first, second)]
    moved = [np.abs(np.asarray(one["rise"], dtype=float)) + np.abs(np.asarray(one["fall"], dtype=float))
             for one in (first, second)]
    return bool((np.abs(totals[0] - totals[1]) <= spread * np.minimum(*moved)).all())


def grouped(states, pins, every, spread, what):
    """PinGroups of one pin from {side: {edge: array}}, where side is ((pin, level), ...) of pins.

    The side states are taken in order of their rise plus fall energy at the least slew, and each joins the group of
    the one before it while it is alike the first state of that group. A group holds the mean of its states, and its
    when is true in exactly its states. every is the count of the pin's side states, so that a group of all of them
    takes no when.
    """
    if not states:
        raise CharError(f"{what}: no side state was measured")
    for side, energy in states.items():
        if set(energy) != set(EDGES):
            raise CharError(f"{what}: side {side} lacks an edge")
        reason = refused(energy["rise"], energy["fall"])
        if reason:
            raise CharError(f"{what}, side {logic.condition(dict(side))}: {reason}")
    order = sorted(states, key=lambda side: (float(states[side]["rise"][0] + states[side]["fall"][0]), side))
    members = []
    for side in order:
        if members and alike(states[members[-1][0]], states[side], spread):
            members[-1].append(side)
        else:
            members.append([side])
    groups = []
    for group in members:
        when = "" if len(group) == every else logic.cover([dict(side) for side in group], pins)
        energy = {edge: np.mean([np.asarray(states[side][edge], dtype=float) for side in group], axis=0)
                  for edge in EDGES}
        groups.append(PinGroup(when, tuple(group), energy))
    return groups


def covering(groups, levels, what):
    """The group whose when holds in levels, {pin: level}."""
    found = [group for group in groups if not group.when or logic.evaluate(logic.parse(group.when), levels)]
    if len(found) != 1:
        raise CharError(f"{what}: {len(found)} when groups hold in {logic.condition(levels)}, not one")
    return found[0]
