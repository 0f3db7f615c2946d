"""Off-device classification checks"""

from pathlib import Path

import pytest

from oxscan import sizing
from oxscan.sizing import Device
from oxscan.studies.gate_length import CORNER, HOT_CORNER, StudyError, end_column
from oxscan.studies.off_devices import classify, single_currents

VDD = 3.3
RAILS = {"VGND": 0.0, "VNB": 0.0, "VPB": VDD, "VPWR": VDD}
CANNED = Path(__file__).parent / "cases" / "off_devices" / "sedff_1_state0_tt_025C.txt"


def nfet(name, drain, gate, source, w=0.42, l=1.05):
    return Device(name, "n", drain, gate, source, "VNB", w, l, 1)


def pfet(name, drain, gate, source, w=0.42, l=1.05):
    return Device(name, "p", drain, gate, source, "VPB", w, l, 1)


def state(**volts):
    return RAILS | volts


INVERTER = [nfet("MN", "Y", "A", "VGND"), pfet("MP", "Y", "A", "VPWR")]


# inverter

@pytest.mark.parametrize("a, y, expected", [
    (0.0, VDD, {"MN": "alone", "MP": "on"}),
    (VDD, 0.0, {"MN": "on", "MP": "alone"}),
])
def test_inverter_leaves_one_device_alone(a, y, expected):
    assert classify(INVERTER, state(A=a, Y=y), VDD) == expected


def test_inverter_at_uneven_levels():
    print("test: an inverter with its input 0.2 V off the rail and its output a little short of it")
    assert classify(INVERTER, state(A=0.2, Y=3.28), VDD) == {"MN": "alone", "MP": "on"}
    assert classify(INVERTER, state(A=3.1, Y=0.01), VDD) == {"MN": "on", "MP": "alone"}


# gate band

@pytest.mark.parametrize("a, expected", [
    (2.971, {"MN": "on", "MP": "alone"}),
    (2.969, {"MN": "idle", "MP": "stacked"}),
])
def test_nfet_gate_just_past_the_band(a, expected):
    found = classify(INVERTER, state(A=a, Y=0.0), VDD)
    print(f"test: A at {a} V gives {found}")
    assert found == expected


@pytest.mark.parametrize("a, expected", [
    (0.329, {"MN": "alone", "MP": "on"}),
    (0.331, {"MN": "stacked", "MP": "idle"}),
])
def test_pfet_gate_just_past_the_band(a, expected):
    found = classify(INVERTER, state(A=a, Y=VDD), VDD)
    print(f"test: A at {a} V gives {found}")
    assert found == expected


# two-stack

NAND = [nfet("MNA", "Y", "A", "x"), nfet("MNB", "x", "B", "VGND"), pfet("MPA", "Y", "A", "VPWR"),
        pfet("MPB", "Y", "B", "VPWR")]


def test_stack_of_two_off_devices():
    found = classify(NAND, state(A=0.0, B=0.0, Y=VDD, x=0.12), VDD)
    assert found == {"MNA": "stacked", "MNB": "idle", "MPA": "on", "MPB": "on"}


@pytest.mark.parametrize("a, b, x, alone", [
    (VDD, 0.0, VDD - 0.8, "MNB"),
    (0.0, VDD, 0.0, "MNA"),
])
def test_stack_with_one_device_on_in_both_orders(a, b, x, alone):
    found = classify(NAND, state(A=a, B=b, Y=VDD, x=x), VDD)
    print(f"test: A = {a:g} V, B = {b:g} V, x = {x:g} V: {found}")
    assert found[alone] == "alone"
    assert [name for name, kind in found.items() if kind == "alone"] == [alone]


def test_net_a_threshold_short_of_its_rail_still_leaks_alone():
    # x is pulled up through an on nfet and stops a threshold short of VPWR, as n0 does in sedff_1
    found = classify(NAND, state(A=VDD, B=0.0, Y=VDD, x=2.46), VDD)
    assert found["MNB"] == "alone"


@pytest.mark.parametrize("x, expected", [(VDD * 0.1 - 0.01, "idle"), (VDD * 0.1 + 0.01, "stacked")])
def test_idle_just_past_the_band(x, expected):
    found = classify(NAND, state(A=0.0, B=0.0, Y=VDD, x=x), VDD)
    assert found["MNB"] == expected


# transmission gate

GATE = [nfet("MNI", "a", "IN", "VGND"), pfet("MPI", "a", "IN", "VPWR"),
        nfet("MNT", "b", "EN", "a"), pfet("MPT", "b", "ENB", "a"),
        nfet("MNO", "b", "K", "VGND"), pfet("MPO", "b", "K", "VPWR")]


def test_transmission_gate_off_between_opposite_levels():
    found = classify(GATE, state(IN=0.0, a=VDD, EN=0.0, ENB=VDD, K=VDD, b=0.0), VDD)
    assert found == {"MNI": "alone", "MPI": "on", "MNT": "alone", "MPT": "alone", "MNO": "on", "MPO": "alone"}


def test_transmission_gate_off_between_equal_levels():
    found = classify(GATE, state(IN=0.0, a=VDD, EN=0.0, ENB=VDD, K=0.0, b=VDD), VDD)
    assert (found["MNT"], found["MPT"]) == ("idle", "idle")


def test_transmission_gate_on():
    found = classify(GATE, state(IN=0.0, a=VDD, EN=VDD, ENB=0.0, K=0.0, b=VDD), VDD)
    assert (found["MNT"], found["MPT"]) == ("on", "on")


def test_transmission_gate_from_a_driven_port():
    devices = [nfet("MNT", "b", "EN", "IN"), pfet("MPT", "b", "ENB", "IN"), nfet("MNO", "b", "K", "VGND")]
    volts = state(IN=VDD, EN=0.0, ENB=VDD, K=VDD, b=0.0)
    assert classify(devices, volts, VDD)["MNT"] == "stacked"
    assert classify(devices, volts, VDD, driven=["IN"])["MNT"] == "alone"


# sedff_1 state

def canned():
    volts = {}
    for line in CANNED.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            volts[name] = float(value)
    return volts


def test_sedff_1_state_from_the_characteriser(rules):
    cell = sizing.load(rules=rules)["sedff_1"]
    found = classify(cell.devices, canned(), VDD, driven=cell.inputs)
    print(f"test: sedff_1 state 0 at {CORNER}: {found}")
    assert found["MNFM"] == "stacked"
    assert found["MNFMD"] == "idle"
    assert found["MPFM"] == "idle"
    assert found["MPFSD"] == "alone"
    assert found["MND"] == "idle"
    assert found["MNDE1"] == "stacked"
    assert found["MNTM"] == "on"
    assert found["MNQ"] == "on" and found["MPQ"] == "alone"


# refused states

def test_missing_net_raises():
    with pytest.raises(StudyError, match="no voltage for Y"):
        classify(INVERTER, state(A=0.0), VDD)


def test_missing_rail_raises():
    volts = state(A=0.0, Y=VDD)
    del volts["VNB"]
    with pytest.raises(StudyError, match="no voltage for VNB"):
        classify(INVERTER, volts, VDD)


@pytest.mark.parametrize("volts", [-0.34, VDD + 0.34])
def test_voltage_just_outside_the_rails_raises(volts):
    with pytest.raises(StudyError, match="outside the rails"):
        classify(INVERTER, state(A=0.0, Y=volts), VDD)


def test_voltages_just_inside_the_rails_pass():
    assert classify(INVERTER, state(A=-0.329, Y=VDD), VDD) == {"MN": "alone", "MP": "on"}
    assert classify(INVERTER, state(A=0.0, Y=VDD + 0.329), VDD) == {"MN": "alone", "MP": "on"}


@pytest.mark.parametrize("volts", [float("nan"), "3.3", None])
def test_garbled_voltage_raises(volts):
    with pytest.raises(StudyError, match="no voltage"):
        classify(INVERTER, state(A=0.0, Y=volts), VDD)


def test_net_held_to_both_rails_raises():
    devices = [nfet("MN", "Y", "A", "VGND"), pfet("MP", "Y", "B", "VPWR")]
    with pytest.raises(StudyError, match="VPWR and VGND are joined through the on devices MN, MP"):
        classify(devices, state(A=VDD, B=0.0, Y=1.6), VDD)


def test_held_net_on_the_wrong_side_raises():
    with pytest.raises(StudyError, match="Y is joined to the high rail through on devices but sits at 0.2 V"):
        classify(INVERTER, state(A=0.0, Y=0.2), VDD)


def test_rail_at_the_wrong_level_raises():
    with pytest.raises(StudyError, match="rail VPB is at 0 V"):
        classify(INVERTER, state(A=0.0, Y=VDD, VPB=0.0), VDD)


def test_driven_net_between_the_rails_raises():
    with pytest.raises(StudyError, match="A is held by a source at 1.6 V"):
        classify(INVERTER, state(A=1.6, Y=VDD), VDD, driven=["A"])


@pytest.mark.parametrize("vdd, band, message", [(0.0, 0.1, "supply"), (float("nan"), 0.1, "supply"),
                                                (VDD, 0.5, "band"), (VDD, 0.0, "band")])
def test_bad_supply_or_band_raises(vdd, band, message):
    with pytest.raises(StudyError, match=message):
        classify(INVERTER, state(A=0.0, Y=VDD), vdd, band)


def test_unknown_kind_and_repeated_name_raise():
    with pytest.raises(StudyError, match="kind 'x'"):
        classify([Device("MX", "x", "Y", "A", "VGND", "VNB", 0.42, 1.05, 1)], state(A=0.0, Y=VDD), VDD)
    with pytest.raises(StudyError, match="named twice"):
        classify([INVERTER[0], INVERTER[0]], state(A=0.0, Y=VDD), VDD)


# single-device currents

MIXED = [nfet("MN1", "a", "b", "VGND"), pfet("MPW", "a", "b", "VPWR", w=0.84), nfet("MN2", "c", "d", "VGND"),
         pfet("MP1", "a", "b", "VPWR"), nfet("MNS", "a", "b", "VGND", l=0.5)]


def test_single_currents_of_unequal_devices(tmp_path, rules, corners, settings):
    from oxscan import spice

    options = f"{spice.read_options()} {settings.dc_options}"
    column = end_column(rules)
    results = {}
    for corner in (corners[CORNER], HOT_CORNER):
        forward = single_currents(MIXED, corner, options, tmp_path / "forward", column)
        backward = single_currents(list(reversed(MIXED)), corner, options, tmp_path / "backward", column)
        print(f"test: {corner.name} {forward}")
        assert forward == backward
        results[corner.name] = forward
    cool, hot = results[CORNER], results[HOT_CORNER.name]

    # match the gate-length report's single devices
    assert cool["MN1"] == pytest.approx(0.1655e-12, rel=1e-3)
    assert hot["MN1"] == pytest.approx(8.672e-12, rel=1e-3)
    assert cool["MP1"] == pytest.approx(0.0001993e-12, rel=1e-3)
    assert cool["MNS"] == pytest.approx(3.576e-12, rel=1e-3)
    assert cool["MN1"] == cool["MN2"]
    assert hot["MPW"] > hot["MP1"] and cool["MPW"] > cool["MP1"]
    assert max(cool, key=cool.get) == "MNS" and min(cool, key=cool.get) == "MP1"


@pytest.mark.parametrize("devices, message", [
    ([], "no devices"),
    ([Device("MN", "n", "a", "b", "VGND", "VNB", 0.42, 1.05, 2)], "MN has 2 fingers"),
    ([Device("MX", "x", "a", "b", "VGND", "VNB", 0.42, 1.05, 1)], "kind 'x'"),
    ([nfet("MN", "a", "b", "VGND"), pfet("MN", "a", "b", "VPWR")], "named twice"),
])
def test_single_currents_refuse_bad_devices(tmp_path, corners, devices, message):
    with pytest.raises(StudyError, match=message):
        single_currents(devices, corners[CORNER], "gmin=1e-18", tmp_path, 0.285)
    assert not any(tmp_path.iterdir())
