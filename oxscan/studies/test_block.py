"""Test block report"""

import json
import math
import re
import sys
from collections import Counter, namedtuple
from pathlib import Path

from oxscan import sta, tech
from oxscan.char import liberty

COMMAND = "python3 -m oxscan.studies.test_block"
DESIGN = "oxscan_test_block"
NICKNAME = "test_block"
# where ORFS leaves its logs and metrics under the block's WORK_HOME
LOGS = Path("orfs") / "logs" / "oxscan" / NICKNAME / "base"
LIB_DIR = tech.ROOT / "lib"
LEF_DIR = tech.ROOT / "build" / "lef"
PLATFORM = tech.ROOT / "flow" / "platform" / "config.mk"
# report_checks and report_check_types print 4 digits here, so a pick and OpenSTA's own line agree to half
# the last one
DIGITS = 4
HALF_DIGIT = 0.5 * 10 ** -DIGITS
AGREE_NS = HALF_DIGIT
STA_TIMEOUT_S = 300
CHECKS = (("max", "setup"), ("min", "hold"))

# design rules: the Liberty's name, OpenSTA's check, the title and value column of its table, and the unit
DesignRule = namedtuple("DesignRule", "name check title column unit")
RULES = (
    DesignRule("max_transition", "max_slew", "max slew", "Slew", "ns"),
    DesignRule("max_capacitance", "max_capacitance", "max capacitance", "Cap", "pF"),
    DesignRule("max_fanout", "max_fanout", "max fanout", "Fanout", ""),
)
RuleRow = namedtuple("RuleRow", "pin limit value slack violated")
RuleResult = namedtuple("RuleResult", "count worst own")


class BlockReportError(RuntimeError):
    """A flow result that is missing, unread or out of its bound, named in the message."""


def _text(path, what):
    try:
        return Path(path).read_text()
    except OSError as reason:
        raise BlockReportError(f"{what} {path} cannot be read: {reason}") from None


# Read the placed instances
def read_components(path):
    """{master: instances} of the COMPONENTS section of a DEF file, held to the count that the section declares."""
    text = _text(path, "the routed DEF")
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS", text, re.S | re.M)
    if not match:
        raise BlockReportError(f"{path}: no COMPONENTS section")
    declared, body = int(match.group(1)), match.group(2)
    counts = Counter()
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        words = statement.split()
        if len(words) < 3 or words[0] != "-" or words[2].startswith("+"):
            raise BlockReportError(f"{path}: unread component statement {statement[:80]!r}")
        counts[words[2]] += 1
    if sum(counts.values()) != declared:
        raise BlockReportError(f"{path}: COMPONENTS declares {declared} instances and lists {sum(counts.values())}")
    return dict(counts)


def row_cells(lef_dir=LEF_DIR):
    """Names of the macros of CLASS CORE in the LEF files of a folder: the library's row cells."""
    names = []
    paths = sorted(Path(lef_dir).glob("*.lef"))
    if not paths:
        raise BlockReportError(f"{lef_dir} holds no LEF file")
    for path in paths:
        text = _text(path, "the LEF file")
        macros = re.findall(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.S | re.M)
        if not macros:
            raise BlockReportError(f"{path}: no MACRO")
        for name, body in macros:
            kind = re.search(r"^\s*CLASS\s+(\w+)", body, re.M)
            if not kind:
                raise BlockReportError(f"{path}: MACRO {name} has no CLASS")
            if kind.group(1) == "CORE":
                names.append(name)
    return names


def constants(path):
    """The lines of a Verilog netlist that tie a pin to a constant instead of a conb_1."""
    text = _text(path, "the routed netlist")
    return [line.strip() for line in text.splitlines() if re.search(r"\d*'[bB][01xXzZ]", line)]


def read_synthesis(path, library):
    """{master: instances} of the netlist that flow/synth.tcl wrote, from the statistics that Yosys wrote beside it
    as JSON, refusing a master that is not a cell of the Liberty."""
    text = _text(path, "the synthesis statistics")
    try:
        counts = json.loads(text)["design"]["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as reason:
        raise BlockReportError(f"{path}: no cell count by type ({reason})") from None
    if not isinstance(counts, dict) or not counts:
        raise BlockReportError(f"{path}: the synthesised netlist holds no cell")
    cells = {cell.name for cell in library.all("cell")}
    for master, count in counts.items():
        if master not in cells:
            raise BlockReportError(f"{path}: the synthesised netlist holds {master}, which is not a cell of the "
                                   "library")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise BlockReportError(f"{path}: unread count {count!r} of {master}")
    return counts


def unused(counts, cells):
    """The row cells that the block does not use."""
    return [cell for cell in cells if counts.get(cell, 0) == 0]


# Read the flow's metrics and logs
def read_metrics(path, keys):
    """{key: value} from an ORFS metrics file, refusing a missing key or one that is not a finite number."""
    text = _text(path, "the flow's metrics file")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as reason:
        raise BlockReportError(f"{path} is not JSON: {reason}") from None
    if not isinstance(metrics, dict):
        raise BlockReportError(f"{path} holds no table of metrics")
    found = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BlockReportError(f"{path} has no finite number {key}")
        found[key] = value
    return found


def read_pin_access(path):
    """(pins with no access point, pins) that the detailed router's pin access step reports in its log."""
    text = _text(path, "the detailed-route log")
    found = {}
    for key in ("stdCellPinNoAp", "stdCellPinCnt"):
        values = re.findall(rf"^#{key}\s*=\s*(\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise BlockReportError(f"{path} reports #{key} {len(values)} times, not once")
        found[key] = int(values[0])
    return found["stdCellPinNoAp"], found["stdCellPinCnt"]


def read_threads(path):
    """The thread count that OpenROAD reports in a log."""
    values = re.findall(r"\[INFO ORD-0030\] Using (\d+) thread", _text(path, "the flow log"))
    if not values:
        raise BlockReportError(f"{path} does not say how many threads OpenROAD used")
    return int(values[0])


# Time the block
ENDPOINT = re.compile(r"^(\S+)(?: \(([^)]*)\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
PATH_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
MARK = "oxscan:"


def sta_script(corner, lib, block):
    """OpenSTA commands that time the routed block at one corner and print each table after a mark."""
    lines = [
        f"read_liberty {lib}",
        f"read_verilog {block / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_sdc {block / '6_final.sdc'}",
        f"read_spef {block / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
    ]
    for delay, check in CHECKS:
        lines += [
            f'puts "{MARK} {check} endpoints"',
            f"report_checks -path_delay {delay} -format end -group_path_count 100000 -endpoint_path_count 1 "
            f"-digits {DIGITS}",
            f'puts "{MARK} {check} path"',
            f"report_checks -path_delay {delay} -digits {DIGITS}",
        ]
    for rule in RULES:
        lines += [
            f'puts "{MARK} {rule.name} violators"',
            f"report_check_types -{rule.check} -violators -digits {DIGITS}",
            f'puts "{MARK} {rule.name} worst"',
            f"report_check_types -{rule.check} -digits {DIGITS}",
            f'puts "{MARK} {rule.name} count"',
            f"puts [sta::{rule.check}_violation_count]",
        ]
    lines += [
        CLOCK_WALK,
        f'puts "{MARK} clock tree"',
        "foreach clock [all_clocks] {",
        '  puts "clock [get_name $clock]"',
        "  foreach source [get_property $clock sources] {",
        "    oxscan_clock_tree [get_nets [get_full_name $source]] 1",
        "  }",
        "}",
        f'puts "{MARK} clock latency"',
        f"report_clock_latency -digits {DIGITS}",
        f'puts "{MARK} clock skew setup"',
        f"report_clock_skew -digits {DIGITS}",
        f'puts "{MARK} clock skew hold"',
        f"report_clock_skew -hold -digits {DIGITS}",
    ]
    lines.append(f'puts "{MARK} end"')
    return "\n".join(lines) + "\n"


# Print each cell of the clock network with its level, and each register clock pin with the arrival of the
# rising edge, which is its insertion delay, since the clock's edge is at 0 and it has no source latency.
CLOCK_WALK = """\
set oxscan_registers [dict create]
foreach register [all_registers] {
  dict set oxscan_registers [get_full_name $register] 1
}
proc oxscan_clock_tree {net level} {
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] != "input" } {
      continue
    }
    set instance [get_cells -of_objects $pin]
    if { [dict exists $::oxscan_registers [get_full_name $instance]] } {
      puts "sink [get_full_name $pin] [format %.6f [get_property $pin arrival_max_rise]]"
      continue
    }
    puts "buffer [get_full_name $instance] [get_property $instance ref_name] $level"
    foreach output [get_pins -of_objects $instance -filter "direction == output"] {
      set next [get_nets -quiet -of_objects $output]
      if { $next != "" } {
        oxscan_clock_tree $next [expr {$level + 1}]
      }
    }
  }
}"""


def sections(text, source, names):
    """{name: text} of the parts of an OpenSTA log between the marks that sta_script prints, of which the names
    given must be there."""
    parts = re.split(rf"^{MARK} (.+)$", text, flags=re.M)
    found = {parts[i].strip(): parts[i + 1] for i in range(1, len(parts) - 1, 2)}
    if "end" not in found:
        raise BlockReportError(f"{source}: OpenSTA stopped before its last table")
    for name in names:
        if name not in found:
            raise BlockReportError(f"{source}: no {name} table")
    return found


def endpoint_slacks(text, source):
    """[(endpoint, slack in ns)] of a report_checks -format end table; every other line must be its frame."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line or set(line) == {"-"} or line.startswith(("max_delay/", "min_delay/", "Required", "Endpoint")):
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise BlockReportError(f"{source}: unread endpoint line {line!r}")
        rows.append((match.group(1), float(match.group(5))))
    if not rows:
        raise BlockReportError(f"{source}: the endpoint table is empty")
    return rows


def worst(rows, source):
    """The (endpoint, slack) of least slack."""
    if not rows:
        raise BlockReportError(f"{source}: no endpoint to pick the worst slack from")
    return min(rows, key=lambda row: row[1])


def path_slack(text, source):
    """The slack of OpenSTA's own worst path report."""
    values = PATH_SLACK.findall(text)
    if len(values) != 1:
        raise BlockReportError(f"{source}: the path report holds {len(values)} slack lines, not one")
    return float(values[0][0])


def corner_timing(text, source):
    """{check: (endpoint, worst slack, OpenSTA's own path slack)} from one corner's OpenSTA log."""
    found = sections(text, source, [f"{check} {part}" for _, check in CHECKS for part in ("endpoints", "path")])
    timing = {}
    for _, check in CHECKS:
        endpoint, slack = worst(endpoint_slacks(found[f"{check} endpoints"], f"{source} {check}"), source)
        own = path_slack(found[f"{check} path"], f"{source} {check}")
        if abs(own - slack) > AGREE_NS:
            raise BlockReportError(f"{source}: the worst {check} slack picked, {slack} ns at {endpoint}, is not "
                                   f"that of OpenSTA's report_checks, {own} ns")
        timing[check] = (endpoint, slack, own)
    return timing


# Check the design rules
NUMBER = r"(-?\d+(?:\.\d+)?)"
RULE_ROW = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")


def rule_rows(text, rule, source):
    """[RuleRow] of a report_check_types table; every other line must be its frame, and each row must add up."""
    rows, header = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or set(line) == {"-"} or line == rule.title:
            continue
        if line.split() == ["Pin", "Limit", rule.column, "Slack"]:
            header = True
            continue
        match = RULE_ROW.match(line)
        if not match:
            raise BlockReportError(f"{source}: unread {rule.name} line {line!r}")
        pin, limit, value, slack, verdict = match.groups()
        row = RuleRow(pin, float(limit), float(value), float(slack), verdict == "VIOLATED")

        # hold each row to its own sum and verdict, because a shifted column would still parse
        if abs(row.limit - row.value - row.slack) > 3 * HALF_DIGIT + 1e-9:
            raise BlockReportError(f"{source}: the {rule.name} line of {pin} does not add up: limit {limit}, "
                                   f"value {value}, slack {slack}")
        if (row.slack > 0) if row.violated else (row.slack < 0):
            raise BlockReportError(f"{source}: {pin} is marked {verdict} with a {rule.name} slack of {slack}")
        rows.append(row)
    if rows and not header:
        raise BlockReportError(f"{source}: the {rule.name} table has no header")
    return rows


def violation_count(text, rule, source):
    """The count that OpenSTA prints for a rule."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise BlockReportError(f"{source}: the {rule.name} count is not one whole number: {text.strip()[:80]!r}")
    return int(words[0])


def worst_row(rows, source):
    """The row of least slack: the furthest over its limit."""
    if not rows:
        raise BlockReportError(f"{source}: no pin to pick the worst from")
    return min(rows, key=lambda row: row.slack)


def corner_rules(text, source, fanout_set):
    """{rule name: RuleResult, or None for a max_fanout that the Liberty sets on no cell of the block} from one
    corner's log."""
    names = [f"{rule.name} {part}" for rule in RULES for part in ("violators", "worst", "count")]
    found = sections(text, source, names)
    results = {}
    for rule in RULES:
        where = f"{source} {rule.name}"
        violators = rule_rows(found[f"{rule.name} violators"], rule, where)
        own = rule_rows(found[f"{rule.name} worst"], rule, where)
        count = violation_count(found[f"{rule.name} count"], rule, where)
        for row in violators:
            if not row.violated:
                raise BlockReportError(f"{where}: OpenSTA lists {row.pin}, which meets its limit, among the "
                                       "violators")
        if len(violators) != count:
            raise BlockReportError(f"{where}: OpenSTA lists {len(violators)} violators and counts {count}")

        # no max_fanout on any cell of the block
        if rule.name == "max_fanout" and not fanout_set:
            if violators or own:
                pin = (own or violators)[0].pin
                raise BlockReportError(f"{where}: the Liberty sets no max_fanout on a cell of the block, yet "
                                       f"OpenSTA holds {pin} to one")
            results[rule.name] = None
            continue

        if len(own) != 1:
            raise BlockReportError(f"{where}: OpenSTA's own report gives {len(own)} worst pins, not one")
        own = own[0]

        # OpenSTA leaves out of its violators a net that is less than 1e-15 in SI units over its limit (1 fF
        # for max_capacitance), while its own report of the worst pin marks it VIOLATED. Stop on that, rather
        # than report none over.
        if not violators:
            if own.violated:
                raise BlockReportError(f"{where}: OpenSTA marks {own.pin} VIOLATED ({own.value} against "
                                       f"{own.limit}) and lists no violator")
            worst = own
        else:
            worst = worst_row(violators, where)
            if abs(worst.slack - own.slack) > HALF_DIGIT or abs(worst.value - own.value) > HALF_DIGIT:
                raise BlockReportError(f"{where}: the worst picked, {worst.value} at {worst.pin}, is not that of "
                                       f"OpenSTA's report_check_types, {own.value} at {own.pin}")
        results[rule.name] = RuleResult(count, worst, own)
    return results


# Read the clock tree
ClockTree = namedtuple("ClockTree", "clock buffers sinks")
ClockResult = namedtuple("ClockResult", "tree least greatest skew latency setup hold")
TREE_LINE = re.compile(r"^(?:clock (\S+)|buffer (\S+) (\S+) (\d+)|sink (\S+) (-?\d+\.\d+))$")
LATENCY_LINE = re.compile(rf"^{NUMBER}\s+{NUMBER} latency$")
SPREAD_LINE = re.compile(rf"^{NUMBER} skew$")
# the sinks' arrivals are printed to 6 digits and the latency report to DIGITS
ROUNDING_NS = HALF_DIGIT + 0.5e-6


def clock_tree(text, source):
    """ClockTree of the walk that sta_script prints: the clock, [(instance, master, level)] and
    [(pin, insertion delay in ns)]."""
    clocks, buffers, sinks = [], [], []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = TREE_LINE.match(line)
        if not match:
            raise BlockReportError(f"{source}: unread clock tree line {line!r}")
        clock, instance, master, level, pin, arrival = match.groups()
        if clock:
            clocks.append(clock)
        elif instance:
            buffers.append((instance, master, int(level)))
        else:
            sinks.append((pin, float(arrival)))
    if len(clocks) != 1:
        raise BlockReportError(f"{source}: the clock tree names {len(clocks)} clocks, not one")
    if not sinks:
        raise BlockReportError(f"{source}: the clock {clocks[0]} reaches no register")
    return ClockTree(clocks[0], buffers, sinks)


def least_and_greatest(sinks, source):
    """The (pin, insertion delay) of the earliest and of the latest sink."""
    if not sinks:
        raise BlockReportError(f"{source}: no sink to pick the insertion delay from")
    return min(sinks, key=lambda sink: sink[1]), max(sinks, key=lambda sink: sink[1])


def clock_latency(text, source):
    """(least, greatest, skew) in ns of the rising edge in OpenSTA's report_clock_latency."""
    block = text.split("rise -> rise", 1)
    if len(block) != 2:
        raise BlockReportError(f"{source}: report_clock_latency gives no rising edge")
    block = block[1].split("fall -> fall", 1)[0]
    latency = [LATENCY_LINE.match(line.strip()) for line in block.splitlines()]
    spread = [SPREAD_LINE.match(line.strip()) for line in block.splitlines()]
    latency, spread = [m for m in latency if m], [m for m in spread if m]
    if len(latency) != 1 or len(spread) != 1:
        raise BlockReportError(f"{source}: report_clock_latency holds {len(latency)} latency and {len(spread)} "
                               "skew lines for the rising edge, not one each")
    return float(latency[0].group(1)), float(latency[0].group(2)), float(spread[0].group(1))


def clock_skew(text, check, source):
    """The skew in ns that OpenSTA's report_clock_skew gives for setup or hold."""
    values = re.findall(rf"^\s*{NUMBER} {check} skew\s*$", text, re.M)
    if len(values) != 1:
        raise BlockReportError(f"{source}: report_clock_skew holds {len(values)} {check} skew lines, not one")
    return float(values[0])


def tree_cells(path=PLATFORM):
    """The cells that the platform gives clock tree synthesis (CTS_BUF_LIST)."""
    values = re.findall(r"^export CTS_BUF_LIST\s*=\s*(.*)$", _text(path, "the flow's platform"), re.M)
    if len(values) != 1 or not values[0].split():
        raise BlockReportError(f"{path} does not give CTS_BUF_LIST once")
    return values[0].split()


def corner_clock(text, source, allowed=None):
    """ClockResult from one corner's OpenSTA log: the tree, the least and greatest insertion delay, their
    difference, and OpenSTA's own latency spread and setup and hold skew beside them."""
    allowed = tree_cells() if allowed is None else allowed
    found = sections(text, source, ["clock tree", "clock latency", "clock skew setup", "clock skew hold"])
    tree = clock_tree(found["clock tree"], f"{source} clock tree")
    if not tree.buffers:
        raise BlockReportError(f"{source}: the clock {tree.clock} reaches its registers through no buffer")
    for instance, master, _ in tree.buffers:
        if master not in allowed:
            raise BlockReportError(f"{source}: the clock tree holds {instance} ({master}), and clock tree "
                                   f"synthesis is given only {', '.join(allowed)}")
    least, greatest = least_and_greatest(tree.sinks, source)
    skew = greatest[1] - least[1]

    # hold the pick to OpenSTA's own spread of the sinks, which a pair of registers with a path can only meet
    latency = clock_latency(found["clock latency"], f"{source} clock latency")
    own = (least[1], greatest[1], skew)
    if any(abs(mine - theirs) > ROUNDING_NS for mine, theirs in zip(own, latency)):
        raise BlockReportError(f"{source}: the insertion delays picked, {least[1]} to {greatest[1]} ns, are not "
                               f"those of OpenSTA's report_clock_latency, {latency[0]} to {latency[1]} ns")
    setup = clock_skew(found["clock skew setup"], "setup", f"{source} clock skew")
    hold = clock_skew(found["clock skew hold"], "hold", f"{source} clock skew")
    for check, value in (("setup", setup), ("hold", hold)):
        if abs(value) > skew + ROUNDING_NS:
            raise BlockReportError(f"{source}: report_clock_skew gives a {check} skew of {value} ns, more than "
                                   f"the {skew:.6f} ns between the earliest and the latest sink")
    return ClockResult(tree, least, greatest, skew, latency, setup, hold)


def sets_max_fanout(library):
    """Whether a Liberty library group, or any group in it, sets max_fanout or default_max_fanout."""
    groups = [library.group]
    while groups:
        group = groups.pop()
        if any(attribute.name in ("max_fanout", "default_max_fanout") for attribute in group.attributes):
            return True
        groups += group.groups
    return False


def fanout_limited(library, netlist):
    """Whether the Liberty holds a cell that the netlist instantiates to a max_fanout, by a pin's own limit or
    the library's default."""
    if any(attribute.name == "default_max_fanout" for attribute in library.group.attributes):
        return True
    text = _text(netlist, "the block's netlist")
    return any(sets_max_fanout(cell) for cell in library.all("cell")
               if re.search(rf"^\s*{re.escape(cell.name)}\s", text, re.M))


def run_sta(corner, lib, block):
    """Time the block and check its design rules at one corner with OpenSTA; the log is kept in the block's
    folder."""
    script = block / f"sta_{corner}.tcl"
    try:
        output = sta.run(script, sta_script(corner, lib, block), STA_TIMEOUT_S)
    except sta.StaError as error:
        raise BlockReportError(str(error)) from None
    fanout_set = fanout_limited(liberty.read(lib), block / "6_final.v")
    log = script.with_suffix(".log").name
    return {"timing": corner_timing(output, log), "rules": corner_rules(output, log, fanout_set), "output": output,
            "log": log}


def corners(lib_dir=LIB_DIR):
    """{corner: Liberty path} of the project's committed Liberty files."""
    found = {path.stem.removeprefix("oxscan__"): path for path in sorted(Path(lib_dir).glob("oxscan__*.lib"))}
    if not found:
        raise BlockReportError(f"{lib_dir} holds no Liberty file")
    return found


# Write the report
def read_block(block, lef_dir=LEF_DIR, lib_dir=LIB_DIR):
    """Every figure of the report, from a block folder that `make block` wrote."""
    block = Path(block)
    logs = block / LOGS
    counts = read_components(block / "6_final.def")
    cells = row_cells(lef_dir)
    missing = unused(counts, cells)
    if missing:
        raise BlockReportError(f"the block uses no {', '.join(missing)}: every row cell must be placed in it")
    tied = constants(block / "6_final.v")
    if tied:
        raise BlockReportError(f"the routed netlist ties {len(tied)} pins to a constant, where conb_1 must drive "
                               f"them: {tied[0]}")
    route = read_metrics(logs / "5_2_route.json", ("detailedroute__route__drc_errors",
                                                  "detailedroute__route__wirelength"))
    final = read_metrics(logs / "6_report.json", ("finish__design__core__area",))
    violations = int(route["detailedroute__route__drc_errors"])
    if violations:
        raise BlockReportError(f"detailed routing left {violations} violations")
    no_access, pins = read_pin_access(logs / "5_2_route.log")
    if no_access:
        raise BlockReportError(f"the detailed router found no access point for {no_access} of {pins} pins")
    libs = corners(lib_dir)
    library = liberty.read(next(iter(libs.values())))
    synthesised = read_synthesis(block / "synth.json", library)
    areas = {cell: library.one("cell", cell).number("area") for cell in counts}
    runs = {corner: run_sta(corner, lib, block) for corner, lib in libs.items()}
    return {
        "counts": counts,
        "synthesised": synthesised,
        "areas": areas,
        "core_area": final["finish__design__core__area"],
        "wire_length": route["detailedroute__route__wirelength"],
        "violations": violations,
        "no_access": no_access,
        "pins": pins,
        "threads": read_threads(logs / "5_2_route.log"),
        "timing": {corner: run["timing"] for corner, run in runs.items()},
        "rules": {corner: run["rules"] for corner, run in runs.items()},
        "clock": clock_corners({corner: corner_clock(run["output"], run["log"]) for corner, run in runs.items()}),
    }


def clock_corners(results):
    """{corner: ClockResult}, refusing corners whose trees differ, since every corner times one netlist."""
    trees = {(result.tree.clock, tuple(result.tree.buffers)) for result in results.values()}
    if len(trees) != 1:
        raise BlockReportError(f"the clock trees of {', '.join(results)} differ")
    return results


def utilisation(counts, areas, core_area, fills):
    """The share of the core that cells other than fill cover."""
    placed = sum(counts[cell] * areas[cell] for cell in counts if cell not in fills)
    return placed / core_area


def render(figures, fills=("oxscan__fill_1", "oxscan__fill_4")):
    counts, areas = figures["counts"], figures["areas"]
    lines = [
        f"<!-- Generated by {COMMAND} from the results of make block; do not edit -->",
        "# Test block",
        "",
        f"The block {DESIGN} (flow/test_block.v), built by `make block` with OpenROAD-flow-scripts on "
        f"{figures['threads']} threads and timed by OpenSTA with the project's Liberty and the SPEF that OpenRCX "
        "extracted from the routed block.",
        "",
        "The resizer repairs slew and load and clock tree synthesis builds the clock, each from buf_2 alone, and "
        "the flow stops where a row cell has no instance after CTS (every cell but fill) or after fill (all).",
        "",
        "## Instances",
        "",
        "Yosys maps the behavioural RTL onto the library alone (flow/synth.tcl), and the synthesised count "
        "includes the cells that the RTL instantiates. The flow then adds taps, port and repair buffers, the "
        "clock tree, ties for each load and fill.",
        "",
        "| Master | Synthesised | Routed | Area routed (um2) |",
        "|---|---|---|---|",
    ]
    synthesised = figures["synthesised"]
    for cell in sorted(counts.keys() | synthesised.keys()):
        routed = counts.get(cell, 0)
        lines.append(f"| {cell} | {synthesised.get(cell, 0)} | {routed} | {routed * areas.get(cell, 0.0):.1f} |")
    lines.append(f"| all | {sum(synthesised.values())} | {sum(counts.values())} | "
                 f"{sum(counts[c] * areas[c] for c in counts):.1f} |")
    share = utilisation(counts, areas, figures["core_area"], fills)
    lines += [
        "",
        "## Layout",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Core area | {figures['core_area']:.1f} um2 |",
        f"| Utilisation, fill cells left out | {100 * share:.1f} % |",
        f"| Wire length after detailed routing | {figures['wire_length']:.0f} um |",
        f"| Detailed-route violations | {figures['violations']} |",
        f"| Pins with no access point | {figures['no_access']} of {figures['pins']} |",
        "",
        "## Timing",
        "",
        "The worst slack is picked from OpenSTA's endpoint table, and OpenSTA's own report_checks gives the "
        "same path's slack beside it.",
        "",
        "| Corner | Check | Worst slack (ns) | Endpoint | report_checks (ns) |",
        "|---|---|---|---|---|",
    ]
    for corner, timing in figures["timing"].items():
        for _, check in CHECKS:
            endpoint, slack, own = timing[check]
            lines.append(f"| {corner} | {check} | {slack:.3f} | {endpoint} | {own:.3f} |")
    lines += render_rules(figures["rules"])
    lines += render_clock(figures["clock"])
    return "\n".join(lines) + "\n"


def render_clock(results):
    tree = next(iter(results.values())).tree
    levels = Counter(level for _, _, level in tree.buffers)
    masters = sorted({master for _, master, _ in tree.buffers})
    lines = [
        "",
        "## Clock tree",
        "",
        f"Clock tree synthesis built the clock {tree.clock} from {len(tree.buffers)} {', '.join(masters)} in "
        f"{len(levels)} levels, which drive {len(tree.sinks)} register clock pins.",
        "",
        "| Level | Buffers |",
        "|---|---|",
    ]
    for level in sorted(levels):
        lines.append(f"| {level} | {levels[level]} |")
    lines += [
        "",
        "The insertion delay is the arrival of the rising clock edge at each register's clock pin, and the skew "
        "is the latest less the earliest. OpenSTA's report_clock_latency gives the same spread beside it. "
        "report_clock_skew gives the largest skew between two registers with a path between them, launch less "
        "capture, which cannot exceed the spread in size and is negative where the capturing clock is later.",
        "",
        "| Corner | Least insertion delay (ns) | Sink | Greatest insertion delay (ns) | Sink | Skew (ns) | "
        "report_clock_latency (ns) | report_clock_skew setup (ns) | report_clock_skew hold (ns) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        (early, least), (late, greatest) = result.least, result.greatest
        lines.append(f"| {corner} | {least:.4f} | {early} | {greatest:.4f} | {late} | {result.skew:.4f} | "
                     f"{result.latency[2]:.4f} | {result.setup:.4f} | {result.hold:.4f} |")
    return lines


def render_rules(rules):
    formats = {"max_transition": "{:.3f}", "max_capacitance": "{:.4f}", "max_fanout": "{:g}"}
    lines = [
        "",
        "## Design rules",
        "",
        "OpenSTA's report_check_types -violators lists the pins over their max_transition and the nets over "
        "their max_capacitance and max_fanout, each net named by the pin that drives it. The worst is the one "
        "of least slack in that list, and OpenSTA's own report_check_types gives its worst pin's value beside "
        "it. Where nothing is over, the worst is the pin closest to its limit.",
        "",
        "| Corner | Rule | Over | Worst | Value | Limit | report_check_types |",
        "|---|---|---|---|---|---|---|",
    ]
    unset = []
    for corner, results in rules.items():
        for rule in RULES:
            result = results[rule.name]
            if result is None:
                unset.append(corner)
                continue
            value = formats[rule.name]
            unit = f" ({rule.unit})" if rule.unit else ""
            worst = result.worst
            lines.append(f"| {corner} | {rule.name}{unit} | {result.count} | {worst.pin} | "
                         f"{value.format(worst.value)} | {value.format(worst.limit)} | "
                         f"{value.format(result.own.value)} |")
    if unset:
        lines += ["", f"The Liberty sets no max_fanout on a cell of the block at {' and '.join(unset)}, so no net "
                      "is held to a fanout there and none is counted."]
    return lines


def main(argv):
    if len(argv) != 2:
        print(f"usage: {COMMAND} BLOCK_DIR REPORT", file=sys.stderr)
        return 2
    block, out = Path(argv[0]), Path(argv[1])
    try:
        text = render(read_block(block))
    except (BlockReportError, liberty.LibertyError) as reason:
        print(f"test block report: {reason}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"test block report: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
