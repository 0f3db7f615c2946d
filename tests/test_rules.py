"""Rule table tests"""

import copy
import re
import tomllib
from xml.etree import ElementTree

import klayout.db as db
import pytest

from oxscan import sizing, tech
from oxscan.cells.template import new_layout
from oxscan.layout import GENERATORS
from oxscan.tech import RuleError, to_dbu

BAND_LAYERS = ["nwell", "hvi", "nsdm", "psdm", "hvntm"]
TILING_BANDS = ["psdm_bottom_band", "nsdm_n_band", "psdm_p_band", "nsdm_top_band"]
RAIL_WIDTH_LIMIT = 0.60


@pytest.fixture(scope="module")
def raw():
    return tomllib.loads(tech.RULES_PATH.read_text())


def nm(rules, key):
    return rules.template_dbu(key)


# Row and track pitches

def test_row_height_is_eleven_met1_pitches(rules):
    height, pitch = nm(rules, "row_height"), nm(rules, "met1_pitch")
    print(f"rules: row_height {height} nm, met1_pitch {pitch} nm")
    assert height == 11 * pitch


def test_met1_offset_is_half_the_pitch(rules):
    assert 2 * nm(rules, "met1_offset") == nm(rules, "met1_pitch")


def test_site_width_equals_li1_pitch(rules):
    assert nm(rules, "site_width") == nm(rules, "li1_pitch")


# Wells and rails

def test_nwell_bottom_clears_half_of_nwell_8_across_vgnd(rules):
    # Flipped rows face each other across VGND, so each row owns half of nwell.8.
    bottom = nm(rules, "nwell_bottom")
    spacing = rules.kit_dbu("nwell_spacing")
    print(f"rules: nwell_bottom {bottom} nm against {spacing} nm ({rules.rule_name('nwell_spacing')})")
    assert 2 * bottom >= spacing


def test_rail_width_is_at_most_the_pad_limit(rules):
    assert nm(rules, "rail_width") <= to_dbu(RAIL_WIDTH_LIMIT)


def test_l1m1_pad_on_first_track_clears_the_rail(rules):
    track = nm(rules, "met1_offset") + nm(rules, "met1_pitch")
    assert track == to_dbu(0.555)

    # take the pad height from the technology LEF's L1M1_PR met1 pad (0.29 wide, 0.23 tall)
    pad_half = to_dbu(rules.via_l1m1("met1")[1]) // 2
    spacing = rules.kit_dbu("met1_spacing")
    gap = track - pad_half - nm(rules, "rail_width") // 2
    print(f"rules: L1M1 pad at y = {track} nm is {gap} nm from the rail (met1.2 {spacing} nm)")
    assert gap >= spacing

    # check that the widest allowed rail sits exactly at met1.2
    assert track - pad_half - to_dbu(RAIL_WIDTH_LIMIT) // 2 == spacing


# Entry checks on the raw table

def test_every_template_entry_has_a_why(raw):
    for key, entry in raw["template"].items():
        if key == "site_name":
            assert isinstance(entry, str) and entry
            continue
        assert isinstance(entry, dict) and "value" in entry, key
        assert isinstance(entry.get("why"), str) and entry["why"].strip(), f"template.{key} has no why"


def test_every_via_and_grid_entry_has_a_why(raw):
    for section in ("via_l1m1", "grid"):
        for key, entry in raw[section].items():
            assert isinstance(entry.get("why"), str) and entry["why"].strip(), f"{section}.{key} has no why"


def test_every_kit_entry_names_a_rule(raw):
    for key, entry in raw["kit"].items():
        rule = entry.get("rule")
        assert isinstance(rule, str) and re.fullmatch(r"[a-z0-9]+\.[0-9]+[a-z]?", rule), f"kit.{key} rule {rule!r}"


def on_grid(value):
    scaled = value * 1000
    return abs(scaled - round(scaled)) < 1e-6 and round(scaled) % 5 == 0


def test_every_length_is_on_the_5nm_grid(raw):
    checked = 0
    for section in ("grid", "template", "via_l1m1", "kit"):
        for key, entry in raw[section].items():
            if not isinstance(entry, dict):
                continue

            # skip areas, which are in um2 and have no grid
            if section == "kit" and key.endswith("_area"):
                continue
            values = entry["value"] if isinstance(entry["value"], list) else [entry["value"]]
            for value in values:
                assert on_grid(value), f"{section}.{key} = {value} is off the 5 nm grid"
                checked += 1
    print(f"rules: {checked} lengths on the 5 nm grid")
    assert checked > 50


# Implant bands

def test_implant_bands_tile_the_row(rules):
    bands = [nm(rules, key) for key in TILING_BANDS]
    width = rules.kit_dbu("implant_width")
    for key, (bottom, top) in zip(TILING_BANDS, bands):
        print(f"rules: {key} {bottom}..{top} nm")
        assert top - bottom >= width, f"{key} is under {rules.rule_name('implant_width')}"
    for (_, upper_edge), (lower_edge, _) in zip(bands, bands[1:]):
        assert upper_edge == lower_edge


def test_rail_bands_are_symmetric_about_the_rails(rules):
    bottom, top = nm(rules, "psdm_bottom_band")
    assert bottom == -top
    bottom, top = nm(rules, "nsdm_top_band")
    assert bottom + top == 2 * nm(rules, "row_height")


def test_hvntm_band_clears_its_mirror_across_vgnd(rules):
    bottom, top = nm(rules, "hvntm_band")
    gap = 2 * bottom
    print(f"rules: hvntm band {bottom}..{top} nm, {gap} nm to its mirror")
    assert gap >= rules.kit_dbu("hvntm_spacing")
    assert top - bottom >= rules.kit_dbu("hvntm_width")


def test_ndiff_zone_clears_the_nwell(rules):
    assert nm(rules, "nwell_bottom") - nm(rules, "ndiff_top") >= rules.kit_dbu("ndiff_to_nwell")


# Bands drawn by the generators

def y_intervals(region):
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())
    merged = []
    for bottom, top in spans:
        if merged and bottom <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], top))
        else:
            merged.append((bottom, top))
    return merged


@pytest.fixture(scope="module")
def band_extents(rules):
    table = sizing.load(rules=rules)
    layout = new_layout()
    extents = {}
    for name, draw in GENERATORS.items():
        cell = draw(layout, rules, table[name])
        inside = db.Region(db.Box(0, -10 * cell.height, cell.width, 10 * cell.height))
        extents[name] = {layer: y_intervals(cell.region(layer).merged() & inside) for layer in BAND_LAYERS}
    return extents


@pytest.mark.parametrize("layer", BAND_LAYERS)
def test_bands_equal_in_every_cell(band_extents, layer):
    reference = band_extents["tap"][layer]
    assert reference, f"tap draws no {layer}"
    for name, extents in band_extents.items():
        print(f"rules: {name} {layer} {extents[layer]}")
        assert extents[layer] == reference, f"{name} {layer} differs from tap"


# Load errors

def derived(tmp_path, pattern, replacement):
    text = tech.RULES_PATH.read_text()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matched {count} times in the rule table"
    path = tmp_path / "rules.toml"
    path.write_text(changed)
    return path


def test_real_table_loads_unchanged(tmp_path):
    path = derived(tmp_path, r"^\[template\]$", "[template]")
    assert tech.load(path).table == tech.load().table


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(RuleError, match="cannot be read"):
        tech.load(tmp_path / "absent.toml")


def test_garbled_table_is_refused(tmp_path):
    path = derived(tmp_path, r"^\[template\]$", "[template")
    with pytest.raises(RuleError, match="garbled"):
        tech.load(path)


def test_missing_template_section_is_refused(tmp_path):
    path = derived(tmp_path, r"^\[template\]\n(?:(?!\[).*\n)*", "")
    with pytest.raises(RuleError, match=r"\[template\] is missing"):
        tech.load(path)


def test_template_entry_without_why_is_refused(tmp_path):
    path = derived(tmp_path, r'^(row_height = \{ value = [0-9.]+), why = "[^"]*"', r"\1")
    with pytest.raises(RuleError, match="row_height has no why"):
        tech.load(path)


def test_kit_entry_without_rule_is_refused(tmp_path):
    path = derived(tmp_path, r'^(gate_length = \{ value = [0-9.]+), rule = "[^"]*"', r"\1")
    with pytest.raises(RuleError, match="gate_length has no rule"):
        tech.load(path)


@pytest.mark.parametrize("value", ['"4.07"', "true", "nan", '[4.07, "x"]'])
def test_non_number_value_is_refused(tmp_path, value):
    path = derived(tmp_path, r"^(row_height = \{ value = )[0-9.]+", r"\g<1>" + value)
    with pytest.raises(RuleError, match="not a number"):
        tech.load(path)


@pytest.mark.parametrize("pair", ["[64]", '[64, "20"]', "64", "[64, 20, 0]", "[64, -1]", "[64.0, 20]"])
def test_layer_not_a_layer_datatype_pair_is_refused(tmp_path, pair):
    path = derived(tmp_path, r"^nwell = \[64, 20\]$", "nwell = " + pair)
    with pytest.raises(RuleError, match=r"layers\.nwell must be \[layer, datatype\]"):
        tech.load(path)


# Flow views

def test_met4_tracks_carry_the_table_pitch_and_offset(rules):
    lines = [line for line in tech.tracks_tcl(rules).splitlines() if line.startswith("make_tracks met4 ")]
    assert len(lines) == 1
    words = lines[0].split()
    options = dict(zip(words[2::2], map(float, words[3::2])))
    print(f"rules: {lines[0]}")
    pitch, offset = rules.template("met4_pitch"), rules.template("met4_offset")
    assert options == pytest.approx({"-x_offset": offset, "-x_pitch": pitch, "-y_offset": offset, "-y_pitch": pitch})


def test_template_tcl_carries_the_tap_distance(rules):
    found = re.findall(r"^set oxscan_tap_distance (\S+)$", tech.template_tcl(rules), re.M)
    assert [float(value) for value in found] == [pytest.approx(rules.template("tap_distance"))]


def test_klayout_tech_maps_met1_to_its_gds_layer(rules):
    root = ElementTree.fromstring(tech.klayout_tech(rules))
    layer_map = root.find("reader-options/lefdef/layer-map").text
    entries = {name: (int(layer), int(datatype))
               for name, layer, datatype in re.findall(r"'(\S+) : (\d+)/(\d+)'", layer_map)}
    print(f"rules: {len(entries)} layer map entries")
    assert entries["met1.drawing"] == rules.layer("met1")
    assert entries["met1.pin"] == rules.layer("met1_pin")
    assert "mcon.pin" not in entries


def test_klayout_tech_refuses_a_table_without_a_stream_layer(rules):
    table = copy.deepcopy(rules.table)
    del table["layers"]["via3"]
    with pytest.raises(RuleError, match=r"layers\.via3 is missing"):
        tech.klayout_tech(tech.Rules(table))
