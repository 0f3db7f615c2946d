"""Scan flip-flop with data enable"""

from dataclasses import dataclass

import klayout.db as db

from oxscan.cells import sdff
from oxscan.cells.sdff import INNER_LOW, RETURN_HIGH, _band, _centre_contact, _wall
from oxscan.cells.template import RowCell
from oxscan.pcells import contact_array, mos
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu

# Strips from left to right, each with its devices and gate nets in gate order and the nets of its contact columns.
# The n and p devices of a strip share gate columns. The select strip is a complex gate that drives
# db = !(SE ? SI : (DE ? D : Q)); the latch strip is sdff_1's with CLK for clkp, and the output inverter shares a
# strip with the one clock inverter.
STRIPS = {
    "inverters": {
        "devices": {"n": ["MNSE", "MNDE"], "p": ["MPSE", "MPDE"]},
        "gates": {"n": ["SE", "DE"], "p": ["SE", "DE"]},
        "columns": {"n": ["seb", "VGND", "deb"], "p": ["seb", "VPWR", "deb"]},
    },
    "select": {
        "devices": {"n": ["MND", "MNDE1", "MNDEB", "MNFB", "MNSE1", "MNSI", "MNSEB"],
                    "p": ["MPD", "MPDEB", "MPDE1", "MPFB", "MPSE1", "MPSI", "MPSEB"]},
        "gates": {"n": ["D", "DE", "deb", "Q", "SE", "SI", "seb"],
                  "p": ["D", "deb", "DE", "Q", "SE", "SI", "seb"]},
        "columns": {"n": ["VGND", "n3", "n0", "n4", "VGND", "n1", "db", "n0"],
                    "p": ["p0", "p3", "db", "p4", "p0", "VPWR", "p1", "db"]},
    },
    "latches": {
        "devices": sdff.STRIPS["latches"]["devices"],
        "gates": {"n": ["clkn", "CLK", "m2", "m1", "CLK", "clkn", "s2", "s1"],
                  "p": ["CLK", "clkn", "m2", "m1", "clkn", "CLK", "s2", "s1"]},
        "columns": sdff.STRIPS["latches"]["columns"],
    },
    "output": {
        "devices": {"n": ["MNQ", "MNCK"], "p": ["MPQ", "MPCK"]},
        "gates": {"n": ["s2", "CLK"], "p": ["s2", "CLK"]},
        "columns": {"n": ["Q", "VGND", "clkn"], "p": ["Q", "VPWR", "clkn"]},
    },
}

# Gate columns of the select strip whose nets are read from the table: one carries the D pin and the other the Q
# fed back from the output, in either order.
DATA_GATES = (0, 3)
DATA_NETS = ("D", "Q")

# Gates whose poly is split, in pairs by gate index; the first gate's p half and the second's n half are one net
PAIRS = {"select": [(1, 2)], "latches": sdff.PAIRS}

# met1 tracks: the clock spines over the latches as in sdff_1, and the long nets of the select strip, whose inner
# li1 tracks the pins, the crossing pair and the gate contacts fill. Q is fed back on track 1 below everything to
# whichever gate carries it, and s2 hops over the Q wall to the output gate on track 3, clear of the DE wire at the
# far end of the cell. Tracks 5 and 7 stay free of met1 over the select strip for pin access.
SPINES = {"clkn": 4, "CLK": 7}
TRACKS = {"Q": 1, "n0": 2, "DE": 3, "s2": 3, "seb": 4, "SE": 6, "db": 8, "p0": 9}

# li1 tracks of the pins, from a gate contact on the first over every track to the last
PIN_TRACKS = {"D": (5, 5), "SI": (5, 7), "SE": (5, 7), "DE": (3, 7), "CLK": (5, 7)}
CONTACT_TRACKS = {"D": 5, "SI": 5, "SE": 6, "DE": 3, "CLK": 6, "Q": 3}


@dataclass
class Plan:
    """What the table asks of each strip: gate nets, one W for each kind and one L for each gate column."""

    nets: dict
    widths: dict
    lengths: dict
    strips: dict


def check_table(sizing, strips=STRIPS):
    """Refuse a sizing table whose devices, nets or sizes differ from the strips, sedff_1's unless others are given."""
    devices = {device.name: device for device in sizing.devices}
    names = {name for strip in strips.values() for kind in ("n", "p") for name in strip["devices"][kind]}
    if set(devices) != names:
        raise RuleError(f"{sizing.name}: the generator draws exactly {sorted(names)}, not {sorted(devices)}")
    if any(device.fingers != 1 for device in devices.values()):
        raise RuleError(f"{sizing.name}: every device must have one finger, so the strips share diffusion")

    # the D and Q columns of the select strip carry whichever of the two the table gives them
    nets = {name: {kind: list(strip["gates"][kind]) for kind in ("n", "p")} for name, strip in strips.items()}
    found = []
    for index in DATA_GATES:
        n, p = (devices[strips["select"]["devices"][kind][index]] for kind in ("n", "p"))
        if n.gate != p.gate:
            raise RuleError(f"{sizing.name}: devices {n.name} and {p.name} share a gate column, so they need one "
                            f"gate net, not {n.gate} and {p.gate}")
        nets["select"]["n"][index] = nets["select"]["p"][index] = n.gate
        found.append(n.gate)
    if sorted(found) != sorted(DATA_NETS):
        columns = [strips["select"]["devices"]["n"][index] for index in DATA_GATES]
        raise RuleError(f"{sizing.name}: the gate columns of {columns} must carry D and Q, one each, not {found}")

    widths, lengths = {}, {}
    for name, strip in strips.items():
        widths[name] = {}
        for kind in ("n", "p"):
            columns = strip["columns"][kind]
            for index, device_name in enumerate(strip["devices"][kind]):
                device = devices[device_name]
                drawn = (nets[name][kind][index], {columns[index], columns[index + 1]})
                table = (device.gate, {device.drain, device.source})
                if device.kind != kind or table != drawn:
                    raise RuleError(f"{sizing.name}: device {device_name} is drawn as a {kind} device with gate "
                                    f"{drawn[0]} between {sorted(drawn[1])}, but the table has a {device.kind} "
                                    f"device with gate {table[0]} between {sorted(table[1])}")
            sizes = {devices[device_name].w for device_name in strip["devices"][kind]}
            if len(sizes) != 1:
                raise RuleError(f"{sizing.name}: the {kind} devices {strip['devices'][kind]} must have one W, "
                                f"because they share a strip, not {sorted(sizes)}")
            widths[name][kind] = sizes.pop()
        lengths[name] = []
        for n_name, p_name in zip(strip["devices"]["n"], strip["devices"]["p"]):
            if devices[n_name].l != devices[p_name].l:
                raise RuleError(f"{sizing.name}: devices {n_name} and {p_name} share a gate column, so they need "
                                f"one L, not {devices[n_name].l} and {devices[p_name].l}")
            lengths[name].append(devices[n_name].l)
    return Plan(nets, widths, lengths, strips)


def strip_lengths(rules, plan):
    return {name: diff_length(rules, [to_dbu(l) for l in plan.lengths[name]], len(plan.lengths[name]))
            for name in plan.strips}


def sites_needed(rules, plan):
    """Fewest sites that hold every strip, with half the diffusion spacing at each side edge."""
    spacing = rules.kit_dbu("diff_spacing")
    total = sum(strip_lengths(rules, plan).values()) + len(plan.strips) * spacing
    return -(-total // to_dbu(rules.template("site_width")))


def draw(layout, rules, sizing):
    cell, plan, strips = place(layout, rules, sizing, STRIPS)
    ends = _draw_inverters(cell, strips["inverters"])
    latch_wall = _wall(cell, strips["latches"]["n"].columns[0], strips["latches"]["p"].columns[0])
    feedback = _draw_select(cell, plan, strips["select"], ends, latch_wall)
    spines = sdff._draw_latches(cell, strips["latches"], None, plan.nets["latches"], SPINES)
    draw_output(cell, strips["latches"], strips["output"], spines, feedback)
    check_contacts(cell, strips)
    return cell


def place(layout, rules, sizing, strip_table):
    """A row cell with the strips of strip_table, their poly and rail columns; returns the cell, plan and strips."""
    plan = check_table(sizing, strip_table)
    cell = RowCell(layout, rules, sizing.name, sizing.sites)

    # strips, centred in the cell
    spacing = rules.kit_dbu("diff_spacing")
    lengths = strip_lengths(rules, plan)
    x = (cell.width - sum(lengths.values()) - (len(strip_table) - 1) * spacing) // 2
    x -= x % 5
    if x < spacing // 2:
        raise RuleError(f"{sizing.name}: the strips need {sites_needed(rules, plan)} sites, not {sizing.sites} "
                        f"(difftap.15a to the cell edge)")
    strips = {}
    for name in strip_table:
        count = len(plan.lengths[name])
        strips[name] = {}
        for kind in ("n", "p"):
            w = plan.widths[name][kind]
            y = rules.template_dbu("ndiff_bottom") if kind == "n" else rules.template_dbu("pdiff_top") - to_dbu(w)
            strips[name][kind] = mos(cell, kind, w, plan.lengths[name], count, x, y)
        x += lengths[name] + spacing

    # poly across the row, split on the crossing pairs
    for name, strip in strips.items():
        split = {index for pair in PAIRS.get(name, []) for index in pair}
        for index, (lower, upper) in enumerate(zip(strip["n"].gates, strip["p"].gates)):
            if index not in split:
                cell.box("poly", lower.left, lower.top, lower.right, upper.bottom)

    # sources to the rails
    sdff.rail_columns(cell, strips, strip_table)
    return cell, plan, strips


def _draw_inverters(cell, strip):
    """seb and deb walled from n to p, and the SE and DE pins on their gates; returns where each net goes on."""
    n_gates = strip["n"].gates
    seb = _wall(cell, strip["n"].columns[0], strip["p"].columns[0])
    deb = _wall(cell, strip["n"].columns[2], strip["p"].columns[2])
    select = pin(cell, "SE", n_gates[0])
    enable = pin(cell, "DE", n_gates[1])
    return {"seb": seb, "deb": deb, "SE": select, "DE": enable}


def _draw_select(cell, plan, strip, ends, latch_wall):
    """The scan and enable multiplexer; returns the x where the fed-back Q reaches its gate on its met1 track."""
    gates = strip["n"].gates
    columns = select_columns(plan, strip)
    feedback = draw_enable(cell, plan, strip, ends)

    # SE and seb from the inverters on met1, SI as a pin
    select = cell.gate_contact(gates[4], TRACKS["SE"], "centre")
    _met1(cell, [ends["SE"].center().x, select.center().x], TRACKS["SE"])
    pin(cell, "SI", gates[5])
    select_bar = cell.gate_contact(gates[6], TRACKS["seb"], "centre")
    _met1(cell, [ends["seb"].center().x, select_bar.center().x], TRACKS["seb"])

    # n0 and p0 each join their two columns on met1
    for kind, net in (("n", "n0"), ("p", "p0")):
        join(cell, columns[kind][net], TRACKS[net])

    # db: its p columns and the latch wall on met1, its n column on li1 under the last gates
    join(cell, columns["p"]["db"], TRACKS["db"], [latch_wall])
    for column in columns["n"]["db"]:
        _band(cell, column, latch_wall, INNER_LOW)
    return feedback


def select_columns(plan, strip):
    """{kind: {net: [contact columns of the select strip]}}."""
    columns = {kind: {} for kind in ("n", "p")}
    for kind in ("n", "p"):
        for net, column in zip(plan.strips["select"]["columns"][kind], strip[kind].columns):
            columns[kind].setdefault(net, []).append(column)
    return columns


def draw_enable(cell, plan, strip, ends):
    """DE and deb on the crossing pair, D as a pin and Q fed back on the select strip's first four gates.

    ends holds the DE pin and the deb wall on the inverter strip. Returns the x where the fed-back Q reaches its gate
    on its met1 track.
    """
    nets = plan.nets["select"]
    gates = strip["n"].gates

    # DE and deb cross on the split pair: DE on li1 along track 3 and up the second gate, deb on the bent poly.
    # deb is contacted on track 6, which licon.9 keeps clear of a p strip up to 0.87 um wide; track 7 would lie in
    # the diffusion of the wide strip.
    reached = {"DE": [], "deb": []}
    for first, second in PAIRS["select"]:
        sdff._draw_pair(cell, strip, first, second, reached, nets, {"DE": INNER_LOW, "deb": RETURN_HIGH},
                        climb="second")

    # DE from its pin on met1; deb from its wall on li1 to the bent poly's contact
    _met1(cell, [ends["DE"].center().x, *reached["DE"]], TRACKS["DE"])
    for x in reached["deb"]:
        _band(cell, ends["deb"], _pad(cell, x, RETURN_HIGH), RETURN_HIGH)

    # D and Q on the columns that the table gives them: D as a pin, Q from its met1 track below
    feedback = None
    for index in DATA_GATES:
        if nets["n"][index] == "D":
            pin(cell, "D", gates[index])
        else:
            feedback = _feedback(cell, gates[index])
    return feedback


def join(cell, columns, track, walls=()):
    """li1 from each contact column to a met1 track, and one met1 wire over the columns and on to each wall."""
    half_li = cell.rules.kit_dbu("li1_width") // 2
    y = cell.track(track)
    for column in columns:
        cell.box("li1", column.left, min(column.bottom, y - half_li), column.right, max(column.top, y + half_li))
    _met1(cell, [*(column.center().x for column in columns), *(wall.center().x for wall in walls)], track)


def draw_output(cell, latches, strip, spines, feedback):
    """s2 over the Q wall on met1, Q walled and fed back, the clock inverter and the spines to the latches."""
    rules = cell.rules
    half_li = rules.kit_dbu("li1_width") // 2

    # s2 from the latch strip's last column to the output gate
    s2 = _centre_contact(cell, strip["n"].gates[0], TRACKS["s2"])
    _met1(cell, [latches["n"].columns[8].center().x, s2.center().x], TRACKS["s2"])

    # Q walled from n to p down to its met1 track, widened onto the nearest pin column, and fed back
    half_via = to_dbu(rules.via_l1m1("li1")[0]) // 2
    low, high = strip["n"].columns[0], strip["p"].columns[0]
    centre = low.center().x
    column = min(range(cell.sites), key=lambda index: abs(cell.column(index) - centre))
    output = cell.box("li1", min(low.left, cell.column(column) - half_via),
                      min(low.bottom, cell.track(TRACKS["Q"]) - half_li),
                      max(low.right, cell.column(column) + half_via), high.top)
    cell.pin("Q", output)
    _met1(cell, [feedback, centre], TRACKS["Q"])

    # clkn walled; CLK a pin on its gate; both out to the latches on met1
    clock_bar = _wall(cell, strip["n"].columns[2], strip["p"].columns[2])
    clock = pin(cell, "CLK", strip["n"].gates[1])
    ends = {"clkn": clock_bar.center().x, "CLK": clock.center().x}
    for net, track in SPINES.items():
        _met1(cell, [*spines[net], ends[net]], track)


def pin(cell, net, gate):
    """A gate contact on a pin column, with li1 over the pin's tracks and over every pin column of the gate."""
    half_li = cell.rules.kit_dbu("li1_width") // 2
    first, last = PIN_TRACKS[net]
    contact = cell.gate_contact(gate, CONTACT_TRACKS[net], "centre")
    x = contact.center().x
    pad = cell.rules.kit_dbu("licon_size") // 2 + cell.rules.kit_dbu("licon_poly_enclosure_end")
    fits = [cell.column(index) for index in range(cell.sites)
            if gate.left + pad <= cell.column(index) <= gate.right - pad]
    if first == last:
        box = cell.box("li1", min(contact.left, fits[0] - half_li), cell.track(first) - half_li,
                       max(contact.right, fits[-1] + half_li), cell.track(first) + half_li)
    else:
        box = cell.box("li1", x - half_li, cell.track(first) - half_li, x + half_li, cell.track(last) + half_li)
    cell.pin(net, box)
    return box


def _feedback(cell, gate):
    """Q on a gate: a contact with li1 down to Q's met1 track; returns the x of its mcon."""
    half_li = cell.rules.kit_dbu("li1_width") // 2
    contact = _centre_contact(cell, gate, CONTACT_TRACKS["Q"])
    x = contact.center().x
    cell.box("li1", x - half_li, cell.track(TRACKS["Q"]) - half_li, x + half_li, contact.top)
    return x


def _pad(cell, x, track):
    """The li1 pad of a centred poly contact at x on a track."""
    half = cell.rules.kit_dbu("licon_size") // 2
    end = half + cell.rules.kit_dbu("li1_licon_enclosure_end")
    y = cell.track(track)
    return db.Box(x - end, y - half, x + end, y + half)


def _met1(cell, xs, track):
    """mcons at each x on a track, joined by one met1 wire; a single x gets the mcon alone, for a wire drawn later."""
    rules = cell.rules
    mcon = rules.kit_dbu("mcon_size")
    side = rules.kit_dbu("met1_mcon_enclosure")
    end = rules.kit_dbu("met1_mcon_enclosure_end")
    y = cell.track(track)
    for x in dict.fromkeys(xs):
        contact_array(cell, "mcon", (x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2))
    if len(set(xs)) > 1:
        cell.box("met1", min(xs) - mcon // 2 - end, y - mcon // 2 - side, max(xs) + mcon // 2 + end,
                 y + mcon // 2 + side)


def check_contacts(cell, strips):
    """Refuse a poly contact that a wide diffusion reaches (licon.14 to n diffusion, licon.9 to p diffusion)."""
    rules = cell.rules
    # licon.11 keeps every diffusion contact off poly, so each licon on poly is a poly contact, even one that a
    # strip too wide for its track has grown over
    on_poly = cell.region("licon").interacting(cell.region("poly"))
    for kind, key in (("n", "poly_licon_to_diff"), ("p", "poly_licon_to_pdiff")):
        diffs = db.Region([strip[kind].diff for strip in strips.values()])
        near = on_poly.interacting(diffs.sized(rules.kit_dbu(key) - 5))
        if not near.is_empty():
            box = next(near.each()).bbox()
            raise RuleError(f"{cell.name}: the poly contact at ({box.center().x}, {box.center().y}) nm is nearer than "
                            f"{rules.kit(key)} um to the {kind} diffusion ({rules.rule_name(key)}); narrow the "
                            f"strip or move the contact")
