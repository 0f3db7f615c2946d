"""Test block report checks"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from oxscan import tech
from oxscan.studies import test_block
from oxscan.char import liberty
from oxscan.studies.test_block import AGREE_NS, RULES, BlockReportError, RuleRow

CASES = Path(__file__).resolve().parent / "cases" / "test_block"
LEF_CASES = CASES / "lef"
TT_LIB = tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib"
# the cases carry .txt, because the project's .gitignore hides .def, .spef and .log files
ROUTED_DEF = CASES / "routed.def.txt"
ROUTE_LOG = CASES / "route.log.txt"
STA_LOG = (CASES / "sta.log.txt").read_text()
CLOCK_LOG = (CASES / "clock.log.txt").read_text()


def case_block(tmp_path, name):
    """A copy of a block case, with its SPEF under the name that the report reads."""
    block = shutil.copytree(CASES / name, tmp_path / "block")
    (block / "final.spef.txt").rename(block / "6_final.spef")
    return block


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def components(tmp_path, statements, declared=None):
    """A DEF file whose COMPONENTS section lists the statements given."""
    declared = len(statements) if declared is None else declared
    body = "".join(f"    {statement}\n" for statement in statements)
    return write(tmp_path / "6_final.def", f"DESIGN oxscan_test_block ;\nCOMPONENTS {declared} ;\n{body}END COMPONENTS\n")


def lef(tmp_path, name, text):
    return write(tmp_path / "lef" / f"{name}.lef", text)


def route_log(tmp_path, text):
    return write(tmp_path / "5_2_route.log", text)


def metrics(tmp_path, text):
    return write(tmp_path / "metrics.json", text)


def endpoint_table(rows):
    frame = ["max_delay/setup group clk", "", "                 Required    Actual",
             "Endpoint           Delay     Delay     Slack", "-" * 66]
    return "\n".join(frame + rows) + "\n"


# Placed instances

def test_components_are_counted_by_master():
    counts = test_block.read_components(ROUTED_DEF)
    print(f"test_block: {counts}")
    assert counts == {"oxscan__tap": 2, "oxscan__inv_1": 2, "oxscan__fill_1": 1}


def test_missing_def_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="cannot be read"):
        test_block.read_components(tmp_path / "absent.def")


def test_def_without_components_is_refused(tmp_path):
    path = write(tmp_path / "6_final.def", "DESIGN oxscan_test_block ;\nEND DESIGN\n")
    with pytest.raises(BlockReportError, match="no COMPONENTS section"):
        test_block.read_components(path)


@pytest.mark.parametrize("declared", [1, 3])
def test_declared_count_other_than_listed_is_refused(tmp_path, declared):
    statements = ["- u_first oxscan__inv_1 + PLACED ( 2880 4070 ) N ;",
                  "- u_second oxscan__inv_1 + PLACED ( 4800 4070 ) N ;"]
    path = components(tmp_path, statements, declared)
    with pytest.raises(BlockReportError, match=f"declares {declared} instances and lists 2"):
        test_block.read_components(path)


def test_unread_component_statement_is_refused(tmp_path):
    path = components(tmp_path, ["- u_first oxscan__inv_1 + PLACED ( 2880 4070 ) N ;",
                                 "u_second oxscan__inv_1 + PLACED ( 4800 4070 ) N ;"])
    with pytest.raises(BlockReportError, match="unread component statement 'u_second"):
        test_block.read_components(path)


def test_component_without_master_is_refused(tmp_path):
    path = components(tmp_path, ["- u_first oxscan__inv_1 + PLACED ( 2880 4070 ) N ;",
                                 "- u_second + PLACED ( 4800 4070 ) N ;"])
    with pytest.raises(BlockReportError, match="u_second"):
        test_block.read_components(path)


# Row cells

def test_core_macros_are_row_cells_and_a_block_is_not():
    cells = test_block.row_cells(LEF_CASES)
    print(f"test_block: row cells {cells}")
    assert cells == ["oxscan__inv_1", "oxscan__tap"]


def test_empty_lef_folder_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="holds no LEF file"):
        test_block.row_cells(tmp_path)


def test_lef_without_macro_is_refused(tmp_path):
    lef(tmp_path, "oxscan__site", "VERSION 5.7 ;\nSITE oxscan_core\n  CLASS CORE ;\nEND oxscan_core\nEND LIBRARY\n")
    with pytest.raises(BlockReportError, match="no MACRO"):
        test_block.row_cells(tmp_path / "lef")


def test_macro_without_class_is_refused(tmp_path):
    text = (LEF_CASES / "oxscan__inv_1.lef").read_text().replace("  CLASS CORE ;\n", "")
    lef(tmp_path, "oxscan__inv_1", text)
    with pytest.raises(BlockReportError, match="MACRO oxscan__inv_1 has no CLASS"):
        test_block.row_cells(tmp_path / "lef")


def test_unused_names_only_cells_with_no_instance():
    counts = {"oxscan__inv_1": 1, "oxscan__tap": 0}
    cells = ["oxscan__inv_1", "oxscan__tap", "oxscan__mux2_1"]
    assert test_block.unused(counts, cells) == ["oxscan__tap", "oxscan__mux2_1"]


# Metrics

def test_metrics_are_read():
    found = test_block.read_metrics(CASES / "5_2_route.json", ("detailedroute__route__drc_errors",
                                                              "detailedroute__route__wirelength"))
    assert found == {"detailedroute__route__drc_errors": 0, "detailedroute__route__wirelength": 2621}


def test_missing_metrics_file_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="cannot be read"):
        test_block.read_metrics(tmp_path / "absent.json", ("finish__design__core__area",))


@pytest.mark.parametrize("text, message", [
    ('{"finish__design__core__area": 6235.89', "is not JSON"),
    ('[6235.89]', "holds no table of metrics"),
    ('{"finish__design__core": 6235.89}', "has no finite number finish__design__core__area"),
    ('{"finish__design__core__area": "6235.89"}', "has no finite number finish__design__core__area"),
    ('{"finish__design__core__area": true}', "has no finite number finish__design__core__area"),
])
def test_garbled_metrics_are_refused(tmp_path, text, message):
    with pytest.raises(BlockReportError, match=message):
        test_block.read_metrics(metrics(tmp_path, text), ("finish__design__core__area",))


@pytest.mark.parametrize("value", ["NaN", "Infinity"])
def test_non_finite_metric_is_refused(tmp_path, value):
    with pytest.raises(BlockReportError):
        test_block.read_metrics(metrics(tmp_path, f'{{"detailedroute__route__drc_errors": {value}}}'),
                                ("detailedroute__route__drc_errors",))


# Route log

def test_pin_access_is_read():
    assert test_block.read_pin_access(ROUTE_LOG) == (0, 228)


@pytest.mark.parametrize("key", ["stdCellPinNoAp", "stdCellPinCnt"])
def test_pin_access_line_missing_is_refused(tmp_path, key):
    text = re.sub(rf"^#{key} .*\n", "", ROUTE_LOG.read_text(), flags=re.M)
    with pytest.raises(BlockReportError, match=f"#{key} 0 times"):
        test_block.read_pin_access(route_log(tmp_path, text))


def test_pin_access_line_twice_is_refused(tmp_path):
    text = ROUTE_LOG.read_text() + "#stdCellPinNoAp        = 0\n"
    with pytest.raises(BlockReportError, match="#stdCellPinNoAp 2 times"):
        test_block.read_pin_access(route_log(tmp_path, text))


def test_threads_are_read():
    assert test_block.read_threads(ROUTE_LOG) == 8


def test_log_without_thread_count_is_refused(tmp_path):
    text = ROUTE_LOG.read_text().replace("[INFO ORD-0030] Using 8 thread(s).\n", "")
    with pytest.raises(BlockReportError, match="how many threads"):
        test_block.read_threads(route_log(tmp_path, text))


# Endpoint table

def test_endpoint_rows_are_read():
    text = endpoint_table([
        "Q[1] (output)                          16.0000   18.5090   -2.5090 (VIOLATED)",
        "g_row[0].g_bit[1].u_bit/D (oxscan__sdff_1)   38.1817   20.2664   17.9153 (MET)",
    ])
    assert test_block.endpoint_slacks(text, "case") == [("Q[1]", -2.509), ("g_row[0].g_bit[1].u_bit/D", 17.9153)]


def test_unread_endpoint_line_is_refused():
    text = endpoint_table(["Q[1] (output)                          16.0000   18.5090   -2.5090"])
    with pytest.raises(BlockReportError, match="unread endpoint line 'Q\\[1\\]"):
        test_block.endpoint_slacks(text, "case")


def test_empty_endpoint_table_is_refused():
    with pytest.raises(BlockReportError, match="endpoint table is empty"):
        test_block.endpoint_slacks(endpoint_table([]), "case")


@pytest.mark.parametrize("rows", [
    [("Q[0]", 14.2745), ("Q[1]", 14.2565)],
    [("Q[1]", 14.2565), ("Q[0]", 14.2745)],
    [("Q[0]", 14.2745), ("Q[1]", -2.509), ("SO", 28.7504)],
    [("Q[1]", -2.509), ("Q[0]", 14.2745), ("SO", 28.7504)],
    [("Q[0]", 14.2745), ("SO", 28.7504), ("Q[1]", -2.509)],
])
def test_worst_is_the_least_slack_wherever_it_stands(rows):
    assert test_block.worst(rows, "case") == min(rows, key=lambda row: row[1])
    assert test_block.worst(rows, "case")[0] == "Q[1]"


def test_worst_of_no_endpoint_is_refused():
    with pytest.raises(BlockReportError, match="no endpoint"):
        test_block.worst([], "case")


@pytest.mark.parametrize("count", [0, 2])
def test_path_report_without_one_slack_line_is_refused(count):
    text = "            17.7435   data arrival time\n" + "            14.2565   slack (MET)\n" * count
    with pytest.raises(BlockReportError, match=f"holds {count} slack lines"):
        test_block.path_slack(text, "case")


# Corner timing

def test_corner_timing_agrees_with_report_checks():
    timing = test_block.corner_timing(STA_LOG, "case")
    print(f"test_block: {timing}")
    assert timing == {"setup": ("Q[1]", 14.2565, 14.2565),
                      "hold": ("g_row[0].g_bit[3].u_bit/SI", 3.4494, 3.4494)}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, agrees", [(0.8, True), (1.2, False)])
def test_report_checks_slack_is_held_to_agree_ns(sign, factor, agrees):
    own = 14.2565 + sign * factor * AGREE_NS
    text = STA_LOG.replace("            14.2565   slack (MET)", f"            {own:.6f}   slack (MET)")
    assert text != STA_LOG
    if agrees:
        assert test_block.corner_timing(text, "case")["setup"][:2] == ("Q[1]", 14.2565)
    else:
        with pytest.raises(BlockReportError, match="worst setup slack picked, 14.2565 ns at Q\\[1\\]"):
            test_block.corner_timing(text, "case")


@pytest.mark.parametrize("mark", ["setup endpoints", "setup path", "hold endpoints", "hold path"])
def test_log_missing_a_table_is_refused(mark):
    text = STA_LOG.replace(f"oxscan: {mark}\n", "")
    with pytest.raises(BlockReportError, match=f"no {mark} table"):
        test_block.corner_timing(text, "case")


def test_log_without_end_mark_is_refused():
    with pytest.raises(BlockReportError, match="stopped before its last table"):
        test_block.corner_timing(STA_LOG.replace("oxscan: end\n", ""), "case")


def test_sta_script_prints_every_mark():
    script = test_block.sta_script("tt_025C_3v30", TT_LIB, Path("block"))
    marks = re.findall(r'^puts "oxscan: (.+)"$', script, re.M)
    rules = [f"{name} {part}" for name in ("max_transition", "max_capacitance", "max_fanout")
             for part in ("violators", "worst", "count")]
    clock = ["clock tree", "clock latency", "clock skew setup", "clock skew hold"]
    assert marks == ["setup endpoints", "setup path", "hold endpoints", "hold path", *rules, *clock, "end"]


def test_empty_lib_folder_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="holds no Liberty file"):
        test_block.corners(tmp_path)


# Design rules

SLEW = RULES[0]
HEADER = {"max_transition": ("max slew", "Slew"), "max_capacitance": ("max capacitance", "Cap"),
          "max_fanout": ("max fanout", "Fanout")}


def rule_table(name, rows):
    title, column = HEADER[name]
    frame = [title, "", f"Pin                                      Limit {column:>9}     Slack", "-" * 66]
    return "\n".join(frame + rows) + "\n" if rows else ""


def rule_section(name, violators, worst, count=None):
    """The three tables of one rule, as sta_script prints them."""
    count = len(violators) if count is None else count
    return (f"oxscan: {name} violators\n{rule_table(name, violators)}oxscan: {name} worst\n"
            f"{rule_table(name, worst)}oxscan: {name} count\n{count}\n")


def with_rule(name, violators, worst, count=None):
    """The case log with one rule's tables replaced."""
    section = re.search(rf"^oxscan: {name} violators\n.*?^oxscan: {name} count\n\d+\n", STA_LOG, re.S | re.M)
    return STA_LOG.replace(section.group(0), rule_section(name, violators, worst, count))


def slew_line(pin, limit, value, verdict=None):
    slack = limit - value
    verdict = verdict or ("VIOLATED" if slack < 0 else "MET")
    return f"{pin:<38} {limit:8.4f} {value:9.4f} {slack:9.4f} ({verdict})"


def test_rule_rows_are_read():
    rules = test_block.corner_rules(STA_LOG, "case", False)
    print(f"test_block: {rules}")
    slew = rules["max_transition"]
    assert slew.count == 4
    assert slew.worst == RuleRow("g_row[2].g_bit[0].g_enable.u_bit/SE", 3.2, 11.8859, -8.6859, True)
    assert slew.own == slew.worst
    assert rules["max_capacitance"].count == 2
    assert rules["max_capacitance"].worst == RuleRow("SE", 0.035, 0.1594, -0.1244, True)
    assert rules["max_fanout"] is None


@pytest.mark.parametrize("value, count", [(3.2001, 1), (3.2, 0)])
def test_a_slew_just_over_its_limit_counts_and_one_at_it_does_not(value, count):
    line = slew_line("SE", 3.2, value)
    violators = [line] if count else []
    rules = test_block.corner_rules(with_rule("max_transition", violators, [line]), "case", False)
    print(f"test_block: {line} -> {rules['max_transition']}")
    assert rules["max_transition"].count == count
    assert rules["max_transition"].worst.pin == "SE"
    assert rules["max_transition"].worst.value == value


@pytest.mark.parametrize("values", [(11.8859, 7.2304), (7.2304, 11.8859)])
def test_worst_slew_is_picked_in_either_order(values):
    violators = [slew_line(pin, 3.2, value) for pin, value in zip(("SE", "ADDR[0]"), values)]
    own = [slew_line("SE" if values[0] > values[1] else "ADDR[0]", 3.2, 11.8859)]
    rules = test_block.corner_rules(with_rule("max_transition", violators, own), "case", False)
    assert rules["max_transition"].worst.value == 11.8859
    assert rules["max_transition"].worst.pin == own[0].split()[0]


@pytest.mark.parametrize("slacks", [(-8.6859, -4.0304), (-4.0304, -8.6859), (-0.0001, -8.6859, -4.0304)])
def test_worst_row_is_the_least_slack_wherever_it_stands(slacks):
    rows = [RuleRow(f"u{index}/A", 3.2, 3.2 - slack, slack, True) for index, slack in enumerate(slacks)]
    assert test_block.worst_row(rows, "case").slack == -8.6859


def test_worst_of_no_row_is_refused():
    with pytest.raises(BlockReportError, match="no pin to pick"):
        test_block.worst_row([], "case")


@pytest.mark.parametrize("name", ["max_transition", "max_capacitance", "max_fanout"])
@pytest.mark.parametrize("part", ["violators", "worst", "count"])
def test_log_missing_a_rule_table_is_refused(name, part):
    text = STA_LOG.replace(f"oxscan: {name} {part}\n", "")
    with pytest.raises(BlockReportError, match=f"no {name} {part} table"):
        test_block.corner_rules(text, "case", False)


def test_log_without_end_mark_stops_the_rules():
    with pytest.raises(BlockReportError, match="stopped before its last table"):
        test_block.corner_rules(STA_LOG.replace("oxscan: end\n", ""), "case", False)


@pytest.mark.parametrize("line", [
    "SE                                      3.2000   11.8858   -8.6858",
    "SE                                      3.2000   11.8858   -8.6858 (VIOLATED) r",
    "Warning: SE has no driver",
])
def test_unread_rule_line_is_refused(line):
    text = STA_LOG.replace("ADDR[0]                                 3.2000    7.2304   -4.0304 (VIOLATED)", line)
    with pytest.raises(BlockReportError, match="unread max_transition line"):
        test_block.corner_rules(text, "case", False)


@pytest.mark.parametrize("count", ["", "four", "4 4", "-4"])
def test_garbled_count_is_refused(count):
    text = STA_LOG.replace("oxscan: max_transition count\n4\n", f"oxscan: max_transition count\n{count}\n")
    with pytest.raises(BlockReportError, match="max_transition count is not one whole number"):
        test_block.corner_rules(text, "case", False)


@pytest.mark.parametrize("count", [3, 5])
def test_count_other_than_listed_is_refused(count):
    text = STA_LOG.replace("oxscan: max_transition count\n4\n", f"oxscan: max_transition count\n{count}\n")
    with pytest.raises(BlockReportError, match=f"lists 4 violators and counts {count}"):
        test_block.corner_rules(text, "case", False)


def test_row_that_does_not_add_up_is_refused():
    # limit and value swapped, as a shifted column would leave them
    text = STA_LOG.replace("ADDR[0]                                 3.2000    7.2304   -4.0304",
                           "ADDR[0]                                 7.2304    3.2000   -4.0304")
    with pytest.raises(BlockReportError, match="line of ADDR\\[0\\] does not add up"):
        test_block.corner_rules(text, "case", False)


def test_verdict_against_the_slack_is_refused():
    line = slew_line("SE", 3.2, 3.1, "VIOLATED")
    with pytest.raises(BlockReportError, match="SE is marked VIOLATED with a max_transition slack of 0.1000"):
        test_block.corner_rules(with_rule("max_transition", [line], [line]), "case", False)


def test_met_row_among_violators_is_refused():
    line = slew_line("SE", 3.2, 3.2)
    with pytest.raises(BlockReportError, match="lists SE, which meets its limit, among the violators"):
        test_block.corner_rules(with_rule("max_transition", [line], [line], 0), "case", False)


def test_rows_without_header_are_refused():
    text = STA_LOG.replace("Pin                                      Limit       Cap     Slack\n", "")
    with pytest.raises(BlockReportError, match="max_capacitance table has no header"):
        test_block.corner_rules(text, "case", False)


def test_worst_other_than_opensta_own_is_refused():
    violators = [slew_line("SE", 3.2, 11.8859), slew_line("ADDR[0]", 3.2, 7.2304)]
    text = with_rule("max_transition", violators, [slew_line("SE", 3.2, 5.9430)])
    with pytest.raises(BlockReportError, match="worst picked, 11.8859 at SE, is not that of OpenSTA's "
                                               "report_check_types, 5.943 at SE"):
        test_block.corner_rules(text, "case", False)


@pytest.mark.parametrize("worst", [[], [slew_line("SE", 3.2, 1.2), slew_line("SI", 3.2, 1.1)]])
def test_rule_without_one_worst_pin_is_refused(worst):
    with pytest.raises(BlockReportError, match=f"gives {len(worst)} worst pins"):
        test_block.corner_rules(with_rule("max_transition", [], worst), "case", False)


def test_worst_over_its_limit_with_no_violator_is_refused():
    # OpenSTA's violator list leaves out a net less than 1 fF over its max_capacitance
    line = "SE                                      0.0350    0.0355   -0.0005 (VIOLATED)"
    with pytest.raises(BlockReportError, match="marks SE VIOLATED .* and lists no violator"):
        test_block.corner_rules(with_rule("max_capacitance", [], [line], 0), "case", False)


def test_fanout_is_counted_where_the_liberty_sets_it():
    over = "SE                                          8     16        -8 (VIOLATED)"
    text = with_rule("max_fanout", [over], [over])
    assert test_block.corner_rules(text, "case", True)["max_fanout"] == (1, RuleRow("SE", 8, 16, -8, True),
                                                                        RuleRow("SE", 8, 16, -8, True))


def test_fanout_checked_that_the_liberty_does_not_set_is_refused():
    line = "SE                                          8      4         4 (MET)"
    with pytest.raises(BlockReportError, match="sets no max_fanout on a cell of the block, yet OpenSTA holds SE"):
        test_block.corner_rules(with_rule("max_fanout", [], [line]), "case", False)


def test_fanout_set_by_the_liberty_and_not_checked_is_refused():
    with pytest.raises(BlockReportError, match="max_fanout: OpenSTA's own report gives 0 worst pins"):
        test_block.corner_rules(STA_LOG, "case", True)


LIBRARY = """library (nokit) {{
  {top}
  cell (oxscan__inv_1) {{
    area : 7.8144;
    pin (Y) {{
      direction : output;
      {pin}
    }}
  }}
}}
"""


@pytest.mark.parametrize("top, pin, sets", [
    ("", "", False),
    ("default_max_fanout : 8;", "", True),
    ("", "max_fanout : 8;", True),
])
def test_max_fanout_is_found_in_the_liberty(top, pin, sets):
    library = liberty.parse(LIBRARY.format(top=top, pin=pin), "case")
    assert test_block.sets_max_fanout(library) == sets


def test_committed_liberty_sets_max_fanout_on_buf_2_alone():
    library = liberty.read(TT_LIB)
    limited = [cell.name for cell in library.all("cell") if test_block.sets_max_fanout(cell)]
    print(f"test_block: max_fanout on {limited}")
    assert limited == ["oxscan__buf_2"]


@pytest.mark.parametrize("netlist, limited", [
    (" oxscan__inv_1 u_first (.A(A), .Y(Y));\n", False),
    (" oxscan__buf_2 clkbuf_0 (.A(CLK), .X(X));\n", True),
    (" // oxscan__buf_2 is not placed\n oxscan__inv_1 u_first (.A(A), .Y(Y));\n", False),
])
def test_fanout_is_limited_where_the_block_places_a_cell_with_a_limit(tmp_path, netlist, limited):
    path = write(tmp_path / "6_final.v", f"module oxscan_test_block (A, Y);\n{netlist}endmodule\n")
    assert test_block.fanout_limited(liberty.read(TT_LIB), path) == limited


def test_library_default_fanout_limits_every_cell(tmp_path):
    path = write(tmp_path / "6_final.v", "module oxscan_test_block (A, Y);\n oxscan__inv_1 u (.A(A), .Y(Y));\nendmodule\n")
    library = liberty.parse(LIBRARY.format(top="default_max_fanout : 8;", pin=""), "case")
    assert test_block.fanout_limited(library, path)


def test_fanout_limit_of_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="cannot be read"):
        test_block.fanout_limited(liberty.read(TT_LIB), tmp_path / "6_final.v")


# A port that the constraints drive by inv_1 with an input transition of 0 has the slew of inv_1's transition
# table at the port net's capacitance. In the clock chain, SE loads two sdff_1 and no wire, and is the worst pin.
def test_worst_slew_agrees_with_the_liberty_table(tmp_path):
    run = test_block.run_sta("tt_025C_3v30", TT_LIB, case_block(tmp_path, "clock_chain"))
    slew, load = run["rules"]["max_transition"].worst, run["rules"]["max_capacitance"].worst
    assert slew.pin == load.pin == "SE"
    library = liberty.read(TT_LIB)
    timing = library.one("cell", "oxscan__inv_1").one("pin", "Y").one("timing")
    expected = 0.0
    for kind in ("rise_transition", "fall_transition"):
        slews, loads, values = liberty.table(library, timing.one(kind))

        # interpolate in load, then extrapolate in slew back to 0 from the first two rows
        rows = [np.interp(load.value * 1e-12, loads, values[row]) for row in (0, 1)]
        at_zero = rows[0] - (rows[1] - rows[0]) * slews[0] / (slews[1] - slews[0])
        expected = max(expected, at_zero * 1e9)
    print(f"test_block: SE slew {slew.value} ns from OpenSTA, {expected:.4f} ns from inv_1's table at "
          f"{load.value} pF")
    assert slew.value == pytest.approx(expected, rel=0.02)


# OpenSTA runs

def test_inverter_chain_is_timed_by_opensta(tmp_path):
    block = case_block(tmp_path, "inv_chain")
    run = test_block.run_sta("tt_025C_3v30", TT_LIB, block)
    timing = run["timing"]
    print(f"test_block: inverter chain {run}")
    assert run["rules"]["max_transition"].count == 0
    assert run["rules"]["max_capacitance"].worst == RuleRow("u_third/Y", 0.035, 0.01, 0.025, False)
    assert run["rules"]["max_fanout"] is None
    for check in ("setup", "hold"):
        endpoint, slack, own = timing[check]
        assert endpoint == "Y"
        assert abs(slack - own) <= AGREE_NS
        assert 0 < slack < 20.0
    assert (block / "sta_tt_025C_3v30.log").exists()


def edge_block(tmp_path, constraints):
    """The inverter chain with its input slew set to 0.5 ns and the constraints given added."""
    block = case_block(tmp_path, "inv_chain")
    sdc = block / "6_final.sdc"
    text = sdc.read_text().replace("set_driving_cell -lib_cell oxscan__inv_1 -pin Y [get_ports A]",
                                   "set_input_transition 0.5 [get_ports A]")
    sdc.write_text(text + constraints + "\n")
    return block


# Port A and u_first/A have a slew of exactly 0.5 ns, and u_third/Y and Y about 0.82 ns.
@pytest.mark.parametrize("limit, count", [(0.5, 2), (0.49999, 4)])
def test_opensta_counts_a_slew_just_over_its_limit(tmp_path, limit, count):
    block = edge_block(tmp_path, f"set_max_transition {limit} [current_design]")
    rules = test_block.run_sta("tt_025C_3v30", TT_LIB, block)["rules"]
    print(f"test_block: max_transition {limit} ns -> {rules['max_transition']}")
    assert rules["max_transition"].count == count


# u_third/Y drives the 10 fF load of port Y and no wire.
@pytest.mark.parametrize("limit, count", [(0.01, 0), (0.008, 1)])
def test_opensta_counts_a_capacitance_over_its_limit(tmp_path, limit, count):
    block = edge_block(tmp_path, f"set_max_capacitance {limit} [current_design]")
    rules = test_block.run_sta("tt_025C_3v30", TT_LIB, block)["rules"]
    print(f"test_block: max_capacitance {limit} pF -> {rules['max_capacitance']}")
    assert rules["max_capacitance"].count == count
    assert rules["max_capacitance"].worst.pin == "u_third/Y"


def test_capacitance_inside_opensta_tolerance_stops_the_report(tmp_path):
    block = edge_block(tmp_path, "set_max_capacitance 0.0095 [current_design]")
    with pytest.raises(BlockReportError, match="marks u_third/Y VIOLATED .* and lists no violator"):
        test_block.run_sta("tt_025C_3v30", TT_LIB, block)


def test_opensta_error_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="OpenSTA stopped on .* with exit code"):
        test_block.run_sta("tt_025C_3v30", TT_LIB, tmp_path)


def test_opensta_not_installed_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlockReportError, match="not installed"):
        test_block.run_sta("tt_025C_3v30", TT_LIB, tmp_path)


# Whole block

@pytest.fixture
def block(tmp_path, monkeypatch):
    """A block folder laid out as make block leaves it, with OpenSTA replaced by the case log."""
    folder = tmp_path / "block"
    logs = folder / test_block.LOGS
    logs.mkdir(parents=True)
    shutil.copy(ROUTED_DEF, folder / "6_final.def")
    shutil.copy(CASES / "inv_chain" / "6_final.v", folder / "6_final.v")
    shutil.copy(CASES / "synth.json", folder / "synth.json")
    shutil.copy(ROUTE_LOG, logs / "5_2_route.log")
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(CASES / name, logs)
    (tmp_path / "lib").mkdir()
    shutil.copy(TT_LIB, tmp_path / "lib")
    monkeypatch.setattr(test_block, "run_sta", lambda corner, lib, block: sta_run(corner))
    return folder


def sta_run(source):
    output = STA_LOG.replace("oxscan: end\n", "") + CLOCK_LOG
    return {"timing": test_block.corner_timing(output, source),
            "rules": test_block.corner_rules(output, source, False), "output": output, "log": source}


def read(block):
    return test_block.read_block(block, lef_dir=LEF_CASES, lib_dir=block.parent / "lib")


def test_block_figures_are_read(block):
    figures = read(block)
    print(f"test_block: areas {figures['areas']}")
    assert figures["counts"]["oxscan__inv_1"] == 2
    assert figures["synthesised"] == {"oxscan__inv_1": 3}
    assert figures["areas"]["oxscan__inv_1"] == pytest.approx(7.8144)
    assert figures["core_area"] == pytest.approx(6235.89)
    assert (figures["violations"], figures["no_access"], figures["pins"], figures["threads"]) == (0, 0, 228, 8)
    assert figures["timing"]["tt_025C_3v30"]["setup"] == ("Q[1]", 14.2565, 14.2565)
    assert figures["rules"]["tt_025C_3v30"]["max_capacitance"].count == 2


@pytest.mark.parametrize("kept, passes", [(0, False), (1, True)])
def test_row_cell_with_no_instance_stops_the_report(block, kept, passes):
    path = block / "6_final.def"
    text = path.read_text()
    for name in ("g_read[1].u_low", "g_read[0].u_low")[:2 - kept]:
        text = re.sub(rf"^ *- {re.escape(name)} .*\n", "", text, flags=re.M)
    text = text.replace("COMPONENTS 5 ;", f"COMPONENTS {3 + kept} ;")
    path.write_text(text)
    if passes:
        assert read(block)["counts"]["oxscan__inv_1"] == 1
    else:
        with pytest.raises(BlockReportError, match="uses no oxscan__inv_1"):
            read(block)


@pytest.mark.parametrize("connection, passes", [(".A(n1)", True), (".A(1'b0)", False), (".A(1'b1)", False)])
def test_constant_in_the_routed_netlist_stops_the_report(block, connection, passes):
    path = block / "6_final.v"
    path.write_text(path.read_text().replace(".A(n1)", connection))
    if passes:
        assert read(block)["counts"]["oxscan__inv_1"] == 2
    else:
        with pytest.raises(BlockReportError, match=r"ties 1 pins to a constant, where conb_1 must drive them: .*1'b"):
            read(block)


def test_missing_synthesis_statistics_stop_the_report(block):
    (block / "synth.json").unlink()
    with pytest.raises(BlockReportError, match="the synthesis statistics .* cannot be read"):
        read(block)


def test_missing_routed_netlist_stops_the_report(block):
    (block / "6_final.v").unlink()
    with pytest.raises(BlockReportError, match="the routed netlist .* cannot be read"):
        read(block)


@pytest.mark.parametrize("violations, passes", [(0, True), (1, False)])
def test_route_violations_stop_the_report(block, violations, passes):
    path = block / test_block.LOGS / "5_2_route.json"
    table = json.loads(path.read_text())
    table["detailedroute__route__drc_errors"] = violations
    path.write_text(json.dumps(table))
    if passes:
        assert read(block)["violations"] == 0
    else:
        with pytest.raises(BlockReportError, match="left 1 violations"):
            read(block)


@pytest.mark.parametrize("no_access, passes", [(0, True), (1, False)])
def test_pins_with_no_access_stop_the_report(block, no_access, passes):
    path = block / test_block.LOGS / "5_2_route.log"
    path.write_text(re.sub(r"^#stdCellPinNoAp .*$", f"#stdCellPinNoAp        = {no_access}", path.read_text(),
                           flags=re.M))
    if passes:
        assert read(block)["pins"] == 228
    else:
        with pytest.raises(BlockReportError, match="no access point for 1 of 228 pins"):
            read(block)


# Report

def figures():
    return {
        "counts": {"oxscan__inv_1": 2, "oxscan__fill_1": 3, "oxscan__fill_4": 1},
        "synthesised": {"oxscan__inv_1": 3, "oxscan__conb_1": 1},
        "areas": {"oxscan__inv_1": 7.8144, "oxscan__fill_1": 1.9536, "oxscan__fill_4": 7.8144},
        "core_area": 31.2576,
        "wire_length": 2621,
        "violations": 0,
        "no_access": 0,
        "pins": 228,
        "threads": 8,
        "timing": {"tt_025C_3v30": test_block.corner_timing(STA_LOG, "case")},
        "rules": {"tt_025C_3v30": test_block.corner_rules(STA_LOG, "case", False)},
        "clock": {"tt_025C_3v30": test_block.corner_clock(CLOCK_LOG, "case", ["oxscan__buf_2"])},
    }


def test_utilisation_leaves_fill_cells_out():
    table = figures()
    share = test_block.utilisation(table["counts"], table["areas"], table["core_area"],
                                   ("oxscan__fill_1", "oxscan__fill_4"))
    # two inv_1 of 7.8144 um2 in a core of 31.2576 um2
    assert share == pytest.approx(0.5)


def test_report_names_its_generator():
    text = test_block.render(figures())
    first = text.splitlines()[0]
    print(f"test_block: {first}")
    assert first.startswith(f"<!-- Generated by {test_block.COMMAND}")
    assert "| Utilisation, fill cells left out | 50.0 % |" in text
    assert "| oxscan__conb_1 | 1 | 0 | 0.0 |" in text
    assert "| oxscan__inv_1 | 3 | 2 | 15.6 |" in text
    assert "| all | 4 | 6 | 29.3 |" in text
    assert "| tt_025C_3v30 | setup | 14.257 | Q[1] | 14.257 |" in text
    assert ("| tt_025C_3v30 | max_transition (ns) | 4 | g_row[2].g_bit[0].g_enable.u_bit/SE | 11.886 | 3.200 | "
            "11.886 |") in text
    assert "| tt_025C_3v30 | max_capacitance (pF) | 2 | SE | 0.1594 | 0.0350 | 0.1594 |" in text
    assert "The Liberty sets no max_fanout on a cell of the block at tt_025C_3v30" in text
    assert "## Clock tree" in text


def test_main_refuses_a_missing_block_folder(tmp_path, capsys):
    absent = tmp_path / "absent"
    assert test_block.main([str(absent), str(tmp_path / "test_block.md")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert message.startswith("test block report:") and str(absent / "6_final.def") in message
    assert not (tmp_path / "test_block.md").exists()


def test_main_writes_the_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(test_block, "read_block", lambda block: figures())
    out = tmp_path / "reports" / "test_block.md"
    assert test_block.main([str(tmp_path), str(out)]) == 0
    assert out.read_text() == test_block.render(figures())
    assert f"wrote {out}" in capsys.readouterr().out


# Clock tree

BUFFERS = ["oxscan__buf_2"]


def clock(text=CLOCK_LOG, allowed=BUFFERS):
    return test_block.corner_clock(text, "case", allowed)


def test_clock_tree_is_read():
    result = clock()
    print(f"test_block: {result}")
    assert result.tree.clock == "clk"
    assert [level for _, _, level in result.tree.buffers] == [1, 2, 2]
    assert result.least == ("u_c/CLK", 1.18) and result.greatest == ("u_b/CLK", 1.25)
    assert result.skew == pytest.approx(0.07)
    assert result.latency == (1.18, 1.25, 0.07)
    assert (result.setup, result.hold) == (0.05, 0.05)


@pytest.mark.parametrize("arrivals", [(1.18, 1.25, 1.2), (1.25, 1.2, 1.18), (1.2, 1.18, 1.25)])
def test_skew_is_the_latest_less_the_earliest_in_any_order(arrivals):
    sinks = [(f"u_{index}/CLK", value) for index, value in enumerate(arrivals)]
    least, greatest = test_block.least_and_greatest(sinks, "case")
    print(f"test_block: {arrivals} -> {least}, {greatest}")
    assert (least[1], greatest[1]) == (1.18, 1.25)
    assert least[0] == f"u_{arrivals.index(1.18)}/CLK" and greatest[0] == f"u_{arrivals.index(1.25)}/CLK"


def test_insertion_delay_of_no_sink_is_refused():
    with pytest.raises(BlockReportError, match="no sink"):
        test_block.least_and_greatest([], "case")


@pytest.mark.parametrize("mark", ["clock tree", "clock latency", "clock skew setup", "clock skew hold"])
def test_log_missing_a_clock_section_is_refused(mark):
    text = CLOCK_LOG.replace(f"oxscan: {mark}\n", "")
    with pytest.raises(BlockReportError, match=f"no {mark} table"):
        clock(text)


def test_log_without_end_mark_stops_the_clock():
    with pytest.raises(BlockReportError, match="stopped before its last table"):
        clock(CLOCK_LOG.replace("oxscan: end\n", ""))


@pytest.mark.parametrize("line", ["buffer clkbuf_0_CLK oxscan__buf_2", "sink u_a/CLK late", "Warning 101: object"])
def test_unread_clock_tree_line_is_refused(line):
    text = CLOCK_LOG.replace("buffer clkbuf_0_CLK oxscan__buf_2 1", line)
    with pytest.raises(BlockReportError, match="unread clock tree line"):
        clock(text)


def test_clock_reaching_no_register_is_refused():
    text = re.sub(r"^sink .*\n", "", CLOCK_LOG, flags=re.M)
    with pytest.raises(BlockReportError, match="reaches no register"):
        clock(text)


def test_clock_tree_of_no_buffer_is_refused():
    text = re.sub(r"^buffer .*\n", "", CLOCK_LOG, flags=re.M)
    with pytest.raises(BlockReportError, match="through no buffer"):
        clock(text)


def test_clock_tree_cell_that_cts_was_not_given_is_refused():
    text = CLOCK_LOG.replace("clkbuf_1_1__f_CLK oxscan__buf_2", "clkbuf_1_1__f_CLK oxscan__inv_4")
    with pytest.raises(BlockReportError, match=r"holds clkbuf_1_1__f_CLK \(oxscan__inv_4\)"):
        clock(text)


def test_platform_gives_cts_buf_2_alone():
    assert test_block.tree_cells() == ["oxscan__buf_2"]


@pytest.mark.parametrize("text", ["export CTS_BUF_LIST =\n", "export TIEHI_CELL_AND_PORT = oxscan__conb_1 HI\n",
                                  "export CTS_BUF_LIST = a\nexport CTS_BUF_LIST = b\n"])
def test_platform_without_one_buffer_list_is_refused(tmp_path, text):
    with pytest.raises(BlockReportError, match="does not give CTS_BUF_LIST once"):
        test_block.tree_cells(write(tmp_path / "config.mk", text))


# The sinks' arrivals are rounded to 6 digits and the latency report to 4, so a sink that lies half the last
# digit of the report and half a step of the sinks off still agrees.
@pytest.mark.parametrize("arrival, agrees", [("1.250050", True), ("1.250051", False), ("1.249949", False)])
def test_greatest_insertion_delay_is_held_to_report_clock_latency(arrival, agrees):
    text = CLOCK_LOG.replace("sink u_b/CLK 1.250000", f"sink u_b/CLK {arrival}")
    if agrees:
        assert clock(text).greatest == ("u_b/CLK", float(arrival))
    else:
        with pytest.raises(BlockReportError, match="not those of OpenSTA's report_clock_latency"):
            clock(text)


def test_latency_report_without_a_rising_edge_is_refused():
    text = CLOCK_LOG.replace("rise -> rise", "rise -> fall")
    with pytest.raises(BlockReportError, match="gives no rising edge"):
        clock(text)


def test_latency_report_without_its_skew_line_is_refused():
    text = CLOCK_LOG.replace("         0.0700 skew\n", "", 1)
    with pytest.raises(BlockReportError, match="holds 1 latency and 0 skew lines"):
        clock(text)


@pytest.mark.parametrize("value, passes", [("0.0700", True), ("0.0706", False), ("-0.0700", True),
                                          ("-0.0706", False)])
def test_pair_skew_over_the_spread_is_refused(value, passes):
    text = CLOCK_LOG.replace(" 0.0500 setup skew", f" {value} setup skew")
    if passes:
        assert clock(text).setup == float(value)
    else:
        with pytest.raises(BlockReportError, match=f"setup skew of {value} ns, more than"):
            clock(text)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_skew_report_without_one_skew_line_is_refused(check):
    text = CLOCK_LOG.replace(f" 0.0500 {check} skew\n", "No launch/capture paths found.\n")
    with pytest.raises(BlockReportError, match=f"holds 0 {check} skew lines"):
        clock(text)


def test_corners_with_different_trees_are_refused():
    first = clock()
    other = first._replace(tree=first.tree._replace(buffers=first.tree.buffers[:2]))
    assert test_block.clock_corners({"tt": first, "ss": first}) == {"tt": first, "ss": first}
    with pytest.raises(BlockReportError, match="clock trees of tt, ss differ"):
        test_block.clock_corners({"tt": first, "ss": other})


def test_clock_tree_is_rendered():
    lines = test_block.render_clock({"tt_025C_3v30": clock()})
    text = "\n".join(lines)
    print(text)
    assert "from 3 oxscan__buf_2 in 2 levels, which drive 3 register clock pins" in text
    assert "| 1 | 1 |" in text and "| 2 | 2 |" in text
    assert "| tt_025C_3v30 | 1.1800 | u_c/CLK | 1.2500 | u_b/CLK | 0.0700 | 0.0700 | 0.0500 | 0.0500 |" in text


# The clock chain: CLK reaches u_capture by wire alone and u_launch through one buf_2, whose output loads
# u_launch's CLK pin and no wire, and u_launch drives u_capture's D.
def test_clock_chain_is_timed_by_opensta(tmp_path):
    run = test_block.run_sta("tt_025C_3v30", TT_LIB, case_block(tmp_path, "clock_chain"))
    result = test_block.corner_clock(run["output"], run["log"])
    print(f"test_block: clock chain {result}")
    assert result.tree.buffers == [("clkbuf_0", "oxscan__buf_2", 1)]
    assert result.least == ("u_capture/CLK", 0.0) and result.greatest[0] == "u_launch/CLK"
    assert result.setup == pytest.approx(result.skew, abs=test_block.ROUNDING_NS)

    # the insertion delay is buf_2's rise delay at CLK's 0.5 ns slew and the load of one sdff_1 clock pin
    library = liberty.read(TT_LIB)
    load = library.one("cell", "oxscan__sdff_1").one("pin", "CLK").number("rise_capacitance") * 1e-12
    timing = library.one("cell", "oxscan__buf_2").one("pin", "X").one("timing")
    slews, loads, values = liberty.table(library, timing.one("cell_rise"))
    rows = [np.interp(load, loads, row) for row in values]
    expected = np.interp(0.5e-9, slews, rows) * 1e9
    print(f"test_block: insertion delay {result.greatest[1]} ns from OpenSTA, {expected:.4f} ns from buf_2's table")
    assert result.greatest[1] == pytest.approx(expected, rel=0.02)


# Flow count

def count_cells(tmp_path, lefs, components, with_fill):
    """Run the flow's count on a DEF of the components given, placed in one row, with the LEF files given."""
    body = "".join(f"    - u_{index} {master} + PLACED ( {2400 + 4800 * index} 4070 ) N ;\n"
                   for index, master in enumerate(components))
    placed = write(tmp_path / "placed.def.txt",
                   "VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN oxscan_test_block ;\n"
                   "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 85445 85445 ) ;\n"
                   "ROW ROW_0 oxscan_core 2400 4070 N DO 168 BY 1 STEP 480 0 ;\n"
                   f"COMPONENTS {len(components)} ;\n{body}END COMPONENTS\nEND DESIGN\n")
    tech_lef = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / \
        "sky130_fd_sc_hd__nom.tlef"
    reads = [tech_lef, tech.ROOT / "tech" / "oxscan_site.lef", *(tech.ROOT / "lef" / f"{name}.lef" for name in lefs)]
    script = write(tmp_path / "count.tcl", "".join(f"read_lef {path}\n" for path in reads) +
                   f"read_def {placed}\nsource {tech.ROOT / 'flow' / 'count_cells.tcl'}\n"
                   f"oxscan_count_cells {int(with_fill)}\n")
    environment = dict(os.environ, OXSCAN_FILL_CELLS="oxscan__fill_4 oxscan__fill_1")
    done = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True,
                          timeout=120, env=environment)
    print(done.stdout + done.stderr)
    return done


def test_flow_count_passes_a_block_with_every_cell(tmp_path):
    done = count_cells(tmp_path, ["oxscan__tap", "oxscan__inv_1", "oxscan__fill_1"],
                       ["oxscan__tap", "oxscan__inv_1", "oxscan__fill_1"], True)
    assert done.returncode == 0
    assert "oxscan: 1 instances of oxscan__fill_1" in done.stdout


def test_flow_count_stops_naming_a_cell_with_no_instance(tmp_path):
    done = count_cells(tmp_path, ["oxscan__tap", "oxscan__inv_1", "oxscan__mux2_1"],
                       ["oxscan__tap", "oxscan__inv_1", "oxscan__inv_1"], False)
    assert done.returncode != 0
    assert "oxscan: 0 instances of oxscan__mux2_1" in done.stdout
    assert "has no instance of oxscan__mux2_1, and every row cell" in done.stdout + done.stderr


@pytest.mark.parametrize("with_fill, passes", [(False, True), (True, False)])
def test_flow_count_judges_fill_only_after_fill(tmp_path, with_fill, passes):
    done = count_cells(tmp_path, ["oxscan__tap", "oxscan__inv_1", "oxscan__fill_1", "oxscan__fill_4"],
                       ["oxscan__tap", "oxscan__inv_1"], with_fill)
    assert (done.returncode == 0) == passes
    if not passes:
        assert "no instance of oxscan__fill_1, oxscan__fill_4" in done.stdout + done.stderr
