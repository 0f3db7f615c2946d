"""Via stack"""

from oxscan.pcells.contacts import contact_array
from oxscan.tech import RuleError

ORDER = ["li1", "met1", "met2", "met3"]

# cut, then side and end enclosures of the lower and the upper metal
CUTS = {
    ("li1", "met1"): ("mcon", (None, None), ("met1_mcon_enclosure", "met1_mcon_enclosure_end")),
    ("met1", "met2"): ("via", ("met1_via_enclosure", "met1_via_enclosure_end"),
                       ("met2_via_enclosure", "met2_via_enclosure_end")),
    ("met2", "met3"): ("via2", ("met2_via2_enclosure", "met2_via2_enclosure_end"),
                       ("met3_via2_enclosure", "met3_via2_enclosure")),
}


def via_stack(canvas, bottom, top, box):
    """Cuts from one metal up to another inside a box (dbu); every metal covers the box."""
    if bottom not in ORDER or top not in ORDER or ORDER.index(bottom) >= ORDER.index(top):
        raise RuleError(f"no via stack from {bottom} to {top}")
    rules = canvas.rules
    x0, y0, x1, y1 = box
    levels = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut, lower_rules, upper_rules = CUTS[(lower, upper)]
        names = [name for name in (*lower_rules, *upper_rules) if name]
        side = max(rules.kit_dbu(name) for name in names[0::2])
        end = max(rules.kit_dbu(name) for name in names[1::2])
        contact_array(canvas, cut, (x0 + end, y0 + side, x1 - end, y1 - side))
    for metal in levels:
        canvas.box(metal, x0, y0, x1, y1)
