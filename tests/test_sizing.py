"""Sizing table tests"""

import copy
import json
import tomllib

import pytest

from oxscan import sizing
from oxscan.pcells.mos import diff_length
from oxscan.tech import RuleError


@pytest.fixture(scope="module")
def real():
    return tomllib.loads(sizing.SIZING_PATH.read_text())


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return repr(value)


def dump(table):
    lines = []
    for name, cell in table.items():
        lines.append(f"[{name}]")
        for key, value in cell.items():
            if key != "devices":
                lines.append(f"{key} = {toml_value(value)}")
        for device in cell.get("devices", []):
            lines.append(f"\n[[{name}.devices]]")
            lines.extend(f"{key} = {toml_value(value)}" for key, value in device.items())
        lines.append("")
    return "\n".join(lines)


def device(table, cell, name):
    (found,) = [entry for entry in table[cell]["devices"] if entry["name"] == name]
    return found


def load_changed(tmp_path, rules, real, change):
    table = copy.deepcopy(real)
    change(table)
    path = tmp_path / "sizing.toml"
    path.write_text(dump(table))
    return sizing.load(path, rules=rules)


def setter(cell, name, key, value):
    def change(table):
        device(table, cell, name)[key] = value
    return change


# Round trip of the real table

def test_real_table_loads(rules):
    table = sizing.load(rules=rules)
    print(f"sizing: cells {sorted(table)}")
    assert {"tap", "fill_1", "fill_4", "inv_1"} <= set(table)
    assert [entry.name for entry in table["inv_1"].devices] == ["MN", "MP"]


def test_flip_flop_reads_its_clock_and_next_state(rules):
    cell = sizing.load(rules=rules)["sdff_1"]
    print(f"sizing: sdff_1 {cell.flop}")
    assert cell.flop == sizing.Flop("CLK", "(D&!SE) | (SI&SE)")
    assert cell.data_inputs == ["D", "SI", "SE"]
    assert cell.ports == ["D", "SI", "SE", "CLK", "Q", "VGND", "VNB", "VPB", "VPWR"]
    assert sizing.load(rules=rules)["mux2_1"].flop is None


@pytest.mark.parametrize("next_state", ["(SI&SE) | (D&DE&!SE) | (IQ&!DE&!SE)", "(SI&SE) | (D&DE&!SE) | (!IQN&!DE&!SE)"])
def test_enable_flip_flop_names_its_state(tmp_path, rules, real, next_state):
    cell = load_changed(tmp_path, rules, real, lambda table: table["sedff_1"]["flop"].update(next_state=next_state))
    print(f"sizing: sedff_1 {cell['sedff_1'].flop}")
    assert cell["sedff_1"].flop == sizing.Flop("CLK", next_state)
    assert cell["sedff_1"].data_inputs == ["D", "DE", "SI", "SE"]


def test_dumped_real_table_loads_the_same(tmp_path, rules, real):
    assert load_changed(tmp_path, rules, real, lambda table: None) == sizing.load(rules=rules)


# Refused devices

REFUSED = [
    ("unknown_net", setter("inv_1", "MN", "drain", "Z"), r"MN drain is on unknown net 'Z'"),
    ("unknown_gate_net", setter("inv_1", "MP", "gate", "B"), r"MP gate is on unknown net 'B'"),
    ("gate_length_under_poly_13", setter("inv_1", "MN", "l", 0.495), r"poly\.13"),
    ("width_under_difftap_2", setter("inv_1", "MP", "w", 0.415), r"difftap\.2\b"),
    ("off_grid_width", setter("inv_1", "MN", "w", 0.4225), r"5 nm grid \(x\.1b"),
    ("n_body_on_vpb", setter("inv_1", "MN", "body", "VPB"), r"MN body must be VNB"),
    ("p_body_on_vnb", setter("inv_1", "MP", "body", "VNB"), r"MP body must be VPB"),
    ("fingers_past_the_sites", setter("inv_1", "MN", "fingers", 2), r"difftap\.15a"),
    ("zero_fingers", setter("inv_1", "MN", "fingers", 0), r"fingers"),
    ("unknown_kind", setter("inv_1", "MN", "kind", "x"), r"neither n nor p"),
    ("duplicate_name", setter("inv_1", "MP", "name", "MN"), r"inv_1 names a device twice"),
    ("missing_device_key", lambda table: device(table, "inv_1", "MN").pop("fingers"), r"a device must have exactly"),
    ("extra_device_key", setter("inv_1", "MN", "mult", 1), r"a device must have exactly"),
    ("text_width", setter("inv_1", "MN", "w", "0.42"), r"is not a length in um"),
    ("boolean_width", setter("inv_1", "MP", "w", True), r"is not a length in um"),
    ("boolean_length", setter("inv_1", "MP", "l", True), r"is not a length in um"),
    ("missing_sites", lambda table: table["inv_1"].pop("sites"), r"inv_1 needs a whole number of sites"),
    ("zero_sites", lambda table: table["fill_1"].update(sites=0), r"fill_1 needs a whole number of sites"),
    ("port_named_twice", lambda table: table["inv_1"].update(outputs=["A"]), r"inv_1 names a net twice"),
    ("unknown_cell_key", lambda table: table["tap"].update(height=2), r"tap has unknown keys"),
    ("function_of_unknown_pin", lambda table: table["inv_1"].update(function={"Y": "!B"}), r"names \['B'\]"),
    ("function_missing", lambda table: table["inv_1"].pop("function"), r"exactly the outputs \['Y'\]"),
    ("function_of_no_output", lambda table: table["inv_1"].update(function={"Y": "!A", "Z": "A"}), r"exactly the outputs"),
    ("function_garbled", lambda table: table["inv_1"].update(function={"Y": "!(A"}), r"unclosed parenthesis"),
    ("function_not_text", lambda table: table["inv_1"].update(function={"Y": 1}), r"output = \"expression\""),
    ("function_on_a_tap", lambda table: table["tap"].update(function={"Y": "1"}), r"exactly the outputs \[\]"),
    ("flop_clock_not_an_input", lambda table: table["sdff_1"]["flop"].update(clocked_on="CK"),
     r"clocked_on 'CK' is not an input"),
    ("flop_next_state_names_the_clock", lambda table: table["sdff_1"]["flop"].update(next_state="D&CLK"),
     r"only inputs other than the clock, IQ and IQN, not \['CLK'\]"),
    ("flop_next_state_unknown_pin", lambda table: table["sdff_1"]["flop"].update(next_state="D|B"),
     r"not \['B'\]"),
    ("flop_next_state_names_q", lambda table: table["sedff_1"]["flop"].update(next_state="(D&DE) | (Q&!DE)"),
     r"sedff_1: flop next_state must name only inputs other than the clock, IQ and IQN, not \['Q'\]"),
    ("flop_next_state_state_misspelt", lambda table: table["sedff_1"]["flop"].update(next_state="(D&DE) | (IQB&!DE)"),
     r"not \['IQB'\]"),
    ("flop_next_state_garbled", lambda table: table["sdff_1"]["flop"].update(next_state="(D&SE"),
     r"flop next_state: .*unclosed parenthesis"),
    ("flop_missing_key", lambda table: table["sdff_1"]["flop"].pop("next_state"), r"exactly clocked_on and next_state"),
    ("flop_extra_key", lambda table: table["sdff_1"]["flop"].update(clear="R"), r"exactly clocked_on and next_state"),
    ("flop_not_text", lambda table: table["sdff_1"]["flop"].update(clocked_on=1), r"exactly clocked_on and next_state"),
    ("flop_output_of_an_input", lambda table: table["sdff_1"].update(function={"Q": "D"}),
     r"names \['D'\], which are not the state IQ and IQN"),
    ("state_without_a_flop", lambda table: table["sdff_1"].pop("flop"), r"names \['IQ'\], which are not inputs"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_sizing_refuses(tmp_path, rules, real, change, message):
    with pytest.raises(RuleError, match=message):
        load_changed(tmp_path, rules, real, change)


# Finger fit at the limit

def fit_sites(sites, l_um):
    def change(table):
        table["inv_1"]["sites"] = sites
        for entry in table["inv_1"]["devices"]:
            entry["fingers"], entry["l"] = 2, l_um
    return change


def test_two_fingers_at_the_cell_width_limit(tmp_path, rules, real):
    sites = 5
    room = sites * rules.template_dbu("site_width") - rules.kit_dbu("diff_spacing")
    limit = (room - diff_length(rules, 0, 2)) // 2
    assert limit % 5 == 0 and diff_length(rules, limit, 2) == room
    print(f"sizing: two fingers of L = {limit} nm fill {room} nm in {sites} sites")

    table = load_changed(tmp_path, rules, real, fit_sites(sites, limit / 1000))
    assert [entry.fingers for entry in table["inv_1"].devices] == [2, 2]
    with pytest.raises(RuleError, match=r"difftap\.15a"):
        load_changed(tmp_path, rules, real, fit_sites(sites, (limit + 5) / 1000))


# Cell width against the tap distance

def test_widest_cell_between_taps(tmp_path, rules, real):
    gap = rules.template_dbu("tap_distance") - rules.template_dbu("tap_width")
    widest = gap // rules.template_dbu("site_width")
    print(f"sizing: {widest} sites fit the {gap} nm between two taps")
    table = load_changed(tmp_path, rules, real, lambda table: table["fill_4"].update(sites=widest))
    assert table["fill_4"].sites == widest
    with pytest.raises(RuleError, match=r"fill_4: \d+ sites are wider than the 27.52 um between two taps"):
        load_changed(tmp_path, rules, real, lambda table: table["fill_4"].update(sites=widest + 1))


# Unreadable tables

def test_garbled_table_is_refused(tmp_path, rules):
    text = sizing.SIZING_PATH.read_text()
    assert text.count("[inv_1]\n") == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace("[inv_1]\n", "[inv_1\n"))
    with pytest.raises(RuleError, match="garbled"):
        sizing.load(path, rules=rules)


def test_missing_table_is_refused(tmp_path, rules):
    with pytest.raises(RuleError, match="cannot be read"):
        sizing.load(tmp_path / "absent.toml", rules=rules)


@pytest.mark.parametrize("text", ["", "# Oxscan sizing table\n"], ids=["empty", "comments_only"])
def test_empty_table_is_refused(tmp_path, rules, text):
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(RuleError, match="holds no cell"):
        sizing.load(path, rules=rules)
