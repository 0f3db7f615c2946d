"""Flip-flop leakage checks"""

from dataclasses import replace

import pytest

from oxscan import sizing, spice
from oxscan.char.common import CharError, flop_states, kept_seeds, near_rail, read_leakage, stored_pin
from oxscan.char.sequential import State, chosen_states, flop_leakage, leakage_state, net_nodes, node_voltages, same_point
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

@pytest.fixture(scope="module")
def runs(cell, settings, corners, standin, tmp_path_factory):
    """The stand-in's states at tt_025C_3v30 without and with the node voltages."""
    corner = corners["tt_025C_3v30"]
    found = {}
    for voltages in (False, True):
        folder = tmp_path_factory.mktemp(f"leakage_{'volts' if voltages else 'plain'}")
        found[voltages] = flop_leakage(cell, corner, standin, settings, spice.read_options(), folder=folder,
                                       log=lambda line: print(f"test: {line}", flush=True), voltages=voltages)
    return found


def test_flop_leakage_of_the_stand_in(runs):
    """Every state draws leakage, Q holds its value, and the clock level and stored value both matter."""
    watts = {tuple(levels.values()): value for levels, value in runs[False]}
    print(f"test: least {min(watts.values()) * 1e12:.4g} pW, worst {max(watts.values()) * 1e12:.4g} pW")
    assert len(watts) == 32
    assert all(0 < value < 100e-12 for value in watts.values())
    assert abs(watts[0, 0, 0, 0, 0] - watts[0, 0, 0, 0, 1]) > 0.01 * watts[0, 0, 0, 0, 0]
    assert abs(watts[0, 0, 0, 0, 0] - watts[0, 0, 0, 1, 0]) > 0.01 * watts[0, 0, 0, 0, 0]


def test_voltages_come_with_the_same_leakage(runs, cell, standin):
    """Each state gives every net of the subcircuit by its netlist name, at the same leakage as without them."""
    ports, nets = spice.subcircuit_nodes(standin, "oxscan__sdff_1")
    assert len(runs[True]) == len(runs[False]) == 32
    for (levels, watts, volts), (plain_levels, plain_watts) in zip(runs[True], runs[False]):
        assert levels == plain_levels and watts == plain_watts
        assert list(volts) == ports + nets
        assert all(-0.05 <= value <= 3.35 for value in volts.values())
        assert volts["VPWR"] == volts["VPB"] == 3.3 and volts["VGND"] == volts["VNB"] == 0.0
        for pin in [*cell.inputs, "Q"]:
            assert abs(volts[pin] - 3.3 * levels[pin]) < 1e-6
    levels, _, volts = runs[True][0]
    print(f"test: state {levels}: {volts}")
    assert volts["s2"] == pytest.approx(3.3, abs=0.01) and volts["s1"] == pytest.approx(0.0, abs=0.01)


# node voltages

NODES = {"d": "D", "q": "Q", "vpwr": "VPWR", "x_sdff_1.db": "db", "x_sdff_1.a_12_3#": "a_12_3#"}


def nodes_file(tmp_path, lines):
    path = tmp_path / "op_0.nodes"
    path.write_text("\n".join(lines) + "\n")
    return path


NODE_LINES = [".ic v(d) = 0", ".ic v(q) = 3.299999e+00", ".ic v(vpwr) = 3.3", ".ic v(x_sdff_1.db) = 1.2e-12",
              ".ic v(x_sdff_1.a_12_3#) = 0.52", ".ic v(x_sdff_1.x0.inner) = 3.3", ".ic v(clk) = 0"]


def test_node_voltages_are_read_by_netlist_name(tmp_path):
    volts = node_voltages(nodes_file(tmp_path, NODE_LINES), NODES, "sdff_1 leakage")
    assert volts == {"D": 0.0, "Q": 3.299999, "VPWR": 3.3, "db": 1.2e-12, "a_12_3#": 0.52}


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + lines[4:], "holds no voltage of db"),
    (lambda lines: [line.replace("0.52", "0.5x2") for line in lines], "gives x_sdff_1.a_12_3# at 0.5x2, which is no"),
    (lambda lines: [line.replace("1.2e-12", "nan") for line in lines], "gives x_sdff_1.db at nan"),
    (lambda lines: [], "holds no voltage of D, Q, VPWR, a_12_3#, db"),
])
def test_garbled_node_voltages_fail(tmp_path, change, message):
    with pytest.raises(CharError, match=f"^sdff_1 leakage: op_0.nodes {message}"):
        node_voltages(nodes_file(tmp_path, change(NODE_LINES)), NODES, "sdff_1 leakage")


def test_missing_node_voltages_fail(tmp_path):
    with pytest.raises(CharError, match="^sdff_1 leakage: node voltages op_0.nodes cannot be read"):
        node_voltages(tmp_path / "op_0.nodes", NODES, "sdff_1 leakage")


def test_net_nodes_of_the_stand_in(cell, standin):
    nodes = net_nodes(cell, standin)
    assert nodes["vpwr"] == "VPWR" and nodes["q"] == "Q" and nodes["x_sdff_1.db"] == "db"
    assert len(nodes) == len(cell.ports) + len(cell.nets)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(" s1 ", " S1 ", 1).replace("\n", "\nC9 s1 VGND 1f\n", 2),
     "names two nets that differ only in case"),
    (lambda text: text.replace(".subckt oxscan__sdff_1 D SI", ".subckt oxscan__sdff_1 SI D"), "has ports"),
    (lambda text: text.replace(".subckt oxscan__sdff_1", ".subckt oxscan__sdff_2"), "has no subcircuit"),
])
def test_net_nodes_refuse_a_netlist_the_bench_cannot_name(cell, standin, tmp_path, edit, message):
    path = tmp_path / "oxscan__sdff_1.spice"
    text = standin.read_text()
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises((CharError, spice.SpiceError), match=message):
        net_nodes(cell, path)


@pytest.mark.parametrize("printed, fails", [(3.2999981, False), (3.2999979, True), (0.0, True)])
def test_node_voltages_of_another_point_fail(cell, printed, fails):
    volts = {"Q": 3.299999}
    output = f"leak0 = 1e-12\nout0_q = {printed:.7e}\n"
    if fails:
        with pytest.raises(CharError, match="the node voltages give Q at 3.3 V, and the operating point"):
            same_point(cell, 0, output, volts, "sdff_1 leakage")
    else:
        same_point(cell, 0, output, volts, "sdff_1 leakage")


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


def test_chosen_states_keep_the_order_of_every_state(cell):
    states = flop_states(cell)
    picked = [dict(states[5]), dict(states[2])]
    kept = chosen_states(cell, picked)
    print(f"test: {len(kept)} of {len(states)} states kept")
    assert kept == [states[2], states[5]]
    assert chosen_states(cell) == states


@pytest.mark.parametrize("only", [[], [{"D": 1}], [{"D": 1, "SI": 0, "SE": 0, "CLK": 0, "Q": 2}]])
def test_chosen_states_refuse_a_state_the_cell_lacks(cell, only):
    with pytest.raises(CharError, match="not a choice"):
        chosen_states(cell, only)
