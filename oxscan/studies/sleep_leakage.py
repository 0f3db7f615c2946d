"""Sleep leakage study"""

import argparse
import csv
import io
import math
import os
import re
import resource
import sys
import threading
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from oxscan import sizing, spice, tech
from oxscan.char import liberty, measure
from oxscan.char import settings as char_settings
from oxscan.char.common import EXTRACTED_DIR, CharError, netlist_path
from oxscan.char.sequential import flop_leakage
from oxscan.netlist import PREFIX
from oxscan.studies import off_devices
from oxscan.studies.cell_gate_length import subcircuit
from oxscan.studies.cell_sizing import names
from oxscan.studies.gate_length import CORNER, HOT_CORNER, StudyError, corner_text, end_column

COMMAND = "python3 -m oxscan.studies.sleep_leakage"
STUDY_DIR = tech.ROOT / "build" / "study" / "sleep_leakage"
REPORT_PATH = tech.ROOT / "reports" / "sleep_leakage.md"
CELL = "sedff_1"

# The library's other flip-flops, run at the two tt corners so that their worst states stand beside the bit's
OTHER_CELLS = ("sdff_1", "edff_1")
SUPPLY = 3.3
KIT_SUPPLY = 1.8
LIB_FOLDERS = (tech.ROOT / "build" / "lib", tech.ROOT / "lib")
KIT_LIBRARY = "sky130_fd_sc_hd"
PW, PA, NS, FF = 1e-12, 1e-12, 1e-9, 1e-15

# The fast hot corner is no sign-off corner, so it is built here as the gate-length study builds its hot corner
FAST_CORNER = spice.Corner("ff_100C_3v30", "ff", SUPPLY, 100.0)

# The kit's cells run at their own 1.8 V supply, at the same process and temperature as the project's corners
KIT_CORNERS = (spice.Corner("tt_025C_1v80", "tt", KIT_SUPPLY, 25.0),
               spice.Corner("tt_100C_1v80", "tt", KIT_SUPPLY, 100.0),
               spice.Corner("ff_100C_1v80", "ff", KIT_SUPPLY, 100.0))

# The kit's Liberty corner beside each bench corner of the kit cells. The kit has no ff file at 100 C and 1.8 V.
KIT_LIBERTY = {"tt_025C_1v80": "tt_025C_1v80", "tt_100C_1v80": "tt_100C_1v80", "ff_100C_1v80": "ff_100C_1v95"}

# CLK to Q is compared at this input ramp and load
DELAY_SLEW = 0.1 * NS
DELAY_LOAD = 10 * FF

# sedff_1 as drawn before the p strip of its select gate was widened from 0.42 to 0.84 um. That drawing is no longer
# built, so its extracted figures are quoted from the report "sedff_1 sleep leakage" at this commit and not rerun, and
# its worst setup of D from the Liberty files at the same commit.
BEFORE_WIDENING = {
    "commit": "56735b2",
    "area": 109.40,
    "corners": {"tt_025C_3v30": (2.889 * PW, 4.694 * PW), "tt_100C_3v30": (154.7 * PW, 250.9 * PW)},
    "setup": {"tt_025C_3v30": 6.604 * NS, "ss_100C_3v00": 9.154 * NS},
}
SETUP_PIN = "D"

# The worst state's lone off devices must explain the extracted cell's current within this share, either way. The
# single devices carry end-column junctions where the drawn cell shares its columns, and stacked devices are left out
# of the sum, so the two can lie a few tens of percent apart, and a factor of 2 means that the count is wrong.
AGREEMENT = 0.3


@dataclass(frozen=True)
class KitCell:
    """A flip-flop of the kit, as the characteriser's leakage bench needs it."""

    name: str
    inputs: tuple
    clock: str
    next_state: str

    def sizing(self):
        return sizing.CellSizing(self.name, 1, list(self.inputs), ["Q"], functions={"Q": "IQ"},
                                 flop=sizing.Flop(self.clock, self.next_state))


KIT_CELLS = (
    KitCell("sky130_fd_sc_hd__sdfxtp_1", ("D", "SCD", "SCE", "CLK"), "CLK", "(SCD&SCE) | (D&!SCE)"),
    KitCell("sky130_fd_sc_hd__edfxtp_1", ("D", "DE", "CLK"), "CLK", "(D&DE) | (IQ&!DE)"),
)


@dataclass
class Summary:
    """Least, mean and worst of a set of (levels, value) states."""

    count: int
    least: tuple
    mean: float
    worst: tuple


@dataclass
class Run:
    """Every state of one cell at one corner."""

    cell: object
    netlist: str          # extracted, kit or schematic
    corner: spice.Corner
    states: list          # (levels, W), or (levels, W, {net: V}) where the run kept the voltages

    @property
    def name(self):
        return f"{self.cell.name} {self.netlist} at {self.corner.name}"

    @property
    def pairs(self):
        return [(levels, watts) for levels, watts, *_ in self.states]


@dataclass
class LibertyCell:
    """What the study reads of one cell of a Liberty file, in SI units."""

    name: str
    source: str
    area: float                          # um2
    leakage: list                        # (when, W)
    cell_leakage: float                  # W
    clock_to_q: dict = field(default_factory=dict)   # edge: (slews in s, loads in F, delays in s)


# summary picker

def summarise(states, what):
    """Least, mean and worst of (levels, value) states, refusing an empty set or a value that is no number."""
    if not states:
        raise StudyError(f"{what}: no states to summarise")
    for levels, value in states:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{what}: state {describe(levels)} has {value!r}, which is no leakage")
    values = [value for _, value in states]
    return Summary(len(states), min(states, key=lambda state: state[1]), sum(values) / len(values),
                   max(states, key=lambda state: state[1]))


def by_clock(states, clock, what):
    """Summaries over every state and over the states with the clock stopped low and stopped high."""
    groups = {"any": list(states)}
    for level, name in ((0, "low"), (1, "high")):
        groups[name] = [state for state in states if state[0].get(clock) == level]
        if not groups[name]:
            raise StudyError(f"{what}: no state has {clock} stopped {name}")
    return {name: summarise(group, f"{what}, {clock} {name}") for name, group in groups.items()}


def describe(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def worst_rows(runs, cells, corners):
    """(cell, corner, states, summary) of the extracted run of each named cell at each corner."""
    rows = []
    for name in cells:
        for corner in corners:
            found = [run for run in runs if run.cell.name == name and run.netlist == "extracted"
                     and run.corner.name == corner.name]
            if len(found) != 1:
                raise StudyError(f"flip-flops: {len(found)} extracted runs of {name} at {corner.name}, not one")
            rows.append((name, corner.name, len(found[0].states), summarise(found[0].pairs, found[0].name)))
    return rows


# second simulation

def agreement(summed, measured, bound=AGREEMENT):
    """The ratio of the off devices' sum to the cell's current, refused where it lies off by more than bound."""
    for name, value in (("the sum of the off devices", summed), ("the extracted cell", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"second simulation: {name} gives {value!r}, which is no leakage")
    ratio = summed / measured
    if max(ratio, 1 / ratio) > 1 + bound:
        raise StudyError(f"second simulation: the off devices sum to {summed / PA:.4g} pA and the extracted cell draws "
                         f"{measured / PA:.4g} pA, a ratio of {ratio:.3f}, outside 1/{1 + bound:g} to {1 + bound:g}")
    return ratio


# widening

def figure(value, what):
    """A positive finite figure of the widening table, or a refusal that names it."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"widening: {what} is {value!r}, which is no figure")
    return value


def widening_rows(runs, name, area, before=BEFORE_WIDENING):
    """(figure, unit, before, after) of the area and of the mean and worst leakage at each corner quoted before."""
    try:
        commit, quoted, corners = before["commit"], before["area"], before["corners"]
    except (KeyError, TypeError) as error:
        raise StudyError(f"widening: the figures before it lack {error}") from None
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise StudyError(f"widening: {commit!r} names no commit")
    if not isinstance(corners, dict) or not corners:
        raise StudyError("widening: no corner is quoted from before it")
    rows = [("Area", "um2", figure(quoted, "the area before"), figure(area, "the area after"))]
    for corner, pair in corners.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise StudyError(f"widening: {pair!r} at {corner} is not a mean and a worst")
        found = [run for run in runs if run.cell.name == name and run.netlist == "extracted"
                 and run.corner.name == corner]
        if len(found) != 1:
            raise StudyError(f"widening: {len(found)} extracted runs of {name} at {corner}, not one")
        summary = summarise(found[0].pairs, found[0].name)
        rows.append((f"Mean at {corner}", "pW", figure(pair[0], f"the mean at {corner} before"), summary.mean))
        rows.append((f"Worst at {corner}", "pW", figure(pair[1], f"the worst at {corner} before"),
                     summary.worst[1]))
    return rows


def worst_setup(path, name, pin):
    """The greatest setup of a pin, both edges, over the whole table, from a Liberty file of the project."""
    try:
        library = liberty.read(path)
        groups = [group for group in library.one("cell", name).one("pin", pin).all("timing")
                  if group.get("timing_type") == "setup_rising"]
        if len(groups) != 1:
            raise StudyError(f"{Path(path).name}: {name} pin {pin} holds {len(groups)} setup_rising groups, not one")
        return max(float(liberty.lookup(library, groups[0].one(kind))[1].max())
                   for kind in ("rise_constraint", "fall_constraint"))
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None


def setup_rows(paths, name, before=BEFORE_WIDENING, pin=SETUP_PIN):
    """(figure, unit, before, after) of the worst setup of pin at each corner quoted before, from {corner: Liberty}."""
    quoted = before.get("setup")
    if not isinstance(quoted, dict) or not quoted:
        raise StudyError("widening: no setup is quoted from before it")
    rows = []
    for corner, value in quoted.items():
        if corner not in paths:
            raise StudyError(f"widening: no Liberty file of {corner} to read the setup after it from")
        after = worst_setup(paths[corner], name, pin)
        rows.append((f"Worst setup of {pin} at {corner}", "ns", figure(value, f"the setup of {pin} at {corner} before"),
                     figure(after, f"the setup of {pin} at {corner} after")))
    return rows


# kit netlists

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root) / "sky130A" / "libs.ref" / KIT_LIBRARY


def kit_netlist_path():
    return kit_folder() / "spice" / f"{KIT_LIBRARY}.spice"


def cut_subcircuit(text, name, source):
    """The lines of one subcircuit of a SPICE file and its ports."""
    found = re.findall(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.S | re.M | re.I)
    if len(found) != 1:
        raise StudyError(f"{source} holds {len(found)} subcircuits {name}, not one")
    ports = found[0].split("\n", 1)[0].split()[2:]
    if any("=" in port for port in ports):
        raise StudyError(f"{source}: subcircuit {name} has parameters on its first line, which are not read here")
    return found[0], ports


def kit_wrapper(cell, source, generator=COMMAND):
    """The kit cell's subcircuit and a wrapper with the bench's name and port order."""
    path = Path(source)
    try:
        text = path.read_text()
    except OSError as reason:
        raise StudyError(f"kit netlist {path} cannot be read: {reason}") from None
    body, ports = cut_subcircuit(text, cell.name, path.name)
    if sorted(ports) != sorted(cell.ports):
        raise StudyError(f"{path.name}: {cell.name} has ports {ports}, and the study describes it with {cell.ports}")

    # Rename the nets that end in #, because wrnodev stops at the first node with a # in its name, which it takes
    # for a device's inner node, and the states would lose their seeds.
    words = set(re.findall(r"\S+", body))
    renamed = {word: f"{word[:-1]}_h" for word in words if word.endswith("#")}
    if set(renamed.values()) & words:
        raise StudyError(f"{path.name}: renaming the nets of {cell.name} that end in # would merge two nets")
    body = re.sub(r"\S+#(?=\s|$)", lambda match: renamed[match[0]], body)
    lines = [f"* Generated by {generator}: {cell.name} from {path}", body,
             f".subckt {PREFIX}{cell.name} {' '.join(cell.ports)}",
             f"x1 {' '.join(ports)} {cell.name}",
             f".ends {PREFIX}{cell.name}"]
    return "\n".join(lines) + "\n"


def write_kit_netlist(cell, folder, source=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{PREFIX}{cell.name}.spice"
    path.write_text(kit_wrapper(cell, source or kit_netlist_path()))
    return path


# Liberty

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit(text, base, where):
    """The size in SI of a Liberty unit such as 1nW or 1ns."""
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnum]?){base}\s*", str(text), re.I)
    if not match:
        raise StudyError(f"{where}: unit {text!r} is not read here")
    return float(match[1]) * UNITS[match[2].lower()]


def capacitance_unit(library):
    found = library.group.get_attributes("capacitive_load_unit")
    if len(found) != 1 or not isinstance(found[0], list) or len(found[0]) != 2:
        raise StudyError(f"{library.where}: no capacitive_load_unit of a number and a unit")
    number, name = found[0]
    return float(str(number)) * unit(f"1{getattr(name, 'value', name)}", "F", library.where)


def cut_cell(text, name, source):
    """The library group's text up to its first cell, closed, with one cell group of the file inside it."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise StudyError(f"{source} holds no cell group")
    starts = [match for match in re.finditer(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)]
    if len(starts) != 1:
        raise StudyError(f"{source} holds {len(starts)} cell groups {name}, not one")
    depth, end = 0, None
    for match in re.finditer(r"[{}]", text[starts[0].end() - 1:]):
        depth += 1 if match[0] == "{" else -1
        if depth == 0:
            end = starts[0].end() - 1 + match.end()
            break
    if end is None:
        raise StudyError(f"{source}: cell group {name} is never closed")
    # keep the file's line numbers in the parser's messages
    skipped = "\n" * text.count("\n", first.start(), starts[0].start())
    return text[:first.start()] + skipped + text[starts[0].start():end] + "\n}\n"


def plain(node):
    """A group's name without the quotes that some files put around it."""
    return str(getattr(node.group.args[0], "value", node.group.args[0])) if node.group.args else ""


def table_axes(library, group):
    """(slews in s, loads in F, values in s) of a delay table, indexed in the group or else by its template."""
    templates = [template for template in library.all("lu_table_template") if plain(template) == plain(group)]
    if len(templates) != 1:
        raise StudyError(f"{group.where}: the library holds {len(templates)} templates {plain(group)}, not one")
    template = templates[0]
    variables = [template.get("variable_1"), template.get("variable_2")]
    if variables != ["input_net_transition", "total_output_net_capacitance"]:
        raise StudyError(f"{group.where} is indexed by {', '.join(variables)}, not by input slew and load")
    indexes = []
    for key in ("index_1", "index_2"):
        owner = group if group.group.get_attributes(key) else template
        indexes.append(owner.values(key)[0])
    values = group.values()
    if values.shape != (len(indexes[0]), len(indexes[1])):
        raise StudyError(f"{group.where} holds {values.shape[0]} x {values.shape[1]} values for a "
                         f"{len(indexes[0])} x {len(indexes[1])} index")
    return indexes[0], indexes[1], values


def read_liberty_cell(path, name):
    """Area, leakage and CLK to Q tables of one flip-flop of a Liberty file, in SI units."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as reason:
        raise StudyError(f"Liberty file {path} cannot be read: {reason}") from None
    try:
        library = liberty.parse(cut_cell(text, name, path.name), path.name)
        cells = [cell for cell in library.all("cell") if plain(cell) == name]
        if len(cells) != 1:
            raise StudyError(f"{path.name} holds {len(cells)} cell groups {name}, not one")
        cell = cells[0]
        power = unit(library.get("leakage_power_unit"), "W", library.where)
        seconds = unit(library.get("time_unit"), "s", library.where)
        farads = capacitance_unit(library)
        leakage = [(group.get("when"), group.number("value") * power) for group in cell.all("leakage_power")]
        if not leakage:
            raise StudyError(f"{cell.where} holds no leakage_power group")
        found = LibertyCell(name, path.name, cell.number("area"), leakage, cell.number("cell_leakage_power") * power)

        # take the CLK to Q tables of the rising edge
        flop = cell.one("ff")
        clock = flop.get("clocked_on")
        outputs = [pin for pin in cell.all("pin") if pin.get("direction") == "output"]
        if len(outputs) != 1:
            raise StudyError(f"{cell.where} has {len(outputs)} outputs, not one")
        arcs = [timing for timing in outputs[0].all("timing")
                if timing.get("related_pin") == clock and timing.get("timing_type", "") == "rising_edge"]
        if len(arcs) != 1:
            raise StudyError(f"{outputs[0].where} holds {len(arcs)} rising_edge arcs from {clock}, not one")
        for edge in ("rise", "fall"):
            slews, loads, delays = table_axes(library, arcs[0].one(f"cell_{edge}"))
            found.clock_to_q[edge] = (slews * seconds, loads * farads, delays * seconds)
    except liberty.LibertyError as error:
        raise StudyError(str(error)) from None
    return found


def delay_at(found, slew=DELAY_SLEW, load=DELAY_LOAD):
    """The greater of the rise and fall delay at one slew and load, bilinear between the table's points."""
    delays = {}
    for edge, (slews, loads, table) in found.clock_to_q.items():
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise StudyError(f"{found.source}: {found.name} {edge} table does not reach {slew / NS:g} ns and "
                             f"{load / FF:g} fF")
        delays[edge] = measure.interpolate(slews, loads, table, slew, load)
    return max(delays.values()), delays


def on_grid(found, slew=DELAY_SLEW, load=DELAY_LOAD):
    slews, loads, _ = found.clock_to_q["rise"]
    return liberty.grid_index(slews, slew) is not None and liberty.grid_index(loads, load) is not None


def liberty_path(corner, folders=None):
    """The project's Liberty file of a corner, this build's first."""
    folders = folders or LIB_FOLDERS
    for folder in folders:
        path = Path(folder) / f"{liberty.library_name(corner)}.lib"
        if path.is_file():
            return path
    raise StudyError(f"no Liberty file {liberty.library_name(corner)}.lib in {' or '.join(map(str, folders))}")


def kit_liberty_path(name):
    return kit_folder() / "lib" / f"{KIT_LIBRARY}__{name}.lib"


# runs

def study_corners(path=spice.LIMITS_PATH):
    """The locked typical corner, the hot study corner and the fast hot study corner."""
    found = spice.read_corners(path)
    if CORNER not in found:
        raise StudyError(f"sign-off limits {path} name no corner {CORNER}")
    corners = [found[CORNER], HOT_CORNER, FAST_CORNER]
    for corner in corners:
        if corner.vdd != SUPPLY:
            raise StudyError(f"{corner.name} runs at {corner.vdd:g} V, and this study compares bits at {SUPPLY} V")
    return corners


def bench_settings(settings, cells, reference="sdff_1"):
    """The settings with a slew and load grid for every cell that has none, which only the storing transient reads."""
    slews, loads = dict(settings.slews), dict(settings.loads)
    for cell in cells:
        slews.setdefault(cell.name, settings.cell_slews(reference))
        loads.setdefault(cell.name, settings.cell_loads(reference))
    return replace(settings, slews=slews, loads=loads)


class Meter:
    """The study's log, which adds up the run time that each ngspice run and session reports, by the job's name."""

    FINISHED = re.compile(r"^finished (.+) \((\d+(?:\.\d+)?) s\)$")

    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = {}

    def job(self, name):
        """A log for one job's runs."""
        def log(line):
            match = self.FINISHED.match(line)
            if match:
                with self.lock:
                    self.seconds[name] = self.seconds.get(name, 0.0) + float(match[2])
            say(line)
        return log

    @property
    def total(self):
        return sum(self.seconds.values())


def say(line):
    print(f"sleep_leakage: {line}", flush=True)


def leakage_task(cell, corner, netlist, settings, options, models, folder, log, voltages=False, only=None):
    """A pool task that measures every state of one flip-flop at one corner, or the states of only."""
    def task():
        try:
            return flop_leakage(cell, corner, netlist, settings, options, models, folder, COMMAND, log,
                                voltages=voltages, only=only)
        except CharError as error:
            raise StudyError(f"{cell.name} at {corner.name}: {error}") from None
    return task


@dataclass
class Check:
    """The second simulation: the extracted cell's worst state against its schematic's lone off devices."""

    levels: dict
    kinds: dict           # device name: on, alone, stacked or idle
    devices: list         # the lone off devices
    currents: dict        # device name: A
    summed: float         # A
    measured: float       # A
    ratio: float


def second_simulation(cell, corner, worst, solved, options, folder, log):
    """Classify the devices of the schematic in the worst state, and hold the sum of the lone ones to the cell."""
    levels, watts = worst
    found = [volts for state, _, volts in solved if state == levels]
    if len(found) != 1:
        raise StudyError(f"{cell.name} schematic at {corner.name}: {len(found)} states {describe(levels)}, not one")
    kinds = off_devices.classify(cell.devices, found[0], corner.vdd, driven=cell.inputs)
    alone = [device for device in cell.devices if kinds[device.name] == "alone"]
    if not alone:
        raise StudyError(f"{cell.name} at {corner.name}: no device is off alone in state {describe(levels)}")
    currents = off_devices.single_currents(alone, corner, options, folder, log=log)
    summed = sum(currents[device.name] for device in alone)
    measured = watts / corner.vdd
    return Check(levels, kinds, alone, currents, summed, measured, agreement(summed, measured))


# report

def pico(value):
    """Picowatts or picoamperes to four digits, without an exponent."""
    value /= PW
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:#.4g}".rstrip(".")


def csv_text(runs):
    """Every state of every run, one row each."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["cell", "netlist", "corner", "process", "vdd_v", "temp_c", "state", "current_a", "power_w"])
    for run in runs:
        for levels, watts, *_ in run.states:
            writer.writerow([run.cell.name, run.netlist, run.corner.name, run.corner.process, f"{run.corner.vdd:g}",
                             f"{run.corner.temp:g}", describe(levels), f"{watts / run.corner.vdd:.6g}",
                             f"{watts:.6g}"])
    return f"# Generated by {COMMAND}; do not edit\n" + buffer.getvalue()


def summary_table(runs, figures, kit_liberty):
    heads = ["Cell", "Supply (V)", "Corner", "Least (pW)", "Mean (pW)", "Worst (pW)", "Liberty corner",
             "Liberty mean (pW)", "Liberty cell_leakage_power (pW)", "Area (um2)", "CLK to Q (ns)"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    shown = set()
    for run in runs:
        found = by_clock(run.pairs, run.cell.flop.clocked_on, f"{run.cell.name} at {run.corner.name}")["any"]
        library = kit_liberty.get((run.cell.name, run.corner.name))
        if library:
            watts = [value for _, value in library[1].leakage]
            liberty_cells = [library[0], pico(sum(watts) / len(watts)), pico(library[1].cell_leakage)]
        else:
            liberty_cells = ["", "", ""]
        area, delay = ("", "") if run.cell.name in shown else figures[run.cell.name]
        shown.add(run.cell.name)
        lines.append(f"| {run.cell.name} | {run.corner.vdd:g} | {run.corner.name} | {pico(found.least[1])} | "
                     f"{pico(found.mean)} | {pico(found.worst[1])} | {' | '.join(liberty_cells)} | {area} | {delay} |")
    return lines


def clock_table(runs):
    heads = ["Cell", "Corner", "CLK", "Least (pW)", "Least state", "Mean (pW)", "Worst (pW)", "Worst state"]
    lines = ["| " + " | ".join(heads) + " |", "|" + "|".join("-" * (len(head) + 2) for head in heads) + "|"]
    for run in runs:
        clock = run.cell.flop.clocked_on
        for level, found in by_clock(run.pairs, clock, f"{run.cell.name} at {run.corner.name}").items():
            state = {"any": "either", "low": "stopped low", "high": "stopped high"}[level]
            lines.append(f"| {run.cell.name} | {run.corner.name} | {state} | {pico(found.least[1])} | "
                         f"{describe(found.least[0])} | {pico(found.mean)} | {pico(found.worst[1])} | "
                         f"{describe(found.worst[0])} |")
    return lines


def check_table(check):
    lines = ["| Device | Kind | Gate | W (um) | L (um) | Single device (pA) |",
             "|--------|------|------|--------|--------|--------------------|"]
    for device in check.devices:
        lines.append(f"| {device.name} | {device.kind} | {device.gate} | {device.w:g} | {device.l:g} | "
                     f"{check.currents[device.name] / PA:#.4g} |")
    return lines


def widening_table(rows):
    lines = ["| Figure | Before | After | Change |", "|--------|--------|-------|--------|"]
    for label, unit_name, before, after in rows:
        if unit_name == "um2":
            shown = (f"{before:.2f}", f"{after:.2f}")
        elif unit_name == "ns":
            shown = (f"{before / NS:.3f}", f"{after / NS:.3f}")
        else:
            shown = (pico(before), pico(after))
        change = float(shown[1]) / float(shown[0]) - 1
        lines.append(f"| {label} ({unit_name}) | {shown[0]} | {shown[1]} | {change:+.1%} |")
    return lines


def flop_table(rows):
    lines = ["| Cell | Corner | States | Mean (pW) | Worst (pW) | Worst state |",
             "|------|--------|--------|-----------|------------|-------------|"]
    for name, corner, count, found in rows:
        lines.append(f"| {name} | {corner} | {count} | {pico(found.mean)} | {pico(found.worst[1])} | "
                     f"{describe(found.worst[0])} |")
    return lines


def cost_table(seconds):
    lines = ["| Runs | Run time (s) |", "|------|--------------|"]
    lines += [f"| {name} | {value:.1f} |" for name, value in seconds.items()]
    return lines + [f"| Total | {sum(seconds.values()):.1f} |"]


def report(cell, corners, runs, figures, kit_liberty, check, options, widening, flops):
    spice_options, dc_options = options
    cool, hot, fast = corners
    kit_names = " and ".join(kit.name for kit in KIT_CELLS)
    counts = {run.cell.name: len(run.states) for run in runs}
    others = {name: count for name, _, count, _ in flops if name != cell.name}
    devices = ", ".join(device.name for device in check.devices)
    counted = {kind: sum(1 for value in check.kinds.values() if value == kind) for kind in off_devices.KINDS}
    source = figures["source"]
    lines = [
        f"<!-- Generated by {COMMAND}; do not edit -->",
        f"# {cell.name} sleep leakage",
        "",
        f"Measured by `{COMMAND}` at {', '.join(corner_text(corner) for corner in corners)}. {cool.name} is a corner "
        f"of the sign-off limits, and {hot.name} and {fast.name} are study corners. {cell.name} is simulated from its "
        f"extracted netlist in all {counts[cell.name]} states of a bit asleep: each stored value, with CLK stopped "
        f"low and stopped high, and every level of {', '.join(cell.data_inputs)}. The characteriser's own "
        "flip-flop leakage measure is used. A transient stores each state, and the nets that it leaves within 10% of "
        "a rail seed a DC operating point of that state by .nodeset. Q is confirmed at the stored value after the "
        f"transient and in the operating point. Both are run with the `[spice]` options `{spice_options}` and the "
        f"characteriser's transient options, and the operating point with `{dc_options}` as well. The leakage of a "
        "state is the power drawn from VPWR and VPB.",
        "",
        f"The kit's {kit_names} are run on the same bench, with the same measure and options, at 1.8 V and at "
        f"{', '.join(corner_text(corner) for corner in KIT_CORNERS)}, from the kit's own netlists and with a model "
        "subset of the kit's 1.8 V devices. They are a reference point, not a pass mark. Beside them stand the "
        "figures of the kit's Liberty files: the mean of the cell's leakage_power values and its cell_leakage_power. "
        "The kit has no Liberty file at ff, 100 C and 1.8 V, so the ff rows take ff_100C_1v95, which is at 1.95 V "
        "while the bench runs the kit cells at 1.8 V.",
        "",
        f"The library's other flip-flops, {names(others)}, are run from their extracted netlists with the same measure "
        f"and options at {cool.name} and {hot.name}, in their {names(map(str, others.values()))} states.",
        "",
        f"Area and CLK to Q are read from {source} for the library's flip-flops and from sky130_fd_sc_hd__tt_025C_1v80 "
        "for the kit cells. CLK to Q is the greater of the rise and fall delays at tt and 25 C, with a "
        f"{DELAY_SLEW / NS:g} ns input slew and {DELAY_LOAD / FF:g} fF, interpolated bilinearly in slew and load "
        "between the four table points around it, which gives the table's own entry where the point lies on its grid.",
        "",
        "## Summary",
        "",
        *summary_table(runs, figures, kit_liberty),
        "",
        "## Widening of the select gate",
        "",
        f"The p strip of {cell.name}'s select gate, which holds the three series pfets that pull db up when D falls, "
        f"was widened from 0.42 to 0.84 um. The before column is quoted from the report \"{cell.name} sleep "
        f"leakage\" at commit {BEFORE_WIDENING['commit']}, whose extracted cell is no longer drawn, and was not "
        f"rerun here, and the setup before is quoted from the Liberty files at the same commit. The after column is "
        f"this run's, with the area read from {source} and the setup from the Liberty file of each corner. The setup "
        "is the greatest entry of the pin's table, both edges, over every clock and data slew. The change is taken "
        "between the figures as shown, because the quoted ones carry four digits.",
        "",
        *widening_table(widening),
        "",
        "## Flip-flops of the library",
        "",
        f"The worst state of each flip-flop of the library at {cool.name} and {hot.name}, named by the level of each "
        "input and of Q.",
        "",
        *flop_table(flops),
        "",
        "## By clock level",
        "",
        "States are named by the level of each input and of Q.",
        "",
        *clock_table(runs),
        "",
        "## Second simulation",
        "",
        f"The worst state of the extracted {cell.name} at {hot.name} is {describe(check.levels)}. The schematic of "
        f"the sizing table, with the end-column junctions of the gate-length study, is solved in the same state by "
        "the same measure, and each device is classified by its operating point. A device is on when its gate lies "
        "within 10% of the supply of the rail that turns it on. An off device is alone when on devices join its "
        "drain and source to opposite rails, idle when under 10% of the supply lies across it, and stacked "
        "otherwise.",
        "",
        "| On | Off alone | Off in a stack | Idle |",
        "|----|-----------|----------------|------|",
        f"| {counted['on']} | {counted['alone']} | {counted['stacked']} | {counted['idle']} |",
        "",
        "Each lone off device is simulated "
        f"by itself, off with the full supply across it, at its own W and L, and the sum of their currents must lie "
        f"within {AGREEMENT:.0%} of the extracted cell's current, either way (a ratio from 1/{1 + AGREEMENT:g} to "
        f"{1 + AGREEMENT:g}).",
        "",
        *check_table(check),
        "",
        f"The devices {devices} sum to {check.summed / PA:#.4g} pA, and the extracted {cell.name} draws "
        f"{check.measured / PA:#.4g} pA in that state, a ratio of {check.ratio:.3f}.",
    ]
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Measure the sleep leakage of a bit.")
    parser.add_argument("report", nargs="?", help="report file (default: the committed one); the CSV goes beside it")
    return parser.parse_args(argv)


def main(report_path=REPORT_PATH, out=STUDY_DIR, name=CELL, extracted=EXTRACTED_DIR):
    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = used.ru_utime + used.ru_stime
    meter = Meter()
    out = Path(out)
    corners = study_corners()
    cool, hot, _ = corners
    settings = char_settings.load()
    options = spice.read_options()
    rules = tech.load()
    table = sizing.load(rules=rules)
    if name not in table:
        raise StudyError(f"{name} is no cell of the sizing table")
    cell = table[name]
    for other in OTHER_CELLS:
        if other not in table:
            raise StudyError(f"{other} is no cell of the sizing table")
    others = [table[other] for other in OTHER_CELLS]
    kits = [kit.sizing() for kit in KIT_CELLS]
    settings = bench_settings(settings, [cell, *others, *kits])
    try:
        netlists = {each.name: netlist_path(each, extracted) for each in (cell, *others)}
    except CharError as error:
        raise StudyError(str(error)) from None

    # read the tables first, so that a missing one stops the study before any run
    own = read_liberty_cell(liberty_path(cool), f"{PREFIX}{cell.name}")
    figures = {cell.name: (f"{own.area:.2f}", f"{delay_at(own)[0] / NS:.3f}")}
    for other in others:
        found = read_liberty_cell(liberty_path(cool), f"{PREFIX}{other.name}")
        figures[other.name] = (f"{found.area:.2f}", f"{delay_at(found)[0] / NS:.3f}")
    kit_liberty = {}
    for kit in kits:
        typical = read_liberty_cell(kit_liberty_path(KIT_LIBERTY[KIT_CORNERS[0].name]), kit.name)
        figures[kit.name] = (f"{typical.area:.2f}", f"{delay_at(typical)[0] / NS:.3f}")
        for corner in KIT_CORNERS:
            kit_liberty[kit.name, corner.name] = (KIT_LIBERTY[corner.name], read_liberty_cell(
                kit_liberty_path(KIT_LIBERTY[corner.name]), kit.name))
    figures["source"] = own.source
    area = own.area
    kit_netlists = {kit.name: write_kit_netlist(kit, out / kit.name) for kit in kits}
    schematic = out / "schematic" / f"{PREFIX}{cell.name}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(subcircuit(cell, end_column(rules), COMMAND))

    # write each model subset once, before the runs share it
    for process in sorted({corner.process for corner in corners}):
        spice.write_subset(process)
    for process in sorted({corner.process for corner in KIT_CORNERS}):
        spice.write_subset(process, kind=spice.CORE_SUBSET)

    # run every cell at every corner, the longest first
    planned = [Run(cell, "extracted", corner, None) for corner in corners]
    planned += [Run(other, "extracted", corner, None) for other in others for corner in (cool, hot)]
    planned += [Run(kit, "kit", corner, None) for kit in kits for corner in KIT_CORNERS]
    tasks = {}
    for run in planned:
        path = netlists[run.cell.name] if run.netlist == "extracted" else kit_netlists[run.cell.name]
        models = spice.CORE_SUBSET if run.netlist == "kit" else "subset"
        folder = out / run.cell.name / run.netlist / run.corner.name
        tasks[run.name] = leakage_task(run.cell, run.corner, path, settings, options, models, folder,
                                       meter.job(run.name))
    say(f"{len(tasks)} runs on {spice.workers()} cores, options {options!r}")
    found = spice.run_tasks(tasks)
    for run in planned:
        run.states = found[run.name]
        mean = summarise(run.pairs, run.name).mean
        say(f"{run.name}: {len(run.states)} states, mean {pico(mean)} pW")

    # set the worst states of the library's flip-flops side by side
    flops = worst_rows(planned, [cell.name, *OTHER_CELLS], (cool, hot))
    for line in flop_table(flops)[2:]:
        say(f"flip-flops: {line}")

    # solve the schematic in the worst state alone, and hold that state to its lone off devices
    extracted = next(run for run in planned if run.cell is cell and run.netlist == "extracted" and run.corner == hot)
    worst = summarise(extracted.pairs, extracted.name).worst
    solved = Run(cell, "schematic", hot, None)
    solved.states = leakage_task(cell, hot, schematic, settings, options, "subset",
                                 out / cell.name / "schematic" / hot.name, meter.job(solved.name), voltages=True,
                                 only=[worst[0]])()
    check = second_simulation(cell, hot, worst, solved.states, f"{options} {settings.dc_options}",
                              out / "single", meter.job(f"single devices at {hot.name}"))
    say(f"second simulation: {check.summed / PA:.4g} pA from {len(check.devices)} devices against "
        f"{check.measured / PA:.4g} pA, ratio {check.ratio:.3f}")

    # set this run beside the figures before the widening
    widening = widening_rows(planned, cell.name, area)
    widening += setup_rows({corner.name: liberty_path(corner) for corner in spice.read_corners().values()},
                           f"{PREFIX}{cell.name}")
    for line in widening_table(widening)[2:]:
        say(f"widening: {line}")

    # write the report and the table of every state
    report_path = Path(report_path)
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(cell, corners, planned, figures, kit_liberty, check, (options, settings.dc_options),
                                  widening, flops))
    report_path.with_suffix(".csv").write_text(csv_text(planned))

    # log the cost, which the report leaves out because it changes from run to run
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in cost_table(meter.seconds):
        say(line)
    say(f"{meter.total:.1f} s of ngspice run time in all, and the ngspice processes used "
        f"{used.ru_utime + used.ru_stime - spent:.1f} CPU s")
    say(f"wrote {report_path} and {report_path.with_suffix('.csv').name} in {time.monotonic() - start:.1f} s on "
        f"{spice.workers()} cores")


if __name__ == "__main__":
    try:
        main(arguments(sys.argv[1:]).report or REPORT_PATH)
    except (spice.SpiceError, tech.RuleError, CharError) as error:
        print(f"sleep_leakage: error: {error}", file=sys.stderr)
        sys.exit(1)
