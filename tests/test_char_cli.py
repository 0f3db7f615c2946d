"""Characterisation command checks"""

import os
import subprocess
import sys

import pytest

from oxscan import spice, tech
from oxscan.char import __main__ as char_command
from oxscan.char import liberty

TIMED = ["conb_1", "inv_1", "inv_4", "buf_2", "nand2_1", "mux2_1", "sdff_1", "sedff_1", "edff_1"]
PLAIN = ["tap", "fill_1", "fill_4"]
CORNERS = ["tt_025C_3v30", "ss_100C_3v00"]


@pytest.fixture
def calls(monkeypatch):
    """The driver's calls as (cells, corners, models), with the driver and the ngspice pool replaced."""
    found = []

    def driver(cells, corners, settings, options, models="subset", **keywords):
        found.append(([cell.name for cell in cells], [corner.name for corner in corners], models))
        print(f"test: the driver was called for {found[-1]}")
        return {}

    def pool(tasks):
        raise AssertionError(f"ngspice pool called with {len(tasks)} tasks")

    monkeypatch.setattr(char_command, "characterise", driver)
    monkeypatch.setattr(spice, "run_tasks", pool)
    return found


def refused(calls, capsys, tmp_path, argv):
    """Run the command with argv, and return its error line after checking that nothing ran or was written."""
    out = tmp_path / "lib"
    status = char_command.command([*argv, "--out", str(out)])
    error = capsys.readouterr().err.strip()
    print(f"test: {argv} gave status {status} and {error!r}")
    assert status == 1
    assert calls == []
    assert not out.exists()
    return error


# refused names

@pytest.mark.parametrize("argv", [["nosuch"], ["inv_1", "nosuch"], ["nosuch", "--corner", "tt_025C_3v30"]])
def test_unknown_cell_is_refused(calls, capsys, tmp_path, argv):
    error = refused(calls, capsys, tmp_path, argv)
    assert error.startswith("char: error: nosuch is no cell of the sizing table")


@pytest.mark.parametrize("cell", PLAIN)
def test_cell_without_outputs_is_refused(calls, capsys, tmp_path, cell):
    error = refused(calls, capsys, tmp_path, ["inv_1", cell])
    assert error == f"char: error: {cell} has no outputs, so it has nothing to characterise"


@pytest.mark.parametrize("argv", [["--corner", "ff_000C_3v60"], ["inv_1", "--corner", "tt_025C_3v30",
                                                                  "--corner", "ff_000C_3v60"]])
def test_unknown_corner_is_refused(calls, capsys, tmp_path, argv):
    error = refused(calls, capsys, tmp_path, argv)
    assert error.startswith("char: error: ff_000C_3v60 is no corner of the sign-off limits")


def test_old_folder_argument_is_refused(calls, capsys, tmp_path):
    error = refused(calls, capsys, tmp_path, ["build/lib"])
    assert "build/lib is no cell of the sizing table" in error and "--out" in error


@pytest.mark.parametrize("argv, message", [
    (["inv_1", "--benchmark", "inv_1", "tt_025C_3v30"], "takes no CELL or --corner"),
    (["--benchmark", "inv_1", "tt_025C_3v30", "--corner", "tt_025C_3v30"], "takes no CELL or --corner"),
    (["--benchmark", "tap", "tt_025C_3v30"], "tap has no outputs"),
    (["--benchmark", "inv_1", "nosuch"], "nosuch is no corner"),
])
def test_benchmark_with_bad_names_is_refused(calls, capsys, tmp_path, argv, message):
    assert message in refused(calls, capsys, tmp_path, argv)


def test_command_line_reports_the_error_with_status_1(tmp_path):
    # keep ngspice off the PATH, so that a run past the checks fails at its first deck
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "oxscan.char", "inv_1", "--corner", "nosuch", "--out",
                             str(tmp_path / "lib")], cwd=tech.ROOT, env=environment, capture_output=True, text=True,
                            timeout=60)
    print(f"test: status {result.returncode}, {result.stderr.strip()!r}")
    assert result.returncode == 1
    assert result.stderr.startswith("char: error: nosuch is no corner of the sign-off limits")
    assert result.stdout == ""


# chosen cells and corners

@pytest.mark.parametrize("argv, cells, corners", [
    ([], TIMED, CORNERS),
    (["inv_1"], ["inv_1"], CORNERS),
    (["--corner", "ss_100C_3v00"], TIMED, ["ss_100C_3v00"]),
    (["sdff_1", "--corner", "tt_025C_3v30", "inv_1"], ["inv_1", "sdff_1"], ["tt_025C_3v30"]),
    (["mux2_1", "mux2_1", "--corner", "ss_100C_3v00", "--corner", "tt_025C_3v30"], ["mux2_1"], CORNERS),
])
def test_names_choose_what_is_run(calls, tmp_path, argv, cells, corners):
    assert char_command.command([*argv, "--out", str(tmp_path / "lib")]) == 0
    assert calls == [(cells, corners, "subset")]
    written = sorted(path.name for path in (tmp_path / "lib").iterdir())
    print(f"test: {argv} wrote {written}")
    assert written == sorted(f"oxscan__{corner}.lib" for corner in corners)


def test_models_are_passed_on(calls, tmp_path):
    assert char_command.command(["inv_1", "--models", "full", "--out", str(tmp_path / "lib")]) == 0
    assert calls == [(["inv_1"], CORNERS, "full")]


def test_benchmark_times_both_model_kinds(calls, capsys):
    assert char_command.command(["--benchmark", "inv_1", "tt_025C_3v30"]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert calls == [(["inv_1"], ["tt_025C_3v30"], "subset"), (["inv_1"], ["tt_025C_3v30"], "full")]
    assert sum(line.startswith("char: benchmark: inv_1 at tt_025C_3v30 with the") for line in lines) == 2


# Liberty contents and the log

@pytest.mark.parametrize("argv, cells", [(["mux2_1"], ["mux2_1"]), (["sdff_1", "inv_1"], ["inv_1", "sdff_1"])])
def test_log_names_the_cells_of_each_library(calls, capsys, tmp_path, argv, cells):
    out = tmp_path / "lib"
    assert char_command.command([*argv, "--corner", "tt_025C_3v30", "--out", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    path = out / "oxscan__tt_025C_3v30.lib"
    assert f"char: wrote {path}, which holds {', '.join(cells)} characterised and tap, fill_1, fill_4 " \
           "without outputs" in lines
    held = [group.name for group in liberty.read(path).all("cell")]
    print(f"test: {path.name} holds {held}")
    assert sorted(held) == sorted(f"oxscan__{name}" for name in cells + PLAIN)
