"""Flip-flop with data enable"""

from oxscan.cells import sdff, sedff
from oxscan.cells.sdff import _wall

# sedff_1's strips without the scan devices. The DE inverter stands alone, with deb on its right next to the select
# strip, and the select strip keeps sedff_1's first four gates, which drive db = !(DE ? D : Q) directly. The latch
# and output strips are sedff_1's.
STRIPS = {
    "inverters": {
        "devices": {"n": ["MNDE"], "p": ["MPDE"]},
        "gates": {"n": ["DE"], "p": ["DE"]},
        "columns": {"n": ["VGND", "deb"], "p": ["VPWR", "deb"]},
    },
    "select": {
        "devices": {"n": ["MND", "MNDE1", "MNDEB", "MNFB"], "p": ["MPD", "MPDEB", "MPDE1", "MPFB"]},
        "gates": {"n": ["D", "DE", "deb", "Q"], "p": ["D", "deb", "DE", "Q"]},
        "columns": {"n": ["VGND", "n3", "db", "n4", "VGND"], "p": ["VPWR", "p3", "db", "p4", "VPWR"]},
    },
    "latches": sedff.STRIPS["latches"],
    "output": sedff.STRIPS["output"],
}

# met1 track of db from its n column, which sits inside the crossing pair, so it cannot leave on li1 as in sedff_1.
# sedff_1's n0 takes this track from the same column.
DB_LOW = 2


def check_table(sizing):
    return sedff.check_table(sizing, STRIPS)


def sites_needed(rules, plan):
    return sedff.sites_needed(rules, plan)


def draw(layout, rules, sizing):
    cell, plan, strips = sedff.place(layout, rules, sizing, STRIPS)

    # deb walled, DE a pin on its gate
    inverters = strips["inverters"]
    ends = {"deb": _wall(cell, inverters["n"].columns[1], inverters["p"].columns[1]),
            "DE": sedff.pin(cell, "DE", inverters["n"].gates[0])}

    # the enable multiplexer, and db from both sides to the latch wall on met1
    feedback = sedff.draw_enable(cell, plan, strips["select"], ends)
    latch_wall = _wall(cell, strips["latches"]["n"].columns[0], strips["latches"]["p"].columns[0])
    columns = sedff.select_columns(plan, strips["select"])
    sedff.join(cell, columns["p"]["db"], sedff.TRACKS["db"], [latch_wall])
    sedff.join(cell, columns["n"]["db"], DB_LOW, [latch_wall])

    spines = sdff._draw_latches(cell, strips["latches"], None, plan.nets["latches"], sedff.SPINES)
    sedff.draw_output(cell, strips["latches"], strips["output"], spines, feedback)
    sedff.check_contacts(cell, strips)
    return cell
