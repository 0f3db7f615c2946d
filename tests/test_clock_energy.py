"""Flip-flop energy a cycle against OpenSTA's report_power"""

import re

import numpy as np
import pytest

from oxscan import sizing, spice, tech
from oxscan.char import liberty, settings as char_settings
from oxscan.studies import clock_energy
from oxscan.studies.clock_energy import ClockEnergyError, Comparison

FJ = 1e-15
CASES = tech.ROOT / "tests" / "cases" / "clock_energy"
LIB = tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib"
FLOPS = ("sdff_1", "edff_1", "sedff_1")


@pytest.fixture(scope="module")
def cells():
    return sizing.load(rules=tech.load())


@pytest.fixture(scope="module")
def bench(cells, tmp_path_factory):
    """J a cycle of each flip-flop and activity on the ngspice bench at tt_025C_3v30."""
    corner = spice.read_corners()["tt_025C_3v30"]
    settings, options = char_settings.load(), spice.read_options()
    folder = tmp_path_factory.mktemp("bench")
    found = {(name, activity): clock_energy.bench_energy(cells[name], corner, activity, options, settings,
                                                         folder=folder, log=lambda line: None)
             for name in FLOPS for activity in clock_energy.ACTIVITIES}
    for key, joules in found.items():
        print(f"test: bench {key} {joules / FJ:.2f} fJ a cycle")
    return found


def comparisons(cells, bench, lib, folder):
    return [Comparison(name, "tt_025C_3v30", activity, bench[name, activity],
                       clock_energy.tool_energy(cells[name], lib, activity, folder))
            for name in FLOPS for activity in clock_energy.ACTIVITIES]


def clock_tables(text, cell, edit):
    """The Liberty text with edit applied to the internal_power group of the cell's CLK pin."""
    start = text.index(f"cell (oxscan__{cell})")
    pin = text.index("pin (CLK)", start)
    group = text.index("internal_power ()", pin)
    end = text.index("\n      }\n", group) + len("\n      }\n")
    return text[:group] + edit(text[group:end]) + text[end:]


def doubled(group):
    return re.sub(r'values \("([^"]*)"\)',
                  lambda match: 'values ("' + ", ".join(f"{2 * float(value):.6g}" for value in
                                                          match.group(1).split(",")) + '")', group)


def no_fall(group):
    return re.sub(r"\s*fall_power \(pin_energy_\w+\) \{[^}]*\}", "", group)


# the comparison itself

@pytest.mark.parametrize("factor, kept", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_bound_is_ten_percent_either_way(factor, kept):
    one = Comparison("sdff_1", "tt_025C_3v30", "holding", 300 * FJ, 300 * FJ * factor)
    if kept:
        assert clock_energy.judged([one]) == [one]
    else:
        with pytest.raises(ClockEnergyError, match="sdff_1 holding at tt_025C_3v30: OpenSTA gives"):
            clock_energy.judged([one])


@pytest.mark.parametrize("order", [0, 1])
def test_a_miss_is_found_in_either_order(order):
    found = [Comparison("sdff_1", "tt", "holding", 300 * FJ, 301 * FJ),
             Comparison("sedff_1", "tt", "toggling", 400 * FJ, 300 * FJ)]
    if order:
        found.reverse()
    with pytest.raises(ClockEnergyError, match="sedff_1 toggling"):
        clock_energy.judged(found)


def test_no_comparison_or_no_bench_energy_is_refused():
    with pytest.raises(ClockEnergyError, match="no flip-flop"):
        clock_energy.judged([])
    with pytest.raises(ClockEnergyError, match="the bench gives 0"):
        clock_energy.judged([Comparison("sdff_1", "tt", "holding", 0.0, 1e-15)])


# report_power

def test_total_power_is_read_from_the_case():
    text = (CASES / "report_power.txt").read_text()
    assert clock_energy.total_power(text, "case") == pytest.approx(7.320169e-06)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^Total.*$", "", text, flags=re.M), "0 Total lines"),
    (lambda text: text + "Total 1 2 3 4\n", "2 Total lines"),
    (lambda text: re.sub(r"^(Total(?:\s+\S+){3}\s+)\S+", r"\1garbled", text, flags=re.M), "not a number"),
])
def test_a_report_without_one_readable_total_is_refused(edit, message):
    text = edit((CASES / "report_power.txt").read_text())
    with pytest.raises(ClockEnergyError, match=message):
        clock_energy.total_power(text, "case")


# the bench

def test_bench_refuses_q_at_the_wrong_level():
    time_values = np.linspace(0, clock_energy.CYCLES * clock_energy.PERIOD, 2001)
    table = {"time": time_values, "v(q)": np.full_like(time_values, 3.3), "i(v_vpwr)": np.zeros_like(time_values),
             "i(v_vpb)": np.zeros_like(time_values)}
    with pytest.raises(ClockEnergyError, match="Q is at 3.3 V at the end of cycle 3, not 0"):
        clock_energy.energy_per_cycle(table, 3.3, ["v(q)", "i(v_vpwr)", "i(v_vpb)"], "holding", "test")


def test_bench_refuses_a_run_cut_short():
    time_values = np.linspace(0, clock_energy.PERIOD, 101)
    table = {"time": time_values, "v(q)": np.zeros_like(time_values), "i(v_vpwr)": np.zeros_like(time_values),
             "i(v_vpb)": np.zeros_like(time_values)}
    with pytest.raises(ClockEnergyError, match="does not cover"):
        clock_energy.energy_per_cycle(table, 3.3, ["v(q)", "i(v_vpwr)", "i(v_vpb)"], "holding", "test")


def test_bench_energy_is_the_charge_over_whole_cycles():
    # a steady 1 uA from VPWR over every cycle is 3.3 V x 1 uA x 40 ns = 132 fJ a cycle
    time_values = np.linspace(0, clock_energy.CYCLES * clock_energy.PERIOD, 2001)
    table = {"time": time_values, "v(q)": np.zeros_like(time_values), "i(v_vpwr)": np.full_like(time_values, -1e-6),
             "i(v_vpb)": np.zeros_like(time_values)}
    joules = clock_energy.energy_per_cycle(table, 3.3, ["v(q)", "i(v_vpwr)", "i(v_vpb)"], "holding", "test")
    assert joules == pytest.approx(132 * FJ, rel=1e-6)


# the accounting of the committed Liberty and of two broken copies

def test_committed_liberty_sums_to_the_bench(cells, bench, tmp_path):
    found = comparisons(cells, bench, LIB, tmp_path)
    for one in found:
        print(f"test: {one.cell} Q {one.activity}: bench {one.bench / FJ:.2f} fJ, OpenSTA {one.tool / FJ:.2f} fJ, "
              f"{one.error:+.1%}")
    clock_energy.judged(found)


@pytest.mark.parametrize("edit, name", [(no_fall, "clock fall left out"), (doubled, "clock counted twice")])
def test_broken_clock_accounting_fails(cells, bench, tmp_path, edit, name):
    text = LIB.read_text()
    for cell in FLOPS:
        text = clock_tables(text, cell, edit)
    copy = tmp_path / LIB.name
    copy.write_text(text)
    found = comparisons(cells, bench, copy, tmp_path)
    for one in found:
        print(f"test: {name}, {one.cell} Q {one.activity}: {one.error:+.1%}")
    holding = [one for one in found if one.activity == "holding"]
    for one in holding:
        with pytest.raises(ClockEnergyError, match=f"{one.cell} holding"):
            clock_energy.judged([one])


def test_clock_cycle_of_the_committed_liberty(cells):
    library = liberty.read(LIB)
    for name in FLOPS:
        joules = clock_energy.clock_cycle(library, cells[name])
        print(f"test: {name} clock energy {joules / FJ:.2f} fJ a cycle")
        assert joules > 0


def test_clock_cycle_needs_one_group(cells):
    text = clock_tables(LIB.read_text(), "sdff_1", lambda group: group + group.replace(
        "internal_power () {", 'internal_power () {\n        when : "D";', 1))
    with pytest.raises(ClockEnergyError, match="2 when groups"):
        clock_energy.clock_cycle(liberty.parse(text, LIB.name), cells["sdff_1"])


# listed miss

@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss case:clock_energy_clock_slew")
def test_tool_reads_the_clock_table_at_the_bench_slew(cells, tmp_path, monkeypatch):
    # OpenSTA's ideal clock has a slew of zero, so the study's set_input_transition leaves the clock's figure where
    # it was, and the tool reads the CLK table extrapolated to a slew of zero whatever the bench's edges
    library, cell = liberty.read(LIB), cells["edff_1"]
    tool, table = {}, {}
    for slew in (0.1e-9, 1.2e-9):
        monkeypatch.setattr(clock_energy, "SLEW", slew)
        tool[slew] = clock_energy.tool_energy(cell, LIB, "holding", tmp_path / f"{slew / 1e-9:g}")
        table[slew] = clock_energy.clock_cycle(library, cell, slew)
    moved, expected = tool[1.2e-9] - tool[0.1e-9], table[1.2e-9] - table[0.1e-9]
    print(f"test: edff_1 held, OpenSTA {tool[0.1e-9] / FJ:.2f} fJ at 0.1 ns and {tool[1.2e-9] / FJ:.2f} fJ at 1.2 ns; "
          f"the CLK table moves by {expected / FJ:.2f} fJ")
    assert abs(moved / expected - 1) <= 0.1
