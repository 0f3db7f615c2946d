"""Two-input multiplexer"""

from oxscan.cells.sdff import _band
from oxscan.cells.template import RowCell
from oxscan.pcells import mos
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu

# Gates from left to right on the shared strip, then the output inverter on its own strip. The n and p devices
# under one gate share its poly, so both networks follow the same gate order.
STRIP = {
    "n": ["MNS", "MNA0", "MNSB", "MNA1", "MNS1"],
    "p": ["MPS1", "MPA0", "MPSB", "MPA1", "MPS"],
}
OUTPUT = {"n": "MNX", "p": "MPX"}

# Nets on the contact columns of each strip, left to right
COLUMNS = {
    "n": ["sb", "VGND", "n0", "xb", "n1", "VGND"],
    "p": ["VPWR", "p0", "xb", "p1", "VPWR", "sb"],
}
OUTPUT_COLUMNS = {"n": ["VGND", "X"], "p": ["VPWR", "X"]}


def strip_lengths(rules, l_dbu):
    """Diffusion lengths of the five-gate strip and of the output inverter."""
    return diff_length(rules, l_dbu, len(STRIP["n"])), diff_length(rules, l_dbu, 1)


def sites_needed(rules, l_um):
    """Fewest sites that hold both strips at gate length l_um, with half the diffusion spacing at each side edge."""
    spacing = rules.kit_dbu("diff_spacing")
    strip, inverter = strip_lengths(rules, to_dbu(l_um))
    site = to_dbu(rules.template("site_width"))
    return -(-(strip + spacing + inverter + spacing) // site)


def draw(layout, rules, sizing):
    cell = RowCell(layout, rules, sizing.name, sizing.sites)
    devices = {device.name: device for device in sizing.devices}
    names = {name for kind in STRIP for name in STRIP[kind]} | set(OUTPUT.values())
    if set(devices) != names:
        raise RuleError(f"{sizing.name}: the generator draws exactly {sorted(names)}, not {sorted(devices)}")
    lengths = {devices[name].l for name in names}
    if len(lengths) != 1 or any(device.fingers != 1 for device in devices.values()):
        raise RuleError(f"{sizing.name}: every device must have one finger and the same L, so gates share poly")
    width = {}
    for kind in ("n", "p"):
        sizes = {devices[name].w for name in (*STRIP[kind], OUTPUT[kind])}
        if len(sizes) != 1:
            raise RuleError(f"{sizing.name}: every {kind} device must have the same W, because they share a strip")
        width[kind] = sizes.pop()
    length = lengths.pop()

    # strips, centred in the cell
    spacing = rules.kit_dbu("diff_spacing")
    strip, inverter = strip_lengths(rules, to_dbu(length))
    x = (cell.width - strip - spacing - inverter) // 2
    x -= x % 5
    if x < spacing // 2:
        raise RuleError(f"{sizing.name}: L = {length} um needs {sites_needed(rules, length)} sites, "
                        f"not {sizing.sites} (difftap.15a to the cell edge)")
    bottom = {"n": rules.template_dbu("ndiff_bottom"), "p": rules.template_dbu("pdiff_top") - to_dbu(width["p"])}
    strips, inverters = {}, {}
    for kind in ("n", "p"):
        strips[kind] = mos(cell, kind, width[kind], length, len(STRIP[kind]), x, bottom[kind])
        inverters[kind] = mos(cell, kind, width[kind], length, 1, x + strip + spacing, bottom[kind])

    # gates joined across the row
    gates = strips["n"].gates + inverters["n"].gates
    for lower, upper in zip(gates, strips["p"].gates + inverters["p"].gates):
        cell.box("poly", lower.left, lower.top, lower.right, upper.bottom)

    # sources to the rails
    for kind, rail in (("n", "VGND"), ("p", "VPWR")):
        columns = list(zip(COLUMNS[kind], strips[kind].columns)) + list(zip(OUTPUT_COLUMNS[kind],
                                                                          inverters[kind].columns))
        for net, column in columns:
            if net == rail and kind == "n":
                cell.box("li1", column.left, 0, column.right, column.top)
            elif net == rail:
                cell.box("li1", column.left, column.bottom, column.right, cell.height)
    n_columns = dict(zip(COLUMNS["n"], strips["n"].columns))
    p_columns = dict(zip(COLUMNS["p"], strips["p"].columns))

    # gate contacts; sb and xb each take two, so their own poly carries them across the middle
    select, data0, select_bar, data1, select_right = gates[:5]
    output_gate = gates[5]
    low = cell.gate_contact(select_bar, 3, "left")
    output_low = cell.gate_contact(output_gate, 3, "centre")
    pin_a1 = cell.gate_contact(data1, 4, "centre")
    select_left = cell.gate_contact(select, 5, "centre")
    select_far = cell.gate_contact(select_right, 5, "centre")
    pin_a0 = cell.gate_contact(data0, 6, "centre")
    output_high = cell.gate_contact(output_gate, 6, "centre")
    high = cell.gate_contact(select_bar, 7, "right")

    # sb from the n strip under the poly of its gate, and from the p strip over it
    _band(cell, n_columns["sb"], low, 3)
    _band(cell, p_columns["sb"], high, 7)

    # xb from both strips to the output gate
    _band(cell, n_columns["xb"], output_low, 3)
    _band(cell, p_columns["xb"], output_high, 6)

    # S joins its two gates along one track
    half_li = rules.kit_dbu("li1_width") // 2
    select_band = cell.box("li1", select_left.left, cell.track(5) - half_li, select_far.right,
                           cell.track(5) + half_li)
    cell.pin("S", select_band)

    # A0 reaches up one more track for router access
    a0 = cell.box("li1", pin_a0.center().x - half_li, pin_a0.bottom, pin_a0.center().x + half_li,
                  cell.track(7) + half_li)
    cell.pin("A0", a0)
    cell.pin("A1", pin_a1)

    # output drains joined and widened onto a pin column
    low_drain, high_drain = inverters["n"].columns[1], inverters["p"].columns[1]
    column = max(index for index in range(sizing.sites) if cell.column(index) < low_drain.left)
    half_via = to_dbu(rules.via_l1m1("li1")[0]) // 2
    output = cell.box("li1", min(low_drain.left, cell.column(column) - half_via), low_drain.bottom,
                      low_drain.right, high_drain.top)
    cell.pin("X", output)
    return cell
