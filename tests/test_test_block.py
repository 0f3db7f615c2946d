"""Test block report checks"""

import json
import re
import shutil
from pathlib import Path

import pytest

from oxscan import tech
from oxscan.studies import test_block
from oxscan.studies.test_block import AGREE_NS, BlockReportError

CASES = Path(__file__).resolve().parent / "cases" / "test_block"
LEF_CASES = CASES / "lef"
TT_LIB = tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib"
# the cases carry .txt, because the project's .gitignore hides .def, .spef and .log files
ROUTED_DEF = CASES / "routed.def.txt"
ROUTE_LOG = CASES / "route.log.txt"
STA_LOG = (CASES / "sta.log.txt").read_text()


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
    assert marks == ["setup endpoints", "setup path", "hold endpoints", "hold path", "end"]


def test_empty_lib_folder_is_refused(tmp_path):
    with pytest.raises(BlockReportError, match="holds no Liberty file"):
        test_block.corners(tmp_path)


# OpenSTA runs

def test_inverter_chain_is_timed_by_opensta(tmp_path):
    block = shutil.copytree(CASES / "inv_chain", tmp_path / "block")
    (block / "final.spef.txt").rename(block / "6_final.spef")
    timing = test_block.run_sta("tt_025C_3v30", TT_LIB, block)
    print(f"test_block: inverter chain {timing}")
    for check in ("setup", "hold"):
        endpoint, slack, own = timing[check]
        assert endpoint == "Y"
        assert abs(slack - own) <= AGREE_NS
        assert 0 < slack < 20.0
    assert (block / "sta_tt_025C_3v30.log").exists()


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
    shutil.copy(ROUTE_LOG, logs / "5_2_route.log")
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(CASES / name, logs)
    (tmp_path / "lib").mkdir()
    shutil.copy(TT_LIB, tmp_path / "lib")
    monkeypatch.setattr(test_block, "run_sta", lambda corner, lib, block: test_block.corner_timing(STA_LOG, corner))
    return folder


def read(block):
    return test_block.read_block(block, lef_dir=LEF_CASES, lib_dir=block.parent / "lib")


def test_block_figures_are_read(block):
    figures = read(block)
    print(f"test_block: areas {figures['areas']}")
    assert figures["counts"]["oxscan__inv_1"] == 2
    assert figures["areas"]["oxscan__inv_1"] == pytest.approx(7.8144)
    assert figures["core_area"] == pytest.approx(6235.89)
    assert (figures["violations"], figures["no_access"], figures["pins"], figures["threads"]) == (0, 0, 228, 8)
    assert figures["timing"]["tt_025C_3v30"]["setup"] == ("Q[1]", 14.2565, 14.2565)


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
        "areas": {"oxscan__inv_1": 7.8144, "oxscan__fill_1": 1.9536, "oxscan__fill_4": 7.8144},
        "core_area": 31.2576,
        "wire_length": 2621,
        "violations": 0,
        "no_access": 0,
        "pins": 228,
        "threads": 8,
        "timing": {"tt_025C_3v30": test_block.corner_timing(STA_LOG, "case")},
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
    assert "| tt_025C_3v30 | setup | 14.257 | Q[1] | 14.257 |" in text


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
