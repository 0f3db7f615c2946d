"""PCell limit and geometry tests"""

import math

import klayout.db as db
import pytest

from oxscan.pcells import Canvas, contact_array, mos, tap, via_stack
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError, to_dbu


@pytest.fixture
def canvas(rules):
    layout = db.Layout()
    layout.dbu = 0.001
    return Canvas(layout, layout.create_cell("probe"), rules)


def boxes(canvas, layer):
    return sorted((shape.box for shape in canvas.cell.shapes(canvas.index(layer)).each()),
                  key=lambda box: (box.left, box.bottom))


# MOS size limits

def test_mos_refuses_gate_length_under_poly_13(canvas):
    with pytest.raises(RuleError, match=r"poly\.13"):
        mos(canvas, "n", 0.42, 0.495, 1, 0, 0)


def test_mos_accepts_gate_length_at_poly_13(canvas):
    device = mos(canvas, "n", 0.42, 0.5, 1, 0, 0)
    assert device.gates[0].width() == 500


def test_mos_refuses_width_under_difftap_2(canvas):
    with pytest.raises(RuleError, match=r"difftap\.2\b"):
        mos(canvas, "p", 0.415, 0.5, 1, 0, 0)


def test_mos_accepts_width_at_difftap_2(canvas):
    device = mos(canvas, "p", 0.42, 0.5, 1, 0, 0)
    assert device.diff.height() == 420


@pytest.mark.parametrize("w, l", [(0.4225, 0.5), (0.42, 0.5025)])
def test_mos_refuses_off_grid_size(canvas, w, l):
    with pytest.raises(RuleError, match=r"5 nm grid \(x\.1b"):
        mos(canvas, "n", w, l, 1, 0, 0)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, True])
def test_mos_refuses_bad_finger_count(canvas, fingers):
    with pytest.raises(RuleError, match="fingers"):
        mos(canvas, "n", 0.42, 0.5, fingers, 0, 0)


@pytest.mark.parametrize("kind, bottom, top", [("n", "ndiff_bottom", "ndiff_top"), ("p", "pdiff_bottom", "pdiff_top")])
def test_mos_width_limit_is_the_diffusion_zone(canvas, rules, kind, bottom, top):
    zone = rules.template_dbu(top) - rules.template_dbu(bottom)
    print(f"pcells: {kind} diffusion zone {zone} nm")
    with pytest.raises(RuleError, match="diffusion zone"):
        mos(canvas, kind, (zone + 5) / 1000, 0.5, 1, 0, 0)
    device = mos(canvas, kind, zone / 1000, 0.5, 1, 0, 0)
    assert device.diff.height() == zone


def test_mos_refuses_unknown_kind(canvas):
    with pytest.raises(RuleError, match="neither n nor p"):
        mos(canvas, "x", 0.42, 0.5, 1, 0, 0)


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_mos_fingers_limit_is_max_length(canvas, rules, fingers):
    length = diff_length(rules, 500, fingers)
    print(f"pcells: {fingers} fingers need {length} nm")
    with pytest.raises(RuleError, match=r"difftap\.15a"):
        mos(canvas, "n", 0.42, 0.5, fingers, 0, 0, max_length=length - 5)
    device = mos(canvas, "n", 0.42, 0.5, fingers, 0, 0, max_length=length)
    assert device.length == length
    assert len(device.gates) == fingers
    assert len(device.columns) == fingers + 1


# MOS geometry

def test_mos_one_finger_diffusion_length(canvas, rules):
    end = sum(rules.kit_dbu(key) for key in ("licon_diff_enclosure_end", "licon_size", "licon_to_gate"))
    assert end == to_dbu(0.285)
    device = mos(canvas, "n", 0.42, 0.5, 1, 0, 0)
    assert device.length == 2 * end + 500


@pytest.mark.parametrize("fingers", [1, 3])
def test_mos_gate_endcap_past_the_diffusion(canvas, rules, fingers):
    endcap = rules.kit_dbu("poly_endcap")
    device = mos(canvas, "p", 0.84, 0.5, fingers, 0, 0)
    for gate in device.gates:
        assert device.diff.bottom - gate.bottom == endcap
        assert gate.top - device.diff.top == endcap
        assert device.diff.left < gate.left and gate.right < device.diff.right


@pytest.mark.parametrize("fingers", [1, 3])
def test_mos_licons_keep_licon_11_to_every_gate(canvas, rules, fingers):
    to_gate = rules.kit_dbu("licon_to_gate")
    device = mos(canvas, "n", 0.78, 0.5, fingers, 0, 0)
    licons = boxes(canvas, "licon")
    assert licons
    nearest = math.inf
    for licon in licons:
        for gate in device.gates:
            gap = max(gate.left - licon.right, licon.left - gate.right)
            nearest = min(nearest, gap)
            assert gap >= to_gate, f"licon {licon} is {gap} nm from gate {gate}"
    print(f"pcells: {len(licons)} licons, nearest gate {nearest} nm")
    assert nearest == to_gate


def test_mos_licons_are_enclosed_by_the_diffusion(canvas, rules):
    side = rules.kit_dbu("licon_diff_enclosure")
    end = rules.kit_dbu("licon_diff_enclosure_end")
    device = mos(canvas, "n", 0.78, 0.5, 2, 0, 0)
    diff = device.diff
    for licon in boxes(canvas, "licon"):
        assert licon.left - diff.left >= end and diff.right - licon.right >= end
        assert licon.bottom - diff.bottom >= side and diff.top - licon.top >= side


def test_mos_one_length_per_finger(canvas, rules):
    device = mos(canvas, "n", 0.42, [1.05, 0.5, 1.05], 3, 0, 0)
    assert [gate.width() for gate in device.gates] == [1050, 500, 1050]
    inner = rules.kit_dbu("licon_size") + 2 * rules.kit_dbu("licon_to_gate")
    assert device.length == diff_length(rules, [1050, 500, 1050], 3) == diff_length(rules, 500, 1) + 2 * (1050 + inner)
    # every licon column keeps licon.11 to the gates on both sides, whatever their lengths
    to_gate = rules.kit_dbu("licon_to_gate")
    for column, (left, right) in zip(device.columns[1:-1], zip(device.gates, device.gates[1:])):
        assert column.left - left.right == to_gate and right.left - column.right == to_gate


def test_mos_list_of_equal_lengths_draws_as_one_length(rules):
    drawn = []
    for l in (1.05, [1.05, 1.05]):
        layout = db.Layout()
        layout.dbu = 0.001
        probe = Canvas(layout, layout.create_cell("probe"), rules)
        mos(probe, "p", 0.84, l, 2, 0, 0)
        drawn.append({layer: boxes(probe, layer) for layer in ("diff", "poly", "licon", "li1")})
    assert drawn[0] == drawn[1]


@pytest.mark.parametrize("l", [[0.5], [0.5, 0.5, 0.5]])
def test_mos_refuses_lengths_that_do_not_match_the_fingers(canvas, l):
    with pytest.raises(RuleError, match="gate lengths .* for 2 fingers"):
        mos(canvas, "n", 0.42, l, 2, 0, 0)


def test_mos_refuses_one_short_length_among_many(canvas):
    with pytest.raises(RuleError, match=r"poly\.13"):
        mos(canvas, "n", 0.42, [1.05, 0.495], 2, 0, 0)


def test_mos_per_finger_lengths_limit_is_max_length(canvas, rules):
    length = diff_length(rules, [500, 1050], 2)
    with pytest.raises(RuleError, match=r"L = \[0.5, 1.05\] um .*difftap\.15a"):
        mos(canvas, "n", 0.42, [0.5, 1.05], 2, 0, 0, max_length=length - 5)
    assert mos(canvas, "n", 0.42, [0.5, 1.05], 2, 0, 0, max_length=length).length == length


# Contact arrays

CUT_RULES = [("licon", "licon_size", "licon_spacing"), ("mcon", "mcon_size", "mcon_spacing"),
             ("via", "via_size", "via_spacing"), ("via2", "via2_size", "via2_spacing")]


@pytest.mark.parametrize("pair, size_key, spacing_key", CUT_RULES)
def test_contact_array_limit_is_one_cut(canvas, rules, pair, size_key, spacing_key):
    size = rules.kit_dbu(size_key)
    rule = rules.rule_name(size_key).replace(".", r"\.")
    for box in ((0, 0, size - 5, size), (0, 0, size, size - 5)):
        with pytest.raises(RuleError, match=rule):
            contact_array(canvas, pair, box)
    cuts = contact_array(canvas, pair, (0, 0, size, size))
    assert cuts == [db.Box(0, 0, size, size)]


@pytest.mark.parametrize("pair, size_key, spacing_key", CUT_RULES)
def test_contact_array_second_cut_needs_full_spacing(canvas, rules, pair, size_key, spacing_key):
    size, spacing = rules.kit_dbu(size_key), rules.kit_dbu(spacing_key)
    pitch = size + spacing
    assert len(contact_array(canvas, pair, (0, 0, pitch + size - 5, size))) == 1
    cuts = contact_array(canvas, pair, (0, 1000, pitch + size, 1000 + size))
    assert [cut.left for cut in cuts] == [0, pitch]


def test_contact_array_refuses_unknown_pair(canvas):
    with pytest.raises(RuleError, match="unknown contact pair"):
        contact_array(canvas, "poly", (0, 0, 1000, 1000))


# Taps

def contacted_tap(rules):
    licon = rules.kit_dbu("licon_size")
    width = licon + 2 * rules.kit_dbu("licon_tap_enclosure_end")
    height = licon + 2 * rules.kit_dbu("licon_diff_enclosure_end")
    return width, height


@pytest.mark.parametrize("kind", ["n", "p"])
def test_tap_accepts_one_licon_at_its_enclosures(canvas, rules, kind):
    width, height = contacted_tap(rules)
    li1 = tap(canvas, kind, (0, 0, width, height))
    assert len(boxes(canvas, "licon")) == 1
    assert boxes(canvas, "nsdm" if kind == "n" else "psdm")
    assert li1.height() == rules.kit_dbu("licon_size")


def test_tap_refuses_a_box_under_its_contacted_minimum(canvas, rules):
    width, height = contacted_tap(rules)
    with pytest.raises(RuleError, match=r"licon\.7\b"):
        tap(canvas, "n", (0, 0, width - 5, height))
    with pytest.raises(RuleError, match=r"licon\.5c\b"):
        tap(canvas, "n", (0, 0, width, height - 5))


def test_tap_refuses_unknown_kind(canvas):
    with pytest.raises(RuleError, match="neither n nor p"):
        tap(canvas, "x", (0, 0, 480, 290))


def test_template_tap_is_accepted(canvas, rules):
    half = rules.template_dbu("tap_half_height")
    width = rules.template_dbu("tap_width")
    tap(canvas, "p", (0, -half, width, half), implant=False)
    assert not boxes(canvas, "psdm")


# Via stacks

@pytest.mark.parametrize("bottom, top", [("li1", "met4"), ("poly", "met1"), ("met2", "li1"), ("met1", "met1")])
def test_via_stack_refuses_unknown_or_downward(canvas, bottom, top):
    with pytest.raises(RuleError, match=f"no via stack from {bottom} to {top}"):
        via_stack(canvas, bottom, top, (0, 0, 1000, 1000))


def test_via_stack_mcon_limit(canvas, rules):
    size = rules.kit_dbu("mcon_size")
    width = size + 2 * rules.kit_dbu("met1_mcon_enclosure_end")
    height = size + 2 * rules.kit_dbu("met1_mcon_enclosure")
    with pytest.raises(RuleError, match=r"mcon\.1"):
        via_stack(canvas, "li1", "met1", (0, 0, width - 5, height))
    via_stack(canvas, "li1", "met1", (0, 0, width, height))
    assert len(boxes(canvas, "mcon")) == 1
    assert boxes(canvas, "met1") == [db.Box(0, 0, width, height)]


def test_via_stack_li1_to_met3_covers_every_metal(canvas):
    box = (0, 0, 600, 600)
    via_stack(canvas, "li1", "met3", box)
    for metal in ("li1", "met1", "met2", "met3"):
        assert boxes(canvas, metal) == [db.Box(*box)]
    for cut in ("mcon", "via", "via2"):
        assert boxes(canvas, cut), f"no {cut}"
