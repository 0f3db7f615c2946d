"""Characteriser checks against second simulations and hand figures"""

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from oxscan import sizing, spice, tech
from oxscan.char import benches, liberty, measure
from oxscan.char.combinational import PinBench, plan, read_edge
from oxscan.char.common import EXTRACTED_DIR, CharError, read_leakage

CASES = Path(__file__).parent / "cases" / "char"
LIB_DIR = tech.ROOT / "lib"
EPSILON_OX = 3.9 * 8.854e-12


@pytest.fixture(scope="module")
def cell():
    return sizing.load()["inv_1"]


@pytest.fixture(scope="module")
def options():
    return spice.read_options()


@pytest.fixture(scope="module")
def netlist():
    path = EXTRACTED_DIR / "oxscan__inv_1.spice"
    assert path.is_file(), f"{path} is missing: build the library with make before the tests"
    return path


def committed(corner):
    return liberty.read(LIB_DIR / f"{liberty.library_name(corner)}.lib").one("cell", "oxscan__inv_1")


def run(folder, text):
    return spice.run(folder.name, folder, text, log=lambda line: print(f"test: {line}"))


def leakage_of(text, count):
    return [value for value in spice.printed(text, [f"leak{index}" for index in range(count)], "test").values()]


# model subset against the full library

def test_subset_matches_full_library(tmp_path, cell, settings, options, corners, netlist):
    corner = corners["tt_025C_3v30"]
    states = [(("A", 0),), (("A", 1),)]
    found = {}
    for models in spice.MODEL_KINDS:
        folder = tmp_path / models
        one = plan(cell, corner, settings, options, models, netlist.parent, folder)
        with PinBench(one, "A", options, models, lambda line: None) as bench:
            delays = {edge: bench.edge(((), "fall" if edge == "rise" else "rise"), "t", settings.specify_slew,
                                       settings.specify_load)["Y", edge][0] for edge in ("rise", "fall")}
        text = run(folder / "leakage", benches.leakage_deck(cell, corner, states, netlist,
                                                           f"{options} {settings.dc_options}", models))
        found[models] = (delays, leakage_of(text, 2))
        print(f"test: {models} models give delays {found[models][0]} and leakage {found[models][1]}")
    (subset_delays, subset_leakage), (full_delays, full_leakage) = found["subset"], found["full"]
    for edge in ("rise", "fall"):
        assert subset_delays[edge] == pytest.approx(full_delays[edge], rel=1e-6)
    assert subset_leakage == pytest.approx(full_leakage, rel=1e-6)


# leakage against gmin and against single devices

@pytest.mark.parametrize("corner_name", ["tt_025C_3v30", "ss_100C_3v00"])
def test_leakage_moves_under_one_percent_with_gmin_tenfold_lower(tmp_path, cell, settings, options, corners,
                                                                 netlist, corner_name):
    corner = corners[corner_name]
    states = [(("A", 0),), (("A", 1),)]
    found = []
    for label, used in (("configured", options), ("tenfold", spice.scaled_gmin(options, 0.1))):
        text = run(tmp_path / label, benches.leakage_deck(cell, corner, states, netlist,
                                                          f"{used} {settings.dc_options}"))
        found.append(leakage_of(text, 2))
    for state, (configured, lower) in enumerate(zip(*found)):
        print(f"test: {corner_name} state A = {state}: {configured:.5g} W, {lower:.5g} W with gmin tenfold lower")
        assert abs(lower / configured - 1) < 0.01


def device_lines(netlist):
    return [line for line in netlist.read_text().splitlines() if re.match(r"X\S+ .* sky130_fd_pr__[np]fet_g5v0d10v5 ", line)]


@pytest.mark.parametrize("corner_name", ["tt_025C_3v30", "ss_100C_3v00"])
def test_leakage_states_within_2x_of_single_devices(tmp_path, cell, settings, options, corners, netlist,
                                                    corner_name):
    corner = corners[corner_name]
    vdd = corner.vdd

    # simulate each extracted device alone, off, with its drawn junctions
    single = {}
    for line in device_lines(netlist):
        words = line.split()
        model = words[5]
        kind = "n" if "nfet" in model else "p"
        bias = {"d": vdd, "g": 0, "s": 0, "b": 0} if kind == "n" else {"d": 0, "g": vdd, "s": vdd, "b": vdd}
        lines = spice.header(f"off {kind}fet alone", corner, f"{options} {settings.dc_options}",
                             generator="tests/test_char.py")
        lines += [f"V{terminal} {terminal} 0 {volts}" for terminal, volts in bias.items()]
        lines += [f"X1 d g s b {' '.join(words[5:])}", ".control", "op",
                  "let drawn = -(" + " + ".join(f"{volts} * i(v{terminal})" for terminal, volts in bias.items() if volts)
                  + ")", "print drawn", ".endc", ".end"]
        text = run(tmp_path / f"{kind}fet", "\n".join(lines) + "\n")
        single[kind] = spice.printed(text, ["drawn"], f"{kind}fet")["drawn"]

    # A = 0 leaves the nfet off and A = 1 the pfet
    group = committed(corner)
    states = {entry.get("when"): entry.number("value") * 1e-12 for entry in group.all("leakage_power")}
    for when, kind in (("!A", "n"), ("A", "p")):
        ratio = states[when] / single[kind]
        print(f"test: {corner_name} {when}: Liberty {states[when]:.4g} W, off {kind}fet alone {single[kind]:.4g} W")
        assert 0.5 <= ratio <= 2.0


# pin capacitance against a hand estimate

def oxide_thickness():
    text = (spice.kit_models() / "continuous" / "models_global.spice").read_text()
    match = re.search(r"sw_tox_hv_nom\s*=\s*(\S+)", text)
    assert match, "models_global.spice states no sw_tox_hv_nom"
    return float(match[1])


def wire_capacitance(netlist, pin, output):
    """The extracted capacitance on the pin, with the part to the output counted twice for the Miller effect."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("Cw") or pin not in words[1:3]:
            continue
        total += float(words[3]) * (2 if output in words[1:3] else 1)
    return total


@pytest.mark.parametrize("corner_name", ["tt_025C_3v30", "ss_100C_3v00"])
def test_pin_capacitance_against_hand_estimate(cell, corners, netlist, corner_name):
    oxide = EPSILON_OX / oxide_thickness()
    gate_area = sum(device.w * device.l * device.fingers for device in cell.devices) * 1e-12
    estimate = oxide * gate_area + wire_capacitance(netlist, "A", "Y")
    stated = committed(corners[corner_name]).one("pin", "A").number("capacitance") * 1e-12
    print(f"test: {corner_name} A: hand estimate {estimate * 1e15:.3f} fF "
          f"(gate {oxide * gate_area * 1e15:.3f} fF), Liberty {stated * 1e15:.3f} fF")
    assert 0.75 <= stated / estimate <= 1.25


# fanout-of-4 delay against a chain

CHAIN = """
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0
Vin n0 0 pwl(0 0 1n 0 1.1n {vdd} 101n {vdd} 101.1n 0)
"""


def test_fo4_delay_against_a_chain(tmp_path, cell, settings, options, corners, netlist):
    corner = corners["tt_025C_3v30"]
    vdd = corner.vdd
    supplies = "vgnd vnb vpb vpwr"

    # build four stages, each driving the next and three more copies
    lines = spice.header("fanout-of-4 chain of inv_1", corner, f"{options} {settings.options}",
                         generator="tests/test_char.py")
    lines += [f".include {netlist}", CHAIN.format(vdd=vdd)]
    for stage in range(1, 5):
        lines.append(f"X{stage} n{stage - 1} n{stage} {supplies} oxscan__inv_1")
        if stage < 4:
            lines += [f"X{stage}{copy} n{stage} d{stage}{copy} {supplies} oxscan__inv_1" for copy in "abc"]
    middle, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    lines += [
        ".control", "tran 0.1n 200n 0 0.5n",
        f"meas tran fall trig v(n1) val={middle} rise=1 targ v(n2) val={middle} fall=1",
        f"meas tran rise trig v(n1) val={middle} fall=1 targ v(n2) val={middle} rise=1",
        f"meas tran slew_up trig v(n1) val={low} rise=1 targ v(n1) val={high} rise=1",
        f"meas tran slew_down trig v(n1) val={high} fall=1 targ v(n1) val={low} fall=1",
        ".endc", ".end",
    ]
    text = run(tmp_path / "chain", "\n".join(lines) + "\n")
    found = {}
    for name in ("fall", "rise", "slew_up", "slew_down"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        assert match, f"the chain printed no {name}"
        found[name] = float(match[1])

    # read the same points from Liberty, the load being four input pins
    group = committed(corner)
    pin = group.one("pin", "A")
    timing = group.one("pin", "Y").one("timing")
    library = liberty.read(LIB_DIR / f"{liberty.library_name(corner)}.lib")
    for kind, slew, load in (("cell_fall", found["slew_up"], 4 * pin.number("rise_capacitance") * 1e-12),
                             ("cell_rise", found["slew_down"], 4 * pin.number("fall_capacitance") * 1e-12)):
        stated = measure.interpolate(*liberty.table(library, timing.one(kind)), slew, load)
        chain = found[kind.split("_")[1]]
        print(f"test: FO4 {kind}: Liberty {stated * 1e12:.1f} ps, chain {chain * 1e12:.1f} ps at slew "
              f"{slew * 1e12:.0f} ps and load {load * 1e15:.2f} fF")
        assert abs(stated / chain - 1) <= 0.15


# failed or garbled runs

@pytest.fixture
def canned_plan(tmp_path, cell, settings, options, corners):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "oxscan__inv_1.spice").write_text("* stand-in\n")
    return plan(cell, corners["tt_025C_3v30"], settings, options, "full", extracted, tmp_path / "char")


def edge_table(settings, rising, output, slew=0.02e-9, vdd=3.3):
    """Waveforms of one ideal input edge at the lead and the given output, as a function of time."""
    length = benches.ramp(slew, settings)
    at = settings.lead + settings.thresholds["input"] * length
    end = settings.lead + length + settings.wait
    time_values = np.unique(np.concatenate([np.linspace(0, end, 401), np.linspace(at - 1e-9, at + 1e-9, 2001)]))
    source = np.clip((time_values - at) / length + 0.5, 0, 1)
    zeros = np.zeros_like(time_values)
    return {"time": time_values, "v(a)": (source if rising else 1 - source) * vdd, "v(y)": output(time_values, at),
            "i(v_vpwr)": zeros, "i(v_vpb)": zeros, "i(v_a)": zeros}


def test_output_that_never_switches_names_the_arc(cell, corners, settings):
    table = edge_table(settings, True, lambda time, at: np.full_like(time, 3.3))
    with pytest.raises(measure.MeasureError, match=r"inv_1 A rise to Y at tt_025C_3v30, slew 0.02 ns"):
        read_edge(cell, corners["tt_025C_3v30"], settings, "A", ((), "rise"), table, 0.02e-9, 1e-15)


@pytest.mark.parametrize("rising", [True, False])
def test_ideal_inverter_reads_its_delay(cell, corners, settings, rising):
    shift = 50e-12

    def inverted(time, at):
        moved = np.clip((time - at - shift) / 20e-12 + 0.5, 0, 1)
        return 3.3 * (1 - moved if rising else moved)

    found = read_edge(cell, corners["tt_025C_3v30"], settings, "A", ((), "rise" if rising else "fall"),
                      edge_table(settings, rising, inverted), 0.02e-9, 1e-15)
    edge = "fall" if rising else "rise"
    print(f"test: ideal inverter, input {'rise' if rising else 'fall'}, read {found}")
    assert list(found) == [("Y", edge)]
    assert found["Y", edge][0] == pytest.approx(shift, abs=1e-12)
    assert found["Y", edge][1] == pytest.approx(0.6 * 20e-12, rel=0.05)


def test_input_that_never_settles_fails(cell, corners, settings):
    table = edge_table(settings, True, lambda time, at: np.zeros_like(time))
    table["v(a)"] = table["v(a)"] * 0.9
    with pytest.raises(measure.MeasureError, match=r"inv_1 A rise at tt_025C_3v30.*\(input\)"):
        read_edge(cell, corners["tt_025C_3v30"], settings, "A", ((), "rise"), table, 0.02e-9, 1e-15)


def leakage_inputs(plan_):
    return plan_.cell, plan_.corner, plan_.states


def canned_leakage():
    return (CASES / "inv_1_leakage_tt.txt").read_text()


def test_canned_leakage_reads(canned_plan):
    found = read_leakage(*leakage_inputs(canned_plan), canned_leakage())
    assert [levels for levels, _ in found] == [{"A": 0}, {"A": 1}]
    assert [watts for _, watts in found] == [5.460999e-13, 6.325669e-16]


@pytest.mark.parametrize("change, error, message", [
    (lambda text: text.replace("leak1 = 6.325669e-16\n", ""), spice.SpiceError, "no value for leak1"),
    (lambda text: text.replace("leak1 = 6.325669e-16", "leak1 = 6.3256o9e-16"), spice.SpiceError, "not a number"),
    (lambda text: text.replace("out1_y = 2.007228e-12", "out1_y = 3.0"), CharError, "state A Y is at 3 V"),
    (lambda text: text.replace("out0_y = 3.300000e+00", "out0_y = 1.65"), CharError, "state !A Y is at 1.65 V"),
    (lambda text: text.replace("leak0 = 5.460999e-13", "leak0 = -5.460999e-13"), CharError, "which is no leakage"),
    (lambda text: "", spice.SpiceError, "no value for leak0"),
])
def test_garbled_leakage_fails(canned_plan, change, error, message):
    with pytest.raises(error, match=message):
        read_leakage(*leakage_inputs(canned_plan), change(canned_leakage()))


# the leakage level band

@pytest.mark.parametrize("volts, passes", [(0.329, True), (0.331, False)])
def test_leakage_output_level_at_the_band(canned_plan, volts, passes):
    text = canned_leakage().replace("out1_y = 2.007228e-12", f"out1_y = {volts}")
    if passes:
        read_leakage(*leakage_inputs(canned_plan), text)
    else:
        with pytest.raises(CharError, match=f"state A Y is at {volts} V"):
            read_leakage(*leakage_inputs(canned_plan), text)


def test_pin_session_stops_a_run_past_its_point_limit(tmp_path, cell, settings, options, corners, netlist):
    limited = replace(settings, max_points=20)
    one = plan(cell, corners["tt_025C_3v30"], limited, options, "subset", netlist.parent, tmp_path)
    print("test: one inv_1 edge in a pin session against a limit of 20 time points")
    with pytest.raises(spice.SpiceError, match="stopped the transient of rx_t_0_0 at its limit of time points"):
        with PinBench(one, "A", options, "subset", lambda line: None) as bench:
            bench.edge(((), "rise"), "t_0_0", settings.cell_slews("inv_1")[0], settings.cell_loads("inv_1")[0])


def test_cost_sums_each_cell_and_corner():
    from oxscan.char.characterise import cost

    seconds = {"sdff_1/tt_025C_3v30/D setup": 20.0, "sdff_1/tt_025C_3v30/leakage": 5.0,
               "sdff_1/ss_100C_3v00/D setup": 7.0, "inv_1/tt_025C_3v30/A": 3.0}
    assert cost(seconds) == {("inv_1", "tt_025C_3v30"): 3.0, ("sdff_1", "ss_100C_3v00"): 7.0,
                             ("sdff_1", "tt_025C_3v30"): 25.0}


def test_cost_refuses_a_task_without_cell_and_corner():
    from oxscan.char.characterise import cost

    with pytest.raises(CharError, match="task benchmark is not named CELL/CORNER/JOB"):
        cost({"benchmark": 1.0})
