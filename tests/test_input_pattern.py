"""Input-pattern study checks"""

import math
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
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

@pytest.fixture(scope="module")
def libraries(corners):
    return datasheet.read_libraries(corners, datasheet.LIB_DIR)


def test_datasheet_names_b_for_late_signals_with_fast_edges(cell, libraries, settings):
    text = "\n".join(datasheet.late_signal(cell, libraries, settings))
    print(f"test: {text}")
    assert "Connect a late-arriving signal with an edge of 0.300 ns or faster to B." in text
    assert "its nfet MNB is placed next to Y" in text
    assert "With slower edges, A pulls Y down sooner (see the fall delay tables above)." in text


def test_datasheet_stops_on_a_missing_report(tmp_path, cell, libraries, settings):
    with pytest.raises(datasheet.DatasheetError, match="cannot be read"):
        datasheet.late_signal(cell, libraries, settings, tmp_path)


def test_datasheet_stops_on_a_garbled_report(tmp_path, cell, libraries, settings):
    path = write_report(cell, settings, tmp_path)
    path.write_text(path.read_text().replace("| Y rise | B=1->0, A=1 | 690.0 |\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="patterns of"):
        datasheet.late_signal(cell, libraries, settings, tmp_path)


# the slews up to which the late input is fastest in the Liberty

NS = 1e-9
GRID = (0.02 * NS, 0.1 * NS, 0.3 * NS, 0.45 * NS, 3.2 * NS)


def crossing_tables(late_row, order=0):
    """Fall delays of B flat at 500 ps, and A's falling with slew to cross below B from row late_row on."""
    flat = np.full((len(GRID), 2), 500e-12)
    steep = np.array([[600e-12 if row < late_row else 400e-12] * 2 for row in range(len(GRID))])
    delays = {"A": steep, "B": flat}
    if order:
        delays = dict(reversed(list(delays.items())))
    return {("tt_025C_3v30", "Y", "fall"): (GRID, delays),
            ("tt_025C_3v30", "Y", "rise"): (GRID, {"A": steep, "B": flat * 0.5})}


@pytest.mark.parametrize("order", [0, 1])
def test_fast_edge_slew_ends_where_the_other_input_overtakes(order):
    limit, sooner = datasheet.fast_edge_slew(crossing_tables(3, order), "B", 0.1 * NS, "test")
    print(f"test: B fastest up to {limit / NS:g} ns, then {sooner}")
    assert limit == 0.3 * NS and sooner == [("A", "Y", "fall")]


@pytest.mark.parametrize("order", [0, 1])
def test_fast_edge_slew_of_the_other_input_in_either_order(order):
    # A is the late input, and B overtakes it on the rising edge from the first row
    tables = crossing_tables(0, order)
    with pytest.raises(datasheet.DatasheetError, match="A is not the fastest input at every load at 0.1 ns"):
        datasheet.fast_edge_slew(tables, "A", 0.1 * NS, "test")


def test_fast_edge_slew_is_none_where_the_late_input_stays_fastest():
    assert datasheet.fast_edge_slew(crossing_tables(len(GRID)), "B", 0.1 * NS, "test") == (None, [])


def test_fast_edge_slew_ends_just_past_the_tie():
    # B may lie up to 2% over A and still count as fastest, as the input-pattern study counts a tie
    for scale, limit in ((1 + TIE) * (1 - 1e-9), None), ((1 + TIE) * (1 + 1e-9), 0.3 * NS):
        flat = np.full((len(GRID), 2), 500e-12)
        other = flat.copy()
        other[3:] = 500e-12 / scale
        tables = {("tt_025C_3v30", "Y", "fall"): (GRID, {"A": other, "B": flat})}
        assert datasheet.fast_edge_slew(tables, "B", 0.1 * NS, "test")[0] == limit


def test_fast_edge_slew_refuses_a_table_that_overtakes_before_the_study_slew():
    with pytest.raises(datasheet.DatasheetError, match="not the fastest input at every load at 0.1 ns"):
        datasheet.fast_edge_slew(crossing_tables(1), "B", 0.1 * NS, "test")


@pytest.mark.parametrize("change, message", [
    (lambda tables: tables[("tt_025C_3v30", "Y", "fall")][1].pop("B"), "holds no delay table of B"),
    (lambda tables: tables[("tt_025C_3v30", "Y", "fall")][1]["A"].__setitem__((2, 0), np.nan), "no number"),
    (lambda tables: tables.__setitem__(("ss_100C_3v00", "Y", "fall"), (GRID[:-1], {})), "share one slew index"),
])
def test_fast_edge_slew_refuses_a_missing_or_garbled_table(change, message):
    tables = crossing_tables(3)
    change(tables)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.fast_edge_slew(tables, "B", 0.1 * NS, "test")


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
