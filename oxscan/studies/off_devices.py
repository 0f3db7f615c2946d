"""Off devices of a cell state"""

import math
from pathlib import Path

from oxscan import tech
from oxscan.studies import gate_length
from oxscan.studies.gate_length import BIAS, Deck, StudyError, deck_name, end_column, simulate

# rails and the level that each holds
RAILS = {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}
KINDS = ("on", "alone", "stacked", "idle")
BAND = 0.1


class Nets:
    """Nets joined through on devices, each group with the rail levels that it reaches."""

    def __init__(self, names):
        self.parent = {name: name for name in names}

    def find(self, name):
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def check_voltages(devices, voltages, vdd, band, driven):
    """Refuse a state whose nets, rails or levels cannot be classified."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise StudyError(f"the supply {vdd!r} is not a positive voltage")
    if not (isinstance(band, (int, float)) and 0 < band < 0.5):
        raise StudyError(f"the band {band!r} is not a fraction of the supply under one half")
    names = set(RAILS) | set(driven)
    for device in devices:
        if device.kind not in BIAS:
            raise StudyError(f"device {device.name} is of kind {device.kind!r}, not n or p")
        names |= {device.drain, device.gate, device.source, device.body}
    missing = sorted(names - set(voltages))
    if missing:
        raise StudyError(f"the state gives no voltage for {', '.join(missing)}")
    for name in sorted(names):
        volts = voltages[name]
        if not (isinstance(volts, (int, float)) and math.isfinite(volts)):
            raise StudyError(f"{name} is at {volts!r}, which is no voltage")
        if not -band * vdd <= volts <= (1 + band) * vdd:
            raise StudyError(f"{name} is at {volts:.4g} V, outside the rails by more than {band:g} x {vdd:g} V")
    for name in sorted(set(RAILS) | set(driven)):
        if level_of(voltages[name], vdd, band) is None:
            raise StudyError(f"{name} is held by a source at {voltages[name]:.4g} V, which is at neither rail")
        if name in RAILS and level_of(voltages[name], vdd, band) != RAILS[name]:
            raise StudyError(f"rail {name} is at {voltages[name]:.4g} V")
    names_seen = [device.name for device in devices]
    if len(set(names_seen)) != len(names_seen):
        raise StudyError("a device is named twice")


def level_of(volts, vdd, band):
    """1 or 0 for a voltage within band x vdd of a rail, else None."""
    if abs(volts - vdd) <= band * vdd:
        return 1
    if abs(volts) <= band * vdd:
        return 0
    return None


def is_on(device, voltages, vdd, band):
    level = level_of(voltages[device.gate], vdd, band)
    return level == (1 if device.kind == "n" else 0)


def held_levels(devices, voltages, vdd, band, driven, on):
    """{net: rail level} of every net joined to a rail through on devices."""
    names = set(voltages)
    nets = Nets(names)
    for device in devices:
        if on[device.name]:
            nets.join(device.drain, device.source)

    # gather the rail levels of each group
    reached = {}
    for name in sorted(set(RAILS) | set(driven)):
        reached.setdefault(nets.find(name), {}).setdefault(level_of(voltages[name], vdd, band), []).append(name)
    for group, levels in reached.items():
        if len(levels) > 1:
            joined = sorted(device.name for device in devices if on[device.name] and nets.find(device.drain) == group)
            raise StudyError(f"{', '.join(levels[1])} and {', '.join(levels[0])} are joined through the on devices "
                             f"{', '.join(joined)}")
    held = {}
    for name in names:
        levels = reached.get(nets.find(name))
        if levels:
            held[name] = next(iter(levels))
    return held


def classify(devices, voltages, vdd, band=BAND, driven=()):
    """{device name: "on", "alone", "stacked" or "idle"} of one state, from the voltage of every net.

    A device is on when its gate lies within band x vdd of the rail that turns it on. An off device is alone when
    its drain and source are joined to opposite rails through on devices and at least (1 - band) x vdd lies across
    it, idle when under band x vdd lies across it, and stacked otherwise. Nets in driven are held by a source, as a
    bench holds the cell's inputs, and count as rails at their own level.
    """
    check_voltages(devices, voltages, vdd, band, driven)
    on = {device.name: is_on(device, voltages, vdd, band) for device in devices}
    held = held_levels(devices, voltages, vdd, band, driven, on)

    # check that a held net lies on its rail's side of the middle
    for name, level in held.items():
        if (voltages[name] > vdd / 2) != bool(level):
            raise StudyError(f"{name} is joined to the {'high' if level else 'low'} rail through on devices but sits "
                             f"at {voltages[name]:.4g} V")

    found = {}
    for device in devices:
        across = abs(voltages[device.drain] - voltages[device.source])
        ends = (held.get(device.drain), held.get(device.source))
        if on[device.name]:
            found[device.name] = "on"
        elif None not in ends and ends[0] != ends[1]:
            found[device.name] = "alone"
        elif across < band * vdd:
            found[device.name] = "idle"
        else:
            found[device.name] = "stacked"
    return found


def single_currents(devices, corner, options, folder, column=None, models="subset", log=gate_length.say):
    """{device name: A} of each device alone, off with the full supply across it, at its own W and L at one corner.

    The current is the drain current, with the end-column junctions of the gate-length study. Devices of one kind
    and size share one deck.
    """
    column = end_column(tech.load()) if column is None else column
    names = [device.name for device in devices]
    if not names:
        raise StudyError("no devices to simulate")
    if len(set(names)) != len(names):
        raise StudyError("a device is named twice")

    # one deck for each kind and size
    decks, chosen = {}, {}
    for device in devices:
        if device.kind not in BIAS:
            raise StudyError(f"device {device.name} is of kind {device.kind!r}, not n or p")
        if device.fingers != 1:
            raise StudyError(f"device {device.name} has {device.fingers} fingers; the junctions are set for one")
        name = deck_name(device.kind, device.l, f"_w{round(device.w * 1000)}")
        decks.setdefault(name, Deck(name, device.kind, device.l, corner, options, width=device.w))
        chosen[device.name] = name
    points = simulate(list(decks.values()), column, Path(folder), log=log)

    # read each device's own deck
    found = {}
    for device in devices:
        current = points[corner.name, chosen[device.name]].off
        if not (math.isfinite(current) and current > 0):
            raise StudyError(f"device {device.name} at {corner.name} draws {current!r} A, which is no leakage")
        found[device.name] = current
    return found
