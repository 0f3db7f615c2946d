"""Gate-length leakage study"""

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from oxscan import sizing, spice, tech
from oxscan.char import settings as char_settings
from oxscan.netlist import number
from oxscan.pcells.mos import MODELS, diff_length
from oxscan.spice import SpiceError

COMMAND = "python3 -m oxscan.studies.gate_length"
SOURCE_STEP = 2.8e-17
STUDY_DIR = tech.ROOT / "build" / "study" / "gate_length"
REPORT_PATH = tech.ROOT / "reports" / "gate_length.md"
CORNER = "tt_025C_3v30"
SUPPLY = 3.3
WIDTH = 0.42
WIDEST = 12
CELL = "inv_1"
CELL_SOURCES = ("pwr", "pb", "gnd", "nb", "a")
CELL_TOLERANCE = 0.10
TERMINALS = ("d", "g", "s", "b")

# Drain currents of single devices without junctions, in pA at the two judged corners, as an issue gave them to two
# digits. The study holds its own runs without junctions to them.
ISSUE = {("n", 1.05): (0.18, 8.3), ("n", 2.97): (0.013, 0.52), ("p", 0.50): (0.020, 2.9), ("p", 1.05): (0.010, 0.12)}
ISSUE_TOLERANCE = 0.05

# The hot corner is no sign-off corner, so it is built here rather than read from the locked limits. Leakage at
# 100 C is tens to hundreds of times that at 25 C, so the hot hours set the energy drawn asleep.
HOT_CORNER = spice.Corner("tt_100C_3v30", "tt", SUPPLY, 100.0)
JUDGED = (CORNER, HOT_CORNER.name)

# Off bias with |Vds| = 3.3 V and Vgs = 0
BIAS = {
    "n": {"d": SUPPLY, "g": 0.0, "s": 0.0, "b": 0.0},
    "p": {"d": 0.0, "g": SUPPLY, "s": SUPPLY, "b": SUPPLY},
}


class StudyError(SpiceError):
    """A study input or result that cannot be used, named in the message."""


def say(line):
    print(f"gate_length: {line}", flush=True)


@dataclass
class Deck:
    name: str
    kind: str
    length: float
    corner: spice.Corner
    options: str
    state: int = None
    width: float = WIDTH
    bare: bool = False      # no drain and source junctions
    rail: float = None      # L of a second off device between this one and the rail, for a stack

    @property
    def path(self):
        return f"{self.corner.name}/{self.name}"


@dataclass
class Point:
    deck: Deck
    off: float
    supply: float
    ground: float
    channel: float = None


class Step(NamedTuple):
    """One length of the length rule, held against the last length taken (None for the shortest)."""
    length: float
    means: dict
    against: tuple
    needed: float
    taken: bool


def deck_name(kind, length, suffix=""):
    return f"{kind}_l{length:.2f}".replace(".", "p") + suffix


def study_corners(path=spice.LIMITS_PATH):
    """The locked 25 C corner and the hot study corner, in the order of JUDGED."""
    found = spice.read_corners(path)
    if CORNER not in found:
        raise StudyError(f"sign-off limits {path} name no corner {CORNER}")
    corners = [found[CORNER], HOT_CORNER]
    for corner in corners:
        if corner.vdd != SUPPLY:
            raise StudyError(f"{corner.name} runs at {corner.vdd:g} V, and the off bias of this study is {SUPPLY} V")
    return corners


def end_column(rules):
    """Diffusion from the PCell's end edge to its gate, in um."""
    keys = ("licon_diff_enclosure_end", "licon_size", "licon_to_gate")
    return round(sum(rules.kit_dbu(key) for key in keys) * tech.DBU, 3)


def junctions(width, column):
    """Drain and source areas (um2) and perimeters (um) of one end column."""
    area = width * column
    perimeter = 2 * (width + column)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def sizes(width, length, column):
    """Instance parameters of one finger with an end column at drain and source, or none where column is None."""
    if column is None:
        return f"w={number(width)} l={number(length)}"
    areas = " ".join(f"{key}={value:.6g}" for key, value in junctions(width, column).items())
    return f"{areas} w={number(width)} l={number(length)}"


def device_line(cell, device, column):
    """One device of a sizing-table cell as an X line, with the junctions of an end column."""
    if device.fingers != 1:
        raise StudyError(f"{cell.name} device {device.name} has {device.fingers} fingers; "
                         "the junctions are set for one")
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {MODELS[device.kind]} "
            f"{sizes(device.w, device.l, column)}")


def junction_text(width, column):
    """The report's account of the junctions given to every device."""
    area = junctions(width, column)
    return (f"Every device is given the junctions of the PCell's end column, which runs {column:g} um from the end "
            f"of the diffusion to the gate: ad = as = W x {column:g} um = {area['ad']:.4g} um2 and "
            f"pd = ps = 2 (W + {column:g} um) = {area['pd']:.4g} um. These are the values that the extraction of "
            "inv_1 gives its devices.")


def operating_point(lines, sources):
    """Finish a deck with one operating point that prints the current of each named source."""
    lines = lines + [".control", "op", "print " + " ".join(f"i(v{source})" for source in sources), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_text(deck, column, models="subset"):
    """One off device, or an off stack of two with the deck's device at the drain end and the other at the rail."""
    bias = BIAS[deck.kind]
    column = None if deck.bare else column
    if deck.rail is None:
        title = f"off {deck.kind}fet W {deck.width:g} um L {deck.length} um"
    else:
        title = f"off {deck.kind}fet stack W {deck.width:g} um L {deck.length} um over {deck.rail} um"
    if deck.bare:
        title += " without junctions"
    lines = spice.header(title, deck.corner, deck.options, models, COMMAND)
    lines += [f"V{terminal} {terminal} 0 {bias[terminal]}" for terminal in TERMINALS]
    if deck.rail is None:
        lines.append(f"X1 d g s b {MODELS[deck.kind]} {sizes(deck.width, deck.length, column)}")
    else:
        lines.append(f"X1 d g mid b {MODELS[deck.kind]} {sizes(deck.width, deck.length, column)}")
        lines.append(f"X2 mid g s b {MODELS[deck.kind]} {sizes(deck.width, deck.rail, column)}")
    return operating_point(lines, TERMINALS)


def cell_deck_text(deck, cell, column, models="subset"):
    """inv_1 from the sizing table as one cell with end-column junctions, A held at the deck's state."""
    level = SUPPLY if deck.state else 0.0
    lines = spice.header(f"{cell.name} with A = {deck.state}", deck.corner, deck.options, models, COMMAND)
    lines += [
        f"Vpwr VPWR 0 {SUPPLY}",
        f"Vpb VPB 0 {SUPPLY}",
        "Vgnd VGND 0 0",
        "Vnb VNB 0 0",
        f"Va A 0 {level}",
    ]
    lines += [device_line(cell, device, column) for device in cell.devices]
    return operating_point(lines, CELL_SOURCES)


def cell_supply(currents):
    return -sum(currents[source] for source in ("pwr", "pb"))


def cell_ground(currents):
    return sum(currents[source] for source in ("gnd", "nb"))


def check_cell(single, whole, tolerance=CELL_TOLERANCE):
    """Hold each whole-cell state to the single-device state; returns (state, single, whole) rows."""
    rows = []
    for state in (0, 1):
        if state not in single or state not in whole:
            raise StudyError(f"{CELL} state A = {state} is missing from the whole-cell check")
        expected, measured = single[state], whole[state]
        if not (math.isfinite(expected) and math.isfinite(measured)) or expected <= 0:
            raise StudyError(f"{CELL} state A = {state}: {measured!r} against {expected!r} is no comparison")
        if abs(measured / expected - 1) > tolerance + 1e-12:
            raise StudyError(
                f"{CELL} state A = {state}: whole cell draws {pico(measured)} pA against {pico(expected)} pA "
                f"from the single device, more than {tolerance:.0%} apart")
        rows.append((state, expected, measured))
    return rows


def check_issue(bare, drawn, issue=ISSUE, tolerance=ISSUE_TOLERANCE):
    """Hold the devices without junctions to the issue's figures, and their channel currents to the drawn devices'.

    bare and drawn map (kind, L, corner name) to a Point. Returns (kind, L, corner name, issue A, bare, drawn) rows.
    The channel current is read at the source, where a current under 1e-16 A is known only to a step or two of the
    solver's round-off, so the channels may differ by 1% plus two such steps.
    """
    rows = []
    for (kind, length), figures in issue.items():
        for name, figure in zip(JUDGED, figures):
            key = (kind, length, name)
            if key not in bare or key not in drawn:
                raise StudyError(f"{kind}fet L = {length:.2f} um at {name} is missing from the junction check")
            without, within = bare[key], drawn[key]
            values = (without.off, without.channel, within.off, within.channel)
            if not all(value is not None and math.isfinite(value) and value > 0 for value in values):
                raise StudyError(f"{kind}fet L = {length:.2f} um at {name}: currents {values} are no leakage")
            expected = figure * 1e-12
            if abs(without.off / expected - 1) > tolerance + 1e-12:
                raise StudyError(f"{kind}fet L = {length:.2f} um at {name} without junctions draws "
                                 f"{pico(without.off)} pA against the issue's {figure:g} pA, more than "
                                 f"{tolerance:.0%} apart")
            if abs(without.channel - within.channel) > 0.01 * within.channel + 2 * SOURCE_STEP:
                raise StudyError(f"{kind}fet L = {length:.2f} um at {name}: the channel carries "
                                 f"{pico(without.channel)} pA without junctions and {pico(within.channel)} pA with "
                                 "them")
            rows.append((kind, length, name, expected, without, within))
    return rows


def stack_means(stacks, corners, sweep):
    """(L, {corner name: mean of the n and p stacks}) rows of the stack sweep."""
    return [(length, {corner.name: (stacks[corner.name, "n", length] + stacks[corner.name, "p", length]) / 2
                      for corner in corners}) for length in sweep]


def parse_currents(text, deck, terminals=TERMINALS):
    """Read the source currents printed by one deck, in amperes, keyed by terminal."""
    names = [f"i(v{terminal})" for terminal in terminals]
    values = spice.printed(text, names, deck)
    return {terminal: values[name] for terminal, name in zip(terminals, names)}


def off_current(kind, currents):
    """Drain current through the off channel, positive from the high side to the low side.

    ngspice counts a source's current positive into its plus node, so a source that delivers current reads
    negative. The n drain source sits at 3.3 V and delivers, the p drain source sits at 0 V and absorbs.
    """
    if BIAS[kind]["d"] == SUPPLY:
        return -currents["d"]
    return currents["d"]


def channel_current(kind, currents):
    """Source current of an off device, positive through the channel from the high side to the low side."""
    if BIAS[kind]["s"] == SUPPLY:
        return -currents["s"]
    return currents["s"]


def supply_current(kind, currents):
    return -sum(currents[terminal] for terminal in TERMINALS if BIAS[kind][terminal] == SUPPLY)


def ground_current(kind, currents):
    return sum(currents[terminal] for terminal in TERMINALS if BIAS[kind][terminal] == 0)


def diffusion(rules, length):
    """Diffusion length and cell width in sites for one finger of length L, in um and sites."""
    length_dbu = diff_length(rules, tech.to_dbu(length), 1)
    site = tech.to_dbu(rules.template("site_width"))
    sites = -(-(length_dbu + rules.kit_dbu("diff_spacing")) // site)
    return length_dbu * tech.DBU, sites


def lengths(rules):
    """The shortest legal L, then the longest L that fits each cell width up to WIDEST sites."""
    site = tech.to_dbu(rules.template("site_width"))
    shortest = rules.kit_dbu("gate_length")
    found = [shortest]
    for sites in range(1, WIDEST + 1):
        room = sites * site - rules.kit_dbu("diff_spacing") - diff_length(rules, 0, 1)
        room -= room % 5
        if room > shortest:
            found.append(room)
    return [round(value * tech.DBU, 3) for value in found]


def nanometres(length):
    return round(length * 1000)


def check_rows(rows, pitch, judged):
    if not rows:
        raise ValueError("no gate lengths to pick from")
    if not (math.isfinite(pitch) and pitch > 0):
        raise ValueError(f"the pitch {pitch} is not a positive length")
    if not judged or len(set(judged)) != len(judged):
        raise ValueError(f"the temperatures judged, {judged!r}, are not a list of distinct names")
    for length, means in rows:
        if not (math.isfinite(length) and length > 0):
            raise ValueError(f"L = {length} is not a positive length")
        missing = [name for name in judged if name not in means]
        if missing:
            raise ValueError(f"L = {length} um has no mean leakage at {', '.join(missing)}")
        extra = sorted(set(means) - set(judged))
        if extra:
            raise ValueError(f"L = {length} um has a mean leakage at {', '.join(map(str, extra))}, which is not judged")
        for name in judged:
            leakage = means[name]
            if not math.isfinite(leakage) or leakage < 0:
                raise ValueError(f"L = {length} um has a leakage of {leakage} at {name}, not a finite non-negative "
                                 "number")
    if len({nanometres(length) for length, _ in rows}) != len(rows):
        raise ValueError("a gate length is given twice")


def pick_steps(rows, pitch, judged=JUDGED):
    """Apply the length rule to (L, {temperature: mean leakage}) rows from the shortest L; returns the pick and steps.

    A longer L is taken only when, at every temperature judged, the mean leakage falls by at least 2 for every pitch
    of gate length added to every gate.
    """
    rows = [(length, dict(means)) for length, means in rows]
    check_rows(rows, pitch, judged)
    rows.sort(key=lambda row: row[0])

    # walk up from the shortest length
    chosen = rows[0]
    steps = [Step(*chosen, None, None, True)]
    for length, means in rows[1:]:
        needed = 2 ** ((nanometres(length) - nanometres(chosen[0])) / nanometres(pitch))
        # Allow a part in 1e9 so that a fall of exactly the price survives round-off and is taken.
        taken = all(means[name] * needed <= chosen[1][name] * (1 + 1e-9) for name in judged)
        steps.append(Step(length, means, chosen, needed, taken))
        if taken:
            chosen = (length, means)
    return chosen[0], steps


def pick_length(rows, pitch, judged=JUDGED):
    """The gate length that the length rule picks from (L, {temperature: mean leakage}) rows."""
    return pick_steps(rows, pitch, judged)[0]


def pick_in_sweep(rows, pitch, name, judged=JUDGED):
    """Apply the length rule, refusing a pick at the longest length of the sweep.

    A pick at the end of the sweep is no pick, because no longer length was held against it.
    """
    picked, steps = pick_steps(rows, pitch, judged)
    if steps[-1].taken:
        raise StudyError(f"{name}: the rule took L = {picked:.2f} um, the longest length of the sweep, so the sweep "
                         "must go longer (a pick at the end of the sweep is no pick)")
    return picked, steps


def column_picks(points, corners, sweep, pitch, name=CELL):
    """(L, steps) that the rule picks for a column whose devices leak alone and for a column of off stacks.

    The first is inv_1's case, judged by the mean of a single off nfet and pfet read on the ground side as in
    inv_1's states. The second is judged by the mean of an n and a p stack. points holds the decks of both.
    """
    judged = [corner.name for corner in corners]
    found = []
    for suffix, label in (("", name), ("_stack", "stacked column")):
        currents = {(corner.name, kind, size): (point.off if point.deck.rail else point.ground)
                    for corner in corners for kind in BIAS for size in sweep
                    for point in [points[corner.name, deck_name(kind, size, suffix)]]}
        found.append(pick_in_sweep(stack_means(currents, corners, sweep), pitch, label, judged))
    return found


def picks(corners, options, column, rail, out=STUDY_DIR, log=say):
    """The lengths that the rule picks for a column of single devices and for a column of off stacks whose device
    at the rail end is of length rail."""
    rules = tech.load()
    sweep, pitch = lengths(rules), rules.template("site_width")
    decks = [Deck(deck_name(kind, size, suffix), kind, size, corner, options, rail=stack)
             for corner in corners for kind in BIAS for size in sweep
             for suffix, stack in (("", None), ("_stack", rail))]
    points = simulate(decks, column, out, log=log)
    single, stacked = column_picks(points, corners, sweep, pitch, "column of single devices")
    return single[0], stacked[0]

def fall(against, leakage):
    return against / leakage if leakage > 0 else math.inf


def steps_table(steps, corners):
    """Markdown rows of the length rule, one per length, with the means and falls at each corner."""
    temperatures = [f"{corner.temp:g} C" for corner in corners]
    heads = ["L (um)", *(f"Mean {temp} (pA)" for temp in temperatures), "Held against",
             *(f"Falls by {temp}" for temp in temperatures), "Needs", "Taken"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    for step in steps:
        means = " | ".join(pico(step.means[corner.name]) for corner in corners)
        if step.against is None:
            lines.append(f"| {step.length:.2f} | {means} | shortest |" + " |" * len(corners) + " | yes |")
            continue
        falls = " | ".join(f"{fall(step.against[1][corner.name], step.means[corner.name]):.3g}"
                           for corner in corners)
        lines.append(f"| {step.length:.2f} | {means} | L = {step.against[0]:.2f} um | {falls} | {step.needed:.3g} | "
                     f"{'yes' if step.taken else 'no'} |")
    return lines


def simulate(decks, column, out=STUDY_DIR, cell=None, models="subset", log=say):
    """Run every deck at its own corner in one pool; returns {(corner name, deck name): Point}."""
    # write and run every deck, side by side
    jobs = {}
    for deck in decks:
        if deck.kind == "cell":
            text = cell_deck_text(deck, cell, column, models)
        else:
            text = deck_text(deck, column, models)
        jobs[deck.path] = (Path(out) / deck.path, text)
    outputs = spice.run_all(jobs, log=log)

    # read the currents
    points = {}
    for deck in decks:
        key = (deck.corner.name, deck.name)
        if deck.kind == "cell":
            currents = parse_currents(outputs[deck.path], deck.path, CELL_SOURCES)
            points[key] = Point(deck, cell_ground(currents), cell_supply(currents), cell_ground(currents))
            continue
        currents = parse_currents(outputs[deck.path], deck.path)
        points[key] = Point(deck, off_current(deck.kind, currents), supply_current(deck.kind, currents),
                            ground_current(deck.kind, currents), channel_current(deck.kind, currents))
    return points


def pico(amperes):
    return f"{amperes * 1e12:#.4g}"


def device_table(points):
    lines = [
        "| Kind | L (um) | Off current (pA) | Supply current (pA) | Ground current (pA) |",
        "|------|--------|------------------|---------------------|---------------------|",
    ]
    for point in points:
        lines.append(f"| {point.deck.kind} | {point.deck.length:.2f} | {pico(point.off)} | {pico(point.supply)} | "
                     f"{pico(point.ground)} |")
    return lines


def corner_text(corner):
    return f"{corner.name} ({corner.process} models, {corner.temp:g} C, {corner.vdd:g} V)"


def temperatures_text(corners):
    return " and at ".join(f"{corner.temp:g} C" for corner in corners)


def states_table(states):
    lines = [
        "| L (um) | Diffusion (um) | Sites | A = 0 (pA) | A = 1 (pA) | Mean (pA) |",
        "|--------|----------------|-------|------------|------------|-----------|",
    ]
    for length, span, sites, low, high, mean in states:
        lines.append(f"| {length:.2f} | {span:.3f} | {sites} | {pico(low)} | {pico(high)} | {pico(mean)} |")
    return lines


def issue_table(rows, name):
    lines = [
        "| Kind | L (um) | Issue (pA) | Drain, no junctions (pA) | Drain, junctions (pA) | Channel, no junctions (pA) "
        "| Channel, junctions (pA) |",
        "|------|--------|------------|--------------------------|-----------------------|---------------------------"
        "|------------------------|",
    ]
    for kind, length, corner, expected, without, within in rows:
        if corner == name:
            lines.append(f"| {kind} | {length:.2f} | {expected * 1e12:#.2g} | {pico(without.off)} | "
                         f"{pico(within.off)} | {pico(without.channel)} | {pico(within.channel)} |")
    return lines


def issue_text(rows, corners):
    """The report's reading of the junction check."""
    found = {(kind, length, corner): (without, within) for kind, length, corner, _, without, within in rows}
    cool, hot = (corner.name for corner in corners)
    floor = found["p", 1.05, cool][0]
    short, long = found["n", 1.05, hot], found["n", 2.97, hot]
    return (
        "Without junctions every drain current lies within "
        f"{ISSUE_TOLERANCE:.0%} of the issue's figure, and the channel current, read at the source, is the same with "
        "and without junctions. The difference therefore lies in the drain junction. For a device without drain and "
        "source areas the kit's model adds a body current of its own, "
        f"{pico(floor.off - floor.channel)} pA for the pfet of L = 1.05 um at {cool}, which is the floor of the pfet's "
        f"figures there. At {hot} the drawn drain junction of the nfet adds "
        f"{pico(short[1].off - short[1].channel)} pA at L = 1.05 um and {pico(long[1].off - long[1].channel)} pA at "
        f"2.97 um, so from 1.05 to 2.97 um the drawn nfet's drain current falls {short[1].off / long[1].off:.3g} "
        f"times, against {short[0].off / long[0].off:.3g} times without junctions."
    )


def stack_table(stacks, name, sweep):
    lines = ["| L (um) | n stack (pA) | p stack (pA) | Mean (pA) |",
             "|--------|--------------|--------------|-----------|"]
    for length in sweep:
        low, high = stacks[name, "n", length], stacks[name, "p", length]
        lines.append(f"| {length:.2f} | {pico(low)} | {pico(high)} | {pico((low + high) / 2)} |")
    return lines


def report(corners, options, column, study, floor, states, choice, sized_length, checked, junction_rows=(),
           stack=None):
    spice_options, dc_options = options
    picked, steps, pitch = choice
    cool, *others = corners
    lines = [
        f"<!-- Generated by {COMMAND}; do not edit -->",
        "# inv_1 gate length",
        "",
        f"Measured by `{COMMAND}` at {' and at '.join(corner_text(corner) for corner in corners)} as DC operating "
        f"points, using the `[spice]` options `{spice_options}` and the characteriser's operating-point options "
        f"`{dc_options}`. {', '.join(corner.name for corner in others)} is a study corner and is not among the "
        f"corners of the sign-off limits. Every device is W = {WIDTH} um with one finger.",
        "",
        junction_text(WIDTH, column),
    ]

    # off devices at each corner
    for corner in corners:
        lines += ["", f"## Off devices at {corner.name}", ""]
        if corner is cool:
            lines += [
                "Each device is biased off with |Vds| = 3.3 V and Vgs = 0. The off current is read at the drain "
                "source. The supply current is the sum drawn from every source at 3.3 V, and the ground current is "
                "the sum returned to every source at 0 V.",
                "",
                "The states below are read on the ground side. On the supply side of the off pfet, the body source "
                "carries only the drain junction's current of under 1e-17 A, which lies under the resolution of the "
                "solver, so it reads round-off of up to about 2.8e-17 A. On the ground side the drain source of the "
                "off pfet carries the whole state, and the two sources of the off nfet agree with its drain source "
                "within 1%.",
                "",
            ]
        else:
            lines += [f"The same devices and bias at {corner_text(corner)}.", ""]
        lines += device_table(study[corner.name])

    # inv_1 states at each corner
    for corner in corners:
        lines += ["", f"## inv_1 input states at {corner.name}", ""]
        if corner is cool:
            lines += [
                "A = 0 leaves the nfet off and A = 1 leaves the pfet off, so each state draws the off device's "
                "ground current. Sites are counted from the diffusion length of one finger and the diffusion "
                "spacing of the rule table.",
                "",
            ]
        else:
            lines += [f"The same states at {corner_text(corner)}.", ""]
        lines += states_table(states[corner.name])

    lines += [
        "",
        "## Default gmin",
        "",
        f"The L = {floor[0].deck.length:.2f} um pair was run again at {cool.name} with gmin and abstol dropped from "
        "the options, so ngspice used its own defaults. The default gmin of 1e-12 S across 3.3 V adds about 3.3 pA, "
        "which hides the device leakage.",
        "",
        *device_table(floor),
        "",
        "## Picked length",
        "",
        f"Starting from the shortest length, a longer one is taken only when, at {temperatures_text(corners)}, the "
        f"mean leakage falls by at least 2^(dL / {pitch:g} um) against the last length taken, where dL is the length "
        f"added to every gate. inv_1 holds one gate in each row, so {pitch:g} um of gate length is one site of cell "
        "width.",
        "",
        *steps_table(steps, corners),
        "",
        f"Picked: L = {picked:.2f} um.",
        "",
        "## Whole-cell check",
        "",
        f"{CELL} is written from the sizing table (L = {sized_length:.2f} um), with the same junctions, and "
        f"simulated as one cell at each input state at {cool.name}. The current that it returns to VGND and VNB "
        f"must lie within {CELL_TOLERANCE:.0%} of the single-device state above.",
        "",
        "| A | Single device (pA) | Whole cell (pA) |",
        "|---|--------------------|-----------------|",
    ]
    for state, expected, measured in checked:
        lines.append(f"| {state} | {pico(expected)} | {pico(measured)} |")

    # devices without junctions
    lines += [
        "",
        "## Devices without junctions",
        "",
        "An issue gave the drain currents of four single devices of W = 0.42 um, biased off as above, to two digits. "
        "They were taken without drain and source junctions. Each device is run here once without junctions and "
        "once with the end-column junctions of the tables above, at both corners, and the study fails unless the "
        f"run without junctions lies within {ISSUE_TOLERANCE:.0%} of the issue's figure. The channel current is the "
        "current of the source terminal.",
    ]
    for corner in corners:
        lines += ["", f"At {corner_text(corner)}:", "", *issue_table(junction_rows, corner.name)]
    lines += ["", issue_text(junction_rows, corners)]

    # off stacks
    stacks, sweep, rail, (stack_pick, stack_steps) = stack
    lines += [
        "",
        "## Off stacks",
        "",
        f"Each stack holds two off devices of W = {WIDTH} um in series, with 3.3 V across the pair and Vgs = 0 at "
        "both, as a clocked feedback inverter of a latch holds them while its latch is open. The device at the "
        f"drain end takes each length of the sweep, and the device at the rail end is held at L = {rail:.2f} um, "
        f"the length of {CELL} in the sizing table. Both are given the end-column junctions, and the current is "
        "read at the drain source.",
    ]
    for corner in corners:
        lines += ["", f"At {corner_text(corner)}:", "", *stack_table(stacks, corner.name, sweep)]
    lines += [
        "",
        "## Picked length of a stacked column",
        "",
        "A gate column whose devices are off only in stacks is judged by the mean of the n and p stacks, because a "
        "feedback inverter leaves its n stack off in one stored value and its p stack off in the other. The rule is "
        f"the one above, with the same price of 2^(dL / {pitch:g} um).",
        "",
        *steps_table(stack_steps, corners),
        "",
        f"Picked: L = {stack_pick:.2f} um.",
    ]
    return "\n".join(lines) + "\n"


def main(report_path=REPORT_PATH, out=STUDY_DIR):
    start = time.monotonic()
    options = (spice.read_options(), char_settings.load().dc_options)
    joined = " ".join(options)
    corners = study_corners()
    cool = corners[0]
    rules = tech.load()
    sweep = lengths(rules)
    column = end_column(rules)
    cell = sizing.load(rules=rules)[CELL]
    sized = {device.l for device in cell.devices}
    if len(sized) != 1 or sized.pop() not in sweep:
        raise StudyError(f"{CELL}'s gate lengths in the sizing table are not one length of the sweep {sweep}")
    length = cell.devices[0].l

    # list the decks
    study = [Deck(deck_name(kind, size), kind, size, corner, joined)
             for corner in corners for kind in BIAS for size in sweep]
    floor = [Deck(deck_name(kind, sweep[0], "_default_gmin"), kind, sweep[0], cool, spice.default_solver(joined))
             for kind in BIAS]
    whole = [Deck(f"{CELL}_a{state}", "cell", length, cool, joined, state) for state in (0, 1)]
    bare = [Deck(deck_name(kind, size, "_bare"), kind, size, corner, joined, bare=True)
            for corner in corners for kind, size in ISSUE]
    drawn = [Deck(deck_name(kind, size), kind, size, corner, joined)
             for corner in corners for kind, size in ISSUE if size not in sweep]
    stacked = [Deck(deck_name(kind, size, "_stack"), kind, size, corner, joined, rail=length)
               for corner in corners for kind in BIAS for size in sweep]
    decks = study + floor + whole + bare + drawn + stacked
    print(f"gate_length: {len(decks)} decks at {', '.join(corner.name for corner in corners)}, options {joined!r}, "
          f"end column {column:g} um", flush=True)

    points = simulate(decks, column, out, cell)

    # combine into inv_1 states
    # Read each state on the ground side. The off pfet's body source carries its drain junction alone, under
    # 1e-17 A, and reads the solver's round-off of up to 2.8e-17 A.
    states = {}
    for corner in corners:
        states[corner.name] = []
        for size in sweep:
            low = points[corner.name, deck_name("n", size)].ground
            high = points[corner.name, deck_name("p", size)].ground
            span, sites = diffusion(rules, size)
            states[corner.name].append((size, span, sites, low, high, (low + high) / 2))
            print(f"gate_length: {corner.name} L = {size:.2f} um, {sites} sites, mean {pico((low + high) / 2)} pA",
                  flush=True)

    # pick against every corner, for inv_1 and for a column of off stacks
    pitch = rules.template("site_width")
    (picked, steps), stack_choice = column_picks(points, corners, sweep, pitch)
    print(f"gate_length: stacked column picked L = {stack_choice[0]:.2f} um", flush=True)

    # hold the whole cell to its single-device states
    single = {0: points[cool.name, deck_name("n", length)].ground, 1: points[cool.name, deck_name("p", length)].ground}
    checked = check_cell(single, {deck.state: points[cool.name, deck.name].ground for deck in whole})

    # hold the devices without junctions to the issue
    junction_rows = check_issue(
        {(deck.kind, deck.length, deck.corner.name): points[deck.corner.name, deck.name] for deck in bare},
        {(kind, size, corner.name): points[corner.name, deck_name(kind, size)]
         for corner in corners for kind, size in ISSUE})

    # stack currents for the report
    stacks = {(deck.corner.name, deck.kind, deck.length): points[deck.corner.name, deck.name].off for deck in stacked}

    # write the report
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    by_corner = {corner.name: [points[corner.name, deck.name] for deck in study if deck.corner is corner]
                 for corner in corners}
    report_path.write_text(report(
        corners, options, column, by_corner, [points[cool.name, deck.name] for deck in floor], states,
        (picked, steps, pitch), length, checked, junction_rows, (stacks, sweep, length, stack_choice),
    ))
    print(f"gate_length: picked L = {picked:.2f} um", flush=True)
    print(f"gate_length: wrote {report_path} in {time.monotonic() - start:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SpiceError, tech.RuleError) as error:
        print(f"gate_length: error: {error}", file=sys.stderr)
        sys.exit(1)
