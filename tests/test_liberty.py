"""Liberty reader and writer checks"""

import math
import re
import time

import numpy as np
import pytest

from oxscan import sizing, spice, tech
from oxscan.char import liberty
from oxscan.char.common import ArcTables, CellResult
from oxscan.char.liberty import LibertyError

TT = spice.Corner("tt_025C_3v30", "tt", 3.3, 25)
GENERATOR = "tests/test_liberty.py"

SMALL = r"""/* hand-written library
   for the reader */
library (nokit_lib) {
  time_unit : "1ns";  // delays in ns
  capacitive_load_unit (1, pf);
  lu_table_template (timing_small) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.001, 0.004");
  }
  power_lut_template (energy_small) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.001, 0.004");
  }
  cell (oxscan__inv_1) {
    area : 7.8144;
    // one pin is enough
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (timing_small) {
          values ( \
            "0.12, 0.2", \
            "0.25, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_small) {
          values ("0.011, 0.024", "0.013, 0.026");
        }
      }
    }
  }
}
"""


@pytest.fixture(scope="module")
def small():
    return liberty.parse(SMALL, "small.lib")


def garbled(old, new):
    assert SMALL.count(old) == 1, old
    return SMALL.replace(old, new)


# reader

CELL_RISE = "small.lib: cell oxscan__inv_1 pin Y timing A cell_rise timing_small"


def test_parse_groups_and_attributes(small):
    assert (small.kind, small.name) == ("library", "nokit_lib")
    assert small.get("time_unit") == "1ns"
    assert small.group.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    cell = small.one("cell", "oxscan__inv_1")
    assert cell.number("area") == pytest.approx(7.8144)
    pin = cell.one("pin", "Y")
    assert pin.get("function") == "!A"
    assert [group.name for group in cell.all("pin")] == ["Y"]
    timing = pin.one("timing")
    assert timing.name == ""
    assert timing.get("related_pin") == "A"
    assert timing.get("timing_sense") == "negative_unate"
    assert timing.get("timing_type", "combinational") == "combinational"
    assert timing.one("cell_rise").where == CELL_RISE
    print(f"liberty: read {timing.where}")


def test_comments_are_dropped(small):
    assert [attribute.name for attribute in small.group.attributes] == ["time_unit", "capacitive_load_unit"]
    assert [attribute.name for attribute in small.one("cell").group.attributes] == ["area"]


def test_delay_table_in_seconds(small):
    timing = small.one("cell").one("pin", "Y").one("timing")
    slews, loads, values = liberty.table(small, timing.one("cell_rise"))
    np.testing.assert_allclose(slews, [0.1e-9, 0.4e-9])
    np.testing.assert_allclose(loads, [1e-15, 4e-15])
    np.testing.assert_allclose(values, [[0.12e-9, 0.2e-9], [0.25e-9, 0.35e-9]])


def test_power_table_in_joules(small):
    power = small.one("cell").one("pin", "Y").one("internal_power")
    assert power.get("related_pin") == "A"
    slews, loads, values = liberty.table(small, power.one("rise_power"))
    np.testing.assert_allclose(slews, [0.1e-9, 0.4e-9])
    np.testing.assert_allclose(values, [[0.011e-12, 0.024e-12], [0.013e-12, 0.026e-12]])


def test_group_lookups_that_fail(small):
    cell = small.one("cell")
    with pytest.raises(LibertyError, match="^small.lib: library nokit_lib holds 0 groups cell nokit, not one$"):
        small.one("cell", "nokit")
    with pytest.raises(LibertyError, match="^small.lib: cell oxscan__inv_1 has no cell_leakage_power$"):
        cell.get("cell_leakage_power")
    with pytest.raises(LibertyError, match="^small.lib: cell oxscan__inv_1 pin Y: direction 'output' is not a number$"):
        cell.one("pin").number("direction")
    with pytest.raises(LibertyError, match="^small.lib: cell oxscan__inv_1 holds 0 values"):
        cell.values()
    with pytest.raises(LibertyError, match="^small.lib: library nokit_lib: capacitive_load_unit is not one simple"):
        small.get("capacitive_load_unit")


def test_missing_table_raises(small):
    timing = small.one("cell").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="^small.lib: cell oxscan__inv_1 pin Y timing A holds 0 groups cell_fall, "
                                           "not one$"):
        liberty.table(small, timing.one("cell_fall"))


def test_two_cells_are_not_one():
    library = liberty.parse(garbled("  cell (oxscan__inv_1) {", "  cell (oxscan__tap) {\n  }\n  cell (oxscan__inv_1) {"),
                            "small.lib")
    assert [cell.name for cell in library.all("cell")] == ["oxscan__tap", "oxscan__inv_1"]
    assert library.one("cell", "oxscan__tap").group.attributes == []
    with pytest.raises(LibertyError, match="^small.lib: library nokit_lib holds 2 groups cell, not one$"):
        library.one("cell")


def test_read_names_the_file(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL)
    assert liberty.read(path).name == "nokit_lib"
    path.write_text(garbled("      direction : output;", "      direction output;"))
    with pytest.raises(LibertyError, match="^small.lib line 22 in cell oxscan__inv_1 pin Y: "):
        liberty.read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib cannot be read"):
        liberty.read(tmp_path / "nokit.lib")


# Listed miss case:liberty_semicolon in signoff/pending. liberty-parser takes the semicolon after a simple
# attribute as optional and reads the value without it, where the project's own parser refused the file.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss case:liberty_semicolon")
@pytest.mark.parametrize("old, new, message", [
    ("    area : 7.8144;", "    area : 7.8144", "area"),
    ('  time_unit : "1ns";', '  time_unit : "1ns"', "time_unit"),
])
def test_missing_semicolon_raises(old, new, message):
    try:
        library = liberty.parse(garbled(old, new), "small.lib")
    except LibertyError as error:
        assert message in str(error)
        return
    group = library if message == "time_unit" else library.one("cell")
    print(f"liberty: {message} without its semicolon reads {group.get(message)!r}")
    raise AssertionError(f"a Liberty file whose {message} has no semicolon was read")


@pytest.mark.parametrize("text, message", [
    (SMALL.rstrip()[:-1], " line 42 in library nokit_lib: expected '(' or ':', found the end"),
    (garbled("  cell (oxscan__inv_1) {", "  cell (oxscan__inv_1 {"),
     " line 18 in library nokit_lib: expected ',', found '{' at 'cell (oxscan__inv_1 {'"),
    (garbled("      direction : output;", "      direction output;"),
     " line 22 in cell oxscan__inv_1 pin Y: expected '(' or ':', found 'output' at 'direction output;'"),
    (garbled('      function : "!A";', '      function : "!A;'),
     " line 25 in cell oxscan__inv_1 pin Y: expected '(' or ':', found ';' at 'related_pin : \"A\";'"),
    (garbled("        timing_sense : negative_unate;", "        timing_sense :"),
     " line 27 in cell oxscan__inv_1 pin Y timing A: expected '(' or ':', found 'timing_small' at "
     "'cell_rise (timing_small) {'"),
    (garbled('          values ("0.011, 0.024", "0.013, 0.026");', '          values ("0.011, 0.024", "0.013'),
     " line 43 in cell oxscan__inv_1 pin Y internal_power A rise_power energy_small: the file ends inside a "
     "statement"),
    (garbled("    pin (Y) {", "    pin (Y[1:2:3]) {"),
     " line 21 in cell oxscan__inv_1: Invalid bus pins: ['1', '2', '3'] at 'pin (Y[1:2:3]) {'"),
    (SMALL + "}\n", " line 44 in the text after the library group: expected '(' or ':', found the end"),
    (SMALL + "cell (oxscan__tap) {\n}\n", ": text after the library group, starting with cell oxscan__tap"),
    ("cell (oxscan__tap) {\n  area : 1.9536;\n}\n", ": the top group is cell oxscan__tap, not library"),
    ("", " line 1 in the text before the library group: expected '(' or ':', found the end"),
])
def test_garbled_text_raises(text, message):
    with pytest.raises(LibertyError, match="^" + re.escape("small.lib" + message) + "$") as raised:
        liberty.parse(text, "small.lib")
    print(f"liberty: {raised.value}")


@pytest.mark.parametrize("old, new, message", [
    ('"0.25, 0.35"', '"0.25, fast"', ": values holds a value that is not a number in '0.25, fast'$"),
    ('"0.25, 0.35"', '"0.25, "', ": values holds a value that is not a number in '0.25, '$"),
    ('"0.25, 0.35"', '"0.25"', ": values has rows of different lengths$"),
    ('"0.12, 0.2", \\\n            "0.25, 0.35"', '"0.12, 0.2, 0.3", \\\n            "0.25, 0.35, 0.45"',
     " holds 2 x 3 values for a 2 x 2 template$"),
    ('"0.12, 0.2", \\\n            "0.25, 0.35"', '"0.12, 0.2"', " holds 1 x 2 values for a 2 x 2 template$"),
])
def test_garbled_table_raises(old, new, message):
    library = liberty.parse(garbled(old, new), "small.lib")
    timing = library.one("cell").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="^" + re.escape(CELL_RISE) + message) as raised:
        liberty.table(library, timing.one("cell_rise"))
    print(f"liberty: {raised.value}")


def test_missing_template_raises():
    library = liberty.parse(garbled("cell_rise (timing_small)", "cell_rise (timing_nokit)"), "small.lib")
    timing = library.one("cell").one("pin", "Y").one("timing")
    with pytest.raises(LibertyError, match="^small.lib: cell oxscan__inv_1 pin Y timing A cell_rise timing_nokit: the "
                                           "library holds 0 groups lu_table_template timing_nokit, not one$"):
        liberty.table(library, timing.one("cell_rise"))


def test_shipped_library_reads():
    start = time.perf_counter()
    library = liberty.read(tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib")
    print(f"liberty: read oxscan__tt_025C_3v30.lib in {time.perf_counter() - start:.3f} s")
    timing = library.one("cell", "oxscan__inv_1").one("pin", "Y").one("timing")
    slews, loads, values = liberty.table(library, timing.one("cell_rise"))
    assert values.shape == (14, 12)
    assert slews[-1] == pytest.approx(3.2e-9)
    assert loads[-1] == pytest.approx(35e-15)
    print(f"liberty: shipped inv_1 cell_rise {values.min() * 1e12:.0f} to {values.max() * 1e12:.0f} ps")


# writer

@pytest.fixture(scope="module")
def cells(rules):
    table = sizing.load(rules=rules)
    return table["tap"], table["inv_1"]


def grid(slews, loads, start, step):
    """A table that rises along both axes, in the unit of start."""
    rows = np.arange(len(slews))[:, None]
    columns = np.arange(len(loads))[None, :]
    return start + step * (rows * 0.5 + columns * 0.25)


def inverter_result(cell, slews, loads):
    tables = ArcTables("A", "Y", "negative_unate")
    tables.delay = {"rise": grid(slews, loads, 0.12e-9, 0.04e-9), "fall": grid(slews, loads, 0.06e-9, 0.02e-9)}
    tables.transition = {"rise": grid(slews, loads, 0.11e-9, 0.05e-9), "fall": grid(slews, loads, 0.04e-9, 0.03e-9)}
    tables.energy = {"rise": grid(slews, loads, 0.021e-12, 0.002e-12), "fall": grid(slews, loads, -0.004e-12, 0.001e-12)}
    return CellResult(cell, TT, tuple(slews), tuple(loads), capacitance={"A": (3.76e-15, 3.74e-15)}, arcs=[tables],
                      leakage=[({"A": 0}, 12.5e-12), ({"A": 1}, 0.25e-12)])


def rendered(cells, settings, rules, result):
    text = liberty.render(TT, list(cells), {("inv_1", TT.name): result}, settings, rules, GENERATOR)
    return text, liberty.parse(text, "rendered.lib")


@pytest.fixture(scope="module", params=["small", "full"])
def written(request, cells, settings, rules):
    if request.param == "small":
        slews, loads = (0.1e-9, 0.4e-9), (1e-15, 4e-15)
    else:
        slews, loads = settings.cell_slews("inv_1"), settings.cell_loads("inv_1")
    result = inverter_result(cells[1], slews, loads)
    text, library = rendered(cells, settings, rules, result)
    print(f"liberty: {request.param} tables render to {len(text.splitlines())} lines")
    return result, library


def test_library_header(written, settings):
    _, library = written
    assert library.name == "oxscan__tt_025C_3v30"
    assert library.get("default_operating_conditions") == "tt_025C_3v30"
    assert library.number("nom_voltage") == pytest.approx(3.3)
    assert library.number("slew_lower_threshold_pct_rise") == 20
    assert library.number("slew_upper_threshold_pct_fall") == 80
    assert library.number("input_threshold_pct_rise") == 50
    assert library.number("default_max_transition") == pytest.approx(settings.max_slew / 1e-9)
    maps = {args[0]: float(args[1]) for args in library.group.get_attributes("voltage_map")}
    assert maps == {"VPWR": 3.3, "VGND": 0.0, "VPB": 3.3, "VNB": 0.0}


def test_areas(written, cells):
    _, library = written
    for cell in cells:
        area = library.one("cell", f"oxscan__{cell.name}").number("area")
        assert area == pytest.approx(cell.sites * 0.48 * 4.07)
    assert library.one("cell", "oxscan__inv_1").number("area") == pytest.approx(7.8144)


def test_leakage(written):
    _, library = written
    cell = library.one("cell", "oxscan__inv_1")
    states = {group.get("when"): group.number("value") for group in cell.all("leakage_power")}
    assert states == {"!A": pytest.approx(12.5), "A": pytest.approx(0.25)}
    assert cell.number("cell_leakage_power") == pytest.approx((12.5 + 0.25) / 2)


def test_pins(written):
    result, library = written
    cell = library.one("cell", "oxscan__inv_1")
    assert [pin.name for pin in cell.all("pin")] == ["A", "Y"]
    pin = cell.one("pin", "A")
    assert pin.get("direction") == "input"
    assert pin.number("capacitance") == pytest.approx(0.00375)
    assert pin.number("rise_capacitance") == pytest.approx(0.00376)
    assert pin.number("fall_capacitance") == pytest.approx(0.00374)
    output = cell.one("pin", "Y")
    assert output.get("direction") == "output"
    assert output.get("function") == "!A"
    assert output.number("max_capacitance") == pytest.approx(result.loads[-1] / 1e-12)
    assert [group.get("voltage_name") for group in cell.all("pg_pin")] == ["VPWR", "VGND", "VPB", "VNB"]


def test_delay_tables_come_back(written):
    result, library = written
    tables = result.arcs[0]
    timing = library.one("cell", "oxscan__inv_1").one("pin", "Y").one("timing")
    assert timing.get("related_pin") == "A"
    assert timing.get("timing_sense") == "negative_unate"
    assert timing.get("timing_type") == "combinational"
    for kind, source, edge in (("cell_rise", tables.delay, "rise"), ("cell_fall", tables.delay, "fall"),
                               ("rise_transition", tables.transition, "rise"),
                               ("fall_transition", tables.transition, "fall")):
        slews, loads, values = liberty.table(library, timing.one(kind))
        np.testing.assert_allclose(slews, result.slews, rtol=1e-9)
        np.testing.assert_allclose(loads, result.loads, rtol=1e-9)
        np.testing.assert_allclose(values, source[edge], rtol=1e-9)


def test_energy_tables_come_back(written):
    result, library = written
    tables = result.arcs[0]
    power = library.one("cell", "oxscan__inv_1").one("pin", "Y").one("internal_power")
    assert power.get("related_pin") == "A"
    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        _, _, values = liberty.table(library, power.one(kind))
        np.testing.assert_allclose(values, tables.energy[edge], rtol=1e-9, atol=1e-24)


def test_tap_has_supplies_only(written):
    _, library = written
    tap = library.one("cell", "oxscan__tap")
    pg_pins = {group.name: group.get("pg_type") for group in tap.all("pg_pin")}
    assert pg_pins == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert tap.all("pin") == []
    assert "cell_leakage_power" not in tap.group
    assert tap.number("area") == pytest.approx(1.9536)


def test_untimed_cell_gets_no_template(written):
    _, library = written
    assert [group.name for group in library.all("lu_table_template")] == ["timing_inv_1"]
    assert [group.name for group in library.all("power_lut_template")] == ["energy_inv_1"]


def test_six_figures_survive(cells, settings, rules):
    slews, loads = (0.1e-9, 0.4e-9), (1e-15, 4e-15)
    result = inverter_result(cells[1], slews, loads)
    result.arcs[0].delay["rise"] = np.array([[0.123456e-9, 0.234567e-9], [1.23456e-9, 12.3456e-9]])
    _, library = rendered(cells, settings, rules, result)
    timing = library.one("cell", "oxscan__inv_1").one("pin", "Y").one("timing")
    _, _, values = liberty.table(library, timing.one("cell_rise"))
    np.testing.assert_allclose(values, result.arcs[0].delay["rise"], rtol=1e-9)


@pytest.mark.parametrize("spoil", ["delay", "energy", "leakage", "capacitance"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_bad_value_refuses_to_render(cells, settings, rules, spoil, bad):
    result = inverter_result(cells[1], (0.1e-9, 0.4e-9), (1e-15, 4e-15))
    if spoil == "delay":
        result.arcs[0].delay["fall"][1, 0] = bad
    elif spoil == "energy":
        result.arcs[0].energy["rise"][0, 1] = bad
    elif spoil == "leakage":
        result.leakage[1] = ({"A": 1}, bad)
    else:
        result.capacitance["A"] = (bad, 3.74e-15)
    with pytest.raises(LibertyError, match="cannot go into a Liberty file"):
        liberty.render(TT, list(cells), {("inv_1", TT.name): result}, settings, rules, GENERATOR)


def test_number_text():
    assert liberty.number(7.8144) == "7.8144"
    assert liberty.number(0.0) == "0"
    assert liberty.number(1.234567891) == "1.23457"
    assert liberty.row_text([0.1e-9, 0.25e-9], 1e-9) == "0.1, 0.25"


# flip-flop writer

CONSTRAINT_SLEWS = (0.02e-9, 0.3e-9, 3.2e-9)


def flop_result(cell, slews, loads):
    """A flip-flop's tables, with negative holds and each table distinct, in s, F and J."""
    from oxscan.char.common import ConstraintTables

    clock = ArcTables("CLK", "Q", "non_unate", kind="rising_edge")
    clock.delay = {"rise": grid(slews, loads, 1.27e-9, 0.1e-9), "fall": grid(slews, loads, 1.41e-9, 0.08e-9)}
    clock.transition = {"rise": grid(slews, loads, 0.16e-9, 0.3e-9), "fall": grid(slews, loads, 0.1e-9, 0.2e-9)}
    clock.energy = {"rise": grid(slews, loads, 0.134e-12, 0.001e-12), "fall": grid(slews, loads, 0.12e-12, 0.001e-12)}
    result = CellResult(cell, TT, tuple(slews), tuple(loads), arcs=[clock], constraint_slews=CONSTRAINT_SLEWS,
                        pulse_slews=CONSTRAINT_SLEWS)
    result.capacitance = {pin: (2.7e-15 + 0.1e-15 * index, 2.6e-15 + 0.1e-15 * index)
                          for index, pin in enumerate(cell.inputs)}
    for index, pin in enumerate(cell.data_inputs):
        for kind, start in (("setup", 0.9e-9), ("hold", -0.5e-9)):
            values = {"rise": grid(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, start + 0.01e-9 * index, 0.1e-9),
                      "fall": grid(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, start + 0.3e-9, -0.05e-9)}
            result.constraints.append(ConstraintTables(pin, kind, "CLK", values))
    result.pulses = {"rise": np.array([0.63e-9, 0.64e-9, 2.96e-9]), "fall": np.array([1.31e-9, 1.32e-9, 3.39e-9])}
    names = [*cell.inputs, "Q"]
    result.leakage = [(dict(zip(names, map(int, f"{state:0{len(names)}b}"))), (1 + state) * 0.1e-12)
                      for state in range(2 ** len(names))]
    return result


@pytest.fixture(scope="module")
def flop_written(rules, settings):
    table = sizing.load(rules=rules)
    cells = [table["tap"], table["inv_1"], table["sdff_1"]]
    slews, loads = (0.1e-9, 0.4e-9, 1.6e-9), (1e-15, 4e-15, 35e-15)
    results = {("inv_1", TT.name): inverter_result(table["inv_1"], slews[:2], loads[:2]),
               ("sdff_1", TT.name): flop_result(table["sdff_1"], slews, loads)}
    text = liberty.render(TT, cells, results, settings, rules, GENERATOR)
    print(f"liberty: sdff_1 renders to {len(text.splitlines())} lines")
    return results, text, liberty.parse(text, "flop.lib")


def test_flop_templates(flop_written):
    _, _, library = flop_written
    assert [group.name for group in library.all("lu_table_template")] == [
        "timing_inv_1", "timing_sdff_1", "constraint_sdff_1", "pulse_sdff_1"]
    constraint = library.one("lu_table_template", "constraint_sdff_1")
    assert constraint.get("variable_1") == "related_pin_transition"
    assert constraint.get("variable_2") == "constrained_pin_transition"
    for axis in ("index_1", "index_2"):
        np.testing.assert_allclose(constraint.values(axis)[0], [0.02, 0.3, 3.2])
    pulse = library.one("lu_table_template", "pulse_sdff_1")
    assert pulse.get("variable_1") == "related_pin_transition"
    assert "variable_2" not in pulse.group
    np.testing.assert_allclose(pulse.values("index_1")[0], [0.02, 0.3, 3.2])


def test_flop_state_and_leakage(flop_written):
    results, _, library = flop_written
    cell = library.one("cell", "oxscan__sdff_1")
    ff = cell.one("ff")
    assert ff.group.args == ["IQ", "IQN"]
    assert ff.get("clocked_on") == "CLK"
    assert ff.get("next_state") == "(D&!SE) | (SI&SE)"
    states = [(group.get("when"), group.number("value")) for group in cell.all("leakage_power")]
    assert len(states) == 32
    assert states[0] == ("!D&!SI&!SE&!CLK&!Q", pytest.approx(0.1))
    assert states[22] == ("D&!SI&SE&CLK&!Q", pytest.approx(2.3))
    assert cell.number("cell_leakage_power") == pytest.approx(sum(range(1, 33)) * 0.1 / 32)


@pytest.mark.parametrize("pin", ["D", "SI", "SE"])
def test_flop_setup_and_hold_groups(flop_written, pin):
    results, _, library = flop_written
    result = results["sdff_1", TT.name]
    group = library.one("cell", "oxscan__sdff_1").one("pin", pin)
    assert group.get("direction") == "input"
    assert "clock" not in group.group
    timings = group.all("timing")
    assert [timing.get("timing_type") for timing in timings] == ["setup_rising", "hold_rising"]
    for timing, kind in zip(timings, ("setup", "hold")):
        assert timing.get("related_pin") == "CLK"
        stated = next(tables for tables in result.constraints if (tables.pin, tables.kind) == (pin, kind))
        for edge in ("rise", "fall"):
            found = timing.one(f"{edge}_constraint")
            assert found.name == "constraint_sdff_1"
            np.testing.assert_allclose(found.values() * 1e-9, stated.values[edge], rtol=1e-6)
    assert timings[1].one("rise_constraint").values().max() < 0


def test_flop_clock_pin(flop_written):
    results, _, library = flop_written
    pin = library.one("cell", "oxscan__sdff_1").one("pin", "CLK")
    assert pin.get("clock") == "true"
    assert pin.number("rise_capacitance") == pytest.approx(3.0e-3)
    timing = pin.one("timing")
    assert (timing.get("related_pin"), timing.get("timing_type")) == ("CLK", "min_pulse_width")
    pulses = results["sdff_1", TT.name].pulses
    for edge in ("rise", "fall"):
        found = timing.one(f"{edge}_constraint")
        assert found.name == "pulse_sdff_1"
        np.testing.assert_allclose(found.values()[0] * 1e-9, pulses[edge], rtol=1e-6)


def test_flop_output(flop_written):
    results, _, library = flop_written
    clock = results["sdff_1", TT.name].arcs[0]
    pin = library.one("cell", "oxscan__sdff_1").one("pin", "Q")
    assert pin.get("function") == "IQ"
    timing = pin.one("timing")
    assert timing.get("related_pin") == "CLK"
    assert timing.get("timing_sense") == "non_unate"
    assert timing.get("timing_type") == "rising_edge"
    for kind, source, edge in liberty.DELAY_KINDS:
        slews, loads, values = liberty.table(library, timing.one(kind))
        np.testing.assert_allclose(values, getattr(clock, source)[edge], rtol=1e-6)
    power = pin.one("internal_power")
    assert power.get("related_pin") == "CLK"
    _, _, values = liberty.table(library, power.one("rise_power"))
    np.testing.assert_allclose(values, clock.energy["rise"], rtol=1e-6)


def test_flop_leaves_the_combinational_cells_as_they_were(flop_written, rules, settings):
    results, text, _ = flop_written
    table = sizing.load(rules=rules)
    alone = liberty.render(TT, [table["tap"], table["inv_1"]], {key: value for key, value in results.items()
                                                                  if key[0] == "inv_1"}, settings, rules, GENERATOR)
    inverter = alone[alone.index("  cell (oxscan__inv_1)"):].rstrip().removesuffix("}").rstrip()
    assert inverter in text
    assert "timing_type : combinational;" in inverter and "ff (" not in inverter and "clock : true" not in inverter


def test_enable_flop_states_its_next_state_and_64_states(rules, settings):
    table = sizing.load(rules=rules)
    cell = table["sedff_1"]
    result = flop_result(cell, (0.1e-9, 0.4e-9), (1e-15, 4e-15))
    text = liberty.render(TT, [cell], {("sedff_1", TT.name): result}, settings, rules, GENERATOR)
    group = liberty.parse(text, "sedff.lib").one("cell", "oxscan__sedff_1")
    assert group.one("ff").get("next_state") == "(SI&SE) | (D&DE&!SE) | (IQ&!DE&!SE)"
    states = [(entry.get("when"), entry.number("value")) for entry in group.all("leakage_power")]
    print(f"liberty: sedff_1 has {len(states)} leakage states, the last {states[-1]}")
    assert len(states) == 64 and len({when for when, _ in states}) == 64
    assert states[-1] == ("D&DE&SI&SE&CLK&Q", pytest.approx(6.4))
    assert group.number("cell_leakage_power") == pytest.approx(sum(range(1, 65)) * 0.1 / 64)
    for pin in ("D", "DE", "SI", "SE"):
        kinds = [timing.get("timing_type") for timing in group.one("pin", pin).all("timing")]
        assert kinds == ["setup_rising", "hold_rising"]


@pytest.mark.parametrize("spoil", ["setup", "pulse"])
def test_flop_bad_constraint_refuses_to_render(rules, settings, spoil):
    table = sizing.load(rules=rules)
    result = flop_result(table["sdff_1"], (0.1e-9, 0.4e-9), (1e-15, 4e-15))
    if spoil == "setup":
        result.constraints[0].values["fall"][2, 1] = math.nan
    else:
        result.pulses["fall"][0] = math.inf
    with pytest.raises(LibertyError, match="cannot go into a Liberty file"):
        liberty.render(TT, [table["sdff_1"]], {("sdff_1", TT.name): result}, settings, rules, GENERATOR)


# tables of one or two variables

def small_with(template, values):
    """SMALL with the delay template and the cell_rise values replaced."""
    text = SMALL.replace('''    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.001, 0.004");
  }
  power_lut_template''', template + "\n  }\n  power_lut_template", 1)
    text = text.replace('''            "0.12, 0.2", \\
            "0.25, 0.35" \\''', values, 1)
    library = liberty.parse(text, "small.lib")
    return library, library.one("cell").one("pin", "Y").one("timing").one("cell_rise")


def test_lookup_reads_a_constraint_table_by_its_variables():
    library, group = small_with('''    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.3");
    index_2 ("0.05, 3.2");''', '"0.5, 0.7", "-0.1, 0.9"')
    axes, values = liberty.lookup(library, group)
    assert list(axes) == ["related_pin_transition", "constrained_pin_transition"]
    np.testing.assert_allclose(axes["constrained_pin_transition"], [0.05e-9, 3.2e-9])
    np.testing.assert_allclose(values, [[0.5e-9, 0.7e-9], [-0.1e-9, 0.9e-9]])
    with pytest.raises(liberty.LibertyError, match=f"^{CELL_RISE} is indexed by related_pin_transition, "
                                                   "constrained_pin_transition, not by slew and load$"):
        liberty.table(library, group)


def test_lookup_reads_a_table_of_one_variable_as_a_row():
    library, group = small_with('''    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.3, 3.2");''', '"1.0, 1.1, 1.6"')
    axes, values = liberty.lookup(library, group)
    assert list(axes) == ["related_pin_transition"]
    assert values.shape == (1, 3)


@pytest.mark.parametrize("template, values, message", [
    ('''    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.3, 3.2");''', '"1.0, 1.1"', f"^{CELL_RISE} holds 1 x 2 values for a 3 template$"),
    ('''    variable_1 : input_net_voltage;
    index_1 ("0.02, 0.3");''', '"1.0, 1.1"',
     "^small.lib: lu_table_template timing_small is indexed by input_net_voltage, which is not read here$"),
    ('''    variable_2 : related_pin_transition;
    index_2 ("0.02, 0.3");''', '"1.0, 1.1"',
     r"^small.lib: lu_table_template timing_small has variables \['variable_2'\], not one or two"),
    ('''    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    variable_3 : total_output_net_capacitance;
    index_1 ("0.02"); index_2 ("0.3"); index_3 ("1");''', '"1.0"',
     "^small.lib: lu_table_template timing_small has variables .*, not one or two"),
])
def test_lookup_refuses_a_garbled_template(template, values, message):
    library, group = small_with(template, values)
    with pytest.raises(liberty.LibertyError, match=message) as raised:
        liberty.lookup(library, group)
    print(f"liberty: {raised.value}")
