"""sedff_1 layout checks"""

import dataclasses

import klayout.db as db
import pytest

from oxscan import sizing, tech
from oxscan.cells import sedff
from oxscan.cells.template import new_layout
from oxscan.netlist import PREFIX
from oxscan.tech import RuleError
from oxscan.views import lef

from conftest import changed_cell, connectivity, label_points, parsed_entry, swap_gates
from conftest import replace_device as replace

# The planted fault swaps D and Q on these devices, so the cell writes when DE = 0
SWAPPED = ("MND", "MPD", "MNFB", "MPFB")
PINS = ["D", "DE", "SI", "SE", "CLK", "Q"]


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


@pytest.fixture(scope="module")
def raw():
    return tech.read_toml(sizing.SIZING_PATH, "sizing table")["sedff_1"]


def parsed(rules, raw, change):
    return parsed_entry(rules, "sedff_1", raw, change)


def swap_data_and_feedback(entry):
    swap_gates(entry, SWAPPED)


def changed(table, change):
    return changed_cell(table, "sedff_1", change)


def draw(rules, cell):
    layout = new_layout()
    return layout, sedff.draw(layout, rules, cell)


def select_gates(layout, cell):
    """Gate boxes of the select strip on the n diffusion, left to right."""
    rules = cell.rules
    poly = cell.region("poly")
    diff = cell.region("diff")
    n_zone = db.Region(db.Box(0, rules.template_dbu("ndiff_bottom"), cell.width, rules.template_dbu("ndiff_top")))
    channels = sorted(((poly & diff & n_zone).merged().each()), key=lambda polygon: polygon.bbox().left)
    # inverters first (2 gates), then the select strip's 7
    return [polygon.bbox() for polygon in channels[2:9]]


# drawing

def test_table_draws_at_its_sites(rules, table):
    _, cell = draw(rules, table["sedff_1"])
    plan = sedff.check_table(table["sedff_1"])
    needed = sedff.sites_needed(rules, plan)
    print(f"test: sedff_1 drawn {cell.width / 1000:.2f} um wide in {cell.sites} sites, {needed} needed")
    assert cell.sites == needed == table["sedff_1"].sites


def test_gate_lengths_and_widths_per_column(rules, table):
    layout, cell = draw(rules, table["sedff_1"])
    channels = (cell.region("poly") & cell.region("diff")).merged()
    lengths = sorted(polygon.bbox().width() for polygon in channels.each())
    short = [polygon.bbox() for polygon in channels.each() if polygon.bbox().width() == 500]
    print(f"test: {len(lengths)} channels, {len(short)} of L = 0.5 um")
    assert len(lengths) == 38
    assert set(lengths) == {500, 1050}
    assert len(short) == 4
    wide = [polygon.bbox() for polygon in channels.each() if polygon.bbox().height() == 840]
    print(f"test: {len(wide)} channels of W = 0.84 um")
    assert len(wide) == 9 and all(box.bottom > rules.template_dbu("nwell_bottom") for box in wide)
    select = select_gates(layout, cell)
    assert sorted(box.left for box in wide)[:7] == [box.left for box in select]


@pytest.mark.parametrize("swap", [False, True])
def test_data_and_feedback_follow_the_table(rules, raw, swap):
    cell_sizing = parsed(rules, raw, swap_data_and_feedback if swap else lambda entry: None)
    layout, cell = draw(rules, cell_sizing)
    l2n, layers = connectivity(layout, cell)
    labels = label_points(layout, cell)
    gates = select_gates(layout, cell)
    data_gate, feedback_gate = (3, 0) if swap else (0, 3)
    nets = {net: l2n.probe_net(layers["li1"], db.DPoint(labels[net].x / 1000, labels[net].y / 1000)).cluster_id
            for net in ("D", "Q")}
    on_gate = [l2n.probe_net(layers["poly"], db.DPoint(box.center().x / 1000, box.center().y / 1000)).cluster_id
               for box in gates]
    print(f"test: swap {swap}: D on gate {on_gate.index(nets['D'])}, Q on gate {on_gate.index(nets['Q'])}")
    assert on_gate[data_gate] == nets["D"]
    assert on_gate[feedback_gate] == nets["Q"]
    assert nets["D"] != nets["Q"]


@pytest.mark.parametrize("swap", [False, True])
def test_every_pin_has_access(rules, raw, swap):
    cell_sizing = parsed(rules, raw, swap_data_and_feedback if swap else lambda entry: None)
    layout, cell = draw(rules, cell_sizing)
    li1 = lef.layer_region(layout, cell.cell, rules.layer("li1"))
    met1 = lef.layer_region(layout, cell.cell, rules.layer("met1"))
    found = lef.labels(layout, cell.cell, rules.layer("li1_label"))
    assert sorted(found) == sorted(PINS)
    for net in PINS:
        points = lef.access_points(rules, lef.touching(li1, found[net]), met1, cell.width, cell.height)
        print(f"test: swap {swap}: {net} has {len(points)} access points")
        assert points


def test_swapped_table_writes_a_layout(rules, raw, tmp_path):
    cell_sizing = parsed(rules, raw, swap_data_and_feedback)
    assert {device.name: device.gate for device in cell_sizing.devices if device.name in SWAPPED} == {
        "MND": "Q", "MPD": "Q", "MNFB": "D", "MPFB": "D"}
    layout, cell = draw(rules, cell_sizing)
    path = tmp_path / f"{PREFIX}sedff_1.gds"
    layout.write(str(path))
    assert lef.abstract(path, cell_sizing, rules).startswith(f"MACRO {PREFIX}sedff_1")


# refusals

def test_refuses_a_missing_device(rules, table):
    cell = changed(table, lambda cell: setattr(cell, "devices", [d for d in cell.devices if d.name != "MPCK"]))
    with pytest.raises(RuleError, match=r"sedff_1: the generator draws exactly .*'MPCK'"):
        draw(rules, cell)


def test_refuses_an_extra_device(rules, table):
    extra = dataclasses.replace(table["sedff_1"].devices[0], name="MNEXTRA")
    cell = changed(table, lambda cell: cell.devices.append(extra))
    with pytest.raises(RuleError, match="the generator draws exactly"):
        draw(rules, cell)


@pytest.mark.parametrize("name, terminal, net", [("MNSI", "gate", "SE"), ("MNDE1", "gate", "deb"),
                                                 ("MPTM", "gate", "clkn"), ("MNQ", "drain", "s2"),
                                                 ("MPSE1", "source", "p1")])
def test_refuses_a_device_on_other_nets(rules, table, name, terminal, net):
    cell = changed(table, lambda cell: replace(cell, name, **{terminal: net}))
    with pytest.raises(RuleError, match=f"device {name} is drawn as"):
        draw(rules, cell)


def test_refuses_data_columns_that_are_not_d_and_q(rules, table):
    both = changed(table, lambda cell: [replace(cell, name, gate="D") for name in ("MNFB", "MPFB")])
    with pytest.raises(RuleError, match="must carry D and Q, one each"):
        draw(rules, both)
    split = changed(table, lambda cell: replace(cell, "MPD", gate="Q"))
    with pytest.raises(RuleError, match="MND and MPD share a gate column"):
        draw(rules, split)


@pytest.mark.parametrize("name, change, message", [
    ("MNQ", {"w": 0.84}, "the n devices .* must have one W"),
    ("MPS", {"w": 0.84}, "the p devices .* must have one W"),
    ("MPFM", {"l": 1.05}, "MNFM and MPFM share a gate column"),
    ("MNM", {"fingers": 2}, "one finger"),
])
def test_refuses_sizes_that_cannot_share_strips(rules, table, name, change, message):
    cell = changed(table, lambda cell: replace(cell, name, **change))
    with pytest.raises(RuleError, match=message):
        draw(rules, cell)


SELECT_PFETS = ("MPD", "MPDEB", "MPDE1", "MPFB", "MPSE1", "MPSI", "MPSEB")


@pytest.mark.parametrize("names", [("MPQ", "MPCK"), SELECT_PFETS])
def test_refuses_a_contact_too_near_a_wide_diffusion(rules, table, names):
    # the gate contacts of both strips sit on track 6 or lower, which licon.9 keeps 0.235 um below a p strip up to
    # 0.87 um wide
    fits = changed(table, lambda cell: [replace(cell, name, w=0.87) for name in names])
    draw(rules, fits)
    too_wide = changed(table, lambda cell: [replace(cell, name, w=0.875) for name in names])
    with pytest.raises(RuleError, match=r"licon\.9"):
        draw(rules, too_wide)


def test_refuses_a_contact_that_a_wide_strip_covers(rules, table):
    # at 1.15 um the select strip's p diffusion reaches down over the contacts on track 6
    covered = changed(table, lambda cell: [replace(cell, name, w=1.15) for name in SELECT_PFETS])
    with pytest.raises(RuleError, match=r"poly contact at .*\(licon\.9\)"):
        draw(rules, covered)


def test_site_limit(rules, table):
    # 56 sites hold the table's lengths with 0.325 um at each side edge. The 17 gate columns of L = 1.05 um may grow
    # by 20 nm each and leave 0.155 um, over half of difftap.15a; 25 nm each leaves 0.11 um and needs a 57th site.
    def longer(step):
        return lambda cell: setattr(cell, "devices", [
            dataclasses.replace(device, l=round(device.l + step, 3)) if device.l > 0.5 else device
            for device in cell.devices])
    assert draw(rules, changed(table, longer(0.02)))[1].sites == 56
    with pytest.raises(RuleError, match=r"the strips need 57 sites, not 56 \(difftap\.15a"):
        draw(rules, changed(table, longer(0.025)))
    wider = changed(table, longer(0.025))
    wider.sites = 57
    assert draw(rules, wider)[1].sites == 57


def test_refuses_a_crossing_that_climbs_neither_gate(rules, table, monkeypatch):
    original = sedff.sdff._draw_pair
    monkeypatch.setattr(sedff.sdff, "_draw_pair", lambda *args, **keys: original(*args, **{**keys, "climb": "both"}))
    with pytest.raises(RuleError, match="the crossing net of deb climbs on the first or second gate, not 'both'"):
        draw(rules, table["sedff_1"])
