import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from indels_sim import ngspice
from test_char_command import LONGEST_WAIT_S, RUNS, TOOL, interrupt_session, python_command, session_processes, wait_for
from test_char_runs import REPOSITORY, project

EARLIER_LOG = "earlier log\n"
EARLIER_DECK = "* earlier deck\n"
FO4_MEASUREMENTS = "".join(f"{name} = {value}\n" for name, value in (
    ("fo4_rise_ps", 20), ("fo4_fall_ps", 18), ("fo4_ps", 19), ("ramp_rise_ps", 30), ("ramp_fall_ps", 25)))


# An ngspice of the right version that does what the file mode says: good prints the
# file measurements, fail prints an error and exits with 1, and hang notes its start
# and waits to be stopped.
class StandIn:
    def __init__(self, tmp_path):
        self.control = tmp_path / "control"
        self.control.mkdir()
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "ngspice").write_text(
            "#!/bin/sh\n"
            'if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi\n'
            f'control="{self.control}"\n'
            'case "$(cat "$control/mode")" in\n'
            '  good) cat "$control/measurements" ;;\n'
            '  fail) echo "Error: the stand-in fails as told"; exit 1 ;;\n'
            '  hang) echo "started"; touch "$control/started"; exec sleep 600 ;;\n'
            '  *) echo "Error: no such mode"; exit 3 ;;\n'
            "esac\n")
        (folder / "ngspice").chmod(0o755)
        self.environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
        self.set("good", "value = 1\n")

    def set(self, mode, measurements=None):
        (self.control / "mode").write_text(mode + "\n")
        if measurements is not None:
            (self.control / "measurements").write_text(measurements)

    @property
    def started(self):
        return (self.control / "started").exists()


def contents(folder):
    return {path.name: path.read_text() for path in sorted(Path(folder).iterdir()) if path.is_file()}


def earlier_folder(folder):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(EARLIER_LOG)
    (folder / "run.sp").write_text(EARLIER_DECK)
    return contents(folder)


def beside(folder, suffix):
    return folder.with_name(folder.name + suffix)


# RUNNER

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    ngspice_stand_in = StandIn(tmp_path)
    monkeypatch.setenv("PATH", ngspice_stand_in.environment["PATH"])
    return ngspice_stand_in


def test_failed_run_keeps_the_earlier_folder_and_names_its_own_log(tmp_path, stand_in):
    folder = tmp_path / "runs" / "one"
    assert ngspice.run(folder, "* first deck\n", ["value"], "one") == {"value": 1.0}
    before = contents(folder)
    assert before["run.sp"] == "* first deck\n"

    stand_in.set("fail")
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(folder, "* second deck\n", ["value"], "one")
    assert str(caught.value) == (f"one: ngspice exited with 1; {folder}.failed/run.log, line 1: "
                                 "Error: the stand-in fails as told")
    assert contents(folder) == before
    assert (beside(folder, ".failed") / "run.sp").read_text() == "* second deck\n"
    assert not beside(folder, ".running").exists()


def test_missing_measurement_keeps_the_earlier_folder(tmp_path, stand_in):
    folder = tmp_path / "one"
    ngspice.run(folder, "* first deck\n", ["value"], "one")
    before = contents(folder)

    stand_in.set("good", "other = 2\n")
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(folder, "* second deck\n", ["value"], "one")
    assert str(caught.value) == f"one: {folder}.failed/run.log: no value for value"
    assert contents(folder) == before


def test_good_run_replaces_the_earlier_folder_and_its_failed_one(tmp_path, stand_in):
    folder = tmp_path / "one"
    ngspice.run(folder, "* first deck\n", ["value"], "one")
    stand_in.set("fail")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(folder, "* second deck\n", ["value"], "one")

    stand_in.set("good", "value = 3\n")
    assert ngspice.run(folder, "* third deck\n", ["value"], "one") == {"value": 3.0}
    assert (folder / "run.sp").read_text() == "* third deck\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "control", "one"]


def test_second_failure_replaces_the_first_failed_folder(tmp_path, stand_in):
    folder = tmp_path / "one"
    stand_in.set("fail")
    for deck in ("* first deck\n", "* second deck\n"):
        with pytest.raises(ngspice.NgspiceError):
            ngspice.run(folder, deck, ["value"], "one")
    assert (beside(folder, ".failed") / "run.sp").read_text() == "* second deck\n"
    assert not folder.exists()


# A link left where the runner works, keeps a failed run or puts a good one is
# replaced, and what it leads to stays as it was.
@pytest.mark.parametrize("mode", ["good", "fail"])
def test_links_and_files_beside_the_run_folder_are_not_followed(tmp_path, stand_in, mode):
    victim_folder = tmp_path / "victim"
    (victim_folder / "inside").mkdir(parents=True)
    (victim_folder / "inside" / "kept.txt").write_text(EARLIER_LOG)
    victim_file = tmp_path / "victim.txt"
    victim_file.write_text(EARLIER_LOG)
    folder = tmp_path / "runs" / "one"
    folder.parent.mkdir()
    beside(folder, ".running").symlink_to(victim_folder / "inside")
    beside(folder, ".failed").symlink_to(victim_file)
    folder.symlink_to(victim_folder)

    stand_in.set(mode)
    try:
        ngspice.run(folder, "* deck\n", ["value"], "one")
    except ngspice.NgspiceError:
        assert mode == "fail"
    assert (victim_folder / "inside" / "kept.txt").read_text() == EARLIER_LOG
    assert sorted(path.name for path in victim_folder.rglob("*")) == ["inside", "kept.txt"]
    assert victim_file.read_text() == EARLIER_LOG
    made = beside(folder, ".failed") if mode == "fail" else folder
    assert made.is_dir() and not made.is_symlink()
    assert sorted(path.name for path in made.iterdir()) == [".spiceinit", "run.log", "run.sp"]
    assert not os.path.lexists(beside(folder, ".running"))


def test_working_folder_that_is_a_file_is_replaced(tmp_path, stand_in):
    folder = tmp_path / "one"
    beside(folder, ".running").write_text(EARLIER_LOG)

    assert ngspice.run(folder, "* deck\n", ["value"], "one") == {"value": 1.0}
    assert not beside(folder, ".running").exists()


def test_run_under_a_file_stops_before_any_run(tmp_path, stand_in):
    (tmp_path / "file").write_text(EARLIER_LOG)
    stand_in.set("hang")
    runs = [ngspice.Run(tmp_path / "good" / "a", "* deck\n", ["value"], "a"),
            ngspice.Run(tmp_path / "file" / "b", "* deck\n", ["value"], "b")]

    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run_all(runs, 2)
    assert str(caught.value) == f"{tmp_path / 'file'}: is a regular file, not a folder"
    assert not stand_in.started
    assert not (tmp_path / "good" / "a").exists() and not (tmp_path / "good" / "a.running").exists()


def test_run_under_a_link_that_leads_nowhere_stops_before_any_run(tmp_path, stand_in):
    (tmp_path / "runs").symlink_to(tmp_path / "absent")

    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(tmp_path / "runs" / "one", "* deck\n", ["value"], "one")
    assert str(caught.value) == f"{tmp_path / 'runs'}: is a link that leads nowhere"
    assert not (tmp_path / "absent").exists()


def test_run_below_a_file_stops_before_any_run(tmp_path, stand_in):
    (tmp_path / "file").write_text(EARLIER_LOG)

    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(tmp_path / "file" / "runs" / "one", "* deck\n", ["value"], "one")
    assert str(caught.value) == f"{tmp_path / 'file' / 'runs'}: {tmp_path / 'file'} is a regular file, not a folder"
    assert (tmp_path / "file").read_text() == EARLIER_LOG


def set_immutable(path, on):
    flag = "+i" if on else "-i"
    run = subprocess.run(["chattr", flag, str(path)], capture_output=True, text=True)
    assert run.returncode == 0, f"chattr {flag} {path}: {run.stderr}"


# An immutable folder can't be removed, so the run's own folder is where its log stays.
def test_failed_run_whose_failed_folder_stays_names_its_working_folder(tmp_path, stand_in):
    folder = tmp_path / "one"
    stand_in.set("fail")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(folder, "* first deck\n", ["value"], "one")

    set_immutable(beside(folder, ".failed"), True)
    try:
        with pytest.raises(ngspice.NgspiceError) as caught:
            ngspice.run(folder, "* second deck\n", ["value"], "one")
    finally:
        set_immutable(beside(folder, ".failed"), False)
    assert str(caught.value).endswith(f"; {folder}.failed cannot be made (Operation not permitted), "
                                      f"so the log stays in {folder}.running")
    assert (beside(folder, ".running") / "run.sp").read_text() == "* second deck\n"
    assert (beside(folder, ".failed") / "run.sp").read_text() == "* first deck\n"


def test_good_run_that_cannot_take_the_place_of_the_earlier_one_fails(tmp_path, stand_in):
    folder = tmp_path / "one"
    ngspice.run(folder, "* first deck\n", ["value"], "one")
    before = contents(folder)

    set_immutable(folder, True)
    try:
        with pytest.raises(ngspice.NgspiceError) as caught:
            ngspice.run(folder, "* second deck\n", ["value"], "one")
    finally:
        set_immutable(folder, False)
    assert str(caught.value) == f"one: cannot move {folder}.running to {folder}: Operation not permitted"
    assert contents(folder) == before


# In a process of its own, so that the test sends Ctrl-C to it and not to pytest.
RUN_ONE = """
import sys
from indels_sim import ngspice
try:
    ngspice.run(sys.argv[1], "* second deck\\n", ["value"], "one")
except KeyboardInterrupt:
    sys.exit(130)
"""


def interrupt(command, stand_in, cwd):
    environment = dict(stand_in.environment, PYTHONPATH=str(REPOSITORY / "python"))
    process = subprocess.Popen(command, cwd=cwd, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    stdout, stderr, _ = interrupt_session(
        process, lambda: wait_for(lambda: stand_in.started or process.poll() is not None, "the stand-in to start"))
    assert session_processes(process.pid) == []
    return process.returncode, stdout, stderr


def test_interrupted_run_keeps_the_earlier_folder(tmp_path, stand_in):
    folder = tmp_path / "one"
    ngspice.run(folder, "* first deck\n", ["value"], "one")
    before = contents(folder)

    stand_in.set("hang")
    returncode, _, stderr = interrupt([sys.executable, "-c", RUN_ONE, str(folder)], stand_in, tmp_path)
    assert returncode == 130, stderr
    assert contents(folder) == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "control", "one"]


# BENCH

def bench(stand_in, folder):
    return python_command(REPOSITORY, "bench", "fo4", "--corner", "typ", "--dir", str(folder),
                          environment=stand_in.environment)


def test_failed_bench_keeps_the_earlier_logs(tmp_path):
    stand_in = StandIn(tmp_path)
    stand_in.set("good", FO4_MEASUREMENTS)
    folder = tmp_path / "fo4_typ"
    first = bench(stand_in, folder)
    assert first.returncode == 0, first.stderr
    before = contents(folder / "fo4")

    stand_in.set("fail")
    run = bench(stand_in, folder)
    assert run.returncode == 1, run.stderr
    assert "Traceback" not in run.stderr and len(run.stderr.splitlines()) == 1, run.stderr
    assert f"{folder}/fo4.failed/run.log, line 1: Error: the stand-in fails as told" in run.stderr
    assert contents(folder / "fo4") == before
    assert not (folder / "fo4.running").exists()


def test_interrupted_bench_keeps_the_earlier_logs(tmp_path):
    stand_in = StandIn(tmp_path)
    stand_in.set("good", FO4_MEASUREMENTS)
    folder = tmp_path / "fo4_typ"
    first = bench(stand_in, folder)
    assert first.returncode == 0, first.stderr
    before = contents(folder / "fo4")

    stand_in.set("hang")
    command = [sys.executable, "-m", "indels_sim", "bench", "fo4", "--corner", "typ", "--dir", str(folder)]
    returncode, stdout, stderr = interrupt(command, stand_in, REPOSITORY)
    assert returncode == 130, stderr
    assert "Traceback" not in stderr and len(stderr.splitlines()) == 1, stderr
    assert "interrupted" in stderr
    assert contents(folder / "fo4") == before
    assert not (folder / "fo4.running").exists()


# CHAR

def test_failed_char_run_keeps_the_earlier_run_folder(tmp_path):
    folder = project(tmp_path, "unknown_model.spice")
    before = earlier_folder(folder / RUNS / "leakage_0")

    run = subprocess.run([str(TOOL), "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", "--jobs", "1"],
                         cwd=folder, capture_output=True, text=True, timeout=LONGEST_WAIT_S)
    assert run.returncode == 1, run.stderr
    assert f"{RUNS}/leakage_0.failed/run.log, line 1: Error: unknown subckt" in run.stderr
    assert contents(folder / RUNS / "leakage_0") == before
    assert sorted(path.name for path in (folder / RUNS).iterdir()) == ["leakage_0", "leakage_0.failed"]


def test_interrupted_char_keeps_the_earlier_run_folders(tmp_path):
    folder = project(tmp_path, None)
    shutil.copy(REPOSITORY / "cells" / "dly_hf1.spice", folder / "build" / "extracted" / "dly_hf1.spice")
    before = {name: earlier_folder(folder / RUNS / name) for name in ("leakage_0", "leakage_1")}
    stand_in = StandIn(tmp_path)
    stand_in.set("hang")

    command = [str(TOOL), "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", "--jobs", "2"]
    returncode, _, stderr = interrupt(command, stand_in, folder)
    assert returncode == 130, stderr
    assert {name: contents(folder / RUNS / name) for name in before} == before
    assert sorted(path.name for path in (folder / RUNS).iterdir()) == ["leakage_0", "leakage_1"]
