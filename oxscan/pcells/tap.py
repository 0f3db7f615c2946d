"""Well tap"""

from oxscan.pcells.contacts import contact_array
from oxscan.tech import RuleError


def tap(canvas, kind, box, implant=True):
    """Thick-oxide tap with its implant, licons and li1 in a box (dbu); returns the li1 box."""
    if kind not in ("n", "p"):
        raise RuleError(f"tap kind {kind!r} is neither n nor p")
    rules = canvas.rules
    x0, y0, x1, y1 = box
    licon = rules.kit_dbu("licon_size")
    end = rules.kit_dbu("licon_tap_enclosure_end")
    side = rules.kit_dbu("licon_diff_enclosure_end")

    # a contacted tap is larger than the bare difftap.1 and nsd.10b minimums
    if x1 - x0 < licon + 2 * end:
        raise RuleError(f"tap {x1 - x0} nm wide is under its licon and {rules.rule_name('licon_tap_enclosure_end')} "
                        f"enclosure of {licon + 2 * end} nm")
    if y1 - y0 < licon + 2 * side:
        raise RuleError(f"tap {y1 - y0} nm high is under its licon and {rules.rule_name('licon_diff_enclosure_end')} "
                        f"enclosure of {licon + 2 * side} nm")
    canvas.box("tap", x0, y0, x1, y1)
    if implant:
        margin = rules.kit_dbu("implant_enclosure")
        canvas.box("nsdm" if kind == "n" else "psdm", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
    cuts = contact_array(canvas, "licon", (x0 + end, y0 + side, x1 - end, y1 - side))
    li_end = rules.kit_dbu("li1_licon_enclosure_end")
    left = min(c.left for c in cuts)
    right = max(c.right for c in cuts)
    bottom = min(c.bottom for c in cuts)
    top = max(c.top for c in cuts)
    return canvas.box("li1", left - li_end, bottom, right + li_end, top)
