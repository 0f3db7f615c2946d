"""Flip-flop leakage checks"""

from dataclasses import replace

import pytest

from oxscan import sizing, spice
from oxscan.char.common import CharError, flop_states, kept_seeds, near_rail, read_leakage, stored_pin
from oxscan.char.sequential import State, flop_leakage, leakage_state
from oxscan.studies.cell_gate_length import subcircuit
from oxscan.studies.gate_length import end_column


@pytest.fixture(scope="module")
def cell(rules):
    return sizing.load(rules=rules)["sdff_1"]


@pytest.fixture(scope="module")
def standin(rules, cell, tmp_path_factory):
    """sdff_1 from the sizing table with drawn junctions, standing in for its extraction."""
    path = tmp_path_factory.mktemp("sdff_1") / "oxscan__sdff_1.spice"
    path.write_text(subcircuit(cell, end_column(rules)))
    return path


# nets of a netlist

def test_subcircuit_nodes_of_the_stand_in(cell, standin):
    ports, nets = spice.subcircuit_nodes(standin, "oxscan__sdff_1")
    print(f"test: sdff_1 inner nets {nets}")
    assert ports == cell.ports
    assert nets == sorted(cell.nets)


def test_subcircuit_nodes_reads_continued_lines_and_parts(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* title\n.subckt top A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5\n+ w=0.42 l=1.05\n"
                    "C0 Y inner 0.1f\nR1 inner VGND 10\nM2 Y A mid VGND nmos w=1\n.ends top\n"
                    ".subckt other B Z\nC1 B hidden 1f\n.ends other\n")
    assert spice.subcircuit_nodes(path, "top") == (["A", "Y", "VGND"], ["inner", "mid"])


@pytest.mark.parametrize("text, message", [
    (".subckt top A\nC0 A b 1f\n", "has no .ends"),
    (".subckt other A\n.ends other\n", "has no subcircuit top"),
    (".subckt top A\nQ1 A b c npn\n.ends top\n", "element 'Q1' that is not read here"),
    (".subckt top A\nX1 model\n.ends top\n", "has too few nets"),
    (".subckt top A\n.ends top\n.subckt top A\n.ends top\n", "defines top twice"),
])
def test_subcircuit_nodes_garbled_raises(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.subcircuit_nodes(path, "top")


def test_subcircuit_nodes_missing_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot be read"):
        spice.subcircuit_nodes(tmp_path / "none.spice", "top")


# states and writers

def test_thirty_two_states_name_the_inputs_and_q(cell):
    states = flop_states(cell)
    print(f"test: {len(states)} states, the first {states[0]}")
    assert len(states) == 32
    assert {tuple(name for name, _ in state) for state in states} == {("D", "SI", "SE", "CLK", "Q")}
    assert len(set(states)) == 32


@pytest.mark.parametrize("levels, state", [
    ({"D": 1, "SI": 0, "SE": 0, "CLK": 0, "Q": 0}, State((("D", 1), ("SI", 0), ("SE", 0)), 0, 1, 0)),
    ({"D": 1, "SI": 0, "SE": 1, "CLK": 0, "Q": 1}, State((("D", 1), ("SI", 0), ("SE", 1)), 0, 0, 1)),
    ({"D": 1, "SI": 0, "SE": 0, "CLK": 1, "Q": 0}, State((("D", 1), ("SI", 0), ("SE", 0)), 1, 0, 0)),
])
def test_leakage_state_holds_the_master_at_its_clock_level(cell, levels, state):
    """With CLK low the open master follows the multiplexer, and with CLK high it holds the stored value."""
    assert leakage_state(cell, levels) == state


def test_stored_pin_refuses_a_flop_without_iq(cell):
    with pytest.raises(CharError, match="0 outputs show the state IQ"):
        stored_pin(replace(cell, functions={"Q": "IQN"}))


# reading the operating point

def canned(cell, states, outputs, leakage=1e-12):
    lines = []
    for index, volts in enumerate(outputs):
        lines += [f"leak{index} = {leakage:.6e}", f"out{index}_q = {volts:.6e}"]
    return "\n".join(lines) + "\n"


def test_read_leakage_confirms_the_stored_value(cell, corners):
    corner = corners["tt_025C_3v30"]
    states = flop_states(cell)
    found = read_leakage(cell, corner, states, canned(cell, states, [3.3 * dict(state)["Q"] for state in states]))
    assert [levels for levels, _ in found] == [dict(state) for state in states]


def test_read_leakage_refuses_a_lost_value(cell, corners):
    corner = corners["tt_025C_3v30"]
    states = flop_states(cell)
    outputs = [3.3 * dict(state)["Q"] for state in states]
    outputs[5] = 3.3 - outputs[5]
    with pytest.raises(CharError, match=r"in state D&SI&!SE&!CLK&Q|in state !D&!SI&SE&!CLK&Q"):
        read_leakage(cell, corner, states, canned(cell, states, outputs))


# a real run

def test_flop_leakage_of_the_stand_in(cell, settings, corners, standin, tmp_path):
    """Every state draws leakage, Q holds its value, and the clock level and stored value both matter."""
    corner = corners["tt_025C_3v30"]
    found = flop_leakage(cell, corner, standin, settings, spice.read_options(), folder=tmp_path,
                         log=lambda line: print(f"test: {line}", flush=True))
    watts = {tuple(levels.values()): value for levels, value in found}
    print(f"test: least {min(watts.values()) * 1e12:.4g} pW, worst {max(watts.values()) * 1e12:.4g} pW")
    assert len(watts) == 32
    assert all(0 < value < 100e-12 for value in watts.values())
    assert abs(watts[0, 0, 0, 0, 0] - watts[0, 0, 0, 0, 1]) > 0.01 * watts[0, 0, 0, 0, 0]
    assert abs(watts[0, 0, 0, 0, 0] - watts[0, 0, 0, 1, 0]) > 0.01 * watts[0, 0, 0, 0, 0]


# seeds

@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Note: Starting source stepping"])
def test_stepping_from_scratch_is_refused(note):
    with pytest.raises(CharError, match="deck x: the operating point gave up its .nodeset seeds"):
        kept_seeds(f"Circuit: x\n{note}\nout0_q = 3.3\n", "deck x")


def test_a_direct_operating_point_keeps_its_seeds():
    kept_seeds("Circuit: x\nUsing KLU as Direct Linear Solver\nout0_q = 3.3\n", "deck x")


@pytest.mark.parametrize("volts, seeded", [(0.0, True), (0.33, True), (0.331, False), (1.65, False), (2.969, False),
                                           (2.97, True), (3.3, True), (-0.2, True), (-0.331, False)])
def test_only_nets_near_a_rail_are_seeded(volts, seeded):
    assert near_rail(volts, 3.3) is seeded
