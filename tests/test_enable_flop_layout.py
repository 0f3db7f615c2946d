"""Enable flip-flop layout checks"""

import dataclasses

import pytest

from oxscan import sizing, tech
from oxscan.cells import edff, sedff
from oxscan.cells.template import new_layout
from oxscan.netlist import PREFIX
from oxscan.tech import RuleError
from oxscan.views import lef

from conftest import changed_cell, channels, connectivity, label_points, parsed_entry, probe, swap_gates
from conftest import replace_device as replace

# Swapping D and Q on these devices makes a cell that writes when DE = 0
SWAPPED = {"MND": "Q", "MPD": "Q", "MNFB": "D", "MPFB": "D"}
OUTPUT_PFETS = ("MPQ", "MPCK")


@dataclasses.dataclass(frozen=True)
class Flop:
    name: str
    module: object
    pins: tuple
    select: slice
    channel_count: int
    wide_count: int
    select_pfets: tuple

    def draw(self, rules, cell):
        layout = new_layout()
        return layout, self.module.draw(layout, rules, cell)

    def changed(self, table, change):
        return changed_cell(table, self.name, change)


# The select strip's gates are counted among the channels of either diffusion, after the inverters' gates
FLOPS = {
    "sedff_1": Flop("sedff_1", sedff, ("D", "DE", "SI", "SE", "CLK", "Q"), slice(2, 9), 38, 9,
                    ("MPD", "MPDEB", "MPDE1", "MPFB", "MPSE1", "MPSI", "MPSEB")),
    "edff_1": Flop("edff_1", edff, ("D", "DE", "CLK", "Q"), slice(1, 5), 30, 6, ("MPD", "MPDEB", "MPDE1", "MPFB")),
}


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


@pytest.fixture(scope="module")
def entries():
    return tech.read_toml(sizing.SIZING_PATH, "sizing table")


@pytest.fixture(params=list(FLOPS))
def flop(request):
    return FLOPS[request.param]


def parsed(rules, entries, flop, swap):
    change = (lambda entry: swap_gates(entry, SWAPPED)) if swap else (lambda entry: None)
    return parsed_entry(rules, flop.name, entries[flop.name], change)


# drawing

def test_table_draws_at_its_sites(rules, table, flop):
    _, cell = flop.draw(rules, table[flop.name])
    plan = flop.module.check_table(table[flop.name])
    needed = flop.module.sites_needed(rules, plan)
    print(f"test: {flop.name} drawn {cell.width / 1000:.2f} um wide in {cell.sites} sites, {needed} needed")
    assert cell.sites == needed == table[flop.name].sites


def test_fits_between_two_taps(rules, table, flop):
    room = rules.template("tap_distance") - rules.template("tap_width")
    width = table[flop.name].sites * rules.template("site_width")
    print(f"test: {flop.name} is {width:.2f} um wide, {room:.2f} um lie between two taps")
    assert width <= room


def test_gate_lengths_and_widths_per_column(rules, table, flop):
    _, cell = flop.draw(rules, table[flop.name])
    boxes = [polygon.bbox() for polygon in (cell.region("poly") & cell.region("diff")).merged().each()]
    lengths = sorted(box.width() for box in boxes)
    print(f"test: {len(lengths)} channels, {lengths.count(500)} of L = 0.5 um")
    assert len(lengths) == flop.channel_count
    assert set(lengths) == {500, 1050}
    assert lengths.count(500) == 4

    # check the wide pfets, which start with the select strip's
    wide = sorted((box for box in boxes if box.height() == 840), key=lambda box: box.left)
    print(f"test: {len(wide)} channels of W = 0.84 um")
    assert len(wide) == flop.wide_count and all(box.bottom > rules.template_dbu("nwell_bottom") for box in wide)
    for zone in ("n", "p"):
        select = channels(cell, zone)[flop.select]
        assert [box.left for box in wide[:len(select)]] == [box.left for box in select]


@pytest.mark.parametrize("swap", [False, True])
def test_data_and_feedback_follow_the_table(rules, entries, flop, swap):
    layout, cell = flop.draw(rules, parsed(rules, entries, flop, swap))
    l2n, layers = connectivity(layout, cell)
    labels = label_points(layout, cell)
    gates = channels(cell, "n")[flop.select]
    data_gate, feedback_gate = (3, 0) if swap else (0, 3)
    nets = {net: probe(l2n, layers, "li1", labels[net]) for net in ("D", "Q")}
    on_gate = [probe(l2n, layers, "poly", box.center()) for box in gates]
    print(f"test: swap {swap}: D on gate {on_gate.index(nets['D'])}, Q on gate {on_gate.index(nets['Q'])}")
    assert on_gate[data_gate] == nets["D"]
    assert on_gate[feedback_gate] == nets["Q"]
    assert nets["D"] != nets["Q"]


@pytest.mark.parametrize("swap", [False, True])
def test_every_pin_has_access(rules, entries, flop, swap):
    layout, cell = flop.draw(rules, parsed(rules, entries, flop, swap))
    li1 = lef.layer_region(layout, cell.cell, rules.layer("li1"))
    met1 = lef.layer_region(layout, cell.cell, rules.layer("met1"))
    found = lef.labels(layout, cell.cell, rules.layer("li1_label"))
    assert sorted(found) == sorted(flop.pins)
    for net in flop.pins:
        points = lef.access_points(rules, lef.touching(li1, found[net]), met1, cell.width, cell.height)
        print(f"test: swap {swap}: {net} has {len(points)} access points")
        assert points


@pytest.mark.parametrize("swap", [False, True])
def test_writes_a_layout_and_its_abstract(rules, table, entries, flop, swap, tmp_path):
    cell_sizing = parsed(rules, entries, flop, swap) if swap else table[flop.name]
    if swap:
        assert {device.name: device.gate for device in cell_sizing.devices if device.name in SWAPPED} == SWAPPED
    layout, _ = flop.draw(rules, cell_sizing)
    path = tmp_path / f"{PREFIX}{flop.name}.gds"
    layout.write(str(path))
    assert lef.abstract(path, cell_sizing, rules).startswith(f"MACRO {PREFIX}{flop.name}")


# refusals

def test_refuses_a_missing_device(rules, table, flop):
    cell = flop.changed(table, lambda cell: setattr(cell, "devices", [d for d in cell.devices if d.name != "MPCK"]))
    with pytest.raises(RuleError, match=rf"{flop.name}: the generator draws exactly .*'MPCK'"):
        flop.draw(rules, cell)


def test_refuses_an_extra_device(rules, table, flop):
    extra = dataclasses.replace(table[flop.name].devices[0], name="MNEXTRA")
    cell = flop.changed(table, lambda cell: cell.devices.append(extra))
    with pytest.raises(RuleError, match=f"{flop.name}: the generator draws exactly"):
        flop.draw(rules, cell)


@pytest.mark.parametrize("flop, name, terminal, net", [
    ("sedff_1", "MNSI", "gate", "SE"), ("sedff_1", "MNDE1", "gate", "deb"), ("sedff_1", "MPTM", "gate", "clkn"),
    ("sedff_1", "MNQ", "drain", "s2"), ("sedff_1", "MPSE1", "source", "p1"),
    ("edff_1", "MNDEB", "gate", "DE"), ("edff_1", "MNDE1", "gate", "deb"), ("edff_1", "MPTM", "gate", "clkn"),
    ("edff_1", "MNQ", "drain", "s2"), ("edff_1", "MPD", "source", "p4"), ("edff_1", "MNDEB", "drain", "n3"),
], indirect=["flop"])
def test_refuses_a_device_on_other_nets(rules, table, flop, name, terminal, net):
    cell = flop.changed(table, lambda cell: replace(cell, name, **{terminal: net}))
    with pytest.raises(RuleError, match=f"device {name} is drawn as"):
        flop.draw(rules, cell)


@pytest.mark.parametrize("flop, name, net, message", [
    ("sedff_1", "MPD", "Q", "MND and MPD share a gate column"),
    ("edff_1", "MPFB", "D", "MNFB and MPFB share a gate column"),
], indirect=["flop"])
def test_refuses_data_columns_that_are_not_d_and_q(rules, table, flop, name, net, message):
    both = flop.changed(table, lambda cell: [replace(cell, device, gate="D") for device in ("MNFB", "MPFB")])
    with pytest.raises(RuleError, match="must carry D and Q, one each"):
        flop.draw(rules, both)

    split = flop.changed(table, lambda cell: replace(cell, name, gate=net))
    with pytest.raises(RuleError, match=message):
        flop.draw(rules, split)


@pytest.mark.parametrize("flop, name, change, message", [
    ("sedff_1", "MNQ", {"w": 0.84}, "the n devices .* must have one W"),
    ("sedff_1", "MPS", {"w": 0.84}, "the p devices .* must have one W"),
    ("sedff_1", "MPFM", {"l": 1.05}, "MNFM and MPFM share a gate column"),
    ("sedff_1", "MNM", {"fingers": 2}, "one finger"),
    ("edff_1", "MND", {"w": 0.84}, "the n devices .* must have one W"),
    ("edff_1", "MPD", {"w": 0.42}, "the p devices .* must have one W"),
    ("edff_1", "MPFS", {"l": 1.05}, "MNFS and MPFS share a gate column"),
    ("edff_1", "MPDE", {"fingers": 2}, "one finger"),
], indirect=["flop"])
def test_refuses_sizes_that_cannot_share_strips(rules, table, flop, name, change, message):
    cell = flop.changed(table, lambda cell: replace(cell, name, **change))
    with pytest.raises(RuleError, match=message):
        flop.draw(rules, cell)


@pytest.mark.parametrize("strip", ["output", "select"])
def test_refuses_a_contact_too_near_a_wide_diffusion(rules, table, flop, strip):
    # the gate contacts of both strips sit on track 6 or lower, which licon.9 keeps 0.235 um below a p strip up to
    # 0.87 um wide
    names = OUTPUT_PFETS if strip == "output" else flop.select_pfets
    fits = flop.changed(table, lambda cell: [replace(cell, name, w=0.87) for name in names])
    flop.draw(rules, fits)
    too_wide = flop.changed(table, lambda cell: [replace(cell, name, w=0.875) for name in names])
    with pytest.raises(RuleError, match=r"licon\.9"):
        flop.draw(rules, too_wide)


def test_refuses_a_contact_that_a_wide_strip_covers(rules, table, flop):
    # at 1.15 um the select strip's p diffusion reaches down over the contacts on track 6
    covered = flop.changed(table, lambda cell: [replace(cell, name, w=1.15) for name in flop.select_pfets])
    with pytest.raises(RuleError, match=r"poly contact at .*\(licon\.9\)"):
        flop.draw(rules, covered)


@pytest.mark.parametrize("flop, sites, fits, too_long", [
    # 56 sites hold the table's lengths with 0.325 um at each side edge. The 17 gate columns of L = 1.05 um may grow
    # by 20 nm each and leave 0.155 um, over half of difftap.15a, while 25 nm each leaves 0.11 um and needs a 57th site.
    ("sedff_1", 56, 0.02, 0.025),
    # 45 sites hold the table's lengths with 0.345 um at each side edge. The 13 gate columns of L = 1.05 um may grow
    # by 30 nm each and leave 0.15 um, half of difftap.15a, while 35 nm each needs a 46th site.
    ("edff_1", 45, 0.03, 0.035),
], indirect=["flop"])
def test_site_limit(rules, table, flop, sites, fits, too_long):
    def longer(step):
        return lambda cell: setattr(cell, "devices", [
            dataclasses.replace(device, l=round(device.l + step, 3)) if device.l > 0.5 else device
            for device in cell.devices])

    assert flop.draw(rules, flop.changed(table, longer(fits)))[1].sites == sites
    with pytest.raises(RuleError, match=rf"the strips need {sites + 1} sites, not {sites} \(difftap\.15a"):
        flop.draw(rules, flop.changed(table, longer(too_long)))

    wider = flop.changed(table, longer(too_long))
    wider.sites = sites + 1
    assert flop.draw(rules, wider)[1].sites == sites + 1


def test_refuses_a_crossing_that_climbs_neither_gate(rules, table, flop, monkeypatch):
    original = sedff.sdff._draw_pair
    monkeypatch.setattr(sedff.sdff, "_draw_pair", lambda *args, **keys: original(*args, **{**keys, "climb": "both"}))
    with pytest.raises(RuleError, match="the crossing net of deb climbs on the first or second gate, not 'both'"):
        flop.draw(rules, table[flop.name])
