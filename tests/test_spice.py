"""ngspice module checks"""

import signal
import subprocess
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from oxscan import spice
from oxscan.char import benches
from oxscan.char.common import read_leakage
from oxscan.sizing import CellSizing
from oxscan.spice import SpiceError
from oxscan.studies.sleep_leakage import KIT_CORNERS, write_kit_netlist


# options and corners

@pytest.fixture(scope="module")
def options():
    return spice.read_options()


def test_options_read(tmp_path):
    path = tmp_path / "oxscan.toml"
    path.write_text('[spice]\noptions = "gmin=1e-18  abstol=1e-16"\n')
    assert spice.read_options(path) == "gmin=1e-18 abstol=1e-16"


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ('[spice\noptions = "gmin=1e-18"\n', "is garbled"),
    ('[library]\ncells = []\n', "no \\[spice\\] table"),
    ('[spice]\nvntol = "1e-9"\n', "no options key"),
    ('[spice]\noptions = "  "\n', "non-empty string"),
])
def test_options_missing_raise(tmp_path, text, message):
    path = tmp_path / "oxscan.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_options(path)


def test_project_options_are_the_low_gmin():
    assert spice.read_options() == "gmin=1e-18 abstol=1e-16"


def test_default_solver_drops_gmin_and_abstol():
    assert spice.default_solver("gmin=1e-18 abstol=1e-16") == ""
    assert spice.default_solver("gmin=1e-18 reltol=1e-4 abstol=1e-16") == "reltol=1e-4"


def test_scaled_gmin():
    assert spice.scaled_gmin("gmin=1e-18 abstol=1e-16", 0.1) == "gmin=1e-19 abstol=1e-16"
    with pytest.raises(SpiceError, match="no gmin"):
        spice.scaled_gmin("abstol=1e-16", 0.1)
    with pytest.raises(SpiceError, match="not a number"):
        spice.scaled_gmin("gmin=tiny", 0.1)


def test_project_corners():
    corners = spice.read_corners()
    assert corners["tt_025C_3v30"] == spice.Corner("tt_025C_3v30", "tt", 3.3, 25)
    assert corners["ss_100C_3v00"] == spice.Corner("ss_100C_3v00", "ss", 3.0, 100)


@pytest.mark.parametrize("text, message", [
    ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\n', "needs name, process, vdd and temp"),
    ('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 3.3\ntemp = 25\n', "process 'nokit'"),
])
def test_bad_corners_raise(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_corners(path)


# device models

def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.kit_models()


def test_pdk_without_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="sky130.lib.spice is missing"):
        spice.kit_models()


def test_unknown_section_raises():
    with pytest.raises(SpiceError, match="no section nokit"):
        spice.subset_text("nokit")


def test_subset_holds_both_fets_and_the_corner_parameters():
    text = spice.subset_text("ss")
    for model in spice.FET_MODELS:
        assert f".subckt  {model}" in text or f".subckt {model}" in text
        assert f".ends {model}" in text
    assert "parameters_fet_ss.spice" in text
    assert ".subckt  sky130_fd_pr__nfet_01v8 " not in text and ".subckt sky130_fd_pr__nfet_01v8 " not in text


def test_subset_refuses_a_kit_without_the_fets(tmp_path):
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(
        ".lib tt\n.include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n.endl tt\n")
    (folder / "continuous" / "parameters_fet_tt.spice").write_text(".param a = 1\n")
    (folder / "continuous" / "models_global.spice").write_text(".param b = 1\n")
    (folder / "continuous" / "models_fet.spice").write_text(".subckt other d g s b\n.ends other\n")
    with pytest.raises(SpiceError, match="no subcircuit sky130_fd_pr__nfet_g5v0d10v5"):
        spice.subset_text("tt", folder)


def test_core_subset_holds_the_kit_cells_devices():
    text = spice.core_subset_text("ff")
    for model in (*spice.CORE_MODELS, *spice.SPECIAL_MODELS):
        assert f".subckt  {model} " in text or f".subckt {model} " in text
    assert "sky130_fd_pr__special_nfet_01v8__ff.pm3.spice" in text
    assert "parameters_fet_ff.spice" in text and ".option scale=1.0u" in text
    assert ".subckt  sky130_fd_pr__nfet_g5v0d10v5" not in text and ".subckt sky130_fd_pr__nfet_g5v0d10v5" not in text


def test_core_subset_refuses_a_kit_without_the_special_fet(tmp_path):
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "corners").mkdir()
    (folder / "sky130.lib.spice").write_text(
        ".lib tt\n.include continuous/parameters_fet_tt.spice\n.include continuous/models_global.spice\n.endl tt\n")
    (folder / "continuous" / "parameters_fet_tt.spice").write_text(".param a = 1\n")
    (folder / "continuous" / "models_global.spice").write_text(".param b = 1\n")
    (folder / "continuous" / "models_fet.spice").write_text("".join(
        f".subckt {model} d g s b\n.ends {model}\n" for model in spice.CORE_MODELS))
    (folder / "corners" / "tt.spice").write_text(".include all.spice\n")
    with pytest.raises(SpiceError, match="includes no model file of sky130_fd_pr__special_nfet_01v8"):
        spice.core_subset_text("tt", folder)


def test_core_subset_matches_full_library(tmp_path, options):
    """A transparent kit latch holds all three of the kit cells' devices and has one operating point a state."""
    cell = CellSizing("sky130_fd_sc_hd__dlxtp_1", 1, ["D", "GATE"], ["Q"], functions={"Q": "D"})
    netlist = write_kit_netlist(cell, tmp_path)
    text = netlist.read_text()
    for model in (*spice.CORE_MODELS, *spice.SPECIAL_MODELS):
        assert f" {model} " in text
    states = [(("D", 0), ("GATE", 1)), (("D", 1), ("GATE", 1))]
    corner = KIT_CORNERS[-1]
    found = {}
    for models in (spice.CORE_SUBSET, "full"):
        deck = benches.leakage_deck(cell, corner, states, netlist, f"{options} klu", models, "test")
        output = spice.run(f"{models} {corner.name}", tmp_path / models, deck, log=lambda line: print(f"test: {line}"))
        found[models] = [watts for _, watts in read_leakage(cell, corner, states, output)]
        print(f"test: {models} models at {corner.name} give {found[models]}")
    assert found[spice.CORE_SUBSET] == pytest.approx(found["full"], rel=1e-6)


def test_unknown_model_kind_raises():
    with pytest.raises(SpiceError, match="models must be one of"):
        spice.model_line("tt", "nokit")


# printed results

def test_printed_reads_named_values():
    text = "Circuit: x\nleak0 = 1.5e-13\nleak1 = -2.0e-14\nother = 3\n"
    assert spice.printed(text, ["leak0", "leak1"], "deck") == {"leak0": 1.5e-13, "leak1": -2.0e-14}


@pytest.mark.parametrize("text, message", [
    ("leak0 = 1e-13\nleak0 = 2e-13\n", "printed twice"),
    ("leak0 = 1.0o-13\n", "is not a number"),
    ("leak0 = nan\n", "is not a number"),
    ("leak0 1e-13\n", "unparsed"),
    ("Error: no such vector\n", "no value for leak0"),
    ("", "no value for leak0"),
])
def test_printed_garbled_raises(text, message):
    with pytest.raises(SpiceError, match=f"deck: .*{message}|deck: {message}"):
        spice.printed(text, ["leak0"], "deck")


def test_read_table(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" time v(a) v(y)\n 0 0 3.3\n 1e-9 1.65 1.65\n 2e-9 3.3 0\n")
    table = spice.read_table(path, ["v(a)", "v(y)"], "deck")
    assert list(table) == ["time", "v(a)", "v(y)"]
    assert np.allclose(table["v(y)"], [3.3, 1.65, 0])


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "is empty"),
    (" time v(a)\n 0 0\n 1 1\n 2 2\n", "has columns"),
    (" time v(a) v(y)\n 0 0 3.3\n 1 x 1\n 2 2 2\n", "not a number"),
    (" time v(a) v(y)\n 0 0 3.3\n", "cut short"),
    (" time v(a) v(y)\n 0 0 3.3\n 2 1 1\n 1 2 2\n", "back in time"),
    (" time v(a) v(y)\n 0 0 3.3\n 1 inf 1\n 2 2 2\n", "not finite"),
])
def test_read_table_garbled_raises(tmp_path, text, message):
    path = tmp_path / "point.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        spice.read_table(path, ["v(a)", "v(y)"], "deck")


# runs, with a stand-in on the PATH

def stand_in(monkeypatch, tmp_path, script):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(program.parent))


def test_missing_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="n_l0p50: ngspice is not on the PATH"):
        spice.run("n_l0p50", tmp_path / "run", "* deck\n.end\n", log=lambda line: None)


def test_failed_ngspice_raises(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "echo 'Error: unknown subckt' >&2\nexit 1\n")
    with pytest.raises(SpiceError, match="n_l0p50: ngspice exited with status 1"):
        spice.run("n_l0p50", tmp_path / "run", "* deck\n.end\n", log=lambda line: None)


def test_error_with_status_zero_raises(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n")
    with pytest.raises(SpiceError, match="n_l0p50: ngspice reported .*Timestep too small"):
        spice.run("n_l0p50", tmp_path / "run", "* deck\n.end\n", log=lambda line: None)


def test_run_all_stops_on_the_first_failure(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "exit 1\n")
    decks = {name: (tmp_path / name, "* deck\n.end\n") for name in ("a", "b")}
    with pytest.raises(SpiceError, match="ngspice exited with status 1"):
        spice.run_all(decks, log=lambda line: None)


def test_run_writes_deck_and_start_file(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "echo 'x = 1'\n")
    output = spice.run("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None)
    assert output.strip() == "x = 1"
    assert (tmp_path / "run" / "deck.spice").read_text() == "* deck\n.end\n"
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert (tmp_path / "run" / "ngspice.log").is_file()


# transients cut short at the limit of time points

STOPPED = "point t01_0_0\npoint t01_0_1\n1 : condition met: stop  after 50\nlength(time) = 50\n"


def test_stopped_point_names_the_last_echo():
    assert spice.stopped_point(STOPPED) == "t01_0_1"


def test_finished_runs_name_no_stopped_point():
    assert spice.stopped_point("point t01_0_0\npoint t01_0_1\nx = 1\n") is None


def test_stop_before_any_echo_is_still_caught():
    assert spice.stopped_point("1 : condition met: stop  after 50\n") == "a point that it did not name"


def test_stopped_run_raises_with_the_point(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, "printf 'point t01_0_0\\npoint t01_0_1\\n1 : condition met: stop  after 50\\n'\n")
    with pytest.raises(SpiceError, match="probe: ngspice stopped the transient of t01_0_1 at its limit"):
        spice.run("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None)


def test_real_stop_condition_raises(tmp_path):
    deck = "\n".join([
        "* an RC charged for longer than the point limit allows",
        "R1 a b 1k", "C1 b 0 1p", "V1 a 0 pwl(0 0 1n 1)",
        ".control", "stop after 50",
        "echo point short", "tran 0.01n 0.2n 0 0.01n", "destroy all",
        "echo point long", "tran 0.01n 20n 0 0.01n",
        ".endc", ".end", ""])
    print("test: a 20 ns transient at a 10 ps step against a limit of 50 points")
    with pytest.raises(SpiceError, match="stopped the transient of long at its limit of time points"):
        spice.run("rc", tmp_path / "rc", deck, log=lambda line: print(f"test: {line}"))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss case:spice_stop_point")
def test_stop_condition_of_an_earlier_transient_names_it(tmp_path):
    deck = "\n".join([
        "* an RC charged for longer than the point limit allows, then a short run",
        "R1 a b 1k", "C1 b 0 1p", "V1 a 0 pwl(0 0 1n 1)",
        ".control", "stop after 50",
        "echo point long", "tran 0.01n 20n 0 0.01n", "destroy all",
        "echo point short", "tran 0.01n 0.2n 0 0.01n",
        ".endc", ".end", ""])
    print("test: the first of two transients stopped at a limit of 50 points")
    with pytest.raises(SpiceError) as stopped:
        spice.run("rc", tmp_path / "rc", deck, log=lambda line: print(f"test: {line}"))
    print(f"test: {stopped.value}")
    assert "stopped the transient of long" in str(stopped.value)


# pipe-mode sessions

PIPE = """while IFS= read -r line; do
  case "$line" in
    "echo "*) echo "${line#echo }" ;;
    quit) exit 0 ;;
    boom) echo "Error: no such vector boom" ;;
    die) exit 3 ;;
    crawl) printf 'point p7\\n1 : condition met: stop  after 50\\n' ;;
    *) echo "did $line" ;;
  esac
done
"""


def test_session_sends_batches_and_reads_their_output(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, PIPE)
    with spice.Session("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None) as session:
        assert session.send(["first", "second"]) == "did first\ndid second\n"
        assert session.send(["third"]) == "did third\n"
    assert (tmp_path / "run" / "deck.spice").read_text() == "* deck\n.end\n"
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()
    assert "did third" in (tmp_path / "run" / "ngspice.log").read_text()


@pytest.mark.parametrize("command, message", [
    ("boom", "probe: ngspice reported 'Error: no such vector boom'"),
    ("die", "probe: ngspice ended with status 3 in the middle of a batch"),
    ("crawl", "probe: ngspice stopped the transient of p7 at its limit of time points"),
])
def test_session_failure_raises(monkeypatch, tmp_path, command, message):
    stand_in(monkeypatch, tmp_path, PIPE)
    with pytest.raises(SpiceError, match=message):
        with spice.Session("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None) as session:
            session.send([command])


def test_session_that_fails_its_first_batch_ends_its_process(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, PIPE)
    with pytest.raises(SpiceError, match="probe: ngspice reported 'Error: no such vector boom'"):
        spice.Session("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None, commands=["boom"])
    assert "boom" in (tmp_path / "run" / "ngspice.log").read_text()


def test_session_that_exits_badly_on_quit_raises(monkeypatch, tmp_path):
    stand_in(monkeypatch, tmp_path, PIPE.replace("quit) exit 0", "quit) exit 2"))
    with pytest.raises(SpiceError, match="probe: ngspice exited with status 2"):
        with spice.Session("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None) as session:
            session.send(["first"])


def test_session_without_ngspice_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="probe: ngspice is not on the PATH"):
        spice.Session("probe", tmp_path / "run", "* deck\n.end\n", log=lambda line: None)


def test_real_session_runs_transients_one_at_a_time(tmp_path):
    deck = "* an RC driven by a PWL source\nR1 a b 1k\nC1 b 0 1p\nV1 a 0 pwl(0 0 1 0)\n.end\n"
    print("test: two transients of an RC in one ngspice session, each with its own source")
    with spice.Session("rc", tmp_path / "rc", deck, log=lambda line: print(f"test: {line}")) as session:
        session.send(["set wr_singlescale", "set wr_vecnames", "stop after 5000"])
        finals = []
        for name, volts in (("low", 1.0), ("high", 2.0)):
            session.send([f"alter @v1[pwl] = [ 0 0 1e-10 {volts} ]", f"echo point {name}", "tran 1e-11 1e-8",
                          f"wrdata {name}.txt v(b)", "destroy all"])
            table = spice.read_table(tmp_path / "rc" / f"{name}.txt", ["v(b)"], "rc")
            finals.append(table["v(b)"][-1])
    assert finals == pytest.approx([1.0, 2.0], rel=1e-3)


def test_run_tasks_returns_each_result_by_name():
    results = spice.run_tasks({"a": lambda: 1, "b": lambda: 2})
    assert results == {"a": 1, "b": 2}


def test_run_tasks_raises_the_first_failure():
    def failing():
        raise SpiceError("b: ngspice exited with status 1")

    with pytest.raises(SpiceError, match="b: ngspice exited"):
        spice.run_tasks({"a": lambda: 1, "b": failing})


# a run that stops at its first failure

def recording(started, name, announce=None, before=None, seconds=0.0, error=None):
    """A plain task that notes its start, waits for an event and a while, and then fails or returns its name."""
    def task():
        started.append(name)
        if announce is not None:
            announce.set()
        if before is not None:
            assert before.wait(10), f"{name} waited in vain"
        time.sleep(seconds)
        if error:
            raise SpiceError(f"{name}: {error}")
        return name
    return task


@pytest.mark.parametrize("order", [("bad", "later", "last"), ("good", "bad", "later", "last")])
def test_tasks_after_a_failure_never_start(monkeypatch, order):
    monkeypatch.setattr(spice, "workers", lambda: 1)
    started = []
    tasks = {name: recording(started, name, error="ngspice exited with status 1" if name == "bad" else None)
             for name in order}
    with pytest.raises(SpiceError, match="^bad: ngspice exited with status 1$"):
        spice.run_tasks(tasks)
    print(f"test: submitted {order}, started {started}")
    assert started == list(order[:order.index("bad") + 1])


@pytest.mark.parametrize("order", [("slow", "bad"), ("bad", "slow")])
def test_failure_beside_a_running_task_starts_nothing_more(monkeypatch, order):
    monkeypatch.setattr(spice, "workers", lambda: 2)
    started, running = [], threading.Event()
    first = {"slow": recording(started, "slow", announce=running, seconds=0.3),
             "bad": recording(started, "bad", before=running, error="ngspice exited with status 1")}
    tasks = {name: first[name] for name in order} | {name: recording(started, name) for name in ("later", "last")}
    with pytest.raises(SpiceError, match="^bad: ngspice exited"):
        spice.run_tasks(tasks)
    print(f"test: submitted {list(tasks)}, started {started}")
    assert sorted(started) == ["bad", "slow"]


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_the_first_failure_is_the_one_raised(monkeypatch, order):
    monkeypatch.setattr(spice, "workers", lambda: 2)
    started, both = [], threading.Barrier(2)
    delays = {"early": 0.0, "late": 0.3}

    def failing(name):
        def task():
            started.append(name)
            both.wait(10)
            time.sleep(delays[name])
            raise SpiceError(f"{name}: ngspice exited with status 1")
        return task

    with pytest.raises(SpiceError, match="^early: "):
        spice.run_tasks({name: failing(name) for name in order})
    print(f"test: submitted {order}, both started, the early failure raised")
    assert sorted(started) == ["early", "late"]


@pytest.mark.parametrize("kind", ["run", "session"])
def test_running_task_starts_no_ngspice_after_a_failure(monkeypatch, tmp_path, kind):
    stand_in(monkeypatch, tmp_path, PIPE)
    monkeypatch.setattr(spice, "workers", lambda: 2)
    running = threading.Event()
    folder = tmp_path / "late"

    def late():
        running.set()
        time.sleep(0.3)
        if kind == "run":
            return spice.run("late", folder, "* deck\n.end\n", log=lambda line: print(f"test: {line}"))
        with spice.Session("late", folder, "* deck\n.end\n", log=lambda line: print(f"test: {line}")) as session:
            return session.send(["first"])

    bad = recording([], "bad", before=running, error="ngspice exited with status 1")
    with pytest.raises(SpiceError, match="^bad: "):
        spice.run_tasks({"late": late, "bad": bad})
    print(f"test: the late {kind} found the run stopped, and its folder exists: {folder.exists()}")
    assert not folder.exists()


# a real failing deck beside a long real run

RC = ["* an RC driven by a 1 GHz pulse", "R1 a b 1k", "C1 b 0 1p", "V1 a 0 pulse(0 1 0 10p 10p 0.5n 1n)"]
# Each 10 ns transient at 1 ps steps takes about 85 ms, so the whole loop would run for about three minutes.
REPEATS = ["repeat 2000", "tran 1p 10n 0 1p", "destroy all", "end"]
BAD = "* a FET of a model that no library holds\nM1 d g 0 0 nomodel\nV1 g 0 1\nR1 d 0 1k\n.tran 1n 10n\n.end\n"
BOUND = 10.0


@pytest.mark.parametrize("order", [("long", "bad"), ("bad", "long")])
@pytest.mark.parametrize("kind", ["run", "session"])
def test_failing_deck_stops_a_long_run(monkeypatch, tmp_path, kind, order):
    monkeypatch.setattr(spice, "workers", lambda: 2)
    processes, lines, ended = {}, [], []

    # note each ngspice by its folder
    class Recorded(subprocess.Popen):
        def __init__(self, *args, cwd=None, **kwargs):
            super().__init__(*args, cwd=cwd, **kwargs)
            processes[Path(cwd).name] = self

    monkeypatch.setattr(spice.subprocess, "Popen", Recorded)

    def log(line):
        lines.append(line)
        print(f"test: {line}")

    def long():
        try:
            if kind == "run":
                return spice.run("long", tmp_path / "long",
                                 "\n".join(RC + [".control", *REPEATS, ".endc", ".end", ""]), log)
            with spice.Session("long", tmp_path / "long", "\n".join(RC + [".end", ""]), log) as session:
                return session.send(REPEATS)
        except SpiceError as error:
            ended.append(error)
            raise

    # fail only once the long ngspice runs
    def bad():
        for _ in range(100):
            if "long" in processes:
                break
            time.sleep(0.05)
        time.sleep(0.3)
        return spice.run("bad deck", tmp_path / "bad", BAD, log)

    tasks = {"long": long, "bad": bad}
    start = time.monotonic()
    with pytest.raises(SpiceError, match="^bad deck: ngspice exited with status 1") as caught:
        spice.run_tasks({name: tasks[name] for name in order})
    elapsed = time.monotonic() - start
    print(f"test: the {kind} ended {elapsed:.1f} s after the start with status {processes['long'].returncode}")
    print(f"test: the long {kind} ended with {ended[0]}")
    assert not isinstance(caught.value, spice.Stopped)
    assert isinstance(ended[0], spice.Stopped) and str(ended[0]).startswith("long: ngspice was stopped")
    assert processes["long"].returncode == -signal.SIGKILL
    assert "started long" in lines and not any(line.startswith("finished long") for line in lines)
    assert elapsed < BOUND
