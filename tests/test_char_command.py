import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from test_char_runs import CASES, EARLIER, FILLER_GROUP, REPOSITORY, project

TOOL = REPOSITORY / "build" / "tool" / "indels"
RUNS = Path("build") / "char" / "dly_hf1" / "typ_1p20V_25C"
LONGEST_WAIT_S = 120  # a command that has not ended by then has hung
NOT_TEXT = b".subckt dly_hf1 A X VDD VDDQ VSS\nXMN1 n1 A VSS VSS \xff\xfe\x00\x06 w=0.30u\n"


def tool(folder, *arguments, environment=None):
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")
    return subprocess.run([str(TOOL), *arguments], cwd=folder, capture_output=True, text=True, env=environment,
                          timeout=LONGEST_WAIT_S)


def python_command(folder, *arguments, environment=None):
    environment = dict(environment or os.environ, PYTHONPATH=str(REPOSITORY / "python"))
    return subprocess.run([sys.executable, "-m", "indels_sim", *arguments], cwd=folder, capture_output=True,
                          text=True, env=environment, timeout=LONGEST_WAIT_S)


# An ngspice of the right version that only notes each call, so a test sees whether
# char started any simulation.
def recording_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    calls = tmp_path / "ngspice_calls"
    (folder / "ngspice").write_text(f'#!/bin/sh\necho "$@" >> "{calls}"\n'
                                    "echo '** ngspice-45 : Circuit level simulation program'\n")
    (folder / "ngspice").chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}"), calls


def run_folders(folder):
    runs = folder / RUNS
    return sorted(entry.name for entry in runs.iterdir()) if runs.is_dir() else []


def partials(folder):
    return sorted(str(path) for path in folder.rglob("*.partial"))


def assert_clean_error(run, *words):
    assert run.returncode == 1, run.stderr
    assert "Traceback" not in run.stderr, run.stderr
    assert len(run.stderr.splitlines()) == 1, run.stderr
    for word in words:
        assert word in run.stderr, run.stderr


# Asking ngspice for its version is no simulation.
def assert_nothing_simulated(folder, calls):
    if calls.exists():
        assert set(calls.read_text().splitlines()) == {"-v"}, calls.read_text()
    assert not (folder / "build" / "char").exists()


# OUTPUTS

def test_link_to_a_regular_file_is_written_through(tmp_path):
    folder = project(tmp_path, "filler.spice", cell="fill_s")
    (folder / "kept.lib").write_text(EARLIER)
    (folder / "out.lib").unlink()
    (folder / "out.lib").symlink_to("kept.lib")

    run = tool(folder, "char", "fill_s", "--corner", "typ", "-o", "out.lib")
    assert run.returncode == 0, run.stderr
    assert (folder / "out.lib").is_symlink()
    assert os.readlink(folder / "out.lib") == "kept.lib"
    assert (folder / "kept.lib").read_text() == FILLER_GROUP
    assert partials(folder) == []


def make_pipe(folder):
    (folder / "out.lib").unlink()
    os.mkfifo(folder / "out.lib")


def make_link_to_a_pipe(folder):
    (folder / "out.lib").unlink()
    os.mkfifo(folder / "pipe")
    (folder / "out.lib").symlink_to("pipe")


def make_directory(folder):
    (folder / "out.lib").unlink()
    (folder / "out.lib").mkdir()
    (folder / "out.lib" / "inside").write_text(EARLIER)


def make_dangling_link(folder):
    (folder / "out.lib").unlink()
    (folder / "out.lib").symlink_to("absent.lib")


# The netlist is good, so only the output stops the run, and it must stop it before
# the first simulation.
@pytest.mark.parametrize("make, message", [
    (make_pipe, "out.lib: is a pipe, not a regular file"),
    (make_link_to_a_pipe, "out.lib: is a pipe, not a regular file"),
    (make_directory, "out.lib: is a directory, not a regular file"),
    (make_dangling_link, "out.lib: is a link that leads nowhere"),
], ids=["pipe", "link to a pipe", "directory", "dangling link"])
def test_output_that_is_not_a_regular_file_is_refused_before_any_simulation(tmp_path, make, message):
    folder = project(tmp_path, None)
    shutil.copy(REPOSITORY / "cells" / "dly_hf1.spice", folder / "build" / "extracted" / "dly_hf1.spice")
    make(folder)
    environment, calls = recording_ngspice(tmp_path)
    before = {path.name: (path.is_symlink(), os.lstat(path).st_mode) for path in folder.iterdir()}

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", environment=environment)
    assert_clean_error(run, f"indels char: {message}")
    assert not calls.exists(), calls.read_text()
    assert not (folder / "build" / "char").exists()
    assert {path.name: (path.is_symlink(), os.lstat(path).st_mode) for path in folder.iterdir()} == before
    assert partials(folder) == []


# The same refusal from Python's char called straight, and from indels for a filler,
# which char writes without ngspice.
@pytest.mark.parametrize("runner, cell", [("python", "fill_s"), ("python", "dly_hf1"), ("tool", "fill_s")])
@pytest.mark.parametrize("make", [make_pipe, make_link_to_a_pipe], ids=["pipe", "link to a pipe"])
def test_pipe_output_is_refused_by_each_way_into_char(tmp_path, runner, cell, make):
    folder = project(tmp_path, None, cell=cell)
    netlist = CASES / "filler.spice" if cell == "fill_s" else REPOSITORY / "cells" / "dly_hf1.spice"
    shutil.copy(netlist, folder / "build" / "extracted" / f"{cell}.spice")
    make(folder)
    environment, calls = recording_ngspice(tmp_path)
    before = {path.name: (path.is_symlink(), os.lstat(path).st_mode) for path in folder.iterdir()}

    arguments = ["char", cell, "--corner", "typ", "-o", "out.lib"]
    if runner == "python":
        run = python_command(folder, *arguments, environment=environment)
    else:
        run = tool(folder, *arguments, environment=environment)
    assert_clean_error(run, "indels char: out.lib: is a pipe, not a regular file")
    assert run.stdout == ""
    assert not calls.exists(), calls.read_text()
    assert not (folder / "build" / "char").exists()
    assert {path.name: (path.is_symlink(), os.lstat(path).st_mode) for path in folder.iterdir()} == before
    assert partials(folder) == []


def test_directory_output_keeps_what_it_holds(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    make_directory(folder)
    environment, calls = recording_ngspice(tmp_path)

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", environment=environment)
    assert_clean_error(run, "out.lib: is a directory")
    assert [path.name for path in (folder / "out.lib").iterdir()] == ["inside"]
    assert_nothing_simulated(folder, calls)


# One rule for every command: the folder of a file output must exist.
@pytest.mark.parametrize("command", [
    ["cell", "dly_hf1", "-o", "{absent}/dly_hf1.gds"],
    ["site", "-o", "{absent}/site.lef"],
    ["template", "-o", "{absent}/template.tcl"],
    ["char", "dly_hf1", "--corner", "typ", "-o", "{absent}/dly_hf1.lib"],
    ["char", "fill_s", "--corner", "typ", "-o", "{absent}/fill_s.lib"],
], ids=["cell", "site", "template", "char", "char of a filler"])
def test_file_output_in_a_missing_folder_is_refused(tmp_path, command):
    folder = project(tmp_path, "stuck_output.spice")
    shutil.copy(CASES / "filler.spice", folder / "build" / "extracted" / "fill_s.spice")
    shutil.copy(REPOSITORY / "lef" / "fill_s.lef", folder / "build" / "fill_s.lef")
    (folder / "cells").symlink_to(REPOSITORY / "cells")
    absent = folder / "groups" / "typ"
    (folder / "groups").mkdir()
    environment, calls = recording_ngspice(tmp_path)

    run = tool(folder, *(word.format(absent=absent) for word in command), environment=environment)
    assert run.returncode == 1, run.stderr
    assert str(absent) in run.stderr
    assert "Traceback" not in run.stderr
    assert list((folder / "groups").iterdir()) == []
    assert_nothing_simulated(folder, calls)


def test_char_names_the_missing_folder(tmp_path):
    folder = project(tmp_path, "filler.spice", cell="fill_s")

    run = tool(folder, "char", "fill_s", "--corner", "typ", "-o", "lib/typ/fill_s.lib")
    assert_clean_error(run, "indels char: lib/typ/fill_s.lib: the folder lib/typ does not exist")
    assert not (folder / "lib").exists()


# A folder output is made when it is missing, but not the folders above it.
@pytest.mark.parametrize("command", [
    ["soft", "-o", "absent/soft"],
    ["study", "-o", "absent/study"],
    ["verilog", "lib/indels_typ_1p20V_25C.lib", "-o", "absent/verilog"],
])
def test_folder_output_in_a_missing_folder_is_refused(tmp_path, command):
    run = python_command(tmp_path, *command)
    assert_clean_error(run, f"indels {command[0]}: {command[-1]}: the folder absent does not exist")
    assert list(tmp_path.iterdir()) == []


# TEXT INPUTS

def test_binary_netlist_is_named_as_not_text(tmp_path):
    folder = project(tmp_path, None)
    (folder / "build" / "extracted" / "dly_hf1.spice").write_bytes(NOT_TEXT)
    environment, calls = recording_ngspice(tmp_path)

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", environment=environment)
    assert_clean_error(run, "indels char: build/extracted/dly_hf1.spice, line 2: is not text, byte 51 is 0xff")
    assert (folder / "out.lib").read_text() == EARLIER
    assert_nothing_simulated(folder, calls)


def test_binary_filler_netlist_is_named_as_not_text(tmp_path):
    folder = project(tmp_path, None, cell="fill_s")
    (folder / "build" / "extracted" / "fill_s.spice").write_bytes(NOT_TEXT.replace(b"dly_hf1", b"fill_s"))

    run = tool(folder, "char", "fill_s", "--corner", "typ", "-o", "out.lib")
    assert_clean_error(run, "build/extracted/fill_s.spice, line 2: is not text")
    assert (folder / "out.lib").read_text() == EARLIER


def test_binary_lef_is_named_as_not_text(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    (folder / "build" / "dly_hf1.lef").write_bytes(b"MACRO dly_hf1\n  SIZE \x00\x00 BY 5.04 ;\n")
    environment, calls = recording_ngspice(tmp_path)

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", environment=environment)
    assert_clean_error(run, "indels char: build/dly_hf1.lef, line 2: is not text, byte 21 is 0x00")
    assert (folder / "out.lib").read_text() == EARLIER
    assert_nothing_simulated(folder, calls)


def test_netlist_that_is_a_pipe_is_refused(tmp_path):
    folder = project(tmp_path, None, cell="fill_s")
    os.mkfifo(folder / "build" / "extracted" / "fill_s.spice")

    run = tool(folder, "char", "fill_s", "--corner", "typ", "-o", "out.lib")
    assert_clean_error(run, "build/extracted/fill_s.spice: is a pipe, not a regular file")


def test_binary_group_is_named_as_not_text_by_the_merge(tmp_path):
    folder = project(tmp_path, None)
    (folder / "good.lib").write_text(FILLER_GROUP)
    (folder / "binary.lib").write_bytes(b"/* indels char: cell dly_hf1, corner typ_1p20V_25C */\n\x93\x00\n")

    run = python_command(folder, "merge", "--corner", "typ", "-o", "out.lib", "good.lib", "binary.lib")
    assert_clean_error(run, "indels merge: binary.lib, line 2: is not text, byte 54 is 0x93")
    assert (folder / "out.lib").read_text() == EARLIER
    assert partials(folder) == []


# FAILED RUNS

# With one job, the failed run is the only one that was started.
@pytest.mark.parametrize("netlist, message", [
    ("unknown_model.spice", "leakage_0.failed/run.log, line 1: Error: unknown subckt: xdut.xmn1 x a vss vss "
                            "xdut.sg13_lv_nmos_unknown"),
    ("truncated.spice", "leakage_0.failed/run.log, line 2: Error: Mismatch of .subckt ... .ends statements!"),
])
def test_failed_ngspice_run_quotes_its_log_and_stops_the_cell(tmp_path, netlist, message):
    folder = project(tmp_path, netlist)

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", "--jobs", "1")
    assert_clean_error(run, "indels char: dly_hf1 at typ_1p20V_25C, leakage with A=0: ngspice exited with 1; "
                       f"{RUNS}/{message}")
    assert run_folders(folder) == ["leakage_0.failed"]
    assert (folder / "out.lib").read_text() == EARLIER
    assert partials(folder) == []


# Both leakage runs start together, and the first in order is named whichever ends first.
# leakage_1 keeps its failed folder only when it ended before leakage_0's failure killed it.
def test_failed_run_with_two_jobs_names_the_first_run_in_order(tmp_path):
    folder = project(tmp_path, "unknown_model.spice")

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", "--jobs", "2")
    assert_clean_error(run, "dly_hf1 at typ_1p20V_25C, leakage with A=0: ngspice exited with 1")
    assert run_folders(folder) in (["leakage_0.failed"], ["leakage_0.failed", "leakage_1.failed"])


def test_missing_measurement_stops_the_cell(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", "--jobs", "1")
    assert_clean_error(run, "dly_hf1 at typ_1p20V_25C, arc A to X at 0.01 ns and 0.5 fF")
    assert run_folders(folder) == ["leakage_0", "leakage_1", "point_0_0.failed"]


def test_run_folder_that_is_a_file_is_named(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    (folder / RUNS).parent.mkdir(parents=True)
    (folder / RUNS).write_text(EARLIER)

    run = tool(folder, "char", "dly_hf1", "--corner", "typ", "-o", "out.lib")
    assert_clean_error(run, f"indels char: {RUNS}: is a regular file, not a folder")
    assert (folder / "out.lib").read_text() == EARLIER


# CTRL-C

def session_processes(session):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if int(fields[3]) == session:
            found.append((int(entry.name), name))
    return found


def wait_for(condition, what):
    deadline = time.monotonic() + LONGEST_WAIT_S
    while not condition():
        if time.monotonic() > deadline:
            pytest.fail(f"waited {LONGEST_WAIT_S} s for {what}")
        time.sleep(0.02)


# Sends Ctrl-C to the process group once ready() holds, and kills the group if it
# outlives the wait, so that no test leaves ngspice behind.
def interrupt_session(process, ready):
    try:
        ready()
        os.killpg(process.pid, signal.SIGINT)
        interrupted = time.monotonic()
        stdout, stderr = process.communicate(timeout=LONGEST_WAIT_S)
        return stdout, stderr, time.monotonic() - interrupted
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()


# The runs are the schematic's, which settle, so nothing but the Ctrl-C stops them.
def test_ctrl_c_stops_every_run_and_writes_nothing(tmp_path):
    folder = project(tmp_path, None)
    shutil.copy(REPOSITORY / "cells" / "dly_hf1.spice", folder / "build" / "extracted" / "dly_hf1.spice")
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")

    process = subprocess.Popen([str(TOOL), "char", "dly_hf1", "--corner", "typ", "-o", "out.lib", "--jobs", "2"],
                               cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)
    started = []

    def ready():
        wait_for(lambda: len(run_folders(folder)) >= 4, "four run folders")
        wait_for(lambda: any(name == "ngspice" for _, name in session_processes(process.pid)), "an ngspice")
        started.append(len(run_folders(folder)))

    stdout, stderr, stopped_s = interrupt_session(process, ready)

    assert process.returncode == 130, stderr
    assert stopped_s < 1, f"char took {stopped_s:.1f} s to stop"
    assert stderr == "indels char: interrupted; no output was written\n"
    assert stdout == ""
    assert session_processes(process.pid) == []
    assert len(run_folders(folder)) <= started[0] + 2
    assert (folder / "out.lib").read_text() == EARLIER
    assert partials(folder) == []


# ARGUMENTS

@pytest.mark.parametrize("command", [["char", "dly_hf1", "--corner", "typ", "-o", "out.lib"], ["study", "-o", "study"]],
                         ids=["char", "study"])
@pytest.mark.parametrize("jobs", ["0", "-1", "1025", "abc", "+3", "2.5", ""])
def test_jobs_outside_one_to_1024_is_a_wrong_argument(tmp_path, command, jobs):
    folder = project(tmp_path, None)

    run = python_command(folder, *command, "--jobs", jobs)
    assert run.returncode == 2, run.stderr
    assert f"argument --jobs: '{jobs}' is not a whole number from 1 to 1024" in run.stderr
    assert (folder / "out.lib").read_text() == EARLIER
    assert not (folder / "study").exists()


@pytest.mark.parametrize("jobs", ["1", "1024"])
def test_jobs_at_the_limits_is_taken(tmp_path, jobs):
    folder = project(tmp_path, "filler.spice", cell="fill_s")

    run = python_command(folder, "char", "fill_s", "--corner", "typ", "-o", "out.lib", "--jobs", jobs)
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("arguments, message", [
    (["--cor", "typ"], "the following arguments are required: --corner"),
    (["--corner", "typ", "--jo", "2"], "unrecognized arguments: --jo 2"),
], ids=["--cor", "--jo"])
def test_shortened_option_is_a_wrong_argument(tmp_path, arguments, message):
    folder = project(tmp_path, "filler.spice", cell="fill_s")

    run = python_command(folder, "char", "fill_s", "-o", "out.lib", *arguments)
    assert run.returncode == 2, run.stderr
    assert message in run.stderr
    assert (folder / "out.lib").read_text() == EARLIER


@pytest.mark.parametrize("step", ["0", "-1", "nan", "inf", "2p"])
def test_bench_step_that_is_not_above_zero_is_a_wrong_argument(tmp_path, step):
    run = python_command(tmp_path, "bench", "fo4", "--corner", "typ", "--step", step)
    assert run.returncode == 2, run.stderr
    assert f"argument --step: '{step}' is not a number of ps above 0" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_bench_folder_without_a_corner_is_a_wrong_argument(tmp_path):
    run = python_command(tmp_path, "bench", "fo4", "--dir", "fo4")
    assert run.returncode == 2, run.stderr
    assert "--dir needs --corner" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_bench_folder_that_is_a_file_is_an_error_of_one_line(tmp_path):
    (tmp_path / "fo4").write_text(EARLIER)

    run = python_command(REPOSITORY, "bench", "fo4", "--corner", "typ", "--dir", str(tmp_path / "fo4"))
    assert_clean_error(run, f"indels bench: {tmp_path / 'fo4'}: is a regular file, not a folder")
    assert (tmp_path / "fo4").read_text() == EARLIER
