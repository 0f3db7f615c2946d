"""Sleep leakage study checks"""

import csv
import math
import subprocess
from pathlib import Path

import pytest

from oxscan import sizing, spice, tech
from oxscan.char import liberty
from oxscan.studies import sleep_leakage
from oxscan.studies.gate_length import StudyError
from oxscan.studies.sleep_leakage import (AGREEMENT, KIT_CELLS, KIT_CORNERS, Check, KitCell, Run, agreement, by_clock,
                                          csv_text, delay_at, kit_wrapper, on_grid,
                                          read_liberty_cell, report, summarise)

CASES = Path(__file__).parent / "cases" / "sleep_leakage"
KIT_CASE = CASES / "kit_cells.txt"
OWN_CASE = CASES / "own_cell.txt"
NS, PW, PA = 1e-9, 1e-12, 1e-12


def say(line):
    print(f"test: {line}", flush=True)


def state(clock, stored, data, watts):
    return ({"D": data, "CLK": clock, "Q": stored}, watts)


# summary picker

STATES = [state(0, 0, 0, 3e-12), state(0, 1, 1, 1e-12), state(1, 0, 1, 7e-12), state(1, 1, 0, 2e-12)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_mean_and_worst_in_either_order(order):
    found = summarise(STATES[::order], "case")
    assert found.least == STATES[1]
    assert found.worst == STATES[2]
    assert found.mean == pytest.approx(3.25e-12)
    assert found.count == 4


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_each_clock_level_in_either_order(order):
    found = by_clock(STATES[::order], "CLK", "case")
    assert found["any"].least == STATES[1] and found["any"].worst == STATES[2]
    assert found["low"].least == STATES[1] and found["low"].worst == STATES[0]
    assert found["high"].least == STATES[3] and found["high"].worst == STATES[2]
    assert found["low"].mean == pytest.approx(2e-12)
    assert found["high"].mean == pytest.approx(4.5e-12)


@pytest.mark.parametrize("states, message", [
    ([], "no states"),
    ([state(0, 0, 0, 0.0)], "no leakage"),
    ([state(0, 0, 0, -1e-12)], "no leakage"),
    ([state(0, 0, 0, math.nan)], "no leakage"),
    ([state(0, 0, 0, True)], "no leakage"),
])
def test_summary_refuses_a_set_without_leakage(states, message):
    with pytest.raises(StudyError, match=message):
        summarise(states, "case")


def test_summary_refuses_a_missing_clock_level():
    with pytest.raises(StudyError, match="no state has CLK stopped high"):
        by_clock(STATES[:2], "CLK", "case")


# second simulation bound

@pytest.mark.parametrize("ratio, passes", [
    (1 + AGREEMENT - 1e-3, True),
    (1 + AGREEMENT + 1e-3, False),
    (1 / (1 + AGREEMENT - 1e-3), True),
    (1 / (1 + AGREEMENT + 1e-3), False),
    (2.0, False),
    (0.5, False),
])
def test_agreement_holds_the_bound_either_way(ratio, passes):
    measured = 40e-12
    outcome = "pass" if passes else "fail"
    say(f"sum {ratio * measured / PA:.4g} pA against {measured / PA:.4g} pA, expected to {outcome}")
    if passes:
        assert agreement(ratio * measured, measured) == pytest.approx(ratio)
    else:
        with pytest.raises(StudyError, match="outside"):
            agreement(ratio * measured, measured)


def test_the_bound_fails_a_factor_of_two():
    assert 2 > 1 + AGREEMENT and AGREEMENT <= 0.4


@pytest.mark.parametrize("summed, measured", [(0.0, 1e-12), (1e-12, 0.0), (math.inf, 1e-12), (1e-12, math.nan)])
def test_agreement_refuses_no_leakage(summed, measured):
    with pytest.raises(StudyError, match="no leakage"):
        agreement(summed, measured)


# Liberty reader

def test_kit_cell_is_read_in_its_own_units():
    found = read_liberty_cell(KIT_CASE, "nokit__dfxtp_1")
    assert found.area == 20.0
    assert [watts / PW for _, watts in found.leakage] == pytest.approx([10.0, 30.0])
    assert found.leakage[0][0] == "!CLK&!D&!Q"
    assert found.cell_leakage / PW == pytest.approx(25.0)
    slews, loads, _ = found.clock_to_q["rise"]
    assert slews == pytest.approx([0.01e-9, 0.1e-9, 1e-9])
    assert loads == pytest.approx([1e-15, 10e-15, 100e-15])


def test_delay_takes_the_greater_edge_with_rise_greater_on_the_grid():
    found = read_liberty_cell(KIT_CASE, "nokit__dfxtp_1")
    assert on_grid(found)
    greatest, edges = delay_at(found)
    assert edges["rise"] / NS == pytest.approx(0.3) and edges["fall"] / NS == pytest.approx(0.25)
    assert greatest / NS == pytest.approx(0.3)


def test_delay_takes_the_greater_edge_with_fall_greater_between_points():
    found = read_liberty_cell(KIT_CASE, "nokit__edfxtp_1")
    assert not on_grid(found)
    share = 0.05 / 0.95
    greatest, edges = delay_at(found)
    assert edges["rise"] / NS == pytest.approx(0.3 + 0.2 * share)
    assert edges["fall"] / NS == pytest.approx(0.3 + 0.6 * share)
    assert greatest == edges["fall"]


def test_own_cell_is_read_by_its_templates():
    found = read_liberty_cell(OWN_CASE, "oxscan__sdff_1")
    assert found.area == pytest.approx(97.68)
    assert [watts / PW for _, watts in found.leakage] == pytest.approx([2.0, 3.0])
    assert found.cell_leakage / PW == pytest.approx(2.5)
    assert on_grid(found)
    greatest, edges = delay_at(found)
    assert edges["rise"] / NS == pytest.approx(2.4) and greatest / NS == pytest.approx(2.7)


def test_garbled_liberty_fails():
    with pytest.raises(StudyError, match="garbled.txt line 15"):
        read_liberty_cell(CASES / "garbled.txt", "oxscan__sdff_1")


@pytest.mark.parametrize("old, new, message", [
    ("    area : 97.68;\n", "    area : wide;\n", "area 'wide' is not a number"),
    ('"4, 5, 6");\n        }\n        cell_fall', '"4, 5, 6");\n        }\n        cell_fell', "0 groups cell_fall"),
    ("      }\n    }\n  }\n}\n", "      }\n    }\n", "never closed"),
    ('      value : 3;\n    }\n', '      value : 3;\n', "0 groups ff"),
    ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1 parsec"', "unit '1 parsec'"),
    ("index_2 (\"0.0005, 0.01, 0.035\")", "index_2 (\"0.0005, 0.005, 0.008\")", "does not reach"),
    ('"1.5, 2.4, 3.5", ', "", "2 x 3 values for a 3 x 3 index"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 rising_edge arcs"),
])
def test_damaged_liberty_fails(tmp_path, old, new, message):
    text = OWN_CASE.read_text()
    assert old in text
    path = tmp_path / "damaged.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        delay_at(read_liberty_cell(path, "oxscan__sdff_1"))


def test_missing_liberty_cell_or_file_fails(tmp_path):
    with pytest.raises(StudyError, match="0 cell groups nokit__sdff_1"):
        read_liberty_cell(OWN_CASE, "nokit__sdff_1")
    with pytest.raises(StudyError, match="cannot be read"):
        read_liberty_cell(tmp_path / "none.lib", "oxscan__sdff_1")


def test_missing_kit_cell_fails_in_the_kit_liberty():
    with pytest.raises(StudyError, match="0 cell groups sky130_fd_sc_hd__nokit_1"):
        read_liberty_cell(sleep_leakage.kit_liberty_path("tt_025C_1v80"), "sky130_fd_sc_hd__nokit_1")


def test_kit_liberty_needs_the_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT"):
        sleep_leakage.kit_liberty_path("tt_025C_1v80")


def test_kit_cells_are_read_from_the_kit_liberty():
    for kit in KIT_CELLS:
        found = read_liberty_cell(sleep_leakage.kit_liberty_path("tt_025C_1v80"), kit.name)
        count = 2 ** (len(kit.inputs) + 1)
        say(f"{kit.name}: {len(found.leakage)} leakage states, {found.area} um2, "
            f"CLK to Q {delay_at(found)[0] / NS:.3f} ns")
        assert len(found.leakage) == count
        assert sum(watts for _, watts in found.leakage) / count == pytest.approx(found.cell_leakage, rel=1e-6)


# kit netlists

def test_kit_wrapper_renames_the_hashed_nets_and_orders_the_ports():
    cell = KitCell("nokit__dfxtp_1", ("D", "CLK"), "CLK", "D").sizing()
    text = kit_wrapper(cell, CASES / "kit_netlist.txt")
    assert "#" not in text.split("\n", 1)[1]
    assert "X0 a_27_47_h CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u" in text
    assert ".subckt oxscan__nokit__dfxtp_1 D CLK Q VGND VNB VPB VPWR" in text
    assert "x1 CLK D VGND VNB VPB VPWR Q nokit__dfxtp_1" in text


@pytest.mark.parametrize("cell, message", [
    (KitCell("nokit__absent_1", ("D", "CLK"), "CLK", "D"), "0 subcircuits nokit__absent_1"),
    (KitCell("nokit__dfxtp_1", ("D", "SCD", "CLK"), "CLK", "D"), "has ports"),
    (KitCell("nokit__clash_1", ("D", "CLK"), "CLK", "D"), "would merge two nets"),
])
def test_kit_wrapper_fails_on_a_missing_or_unlike_cell(cell, message):
    with pytest.raises(StudyError, match=message):
        kit_wrapper(cell.sizing(), CASES / "kit_netlist.txt")


def test_kit_wrapper_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(StudyError, match="cannot be read"):
        kit_wrapper(KIT_CELLS[0].sizing(), tmp_path / "none.spice")


def test_kit_cells_are_found_in_the_kit_netlist():
    for kit in KIT_CELLS:
        assert f".subckt oxscan__{kit.name} " in kit_wrapper(kit.sizing(), sleep_leakage.kit_netlist_path())


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="extracted netlist .* is missing"):
        sleep_leakage.main(tmp_path / "report.md", tmp_path / "study", extracted=tmp_path / "none")
    assert not (tmp_path / "report.md").exists()


# widening

COOL = spice.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
BEFORE = {"commit": "56735b2", "area": 100.0,
          "corners": {"tt_025C_3v30": (2e-12, 4e-12), "tt_100C_3v30": (100e-12, 200e-12)}}


def own_runs(order=1):
    cell = sizing.load()["sedff_1"]
    cool = [({"D": 0, "CLK": 0, "Q": 0}, 3e-12), ({"D": 1, "CLK": 1, "Q": 1}, 5e-12), ({"D": 1, "CLK": 0, "Q": 1},
                                                                                     1e-12)]
    hot = [(levels, watts * 50) for levels, watts in cool]
    return [Run(cell, "extracted", COOL, cool[::order]), Run(cell, "extracted", sleep_leakage.HOT_CORNER, hot[::order])]


@pytest.mark.parametrize("order", [1, -1])
def test_widening_takes_the_mean_and_worst_of_this_run_in_either_order(order):
    rows = sleep_leakage.widening_rows(own_runs(order), "sedff_1", 101.0, BEFORE)
    say(f"widening rows {rows}")
    assert rows[0] == ("Area", "um2", 100.0, 101.0)
    assert rows[1][:3] == ("Mean at tt_025C_3v30", "pW", 2e-12) and rows[1][3] == pytest.approx(3e-12)
    assert rows[2] == ("Worst at tt_025C_3v30", "pW", 4e-12, 5e-12)
    assert rows[3][3] == pytest.approx(150e-12) and rows[4][3] == pytest.approx(250e-12)


def test_widening_table_gives_the_change():
    lines = sleep_leakage.widening_table(sleep_leakage.widening_rows(own_runs(), "sedff_1", 101.0, BEFORE))
    assert lines[2] == "| Area (um2) | 100.00 | 101.00 | +1.0% |"
    assert lines[4] == "| Worst at tt_025C_3v30 (pW) | 4.000 | 5.000 | +25.0% |"
    assert len(lines) == 7


def test_widening_change_is_taken_between_the_shown_figures():
    rows = [("Worst at tt_025C_3v30", "pW", 4.694e-12, 4.69398e-12), ("Mean at tt_100C_3v30", "pW", 154.7e-12,
                                                                     154.94e-12)]
    lines = sleep_leakage.widening_table(rows)
    assert lines[2] == "| Worst at tt_025C_3v30 (pW) | 4.694 | 4.694 | +0.0% |"
    assert lines[3] == "| Mean at tt_100C_3v30 (pW) | 154.7 | 154.9 | +0.1% |"


def test_widening_needs_a_run_at_each_quoted_corner():
    runs = own_runs()[:1]
    with pytest.raises(StudyError, match="0 extracted runs of sedff_1 at tt_100C_3v30, not one"):
        sleep_leakage.widening_rows(runs, "sedff_1", 101.0, BEFORE)
    with pytest.raises(StudyError, match="2 extracted runs"):
        sleep_leakage.widening_rows(runs + runs, "sedff_1", 101.0, {**BEFORE, "corners": {COOL.name: (1.0, 2.0)}})


@pytest.mark.parametrize("change, message", [
    ({"area": 0.0}, "the area before is 0.0"),
    ({"area": "109.40"}, "the area before is '109.40'"),
    ({"corners": {"tt_025C_3v30": (math.nan, 4e-12)}}, "the mean at tt_025C_3v30 before is nan"),
    ({"corners": {"tt_025C_3v30": (2e-12, -4e-12)}}, "the worst at tt_025C_3v30 before is -4e-12"),
    ({"corners": {"tt_025C_3v30": (2e-12,)}}, "is not a mean and a worst"),
    ({"corners": {}}, "no corner is quoted"),
    ({"commit": "main"}, "'main' names no commit"),
    ({"commit": None}, "None names no commit"),
])
def test_widening_refuses_garbled_figures_before(change, message):
    with pytest.raises(StudyError, match=message):
        sleep_leakage.widening_rows(own_runs(), "sedff_1", 101.0, {**BEFORE, **change})


def test_widening_refuses_missing_figures_before_and_after():
    with pytest.raises(StudyError, match="lack 'area'"):
        sleep_leakage.widening_rows(own_runs(), "sedff_1", 101.0, {"commit": "56735b2", "corners": BEFORE["corners"]})
    with pytest.raises(StudyError, match="the area after is nan"):
        sleep_leakage.widening_rows(own_runs(), "sedff_1", math.nan, BEFORE)


def test_quoted_figures_match_the_report_at_their_commit():
    quoted = sleep_leakage.BEFORE_WIDENING
    shown = subprocess.run(["git", "show", f"{quoted['commit']}:reports/sleep_leakage.md"], cwd=tech.ROOT,
                           capture_output=True, text=True)
    assert shown.returncode == 0, shown.stderr
    lines = [line for line in shown.stdout.splitlines() if line.startswith("| sedff_1 | 3.3 |")]
    rows = {cells[2]: cells for cells in (line.split(" | ") for line in lines)}
    say(f"rows at {quoted['commit']}: {sorted(rows)}")
    assert float(rows["tt_025C_3v30"][9]) == quoted["area"]
    for corner, (mean, worst) in quoted["corners"].items():
        assert (float(rows[corner][4]), float(rows[corner][5])) == (pytest.approx(mean / PW), pytest.approx(worst / PW))


def test_quoted_setup_matches_the_liberty_at_its_commit(tmp_path):
    quoted = sleep_leakage.BEFORE_WIDENING
    for corner, value in quoted["setup"].items():
        path = tmp_path / f"oxscan__{corner}.lib"
        shown = subprocess.run(["git", "show", f"{quoted['commit']}:lib/{path.name}"], cwd=tech.ROOT,
                               capture_output=True, text=True)
        assert shown.returncode == 0, shown.stderr
        path.write_text(shown.stdout)
        found = sleep_leakage.worst_setup(path, "oxscan__sedff_1", "D")
        say(f"setup of D at {corner} at {quoted['commit']}: {found * 1e9:.4f} ns, quoted {value * 1e9:.3f} ns")
        assert found == pytest.approx(value, abs=0.0005e-9)


def test_setup_rows_read_each_corner_and_refuse_a_missing_one():
    paths = {corner: tech.ROOT / "lib" / f"oxscan__{corner}.lib" for corner in ("tt_025C_3v30", "ss_100C_3v00")}
    rows = sleep_leakage.setup_rows(paths, "oxscan__sedff_1")
    say(f"setup rows {rows}")
    assert [row[0] for row in rows] == ["Worst setup of D at tt_025C_3v30", "Worst setup of D at ss_100C_3v00"]
    assert all(row[1] == "ns" and row[3] > 0 for row in rows)
    with pytest.raises(StudyError, match="no Liberty file of ss_100C_3v00"):
        sleep_leakage.setup_rows({"tt_025C_3v30": paths["tt_025C_3v30"]}, "oxscan__sedff_1")
    with pytest.raises(StudyError, match="no setup is quoted"):
        sleep_leakage.setup_rows(paths, "oxscan__sedff_1", {"commit": "56735b2"})
    with pytest.raises(StudyError, match="at tt_025C_3v30 before is -1"):
        sleep_leakage.setup_rows(paths, "oxscan__sedff_1", {"setup": {"tt_025C_3v30": -1}})


def test_worst_setup_refuses_a_pin_without_setup():
    with pytest.raises(StudyError, match="CLK holds 0 setup_rising groups"):
        sleep_leakage.worst_setup(tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib", "oxscan__sedff_1", "CLK")


# flip-flops of the library

def flop_runs(order=1):
    """sedff_1, sdff_1 and edff_1 at both tt corners, each with unequal states in the given order."""
    table = sizing.load()
    runs = []
    for scale, name in enumerate(("sedff_1", "sdff_1", "edff_1"), 1):
        for corner, factor in ((COOL, 1), (sleep_leakage.HOT_CORNER, 50)):
            states = [({"D": 0, "CLK": 0, "Q": 0}, 3e-12 * scale * factor), ({"D": 1, "CLK": 1, "Q": 1},
                                                                              5e-12 * scale * factor),
                      ({"D": 1, "CLK": 0, "Q": 1}, 1e-12 * scale * factor)]
            runs.append(Run(table[name], "extracted", corner, states[::order]))
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_flop_rows_take_the_worst_of_each_cell_and_corner_in_either_order(order):
    rows = sleep_leakage.worst_rows(flop_runs(order), ["sedff_1", "sdff_1", "edff_1"], (COOL, sleep_leakage.HOT_CORNER))
    say(f"flip-flop rows {[(name, corner, found.worst) for name, corner, _, found in rows]}")
    assert [(name, corner) for name, corner, _, _ in rows] == [
        (name, corner) for name in ("sedff_1", "sdff_1", "edff_1") for corner in ("tt_025C_3v30", "tt_100C_3v30")]
    for (name, corner, count, found), scale in zip(rows, (1, 1, 2, 2, 3, 3)):
        factor = 50 if corner == "tt_100C_3v30" else 1
        assert count == 3
        assert found.worst == ({"D": 1, "CLK": 1, "Q": 1}, 5e-12 * scale * factor)
        assert found.mean == pytest.approx(3e-12 * scale * factor)
    lines = sleep_leakage.flop_table(rows)
    assert lines[6] == "| edff_1 | tt_025C_3v30 | 3 | 9.000 | 15.00 | D=1 CLK=1 Q=1 |"


def test_flop_rows_need_one_run_of_each_cell_and_corner():
    runs = flop_runs()
    with pytest.raises(StudyError, match="0 extracted runs of edff_1 at tt_100C_3v30, not one"):
        sleep_leakage.worst_rows(runs[:-1], ["sdff_1", "edff_1"], (COOL, sleep_leakage.HOT_CORNER))
    with pytest.raises(StudyError, match="2 extracted runs of sdff_1 at tt_025C_3v30, not one"):
        sleep_leakage.worst_rows(runs + runs[2:3], ["sdff_1"], (COOL,))
    with pytest.raises(StudyError, match="0 extracted runs of nokit_1"):
        sleep_leakage.worst_rows(runs, ["nokit_1"], (COOL,))


def test_flop_rows_refuse_a_garbled_state():
    runs = flop_runs()
    runs[4].states[0] = ({"D": 0, "CLK": 0, "Q": 0}, math.nan)
    with pytest.raises(StudyError, match="edff_1 extracted at tt_025C_3v30: state D=0 CLK=0 Q=0 has nan"):
        sleep_leakage.worst_rows(runs, ["edff_1"], (COOL,))


# report

def fake_runs():
    cell = KIT_CELLS[1].sizing()
    runs = []
    for corner in KIT_CORNERS:
        states = [({"D": 0, "DE": 0, "CLK": clock, "Q": 0}, (2 + clock) * 1e-11) for clock in (0, 1)]
        runs.append(Run(cell, "kit", corner, states))
    return cell, runs


def test_report_names_its_command_and_the_kit_caveats():
    cell, runs = fake_runs()
    corners = [spice.Corner("tt_025C_3v30", "tt", 3.3, 25.0), sleep_leakage.HOT_CORNER, sleep_leakage.FAST_CORNER]
    device = sizing.Device("MNX", "n", "x", "a", "VGND", "VNB", 0.42, 1.05, 1)
    check = Check(runs[0].pairs[1][0], {"MNX": "alone"}, [device], {"MNX": 5e-12}, 5e-12, 4.5e-12, 5 / 4.5)
    kit_liberty = {(cell.name, corner.name): (sleep_leakage.KIT_LIBERTY[corner.name],
                                              read_liberty_cell(KIT_CASE, "nokit__edfxtp_1")) for corner in KIT_CORNERS}
    figures = {cell.name: ("30.03", "0.430"), "source": "oxscan__tt_025C_3v30.lib"}
    widening = [("Area", "um2", 109.4, 109.4), ("Mean at tt_025C_3v30", "pW", 2e-12, 2.2e-12)]
    flops = sleep_leakage.worst_rows(flop_runs(), ["sdff_1", "edff_1"], corners[:2])
    text = report(cell, corners, runs, figures, kit_liberty, check, ("gmin=1e-18", "klu"), widening, flops)
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by python3 -m oxscan.studies.sleep_leakage; do not edit -->"
    assert "not a pass mark" in text
    assert "ff_100C_1v95, which is at 1.95 V while the bench runs the kit cells at 1.8 V" in text
    row = f"| {cell.name} | 1.8 | tt_025C_1v80 | 20.00 | 25.00 | 30.00 | tt_025C_1v80 | 20.00 | 20.00 | 30.03 | 0.430 |"
    assert row in lines
    assert f"| {cell.name} | tt_100C_1v80 | stopped high | 30.00 | D=0 DE=0 CLK=1 Q=0 | 30.00 | 30.00 | " \
        "D=0 DE=0 CLK=1 Q=0 |" in lines
    assert "| MNX | n | a | 0.42 | 1.05 | 5.000 |" in lines
    assert "Area and CLK to Q are read from oxscan__tt_025C_3v30.lib" in text
    assert "at commit 56735b2, whose extracted cell is no longer drawn, and was not rerun here" in text
    assert "| Mean at tt_025C_3v30 (pW) | 2.000 | 2.200 | +10.0% |" in lines
    assert "The library's other flip-flops, sdff_1 and edff_1, are run from their extracted netlists" in text
    assert "| sdff_1 | tt_100C_3v30 | 3 | 300.0 | 500.0 | D=1 CLK=1 Q=1 |" in lines


def test_csv_holds_every_state():
    _, runs = fake_runs()
    rows = list(csv.reader(csv_text(runs).splitlines()[1:]))
    assert rows[0] == ["cell", "netlist", "corner", "process", "vdd_v", "temp_c", "state", "current_a", "power_w"]
    assert len(rows) == 1 + 2 * len(KIT_CORNERS)
    assert rows[1][2] == "tt_025C_1v80" and float(rows[1][7]) == pytest.approx(2e-11 / 1.8)


# simulation

def test_kit_cell_on_the_bench_matches_the_committed_table(tmp_path, settings, options):
    kit = KIT_CELLS[1].sizing()
    corner = KIT_CORNERS[0]
    netlist = sleep_leakage.write_kit_netlist(kit, tmp_path)
    run = sleep_leakage.leakage_task(kit, corner, netlist, sleep_leakage.bench_settings(settings, [kit]), options,
                                     spice.CORE_SUBSET, tmp_path / "run", say)
    found = {sleep_leakage.describe(levels): watts for levels, watts in run()}
    assert len(found) == 16
    committed = {row["state"]: float(row["power_w"]) for row in committed_rows()
                 if row["cell"] == kit.name and row["corner"] == corner.name}
    assert set(committed) == set(found)
    for name, watts in found.items():
        say(f"{kit.name} {name}: {watts / PW:.4g} pW, committed {committed[name] / PW:.4g} pW")
        assert watts == pytest.approx(committed[name], rel=1e-3)


@pytest.fixture(scope="module")
def options():
    return spice.read_options()


def committed_rows():
    lines = (tech.ROOT / "reports" / "sleep_leakage.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by python3 -m oxscan.studies.sleep_leakage")
    return list(csv.DictReader(lines[1:]))


def test_committed_report_names_its_command():
    text = (tech.ROOT / "reports" / "sleep_leakage.md").read_text()
    assert text.splitlines()[0] == "<!-- Generated by python3 -m oxscan.studies.sleep_leakage; do not edit -->"
    assert liberty.library_name(spice.Corner("tt_025C_3v30", "tt", 3.3, 25.0)) in text
