"""Flip-flop energy a cycle, from ngspice and from OpenSTA"""

import argparse
import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from oxscan import sizing, spice, sta, tech
from oxscan.char import benches, liberty
from oxscan.char import settings as char_settings
from oxscan.char.benches import POWERED, node, pwl, wave
from oxscan.char.common import EXTRACTED_DIR, LEVEL_BAND, netlist_path, stored_pin
from oxscan.netlist import PREFIX

COMMAND = "python3 -m oxscan.studies.clock_energy"
FOLDER = tech.ROOT / "build" / "study" / "clock_energy"
LIB_DIR = tech.ROOT / "build" / "lib"
NS, FF, FJ = 1e-9, 1e-15, 1e-15
PERIOD = 40 * NS
SLEW = 0.1 * NS
LOAD = 10 * FF
CYCLES = 6          # the first two settle, and the rest are measured
MEASURED = 4
BOUND = 0.10
ACTIVITIES = ("holding", "toggling")
STA_TIMEOUT_S = 120
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class ClockEnergyError(RuntimeError):
    """A bench or power report that cannot give an energy, or a comparison out of its bound, named in the message."""


@dataclass
class Comparison:
    cell: str
    corner: str
    activity: str
    bench: float        # J a cycle from the supplies in ngspice
    tool: float         # J a cycle from OpenSTA's report_power

    @property
    def error(self):
        return self.tool / self.bench - 1


def held_levels(cell):
    """Levels of the data inputs other than D in the bench: enables asserted, scan off."""
    levels = {pin: 0 for pin in cell.data_inputs if pin != "D"}
    if "DE" in levels:
        levels["DE"] = 1
    return levels


# ngspice bench

def clock_edges():
    """Times of the clock's edges, rising at the middle of each cycle and falling at its end."""
    return [edge for cycle in range(CYCLES) for edge in ((cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD)]


def bench_deck(cell, corner, activity, netlist, options, settings, models="subset"):
    """A transient of CYCLES clocks in which D holds Q at 0, or turns over at the quarter of every cycle."""
    vdd = corner.vdd
    lines = benches.fixture(cell, corner, f"{PREFIX}{cell.name} {activity} clock at {corner.name}", netlist,
                            f"{options} {settings.options}", models, COMMAND)
    data = [] if activity == "holding" else [((cycle + 0.25) * PERIOD, SLEW) for cycle in range(CYCLES)]
    waves = {cell.flop.clocked_on: pwl(wave(0, [(at, SLEW) for at in clock_edges()], vdd, settings)),
             "D": pwl(wave(0, data, vdd, settings))}
    waves |= {pin: benches.held(level, vdd) for pin, level in held_levels(cell).items()}
    output = stored_pin(cell)
    probes = [f"v({node(output)})"] + [f"i(v_{node(supply)})" for supply in POWERED]
    control = benches.transient(cell, "clock", waves, LOAD, CYCLES * PERIOD, probes, settings)
    return "\n".join(lines + [".control", "set wr_singlescale", "set wr_vecnames", *control, "quit", ".endc",
                              ".end"]) + "\n", probes


def energy_per_cycle(table, vdd, probes, activity, what):
    """J a cycle that VPWR and VPB deliver over the last MEASURED cycles, with Q checked at each clock's end."""
    time_values = np.asarray(table["time"])
    start, stop = (CYCLES - MEASURED) * PERIOD, CYCLES * PERIOD
    inside = (time_values >= start) & (time_values <= stop)
    if inside.sum() < 3 or time_values[-1] < stop * (1 - 1e-6):
        raise ClockEnergyError(f"{what}: the run does not cover its last {MEASURED} cycles")

    # check Q at the end of every cycle
    output = np.asarray(table[probes[0]])
    for cycle in range(CYCLES - MEASURED, CYCLES):
        volts = float(np.interp((cycle + 0.95) * PERIOD, time_values, output))
        wanted = 0 if activity == "holding" else (cycle + 1) % 2
        if abs(volts - wanted * vdd) > LEVEL_BAND * vdd:
            raise ClockEnergyError(f"{what}: Q is at {volts:.4g} V at the end of cycle {cycle + 1}, not {wanted}")
    charge = -sum(np.trapezoid(np.asarray(table[probe])[inside], time_values[inside]) for probe in probes[1:])
    return vdd * charge / MEASURED


def bench_energy(cell, corner, activity, options, settings, extracted=EXTRACTED_DIR, folder=FOLDER, log=print):
    """J a cycle of one flip-flop on the ngspice bench."""
    netlist = netlist_path(cell, extracted)
    text, probes = bench_deck(cell, corner, activity, netlist, options, settings)
    where = Path(folder) / cell.name / corner.name / activity
    spice.run(f"{cell.name} {activity} clock at {corner.name}", where, text, log)
    table = spice.read_table(where / "clock.txt", probes, f"{cell.name} {activity} at {corner.name}")
    return energy_per_cycle(table, corner.vdd, probes, activity, f"{cell.name} {activity} clock at {corner.name}")


# OpenSTA

def netlist_text(cell):
    ports = [*cell.inputs, *cell.outputs]
    pins = ", ".join(f".{port}({port})" for port in ports)
    return (f"module clock_energy ({', '.join(ports)});\n"
            + "".join(f"  input {pin};\n" for pin in cell.inputs)
            + "".join(f"  output {pin};\n" for pin in cell.outputs)
            + f"  {PREFIX}{cell.name} u_flop ({pins});\nendmodule\n")


def sta_script(cell, lib, netlist, activity):
    """OpenSTA commands that give the power of one flip-flop at the bench's clock, load and activity."""
    toggles = 0 if activity == "holding" else 1
    lines = [f"read_liberty {lib}", f"read_verilog {netlist}", "link_design clock_energy",
             f"create_clock -name clk -period {PERIOD / NS:g} [get_ports {cell.flop.clocked_on}]",
             f"set_input_transition {SLEW / NS:g} [all_inputs]", f"set_load {LOAD * 1e12:g} [all_outputs]",
             f"set_power_activity -input_ports D -activity {toggles} -duty {0.5 if toggles else 0}",
             f"set_power_activity -pins u_flop/{stored_pin(cell)} -activity {toggles} -duty {0.5 if toggles else 0}"]
    lines += [f"set_power_activity -input_ports {pin} -activity 0 -duty {level}"
              for pin, level in held_levels(cell).items()]
    lines += ["report_power -digits 6"]
    return "\n".join(lines) + "\n"


def total_power(text, source):
    """The total power in W of OpenSTA's report_power."""
    found = [match for line in text.splitlines() if (match := TOTAL.match(line.strip()))]
    if len(found) != 1:
        raise ClockEnergyError(f"{source}: report_power holds {len(found)} Total lines, not one")
    try:
        return float(found[0].group(4))
    except ValueError:
        raise ClockEnergyError(f"{source}: the total power {found[0].group(4)!r} is not a number") from None


def tool_energy(cell, lib, activity, folder=FOLDER):
    """J a cycle of one flip-flop as OpenSTA's report_power gives it from the Liberty lib."""
    where = Path(folder) / cell.name / Path(lib).stem / f"sta_{activity}"
    where.mkdir(parents=True, exist_ok=True)
    (where / "clock_energy.v").write_text(netlist_text(cell))
    script = where / "power.tcl"
    try:
        output = sta.run(script, sta_script(cell, Path(lib).resolve(), where / "clock_energy.v", activity),
                         STA_TIMEOUT_S)
    except sta.StaError as error:
        raise ClockEnergyError(str(error)) from None
    warned = re.search(r"^(Error|Warning).*$", script.with_suffix(".log").read_text(), re.M)
    if warned:
        raise ClockEnergyError(f"OpenSTA on {script} printed {warned.group(0)!r}")
    return total_power(output, f"{cell.name} {activity} with {Path(lib).name}") * PERIOD


def judged(comparisons, bound=BOUND):
    """Refuse the first comparison whose tool energy lies further than bound from the bench."""
    if not comparisons:
        raise ClockEnergyError("no flip-flop was compared")
    for one in comparisons:
        if not one.bench > 0:
            raise ClockEnergyError(f"{one.cell} {one.activity} at {one.corner}: the bench gives {one.bench!r} J")
        if abs(one.error) > bound:
            raise ClockEnergyError(
                f"{one.cell} {one.activity} at {one.corner}: OpenSTA gives {one.tool / FJ:.4g} fJ a cycle and the "
                f"bench {one.bench / FJ:.4g} fJ, {one.error:+.1%} against a bound of {bound:.0%}")
    return comparisons


def clock_cycle(library, cell, slew=SLEW):
    """The Liberty's clock energy a cycle of a flip-flop, CLK's rise and fall with Q holding at slew."""
    groups = liberty.pin_energy(library, cell.name, cell.flop.clocked_on)
    if len(groups) != 1 or groups[0][0]:
        raise ClockEnergyError(f"{cell.name}: CLK has {len(groups)} when groups, and a cycle needs one")
    _, slews, tables = groups[0]
    return liberty.pulse_energy(slews, tables, slew)


# report

def render(comparisons, clock):
    """Markdown of the comparisons and of each flip-flop's clock energy a cycle."""
    lines = [f"<!-- Generated by {COMMAND}; do not edit -->", "# Flip-flop energy a cycle", "",
             f"Each flip-flop is clocked at {PERIOD / NS:g} ns with {SLEW / NS:g} ns edges and {LOAD / FF:g} fF on "
             f"Q, in ngspice on its extracted netlist and in OpenSTA's report_power on the Liberty of this build. "
             f"The bench gives the energy that VPWR and VPB deliver over the last {MEASURED} of {CYCLES} clocks, "
             "divided by their number. With Q holding, D stays low. With Q toggling, D turns over at the middle of "
             "every low clock phase. OpenSTA is given the same clock, input slew, load and activity.", "",
             "| Cell | Corner | Activity | ngspice (fJ a cycle) | OpenSTA (fJ a cycle) | Error |",
             "|---|---|---|---|---|---|"]
    for one in comparisons:
        lines.append(f"| {one.cell} | {one.corner} | Q {one.activity} | {one.bench / FJ:.2f} | {one.tool / FJ:.2f} "
                     f"| {one.error:+.1%} |")
    lines += ["", f"Every OpenSTA figure lies within {BOUND:.0%} of its bench.", "",
              f"The clock energy a cycle of the Liberty is CLK's rise_power plus fall_power at {SLEW / NS:g} ns, "
              "with Q holding.", "", "| Cell | Corner | Clock energy (fJ a cycle) |", "|---|---|---|"]
    lines += [f"| {cell} | {corner} | {joules / FJ:.2f} |" for (cell, corner), joules in clock.items()]
    return "\n".join(lines) + "\n"


def study(cells, corners, lib_dir=LIB_DIR, extracted=EXTRACTED_DIR, folder=FOLDER, log=print):
    settings = char_settings.load()
    options = spice.read_options()
    libs = {corner.name: Path(lib_dir) / f"{liberty.library_name(corner)}.lib" for corner in corners}
    jobs = {(cell.name, corner.name, activity): functools.partial(bench_energy, cell, corner, activity, options,
                                                                   settings, extracted, folder, log)
            for cell in cells for corner in corners for activity in ACTIVITIES}
    benched = spice.run_tasks(jobs)
    comparisons, clock = [], {}
    for cell in cells:
        for corner in corners:
            library = liberty.read(libs[corner.name])
            clock[cell.name, corner.name] = clock_cycle(library, cell)
            for activity in ACTIVITIES:
                tool = tool_energy(cell, libs[corner.name], activity, folder)
                comparisons.append(Comparison(cell.name, corner.name, activity,
                                              benched[cell.name, corner.name, activity], tool))
                log(f"clock energy: {cell.name} {activity} at {corner.name}: ngspice "
                    f"{comparisons[-1].bench / FJ:.2f} fJ, OpenSTA {tool / FJ:.2f} fJ a cycle")
    return judged(comparisons), clock


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Compare each flip-flop's energy a cycle in ngspice "
                                                               "and in OpenSTA's report_power.")
    parser.add_argument("out", type=Path, help="report to write")
    args = parser.parse_args(argv)
    table = sizing.load(rules=tech.load())
    cells = [cell for cell in table.values() if cell.flop]
    corners = list(spice.read_corners().values())
    try:
        comparisons, clock = study(cells, corners, log=lambda line: print(f"clock energy: {line}"))
    except (ClockEnergyError, spice.SpiceError, liberty.LibertyError) as error:
        sys.exit(f"clock energy: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(comparisons, clock))
    print(f"clock energy: wrote {args.out}")


if __name__ == "__main__":
    main()
