"""Enable flip-flop model and datasheet checks"""

import copy
import dataclasses
import re
import subprocess

import pytest

from oxscan import sizing, tech
from oxscan.char import liberty
from oxscan.views import datasheet, verilog

CASE = tech.ROOT / "tests" / "cases" / "liberty" / "sedff_1_tt.lib"
CORNER = "tt_025C_3v30"
NAME = "oxscan__sedff_1"
NEXT_STATE = "(((SI & SE) | ((D & DE) & ~SE)) | ((IQ & ~DE) & ~SE))"


@pytest.fixture(scope="module")
def cell():
    return sizing.load()["sedff_1"]


@pytest.fixture(scope="module")
def library():
    return liberty.read(CASE)


def write_model(cell, library, settings):
    return verilog.model(cell, library, settings.specify_slew, settings.specify_load,
                         "tests/cases/liberty/sedff_1_tt.lib", verilog.check_slews(settings))


def write_page(cell, library, settings):
    return datasheet.page(cell, {CORNER: (CASE, library)}, settings, tech.load())


# Verilog model

def test_model_feeds_the_register_back(cell, library, settings):
    text = write_model(cell, library, settings)
    assert "module oxscan__sedff_1 (D, DE, SI, SE, CLK, Q);" in text
    assert f"  reg IQ;\n  always @(posedge CLK) IQ <= {NEXT_STATE};\n  assign Q = IQ;\n" in text
    assert f"(posedge CLK => (Q : {NEXT_STATE})) = (1.3215, 1.1962);" in text
    checks = re.findall(r"\$setuphold\(posedge CLK, (posedge|negedge) (\w+), \S+, \S+\);", text)
    print(f"test: {len(checks)} setup and hold checks")
    assert checks == [(edge, pin) for pin in ("D", "DE", "SI", "SE") for edge in ("posedge", "negedge")]
    assert "$setuphold(posedge CLK, negedge DE, 2.2226, -0.8691);" in text


def test_next_state_of_iqn_declares_it_before_the_register_is_clocked(cell, library, settings):
    inverted = dataclasses.replace(cell, flop=sizing.Flop("CLK", "(SI&SE) | (D&DE&!SE) | (!IQN&!DE&!SE)"))
    text = write_model(inverted, library, settings)
    assert "  reg IQ;\n  wire IQN = ~IQ;\n  always @(posedge CLK) IQ <= " in text


BENCH = """`timescale 1ns / 1ps
module bench;
  reg d, de, si, se, clk;
  wire q;
  oxscan__sedff_1 dut(.D(d), .DE(de), .SI(si), .SE(se), .CLK(clk), .Q(q));
  task clock(input reg se_level, input reg de_level, input reg d_level, input reg si_level);
    begin
      se = se_level; de = de_level; d = d_level; si = si_level;
      #10 clk = 1;
      #5 $display("Q %b", q);
      #5 clk = 0;
    end
  endtask
  initial begin
    clk = 0;
{steps}
    $finish;
  end
endmodule
"""

# SE, DE, D, SI and the level that Q must take
VECTORS = [(1, 0, 0, 1, 1), (0, 0, 0, 0, 1), (0, 1, 0, 1, 0), (0, 0, 1, 1, 0), (1, 1, 1, 0, 0), (0, 1, 1, 0, 1),
           (0, 0, 0, 0, 1), (1, 0, 1, 0, 0), (0, 0, 1, 1, 0)]


def test_model_holds_with_the_enable_off(tmp_path, cell, library, settings):
    (tmp_path / "cell.v").write_text(write_model(cell, library, settings))
    steps = "\n".join(f"    clock({se}, {de}, {d}, {si});" for se, de, d, si, _ in VECTORS)
    (tmp_path / "bench.v").write_text(BENCH.format(steps=steps))
    subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", "bench.vvp", "bench.v", "cell.v"], cwd=tmp_path,
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    found = re.findall(r"^Q (\S)$", result.stdout, re.M)
    assert len(found) == len(VECTORS), result.stdout
    for (se, de, d, si, wanted), level in zip(VECTORS, found):
        print(f"test: SE={se} DE={de} D={d} SI={si}: Q={level}")
        assert level == str(wanted)


# datasheet

def test_page_gives_the_function_as_a_table(cell, library, settings):
    text = write_page(cell, library, settings)
    section = text.split("Function\n--------\n")[1].split("Clock to output")[0]
    rows = re.findall(r"   \* - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (.+)\n", section)
    print(f"test: function table {rows}")
    assert rows == [("SE", "DE", "D", "SI", "Q after CLK rises"), ("0", "0", "x", "x", "held"),
                    ("0", "1", "0", "x", "0"), ("0", "1", "1", "x", "1"), ("1", "x", "x", "0", "0"),
                    ("1", "x", "x", "1", "1")]


def test_function_table_of_the_scan_flop_has_no_enable(library, settings):
    rows = datasheet.function_table(sizing.load()["sdff_1"])
    assert rows[rows.index("   * - SE"):rows.index("   * - SE") + 4] == ["   * - SE", "     - D", "     - SI",
                                                                           "     - Q after CLK rises"]
    assert "held" not in "\n".join(rows)


def test_function_table_of_an_inverted_output(cell):
    inverted = dataclasses.replace(cell, functions={"Q": "IQN"})
    rows = datasheet.function_table(inverted)
    text = "\n".join(rows)
    assert "   * - 0\n     - 1\n     - 0\n     - x\n     - 1\n" in text
    assert "     - held\n" in text


def test_function_of_both_states_fails(cell):
    with pytest.raises(datasheet.DatasheetError, match="output function IQ&IQN is neither IQ nor IQN"):
        datasheet.function_table(dataclasses.replace(cell, functions={"Q": "IQ&IQN"}))


def leakage_row(text):
    match = re.search(rf"\* - {CORNER}\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n     - (\S+)\n",
                      text.split("Leakage\n-------")[1])
    return match.groups()


def case_states(library):
    return {entry.get("when"): entry.number("value") for entry in library.one("cell", NAME).all("leakage_power")}


def test_page_gives_the_least_mean_and_worst_of_64_states(cell, library, settings):
    text = write_page(cell, library, settings)
    states = case_states(library)
    assert len(states) == 64
    least, worst = min(states, key=states.get), max(states, key=states.get)
    mean = library.one("cell", NAME).number("cell_leakage_power")
    print(f"test: least {least} {states[least]} pW, mean {mean} pW, worst {worst} {states[worst]} pW")
    assert mean == pytest.approx(sum(states.values()) / 64, rel=1e-5)
    assert "in each of the 64 states, which are the two stored values, the two levels of CLK and the 16 levels " \
           "of D, DE, SI and SE" in " ".join(text.split())
    assert leakage_row(text) == (datasheet.figure(states[least]), least, datasheet.figure(mean),
                                 datasheet.figure(states[worst]), worst)


@pytest.mark.parametrize("reverse", [False, True])
def test_swapped_extremes_in_either_order(cell, library, settings, reverse):
    states = case_states(library)
    least, worst = min(states, key=states.get), max(states, key=states.get)
    changed = copy.deepcopy(library)
    group = changed.one("cell", NAME)
    for entry in group.all("leakage_power"):
        if entry.get("when") == least:
            entry.group["value"] = states[worst]
        elif entry.get("when") == worst:
            entry.group["value"] = states[least]
    if reverse:
        group.group.groups = list(reversed(group.group.groups))
    row = leakage_row(write_page(cell, changed, settings))
    print(f"test: values of {least} and {worst} swapped, {'reversed' if reverse else 'as written'}: least {row[1]}, "
          f"worst {row[4]}")
    assert (row[1], row[4]) == (worst, least)


def without_state(library, when):
    changed = copy.deepcopy(library)
    group = changed.one("cell", NAME)
    group.group.groups = [entry for entry in group.group.groups
                          if entry.group_name != "leakage_power" or entry.get_attributes("when")[0].value != when]
    return changed


def test_page_with_a_state_missing_fails(cell, library, settings):
    changed = without_state(library, "!D&DE&SI&!SE&!CLK&Q")
    message = f"sedff_1 has 63 leakage_power groups with 63 different states at {CORNER}, not one for each of its 64"
    with pytest.raises(datasheet.DatasheetError, match=message):
        write_page(cell, changed, settings)


def test_page_with_a_state_twice_fails(cell, settings):
    text = CASE.read_text()
    first = re.search(r'when : "([^"]+)";', text)[1]
    changed = liberty.parse(text.replace(f'when : "{first}";', 'when : "D&DE&SI&SE&CLK&Q";', 1), CASE.name)
    with pytest.raises(datasheet.DatasheetError, match="64 leakage_power groups with 63 different states"):
        write_page(cell, changed, settings)


def test_page_with_a_garbled_leakage_value_fails(cell, settings):
    text = re.sub(r"(leakage_power \(\) \{[^}]*?value : )[^;]*;", r"\1 lots;", CASE.read_text(), count=1)
    changed = liberty.parse(text, CASE.name)
    message = f"^sedff_1_tt.lib: cell {NAME} leakage_power !D&!DE&!SI&!SE&!CLK&!Q: value 'lots' is not a number$"
    with pytest.raises(liberty.LibertyError, match=message):
        write_page(cell, changed, settings)
