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


@dataclass
class Deck:
    name: str
    kind: str
    length: float
    corner: spice.Corner
    options: str
    state: int = None

    @property
    def path(self):
        return f"{self.corner.name}/{self.name}"


@dataclass
class Point:
    deck: Deck
    off: float
    supply: float
    ground: float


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
    """Instance parameters of one finger with an end column at drain and source."""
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
    bias = BIAS[deck.kind]
    lines = spice.header(f"off {deck.kind}fet W {WIDTH} um L {deck.length} um", deck.corner, deck.options, models,
                         COMMAND)
    lines += [f"V{terminal} {terminal} 0 {bias[terminal]}" for terminal in TERMINALS]
    lines.append(f"X1 d g s b {MODELS[deck.kind]} {sizes(WIDTH, deck.length, column)}")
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


def simulate(decks, column, out=STUDY_DIR, cell=None, models="subset"):
    """Run every deck at its own corner in one pool; returns {(corner name, deck name): Point}."""
    # write and run every deck, side by side
    jobs = {}
    for deck in decks:
        if deck.kind == "cell":
            text = cell_deck_text(deck, cell, column, models)
        else:
            text = deck_text(deck, column, models)
        jobs[deck.path] = (Path(out) / deck.path, text)
    outputs = spice.run_all(jobs, log=lambda line: print(f"gate_length: {line}", flush=True))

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
                            ground_current(deck.kind, currents))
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


def report(corners, options, column, study, floor, states, choice, sized_length, checked):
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
    print(f"gate_length: {len(study) + len(floor) + len(whole)} decks at "
          f"{', '.join(corner.name for corner in corners)}, options {joined!r}, end column {column:g} um", flush=True)

    points = simulate(study + floor + whole, column, out, cell)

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

    # pick against every corner
    pitch = rules.template("site_width")
    rows = [(size, {corner.name: states[corner.name][index][5] for corner in corners})
            for index, size in enumerate(sweep)]
    picked, steps = pick_in_sweep(rows, pitch, CELL, [corner.name for corner in corners])

    # hold the whole cell to its single-device states
    single = {0: points[cool.name, deck_name("n", length)].ground, 1: points[cool.name, deck_name("p", length)].ground}
    checked = check_cell(single, {deck.state: points[cool.name, deck.name].ground for deck in whole})

    # write the report
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    by_corner = {corner.name: [points[corner.name, deck.name] for deck in study if deck.corner is corner]
                 for corner in corners}
    report_path.write_text(report(
        corners, options, column, by_corner, [points[cool.name, deck.name] for deck in floor], states,
        (picked, steps, pitch), length, checked,
    ))
    print(f"gate_length: picked L = {picked:.2f} um", flush=True)
    print(f"gate_length: wrote {report_path} in {time.monotonic() - start:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SpiceError, tech.RuleError) as error:
        print(f"gate_length: error: {error}", file=sys.stderr)
        sys.exit(1)
