"""Inverter"""

from dataclasses import dataclass

from oxscan.cells.template import RowCell
from oxscan.pcells import Mos, mos, poly_contact
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu

INPUT_TRACK = 4


@dataclass
class Stage:
    """One drawn inverter: its strips, the li1 walls of its drains and the li1 of its gate contact."""

    nmos: Mos
    pmos: Mos
    drains: list
    contact: object


def pair(name, devices):
    """The n and p device of one inverter, refused unless they share gate, drain and fingers and each source is
    its rail."""
    by_kind = {device.kind: device for device in devices}
    if sorted(by_kind) != ["n", "p"] or len(devices) != 2:
        raise RuleError(f"{name}: an inverter has one n and one p device")
    n, p = by_kind["n"], by_kind["p"]
    if (n.l, n.fingers) != (p.l, p.fingers):
        raise RuleError(f"{name}: n and p devices must share length and fingers to share gates")
    if (n.gate, n.drain) != (p.gate, p.drain) or (n.source, p.source) != ("VGND", "VPWR"):
        raise RuleError(f"{name}: devices {n.name} and {p.name} must share gate and drain, with sources on VGND "
                        f"and VPWR, to form an inverter")
    return n, p


def stage_length(rules, n):
    return diff_length(rules, to_dbu(n.l), n.fingers)


def draw_stage(cell, n, p, x, track):
    """An inverter from x: fingers under shared gates, sources on even columns to the rails, drains joined, and a
    contact on the first gate at the pin column nearest its centre, on a met1 track."""
    rules = cell.rules
    room = cell.width - rules.kit_dbu("diff_spacing")
    nmos = mos(cell, "n", n.w, n.l, n.fingers, x, rules.template_dbu("ndiff_bottom"), max_length=room)
    pmos = mos(cell, "p", p.w, p.l, p.fingers, x, rules.template_dbu("pdiff_top") - to_dbu(p.w), max_length=room)

    # gates joined across the row
    for lower, upper in zip(nmos.gates, pmos.gates):
        cell.box("poly", lower.left, lower.top, lower.right, upper.bottom)

    # sources to the rails
    for index in range(0, len(nmos.columns), 2):
        low, high = nmos.columns[index], pmos.columns[index]
        cell.box("li1", low.left, 0, low.right, low.top)
        cell.box("li1", high.left, high.bottom, high.right, cell.height)

    # drains walled from n to p
    drains = []
    for index in range(1, len(nmos.columns), 2):
        low, high = nmos.columns[index], pmos.columns[index]
        drains.append(cell.box("li1", low.left, low.bottom, low.right, high.top))

    # Drains are joined one track above the gate contact, between the strips, where the inner sources have
    # stopped, so the join keeps off the gate bar.
    if len(drains) > 1:
        half_li = rules.kit_dbu("li1_width") // 2
        y = cell.track(track + 1)
        spacing = rules.kit_dbu("li1_spacing")
        if y - half_li - spacing < nmos.columns[0].top or y + half_li + spacing > pmos.columns[0].bottom:
            raise RuleError(f"{cell.name}: the drain join on track {track + 1} comes within "
                            f"{rules.kit('li1_spacing')} um of a source column ({rules.rule_name('li1_spacing')})")
        cell.box("li1", drains[0].left, y - half_li, drains[-1].right, y + half_li)

    # contact on the first gate
    gate = nmos.gates[0]
    column = round((gate.center().x - cell.column(0)) / cell.site)
    contact = poly_contact(cell, cell.column(column), cell.track(track))
    if not (gate.left <= contact.left and contact.right <= gate.right):
        raise RuleError(f"{cell.name}: the gate contact leaves its gate; widen L or move the column")

    # gates of several fingers joined by a poly bar through the contact's pad
    if n.fingers > 1:
        half = rules.kit_dbu("licon_size") // 2 + rules.kit_dbu("licon_poly_enclosure")
        y = cell.track(track)
        cell.box("poly", gate.left, y - half, nmos.gates[-1].right, y + half)
    return Stage(nmos, pmos, drains, contact)


def input_pin(cell, contact, net, track):
    """A gate contact stretched over three tracks for router access."""
    half_via = to_dbu(cell.rules.via_l1m1("li1")[1]) // 2
    landing = cell.box("li1", contact.left, cell.track(track - 1) - half_via,
                       contact.right, cell.track(track + 1) + half_via)
    cell.pin(net, landing)


def output_pin(cell, stage, net):
    """The last drain widened onto the pin column at or right of its centre."""
    last = stage.drains[-1]
    column = 0
    while cell.column(column) < last.center().x:
        column += 1
    half_via = to_dbu(cell.rules.via_l1m1("li1")[0]) // 2
    reach = cell.box("li1", last.left, last.bottom, max(last.right, cell.column(column) + half_via), last.top)
    cell.pin(net, reach)


def draw(layout, rules, sizing):
    n, p = pair(sizing.name, sizing.devices)
    (pin_in,), (pin_out,) = sizing.inputs, sizing.outputs
    if (n.gate, n.drain) != (pin_in, pin_out):
        raise RuleError(f"{sizing.name}: the inverter must take {pin_in} to {pin_out}, not {n.gate} to {n.drain}")
    cell = RowCell(layout, rules, sizing.name, sizing.sites)

    # devices, centred in the cell
    x = (cell.width - stage_length(rules, n)) // 2
    x -= x % 5
    stage = draw_stage(cell, n, p, x, INPUT_TRACK)
    output_pin(cell, stage, pin_out)
    input_pin(cell, stage.contact, pin_in, INPUT_TRACK)
    return cell
