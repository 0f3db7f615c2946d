"""sdff_1 layout checks"""

import copy
import dataclasses

import pytest

from oxscan import sizing
from oxscan.cells import sdff
from oxscan.cells.template import new_layout
from oxscan.tech import RuleError


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


def changed(table, change):
    cell = copy.deepcopy(table["sdff_1"])
    change(cell)
    return cell


def replace(cell, name, **values):
    cell.devices = [dataclasses.replace(device, **values) if device.name == name else device
                    for device in cell.devices]


def every_length(cell, l_um):
    cell.devices = [dataclasses.replace(device, l=l_um) for device in cell.devices]


def draw(rules, cell):
    return sdff.draw(new_layout(), rules, cell)


# refusals

def test_table_draws_at_its_sites(rules, table):
    cell = draw(rules, table["sdff_1"])
    print(f"test: sdff_1 drawn {cell.width / 1000:.2f} um wide in {cell.sites} sites")
    assert cell.sites == sdff.sites_needed(rules, 1.05) == table["sdff_1"].sites


def test_refuses_a_missing_device(rules, table):
    cell = changed(table, lambda cell: setattr(cell, "devices", [d for d in cell.devices if d.name != "MPQ"]))
    with pytest.raises(RuleError, match=r"sdff_1: the generator draws exactly .*'MPQ'"):
        draw(rules, cell)


def test_refuses_an_extra_device(rules, table):
    extra = dataclasses.replace(table["sdff_1"].devices[0], name="MNEXTRA")
    cell = changed(table, lambda cell: cell.devices.append(extra))
    with pytest.raises(RuleError, match="the generator draws exactly"):
        draw(rules, cell)


@pytest.mark.parametrize("name, terminal, net", [("MND", "gate", "SI"), ("MNSI", "gate", "D"),
                                                 ("MPTM", "gate", "clkn"), ("MNQ", "drain", "s2")])
def test_refuses_a_device_on_other_nets(rules, table, name, terminal, net):
    cell = changed(table, lambda cell: replace(cell, name, **{terminal: net}))
    with pytest.raises(RuleError, match=f"device {name} is drawn as"):
        draw(rules, cell)


@pytest.mark.parametrize("name, change, message", [
    ("MNQ", {"w": 0.5}, "every n device must have the same W"),
    ("MPCK", {"l": 1.1}, "one finger and the same L"),
    ("MNM", {"fingers": 2}, "one finger and the same L"),
])
def test_refuses_sizes_that_cannot_share_strips(rules, table, name, change, message):
    cell = changed(table, lambda cell: replace(cell, name, **change))
    with pytest.raises(RuleError, match=message):
        draw(rules, cell)


def test_length_limit_of_the_sites(rules, table):
    # 50 sites hold L = 1.07 um with 5 nm to spare at each edge; 1.075 um leaves too little
    fits = changed(table, lambda cell: every_length(cell, 1.07))
    print(f"test: L = 1.07 um needs {sdff.sites_needed(rules, 1.07)} sites")
    assert draw(rules, fits).sites == 50
    too_long = changed(table, lambda cell: every_length(cell, 1.075))
    with pytest.raises(RuleError, match=r"L = 1.075 um needs 51 sites, not 50 \(difftap.15a"):
        draw(rules, too_long)
