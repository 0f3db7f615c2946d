"""Flip-flop model and datasheet checks"""

import copy
import dataclasses
import re
import subprocess

import numpy as np
import pytest

from oxscan import sizing, tech
from oxscan.views import datasheet, verilog
from oxscan.char import liberty

CASE = tech.ROOT / "tests" / "cases" / "liberty" / "sdff_1_tt.lib"
CORNER = "tt_025C_3v30"
NAME = "oxscan__sdff_1"


@pytest.fixture(scope="module")
def cell():
    return sizing.load()["sdff_1"]


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASE)


def edited(text_edit):
    text = CASE.read_text()
    changed = text_edit(text)
    assert changed != text, "the edit left the case as it was"
    return liberty.parse(changed, CASE.name)


def write_model(cell, library, settings):
    source = "tests/cases/liberty/sdff_1_tt.lib"
    return verilog.model(cell, library, settings.specify_slew, settings.specify_load, source,
                         verilog.check_slews(settings))


def write_page(cell, library, settings):
    return datasheet.page(cell, {CORNER: (CASE, library)}, settings, tech.load())


def timing_of(library, pin, kind):
    pin_group = library.one("cell", NAME).one("pin", pin)
    found, = [timing for timing in pin_group.all("timing") if timing.get("timing_type") == kind]
    return found


def table_at(library, group, slew):
    """A constraint table's value with both slews at slew, read without the model's code."""
    template = library.one("lu_table_template", group.name)
    axes = 2 if "variable_2" in template.group else 1
    positions = [int(np.argmin(abs(template.values(f"index_{axis}")[0] - slew * 1e9))) for axis in range(1, axes + 1)]
    values = group.values()
    return values[tuple(positions)] if axes == 2 else values[0, positions[0]]


# Verilog model

def test_model_holds_the_state_and_function(cell, library, settings):
    text = write_model(cell, library, settings)
    assert "module oxscan__sdff_1 (D, SI, SE, CLK, Q);" in text
    assert "  reg IQ;\n" in text
    assert "  always @(posedge CLK) IQ <= ((D & ~SE) | (SI & SE));\n" in text
    assert "  assign Q = IQ;\n" in text
    assert "IQN" not in text
    print("test: register, next state and Q assignment found")


def test_flop_without_check_slews_fails(cell, library, settings):
    with pytest.raises(verilog.ModelError, match="sdff_1 is a flip-flop, and no slews were given for its timing"):
        verilog.model(cell, library, settings.specify_slew, settings.specify_load, "lib")


def test_inverted_output_declares_iqn(cell, library, settings):
    inverted = dataclasses.replace(cell, functions={"Q": "IQN"})
    text = write_model(inverted, library, settings)
    assert ("  reg IQ;\n  wire IQN = ~IQ;\n  always @(posedge CLK) IQ <= ((D & ~SE) | (SI & SE));\n"
            "  assign Q = IQN;\n") in text


def test_clock_to_output_is_the_stated_table_entry(cell, library, settings):
    text = write_model(cell, library, settings)
    assert "  // delays at input slew 0.1 ns and load 10 fF\n" in text
    match = re.search(r"\(posedge CLK => \(Q : \(\(D & ~SE\) \| \(SI & SE\)\)\)\) = \((\S+), (\S+)\);", text)
    assert match, text
    timing = timing_of(library, "Q", "rising_edge")
    for kind, written in zip(("cell_rise", "cell_fall"), match.groups()):
        slews, loads, values = liberty.table(library, timing.one(kind))
        i = int(np.argmin(abs(slews - settings.specify_slew)))
        j = int(np.argmin(abs(loads - settings.specify_load)))
        print(f"test: CLK to Q {kind} at {slews[i]:.3g} s and {loads[j]:.3g} F is {values[i, j]:.5g} s, "
              f"written {written}")
        assert float(written) == pytest.approx(values[i, j] * 1e9, abs=5e-5)


def test_setup_and_hold_are_the_stated_table_entries(cell, library, settings):
    text = write_model(cell, library, settings)
    assert "  // setup and hold at clock and data slew 0.3 ns\n" in text
    slew = verilog.check_slews(settings)[0]
    written = {(pin, edge): (float(setup), float(hold)) for edge, pin, setup, hold in
               re.findall(r"\$setuphold\(posedge CLK, (posedge|negedge) (\w+), (\S+), (\S+)\);", text)}
    assert set(written) == {(pin, edge) for pin in ("D", "SI", "SE") for edge in ("posedge", "negedge")}
    for (pin, edge), (setup, hold) in written.items():
        kind = "rise_constraint" if edge == "posedge" else "fall_constraint"
        wanted_setup = table_at(library, timing_of(library, pin, "setup_rising").one(kind), slew)
        wanted_hold = table_at(library, timing_of(library, pin, "hold_rising").one(kind), slew)
        print(f"test: {pin} {edge} setup {setup} (table {wanted_setup}), hold {hold} (table {wanted_hold})")
        assert setup == pytest.approx(wanted_setup, abs=5e-5)
        assert hold == pytest.approx(wanted_hold, abs=5e-5)


def test_negative_hold_is_written_with_its_sign(cell, library, settings):
    text = write_model(cell, library, settings)
    assert "$setuphold(posedge CLK, posedge D, 0.4520, -0.0620);" in text


def test_pulse_widths_are_the_stated_table_entries(cell, library, settings):
    text = write_model(cell, library, settings)
    assert "  // pulse width at clock slew 0.3 ns\n" in text
    timing = timing_of(library, "CLK", "min_pulse_width")
    for edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        match = re.search(rf"\$width\({edge} CLK, (\S+)\);", text)
        assert match, text
        wanted = table_at(library, timing.one(kind), verilog.check_slews(settings)[1])
        print(f"test: {edge} CLK width {match[1]} (table {wanted})")
        assert float(match[1]) == pytest.approx(wanted, abs=5e-5)


BENCH = """`timescale 1ns / 1ps
module bench;
  reg d, si, se, clk;
  wire q;
  oxscan__sdff_1 dut(.D(d), .SI(si), .SE(se), .CLK(clk), .Q(q));
  task clock(input reg se_level, input reg d_level, input reg si_level);
    begin
      se = se_level; d = d_level; si = si_level;
      #5 clk = 1;
      #{early} $display("BEFORE %b", q);
      #{late} $display("AFTER %b", q);
      #1 clk = 0;
      #3;
    end
  endtask
  initial begin
    clk = 0;
    #5;
{steps}
    $finish;
  end
endmodule
"""

# SE, D, SI and the level that Q must take
VECTORS = [(0, 1, 0, 1), (0, 0, 1, 0), (1, 0, 1, 1), (1, 1, 0, 0), (0, 1, 1, 1), (1, 1, 1, 1), (0, 0, 0, 0),
           (1, 0, 0, 0)]


def test_model_clocks_d_and_si_through(tmp_path, cell, library, settings):
    (tmp_path / "cell.v").write_text(write_model(cell, library, settings))
    steps = "\n".join(f"    clock({se}, {d}, {si});" for se, d, si, _ in VECTORS)
    # Sample Q just after CLK rises, before either delay, and again after both.
    (tmp_path / "bench.v").write_text(BENCH.format(early=0.5, late=2.5, steps=steps))
    subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", "bench.vvp", "bench.v", "cell.v"], cwd=tmp_path,
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    before = re.findall(r"^BEFORE (\S)$", result.stdout, re.M)
    after = re.findall(r"^AFTER (\S)$", result.stdout, re.M)
    assert len(before) == len(after) == len(VECTORS), result.stdout
    previous = "x"
    for (se, d, si, wanted), early, late in zip(VECTORS, before, after):
        print(f"test: SE={se} D={d} SI={si}: Q={early} 0.5 ns after CLK rises, Q={late} 3 ns after")
        assert early == previous
        assert late == str(wanted)
        previous = late


def test_model_compiles_without_specify(tmp_path, cell, library, settings):
    (tmp_path / "cell.v").write_text(write_model(cell, library, settings))
    result = subprocess.run(["iverilog", "-g2005", "-o", "cell.vvp", "cell.v"], cwd=tmp_path, capture_output=True,
                            text=True)
    print(f"test: iverilog -g2005 returned {result.returncode}")
    assert result.returncode == 0, result.stderr


# broken Liberty

def without_timing(library, pin, kind):
    changed = copy.deepcopy(library)
    pin_group = changed.one("cell", NAME).one("pin", pin)
    pin_group.group.groups = [group for group in pin_group.group.groups
                              if not (group.group_name == "timing" and group.get("timing_type") == kind)]
    return changed


def without_table(library, pin, kind, table):
    changed = copy.deepcopy(library)
    timing = timing_of(changed, pin, kind)
    timing.group.groups = [group for group in timing.group.groups if group.group_name != table]
    return changed


@pytest.mark.parametrize("pin, kind", [("D", "setup_rising"), ("SE", "hold_rising"), ("CLK", "min_pulse_width")])
def test_missing_timing_group_fails(cell, library, settings, pin, kind):
    changed = without_timing(library, pin, kind)
    message = f"sdff_1 pin {pin} holds 0 {kind} timing groups to CLK, not one"
    print(f"test: {kind} of {pin} removed")
    with pytest.raises(verilog.ModelError, match=message):
        write_model(cell, changed, settings)
    with pytest.raises(datasheet.DatasheetError, match=f"{message} at {CORNER}"):
        write_page(cell, changed, settings)


def test_missing_setup_table_fails(cell, library, settings):
    changed = without_table(library, "SI", "setup_rising", "fall_constraint")
    message = "sdff_1 pin SI setup_rising holds 0 fall_constraint tables, not one"
    print("test: fall_constraint of the SI setup removed")
    with pytest.raises(verilog.ModelError, match=message):
        write_model(cell, changed, settings)
    with pytest.raises(datasheet.DatasheetError, match=message):
        write_page(cell, changed, settings)


@pytest.mark.parametrize("row, pin, kind", [
    ('"0.417, 0.452, 0.732"', "D", "setup_rising"),
    ('"0.126, 0.118, 0.054"', "SE", "hold_rising"),
    ('"0.947, 0.968, 1.403"', "CLK", "min_pulse_width"),
])
def test_garbled_constraint_value_fails(cell, settings, row, pin, kind):
    assert CASE.read_text().count(row) == 1
    garbled = row.split(", ")
    garbled[1] = "0.4x5"
    changed = edited(lambda text: text.replace(row, ", ".join(garbled), 1))
    print(f"test: {row} of {pin} {kind} written as {', '.join(garbled)}")
    message = (f"sdff_1 pin {pin} {kind}: sdff_1_tt.lib: cell {NAME} pin {pin} timing CLK {kind} .*: values holds "
               "a value that is not a number")
    with pytest.raises(verilog.ModelError, match=message):
        write_model(cell, changed, settings)
    with pytest.raises(datasheet.DatasheetError, match=message):
        write_page(cell, changed, settings)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_constraint_that_is_not_finite_fails(cell, settings, word):
    changed = edited(lambda text: text.replace('"0.417, 0.452, 0.732"', f'"0.417, {word}, 0.732"', 1))
    with pytest.raises(verilog.ModelError, match="sdff_1 pin D setup_rising: rise_constraint holds a value that is"):
        write_model(cell, changed, settings)


def test_constraint_off_the_grid_fails(cell, settings):
    changed = edited(lambda text: text.replace('index_2 ("0.02, 0.3, 3.2")', 'index_2 ("0.02, 0.31, 3.2")', 1))
    with pytest.raises(verilog.ModelError, match="sdff_1 pin D setup_rising: rise_constraint has no entry at 0.3 ns"):
        write_model(cell, changed, settings)


def test_constraint_over_a_load_fails(cell, settings):
    changed = edited(lambda text: text.replace("variable_2 : constrained_pin_transition;",
                                               "variable_2 : total_output_net_capacitance;", 1))
    with pytest.raises(verilog.ModelError, match="is over total_output_net_capacitance, which is not a slew"):
        write_model(cell, changed, settings)


def test_pulse_table_of_the_wrong_size_fails(cell, settings):
    changed = edited(lambda text: text.replace('"1.082, 1.114, 1.618"', '"1.082, 1.114"', 1))
    message = ("sdff_1 pin CLK min_pulse_width: sdff_1_tt.lib: cell oxscan__sdff_1 pin CLK timing CLK min_pulse_width "
               "rise_constraint pulse_sdff_1 holds 1 x 2 values for a 3 template")
    with pytest.raises(verilog.ModelError, match=message):
        write_model(cell, changed, settings)


def test_falling_edge_output_arc_fails(cell, settings):
    changed = edited(lambda text: text.replace("timing_type : rising_edge;", "timing_type : falling_edge;", 1))
    with pytest.raises(verilog.ModelError, match="sdff_1 CLK to Q: timing_type falling_edge is not known here"):
        write_model(cell, changed, settings)


# datasheet

def test_page_figures_come_from_the_case(cell, library, settings):
    text = write_page(cell, library, settings)
    assert text.startswith(".. Generated by python3 -m oxscan.views.datasheet from tests/cases/liberty/sdff_1_tt.lib")
    assert "stores (D&!SE) | (SI&SE) as its state IQ when CLK rises, and gives Q = IQ" in text
    group = library.one("cell", NAME)
    for pin in ("D", "SI", "SE", "CLK"):
        assert datasheet.figure(group.one("pin", pin).number("capacitance") * 1e3) in text
    arcs = re.search(r"\* - tt_025C_3v30\n     - (\S+)\n     - (\S+)\n", text.split("Clock to output")[1])
    assert arcs.groups() == ("1.413", "1.358")
    for pin in ("D", "SI", "SE"):
        figures = [datasheet.nanoseconds(table_at(library, timing_of(library, pin, kind).one(table),
                                                  verilog.check_slews(settings)[0]))
                   for kind in ("setup_rising", "hold_rising") for table in ("rise_constraint", "fall_constraint")]
        row = f"   * - {CORNER}\n     - {pin}\n" + "".join(f"     - {figure}\n" for figure in figures)
        print(f"test: {pin} setup and hold {figures}")
        assert row in text
    assert f"   * - {CORNER}\n     - 1.114\n     - 0.968\n" in text
    assert datasheet.figure(group.number("cell_leakage_power")) in text


def leakage_row(text):
    match = re.search(rf"\* - {CORNER}\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n",
                      text.split("Leakage\n-------")[1])
    return match.groups()


def case_states(library):
    return {entry.get("when"): entry.number("value") for entry in library.one("cell", NAME).all("leakage_power")}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_and_worst_leakage_in_either_order(cell, library, settings, reverse):
    changed = copy.deepcopy(library)
    group = changed.one("cell", NAME)
    if reverse:
        group.group.groups = list(reversed(group.group.groups))
    states = case_states(library)
    least, worst = min(states, key=states.get), max(states, key=states.get)
    print(f"test: 32 states {'reversed' if reverse else 'as written'}, least {least}, worst {worst}")
    row = leakage_row(write_page(cell, changed, settings))
    assert row == (datasheet.figure(states[least]), least, datasheet.figure(group.number("cell_leakage_power")),
                   datasheet.figure(states[worst]), worst)


def test_swapped_extremes_swap_the_named_states(cell, library, settings):
    states = case_states(library)
    least, worst = min(states, key=states.get), max(states, key=states.get)
    changed = copy.deepcopy(library)
    for entry in changed.one("cell", NAME).all("leakage_power"):
        if entry.get("when") == least:
            entry.group["value"] = states[worst]
        elif entry.get("when") == worst:
            entry.group["value"] = states[least]
    row = leakage_row(write_page(cell, changed, settings))
    print(f"test: values of {least} and {worst} swapped, page names {row[1]} least and {row[4]} worst")
    assert (row[1], row[4]) == (worst, least)


def test_page_fails_without_leakage(cell, library, settings):
    changed = copy.deepcopy(library)
    group = changed.one("cell", NAME)
    group.group.groups = [entry for entry in group.group.groups if entry.group_name != "leakage_power"]
    with pytest.raises(datasheet.DatasheetError, match=f"sdff_1 has no leakage_power groups at {CORNER}"):
        write_page(cell, changed, settings)
