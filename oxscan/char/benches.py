"""Characterisation decks"""

from dataclasses import dataclass

from oxscan import spice
from oxscan.netlist import PREFIX
from oxscan.sizing import SUPPLIES

GENERATOR = "python3 -m oxscan.char"
POWERED = ("VPWR", "VPB")


@dataclass(frozen=True)
class Point:
    """One transient: the pin rises and then falls, with the other inputs held at side."""

    name: str
    side: tuple     # ((pin, level), ...)
    slew: float     # s
    load: float     # F


def supply_level(port, vdd):
    return vdd if port in POWERED else 0.0


def node(port):
    return port.lower()


def ramp(slew, settings):
    """Length of a straight input ramp whose slew between the thresholds is slew."""
    return slew / (settings.thresholds["slew_upper"] - settings.thresholds["slew_lower"])


def edges(point, settings):
    """Times at which the pin crosses its input threshold, rising and then falling, and the end of the run."""
    length = ramp(point.slew, settings)
    rise = settings.lead + length * settings.thresholds["input"]
    fall = rise + settings.wait
    return rise, fall, fall + settings.wait


def pulse(point, vdd, settings):
    """PWL points of the pin's rising and falling ramps."""
    length = ramp(point.slew, settings)
    rise, fall, end = edges(point, settings)
    before, after = settings.thresholds["input"] * length, (1 - settings.thresholds["input"]) * length
    pairs = [(0, 0), (rise - before, 0), (rise + after, vdd), (fall - after, vdd), (fall + before, 0), (end, 0)]
    return pwl_text(pairs)


def edge(slew, rising, vdd, settings):
    """PWL points of one input ramp at the lead, and the end of its run after the wait."""
    length = ramp(slew, settings)
    start, end = settings.lead, settings.lead + length + settings.wait
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return pwl_text([(0, low), (start, low), (start + length, high), (end, high)]), end


def pwl_text(pairs):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs)


def wave(start, events, vdd, settings):
    """PWL points of an input that starts at level start and turns over at each (time, slew), timed at its threshold.

    Ramps that overlap are added and clipped to the rails, so that a pulse shorter than its edges is a triangle.
    """
    share = settings.thresholds["input"]
    ramps, level = [], start
    for at, slew in sorted(events):
        length = ramp(slew, settings)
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
    return pwl_text(kept)


def place(events, settings, window=None):
    """Shift (pin, time, slew) events so that the first ramp starts at the lead; returns them and the run's end.

    The run ends window after the last ramp, by default the flip-flop window of the settings.
    """
    share = settings.thresholds["input"]
    lengths = [ramp(slew, settings) for _, _, slew in events]
    shift = settings.lead - min(at - share * length for (_, at, _), length in zip(events, lengths))
    placed = [(pin, at + shift, slew) for pin, at, slew in events]
    end = max(at + (1 - share) * length for (_, at, _), length in zip(placed, lengths))
    end += settings.flop_window if window is None else window
    return placed, end


def held(level, vdd):
    """PWL points of an input held at one level."""
    volts = vdd if level else 0.0
    return f"0 {volts:g} 1 {volts:g}"


def columns(cell, pin):
    """The vectors that each timing run writes, after time."""
    return ([f"v({node(pin)})"] + [f"v({node(output)})" for output in cell.outputs]
            + [f"i(v_{node(supply)})" for supply in POWERED] + [f"i(v_{node(pin)})"])


def fixture(cell, corner, title, netlist, options, models="subset", generator=GENERATOR):
    """The lines of a deck before its control section: supplies, a PWL source on each input, a load on each output."""
    vdd = corner.vdd
    lines = spice.header(title, corner, options, models, generator)
    lines.append(f".include {netlist}")
    lines += [f"v_{node(port)} {node(port)} 0 {supply_level(port, vdd):g}" for port in SUPPLIES]
    lines += [f"v_{node(name)} {node(name)} 0 pwl(0 0 1 0)" for name in cell.inputs]
    lines += [f"c_{node(output)} {node(output)} 0 1f" for output in cell.outputs]
    lines.append(f"x_{cell.name} {' '.join(node(port) for port in cell.ports)} {PREFIX}{cell.name}")
    return lines


def transient(cell, name, waves, load, end, probes, settings):
    """Commands of one transient: every input's PWL points, the output load, the run and its waveform file."""
    lines = [f"alter @v_{node(pin)}[pwl] = [ {waves[pin]} ]" for pin in cell.inputs]
    lines += [f"alter c_{node(output)} = {load:.6g}" for output in cell.outputs]
    return lines + [f"echo point {name}", f"tran {settings.max_step:.6g} {end:.6g} 0 {settings.max_step:.6g}",
                    f"wrdata {name}.txt {' '.join(probes)}", "destroy all"]


def state_sources(cell, levels, vdd):
    """{port: volts} of the supplies and of every input held at its level in one state."""
    return {port: supply_level(port, vdd) for port in SUPPLIES} | {name: vdd * levels[name] for name in cell.inputs}


def leakage_lines(cell, index, sources, numbered):
    """Control lines that print the power drawn from every source above ground, and each output, of state index.

    The sources and outputs carry the state's number where one deck holds a numbered copy of the cell for each state.
    """
    tag = str(index) if numbered else ""
    drawn = " + ".join(f"{volts:g} * i(v{tag}_{node(port)})" for port, volts in sources.items() if volts)
    lines = [f"let leak{index} = -({drawn})", f"print leak{index}"]
    for output in cell.outputs:
        where = f"{node(output)}_{index}" if numbered else node(output)
        lines += [f"let out{index}_{node(output)} = v({where})", f"print out{index}_{node(output)}"]
    return lines


def leakage_deck(cell, corner, states, netlist, options, models="subset", generator=GENERATOR):
    """One deck that holds one copy of the cell in each input state and solves them in one operating point."""
    vdd = corner.vdd
    lines = spice.header(f"{PREFIX}{cell.name} leakage at {corner.name}", corner, options, models, generator)
    lines.append(f".include {netlist}")
    prints = []
    for index, state in enumerate(states):
        sources = state_sources(cell, dict(state), vdd)
        lines += [f"v{index}_{node(port)} {node(port)}_{index} 0 {volts:g}" for port, volts in sources.items()]
        lines.append(f"x{index} {' '.join(f'{node(port)}_{index}' for port in cell.ports)} {PREFIX}{cell.name}")
        prints += leakage_lines(cell, index, sources, True)
    lines += [".control", "op", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
