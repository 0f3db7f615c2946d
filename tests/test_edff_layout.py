"""edff_1 layout checks"""

import dataclasses

import klayout.db as db
import pytest

from oxscan import sizing, tech
from oxscan.cells import edff, sedff
from oxscan.cells.template import new_layout
from oxscan.netlist import PREFIX
from oxscan.tech import RuleError
from oxscan.views import lef

from conftest import changed_cell, connectivity, label_points, parsed_entry, swap_gates
from conftest import replace_device as replace

# Swapping D and Q on these devices makes a cell that writes when DE = 0
SWAPPED = ("MND", "MPD", "MNFB", "MPFB")
PINS = ["D", "DE", "CLK", "Q"]
SELECT_PFETS = ("MPD", "MPDEB", "MPDE1", "MPFB")


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


@pytest.fixture(scope="module")
def raw():
    return tech.read_toml(sizing.SIZING_PATH, "sizing table")["edff_1"]


def parsed(rules, raw, change):
    return parsed_entry(rules, "edff_1", raw, change)


def swap_data_and_feedback(entry):
    swap_gates(entry, SWAPPED)


def changed(table, change):
    return changed_cell(table, "edff_1", change)


def draw(rules, cell):
    layout = new_layout()
    return layout, edff.draw(layout, rules, cell)


def probe(l2n, layers, layer, point):
    return l2n.probe_net(layers[layer], db.DPoint(point.x / 1000, point.y / 1000)).cluster_id


def channels(cell, zone):
    """Gate boxes on the n or p diffusion, left to right."""
    rules = cell.rules
    bottom, top = ((rules.template_dbu("ndiff_bottom"), rules.template_dbu("ndiff_top")) if zone == "n"
                   else (rules.template_dbu("pdiff_bottom"), rules.template_dbu("pdiff_top")))
    found = (cell.region("poly") & cell.region("diff") & db.Region(db.Box(0, bottom, cell.width, top))).merged()
    return sorted((polygon.bbox() for polygon in found.each()), key=lambda box: box.left)


# drawing

def test_table_draws_at_its_sites(rules, table):
    _, cell = draw(rules, table["edff_1"])
    plan = edff.check_table(table["edff_1"])
    needed = edff.sites_needed(rules, plan)
    print(f"test: edff_1 drawn {cell.width / 1000:.2f} um wide in {cell.sites} sites, {needed} needed")
    assert cell.sites == needed == table["edff_1"].sites


def test_fits_between_two_taps(rules, table):
    room = rules.template("tap_distance") - rules.template("tap_width")
    width = table["edff_1"].sites * rules.template("site_width")
    print(f"test: edff_1 is {width:.2f} um wide, {room:.2f} um lie between two taps")
    assert width <= room


def test_gate_lengths_and_widths_per_column(rules, table):
    _, cell = draw(rules, table["edff_1"])
    found = (cell.region("poly") & cell.region("diff")).merged()
    lengths = sorted(polygon.bbox().width() for polygon in found.each())
    print(f"test: {len(lengths)} channels, {lengths.count(500)} of L = 0.5 um")
    assert len(lengths) == 30
    assert set(lengths) == {500, 1050}
    assert lengths.count(500) == 4
    wide = [box for box in channels(cell, "p") if box.height() == 840]
    print(f"test: {len(wide)} channels of W = 0.84 um")
    assert len(wide) == 6
    # the select strip's four pfets follow the DE inverter
    assert [box.left for box in wide[:4]] == [box.left for box in channels(cell, "p")[1:5]]


@pytest.mark.parametrize("swap", [False, True])
def test_data_and_feedback_follow_the_table(rules, raw, swap):
    cell_sizing = parsed(rules, raw, swap_data_and_feedback if swap else lambda entry: None)
    layout, cell = draw(rules, cell_sizing)
    l2n, layers = connectivity(layout, cell)
    labels = label_points(layout, cell)
    gates = channels(cell, "n")[1:5]
    data_gate, feedback_gate = (3, 0) if swap else (0, 3)
    nets = {net: probe(l2n, layers, "li1", labels[net]) for net in ("D", "Q")}
    on_gate = [probe(l2n, layers, "poly", box.center()) for box in gates]
    print(f"test: swap {swap}: D on gate {on_gate.index(nets['D'])}, Q on gate {on_gate.index(nets['Q'])}")
    assert on_gate[data_gate] == nets["D"]
    assert on_gate[feedback_gate] == nets["Q"]
    assert nets["D"] != nets["Q"]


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


def test_writes_a_layout_and_its_abstract(rules, table, tmp_path):
    layout, _ = draw(rules, table["edff_1"])
    path = tmp_path / f"{PREFIX}edff_1.gds"
    layout.write(str(path))
    assert lef.abstract(path, table["edff_1"], rules).startswith(f"MACRO {PREFIX}edff_1")


def test_shares_the_latches_and_output_of_sedff_1():
    for name in ("latches", "output"):
        assert edff.STRIPS[name] == sedff.STRIPS[name]
    for kind in ("n", "p"):
        select = sedff.STRIPS["select"]
        assert edff.STRIPS["select"]["devices"][kind] == select["devices"][kind][:4]
        assert edff.STRIPS["select"]["gates"][kind] == select["gates"][kind][:4]


# refusals

def test_refuses_a_missing_device(rules, table):
    cell = changed(table, lambda cell: setattr(cell, "devices", [d for d in cell.devices if d.name != "MPCK"]))
    with pytest.raises(RuleError, match=r"edff_1: the generator draws exactly .*'MPCK'"):
        draw(rules, cell)


def test_refuses_a_scan_device(rules, table):
    scan = dataclasses.replace(table["sedff_1"].devices[0])
    cell = changed(table, lambda cell: cell.devices.append(scan))
    with pytest.raises(RuleError, match=r"edff_1: the generator draws exactly"):
        draw(rules, cell)


@pytest.mark.parametrize("name, terminal, net", [("MNDEB", "gate", "DE"), ("MNDE1", "gate", "deb"),
                                                 ("MPTM", "gate", "clkn"), ("MNQ", "drain", "s2"),
                                                 ("MPD", "source", "p4"), ("MNDEB", "drain", "n3")])
def test_refuses_a_device_on_other_nets(rules, table, name, terminal, net):
    cell = changed(table, lambda cell: replace(cell, name, **{terminal: net}))
    with pytest.raises(RuleError, match=f"device {name} is drawn as"):
        draw(rules, cell)


def test_refuses_data_columns_that_are_not_d_and_q(rules, table):
    both = changed(table, lambda cell: [replace(cell, name, gate="D") for name in ("MNFB", "MPFB")])
    with pytest.raises(RuleError, match="must carry D and Q, one each"):
        draw(rules, both)
    split = changed(table, lambda cell: replace(cell, "MPFB", gate="D"))
    with pytest.raises(RuleError, match="MNFB and MPFB share a gate column"):
        draw(rules, split)


@pytest.mark.parametrize("name, change, message", [
    ("MND", {"w": 0.84}, "the n devices .* must have one W"),
    ("MPD", {"w": 0.42}, "the p devices .* must have one W"),
    ("MPFS", {"l": 1.05}, "MNFS and MPFS share a gate column"),
    ("MPDE", {"fingers": 2}, "one finger"),
])
def test_refuses_sizes_that_cannot_share_strips(rules, table, name, change, message):
    cell = changed(table, lambda cell: replace(cell, name, **change))
    with pytest.raises(RuleError, match=message):
        draw(rules, cell)


@pytest.mark.parametrize("names", [("MPQ", "MPCK"), SELECT_PFETS])
def test_refuses_a_contact_too_near_a_wide_diffusion(rules, table, names):
    fits = changed(table, lambda cell: [replace(cell, name, w=0.87) for name in names])
    draw(rules, fits)
    too_wide = changed(table, lambda cell: [replace(cell, name, w=0.875) for name in names])
    with pytest.raises(RuleError, match=r"licon\.9"):
        draw(rules, too_wide)


def test_site_limit(rules, table):
    # 45 sites hold the table's lengths with 0.345 um at each side edge. The 13 gate columns of L = 1.05 um may grow
    # by 30 nm each and leave 0.15 um, half of difftap.15a; 35 nm each needs a 46th site.
    def longer(step):
        return lambda cell: setattr(cell, "devices", [
            dataclasses.replace(device, l=round(device.l + step, 3)) if device.l > 0.5 else device
            for device in cell.devices])
    assert draw(rules, changed(table, longer(0.03)))[1].sites == 45
    with pytest.raises(RuleError, match=r"the strips need 46 sites, not 45 \(difftap\.15a"):
        draw(rules, changed(table, longer(0.035)))
    wider = changed(table, longer(0.035))
    wider.sites = 46
    assert draw(rules, wider)[1].sites == 46
