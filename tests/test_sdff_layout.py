"""sdff_1 layout checks"""

import copy
import dataclasses

import pytest

from oxscan import sizing, spice, tech
from oxscan.cells import sdff
from oxscan.cells.template import new_layout
from oxscan.netlist import PREFIX
from oxscan.tech import RuleError

EXTRACTED = tech.ROOT / "build" / "extracted" / f"{PREFIX}sdff_1.spice"

# Clocking of the transient, in seconds
PERIOD = 40e-9
EDGE = 0.5e-9
STEP = 0.05e-9
MAX_POINTS = 20000

# (SE, D, SI) held through one clock cycle, and the Q that its rising edge must store
CYCLES = [
    ((0, 1, 0), 1),
    ((0, 0, 1), 0),
    ((1, 0, 1), 1),
    ((1, 1, 0), 0),
    ((0, 1, 0), 1),
    ((1, 1, 0), 0),
]


@pytest.fixture(scope="module")
def table(rules):
    return sizing.load(rules=rules)


def changed(table, change):
    cell = copy.deepcopy(table["sdff_1"])
    change(cell)
    return cell


def replace(cell, name, **values):
    cell.devices = [dataclasses.replace(device, **values) if device.name == name else device
                    for device in cell.devices]


def every_length(cell, l_um):
    cell.devices = [dataclasses.replace(device, l=l_um) for device in cell.devices]


def draw(rules, cell):
    return sdff.draw(new_layout(), rules, cell)


# refusals

def test_table_draws_at_its_sites(rules, table):
    cell = draw(rules, table["sdff_1"])
    print(f"test: sdff_1 drawn {cell.width / 1000:.2f} um wide in {cell.sites} sites")
    assert cell.sites == sdff.sites_needed(rules, 1.05) == table["sdff_1"].sites


def test_refuses_a_missing_device(rules, table):
    cell = changed(table, lambda cell: setattr(cell, "devices", [d for d in cell.devices if d.name != "MPQ"]))
    with pytest.raises(RuleError, match=r"sdff_1: the generator draws exactly .*'MPQ'"):
        draw(rules, cell)


def test_refuses_an_extra_device(rules, table):
    extra = dataclasses.replace(table["sdff_1"].devices[0], name="MNEXTRA")
    cell = changed(table, lambda cell: cell.devices.append(extra))
    with pytest.raises(RuleError, match="the generator draws exactly"):
        draw(rules, cell)


@pytest.mark.parametrize("name, terminal, net", [("MND", "gate", "SI"), ("MNSI", "gate", "D"),
                                                 ("MPTM", "gate", "clkn"), ("MNQ", "drain", "s2")])
def test_refuses_a_device_on_other_nets(rules, table, name, terminal, net):
    cell = changed(table, lambda cell: replace(cell, name, **{terminal: net}))
    with pytest.raises(RuleError, match=f"device {name} is drawn as"):
        draw(rules, cell)


@pytest.mark.parametrize("name, change, message", [
    ("MNQ", {"w": 0.5}, "every n device must have the same W"),
    ("MPCK", {"l": 1.1}, "one finger and the same L"),
    ("MNM", {"fingers": 2}, "one finger and the same L"),
])
def test_refuses_sizes_that_cannot_share_strips(rules, table, name, change, message):
    cell = changed(table, lambda cell: replace(cell, name, **change))
    with pytest.raises(RuleError, match=message):
        draw(rules, cell)


def test_length_limit_of_the_sites(rules, table):
    # 50 sites hold L = 1.07 um with 5 nm to spare at each edge; 1.075 um leaves too little
    fits = changed(table, lambda cell: every_length(cell, 1.07))
    print(f"test: L = 1.07 um needs {sdff.sites_needed(rules, 1.07)} sites")
    assert draw(rules, fits).sites == 50
    too_long = changed(table, lambda cell: every_length(cell, 1.075))
    with pytest.raises(RuleError, match=r"L = 1.075 um needs 51 sites, not 50 \(difftap.15a"):
        draw(rules, too_long)


# extracted netlist as a flip-flop

def levels(bits, vdd):
    """PWL points of an input that takes each cycle's bit shortly after the clock falls."""
    pairs = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        change = index * PERIOD + PERIOD / 8
        pairs += [(change, bits[index - 1] * vdd), (change + EDGE, bits[index] * vdd)]
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in pairs)


def flop_deck(corner, options):
    vdd = corner.vdd
    lines = spice.header(f"{PREFIX}sdff_1 extracted, clocked through {len(CYCLES)} cycles", corner, options,
                         generator="tests/test_sdff_layout.py")
    lines.append(f".include {EXTRACTED}")
    lines += [f"v_{port.lower()} {port.lower()} 0 {vdd if port in ('VPWR', 'VPB') else 0:g}"
              for port in sizing.SUPPLIES]
    lines.append(f"v_clk clk 0 pulse(0 {vdd:g} {PERIOD / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
                 f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
    for position, pin in enumerate(("se", "d", "si")):
        lines.append(f"v_{pin} {pin} 0 pwl({levels([inputs[position] for inputs, _ in CYCLES], vdd)})")
    lines += ["c_q q 0 5f", f"x_sdff d si se clk q vgnd vnb vpb vpwr {PREFIX}sdff_1"]

    # Q late in each high phase, and again just before the next rise, after the inputs have moved on
    end = len(CYCLES) * PERIOD
    lines += [".control", f"stop after {MAX_POINTS}", f"tran {STEP:.6g} {end:.6g} 0 {STEP:.6g}"]
    for index in range(len(CYCLES)):
        rise = index * PERIOD + PERIOD / 2
        lines.append(f"meas tran high{index} find v(q) at={rise + PERIOD * 3 / 8:.6g}")
        if index + 1 < len(CYCLES):
            lines.append(f"meas tran held{index} find v(q) at={rise + PERIOD - EDGE:.6g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_extracted_netlist_stores_d_or_si(tmp_path, corners):
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run signoff extract signoff/oxscan.toml")
    corner = corners["tt_025C_3v30"]
    output = spice.run("sdff_1 transient", tmp_path, flop_deck(corner, spice.read_options()))
    names = [f"high{index}" for index in range(len(CYCLES))] + [f"held{index}" for index in range(len(CYCLES) - 1)]
    values = spice.printed(output, names, "sdff_1 transient")
    for index, ((select, data, scan), stored) in enumerate(CYCLES):
        for name in (f"high{index}", f"held{index}"):
            if name not in values:
                continue
            print(f"test: SE={select} D={data} SI={scan}: {name} Q = {values[name]:.3f} V, expected {stored}")
            assert values[name] == pytest.approx(stored * corner.vdd, abs=0.1 * corner.vdd)
