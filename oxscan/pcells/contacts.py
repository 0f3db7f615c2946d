"""Contact arrays and poly contacts"""

from oxscan.tech import RuleError

# cut layer, lower layer, upper layer and the kit rules of each pair
PAIRS = {
    "licon": {"cut": "licon", "size": "licon_size", "spacing": "licon_spacing"},
    "mcon": {"cut": "mcon", "size": "mcon_size", "spacing": "mcon_spacing"},
    "via": {"cut": "via", "size": "via_size", "spacing": "via_spacing"},
    "via2": {"cut": "via2", "size": "via2_size", "spacing": "via2_spacing"},
}


def cut_positions(length, size, spacing):
    """Centred cut offsets along a length, or an empty list when none fits."""
    if length < size:
        return []
    count = (length - size) // (size + spacing) + 1
    used = count * size + (count - 1) * spacing
    start = (length - used) // 2
    start -= start % 5
    return [start + i * (size + spacing) for i in range(count)]


def contact_array(canvas, pair, box):
    """Fill a box (x0, y0, x1, y1 in dbu) with the cuts of a layer pair, centred, and return the cuts."""
    if pair not in PAIRS:
        raise RuleError(f"unknown contact pair {pair!r}")
    rules = canvas.rules
    spec = PAIRS[pair]
    size = rules.kit_dbu(spec["size"])
    spacing = rules.kit_dbu(spec["spacing"])
    x0, y0, x1, y1 = box
    xs = cut_positions(x1 - x0, size, spacing)
    ys = cut_positions(y1 - y0, size, spacing)
    if not xs or not ys:
        raise RuleError(
            f"{pair} box {x1 - x0} x {y1 - y0} nm holds no cut of {size} nm ({rules.rule_name(spec['size'])})")
    cuts = []
    for dx in xs:
        for dy in ys:
            cuts.append(canvas.box(spec["cut"], x0 + dx, y0 + dy, x0 + dx + size, y0 + dy + size))
    return cuts


def poly_contact(canvas, cx, cy, li1_vertical=True):
    """Poly pad, licon, npc and li1 landing centred on (cx, cy); returns the li1 box."""
    rules = canvas.rules
    half = rules.kit_dbu("licon_size") // 2
    side = rules.kit_dbu("licon_poly_enclosure")
    end = rules.kit_dbu("licon_poly_enclosure_end")
    npc = rules.kit_dbu("npc_enclosure")
    li_end = rules.kit_dbu("li1_licon_enclosure_end")
    if (cx - half) % 5 or (cy - half) % 5:
        raise RuleError(f"poly contact at ({cx}, {cy}) puts its licon off the 5 nm grid (x.1b)")
    canvas.box("licon", cx - half, cy - half, cx + half, cy + half)
    canvas.box("poly", cx - half - end, cy - half - side, cx + half + end, cy + half + side)
    canvas.box("npc", cx - half - npc, cy - half - npc, cx + half + npc, cy + half + npc)
    if li1_vertical:
        return canvas.box("li1", cx - half, cy - half - li_end, cx + half, cy + half + li_end)
    return canvas.box("li1", cx - half - li_end, cy - half, cx + half + li_end, cy + half)
