"""Flip-flop sizing by off devices"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from oxscan import sizing, spice, tech
from oxscan.cells import edff, sedff
from oxscan.char import settings as char_settings
from oxscan.char.common import CharError
from oxscan.char.sequential import flop_leakage
from oxscan.studies import gate_length
from oxscan.studies.cell_gate_length import bits, write_netlist
from oxscan.studies.gate_length import StudyError, corner_text, end_column, pico, study_corners
from oxscan.studies.off_devices import BAND, classify, single_currents

COMMAND = "python3 -m oxscan.studies.cell_sizing"
STUDY_DIR = tech.ROOT / "build" / "study" / "cell_sizing"
REPORT_DIR = tech.ROOT / "reports"

# drawn cells whose strips give the gate columns
COLUMNS = {"sedff_1": sedff.STRIPS, "edff_1": edff.STRIPS}

# devices widened for delay: the output and clock pfets, and the p strip of the select gate, whose series pfets
# (three in sedff_1, two in edff_1) pull db up when D falls
WIDENED = {"sedff_1": ("MPQ", "MPCK", "MPD", "MPDEB", "MPDE1", "MPFB", "MPSE1", "MPSI", "MPSEB"),
           "edff_1": ("MPQ", "MPCK", "MPD", "MPDEB", "MPDE1", "MPFB")}


def names(items):
    """Names joined as in a sentence: a, b and c."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def report_path(name):
    return REPORT_DIR / f"{name}_sizing.md"


def partners(name):
    """{device: the device of the other kind in its gate column} of a drawn cell."""
    found = {}
    for strip in COLUMNS[name].values():
        for low, high in zip(strip["devices"]["n"], strip["devices"]["p"]):
            found[low], found[high] = high, low
    return found


def measure(cell, corner, netlist, options, settings, folder, log=print):
    """(levels, A, {net: V}) of every state of a flip-flop at one corner, from the characteriser's own measure."""
    try:
        found = flop_leakage(cell, corner, netlist, settings, options, "subset", folder, COMMAND, log, voltages=True)
    except (CharError, spice.SpiceError) as error:
        raise StudyError(f"{cell.name} at {corner.name}: {error}") from None
    return [(levels, watts / corner.vdd, volts) for levels, watts, volts in found]


def classify_states(cell, corner, states):
    """{device: kind of each state}, in the order of the states."""
    found = {device.name: [] for device in cell.devices}
    for levels, _, volts in states:
        try:
            kinds = classify(cell.devices, volts, corner.vdd, BAND, cell.inputs)
        except StudyError as error:
            raise StudyError(f"{cell.name} at {corner.name} in state {bits(levels)}: {error}") from None
        for name, kind in kinds.items():
            found[name].append(kind)
    return found


def alone_counts(kinds):
    return {name: sum(kind == "alone" for kind in found) for name, found in kinds.items()}


def rule_lengths(devices, counts, pairs, single, stacked):
    """{device: L} that the rule gives each device from its counts of states alone at every corner judged.

    A column that holds a device that leaks alone in some state at some corner takes single, inv_1's pick. A column
    of two devices that never leak alone takes stacked, the pick for off stacks. A device that never leaks alone
    must have its column partner named in pairs.
    """
    alone = {name for found in counts.values() for name, count in found.items() if count}
    wanted = {}
    for device in devices:
        if device.name in alone:
            wanted[device.name] = single
            continue
        partner = pairs.get(device.name)
        if partner is None:
            raise StudyError(f"{device.name} never leaks alone, and no column partner is given for it")
        if partner not in {each.name for each in devices}:
            raise StudyError(f"{device.name}'s column partner {partner} is not a device of the cell")
        wanted[device.name] = single if partner in alone else stacked
    return wanted


def check_lengths(devices, wanted):
    """Refuse a sizing table whose lengths differ from the rule's; returns the devices that the rule shortens."""
    wrong = [f"{device.name} at L = {device.l:.2f} um against {wanted[device.name]:.2f} um"
             for device in devices if abs(device.l - wanted[device.name]) > 1e-9]
    if wrong:
        raise StudyError(f"the sizing table breaks the column rule: {'; '.join(wrong)}")
    return [device.name for device in devices if wanted[device.name] < max(wanted.values())]


def alone_sums(states, kinds, currents):
    """(levels, cell current, sum of the single currents of the devices that leak alone) of every state."""
    rows = []
    for index, (levels, current, _) in enumerate(states):
        alone = [name for name, found in kinds.items() if found[index] == "alone"]
        rows.append((levels, current, sum(currents[name] for name in alone)))
    return rows


def least_across(cell, states, kinds):
    """The least voltage across a device that leaks alone in any state, and that device."""
    found = []
    for index, (_, _, volts) in enumerate(states):
        for device in cell.devices:
            if kinds[device.name][index] == "alone":
                found.append((abs(volts[device.drain] - volts[device.source]), device.name))
    return min(found)


def device_table(cell, corners, counts, currents, wanted):
    heads = ["Device", "Kind", "Gate", "W (um)", "L (um)", "Rule L (um)",
             *(f"Alone {corner.temp:g} C" for corner in corners),
             *(f"Off current {corner.temp:g} C (pA)" for corner in corners)]
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    for device in cell.devices:
        lines.append(f"| {device.name} | {device.kind} | {device.gate} | {device.w:.2f} | {device.l:.2f} | "
                     f"{wanted[device.name]:.2f} | "
                     + " | ".join(str(counts[corner.name][device.name]) for corner in corners) + " | "
                     + " | ".join(pico(currents[corner.name][device.name]) for corner in corners) + " |")
    return lines


def states_table(corners, sums):
    lines = [
        "| Corner | Mean (pA) | Worst (pA) | Worst state | Alone in worst (pA) | Least (pA) | Least state "
        "| Alone / cell |",
        "|--------|-----------|------------|-------------|---------------------|------------|-------------"
        "|--------------|",
    ]
    for corner in corners:
        rows = sums[corner.name]
        mean = sum(current for _, current, _ in rows) / len(rows)
        worst = max(rows, key=lambda row: row[1])
        least = min(rows, key=lambda row: row[1])
        ratios = [alone / current for _, current, alone in rows]
        lines.append(f"| {corner.temp:g} C | {pico(mean)} | {pico(worst[1])} | {bits(worst[0])} | {pico(worst[2])} | "
                     f"{pico(least[1])} | {bits(least[0])} | {min(ratios):.3f} to {max(ratios):.3f} |")
    return lines


def widening_table(cell, corners, counts, currents, narrow):
    heads = ["Device", "W (um)"]
    for corner in corners:
        temp = f"{corner.temp:g} C"
        heads += [f"Alone {temp}", f"Off {temp} (pA)", f"Off {temp} at {narrow['width']:.2f} um (pA)"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    for device in cell.devices:
        if device.name not in WIDENED[cell.name]:
            continue
        cells = [device.name, f"{device.w:.2f}"]
        for corner in corners:
            cells += [str(counts[corner.name][device.name]), pico(currents[corner.name][device.name]),
                      pico(narrow[corner.name][device.name])]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def widening_cost(cell, corner, counts, currents, narrow, states):
    """Mean extra current over the states, from the single devices alone, that the widened devices draw."""
    extra = sum(counts[corner.name][name] * (currents[corner.name][name] - narrow[corner.name][name])
                for name in WIDENED[cell.name])
    return extra / states


def report(cell, corners, options, column, picks, counts, currents, wanted, shortened, sums, across, narrow):
    single, stacked = picks
    count = len(sums[corners[0].name])
    spice_options, dc_options = options
    never = [device.name for device in cell.devices if not any(counts[corner.name][device.name] for corner in corners)]
    pfets = [device.name for device in cell.devices
             if device.kind == "p" and any(counts[corner.name][device.name] for corner in corners)]
    lines = [
        f"<!-- Generated by {COMMAND} {cell.name}; do not edit -->",
        f"# {cell.name} sizing",
        "",
        f"Measured by `{COMMAND} {cell.name}` at {' and at '.join(corner_text(corner) for corner in corners)}. "
        f"{cell.name} is written from the sizing table, each device at its own W and L with the end-column junctions "
        f"of the report \"inv_1 gate length\". Each of the {count} states (stored value, clock level and the levels "
        f"of {', '.join(cell.data_inputs)}) is stored and solved by the characteriser's flip-flop leakage measure, "
        f"with the `[spice]` options `{spice_options}` and the operating-point options `{dc_options}`, which also "
        "returns the voltage of every net in the operating point.",
        "",
        f"In each state a device is on when its gate lies within {BAND:.0%} of the supply of the rail that turns it "
        "on. An off device leaks alone when its drain and source are joined to opposite rails through on devices, "
        f"is idle when under {BAND:.0%} of the supply lies across it, and is stacked otherwise. The off current of a "
        "device is that of the device alone, biased off with the full supply across it, at its own W and L and with "
        "the same junctions.",
        "",
        "## Column lengths",
        "",
        "The rule of inv_1 is run here on single devices and on off stacks, at both corners. A column that holds a "
        f"device that leaks alone in some state takes L = {single:.2f} um, the pick for single devices. A column of "
        f"devices that never leak alone takes L = {stacked:.2f} um, the pick for off stacks whose device at the rail "
        f"end is at {single:.2f} um. The n and p devices of a column are read from the strips of the drawn cell. The "
        "study fails unless the sizing table holds these lengths.",
        "",
        "## Devices",
        "",
        f"Alone counts the states of the {count} in which the device leaks alone.",
        "",
        *device_table(cell, corners, counts, currents, wanted),
        "",
        f"Never alone at either corner: {', '.join(never) or 'none'}. Shortened by the rule: "
        f"{', '.join(shortened) or 'none'}.",
        "",
        "## States",
        "",
        "Currents are the supply current of the cell. Alone in worst is the sum of the off currents of the devices "
        "that leak alone in the worst state, and the last column gives the range of that sum over the cell's "
        f"current across the {count} states.",
        "",
        *states_table(corners, sums),
        "",
        f"The least voltage across a device that leaks alone is {across[0]:.3g} V ({across[1]}), where an nfet passes "
        "a high level or a pfet a low one and the net stops a threshold short of the rail.",
    ]
    for corner in corners:
        rows = sums[corner.name]
        mean = sum(current for _, current, _ in rows) / len(rows)
        largest = max(pfets, key=lambda name: currents[corner.name][name])
        share = currents[corner.name][largest] / mean
        lines += ["", f"At {corner.temp:g} C the largest off current of a pfet that leaks alone is "
                      f"{pico(currents[corner.name][largest])} pA ({largest}), {share:.2%} of the mean."]
    if WIDENED[cell.name]:
        lines += [
            "",
            "## Widening",
            "",
            f"{names(WIDENED[cell.name])} are drawn wider for delay. The table gives their off currents at "
            f"their drawn width and at {narrow['width']:.2f} um. The cell was not simulated without the widening, so "
            "its cost is given from the single devices, as the mean over the states of the extra current of the "
            "widened devices in the states in which they leak alone.",
            "",
            *widening_table(cell, corners, counts, currents, narrow),
            "",
        ]
        for corner in corners:
            rows = sums[corner.name]
            mean = sum(current for _, current, _ in rows) / len(rows)
            cost = widening_cost(cell, corner, counts, currents, narrow, len(rows))
            lines.append(f"At {corner.temp:g} C the widening adds {pico(cost)} pA to the mean of {pico(mean)} pA "
                         f"({cost / mean:.2%}).")
            lines.append("")
        lines.pop()
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Classify a flip-flop's off devices and check its "
                                                               "gate lengths against the column rule.")
    parser.add_argument("cell", choices=sorted(COLUMNS))
    parser.add_argument("report", nargs="?", help="report file (default: the committed one)")
    return parser.parse_args(argv)


def main(name, report_file=None, out=STUDY_DIR):
    start = time.monotonic()
    corners = study_corners()
    settings = char_settings.load()
    options = (spice.read_options(), settings.dc_options)
    joined = " ".join(options)
    rules = tech.load()
    column = end_column(rules)
    table = sizing.load(rules=rules)
    cell = table[name]
    if not cell.flop:
        raise StudyError(f"{name} stores nothing, and the study classifies the states of a flip-flop")
    rail = {device.l for device in table[gate_length.CELL].devices}
    if len(rail) != 1:
        raise StudyError(f"{gate_length.CELL}'s devices in the sizing table are not of one length")
    out = Path(out) / name

    def log(line):
        print(f"cell_sizing: {line}", flush=True)

    # pick the two column lengths
    log(f"{name}: column lengths at {', '.join(corner.name for corner in corners)}")
    picks = gate_length.picks(corners, joined, column, rail.pop(), out / "picks", log)
    log(f"{name}: a column that leaks alone takes L = {picks[0]:.2f} um, a column of stacks {picks[1]:.2f} um")

    # store and solve every state, one corner a core
    netlist = write_netlist(cell, column, out)
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {corner.name: pool.submit(measure, cell, corner, netlist, options[0], settings,
                                            out / corner.name / "leakage", log) for corner in corners}
        states = {key: future.result() for key, future in futures.items()}

    # single devices at their own size, and the widened ones at the narrow width
    narrow_width = min(device.w for device in cell.devices)
    narrowed = [replace(device, name=f"{device.name}_narrow", w=narrow_width)
                for device in cell.devices if device.name in WIDENED[name]]
    currents, narrow = {}, {"width": narrow_width}
    for corner in corners:
        found = single_currents(cell.devices + narrowed, corner, joined, out / "single", column, log=log)
        currents[corner.name] = {device.name: found[device.name] for device in cell.devices}
        narrow[corner.name] = {device.name[:-len("_narrow")]: found[device.name] for device in narrowed}

    # classify every state
    kinds = {corner.name: classify_states(cell, corner, states[corner.name]) for corner in corners}
    counts = {key: alone_counts(found) for key, found in kinds.items()}
    for corner in corners:
        log(f"{corner.name}: never alone {[key for key, count in counts[corner.name].items() if not count]}")
    sums = {corner.name: alone_sums(states[corner.name], kinds[corner.name], currents[corner.name])
            for corner in corners}
    across = min(least_across(cell, states[corner.name], kinds[corner.name]) for corner in corners)

    # check the sizing table against the rule
    wanted = rule_lengths(cell.devices, counts, partners(name), *picks)
    shortened = check_lengths(cell.devices, wanted)

    # write the report
    path = Path(report_file) if report_file else report_path(name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(cell, corners, options, column, picks, counts, currents, wanted, shortened, sums, across,
                           narrow))
    log(f"wrote {path} in {time.monotonic() - start:.1f} s on {spice.workers()} cores")


def cli(argv):
    """Run the study from the command line; returns the exit status, with any refusal on one line."""
    parsed = arguments(argv)
    try:
        main(parsed.cell, parsed.report)
    except (spice.SpiceError, tech.RuleError, char_settings.SettingsError, CharError, StudyError) as error:
        print(f"cell_sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(cli(sys.argv[1:]))
