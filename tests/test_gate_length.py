"""Gate-length study checks"""

import re
from pathlib import Path

import pytest

from oxscan import sizing, spice, tech
from oxscan.studies import gate_length
from oxscan.char.common import EXTRACTED_DIR
from oxscan.studies.gate_length import (CORNER, HOT_CORNER, JUDGED, StudyError, check_cell, end_column, ground_current,
                                junctions, off_current, parse_currents, pick_in_sweep, pick_length, pick_steps,
                                study_corners, supply_current)
from oxscan.spice import SpiceError

from conftest import report_means

CANNED = Path(__file__).parent / "cases" / "gate_length" / "n_l0p50.txt"


@pytest.fixture
def canned():
    return CANNED.read_text()


# ngspice output

def test_parse_canned_output(canned):
    currents = parse_currents(canned, "n_l0p50")
    assert currents == {"d": -3.57648e-12, "g": 0.0, "s": 3.570654e-12, "b": 5.830085e-15}
    assert off_current("n", currents) == pytest.approx(3.57648e-12)
    assert supply_current("n", currents) == pytest.approx(3.57648e-12)
    assert ground_current("n", currents) == pytest.approx(3.576484e-12)


def test_pfet_signs():
    currents = {"d": 2.0e-14, "g": 0.0, "s": -1.5e-14, "b": -0.5e-14}
    assert off_current("p", currents) == pytest.approx(2.0e-14)
    assert supply_current("p", currents) == pytest.approx(2.0e-14)
    assert ground_current("p", currents) == pytest.approx(2.0e-14)


def test_garbled_number_raises(canned):
    garbled = canned.replace("i(vs) = 3.570654e-12", "i(vs) = 3.57o654e-12")
    with pytest.raises(SpiceError, match="n_l0p50.*i\\(vs\\)"):
        parse_currents(garbled, "n_l0p50")


def test_unparsed_line_raises(canned):
    garbled = canned.replace("i(vs) = 3.570654e-12", "i(vs) 3.570654e-12")
    with pytest.raises(SpiceError, match="n_l0p50: unparsed"):
        parse_currents(garbled, "n_l0p50")


def test_missing_value_raises(canned):
    cut = canned.replace("i(vb) = 5.830085e-15\n", "")
    with pytest.raises(SpiceError, match="n_l0p50: no value for i\\(vb\\)"):
        parse_currents(cut, "n_l0p50")


def test_failed_run_raises():
    with pytest.raises(SpiceError, match="n_l0p50: no value"):
        parse_currents("Error: unknown subckt\n", "n_l0p50")


# length choice

PITCH = 0.48
COOL, HOT = JUDGED


def at_both(rows):
    """The rows with the same mean at both temperatures."""
    return [(length, {COOL: mean, HOT: mean}) for length, mean in rows]


@pytest.mark.parametrize("rows", [
    [(0.5, 1.8e-12), (1.05, 0.09e-12)],
    [(1.05, 0.09e-12), (0.5, 1.8e-12)],
])
def test_pick_longer_gate_that_saves_enough(rows):
    assert pick_length(at_both(rows), PITCH) == 1.05


@pytest.mark.parametrize("rows", [
    [(1.05, 0.10e-12), (1.53, 0.05e-12)],
    [(1.53, 0.05e-12), (1.05, 0.10e-12)],
])
def test_pick_takes_one_pitch_at_exactly_half(rows):
    assert pick_length(at_both(rows), PITCH) == 1.53


@pytest.mark.parametrize("rows", [
    [(1.05, 0.10e-12), (1.53, 0.05e-12 * (1 + 1e-6))],
    [(1.53, 0.05e-12 * (1 + 1e-6)), (1.05, 0.10e-12)],
    [(1.05, 0.10e-12), (1.53, 0.0525e-12)],
])
def test_pick_refuses_one_pitch_just_short_of_half(rows):
    assert pick_length(at_both(rows), PITCH) == 1.05


def test_pick_two_pitches_need_a_quarter():
    assert pick_length(at_both([(1.05, 0.10e-12), (2.01, 0.025e-12)]), PITCH) == 2.01
    assert pick_length(at_both([(1.05, 0.10e-12), (2.01, 0.025e-12 * (1 + 1e-6))]), PITCH) == 1.05


def test_pick_prices_a_part_pitch():
    # 0.07 um is 7/48 of a pitch, so the price is 2 ** (7 / 48), about 1.106
    price = 2 ** (70 / 480)
    assert pick_length(at_both([(0.5, 1.0e-12), (0.57, 1.0e-12 / price)]), PITCH) == 0.57
    assert pick_length(at_both([(0.5, 1.0e-12), (0.57, 1.0e-12 / price * (1 + 1e-6))]), PITCH) == 0.5


def test_pick_holds_each_length_against_the_running_choice():
    rows = at_both([(0.5, 1.0e-12), (0.98, 0.6e-12), (1.46, 0.24e-12)])
    picked, steps = pick_steps(rows, PITCH)
    assert picked == 1.46
    assert [step.taken for step in steps] == [True, False, True]
    assert steps[2].against == (0.5, {COOL: 1.0e-12, HOT: 1.0e-12})
    assert steps[2].needed == pytest.approx(4.0)


@pytest.mark.parametrize("rows", [
    [(0.8, 0.33e-12), (1.05, 0.18e-12)],
    [(1.05, 0.18e-12), (0.8, 0.33e-12)],
])
def test_pick_unequal_lengths_in_both_orders(rows):
    assert pick_length(at_both(rows), PITCH) == 1.05


def test_pick_tie_goes_to_shorter_length():
    rows = at_both([(1.05, 0.10e-12), (0.6, 0.10e-12)])
    assert pick_length(rows, PITCH) == 0.6
    assert pick_length(list(reversed(rows)), PITCH) == 0.6


# two temperatures

@pytest.mark.parametrize("paying", JUDGED)
def test_pick_refuses_a_step_that_pays_at_one_temperature(paying):
    shorter = {COOL: 0.10e-12, HOT: 4.0e-12}
    longer = {name: mean / (3 if name == paying else 1.9) for name, mean in shorter.items()}
    picked, steps = pick_steps([(1.05, shorter), (1.53, longer)], PITCH)
    print(f"test: a step that pays at {paying} only, picked {picked} um")
    assert picked == 1.05
    assert not steps[1].taken


def test_pick_takes_a_step_that_pays_at_both_temperatures():
    rows = [(1.05, {COOL: 0.10e-12, HOT: 4.0e-12}), (1.53, {COOL: 0.04e-12, HOT: 1.9e-12})]
    assert pick_length(rows, PITCH) == 1.53


@pytest.mark.parametrize("judged", JUDGED)
@pytest.mark.parametrize("factor, picked", [(1 - 1e-6, 1.53), (1.0, 1.53), (1 + 1e-6, 1.05)])
def test_pick_at_and_just_past_the_price_at_each_temperature(judged, factor, picked):
    shorter = {COOL: 0.10e-12, HOT: 4.0e-12}
    longer = {name: mean / 3 for name, mean in shorter.items()}
    longer[judged] = shorter[judged] / 2 * factor
    assert pick_length([(1.05, shorter), (1.53, longer)], PITCH) == picked


def test_pick_runs_on_the_temperatures_it_is_given():
    rows = [(1.05, {COOL: 0.10e-12}), (1.53, {COOL: 0.04e-12})]
    assert pick_length(rows, PITCH, [COOL]) == 1.53


@pytest.mark.parametrize("rows, message", [
    ([(0.5, {COOL: 1.8e-12, HOT: 60e-12}), (1.05, {COOL: 0.09e-12})], "L = 1.05 um has no mean leakage at " + HOT),
    ([(0.5, {HOT: 60e-12}), (1.05, {COOL: 0.09e-12, HOT: 4e-12})], "L = 0.5 um has no mean leakage at " + COOL),
    ([(0.5, {}), (1.05, {COOL: 0.09e-12, HOT: 4e-12})], "no mean leakage at " + COOL + ", " + HOT),
    ([(0.5, {COOL: 1.8e-12, HOT: 60e-12, "ss_100C_3v00": 9e-12}), (1.05, {COOL: 0.09e-12, HOT: 4e-12})],
     "ss_100C_3v00, which is not judged"),
    ([(0.5, {COOL: 1.8e-12, HOT: 60e-12}), (1.05, {COOL: 0.09e-12, HOT: float("nan")})], f"nan at {HOT}"),
    ([(0.5, {COOL: 1.8e-12, HOT: 60e-12}), (1.05, {COOL: float("nan"), HOT: 4e-12})], f"nan at {COOL}"),
    ([(0.5, {COOL: 1.8e-12, HOT: 60e-12}), (1.05, {COOL: 0.09e-12, HOT: -4e-12})], f"-4e-12 at {HOT}"),
    ([(0.5, {COOL: -1.8e-12, HOT: 60e-12}), (1.05, {COOL: 0.09e-12, HOT: 4e-12})], f"-1.8e-12 at {COOL}"),
    ([(0.5, {COOL: 1.8e-12, HOT: float("inf")}), (1.05, {COOL: 0.09e-12, HOT: 4e-12})], f"inf at {HOT}"),
])
def test_pick_refuses_a_missing_or_garbled_temperature(rows, message):
    with pytest.raises(ValueError, match=message):
        pick_length(rows, PITCH)


@pytest.mark.parametrize("judged", [[], [COOL, COOL]])
def test_pick_refuses_a_bad_list_of_temperatures(judged):
    with pytest.raises(ValueError, match="temperatures judged"):
        pick_length(at_both([(0.5, 1.8e-12), (1.05, 0.09e-12)]), PITCH, judged)


@pytest.mark.parametrize("rows", [
    [(0.5, 1.8e-12), (1.05, float("nan"))],
    [(0.5, 1.8e-12), (1.05, -1e-15)],
    [(0.5, float("nan")), (1.05, 0.09e-12)],
    [(float("nan"), 1.8e-12), (1.05, 0.09e-12)],
    [(-0.5, 1.8e-12), (1.05, 0.09e-12)],
    [(1.05, 1.8e-12), (1.05, 0.09e-12)],
])
def test_pick_refuses_garbled_rows(rows):
    with pytest.raises(ValueError):
        pick_length(at_both(rows), PITCH)


@pytest.mark.parametrize("pitch", [0.0, -0.48, float("nan")])
def test_pick_refuses_a_bad_pitch(pitch):
    with pytest.raises(ValueError, match="pitch"):
        pick_length(at_both([(0.5, 1.8e-12), (1.05, 0.09e-12)]), pitch)


def test_pick_empty_raises():
    with pytest.raises(ValueError, match="no gate lengths"):
        pick_length([], PITCH)


# pick at the end of the sweep

def test_pick_in_sweep_refuses_the_last_length():
    rows = at_both([(0.5, 1.8e-12), (0.57, 0.6e-12), (1.05, 0.08e-12)])
    with pytest.raises(StudyError, match="inv_1: the rule took L = 1.05 um, the longest length of the sweep, so the "
                                         "sweep must go longer"):
        pick_in_sweep(rows, PITCH, "inv_1")


def test_pick_in_sweep_refuses_a_sweep_of_one_length():
    with pytest.raises(StudyError, match="must go longer"):
        pick_in_sweep(at_both([(1.05, 0.08e-12)]), PITCH, "inv_1")


def test_pick_in_sweep_keeps_a_pick_that_a_longer_length_failed():
    rows = at_both([(0.5, 1.8e-12), (1.05, 0.08e-12), (1.53, 0.05e-12)])
    picked, steps = pick_in_sweep(rows, PITCH, "inv_1")
    assert picked == 1.05
    assert [step.taken for step in steps] == [True, True, False]


def test_pick_in_sweep_keeps_a_pick_that_the_hot_corner_stopped():
    rows = [(1.05, {COOL: 0.10e-12, HOT: 4.0e-12}), (1.53, {COOL: 0.04e-12, HOT: 3.0e-12})]
    assert pick_in_sweep(rows, PITCH, "inv_1")[0] == 1.05


def committed_inv_1_means():
    found = {name: report_means(gate_length.REPORT_PATH, f"inv_1 input states at {name}", 6, 5) for name in JUDGED}
    assert [length for length, _ in found[COOL]] == [length for length, _ in found[HOT]]
    return [(length, {name: dict(found[name])[length] for name in JUDGED}) for length, _ in found[COOL]]


def test_inv_1_picks_1p05_from_the_committed_report(rules):
    rows = committed_inv_1_means()
    print(f"test: inv_1 means from the committed report: {rows}")
    assert [length for length, _ in rows] == gate_length.lengths(rules)
    picked, steps = pick_in_sweep(rows, rules.template("site_width"), "inv_1")
    assert picked == 1.05
    assert [step.length for step in steps if not step.taken] == [1.53, 2.01, 2.49, 2.97, 3.45, 3.93, 4.41, 4.89]


def test_inv_1_step_to_2p01_pays_cool_and_not_hot(rules):
    rows = dict(committed_inv_1_means())
    cool, hot = (rows[1.05][name] / rows[2.01][name] for name in JUDGED)
    print(f"test: inv_1 1.05 -> 2.01 um falls {cool:.3g} at {COOL} and {hot:.3g} at {HOT}, against 4")
    assert cool > 4 > hot


@pytest.mark.parametrize("judged, picked", [([COOL], 3.45), ([HOT], 1.05)])
def test_inv_1_pick_at_one_temperature(rules, judged, picked):
    rows = [(length, {name: means[name] for name in judged}) for length, means in committed_inv_1_means()]
    assert pick_in_sweep(rows, rules.template("site_width"), "inv_1", judged)[0] == picked


def test_inv_1_sweep_cut_at_the_pick_must_go_longer(rules):
    rows = [row for row in committed_inv_1_means() if row[0] <= 1.05]
    with pytest.raises(StudyError, match="L = 1.05 um, the longest length of the sweep"):
        pick_in_sweep(rows, rules.template("site_width"), "inv_1")


def test_study_fails_when_it_picks_the_last_length(monkeypatch, tmp_path, rules):
    sized = sizing.load(rules=rules)["inv_1"].devices[0].l
    full = gate_length.lengths(rules)
    monkeypatch.setattr(gate_length, "lengths", lambda rules: [length for length in full if length <= sized])
    report = tmp_path / "gate_length.md"
    print(f"test: inv_1 study on a sweep that ends at the sized {sized:.2f} um")
    with pytest.raises(StudyError, match=f"L = {sized:.2f} um, the longest length of the sweep, so the sweep must go "
                                         "longer"):
        gate_length.main(report, tmp_path / "study")
    assert not report.exists()


# corners

def test_hot_corner_is_built_like_a_locked_one(corners):
    assert HOT_CORNER == spice.Corner("tt_100C_3v30", "tt", 3.3, 100.0)
    assert all(isinstance(value, float) for value in (HOT_CORNER.vdd, HOT_CORNER.temp))
    assert HOT_CORNER.name not in corners
    assert JUDGED == (CORNER, HOT_CORNER.name)


def test_study_corners_are_the_locked_one_and_the_hot_one(corners):
    assert study_corners() == [corners[CORNER], HOT_CORNER]


def test_study_corners_refuse_limits_without_the_cool_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_100C_3v00"\nprocess = "ss"\nvdd = 3.0\ntemp = 100\n')
    with pytest.raises(StudyError, match="name no corner tt_025C_3v30"):
        study_corners(limits)


def test_study_corners_refuse_another_supply(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt_025C_3v30"\nprocess = "tt"\nvdd = 3.0\ntemp = 25\n')
    with pytest.raises(StudyError, match="tt_025C_3v30 runs at 3 V"):
        study_corners(limits)


# decks and area

TT = spice.Corner("tt_025C_3v30", "tt", 3.3, 25)


@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def test_deck_text(fake_kit):
    deck = gate_length.Deck("p_l1p00", "p", 1.0, TT, "gmin=1e-18 abstol=1e-16 klu")
    lines = gate_length.deck_text(deck, 0.285, "full").splitlines()
    assert lines[0].startswith("* Generated by python3 -m oxscan.studies.gate_length")
    assert f".lib {fake_kit / 'sky130.lib.spice'} tt" in lines
    assert ".temp 25" in lines
    assert ".options gmin=1e-18 abstol=1e-16 klu" in lines
    assert {"Vd d 0 0.0", "Vg g 0 3.3", "Vs s 0 3.3", "Vb b 0 3.3"} <= set(lines)
    assert "X1 d g s b sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 w=0.42 l=1" in lines
    assert deck.path == "tt_025C_3v30/p_l1p00"


def test_hot_deck_text(fake_kit):
    deck = gate_length.Deck("n_l1p05", "n", 1.05, HOT_CORNER, "gmin=1e-18")
    lines = gate_length.deck_text(deck, 0.285, "full").splitlines()
    assert ".temp 100" in lines
    assert f".lib {fake_kit / 'sky130.lib.spice'} tt" in lines
    assert {"Vd d 0 3.3", "Vg g 0 0.0", "Vs s 0 0.0", "Vb b 0 0.0"} <= set(lines)
    assert deck.path == "tt_100C_3v30/n_l1p05"


# junctions

def test_end_column_is_the_extracted_one(rules):
    assert end_column(rules) == pytest.approx(0.285)
    assert junctions(0.42, 0.285) == pytest.approx({"ad": 0.1197, "as": 0.1197, "pd": 1.41, "ps": 1.41})


def test_junctions_match_the_extracted_inverter(rules):
    netlist = EXTRACTED_DIR / "oxscan__inv_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: build the library with make before the tests"
    found = [dict(word.split("=") for word in line.split()[6:])
             for line in netlist.read_text().splitlines() if line.startswith("X")]
    print(f"test: extracted inv_1 devices {found}")
    assert len(found) == 2
    for sizes in found:
        width = float(sizes["w"])
        expected = junctions(width, end_column(rules))
        assert {key: float(sizes[key]) for key in expected} == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("length, span, sites", [(0.5, 1.07, 3), (0.6, 1.17, 4), (0.8, 1.37, 4), (1.0, 1.57, 4)])
def test_diffusion_and_sites(length, span, sites):
    assert gate_length.diffusion(tech.load(), length) == (pytest.approx(span), sites)


# whole-cell check

SINGLE = {0: 0.1655173e-12, 1: 0.0001993360e-12}


def test_cell_check_passes_close_states():
    rows = check_cell(SINGLE, {0: 0.1655173e-12, 1: 0.0001993360e-12})
    assert [state for state, _, _ in rows] == [0, 1]


@pytest.mark.parametrize("factor", [0.90, 1.10])
def test_cell_check_at_the_tolerance(factor):
    check_cell(SINGLE, {0: SINGLE[0] * factor, 1: SINGLE[1]})


@pytest.mark.parametrize("factor", [0.89, 1.11, 2.0, 0.5])
def test_cell_check_just_past_the_tolerance(factor):
    with pytest.raises(StudyError, match="more than 10% apart"):
        check_cell(SINGLE, {0: SINGLE[0], 1: SINGLE[1] * factor})


def test_cell_check_catches_swapped_states():
    with pytest.raises(StudyError, match="A = 0"):
        check_cell(SINGLE, {0: SINGLE[1], 1: SINGLE[0]})


def test_cell_check_refuses_missing_state():
    with pytest.raises(StudyError, match="missing"):
        check_cell(SINGLE, {0: SINGLE[0]})


def test_cell_deck_holds_both_devices(fake_kit, rules):
    from oxscan.studies.gate_length import CELL, Deck, cell_deck_text

    cell = sizing.load(rules=rules)[CELL]
    text = cell_deck_text(Deck("inv_1_a1", "cell", 1.05, TT, "gmin=1e-18", 1), cell, 0.285, "full")
    assert "Va A 0 3.3" in text
    assert text.count("sky130_fd_pr__") == 2
    assert text.count(" ad=0.1197 as=0.1197 pd=1.41 ps=1.41 w=0.42 ") == 2


def test_whole_cell_against_single_devices(tmp_path, rules, settings, corners):
    """Run inv_1 whole and as two single devices at the sizing table's length, all with end-column junctions.

    Each state of the whole cell must lie within 10% of its single device, so a factor of 2 in a state, in the
    reading of a source or in the junctions of one deck writer shows up here.
    """
    cell = sizing.load(rules=rules)["inv_1"]
    length = cell.devices[0].l
    options = f"{spice.read_options()} {settings.dc_options}"
    corner = corners[CORNER]
    decks = [gate_length.Deck(gate_length.deck_name(kind, length), kind, length, corner, options)
             for kind in ("n", "p")]
    decks += [gate_length.Deck(f"inv_1_a{state}", "cell", length, corner, options, state) for state in (0, 1)]

    # run the four decks side by side
    points = gate_length.simulate(decks, end_column(rules), tmp_path, cell)
    single = {0: points[CORNER, decks[0].name].ground, 1: points[CORNER, decks[1].name].ground}
    whole = {state: points[CORNER, f"inv_1_a{state}"].ground for state in (0, 1)}
    for state, expected, measured in check_cell(single, whole):
        print(f"test: L = {length:.2f} um, A = {state}: single device {expected * 1e12:.5g} pA, "
              f"whole cell {measured * 1e12:.5g} pA")


def test_sizing_table_holds_the_picked_length(rules):
    picked, _ = pick_in_sweep(committed_inv_1_means(), rules.template("site_width"), "inv_1")
    held = {device.l for device in sizing.load(rules=rules)["inv_1"].devices}
    print(f"test: inv_1 picked L = {picked} um, sizing table holds {sorted(held)}")
    assert held == {picked}


# devices without junctions

ISSUE_POINTS = [(kind, length, name) for kind, length in gate_length.ISSUE for name in JUDGED]


def point(off, channel):
    return gate_length.Point(None, off, off, off, channel)


def issue_points(factor=1.0, channel=1.0):
    """Bare and drawn points at the issue's figures, the bare drain scaled by factor and its channel by channel."""
    bare, drawn = {}, {}
    for kind, length, name in ISSUE_POINTS:
        figure = gate_length.ISSUE[kind, length][JUDGED.index(name)] * 1e-12
        bare[kind, length, name] = point(figure * factor, figure / 2 * channel)
        drawn[kind, length, name] = point(figure / 3, figure / 2)
    return bare, drawn


def test_issue_check_passes_the_issue_figures():
    rows = gate_length.check_issue(*issue_points())
    assert len(rows) == 8


@pytest.mark.parametrize("factor", [0.951, 1.049])
def test_issue_check_at_the_tolerance(factor):
    gate_length.check_issue(*issue_points(factor))


@pytest.mark.parametrize("factor", [0.949, 1.051])
def test_issue_check_just_past_the_tolerance(factor):
    with pytest.raises(StudyError, match="without junctions draws .* more than 5% apart"):
        gate_length.check_issue(*issue_points(factor))


@pytest.mark.parametrize("channel", [0.98, 1.02])
def test_issue_check_refuses_channels_that_differ(channel):
    with pytest.raises(StudyError, match="the channel carries"):
        gate_length.check_issue(*issue_points(channel=channel))


def test_issue_check_refuses_a_missing_or_garbled_point():
    bare, drawn = issue_points()
    del bare["p", 0.50, HOT_CORNER.name]
    with pytest.raises(StudyError, match="pfet L = 0.50 um at tt_100C_3v30 is missing"):
        gate_length.check_issue(bare, drawn)
    bare, drawn = issue_points()
    drawn["n", 1.05, CORNER] = point(float("nan"), 1e-13)
    with pytest.raises(StudyError, match="are no leakage"):
        gate_length.check_issue(bare, drawn)


def committed_junction_rows():
    """{(kind, L, corner): (issue, bare drain, drawn drain, bare channel, drawn channel)} in pA from the report."""
    text = gate_length.REPORT_PATH.read_text().split("## Devices without junctions", 1)[1].split("##", 1)[0]
    found = {}
    for part, name in zip(text.split("At tt_")[1:], JUDGED):
        for line in part.splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 7 and cells[0] in ("n", "p"):
                found[cells[0], float(cells[1]), name] = tuple(float(cell) for cell in cells[2:])
    return found


def test_committed_figures_without_junctions_match_the_issue():
    rows = committed_junction_rows()
    assert sorted(rows) == sorted(ISSUE_POINTS)
    for key, (issue, bare, drawn, bare_channel, drawn_channel) in rows.items():
        print(f"test: {key} issue {issue} pA, without junctions {bare} pA, with junctions {drawn} pA")
        assert bare == pytest.approx(issue, rel=0.05)
        assert bare_channel == pytest.approx(drawn_channel, rel=0.01)


def test_committed_junctions_make_the_difference():
    rows = committed_junction_rows()
    missed = sorted(key for key, (issue, _, drawn, _, _) in rows.items() if abs(drawn / issue - 1) > 0.05)
    print(f"test: with junctions these miss the issue by more than 5%: {missed}")
    assert missed == [("n", 1.05, CORNER), ("n", 2.97, CORNER), ("n", 2.97, HOT_CORNER.name), ("p", 0.5, CORNER),
                      ("p", 1.05, CORNER)]

    # check that the nfet's fall at 100 C is the junction's doing
    short, long = rows["n", 1.05, HOT_CORNER.name], rows["n", 2.97, HOT_CORNER.name]
    assert short[2] / long[2] == pytest.approx(9.9, rel=0.01)
    assert short[1] / long[1] == pytest.approx(15.9, rel=0.01)
    assert short[2] - short[4] == pytest.approx(0.38, abs=0.01)
    assert long[2] - long[4] == pytest.approx(0.36, abs=0.01)


def test_devices_without_junctions_run_against_the_issue(tmp_path, rules, settings, corners):
    options = f"{spice.read_options()} {settings.dc_options}"
    decks = [gate_length.Deck(gate_length.deck_name(kind, length, suffix), kind, length, corner, options, bare=bare)
             for corner in (corners[CORNER], HOT_CORNER) for kind, length in gate_length.ISSUE
             for suffix, bare in (("", False), ("_bare", True))]
    points = gate_length.simulate(decks, end_column(rules), tmp_path)
    rows = gate_length.check_issue(
        {(deck.kind, deck.length, deck.corner.name): points[deck.corner.name, deck.name]
         for deck in decks if deck.bare},
        {(deck.kind, deck.length, deck.corner.name): points[deck.corner.name, deck.name]
         for deck in decks if not deck.bare})
    for kind, length, name, expected, without, within in rows:
        print(f"test: {kind} {length} {name}: issue {expected * 1e12:.3g}, without {without.off * 1e12:.4g}, "
              f"with {within.off * 1e12:.4g} pA")
        assert without.off == pytest.approx(expected, rel=0.05)


def test_bare_and_stack_decks(fake_kit):
    bare = gate_length.Deck("n_l1p05_bare", "n", 1.05, TT, "gmin=1e-18", bare=True)
    lines = gate_length.deck_text(bare, 0.285, "full").splitlines()
    assert "X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.05" in lines
    assert any(line.endswith("without junctions") for line in lines[:3])
    stack = gate_length.Deck("p_l0p50_stack", "p", 0.5, TT, "gmin=1e-18", rail=1.05)
    lines = gate_length.deck_text(stack, 0.285, "full").splitlines()
    assert "X1 d g mid b sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 w=0.42 l=0.5" in lines
    assert "X2 mid g s b sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 w=0.42 l=1.05" in lines
    assert {"Vd d 0 0.0", "Vg g 0 3.3", "Vs s 0 3.3", "Vb b 0 3.3"} <= set(lines)


def test_channel_current_signs():
    assert gate_length.channel_current("n", {"s": 2e-13}) == pytest.approx(2e-13)
    assert gate_length.channel_current("p", {"s": -3e-15}) == pytest.approx(3e-15)


# off stacks

# Stack currents in pA with the device at the drain end at 0.50, 0.57, 1.05, 1.53 and 2.01 um, run by hand
HAND_STACKS = {CORNER: (0.120, 0.114, 0.0755, 0.0552, 0.0245), HOT_CORNER.name: (7.31, 7.00, 4.63, 3.50, 2.25)}


def committed_stacks():
    """{corner: {L: (n stack, p stack, mean)}} in pA from the report."""
    text = gate_length.REPORT_PATH.read_text().split("## Off stacks", 1)[1].split("##", 1)[0]
    found = {}
    for part, name in zip(text.split("At tt_")[1:], JUDGED):
        found[name] = {}
        for line in part.splitlines():
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 4 and re.fullmatch(r"[0-9.]+", cells[0]):
                found[name][float(cells[0])] = tuple(float(cell) for cell in cells[1:])
    return found


def test_committed_stacks_match_the_hand_run(rules):
    found = committed_stacks()
    for name, figures in HAND_STACKS.items():
        lengths = sorted(found[name])[:5]
        print(f"test: {name} n stacks {[found[name][length][0] for length in lengths]} pA")
        assert lengths == [0.5, 0.57, 1.05, 1.53, 2.01]
        assert [found[name][length][0] for length in lengths] == pytest.approx(figures, rel=0.01)
        assert sorted(found[name]) == gate_length.lengths(rules)


def test_committed_stack_column_keeps_the_shortest_length(rules):
    found = committed_stacks()
    rows = [(length, {name: found[name][length][2] * 1e-12 for name in JUDGED}) for length in sorted(found[CORNER])]
    picked, steps = pick_in_sweep(rows, rules.template("site_width"), "stacked column")
    assert picked == 0.5
    step = next(step for step in steps if step.length == 1.05)
    falls = [step.against[1][name] / step.means[name] for name in JUDGED]
    print(f"test: 0.50 -> 1.05 um stack falls {falls} against {step.needed:.3g}")
    assert all(1.5 < value < 1.7 for value in falls)
    assert step.needed == pytest.approx(2.21, abs=0.01)
    assert "Picked: L = 0.50 um." in gate_length.REPORT_PATH.read_text().split("## Picked length of a stacked")[1]


@pytest.mark.parametrize("order", [1, -1])
def test_stack_means_in_both_orders(order):
    corners = [spice.Corner(CORNER, "tt", 3.3, 25.0), HOT_CORNER]
    stacks = {(name, kind, length): value for name in JUDGED for kind, length, value in
              [("n", 0.5, 4e-12), ("p", 0.5, 2e-12), ("n", 1.05, 1e-12), ("p", 1.05, 3e-12)]}
    rows = gate_length.stack_means(stacks, corners, [0.5, 1.05][::order])
    assert dict(rows)[0.5] == {name: pytest.approx(3e-12) for name in JUDGED}
    assert dict(rows)[1.05] == {name: pytest.approx(2e-12) for name in JUDGED}


def test_picks_runs_both_columns(tmp_path, rules, settings):
    options = f"{spice.read_options()} {settings.dc_options}"
    single, stacked = gate_length.picks(study_corners(), options, end_column(rules), 1.05, tmp_path)
    print(f"test: a column that leaks alone takes {single} um, a column of stacks {stacked} um")
    assert (single, stacked) == (1.05, 0.5)
