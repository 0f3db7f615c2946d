"""Gate-length leakage study"""

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from oxscan import sizing, spice, tech
from oxscan.pcells.mos import MODELS, diff_length
from oxscan.spice import SpiceError

COMMAND = "python3 -m oxscan.gate_length"
STUDY_DIR = tech.ROOT / "build" / "study" / "gate_length"
REPORT_PATH = tech.ROOT / "reports" / "gate_length.md"
CORNER = "tt_025C_3v30"
SUPPLY = 3.3
WIDTH = 0.42
WIDEST = 8
SAVING = 0.5
CELL = "inv_1"
CELL_SOURCES = ("pwr", "pb", "gnd", "nb", "a")
CELL_TOLERANCE = 0.10
TERMINALS = ("d", "g", "s", "b")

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
    options: str
    state: int = None


@dataclass
class Point:
    deck: Deck
    off: float
    supply: float


def deck_name(kind, length, suffix=""):
    return f"{kind}_l{length:.2f}".replace(".", "p") + suffix


def deck_text(deck, corner, models="subset"):
    bias = BIAS[deck.kind]
    lines = spice.header(f"off {deck.kind}fet W {WIDTH} um L {deck.length} um", corner, deck.options, models, COMMAND)
    lines += [f"V{terminal} {terminal} 0 {bias[terminal]}" for terminal in TERMINALS]
    lines += [
        f"X1 d g s b {MODELS[deck.kind]} w={WIDTH} l={deck.length}",
        ".control",
        "op",
        "print " + " ".join(f"i(v{terminal})" for terminal in TERMINALS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cell_deck_text(deck, corner, cell, models="subset"):
    """inv_1 from the sizing table as one cell, with A held at the deck's state."""
    level = SUPPLY if deck.state else 0.0
    lines = spice.header(f"{cell.name} with A = {deck.state}", corner, deck.options, models, COMMAND)
    lines += [
        f"Vpwr VPWR 0 {SUPPLY}",
        f"Vpb VPB 0 {SUPPLY}",
        "Vgnd VGND 0 0",
        "Vnb VNB 0 0",
        f"Va A 0 {level}",
    ]
    for device in cell.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{MODELS[device.kind]} w={device.w} l={device.l} m={device.fingers}")
    lines += [
        ".control",
        "op",
        "print " + " ".join(f"i(v{source})" for source in CELL_SOURCES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cell_supply(currents):
    return -sum(currents[source] for source in ("pwr", "pb"))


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


def pick_length(rows):
    """Pick L from (L, mean leakage, sites) rows.

    Within one cell width the least leakage wins, the shorter L on a tie. Starting from the narrowest cell, a
    wider one is taken only when it at least halves the mean leakage for every site that it adds.
    """
    rows = list(rows)
    if not rows:
        raise ValueError("no gate lengths to pick from")
    best = {}
    for length, leakage, sites in rows:
        if not math.isfinite(leakage) or leakage < 0:
            raise ValueError(f"L = {length} um has a leakage of {leakage}, not a finite non-negative number")
        if sites not in best or (leakage, length) < (best[sites][1], best[sites][0]):
            best[sites] = (length, leakage, sites)
    widths = sorted(best)
    chosen = best[widths[0]]
    for sites in widths[1:]:
        length, leakage, _ = best[sites]
        if leakage <= chosen[1] * SAVING ** (sites - chosen[2]):
            chosen = best[sites]
    return chosen[0]


def simulate(decks, corner, out=STUDY_DIR, cell=None, models="subset"):
    # write and run every deck, side by side
    jobs = {}
    for deck in decks:
        text = cell_deck_text(deck, corner, cell, models) if deck.kind == "cell" else deck_text(deck, corner, models)
        jobs[deck.name] = (Path(out) / deck.name, text)
    outputs = spice.run_all(jobs, log=lambda line: print(f"gate_length: {line}", flush=True))

    # read the currents
    points = {}
    for deck in decks:
        if deck.kind == "cell":
            currents = parse_currents(outputs[deck.name], deck.name, CELL_SOURCES)
            points[deck.name] = Point(deck, cell_supply(currents), cell_supply(currents))
            continue
        currents = parse_currents(outputs[deck.name], deck.name)
        points[deck.name] = Point(deck, off_current(deck.kind, currents), supply_current(deck.kind, currents))
    return points


def pico(amperes):
    return f"{amperes * 1e12:#.4g}"


def report(corner, options, study, floor, states, picked, sized_length, checked):
    lines = [
        f"<!-- Generated by {COMMAND}; do not edit -->",
        "# inv_1 gate length",
        "",
        f"Measured by `{COMMAND}` at {corner.name} ({corner.process} models, {corner.temp:g} C, {corner.vdd:g} V) "
        f"as a DC operating point, using the `[spice]` options `{options}`. Every device is W = {WIDTH} um with "
        "one finger.",
        "",
        "## Off devices",
        "",
        "Each device is biased off with |Vds| = 3.3 V and Vgs = 0. The off current is read at the drain source, "
        "and the supply current is the sum drawn from every source at 3.3 V.",
        "",
        "| Kind | L (um) | Off current (pA) | Supply current (pA) |",
        "|------|--------|------------------|---------------------|",
    ]
    for point in study:
        lines.append(f"| {point.deck.kind} | {point.deck.length:.2f} | {pico(point.off)} | {pico(point.supply)} |")
    lines += [
        "",
        "## inv_1 input states",
        "",
        "A = 0 leaves the nfet off and A = 1 leaves the pfet off, so each state draws the off device's supply "
        "current. Sites are counted from the diffusion length of one finger and the diffusion spacing of the "
        "rule table.",
        "",
        "| L (um) | Diffusion (um) | Sites | A = 0 (pA) | A = 1 (pA) | Mean (pA) |",
        "|--------|----------------|-------|------------|------------|-----------|",
    ]
    for length, span, sites, low, high, mean in states:
        lines.append(f"| {length:.2f} | {span:.3f} | {sites} | {pico(low)} | {pico(high)} | {pico(mean)} |")
    lines += [
        "",
        "## Default gmin",
        "",
        f"The L = {floor[0].deck.length:.2f} um pair was run again with gmin and abstol dropped from the options, so "
        "ngspice used its own defaults. The default gmin of 1e-12 S across 3.3 V adds about 3.3 pA, which "
        "hides the device leakage.",
        "",
        "| Kind | L (um) | Off current (pA) | Supply current (pA) |",
        "|------|--------|------------------|---------------------|",
    ]
    for point in floor:
        lines.append(f"| {point.deck.kind} | {point.deck.length:.2f} | {pico(point.off)} | {pico(point.supply)} |")
    lines += [
        "",
        "## Picked length",
        "",
        "Within one cell width the least mean leakage is picked. Starting from the narrowest cell, a wider one "
        "is taken only when it at least halves the mean leakage for every site that it adds.",
        "",
        f"Picked: L = {picked:.2f} um.",
        "",
        "## Whole-cell check",
        "",
        f"{CELL} is written from the sizing table (L = {sized_length:.2f} um) and simulated as one cell at each input "
        f"state. Its supply current must lie within {CELL_TOLERANCE:.0%} of the single-device state above.",
        "",
        "| A | Single device (pA) | Whole cell (pA) |",
        "|---|--------------------|-----------------|",
    ]
    for state, expected, measured in checked:
        lines.append(f"| {state} | {pico(expected)} | {pico(measured)} |")
    return "\n".join(lines) + "\n"


def main(report_path=REPORT_PATH):
    start = time.monotonic()
    options = spice.read_options()
    corner = spice.read_corners()[CORNER]
    if corner.vdd != SUPPLY:
        raise StudyError(f"{CORNER} runs at {corner.vdd} V, and the off bias of this study is {SUPPLY} V")
    rules = tech.load()
    sweep = lengths(rules)
    cell = sizing.load(rules=rules)[CELL]
    sized = {device.l for device in cell.devices}
    if len(sized) != 1 or sized.pop() not in sweep:
        raise StudyError(f"{CELL}'s gate lengths in the sizing table are not one length of the sweep {sweep}")

    # list the decks
    study = [Deck(deck_name(kind, length), kind, length, options) for kind in BIAS for length in sweep]
    floor = [Deck(deck_name(kind, sweep[0], "_default_gmin"), kind, sweep[0], spice.default_solver(options))
             for kind in BIAS]
    whole = [Deck(f"{CELL}_a{state}", "cell", cell.devices[0].l, options, state) for state in (0, 1)]
    print(f"gate_length: {len(study) + len(floor) + len(whole)} decks at {CORNER}, options {options!r}", flush=True)

    points = simulate(study + floor + whole, corner, cell=cell)

    # combine into inv_1 states
    states = []
    for length in sweep:
        low = points[deck_name("n", length)].supply
        high = points[deck_name("p", length)].supply
        span, sites = diffusion(rules, length)
        states.append((length, span, sites, low, high, (low + high) / 2))
    picked = pick_length([(length, mean, sites) for length, _, sites, _, _, mean in states])

    # hold the whole cell to its single-device states
    length = cell.devices[0].l
    single = {0: points[deck_name("n", length)].supply, 1: points[deck_name("p", length)].supply}
    checked = check_cell(single, {deck.state: points[deck.name].supply for deck in whole})

    # write the report
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(
        corner, options, [points[deck.name] for deck in study], [points[deck.name] for deck in floor], states, picked,
        length, checked,
    ))
    print(f"gate_length: picked L = {picked:.2f} um", flush=True)
    print(f"gate_length: wrote {report_path} in {time.monotonic() - start:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (SpiceError, tech.RuleError) as error:
        print(f"gate_length: error: {error}", file=sys.stderr)
        sys.exit(1)
