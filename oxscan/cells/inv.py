"""Inverter"""

from oxscan.cells.template import RowCell
from oxscan.pcells import mos, poly_contact
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu


def draw(layout, rules, sizing, input_track=4, output_column=None):
    cell = RowCell(layout, rules, sizing.name, sizing.sites)
    by_kind = {device.kind: device for device in sizing.devices}
    if sorted(by_kind) != ["n", "p"] or len(sizing.devices) != 2:
        raise RuleError(f"{sizing.name}: an inverter has one n and one p device")
    n, p = by_kind["n"], by_kind["p"]
    if (n.l, n.fingers) != (p.l, p.fingers):
        raise RuleError(f"{sizing.name}: n and p devices must share length and fingers to share gates")
    (pin_in,), (pin_out,) = sizing.inputs, sizing.outputs

    # devices, centred in the cell
    length = diff_length(rules, to_dbu(n.l), n.fingers)
    x = (cell.width - length) // 2
    x -= x % 5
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

    # drains joined into the output, widened onto a pin column
    drains = []
    for index in range(1, len(nmos.columns), 2):
        low, high = nmos.columns[index], pmos.columns[index]
        drains.append(cell.box("li1", low.left, low.bottom, low.right, high.top))
    last = drains[-1]
    column = output_column if output_column is not None else _column_right_of(cell, last.center().x)
    half_via = to_dbu(rules.via_l1m1("li1")[0]) // 2
    reach = cell.box("li1", last.left, last.bottom, max(last.right, cell.column(column) + half_via), last.top)
    if len(drains) > 1:
        cell.box("li1", drains[0].left, last.bottom, last.right, last.bottom + rules.kit_dbu("li1_width"))
    cell.pin(pin_out, reach)

    # input contact on the first gate, on a pin column and a met1 track
    gate = nmos.gates[0]
    column = round((gate.center().x - cell.column(0)) / cell.site)
    contact = poly_contact(cell, cell.column(column), cell.track(input_track))
    if not (gate.left <= contact.left and contact.right <= gate.right):
        raise RuleError(f"{sizing.name}: input contact leaves its gate; widen L or move the column")

    # stretch the input over three tracks for router access
    half_via = to_dbu(rules.via_l1m1("li1")[1]) // 2
    landing = cell.box("li1", contact.left, cell.track(input_track - 1) - half_via,
                       contact.right, cell.track(input_track + 1) + half_via)
    cell.pin(pin_in, landing)
    return cell


def _column_right_of(cell, x):
    index = 0
    while cell.column(index) < x:
        index += 1
    return index
