"""Scan flip-flop"""

from oxscan.cells.template import RowCell
from oxscan.pcells import contact_array, mos, poly_contact
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu

# Strips from left to right, each with its devices and gate nets in gate order and the nets of its contact columns.
# The master and slave latches share one strip through m2. The n and p devices of a strip share gate columns.
STRIPS = {
    "select": {
        "devices": {"n": ["MNSE", "MND", "MNSEB", "MNSI", "MNSE1"], "p": ["MPSE1", "MPD", "MPSEB", "MPSI", "MPSE"]},
        "gates": {"n": ["SE", "D", "seb", "SI", "SE"], "p": ["SE", "D", "seb", "SI", "SE"]},
        "columns": {"n": ["seb", "VGND", "n0", "db", "n1", "VGND"], "p": ["VPWR", "p0", "db", "p1", "VPWR", "seb"]},
    },
    "latches": {
        "devices": {"n": ["MNTM", "MNFM", "MNFMD", "MNM", "MNTS", "MNFS", "MNFSD", "MNS"],
                    "p": ["MPTM", "MPFM", "MPFMD", "MPM", "MPTS", "MPFS", "MPFSD", "MPS"]},
        "gates": {"n": ["clkn", "clkp", "m2", "m1", "clkp", "clkn", "s2", "s1"],
                  "p": ["clkp", "clkn", "m2", "m1", "clkn", "clkp", "s2", "s1"]},
        "columns": {"n": ["db", "m1", "nfm", "VGND", "m2", "s1", "nfs", "VGND", "s2"],
                    "p": ["db", "m1", "pfm", "VPWR", "m2", "s1", "pfs", "VPWR", "s2"]},
    },
    "output": {
        "devices": {"n": ["MNQ"], "p": ["MPQ"]},
        "gates": {"n": ["s2"], "p": ["s2"]},
        "columns": {"n": ["VGND", "Q"], "p": ["VPWR", "Q"]},
    },
    "clock": {
        "devices": {"n": ["MNCK", "MNCKB"], "p": ["MPCK", "MPCKB"]},
        "gates": {"n": ["CLK", "clkn"], "p": ["CLK", "clkn"]},
        "columns": {"n": ["clkn", "VGND", "clkp"], "p": ["clkn", "VPWR", "clkp"]},
    },
}

# Transmission gates of the latch strip whose poly is split, in pairs by gate index
PAIRS = [(0, 1), (4, 5)]

# Tracks between the n and p rows
INNER_LOW, INNER_HIGH = 3, 7
RETURN_LOW, RETURN_HIGH = 4, 6
MIDDLE = 5
SPINES = {"clkn": 4, "clkp": 7}


def strip_lengths(rules, l_dbu):
    return {name: diff_length(rules, l_dbu, len(strip["devices"]["n"])) for name, strip in STRIPS.items()}


def sites_needed(rules, l_um):
    """Fewest sites that hold every strip at gate length l_um, with half the diffusion spacing at each side edge."""
    spacing = rules.kit_dbu("diff_spacing")
    total = sum(strip_lengths(rules, to_dbu(l_um)).values()) + len(STRIPS) * spacing
    site = to_dbu(rules.template("site_width"))
    return -(-total // site)


def check_table(sizing):
    """Refuse a sizing table whose devices, nets or sizes differ from the strips drawn here."""
    devices = {device.name: device for device in sizing.devices}
    names = {name for strip in STRIPS.values() for kind in ("n", "p") for name in strip["devices"][kind]}
    if set(devices) != names:
        raise RuleError(f"{sizing.name}: the generator draws exactly {sorted(names)}, not {sorted(devices)}")
    lengths = {device.l for device in devices.values()}
    if len(lengths) != 1 or any(device.fingers != 1 for device in devices.values()):
        raise RuleError(f"{sizing.name}: every device must have one finger and the same L, so gates share poly")
    width = {}
    for kind in ("n", "p"):
        sizes = {device.w for device in devices.values() if device.kind == kind}
        if len(sizes) != 1:
            raise RuleError(f"{sizing.name}: every {kind} device must have the same W, because they share strips")
        width[kind] = sizes.pop()
    for strip in STRIPS.values():
        for kind in ("n", "p"):
            columns = strip["columns"][kind]
            for index, name in enumerate(strip["devices"][kind]):
                device = devices[name]
                drawn = (strip["gates"][kind][index], {columns[index], columns[index + 1]})
                found = (device.gate, {device.drain, device.source})
                if device.kind != kind or found != drawn:
                    raise RuleError(f"{sizing.name}: device {name} is drawn as a {kind} device with gate {drawn[0]} "
                                    f"between {sorted(drawn[1])}, but the table has a {device.kind} device with gate "
                                    f"{found[0]} between {sorted(found[1])}")
    return width, lengths.pop()


def draw(layout, rules, sizing):
    width, length = check_table(sizing)
    cell = RowCell(layout, rules, sizing.name, sizing.sites)

    # strips, centred in the cell
    spacing = rules.kit_dbu("diff_spacing")
    lengths = strip_lengths(rules, to_dbu(length))
    x = (cell.width - sum(lengths.values()) - (len(STRIPS) - 1) * spacing) // 2
    x -= x % 5
    if x < spacing // 2:
        raise RuleError(f"{sizing.name}: L = {length} um needs {sites_needed(rules, length)} sites, "
                        f"not {sizing.sites} (difftap.15a to the cell edge)")
    bottom = {"n": rules.template_dbu("ndiff_bottom"), "p": rules.template_dbu("pdiff_top") - to_dbu(width["p"])}
    strips = {}
    for name, strip in STRIPS.items():
        count = len(strip["devices"]["n"])
        strips[name] = {kind: mos(cell, kind, width[kind], length, count, x, bottom[kind]) for kind in ("n", "p")}
        x += lengths[name] + spacing

    # poly across the row, split on the transmission gates
    split = {index for pair in PAIRS for index in pair}
    for name, strip in strips.items():
        for index, (lower, upper) in enumerate(zip(strip["n"].gates, strip["p"].gates)):
            if name != "latches" or index not in split:
                cell.box("poly", lower.left, lower.top, lower.right, upper.bottom)

    # sources to the rails
    rail_columns(cell, strips, STRIPS)

    _draw_select(cell, strips["select"], strips["latches"])
    spines = _draw_latches(cell, strips["latches"], strips["output"])
    _draw_output(cell, strips["output"])
    _draw_clock(cell, strips["clock"], spines)
    return cell


def rail_columns(cell, strips, plan):
    """li1 from every contact column on VGND or VPWR to its rail."""
    for name, strip in strips.items():
        for kind, rail in (("n", "VGND"), ("p", "VPWR")):
            for net, column in zip(plan[name]["columns"][kind], strip[kind].columns):
                if net == rail and kind == "n":
                    cell.box("li1", column.left, 0, column.right, column.top)
                elif net == rail:
                    cell.box("li1", column.left, column.bottom, column.right, cell.height)


def _draw_select(cell, strip, latches):
    """The multiplexer of mux2_1, with db carried on to the latch strip's first column."""
    n_columns = dict(zip(STRIPS["select"]["columns"]["n"], strip["n"].columns))
    p_columns = dict(zip(STRIPS["select"]["columns"]["p"], strip["p"].columns))
    select, data, select_bar, scan, select_right = strip["n"].gates

    # gate contacts
    low = cell.gate_contact(select_bar, INNER_LOW, "left")
    pin_scan = cell.gate_contact(scan, RETURN_LOW, "centre")
    select_left = cell.gate_contact(select, MIDDLE, "centre")
    select_far = cell.gate_contact(select_right, MIDDLE, "centre")
    pin_data = cell.gate_contact(data, RETURN_HIGH, "centre")
    high = cell.gate_contact(select_bar, INNER_HIGH, "right")

    # seb from both strips to its gate
    _band(cell, n_columns["seb"], low, INNER_LOW)
    _band(cell, p_columns["seb"], high, INNER_HIGH)

    # db from both strips to the wall on the latch strip's first column
    wall = _wall(cell, latches["n"].columns[0], latches["p"].columns[0])
    _band(cell, n_columns["db"], wall, INNER_LOW)
    _band(cell, p_columns["db"], wall, RETURN_HIGH)

    # SE joins its two gates along one track
    half_li = cell.rules.kit_dbu("li1_width") // 2
    select_band = cell.box("li1", select_left.left, cell.track(MIDDLE) - half_li, select_far.right,
                           cell.track(MIDDLE) + half_li)
    cell.pin("SE", select_band)

    # D reaches up one more track for router access
    centre = pin_data.center().x
    data_pin = cell.box("li1", centre - half_li, pin_data.bottom, centre + half_li, cell.track(INNER_HIGH) + half_li)
    cell.pin("D", data_pin)
    cell.pin("SI", pin_scan)


def _draw_latches(cell, strip, output, nets=None, tracks=SPINES):
    """Both latches; returns the mcon positions of each clock spine.

    nets are the latch strip's gate nets (sdff_1's by default) and tracks the met1 track of each clock spine. With
    no output strip, s2 is left at its feedback gate for the caller to carry on.
    """
    nets = nets or STRIPS["latches"]["gates"]
    columns = {kind: strip[kind].columns for kind in ("n", "p")}
    gates = strip["n"].gates
    spines = {net: [] for net in tracks}

    # inner nodes m1 and s1 to their inverter gates, n side low and p side high, joined by that gate's poly
    for column, gate in ((1, 3), (5, 7)):
        low = _centre_contact(cell, gates[gate], INNER_LOW)
        high = _centre_contact(cell, gates[gate], INNER_HIGH)
        _band(cell, columns["n"][column], low, INNER_LOW)
        _band(cell, columns["p"][column], high, INNER_HIGH)

    # inverter outputs m2 and s2 back to their feedback gates on the inner tracks
    for column, gate in ((4, 2), (8, 6)):
        low = _centre_contact(cell, gates[gate], RETURN_LOW)
        high = _centre_contact(cell, gates[gate], RETURN_HIGH)
        _band(cell, columns["n"][column], low, RETURN_LOW)
        _band(cell, columns["p"][column], high, RETURN_HIGH)

    # s2 on to the output inverter
    if output is not None:
        output_contact = _centre_contact(cell, output["n"].gates[0], RETURN_LOW)
        _band(cell, columns["n"][8], output_contact, RETURN_LOW)

    for first, second in PAIRS:
        _draw_pair(cell, strip, first, second, spines, nets, tracks)
    return spines


def _draw_pair(cell, strip, first, second, spines, nets=None, tracks=SPINES, climb="first"):
    """Split poly of two transmission gates whose n and p gate nets are swapped between them.

    The net of the first gate's p half and the second gate's n half is one poly shape, bent across the contact
    column between them; the other net joins the first gate's n half and the second gate's p half in li1 over it.
    nets are the strip's gate nets (sdff_1's latch strip by default), tracks the met1 track that each of the two nets
    is reached on, and spines collects the x of each net's contact on its track. climb names the gate whose column
    the crossing net's li1 rises on; "second" leaves the first gate's column free above the bend.
    """
    rules = cell.rules
    half_li = rules.kit_dbu("li1_width") // 2
    pad = rules.kit_dbu("licon_size") // 2 + rules.kit_dbu("licon_poly_enclosure")
    poly_spacing = rules.kit_dbu("poly_spacing")
    gates = nets or STRIPS["latches"]["gates"]
    bent, crossing = gates["p"][first], gates["n"][first]
    n_first, n_second = strip["n"].gates[first], strip["n"].gates[second]
    p_first, p_second = strip["p"].gates[first], strip["p"].gates[second]

    # poly: the crossing net's halves end below and above the bend, which keeps poly.2 to both
    bend_bottom = cell.track(INNER_LOW) + pad + poly_spacing
    bend_top = cell.track(RETURN_HIGH) - pad - poly_spacing
    if bend_top - bend_bottom < rules.kit_dbu("poly_width"):
        raise RuleError(f"{cell.name}: the bent poly of {bent} has no room between tracks {INNER_LOW} and "
                        f"{RETURN_HIGH} (poly.1a)")
    cell.box("poly", n_first.left, n_first.top, n_first.right, cell.track(INNER_LOW) + pad)
    cell.box("poly", p_first.left, bend_bottom, p_first.right, p_first.bottom)
    cell.box("poly", n_first.left, bend_bottom, n_second.right, bend_top)
    cell.box("poly", n_second.left, n_second.top, n_second.right, bend_top)
    cell.box("poly", p_second.left, cell.track(RETURN_HIGH) - pad, p_second.right, p_second.bottom)

    # the crossing net: first gate's n half, up one of the two gates, over to the second gate's p half
    low = _centre_contact(cell, n_first, INNER_LOW)
    high = _centre_contact(cell, n_second, RETURN_HIGH)
    top = max(RETURN_HIGH, tracks[crossing])
    x = low.center().x
    if climb == "first":
        cell.box("li1", x - half_li, low.bottom, x + half_li, cell.track(top) + half_li)
        cell.box("li1", x - half_li, cell.track(RETURN_HIGH) - half_li, high.right,
                 cell.track(RETURN_HIGH) + half_li)
    elif climb == "second":
        rise = high.center().x
        cell.box("li1", low.left, cell.track(INNER_LOW) - half_li, rise + half_li, cell.track(INNER_LOW) + half_li)
        cell.box("li1", rise - half_li, cell.track(INNER_LOW) - half_li, rise + half_li, high.top)
    else:
        raise RuleError(f"{cell.name}: the crossing net of {bent} climbs on the first or second gate, not {climb!r}")
    spines[crossing].append(x)

    # the bent net's contact sits on the half that reaches its spine
    if tracks[bent] >= RETURN_HIGH:
        contact = _centre_contact(cell, n_first, tracks[bent])
    else:
        contact = _centre_contact(cell, n_second, tracks[bent])
    spines[bent].append(contact.center().x)


def _draw_output(cell, strip):
    """Output drains joined and widened onto the nearest pin column."""
    half_via = to_dbu(cell.rules.via_l1m1("li1")[0]) // 2
    low, high = strip["n"].columns[1], strip["p"].columns[1]
    centre = low.center().x
    column = min(range(cell.sites), key=lambda index: abs(cell.column(index) - centre))
    output = cell.box("li1", min(low.left, cell.column(column) - half_via), low.bottom,
                      max(low.right, cell.column(column) + half_via), high.top)
    cell.pin("Q", output)


def _draw_clock(cell, strip, spines):
    """Clock inverters, their outputs walled from n to p and met1 spines out to the latches."""
    rules = cell.rules
    half_li = rules.kit_dbu("li1_width") // 2
    clock, clock_bar = strip["n"].gates
    walls = {net: _wall(cell, low, high) for net, low, high in zip(
        STRIPS["clock"]["columns"]["n"], strip["n"].columns, strip["p"].columns) if net in SPINES}

    # clkn on to the second inverter's gate
    contact = _centre_contact(cell, clock_bar, INNER_LOW)
    _band(cell, walls["clkn"], contact, INNER_LOW)

    # CLK over two tracks for router access
    pin = cell.gate_contact(clock, MIDDLE, "centre")
    centre = pin.center().x
    cell.pin("CLK", cell.box("li1", centre - half_li, pin.bottom, centre + half_li, cell.track(MIDDLE + 1) + half_li))

    # spines on met1
    mcon = rules.kit_dbu("mcon_size")
    side = rules.kit_dbu("met1_mcon_enclosure")
    end = rules.kit_dbu("met1_mcon_enclosure_end")
    for net, track in SPINES.items():
        xs = [*spines[net], walls[net].center().x]
        y = cell.track(track)
        for x in xs:
            contact_array(cell, "mcon", (x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2))
        cell.box("met1", min(xs) - mcon // 2 - end, y - mcon // 2 - side, max(xs) + mcon // 2 + end,
                 y + mcon // 2 + side)


def _centre_contact(cell, gate, track):
    x = gate.center().x
    return poly_contact(cell, x - x % 5, cell.track(track), li1_vertical=False)


def _band(cell, column, target, track):
    """li1 from a strip's contact column along a track to a contact or a wall, up from n and down from p; returns
    the piece along the track."""
    half_li = cell.rules.kit_dbu("li1_width") // 2
    y = cell.track(track)
    if column.top < y:
        cell.box("li1", column.left, column.bottom, column.right, y + half_li)
    elif column.bottom > y:
        cell.box("li1", column.left, y - half_li, column.right, column.top)
    return cell.box("li1", min(column.left, target.left), y - half_li, max(column.right, target.right), y + half_li)


def _wall(cell, low, high):
    """li1 joining an n column to the p column above it."""
    return cell.box("li1", low.left, low.bottom, low.right, high.top)
