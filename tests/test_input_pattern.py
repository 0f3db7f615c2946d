"""Input-pattern study checks"""

import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from oxscan import sizing, spice
from oxscan.char.common import EXTRACTED_DIR
from oxscan.studies import input_pattern
from oxscan.studies.gate_length import StudyError
from oxscan.studies.input_pattern import (TIE, fastest, late_input, next_to_output, patterns, read_report, render,
                                          report_path, stacks)
from oxscan.views import datasheet

CASES = Path(__file__).parent / "cases" / "input_pattern"
HAND_DECK = CASES / "nand2_1_fall_a_tt.spice"

# The hand deck runs trapezoidal steps of at most 5 ps against the study's gear steps of at most 1 ns
AGREEMENT = 0.03


@pytest.fixture(scope="module")
def table():
    return sizing.load()


@pytest.fixture(scope="module")
def cell(table):
    return table["nand2_1"]


def swapped(cell):
    """nand2_1 with MNA next to Y and MNB next to VGND."""
    order = {"MNA": {"drain": "Y", "source": "n0"}, "MNB": {"drain": "n0", "source": "VGND"}}
    return replace(cell, devices=[replace(device, **order.get(device.name, {})) for device in cell.devices])


def figures_of(cell, delays):
    """Report figures in ps from {(corner, edge): (B alone, A alone, together)}."""
    found = {}
    for (corner, edge), values in delays.items():
        found[corner, "Y", edge] = dict(zip(patterns(cell, "Y")[edge], values))
    return found


NOMINAL = {("tt_025C_3v30", "rise"): (690.0, 770.0, 390.0), ("tt_025C_3v30", "fall"): (460.0, 500.0, 520.0),
           ("ss_100C_3v00", "rise"): (1000.0, 1120.0, 560.0), ("ss_100C_3v00", "fall"): (760.0, 820.0, 860.0)}


def write_report(cell, settings, folder, delays=NOMINAL):
    path = report_path(cell.name, folder)
    text = render(cell, f"{input_pattern.COMMAND} {cell.name}", "the extracted netlist `nand2_1.spice`",
                  input_pattern.CORNERS, figures_of(cell, delays), settings)
    path.write_text(text)
    return path


# patterns from the function

def test_nand2_rows_take_the_lecture_form(cell):
    rows = patterns(cell, "Y")
    labels = {edge: [row.label(cell.inputs) for row in found] for edge, found in rows.items()}
    print(f"test: nand2_1 rows {labels}")
    assert labels == {"rise": ["B=1->0, A=1", "B=1, A=1->0", "A=B=1->0"],
                      "fall": ["B=0->1, A=1", "B=1, A=0->1", "A=B=0->1"]}
    assert [row.alone for row in rows["rise"]] == [True, True, False]


def test_nor2_holds_the_other_input_low(cell):
    nor2 = replace(cell, name="nor2_1", functions={"Y": "!(A|B)"})
    labels = [row.label(nor2.inputs) for row in patterns(nor2, "Y")["fall"]]
    assert labels == ["B=0->1, A=0", "B=0, A=0->1", "A=B=0->1"]


@pytest.mark.parametrize("name, message", [("mux2_1", "A0 moves X in 2 states"), ("inv_1", "needs two or more")])
def test_cells_without_a_six_pattern_table_are_refused(table, name, message):
    with pytest.raises(StudyError, match=message):
        patterns(table[name], table[name].outputs[0])


def test_command_refuses_a_cell_before_any_run(tmp_path):
    with pytest.raises(StudyError, match="exactly one sensitising state"):
        input_pattern.main(["mux2_1", str(tmp_path / "report.md")], out=tmp_path)
    assert not (tmp_path / "report.md").exists()


# the fastest input

@pytest.mark.parametrize("delays, wanted", [
    ({"A": 500.0, "B": 460.0}, ("B",)),
    ({"A": 460.0, "B": 500.0}, ("A",)),
    ({"B": 460.0, "A": 500.0}, ("B",)),
    ({"B": 500.0, "A": 460.0}, ("A",)),
])
def test_fastest_takes_the_least_in_either_order(delays, wanted):
    assert fastest(delays, "test") == wanted


def test_equal_delays_are_a_tie():
    assert fastest({"A": 480.0, "B": 480.0}, "test") == ("A", "B")


def test_tie_ends_just_past_the_tolerance():
    edge = 480.0 * (1 + TIE)
    assert fastest({"A": 480.0, "B": edge * (1 - 1e-9)}, "test") == ("A", "B")
    assert fastest({"A": 480.0, "B": edge * (1 + 1e-9)}, "test") == ("A",)
    assert fastest({"A": edge * (1 + 1e-9), "B": 480.0}, "test") == ("B",)


@pytest.mark.parametrize("delays", [{}, {"A": math.nan, "B": 1.0}, {"A": 0.0, "B": 1.0}, {"A": -5.0, "B": 1.0},
                                    {"A": "460", "B": 1.0}, {"A": True, "B": 1.0}])
def test_fastest_refuses_a_missing_or_garbled_delay(delays):
    with pytest.raises(StudyError):
        fastest(delays, "test")


def test_late_input_needs_one_pick_everywhere():
    assert late_input({1: ("B",), 2: ("B",)}) == "B"
    assert late_input({1: ("B",), 2: ("A",)}) is None
    assert late_input({1: ("A", "B"), 2: ("A", "B")}) is None


# the series stack

def test_stack_runs_from_y_to_vgnd(cell):
    assert [[device.name for device in chain] for chain in stacks(cell, "Y")] == [["MNB", "MNA"]]
    assert [[device.name for device in chain] for chain in stacks(cell, "Y", "p")] == [["MPA"], ["MPB"]]
    assert next_to_output(cell, "Y", "B")[0].name == "MNB" and next_to_output(cell, "Y", "B")[1]
    assert not next_to_output(cell, "Y", "A")[1]


def test_stack_walk_follows_a_swapped_order(cell):
    other = swapped(cell)
    assert [[device.name for device in chain] for chain in stacks(other, "Y")] == [["MNA", "MNB"]]
    assert next_to_output(other, "Y", "A")[1]
    assert not next_to_output(other, "Y", "B")[1]


def test_stack_walk_refuses_a_branch(cell):
    extra = replace(cell.devices[0], name="MNC", gate="B")
    with pytest.raises(StudyError, match="no series chain"):
        stacks(replace(cell, devices=[*cell.devices, extra]), "Y")


# the report and its reader

def test_report_reads_back_its_figures(tmp_path, cell, settings):
    found = read_report(write_report(cell, settings, tmp_path), cell)
    assert found.figures == figures_of(cell, NOMINAL)
    assert set(found.picks.values()) == {("B",)} and found.late == "B"
    assert found.netlist == "nand2_1.spice"


def test_report_with_split_picks_names_no_late_input(tmp_path, cell, settings):
    delays = NOMINAL | {("ss_100C_3v00", "fall"): (860.0, 820.0, 880.0)}
    found = read_report(write_report(cell, settings, tmp_path, delays), cell)
    assert found.picks["ss_100C_3v00", "Y", "fall"] == ("A",)
    assert found.late is None


def test_committed_report_names_b_next_to_y(cell):
    found = read_report(report_path("nand2_1"), cell)
    print(f"test: committed report from {found.netlist}: picks {found.picks}")
    assert found.netlist == "build/extracted/oxscan__nand2_1.spice"
    assert found.late == "B"
    assert next_to_output(cell, "Y", found.late) == (cell.devices[1], True)
    assert all(next_to_output(cell, "Y", pin)[1] for pins in found.picks.values() for pin in pins)


GARBLES = [
    ("| Y fall | B=1, A=0->1 | 500.0 |", "| Y fall | B=1, A=0->1 | fast |", "no number"),
    ("| Y fall | B=1, A=0->1 | 500.0 |", "| Y fall | B=1, A=0->1 | 450.0 |", "not those of its figures"),
    ("| Y fall | B=1, A=0->1 | 500.0 |", "| Y fall | B=1, A=1->0 | 500.0 |", "patterns of"),
    ("| Y fall | B=1, A=0->1 | 500.0 |", "| Y fall | B=1; A=0->1 | 500.0 |", "no pin=level"),
    ("| Y fall | B=1, A=0->1 | 500.0 |", "| Y fall | B=1, A=0->1 |", "cells"),
    ("| Y fall | B=1, A=0->1 | 500.0 |\n", "", "patterns of"),
    ("## ss_100C_3v00", "## ss_100C", "no section ss_100C_3v00"),
    ("## Fastest input", "## Fastest", "no section Fastest input"),
    ("The input for late-arriving signals is B.", "", "does not end by naming B"),
    ("input_pattern nand2_1;", "input_pattern inv_1;", "first line"),
]


@pytest.mark.parametrize("old, new, message", GARBLES)
def test_reader_refuses_a_garbled_report(tmp_path, cell, settings, old, new, message):
    path = write_report(cell, settings, tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        read_report(path, cell)


def test_reader_refuses_a_missing_report(tmp_path, cell):
    with pytest.raises(StudyError, match="cannot be read"):
        read_report(tmp_path / "nand2_1_input_pattern.md", cell)


# the datasheet's sentence

def test_datasheet_names_b_for_late_signals(cell):
    text = "\n".join(datasheet.late_signal(cell))
    print(f"test: {text}")
    assert "Connect a late-arriving signal to B." in text
    assert "its nfet MNB is placed next to Y" in text


def test_datasheet_stops_on_a_missing_report(tmp_path, cell):
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.late_signal(cell, tmp_path)


def test_datasheet_stops_on_a_garbled_report(tmp_path, cell, settings):
    path = write_report(cell, settings, tmp_path)
    path.write_text(path.read_text().replace("| Y rise | B=1->0, A=1 | 690.0 |\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="patterns of"):
        datasheet.late_signal(cell, tmp_path)


# second simulation

@pytest.fixture(scope="module")
def netlist():
    path = EXTRACTED_DIR / "oxscan__nand2_1.spice"
    assert path.is_file(), f"{path} is missing: build the library with make before the tests"
    return path


def test_hand_deck_matches_the_study_and_tells_rows_apart(tmp_path, cell, settings, corners, netlist):
    corner = corners["tt_025C_3v30"]
    options = spice.read_options()
    log = lambda line: print(f"test: {line}")

    # run the study's decks of both edges
    study = {}
    for edge, rows in patterns(cell, "Y").items():
        found = input_pattern.run_edge(cell, corner, rows, netlist, options, settings, tmp_path / edge, log)
        study |= {(edge, row.label(cell.inputs)): value for row, value in found.items()}

    # run the hand deck beside the model subset and the same netlist
    folder = tmp_path / "hand"
    folder.mkdir()
    shutil.copy(spice.write_subset(corner.process), folder / "models.spice")
    shutil.copy(netlist, folder / "nand2_1.spice")
    text = spice.run("hand deck", folder, HAND_DECK.read_text(), log)
    hand = spice.printed(text, ["delay"], HAND_DECK.name)["delay"]

    compared = study["fall", "B=1, A=0->1"]
    others = {"B alone": study["fall", "B=0->1, A=1"], "the rising edge": study["rise", "B=1, A=1->0"]}
    print(f"test: hand deck {hand / 1e-12:.2f} ps, study {compared / 1e-12:.2f} ps, "
          + ", ".join(f"{name} {value / 1e-12:.2f} ps" for name, value in others.items()))
    assert abs(compared / hand - 1) <= AGREEMENT
    for name, value in others.items():
        assert abs(value / hand - 1) > AGREEMENT, f"{name} lies within {AGREEMENT:.0%} of the hand deck"


def test_figures_keep_the_order_of_the_decks_whatever_order_they_finish_in(cell, monkeypatch):
    settings = input_pattern.char_settings.load()
    monkeypatch.setattr(spice, "run_tasks", lambda tasks: {key: key for key in reversed(list(tasks))})
    found = input_pattern.measure_all(cell, list(spice.read_corners().values())[:2], Path("nand2_1.spice"), {},
                                      settings)
    print(f"test: decks in the order {list(found)}")
    assert list(found) == list(found.values())
    assert list(found)[0][2] == "rise" and list(found)[1][2] == "fall"
