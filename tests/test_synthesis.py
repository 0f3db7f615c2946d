"""Synthesis onto the library"""

import os
import re
import subprocess

import pytest

from oxscan import tech
from oxscan.char import liberty
from oxscan.studies import test_block
from oxscan.studies.test_block import BlockReportError

SCRIPT = tech.ROOT / "flow" / "synth.tcl"
CASES = tech.ROOT / "tests" / "cases" / "synthesis"
TT_LIB = tech.ROOT / "lib" / "oxscan__tt_025C_3v30.lib"
BENCH = tech.ROOT / "tests" / "cases" / "test_block" / "function_tb.v"
TIMEOUT_S = 120


def synthesise(rtl, top, lib, folder):
    """Run flow/synth.tcl as make block runs it; returns Yosys's exit code, output and the netlist's path."""
    netlist = folder / f"{top}.v"
    env = dict(os.environ, BLOCK_LIB=str(lib), BLOCK_RTL=str(rtl), BLOCK_TOP=top, BLOCK_NETLIST=str(netlist))
    done = subprocess.run(["yosys", "-q", "-c", str(SCRIPT)], env=env, capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    output = done.stdout + done.stderr
    print(f"synthesis: {top} against {lib.name}, exit {done.returncode}\n{output[-2000:]}")
    return done.returncode, output, netlist


def without_cell(text, name):
    """A Liberty's text with one cell group cut out, braces matched."""
    start = text.index(f"cell ({name})")
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[:start] + text[end + 1:]
    raise ValueError(f"cell {name} has no closing brace")


def mapped(top, folder):
    """The counts of each master and the netlist of a case that must map onto the committed Liberty."""
    code, _, netlist = synthesise(CASES / f"{top}.v", top, TT_LIB, folder)
    assert code == 0
    counts = test_block.read_synthesis(netlist.with_suffix(".json"), liberty.read(TT_LIB))
    print(f"synthesis: {counts}")
    return counts, netlist


def test_register_file_maps_onto_the_library_alone(tmp_path):
    counts, netlist = mapped("register_file", tmp_path)

    # four bits with an enable and PARITY without one, whose DE conb_1 ties high
    assert counts["oxscan__edff_1"] == 5
    assert counts["oxscan__conb_1"] == 1
    text = netlist.read_text()
    high = re.search(r"oxscan__conb_1 \S+ \(\s*\.HI\((\S+)\)", text).group(1)
    parity = re.search(r"oxscan__edff_1 \S+ \(([^;]*?)\.Q\(PARITY\)", text).group(1)
    assert f".DE({high})" in parity


def test_synchronous_reset_maps_onto_edff_1(tmp_path):
    counts, _ = mapped("sync_reset", tmp_path)
    assert counts["oxscan__edff_1"] == 1


def test_liberty_without_edff_1_leaves_the_flip_flops_unmapped(tmp_path):
    lib = tmp_path / TT_LIB.name
    lib.write_text(without_cell(TT_LIB.read_text(), "oxscan__edff_1"))
    code, output, netlist = synthesise(CASES / "register_file.v", "register_file", lib, tmp_path)
    assert code != 0
    assert "cannot be legalized" in output
    assert not netlist.exists()


def test_asynchronous_reset_is_refused(tmp_path):
    code, output, _ = synthesise(CASES / "async_reset.v", "async_reset", TT_LIB, tmp_path)
    assert code != 0
    assert "dffs with async set or reset are not supported" in output


def test_cell_outside_the_library_is_refused(tmp_path):
    code, output, _ = synthesise(CASES / "foreign_cell.v", "foreign_cell", TT_LIB, tmp_path)
    assert code != 0
    assert "sky130_fd_sc_hd__buf_1" in output and "is not part of the design" in output


def test_synthesised_block_passes_the_function_testbench(tmp_path):
    code, _, netlist = synthesise(tech.ROOT / "flow" / "test_block.v", "oxscan_test_block", TT_LIB, tmp_path)
    assert code == 0
    models = sorted(str(path) for path in (tech.ROOT / "verilog").glob("oxscan__*.v"))
    image = tmp_path / "function_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), str(netlist), *models], check=True,
                   timeout=TIMEOUT_S)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=TIMEOUT_S)
    print(done.stdout)
    assert "PASS test block function" in done.stdout
    assert "FAIL" not in done.stdout


# Synthesis statistics

def statistics(path, counts):
    path.write_text('{"design": {"num_cells_by_type": %s}}' % counts)
    return path


@pytest.mark.parametrize("counts, message", [
    ('{"oxscan__inv_1": 2, "$_DFF_P_": 1}', r"holds \$_DFF_P_, which is not a cell of the library"),
    ('{"oxscan__inv_1": 2, "sky130_fd_sc_hd__buf_1": 1}', "holds sky130_fd_sc_hd__buf_1, which is not a cell"),
    ('{"oxscan__inv_1": 0}', "unread count 0 of oxscan__inv_1"),
    ('{"oxscan__inv_1": "2"}', "unread count '2' of oxscan__inv_1"),
    ('{}', "holds no cell"),
])
def test_statistics_outside_the_library_are_refused(tmp_path, counts, message):
    with pytest.raises(BlockReportError, match=message):
        test_block.read_synthesis(statistics(tmp_path / "synth.json", counts), liberty.read(TT_LIB))


def test_statistics_of_library_cells_are_read(tmp_path):
    path = statistics(tmp_path / "synth.json", '{"oxscan__inv_1": 2, "oxscan__conb_1": 1}')
    assert test_block.read_synthesis(path, liberty.read(TT_LIB)) == {"oxscan__inv_1": 2, "oxscan__conb_1": 1}


@pytest.mark.parametrize("text", ['{"design": {"num_cells": 3}}', '{"design": ', ""])
def test_garbled_statistics_are_refused(tmp_path, text):
    path = tmp_path / "synth.json"
    path.write_text(text)
    with pytest.raises(BlockReportError, match="no cell count by type"):
        test_block.read_synthesis(path, liberty.read(TT_LIB))


def test_missing_statistics_are_refused(tmp_path):
    with pytest.raises(BlockReportError, match="cannot be read"):
        test_block.read_synthesis(tmp_path / "synth.json", liberty.read(TT_LIB))
