"""Flip-flop sizing checks"""

import re

import pytest

from oxscan import sizing
from oxscan.cells import edff, sedff
from oxscan.sizing import Device
from oxscan.studies import cell_sizing, gate_length
from oxscan.studies.cell_sizing import alone_sums, check_lengths, least_across, partners, report_path, rule_lengths
from oxscan.studies.gate_length import CORNER, HOT_CORNER, JUDGED, StudyError, pick_in_sweep

from conftest import report_means

FEEDBACK = {"MNFM", "MPFM", "MNFS", "MPFS"}
SIZED = {"sedff_1": (64, sedff.STRIPS), "edff_1": (16, edff.STRIPS)}


def device(name, kind="n", l=1.05, w=0.42, drain="a", source="VGND"):
    return Device(name, kind, drain, "g", source, "VNB" if kind == "n" else "VPB", w, l, 1)


def counts(**found):
    """Counts of states alone at both corners, the same at each unless a pair is given."""
    return {name: {device: (value[index] if isinstance(value, tuple) else value) for device, value in found.items()}
            for index, name in enumerate(JUDGED)}


# column rule

PAIRS = {"MNF": "MPF", "MPF": "MNF"}


def test_rule_gives_alone_columns_the_single_pick():
    devices = [device("MNA"), device("MPA", "p")]
    assert rule_lengths(devices, counts(MNA=3, MPA=1), {}, 1.05, 0.5) == {"MNA": 1.05, "MPA": 1.05}


def test_rule_gives_a_column_of_stacks_the_stack_pick():
    devices = [device("MNA"), device("MNF", l=0.5), device("MPF", "p", l=0.5)]
    assert rule_lengths(devices, counts(MNA=2, MNF=0, MPF=0), PAIRS, 1.05, 0.5) == {"MNA": 1.05, "MNF": 0.5,
                                                                                  "MPF": 0.5}


@pytest.mark.parametrize("first, second", [((0, 1), (0, 0)), ((0, 0), (1, 0))])
def test_rule_lengthens_a_column_whose_partner_leaks_alone_at_either_corner(first, second):
    devices = [device("MNF"), device("MPF", "p")]
    wanted = rule_lengths(devices, counts(MNF=first, MPF=second), PAIRS, 1.05, 0.5)
    print(f"test: MNF alone {first}, MPF alone {second}: {wanted}")
    assert wanted == {"MNF": 1.05, "MPF": 1.05}


def test_rule_refuses_a_device_without_a_partner():
    with pytest.raises(StudyError, match="MNX never leaks alone, and no column partner is given"):
        rule_lengths([device("MNX")], counts(MNX=0), PAIRS, 1.05, 0.5)


def test_rule_refuses_a_partner_that_is_not_in_the_cell():
    with pytest.raises(StudyError, match="MNF's column partner MPF is not a device"):
        rule_lengths([device("MNF")], counts(MNF=0), PAIRS, 1.05, 0.5)


def test_check_lengths_passes_and_names_the_shortened():
    devices = [device("MNA"), device("MNF", l=0.5), device("MPF", "p", l=0.5)]
    assert check_lengths(devices, {"MNA": 1.05, "MNF": 0.5, "MPF": 0.5}) == ["MNF", "MPF"]


@pytest.mark.parametrize("length", [0.5, 1.10, 1.0])
def test_check_lengths_refuses_a_length_off_the_rule(length):
    devices = [device("MNA", l=length), device("MNF", l=0.5)]
    with pytest.raises(StudyError, match=f"MNA at L = {length:.2f} um against 1.05 um"):
        check_lengths(devices, {"MNA": 1.05, "MNF": 0.5})


def test_sdff_1_breaks_the_column_rule(rules):
    cell = sizing.load(rules=rules)["sdff_1"]
    found = {device.name: 0 if device.name in FEEDBACK else 8 for device in cell.devices}
    wanted = rule_lengths(cell.devices, {name: found for name in JUDGED}, partners("sedff_1"), 1.05, 0.5)
    with pytest.raises(StudyError, match="MNFM at L = 1.05 um against 0.50 um"):
        check_lengths(cell.devices, wanted)


@pytest.mark.parametrize("name", SIZED)
def test_partners_come_from_the_drawn_columns(rules, name):
    found = partners(name)
    cell = sizing.load(rules=rules)[name]
    assert sorted(found) == sorted(device.name for device in cell.devices)
    assert {name: found[name] for name in FEEDBACK} == {"MNFM": "MPFM", "MPFM": "MNFM", "MNFS": "MPFS", "MPFS": "MNFS"}
    assert all(found[found[name]] == name for name in found)


# state sums

STATES = [({"A": 0}, 3e-12, {"a": 3.3, "b": 0.0, "VGND": 0.0}), ({"A": 1}, 1e-12, {"a": 2.5, "b": 0.0, "VGND": 0.0})]
KINDS = {"MN1": ["alone", "on"], "MN2": ["alone", "alone"], "MP1": ["idle", "stacked"]}


def test_alone_sums_add_the_devices_alone_in_each_state():
    rows = alone_sums(STATES, KINDS, {"MN1": 2e-12, "MN2": 0.5e-12, "MP1": 4e-12})
    assert rows == [({"A": 0}, 3e-12, pytest.approx(2.5e-12)), ({"A": 1}, 1e-12, pytest.approx(0.5e-12))]


def test_least_across_finds_the_smallest_in_either_order():
    class Cell:
        devices = [device("MN1", drain="a"), device("MN2", drain="b")]

    assert least_across(Cell, STATES, KINDS) == (pytest.approx(0.0), "MN2")
    kinds = {"MN1": ["alone", "alone"], "MN2": ["on", "on"], "MP1": ["idle", "idle"]}
    assert least_across(Cell, STATES, kinds) == (pytest.approx(2.5), "MN1")
    assert least_across(Cell, list(reversed(STATES)), {name: found[::-1] for name, found in kinds.items()}) \
        == (pytest.approx(2.5), "MN1")


def test_classify_states_names_the_state_of_a_garbled_voltage(corners, rules):
    cell = sizing.load(rules=rules)["sedff_1"]
    levels = {"D": 0, "DE": 0, "SI": 0, "SE": 0, "CLK": 0, "Q": 0}
    with pytest.raises(StudyError, match="sedff_1 at tt_025C_3v30 in state 0 0 0 0 0 0: the state gives no voltage"):
        cell_sizing.classify_states(cell, corners[CORNER], [(levels, 1e-12, {"VPWR": 3.3})])


def test_study_takes_only_the_cells_it_knows():
    with pytest.raises(SystemExit):
        cell_sizing.arguments(["mux2_1"])


# committed report

def committed_devices(name):
    """{device: (kind, W, L, rule L, alone 25 C, alone 100 C)} from the committed report."""
    text = report_path(name).read_text()
    assert text.startswith(f"<!-- Generated by python3 -m oxscan.studies.cell_sizing {name}; do not edit -->")
    found = {}
    for line in text.split("## Devices", 1)[1].split("##", 1)[0].splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 10 and re.fullmatch(r"M[NP]\w+", cells[0]):
            found[cells[0]] = (cells[1], float(cells[3]), float(cells[4]), float(cells[5]), int(cells[6]),
                               int(cells[7]))
    return found


@pytest.mark.parametrize("name", SIZED)
def test_committed_report_leaves_exactly_the_feedback_clock_devices_never_alone(rules, name):
    found = committed_devices(name)
    cell = sizing.load(rules=rules)[name]
    states = SIZED[name][0]
    assert sorted(found) == sorted(device.name for device in cell.devices)
    never = {device for device, row in found.items() if row[4] == 0 and row[5] == 0}
    print(f"test: {name} never alone {sorted(never)}")
    assert never == FEEDBACK
    assert all(row[4] <= states and row[5] <= states for row in found.values())
    assert f"Each of the {states} states" in report_path(name).read_text()


@pytest.mark.parametrize("name", SIZED)
def test_lengths_are_the_gate_length_picks(rules, name):
    """Hold the cell's lengths to the picks of the committed inv_1 report, for single devices and for stacks."""
    means = {name: report_means(gate_length.REPORT_PATH, f"inv_1 input states at {name}", 6, 5) for name in JUDGED}
    rows = [(length, {name: dict(means[name])[length] for name in JUDGED}) for length, _ in means[CORNER]]
    single = pick_in_sweep(rows, rules.template("site_width"), "inv_1")[0]
    text = gate_length.REPORT_PATH.read_text().split("## Picked length of a stacked column", 1)[1]
    stacked = float(re.search(r"Picked: L = ([0-9.]+) um", text)[1])
    cell = sizing.load(rules=rules)[name]
    held = {device.name: device.l for device in cell.devices}
    print(f"test: single devices pick {single} um, stacks {stacked} um")
    assert (single, stacked) == (1.05, 0.5)
    assert {device for device, length in held.items() if length == stacked} == FEEDBACK
    assert {device for device, length in held.items() if length == single} == set(held) - FEEDBACK
    assert all(row[2] == row[3] == held[device] for device, row in committed_devices(name).items())


@pytest.mark.parametrize("name, series", [("sedff_1", {"MPSE1", "MPD", "MPDEB"}), ("edff_1", {"MPD", "MPDEB"})])
def test_widens_only_the_output_clock_and_select_pfets(rules, name, series):
    cell = sizing.load(rules=rules)[name]
    wide = {device.name for device in cell.devices if device.w != 0.42}
    select = set(SIZED[name][1]["select"]["devices"]["p"])
    print(f"test: {name} widened {sorted(wide)}")
    assert wide == set(cell_sizing.WIDENED[name]) == {"MPQ", "MPCK"} | select
    assert series <= select
    assert all(device.w == 0.84 for device in cell.devices if device.name in wide)


@pytest.mark.parametrize("items, joined", [(["MPQ"], "MPQ"), (["MPQ", "MPCK"], "MPQ and MPCK"),
                                           (["MPQ", "MPCK", "MPD"], "MPQ, MPCK and MPD")])
def test_names_are_joined_as_in_a_sentence(items, joined):
    assert cell_sizing.names(items) == joined


@pytest.mark.parametrize("name", SIZED)
def test_committed_report_keeps_pfets_under_two_percent_of_the_mean(name):
    text = report_path(name).read_text()
    shares = [float(share) for share in re.findall(r"pfet that leaks alone is [0-9.e-]+ pA \(\w+\), ([0-9.]+)%", text)]
    print(f"test: largest pfet shares {shares} %")
    assert len(shares) == 2 and max(shares) < 2
    assert HOT_CORNER.name in text


def test_cell_without_a_grid_is_refused_on_one_line(monkeypatch, capsys, tmp_path):
    def no_grid():
        raise cell_sizing.char_settings.SettingsError("characterisation settings give no loads for edff_1")
    monkeypatch.setattr(cell_sizing.char_settings, "load", no_grid)
    assert cell_sizing.cli(["edff_1", str(tmp_path / "edff_1_sizing.md")]) == 1
    error = capsys.readouterr().err
    print(f"test: {error.strip()}")
    assert error == "cell_sizing: error: characterisation settings give no loads for edff_1\n"
