"""nand2_1 layout checks"""

import klayout.db as db
import pytest

from oxscan import sizing
from oxscan.cells import nand2
from oxscan.cells.template import new_layout
from oxscan.tech import RuleError, ROOT
from oxscan.views.lef import access_points

from conftest import net_shape

CASES = ROOT / "tests" / "cases" / "cells"
ORDERS = ["table", "swapped"]
DRAWN_LAYERS = ["diff", "poly", "licon", "npc", "li1", "mcon", "met1"]


@pytest.fixture(scope="module")
def cases(rules):
    return sizing.load(CASES / "nand2_1.toml", rules=rules)


def draw(rules, cell):
    return nand2.draw(new_layout(), rules, cell)


def ordered(rules, cases, order):
    return sizing.load(rules=rules)["nand2_1"] if order == "table" else cases[order]


def label(cell, net):
    return next(shape.text for shape in cell.cell.shapes(cell.index("li1_label")).each() if shape.text.string == net)


def n_diffusion(cell):
    return cell.region("diff").merged().interacting(db.Region(db.Box(0, 0, cell.width, cell.height // 2)))


# sites

def test_table_draws_at_its_sites(rules):
    table = sizing.load(rules=rules)["nand2_1"]
    cell = draw(rules, table)
    print(f"test: nand2_1 drawn {cell.width / 1000:.2f} um wide in {cell.sites} sites")
    assert cell.sites == nand2.sites_needed(rules, nand2.check_table(table)) == table.sites == 7


def test_longest_gates_of_seven_sites(rules, cases):
    cell = draw(rules, cases["longest"])
    print(f"test: L = 1.105 um drawn in {cell.sites} sites")
    assert nand2.sites_needed(rules, nand2.check_table(cases["longest"])) == 7


@pytest.mark.parametrize("name, message", [("too_long", "need 8 sites, not 7"), ("narrow", "need 7 sites, not 6")])
def test_one_step_past_the_sites_is_refused(rules, cases, name, message):
    with pytest.raises(RuleError, match=message) as error:
        draw(rules, cases[name])
    print(f"test: {error.value}")


def test_each_gate_column_takes_its_own_length(rules, cases):
    cell = draw(rules, cases["short_output_column"])
    gates = sorted((polygon.bbox().left, polygon.bbox().width()) for polygon in
                   (cell.region("poly") & n_diffusion(cell)).merged().each())
    print(f"test: n gates (left, length) {gates} nm in {cell.sites} sites")
    assert [length for _, length in gates] == [1050, 500]
    assert cell.sites == nand2.sites_needed(rules, nand2.check_table(cases["short_output_column"])) == 6


# stack order

@pytest.mark.parametrize("order", ORDERS)
def test_input_next_to_the_output_is_drawn_beside_it(rules, cases, order):
    table = ordered(rules, cases, order)
    cell = draw(rules, table)
    upper = next(device for device in table.devices if device.kind == "n" and "Y" in (device.drain, device.source))
    lower = next(device for device in table.devices if device.kind == "n" and device is not upper)
    contact = cell.region("licon").interacting(n_diffusion(cell)).interacting(net_shape(cell, "Y")).bbox().center().x
    near, far = (abs(label(cell, device.gate).x - contact) for device in (upper, lower))
    print(f"test: {order}: {upper.gate} {near} nm and {lower.gate} {far} nm from the n contact of Y at x = {contact}")
    assert near < far


def test_both_orders_differ_only_in_the_input_labels(rules, cases):
    first, second = draw(rules, ordered(rules, cases, "table")), draw(rules, ordered(rules, cases, "swapped"))
    for layer in DRAWN_LAYERS:
        assert (first.region(layer) ^ second.region(layer)).is_empty(), layer
    swapped = [(label(first, net).x, label(second, other).x) for net, other in (("A", "B"), ("B", "A"), ("Y", "Y"))]
    print(f"test: label x in the table's order and the swapped one {swapped}")
    assert all(x == y for x, y in swapped)


# pins

@pytest.mark.parametrize("order", ORDERS)
def test_pins_are_apart_and_on_the_grid(rules, cases, order):
    cell = draw(rules, ordered(rules, cases, order))
    shapes = {net: net_shape(cell, net) for net in ("A", "B", "Y")}
    met1 = cell.region("met1")
    for net, shape in shapes.items():
        box = shape.bbox()
        points = access_points(rules, shape, met1, cell.width, cell.height)
        print(f"test: {order}: {net} li1 spans y = {box.bottom} to {box.top} nm with {len(points)} grid points")
        assert points
        assert 0 < box.bottom and box.top < cell.height
    for net, other in (("A", "B"), ("A", "Y"), ("B", "Y")):
        assert (shapes[net] & shapes[other]).is_empty()


# output band

def test_widest_pfets_under_the_output_band(rules, cases):
    cell = draw(rules, cases["widest_p"])
    heights = sorted({polygon.bbox().height() for polygon in cell.region("diff").merged().each()})
    print(f"test: W = 0.925 um pfets drawn in {cell.sites} sites, diffusions {heights} nm high")
    assert heights == [420, 925]


def test_one_step_wider_is_refused(rules, cases):
    with pytest.raises(RuleError, match=r"output band on track 6 comes within 0.17 um of a VPWR column .*\(li.3\)"):
        draw(rules, cases["too_wide_p"])


# refusals

@pytest.mark.parametrize("name, message", [
    ("parallel_n", "the n devices must be in series from VGND through n0 to Y"),
    ("both_on_a", r"the gates of MNA and MNB must be the inputs \['A', 'B'\], one each"),
    ("pfets_crossed", "input A needs one p device between VPWR and Y"),
    ("pfet_to_inner", "input B needs one p device between VPWR and Y"),
    ("column_lengths_differ", "devices MNA and MPA share a gate column, so they need one L"),
    ("widths_differ", "both n devices must have one W"),
    ("two_fingers", "every device must have one finger"),
    ("extra_device", "a two-input NAND has two n and two p devices"),
    ("no_devices", "a two-input NAND has two n and two p devices"),
    ("three_inputs", "a two-input NAND has two inputs, one output and one inner net"),
])
def test_refuses_a_table_that_is_not_a_nand(rules, cases, name, message):
    with pytest.raises(RuleError, match=message) as error:
        draw(rules, cases[name])
    print(f"test: {error.value}")
