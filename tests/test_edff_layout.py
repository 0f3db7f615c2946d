"""edff_1 layout checks"""

import dataclasses

import klayout.db as db
import pytest

from oxscan import sizing
from oxscan.cells import edff, sedff
from oxscan.cells.template import new_layout
from oxscan.tech import RuleError

from conftest import changed_cell, channels, connectivity, probe


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


def draw(rules, cell):
    layout = new_layout()
    return layout, edff.draw(layout, rules, cell)


def test_db_joins_both_select_columns_to_the_master(rules, table):
    """db leaves the crossing pair from its n and its p column, and both reach the master's transmission gate."""
    layout, cell = draw(rules, table["edff_1"])
    l2n, layers = connectivity(layout, cell)
    plan = edff.check_table(table["edff_1"])
    li1 = cell.region("li1")
    columns = {}
    for kind in ("n", "p"):
        gates = channels(cell, kind)
        # db's select column lies between the select strip's second and third gate, and the master's input column
        # just left of the latch strip's first gate
        select_gap = db.Box(gates[2].right, gates[2].bottom, gates[3].left, gates[2].top)
        latch_gap = db.Box(gates[5].left - 400, gates[5].bottom, gates[5].left, gates[5].top)
        columns[kind] = [probe(l2n, layers, "li1", next((li1 & db.Region(box)).each()).bbox().center())
                         for box in (select_gap, latch_gap)]
    print(f"test: db nets {columns}")
    assert plan.strips["select"]["columns"]["n"][2] == plan.strips["select"]["columns"]["p"][2] == "db"
    assert len({*columns["n"], *columns["p"]}) == 1


def test_shares_the_latches_and_output_of_sedff_1():
    for name in ("latches", "output"):
        assert edff.STRIPS[name] == sedff.STRIPS[name]
    for kind in ("n", "p"):
        select = sedff.STRIPS["select"]
        assert edff.STRIPS["select"]["devices"][kind] == select["devices"][kind][:4]
        assert edff.STRIPS["select"]["gates"][kind] == select["gates"][kind][:4]


def test_refuses_a_scan_device(rules, table):
    scan = dataclasses.replace(table["sedff_1"].devices[0])
    cell = changed_cell(table, "edff_1", lambda cell: cell.devices.append(scan))
    with pytest.raises(RuleError, match=r"edff_1: the generator draws exactly"):
        draw(rules, cell)
