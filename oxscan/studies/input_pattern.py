"""Input-pattern delay study"""

import argparse
import functools
import math
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from oxscan import logic, sizing, spice, tech
from oxscan.char import benches, measure
from oxscan.char import settings as char_settings
from oxscan.char.common import EXTRACTED_DIR, CharError, netlist_path
from oxscan.netlist import PREFIX
from oxscan.studies.cell_gate_length import subcircuit
from oxscan.studies.gate_length import StudyError, end_column

COMMAND = "python3 -m oxscan.studies.input_pattern"
STUDY_DIR = tech.ROOT / "build" / "study" / "input_pattern"
REPORT_DIR = tech.ROOT / "reports"
CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
EDGES = ("rise", "fall")
PS = 1e-12

# Cells whose committed report the datasheets read
CELLS = ("nand2_1",)

# Inputs whose delays alone lie within this share of the least are counted as a tie, and none of them is named for
# late-arriving signals. The hand-written second simulation of the tests agrees with the study far more closely.
TIE = 0.02

LECTURE = "CMOS Design Optimization: Logical Effort (EE141, Fall 2005, Lecture 14)"
ROW = re.compile(r"^\|(.*)\|$")
TERM = re.compile(r"^((?:[A-Za-z_][A-Za-z0-9_]*=)+)([01])(?:->([01]))?$")


def say(line):
    print(f"input_pattern: {line}", flush=True)


def report_path(name, folder=REPORT_DIR):
    return Path(folder) / f"{name}_input_pattern.md"


# patterns

@dataclass(frozen=True)
class Pattern:
    """One row of the table: the inputs that switch, each (pin, start, end), and the others, each (pin, level)."""

    output: str
    edge: str
    moves: tuple
    held: tuple

    @property
    def alone(self):
        return len(self.moves) == 1

    @property
    def pins(self):
        return tuple(pin for pin, _, _ in self.moves)

    def start(self):
        return dict(self.held) | {pin: start for pin, start, _ in self.moves}

    def end(self):
        return dict(self.held) | {pin: end for pin, _, end in self.moves}

    def label(self, inputs):
        """The row in the lecture's form, such as "B=1->0, A=1" or "A=B=1->0"."""
        moves = {pin: (start, end) for pin, start, end in self.moves}
        if len(set(moves.values())) == 1 and not self.held and len(moves) > 1:
            start, end = next(iter(moves.values()))
            return "=".join(pin for pin in inputs if pin in moves) + f"={start}->{end}"

        # list the pins last first, as the lecture's table does
        held = dict(self.held)
        terms = [f"{pin}={moves[pin][0]}->{moves[pin][1]}" if pin in moves else f"{pin}={held[pin]}"
                 for pin in reversed(inputs) if pin in moves or pin in held]
        return ", ".join(terms)

    def name(self):
        return f"{self.output.lower()}_{self.edge}_" + "_".join(pin.lower() for pin in self.pins)


def patterns(cell, output):
    """The rows of one output: each input switching alone from its sensitising state, then all of them together.

    The sensitising state and the direction of each input come from the output's function in the sizing table.
    """
    if output not in cell.functions:
        raise StudyError(f"{cell.name} has no output {output}")
    if len(cell.inputs) < 2:
        raise StudyError(f"{cell.name} has {len(cell.inputs)} input, and an input-pattern table needs two or more")
    tree = logic.parse(cell.functions[output])
    arcs = {pin: arc for (pin, _), arc in logic.arcs(cell.inputs, {output: cell.functions[output]}).items()}
    for pin, arc in arcs.items():
        if arc.sense == "non_unate":
            raise StudyError(f"{cell.name} {pin} to {output} is non-unate, so no one direction of {pin} makes each "
                             "edge of the output, and the six-pattern table needs one")
        if len(arc.sides) != 1:
            raise StudyError(f"{cell.name} {pin} moves {output} in {len(arc.sides)} states of the other inputs, and "
                             "the six-pattern table needs exactly one sensitising state")
    switching = [pin for pin in cell.inputs if pin in arcs]
    if len(switching) < 2:
        raise StudyError(f"{cell.name}: only {switching} move {output}, and the table needs two or more inputs")

    # each input alone, then all together
    found = {}
    for edge in EDGES:
        rows = []
        direction = {pin: (1, 0) if (arcs[pin].sense == "positive_unate") != (edge == "rise") else (0, 1)
                     for pin in switching}
        for pin in reversed(switching):
            rows.append(Pattern(output, edge, ((pin, *direction[pin]),), arcs[pin].sides[0]))
        quiet = tuple((pin, 0) for pin in cell.inputs if pin not in arcs)
        rows.append(Pattern(output, edge, tuple((pin, *direction[pin]) for pin in switching), quiet))

        # check every row against the function
        for row in rows:
            before, after = logic.evaluate(tree, row.start()), logic.evaluate(tree, row.end())
            if (before, after) != ((0, 1) if edge == "rise" else (1, 0)):
                raise StudyError(f"{cell.name}: pattern {row.label(cell.inputs)} takes {output} from {before} to "
                                 f"{after}, not through a {edge}")
        found[edge] = rows
    return found


# decks

def waves(cell, pattern, slew, vdd, settings):
    """PWL text of every input of one pattern, and the end of its run."""
    found, end = {}, None
    moving = {name: (start, stop) for name, start, stop in pattern.moves}
    for pin in cell.inputs:
        if pin in moving:
            found[pin], end = benches.edge(slew, moving[pin][1] > moving[pin][0], vdd, settings)
        else:
            found[pin] = benches.held(dict(pattern.held).get(pin, 0), vdd)
    return found, end


def probes(cell, output):
    return [f"v({benches.node(pin)})" for pin in cell.inputs] + [f"v({benches.node(output)})"]


def deck(cell, corner, rows, netlist, options, settings, models="subset"):
    """One deck that runs every pattern of one output edge, one transient each."""
    title = f"{PREFIX}{cell.name} input patterns, {rows[0].output} {rows[0].edge} at {corner.name}"
    lines = benches.fixture(cell, corner, title, netlist, f"{options} {settings.options}", models, COMMAND)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"stop after {settings.max_points}"]
    for row in rows:
        inputs, end = waves(cell, row, settings.specify_slew, corner.vdd, settings)
        lines += benches.transient(cell, row.name(), inputs, settings.specify_load, end, probes(cell, row.output),
                                   settings)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_of(cell, corner, row, table, settings):
    """Delay of one pattern from the input's threshold crossing to the output's, with each level checked."""
    vdd = corner.vdd
    what = f"{cell.name} {row.label(cell.inputs)} at {corner.name}"
    time_values, output = table["time"], table[f"v({benches.node(row.output)})"]
    rising = row.edge == "rise"

    # check the inputs and the output before and after the edge
    for pin, start, end in row.moves:
        source = table[f"v({benches.node(pin)})"]
        measure.settled(source[:1], start * vdd, vdd, f"{what} ({pin} before its edge)", settings.settle)
        measure.settled(source, end * vdd, vdd, f"{what} ({pin})", settings.settle)
    measure.settled(output[:1], 0.0 if rising else vdd, vdd, f"{what} ({row.output} before the edge)",
                    settings.settle)
    measure.settled(output, vdd if rising else 0.0, vdd, f"{what} ({row.output})", settings.settle)

    # every switching input shares one ramp, so the first one times the edge
    pin, start, end = row.moves[0]
    return measure.delay(time_values, table[f"v({benches.node(pin)})"], output, vdd, end > start, rising, what,
                         settings.thresholds)


def run_edge(cell, corner, rows, netlist, options, settings, folder, log):
    """{pattern: delay in s} of the rows of one output edge at one corner, from one deck in its own folder."""
    name = f"{cell.name} {rows[0].output} {rows[0].edge} at {corner.name}"
    spice.run(name, folder, deck(cell, corner, rows, netlist, options, settings), log)
    found = {}
    for row in rows:
        table = spice.read_table(Path(folder) / f"{row.name()}.txt", probes(cell, row.output), name)
        try:
            found[row] = delay_of(cell, corner, row, table, settings)
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None
    return found


def measure_all(cell, corners, netlist, options, settings, out=STUDY_DIR, log=say):
    """{(corner, output, edge): {pattern: delay in s}}, one deck for each output edge and corner, run side by side."""
    tasks = {}
    for corner in corners:
        for output in cell.outputs:
            for edge, rows in patterns(cell, output).items():
                folder = Path(out) / cell.name / corner.name / f"{output}_{edge}"
                tasks[corner.name, output, edge] = functools.partial(run_edge, cell, corner, rows, netlist, options,
                                                                     settings, folder, log)

    # keep the order of the tasks, because the pool returns them as they finish
    found = spice.run_tasks(tasks)
    return {key: found[key] for key in tasks}


# picks

def fastest(delays, what, tolerance=TIE):
    """The inputs whose delay alone lies within tolerance of the least, from {pin: delay}; one pin unless a tie."""
    if not delays:
        raise StudyError(f"{what}: no input was measured alone")
    for pin, value in delays.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{what}: {pin} alone has a delay of {value!r}, which is no positive number")
    least = min(delays.values())
    return tuple(pin for pin, value in delays.items() if value <= least * (1 + tolerance))


def picks(cell, figures):
    """{(corner, output, edge): fastest inputs} from {(corner, output, edge): {pattern: delay}}."""
    found = {}
    for (corner, output, edge), rows in figures.items():
        alone = {row.pins[0]: value for row, value in rows.items() if row.alone}
        ordered = {pin: alone[pin] for pin in cell.inputs if pin in alone}
        found[corner, output, edge] = fastest(ordered, f"{cell.name} {output} {edge} at {corner}")
    return found


def late_input(found):
    """The one input that is fastest alone on every output edge and corner, or None."""
    chosen = set(found.values())
    if len(chosen) == 1:
        (pins,) = chosen
        if len(pins) == 1:
            return pins[0]
    return None


# stacks

def stacks(cell, output, kind="n"):
    """Every series chain of devices of one kind from the output to its rail, each listed from the output."""
    rail = "VGND" if kind == "n" else "VPWR"
    devices = [device for device in cell.devices if device.kind == kind]

    def touching(net):
        return [device for device in devices if net in (device.drain, device.source)]

    chains = []
    for first in touching(output):
        chain, net, device = [], output, first
        while True:
            chain.append(device)
            net = device.source if device.drain == net else device.drain
            if net == rail:
                break
            if net in cell.ports:
                raise StudyError(f"{cell.name}: the {kind}fet chain from {output} through {device.name} reaches the "
                                 f"port {net}, not {rail}")
            others = [other for other in touching(net) if other.name != device.name]
            if len(others) != 1:
                raise StudyError(f"{cell.name}: net {net} joins {len(others) + 1} {kind}fets, so the stack from "
                                 f"{output} is no series chain")
            device = others[0]
            if any(device.name == seen.name for seen in chain):
                raise StudyError(f"{cell.name}: the {kind}fet chain from {output} comes back to {device.name}")
        chains.append(chain)
    if not chains:
        raise StudyError(f"{cell.name}: no {kind}fet touches {output}")
    return chains


def next_to_output(cell, output, pin):
    """(the nfet that the pin gates, whether it is the one next to the output) in the stack from the output."""
    chains = [chain for chain in stacks(cell, output) if any(device.gate == pin for device in chain)]
    if len(chains) != 1:
        raise StudyError(f"{cell.name}: {pin} gates nfets in {len(chains)} stacks from {output}, not in one")
    gated = [device for device in chains[0] if device.gate == pin]
    if len(gated) != 1:
        raise StudyError(f"{cell.name}: {pin} gates {len(gated)} nfets of the stack from {output}, not one")
    return gated[0], gated[0].name == chains[0][0].name


# report

def rounded(found):
    """The figures as the report prints them, in ps to a tenth, so that a reader's picks are the study's own."""
    return {key: {row: round(value / PS, 1) for row, value in rows.items()} for key, rows in found.items()}


def stack_cells(cell, output, pins):
    """The nfet and the next-to-output entries of one pick."""
    if len(pins) != 1:
        return "-", "-"
    device, placed = next_to_output(cell, output, pins[0])
    return device.name, "yes" if placed else "no"


def late_sentence(late, corners):
    if late is None:
        return (f"No input is the fastest alone on every edge at {' and '.join(corners)}, so none is named for "
                "late-arriving signals.")
    return f"The input for late-arriving signals is {late}."


def render(cell, command, source, corners, figures, settings):
    """Markdown of the table of every corner and the fastest input of each edge, from figures in ps."""
    found = picks(cell, figures)
    outputs = ", ".join(cell.outputs)
    functions = ", ".join(f"{output} = {text}" for output, text in cell.functions.items())
    lines = [
        f"<!-- Generated by {command}; do not edit -->",
        f"# {cell.name} input patterns",
        "",
        f"This report gives the delay of {cell.name} for each input switching alone and for its inputs switching "
        f"together, and names the input that moves {outputs} fastest on its own.",
        "",
        f"Measured by `{command}` at {' and '.join(corners)} on {source}. Each switching input is driven by a "
        f"straight ramp whose slew is {settings.specify_slew / 1e-9:g} ns from "
        f"{settings.thresholds['slew_lower']:.0%} to {settings.thresholds['slew_upper']:.0%}, and {outputs} carries "
        f"{settings.specify_load / 1e-15:g} fF, which is the characteriser's specify point. An input that does not "
        f"switch is held at the level that lets the others move the output, as the function {functions} gives it. "
        f"The delay runs from the {settings.thresholds['input']:.0%} crossing of the input edge, which every "
        f"switching input shares, to the {settings.thresholds['output']:.0%} crossing of the output. The rows take "
        f"the form of the table in the lecture \"{LECTURE}\", section \"Input Pattern Effects on Delay\".",
    ]
    for corner in corners:
        lines += ["", f"## {corner}", "", "| Output | Input pattern | Delay (ps) |", "|---|---|---|"]
        for (name, output, edge), rows in figures.items():
            if name == corner:
                lines += [f"| {output} {edge} | {row.label(cell.inputs)} | {value:.1f} |"
                          for row, value in rows.items()]
    lines += [
        "",
        "## Fastest input",
        "",
        f"An input is the fastest when its delay alone is the least of its edge, and inputs within {TIE:.0%} of the "
        f"least are counted as a tie. The last two columns give the fastest input's nfet and whether it is the one "
        f"next to the output in the series stack of the sizing table. The lecture's section \"Transistor ordering\" "
        "places the late-arriving input there.",
        "",
        "| Corner | Output | Fastest alone | Its nfet | Next to the output |",
        "|---|---|---|---|---|",
    ]
    for (corner, output, edge), pins in found.items():
        device, placed = stack_cells(cell, output, pins)
        lines.append(f"| {corner} | {output} {edge} | {' and '.join(pins)} | {device} | {placed} |")
    lines += ["", late_sentence(late_input(found), corners)]
    return "\n".join(lines) + "\n"


# reader

@dataclass
class Report:
    cell: str
    command: str
    netlist: str
    figures: dict       # (corner, output, edge): {pattern: ps}
    picks: dict         # (corner, output, edge): fastest inputs
    late: object        # the input for late-arriving signals, or None


def parse_label(cell, output, edge, text, where):
    """The pattern of one row's label, refusing one that is not in the lecture's form."""
    moves, held = {}, {}
    for term in text.split(", "):
        match = TERM.match(term.strip())
        if not match:
            raise StudyError(f"{where}: pattern {text!r} has the term {term!r}, which is no pin=level or pin=a->b")
        for pin in match[1].rstrip("=").split("="):
            if pin not in cell.inputs or pin in moves or pin in held:
                raise StudyError(f"{where}: pattern {text!r} names {pin} twice or as no input of {cell.name}")
            if match[3] is None:
                held[pin] = int(match[2])
            else:
                moves[pin] = (int(match[2]), int(match[3]))
    return Pattern(output, edge, tuple((pin, *moves[pin]) for pin in cell.inputs if pin in moves),
                   tuple((pin, held[pin]) for pin in cell.inputs if pin in held))


def table_rows(lines, header, where):
    """The cells of each row of the one markdown table in lines, with its header checked."""
    rows = [line.strip() for line in lines if line.strip().startswith("|")]
    if len(rows) < 2 or rows[0] != header or not re.fullmatch(r"\|(-+\|)+", rows[1]):
        raise StudyError(f"{where}: no table headed {header!r}")
    found = []
    for line in rows[2:]:
        match = ROW.match(line)
        if not match:
            raise StudyError(f"{where}: unparsed line {line!r}")
        cells = [cell.strip() for cell in match[1].split("|")]
        if len(cells) != header.count("|") - 1:
            raise StudyError(f"{where}: line {line!r} has {len(cells)} cells, and the table has "
                             f"{header.count('|') - 1} columns")
        found.append(cells)
    return found


def sections(text, where):
    """{heading: lines} of the level-two sections, and the lines before the first."""
    found, current, head = {}, None, []
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            if current in found:
                raise StudyError(f"{where}: section {current!r} appears twice")
            found[current] = []
        elif current is None:
            head.append(line)
        else:
            found[current].append(line)
    return head, found


def read_report(path, cell, corners=CORNERS):
    """The figures, picks and late-arriving input of a committed report, each checked against the cell's function."""
    path = Path(path)
    where = f"input-pattern report {path}"
    try:
        text = path.read_text()
    except OSError as reason:
        raise StudyError(f"{where} cannot be read: {reason}") from None
    head, found = sections(text, where)

    # check the header and read the command and netlist
    first = head[0] if head else ""
    match = re.fullmatch(rf"<!-- Generated by ({re.escape(COMMAND)} {re.escape(cell.name)}(?: .*)?); do not edit -->",
                         first)
    if not match:
        raise StudyError(f"{where}: the first line does not name {COMMAND} {cell.name}")
    command = match[1]
    netlist = re.search(r"on (?:the )?(?:\w+ )?netlist `([^`]+)`", "\n".join(head))
    if not netlist:
        raise StudyError(f"{where} names no netlist")

    # read each corner's table, and hold its rows to the cell's patterns
    expected = {(output, edge): set(rows) for output in cell.outputs
                for edge, rows in patterns(cell, output).items()}
    figures = {}
    for corner in corners:
        if corner not in found:
            raise StudyError(f"{where} has no section {corner}")
        for output_edge, label, value in table_rows(found[corner], "| Output | Input pattern | Delay (ps) |",
                                                    f"{where}, {corner}"):
            parts = output_edge.split()
            if len(parts) != 2 or parts[0] not in cell.outputs or parts[1] not in EDGES:
                raise StudyError(f"{where}, {corner}: {output_edge!r} is no output edge of {cell.name}")
            row = parse_label(cell, *parts, label, f"{where}, {corner}")
            try:
                delay = float(value)
            except ValueError:
                raise StudyError(f"{where}, {corner}: {label} has the delay {value!r}, which is no number") from None
            rows = figures.setdefault((corner, *parts), {})
            if row in rows:
                raise StudyError(f"{where}, {corner}: {output_edge} {label} appears twice")
            rows[row] = delay
        for (output, edge), wanted in expected.items():
            if set(figures.get((corner, output, edge), {})) != wanted:
                raise StudyError(f"{where}, {corner}: the rows of {output} {edge} are not the "
                                 f"{len(wanted)} patterns of {cell.functions[output]}")

    # recompute the picks, and hold the report's own to them
    chosen = picks(cell, figures)
    if "Fastest input" not in found:
        raise StudyError(f"{where} has no section Fastest input")
    stated = {}
    for corner, output_edge, pins, device, placed in table_rows(
            found["Fastest input"], "| Corner | Output | Fastest alone | Its nfet | Next to the output |",
            f"{where}, Fastest input"):
        key = (corner, *output_edge.split())
        if key in stated:
            raise StudyError(f"{where}: {corner} {output_edge} appears twice under Fastest input")
        stated[key] = (tuple(pins.split(" and ")), device, placed)
    wanted = {key: (pins, *stack_cells(cell, key[1], pins)) for key, pins in chosen.items()}
    if stated != wanted:
        raise StudyError(f"{where}: the fastest inputs {stated} are not those of its figures, {wanted}")
    late = late_input(chosen)
    if late_sentence(late, corners) not in found["Fastest input"]:
        raise StudyError(f"{where} does not end by naming {late or 'no input'} for late-arriving signals")
    return Report(cell.name, command, netlist[1], figures, chosen, late)


# command

def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(tech.ROOT)) if path.is_relative_to(tech.ROOT) else str(path)


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Tabulate a cell's delay for each input switching "
                                                               "alone and for its inputs switching together.")
    parser.add_argument("cell")
    parser.add_argument("report", nargs="?", help="report file (default: the committed one)")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", metavar="PATH", help="netlist to simulate (default: the one that signoff "
                                                          "extract writes)")
    source.add_argument("--schematic", action="store_true", help="simulate the sizing table's devices with "
                                                                 "end-column junctions and no wiring")
    return parser.parse_args(argv)


def main(argv=None, out=STUDY_DIR, extracted=EXTRACTED_DIR):
    args = arguments(argv)
    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = used.ru_utime + used.ru_stime
    rules = tech.load()
    table = sizing.load(rules=rules)
    if args.cell not in table:
        raise StudyError(f"{args.cell} is no cell of the sizing table")
    cell = table[args.cell]
    settings = char_settings.load()
    options = spice.read_options()
    known = spice.read_corners()
    missing = [name for name in CORNERS if name not in known]
    if missing:
        raise StudyError(f"the sign-off limits name no corner {', '.join(missing)}")
    corners = [known[name] for name in CORNERS]
    for output in cell.outputs:
        patterns(cell, output)

    # pick the netlist
    command = f"{COMMAND} {cell.name}"
    if args.schematic:
        netlist = Path(out) / cell.name / "schematic" / f"{PREFIX}{cell.name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(subcircuit(cell, end_column(rules), COMMAND))
        command += " --schematic"
        source = (f"the schematic netlist `{display(netlist)}`, which this command writes from the sizing table with "
                  "the junctions of the PCell's end column on every device and no wiring")
    elif args.netlist:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise StudyError(f"netlist {netlist} is missing")
        command += f" --netlist {args.netlist}"
        source = f"the netlist `{display(netlist)}`"
    else:
        netlist = netlist_path(cell, extracted)
        source = f"the extracted netlist `{display(netlist)}`, which `signoff extract` writes"
    say(f"{cell.name} on {display(netlist)} at {', '.join(CORNERS)}, slew {settings.specify_slew / 1e-9:g} ns, "
        f"load {settings.specify_load / 1e-15:g} fF")

    # write each model subset once, before the runs share it
    for process in sorted({corner.process for corner in corners}):
        spice.write_subset(process)

    # run every output edge at every corner
    figures = rounded(measure_all(cell, corners, netlist, options, settings, out, say))
    for (corner, output, edge), rows in figures.items():
        say(f"{corner} {output} {edge}: " + ", ".join(f"{row.label(cell.inputs)} {value:.1f} ps"
                                                      for row, value in rows.items()))
    for (corner, output, edge), pins in picks(cell, figures).items():
        device, placed = stack_cells(cell, output, pins)
        say(f"{corner} {output} {edge}: fastest alone {' and '.join(pins)}, nfet {device}, next to {output} {placed}")

    # write the report
    path = Path(args.report) if args.report else report_path(cell.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(cell, command, source, CORNERS, figures, settings))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"the ngspice runs used {used.ru_utime + used.ru_stime - spent:.2f} CPU s")
    say(f"wrote {path} in {time.monotonic() - start:.1f} s on {spice.workers()} cores")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, tech.RuleError, CharError, measure.MeasureError, char_settings.SettingsError,
            StudyError) as error:
        print(f"input_pattern: error: {error}", file=sys.stderr)
        sys.exit(1)
