"""Buffer"""

from oxscan.cells import inv
from oxscan.cells.template import RowCell
from oxscan.tech import RuleError, to_dbu

INNER_TRACK = 4


def check_table(sizing):
    """The n and p devices of the input and the output inverter, refused unless the table is exactly the two."""
    if len(sizing.inputs) != 1 or len(sizing.outputs) != 1 or len(sizing.nets) != 1:
        raise RuleError(f"{sizing.name}: a buffer has one input, one output and one inner net, not "
                        f"{sizing.inputs}, {sizing.outputs} and {sizing.nets}")
    (pin_in,), (pin_out,), (inner,) = sizing.inputs, sizing.outputs, sizing.nets
    stages = []
    for gate, drain in ((pin_in, inner), (inner, pin_out)):
        devices = [device for device in sizing.devices if device.gate == gate]
        n, p = inv.pair(sizing.name, devices)
        if n.drain != drain:
            raise RuleError(f"{sizing.name}: the inverter on {gate} must drive {drain}, not {n.drain}")
        stages.append((n, p))
    if len(sizing.devices) != 4:
        raise RuleError(f"{sizing.name}: a buffer is two inverters, {pin_in} to {inner} and {inner} to {pin_out}, "
                        f"with no other device")
    return stages


def sites_needed(rules, stages):
    """Fewest sites that hold both stages, with half the diffusion spacing at each side edge."""
    total = sum(inv.stage_length(rules, n) for n, _ in stages) + 2 * rules.kit_dbu("diff_spacing")
    return -(-total // to_dbu(rules.template("site_width")))


def draw(layout, rules, sizing):
    stages = check_table(sizing)
    cell = RowCell(layout, rules, sizing.name, sizing.sites)
    (pin_in,), (pin_out,) = sizing.inputs, sizing.outputs

    # stages side by side, centred in the cell
    spacing = rules.kit_dbu("diff_spacing")
    first, second = (inv.stage_length(rules, n) for n, _ in stages)
    x = (cell.width - first - spacing - second) // 2
    x -= x % 5
    if x < spacing // 2:
        raise RuleError(f"{sizing.name}: the stages need {sites_needed(rules, stages)} sites, not {sizing.sites} "
                        f"(difftap.15a to the cell edge)")
    source = inv.draw_stage(cell, *stages[0], x, inv.INPUT_TRACK)
    load = inv.draw_stage(cell, *stages[1], x + first + spacing, INNER_TRACK)

    # inner net from the first drains to the second gate contact
    half_li = rules.kit_dbu("li1_width") // 2
    y = cell.track(INNER_TRACK)
    cell.box("li1", source.drains[0].left, y - half_li, load.contact.right, y + half_li)

    inv.output_pin(cell, load, pin_out)
    inv.input_pin(cell, source.contact, pin_in, inv.INPUT_TRACK)
    return cell
