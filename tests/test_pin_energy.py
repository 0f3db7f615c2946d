"""Energy of input pins that move no output"""

import numpy as np
import pytest

from oxscan import logic, sizing, spice, tech
from oxscan.char import liberty, power, settings as char_settings
from oxscan.char.common import CharError
from oxscan.char.liberty import LibertyError
from oxscan.netlist import PREFIX

FJ = 1e-15
PINS = ["A1", "S"]
LIB = tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib"


def pulse(rise, fall):
    return {"rise": np.array(rise) * FJ, "fall": np.array(fall) * FJ}


# when conditions

@pytest.mark.parametrize("states, text", [
    ([{"A1": 0, "S": 1}, {"A1": 1, "S": 1}], "S"),
    ([{"A1": 0, "S": 0}, {"A1": 1, "S": 1}], "(!A1&!S) | (A1&S)"),
    ([{"A1": 0, "S": 0}, {"A1": 0, "S": 1}, {"A1": 1, "S": 0}, {"A1": 1, "S": 1}], ""),
    ([{"A1": 1, "S": 0}, {"A1": 0, "S": 1}, {"A1": 1, "S": 1}], "A1 | S"),
])
def test_cover_is_true_in_exactly_its_states(states, text):
    found = logic.cover(states, PINS)
    print(f"test: {states} give when {found!r}")
    assert found == text
    tree = logic.parse(found) if found else None
    for values in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        levels = dict(zip(PINS, values))
        assert (tree is None or logic.evaluate(tree, levels) == 1) == (levels in states)


def test_cover_of_no_state_is_refused():
    with pytest.raises(logic.FunctionError, match="at least one state"):
        logic.cover([], PINS)


# grouping by energy

@pytest.mark.parametrize("second, together", [(109.9, True), (110.1, False)])
def test_states_group_just_inside_the_spread(second, together):
    states = {(("A1", 0), ("S", 1)): pulse([40.0], [60.0]), (("A1", 1), ("S", 1)): pulse([second - 60.0], [60.0])}
    groups = power.grouped(states, PINS, 4, 0.10, "test")
    print(f"test: pulses of 100 and {second} fJ make {len(groups)} groups")
    assert (len(groups) == 1) is together


@pytest.mark.parametrize("order", [0, 1])
def test_when_groups_do_not_hang_on_the_order_given(order):
    sides = [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)), (("A1", 0), ("S", 1)), (("A1", 1), ("S", 1))]
    energies = [pulse([10.0], [90.0]), pulse([12.0], [92.0]), pulse([50.0], [150.0]), pulse([52.0], [151.0])]
    pairs = list(zip(sides, energies))
    if order:
        pairs.reverse()
    groups = power.grouped(dict(pairs), PINS, 4, 0.10, "test")
    found = sorted((group.when, round(float(group.energy["rise"][0] + group.energy["fall"][0]) / FJ, 3))
                   for group in groups)
    print(f"test: order {order} gives {found}")
    assert found == [("!S", 102.0), ("S", 201.5)]


def test_one_group_of_every_state_has_no_when():
    sides = [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0)), (("A1", 0), ("S", 1)), (("A1", 1), ("S", 1))]
    groups = power.grouped({side: pulse([10.0], [90.0]) for side in sides}, PINS, 4, 0.10, "test")
    assert [group.when for group in groups] == [""]


def test_near_zero_pulses_group_by_the_energy_they_move():
    states = {(("A1", 0), ("S", 1)): pulse([-7.1], [6.9]), (("A1", 1), ("S", 1)): pulse([-15.9], [16.5])}
    groups = power.grouped(states, PINS, 4, 0.10, "test")
    assert [group.when for group in groups] == ["S"]


@pytest.mark.parametrize("fall, kept", [(9.51, True), (9.49, False)])
def test_a_pair_may_lie_below_zero_only_by_the_noise(fall, kept):
    # rise -10.5 fJ and fall 9.5 fJ move 20 fJ, so the pair may lie 1 fJ below zero
    reason = power.refused([-10.5 * FJ], [fall * FJ])
    print(f"test: rise -10.5 fJ and fall {fall} fJ: {reason or 'kept'}")
    assert (reason == "") is kept


@pytest.mark.parametrize("rise, fall", [([float("nan")], [1.0]), ([1.0, 2.0], [1.0]), ([], [])])
def test_a_garbled_pulse_is_refused(rise, fall):
    assert power.refused(np.array(rise) * FJ, np.array(fall) * FJ)


def test_grouping_refuses_a_negative_pulse_with_its_side():
    states = {(("A1", 0), ("S", 1)): pulse([-50.0], [10.0])}
    with pytest.raises(CharError, match=r"test, side !A1&S: rise plus fall is -40 fJ"):
        power.grouped(states, PINS, 4, 0.10, "test")


def test_grouping_refuses_no_state():
    with pytest.raises(CharError, match="no side state"):
        power.grouped({}, PINS, 4, 0.10, "test")


def test_covering_finds_exactly_one_group():
    groups = [power.PinGroup("S", (), {}), power.PinGroup("!S", (), {})]
    assert power.covering(groups, {"A1": 0, "S": 1}, "test").when == "S"
    with pytest.raises(CharError, match="2 when groups"):
        power.covering(groups + [power.PinGroup("A1", (), {})], {"A1": 1, "S": 1}, "test")


# the pulse train

def test_train_pulses_once_at_each_slew_after_a_pulse_at_the_first():
    events = power.train("D", [0.02e-9, 0.3e-9, 3.2e-9], 20e-9)
    wanted = [(0.0, 0.02e-9), (20e-9, 0.02e-9), (40e-9, 0.02e-9), (60e-9, 0.02e-9), (80e-9, 0.3e-9),
              (100e-9, 0.3e-9), (120e-9, 3.2e-9), (140e-9, 3.2e-9)]
    assert {pin for pin, _, _ in events} == {"D"}
    assert np.allclose([(at, slew) for _, at, slew in events], wanted, rtol=1e-12, atol=0)


def test_edge_energies_split_the_run_at_each_ramp_after_the_first_pulse():
    settings = char_settings.load()
    placed = [("D", 10e-9, 0.6e-9), ("D", 30e-9, 0.6e-9), ("D", 50e-9, 0.6e-9), ("D", 70e-9, 0.6e-9)]
    time_values = np.linspace(0, 90e-9, 9001)

    # deliver 2 fC from VPWR at 52 ns and take 1 fC back at 72 ns, over a standing 1 pA, after a first pulse of 5 fC
    current = np.full_like(time_values, -1e-12)
    current[(time_values > 12e-9) & (time_values <= 13e-9)] -= 5e-15 / 1e-9
    current[(time_values > 52e-9) & (time_values <= 53e-9)] -= 2e-15 / 1e-9
    current[(time_values > 72e-9) & (time_values <= 73e-9)] += 1e-15 / 1e-9
    table = {"time": time_values, "i(v_vpwr)": current, "i(v_vpb)": np.zeros_like(time_values)}
    found = power.edge_energies(table, placed, 90e-9, 3.3, settings, "test")
    print(f"test: rise {found['rise'][0] / FJ:.4f} fJ, fall {found['fall'][0] / FJ:.4f} fJ")
    assert found["rise"][0] == pytest.approx(6.6 * FJ, rel=0.01)
    assert found["fall"][0] == pytest.approx(-3.3 * FJ, rel=0.01)


def test_edge_energies_refuse_a_window_without_points():
    settings = char_settings.load()
    table = {"time": np.array([0.0, 1e-9, 40e-9]), "i(v_vpwr)": np.zeros(3), "i(v_vpb)": np.zeros(3)}
    placed = [("D", 1e-9, 0.3e-9), ("D", 2e-9, 0.3e-9), ("D", 10e-9, 0.3e-9), ("D", 20e-9, 0.3e-9)]
    with pytest.raises(CharError, match="window of edge 1"):
        power.edge_energies(table, placed, 40e-9, 3.3, settings, "test")


# the Liberty reader

@pytest.fixture(scope="module")
def committed():
    return LIB.read_text()


def test_reader_gives_each_when_group(committed):
    groups = liberty.pin_energy(liberty.parse(committed, LIB.name), "mux2_1", "S")
    print(f"test: mux2_1 S has when groups {[when for when, _, _ in groups]}")
    assert groups and all(len(slews) == 3 for _, slews, _ in groups)


def garbled(text):
    """The text with a word in front of the first value of the first pin energy table."""
    at = text.index('values ("', text.index("rise_power (pin_energy_")) + len('values ("')
    return text[:at] + "x" + text[at:]


def first_energy_pin(text):
    """The cell and pin of the first pin energy table."""
    head = text[:text.index("rise_power (pin_energy_")]
    cell = head[head.rindex(f"cell ({PREFIX}") + len(PREFIX) + 6:].split(")")[0]
    return cell, head[head.rindex("pin (") + 5:].split(")")[0]


@pytest.mark.parametrize("edit, message", [(garbled, "not a number"), (lambda text: text, "no internal_power group")])
def test_reader_names_cell_pin_and_corner(committed, edit, message):
    text = edit(committed)
    cell, pin = ("inv_1", "A") if message == "no internal_power group" else first_energy_pin(text)
    with pytest.raises(LibertyError, match=rf"{cell} pin {pin} at tt_025C_3v30: .*{message}"):
        liberty.pin_energy(liberty.parse(text, LIB.name), cell, pin)


def test_reader_refuses_a_negative_pair(committed):
    start = committed.index("cell (oxscan__sdff_1)")
    at = committed.index("fall_power (pin_energy_sdff_1)", start)
    values = committed.index('values ("', at) + len('values ("')
    text = committed[:values] + "-9" + committed[values:]
    with pytest.raises(LibertyError, match=r"sdff_1 pin \w+ at tt_025C_3v30: .*below zero"):
        for pin in ("D", "SI", "SE", "CLK"):
            liberty.pin_energy(liberty.parse(text, LIB.name), "sdff_1", pin)


def test_reader_refuses_a_group_without_its_fall(committed):
    start = committed.index("cell (oxscan__mux2_1)")
    at = committed.index("fall_power (pin_energy_mux2_1)", start)
    end = committed.index("}", at) + 1
    _, pin = first_energy_pin(committed[start:])
    text = committed[:at] + committed[end:]
    with pytest.raises(LibertyError, match=rf"mux2_1 pin {pin} at tt_025C_3v30: when .* holds 0 fall_power tables"):
        liberty.pin_energy(liberty.parse(text, LIB.name), "mux2_1", pin)


def test_reader_refuses_an_output():
    text = LIB.read_text()
    with pytest.raises(LibertyError, match="mux2_1 pin X at tt_025C_3v30: the pin is an output"):
        liberty.pin_energy(liberty.parse(text, LIB.name), "mux2_1", "X")


def test_every_committed_input_pin_with_quiet_states_has_energy():
    table = sizing.load(rules=tech.load())
    from oxscan.char.combinational import quiet_sides
    for corner in spice.read_corners().values():
        path = tech.ROOT / "lib" / f"{liberty.library_name(corner)}.lib"
        library = liberty.read(path)
        for cell in table.values():
            if not cell.outputs:
                continue
            for pin in cell.inputs:
                if cell.flop or quiet_sides(cell, pin):
                    assert liberty.pin_energy(library, cell.name, pin)


# outputs that may bump while a pin moves

@pytest.mark.parametrize("cell, pin, output, direct", [
    ("nand2_1", "A", "Y", True),
    ("nand2_1", "B", "Y", True),
    ("mux2_1", "A0", "X", False),
    ("mux2_1", "S", "X", False),
    ("sedff_1", "D", "Q", False),
])
def test_only_a_pin_that_gates_a_device_on_the_output_lets_it_bump(cell, pin, output, direct):
    from oxscan.char.combinational import gates_output
    table = sizing.load(rules=tech.load())
    print(f"test: {cell} {pin} gates a device on {output}: {direct}")
    assert gates_output(table[cell], pin, output) is direct
