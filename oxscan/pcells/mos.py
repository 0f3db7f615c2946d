"""Fingered thick-oxide MOS"""

from dataclasses import dataclass, field

from oxscan.pcells.contacts import cut_positions
from oxscan.tech import RuleError, to_dbu

MODELS = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}


@dataclass
class Mos:
    kind: str
    diff: object
    gates: list = field(default_factory=list)
    columns: list = field(default_factory=list)

    @property
    def length(self):
        return self.diff.width()


def check_size(rules, kind, w, l, fingers):
    """Refuse a device size that breaks a kit rule, naming the rule."""
    if kind not in MODELS:
        raise RuleError(f"device kind {kind!r} is neither n nor p")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RuleError(f"fingers {fingers!r} must be a whole number of at least 1")
    for label, value in (("W", w), ("L", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{label} = {value!r} is not a length in um")
    w_dbu = to_dbu(w, "device width")
    l_dbu = to_dbu(l, "device length")
    if l_dbu < rules.kit_dbu("gate_length"):
        raise RuleError(f"L = {l} um is under {rules.kit('gate_length')} um ({rules.rule_name('gate_length')})")
    if w_dbu < rules.kit_dbu("fet_width"):
        raise RuleError(f"W = {w} um is under {rules.kit('fet_width')} um ({rules.rule_name('fet_width')})")
    zone = (rules.template_dbu("ndiff_top") - rules.template_dbu("ndiff_bottom") if kind == "n"
            else rules.template_dbu("pdiff_top") - rules.template_dbu("pdiff_bottom"))
    if w_dbu > zone:
        raise RuleError(f"W = {w} um is over the {kind} diffusion zone of {zone / 1000:.3f} um (template)")
    return w_dbu, l_dbu


def gate_lengths(l, fingers):
    """One gate length a finger, from a single length or a list of one length per finger."""
    if isinstance(l, (list, tuple)):
        if len(l) != fingers:
            raise RuleError(f"{len(l)} gate lengths {list(l)} for {fingers} fingers; give one a finger")
        return list(l)
    return [l] * fingers


def diff_length(rules, l_dbu, fingers):
    """Diffusion length of a strip of fingers, with l_dbu one gate length or a list of one a finger."""
    end = rules.kit_dbu("licon_diff_enclosure_end") + rules.kit_dbu("licon_size") + rules.kit_dbu("licon_to_gate")
    inner = rules.kit_dbu("licon_size") + 2 * rules.kit_dbu("licon_to_gate")
    return 2 * end + sum(gate_lengths(l_dbu, fingers)) + (fingers - 1) * inner


def mos(canvas, kind, w, l, fingers, x, y, max_length=None):
    """Draw diffusion, gates and contacted source/drain columns from (x, y), the diffusion's lower left corner.

    l is one gate length for every finger, or a list of one length a finger from the left, so a strip of shared
    diffusion can hold devices of different lengths. Columns alternate source, drain, source... from the left.
    Each column's li1 strip is returned for wiring; implants, thick oxide and wells come from the cell template's
    bands.
    """
    rules = canvas.rules
    # a bad finger count is refused by check_size before any length is split from it
    whole = isinstance(fingers, int) and not isinstance(fingers, bool) and fingers >= 1
    lengths = gate_lengths(l, fingers) if whole else [l]
    sizes = [check_size(rules, kind, w, length, fingers) for length in lengths]
    w_dbu = sizes[0][0]
    l_dbus = [size[1] for size in sizes]
    length = diff_length(rules, l_dbus, fingers)
    if max_length is not None and length > max_length:
        shown = l if not isinstance(l, (list, tuple)) else list(l)
        raise RuleError(
            f"{fingers} fingers of L = {shown} um need {length / 1000:.3f} um of diffusion, "
            f"over the {max_length / 1000:.3f} um available (difftap.15a to the cell edge)")
    licon = rules.kit_dbu("licon_size")
    to_gate = rules.kit_dbu("licon_to_gate")
    end = rules.kit_dbu("licon_diff_enclosure_end")
    side = rules.kit_dbu("licon_diff_enclosure")
    li_end = rules.kit_dbu("li1_licon_enclosure_end")
    endcap = rules.kit_dbu("poly_endcap")

    diff = canvas.box("diff", x, y, x + length, y + w_dbu)
    device = Mos(kind, diff)
    ys = cut_positions(w_dbu - 2 * side, licon, rules.kit_dbu("licon_spacing"))
    column_x = x + end
    for finger in range(fingers + 1):
        for dy in ys:
            canvas.box("licon", column_x, y + side + dy, column_x + licon, y + side + dy + licon)
        bottom = y + side + ys[0] - li_end
        top = y + side + ys[-1] + licon + li_end
        device.columns.append(canvas.box("li1", column_x, bottom, column_x + licon, top))
        if finger < fingers:
            gate_x = column_x + licon + to_gate
            l_dbu = l_dbus[finger]
            device.gates.append(canvas.box("poly", gate_x, y - endcap, gate_x + l_dbu, y + w_dbu + endcap))
            column_x = gate_x + l_dbu + to_gate
    return device
