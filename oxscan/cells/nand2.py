"""Two-input NAND"""

from dataclasses import dataclass

from oxscan.cells import inv
from oxscan.cells.sdff import _band, rail_columns
from oxscan.cells.template import RowCell
from oxscan.pcells import mos
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu

# Track of the band that joins the output's two columns, one above the input pins
OUTPUT_TRACK = 6


@dataclass
class Plan:
    """What the table asks of the two strips: the input on each gate column from the left, the nets of the contact
    columns, one W for each kind and one L for each gate column."""

    gates: list
    columns: dict
    widths: dict
    lengths: list


def check_table(sizing):
    """Refuse a table that is not one n stack and one p pair on two shared gate columns.

    The n device whose drain or source is the output takes the right-hand gate column, next to the output column,
    so the table sets the order of the stack.
    """
    if len(sizing.inputs) != 2 or len(sizing.outputs) != 1 or len(sizing.nets) != 1:
        raise RuleError(f"{sizing.name}: a two-input NAND has two inputs, one output and one inner net, not "
                        f"{sizing.inputs}, {sizing.outputs} and {sizing.nets}")
    (output,), (inner,) = sizing.outputs, sizing.nets
    devices = {kind: [device for device in sizing.devices if device.kind == kind] for kind in ("n", "p")}
    if len(devices["n"]) != 2 or len(devices["p"]) != 2 or len(sizing.devices) != 4:
        raise RuleError(f"{sizing.name}: a two-input NAND has two n and two p devices, not "
                        f"{[device.name for device in sizing.devices]}")
    if any(device.fingers != 1 for device in sizing.devices):
        raise RuleError(f"{sizing.name}: every device must have one finger, so each gate column holds one n and "
                        f"one p device")

    # n stack from VGND through the inner net to the output
    ends = {frozenset((device.drain, device.source)): device for device in devices["n"]}
    lower, upper = ends.get(frozenset(("VGND", inner))), ends.get(frozenset((inner, output)))
    if lower is None or upper is None:
        found = [f"{device.name} {device.source}-{device.drain}" for device in devices["n"]]
        raise RuleError(f"{sizing.name}: the n devices must be in series from VGND through {inner} to {output}, "
                        f"not {found}")
    gates = [lower.gate, upper.gate]
    if sorted(gates) != sorted(sizing.inputs):
        raise RuleError(f"{sizing.name}: the gates of {lower.name} and {upper.name} must be the inputs "
                        f"{sizing.inputs}, one each, not {gates}")

    # p pair from VPWR to the output, one under each gate column
    lengths = []
    for gate, n in zip(gates, (lower, upper)):
        found = [device for device in devices["p"] if device.gate == gate]
        if len(found) != 1 or {found[0].drain, found[0].source} != {"VPWR", output}:
            raise RuleError(f"{sizing.name}: input {gate} needs one p device between VPWR and {output}, not "
                            f"{[f'{device.name} {device.source}-{device.drain}' for device in found]}")
        if found[0].l != n.l:
            raise RuleError(f"{sizing.name}: devices {n.name} and {found[0].name} share a gate column, so they need "
                            f"one L, not {n.l} and {found[0].l}")
        lengths.append(n.l)

    widths = {}
    for kind in ("n", "p"):
        sizes = {device.w for device in devices[kind]}
        if len(sizes) != 1:
            raise RuleError(f"{sizing.name}: both {kind} devices must have one W, because they share a strip, not "
                            f"{sorted(sizes)}")
        widths[kind] = sizes.pop()
    columns = {"n": ["VGND", inner, output], "p": ["VPWR", output, "VPWR"]}
    return Plan(gates, columns, widths, lengths)


def strip_length(rules, plan):
    return diff_length(rules, [to_dbu(length) for length in plan.lengths], len(plan.lengths))


def sites_needed(rules, plan):
    """Fewest sites that hold the strips, with half the diffusion spacing at each side edge."""
    total = strip_length(rules, plan) + rules.kit_dbu("diff_spacing")
    return -(-total // to_dbu(rules.template("site_width")))


def draw(layout, rules, sizing):
    plan = check_table(sizing)
    cell = RowCell(layout, rules, sizing.name, sizing.sites)
    (output,) = sizing.outputs

    # strips, centred in the cell
    spacing = rules.kit_dbu("diff_spacing")
    x = (cell.width - strip_length(rules, plan)) // 2
    x -= x % 5
    if x < spacing // 2:
        raise RuleError(f"{sizing.name}: the strips need {sites_needed(rules, plan)} sites, not {sizing.sites} "
                        f"(difftap.15a to the cell edge)")
    strips = {}
    for kind in ("n", "p"):
        w = plan.widths[kind]
        y = rules.template_dbu("ndiff_bottom") if kind == "n" else rules.template_dbu("pdiff_top") - to_dbu(w)
        strips[kind] = mos(cell, kind, w, plan.lengths, len(plan.lengths), x, y)

    # gates joined across the row
    for lower, upper in zip(strips["n"].gates, strips["p"].gates):
        cell.box("poly", lower.left, lower.top, lower.right, upper.bottom)

    # sources to the rails
    rail_columns(cell, {"nand": strips}, {"nand": {"columns": plan.columns}})

    # output from the end of the n stack and the middle of the p pair
    low, high = strips["n"].columns[-1], strips["p"].columns[1]
    _band(cell, low, high, OUTPUT_TRACK)
    band = _band(cell, high, low, OUTPUT_TRACK)
    cell.pin(output, band)

    # The output band runs under the right-hand VPWR column of the p strip, which reaches down towards it as the
    # strip widens, so a strip wider than 0.925 um is refused.
    li1_spacing = rules.kit_dbu("li1_spacing")
    for net, column in zip(plan.columns["p"], strips["p"].columns):
        above = column.left < band.right and band.left < column.right
        if net == "VPWR" and above and column.bottom < band.top + li1_spacing:
            raise RuleError(f"{sizing.name}: the output band on track {OUTPUT_TRACK} comes within "
                            f"{rules.kit('li1_spacing')} um of a VPWR column of the p strip of W = "
                            f"{plan.widths['p']} um ({rules.rule_name('li1_spacing')})")

    # input pins on their gate columns
    for net, gate in zip(plan.gates, strips["n"].gates):
        contact = cell.gate_contact(gate, inv.INPUT_TRACK, "centre", li1_vertical=True)
        inv.input_pin(cell, contact, net, inv.INPUT_TRACK)
    return cell
