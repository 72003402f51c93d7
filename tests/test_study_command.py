import os
import subprocess
import sys

import pytest

from test_bench_command import (EARLIER, NOT_TEXT, PDLY4, REPOSITORY, indels_sim, project, simulations,
                                stand_in)
from test_char_command import assert_clean_error, interrupt_session, session_processes, wait_for

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
FO4 = ("printf 'fo4_rise_ps = 60\\nfo4_fall_ps = 70\\nfo4_ps = 65\\nramp_rise_ps = 100\\nramp_fall_ps = 90\\n'\n"
       "exit 0\n")


# Root writes into a folder whatever its mode, unless it gives up the right to.
def without_override():
    return ("setpriv", "--bounding-set", "-dac_override", "--") if os.geteuid() == 0 else ()


def study_folder(folder):
    (folder / "study").mkdir()
    (folder / "study" / "study.md").write_text(EARLIER)
    return folder / "study"


def entries(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def assert_refused(run, calls, message):
    assert_clean_error(run, message)
    assert simulations(calls) == []


# OUTPUT FOLDER

def test_empty_output_is_refused(tmp_path):
    folder = project(tmp_path)
    environment, calls = stand_in(tmp_path)
    before = entries(folder)

    run = indels_sim(folder, "study", "-o", "", environment=environment)
    assert run.returncode == 2, run.stderr
    assert "error: argument -o: is an empty path" in run.stderr
    assert simulations(calls) == []
    assert entries(folder) == before


def make_regular_file(path):
    path.write_text(EARLIER)


def make_link_to_a_file(path):
    make_regular_file(path.with_name("target.md"))
    path.symlink_to("target.md")


def make_pipe(path):
    os.mkfifo(path)


def make_link_to_a_pipe(path):
    os.mkfifo(path.with_name("pipe"))
    path.symlink_to("pipe")


@pytest.mark.parametrize("make, kind", [
    (make_regular_file, "a regular file"),
    (make_link_to_a_file, "a regular file"),
    (make_pipe, "a pipe"),
    (make_link_to_a_pipe, "a pipe"),
], ids=["regular file", "link to a file", "pipe", "link to a pipe"])
def test_output_that_is_not_a_folder_is_refused(tmp_path, make, kind):
    folder = project(tmp_path)
    make(folder / "out")
    environment, calls = stand_in(tmp_path)
    before = entries(folder)

    run = indels_sim(folder, "study", "-o", "out", environment=environment)
    assert_refused(run, calls, f"indels study: out: is {kind}, not a folder")
    assert entries(folder) == before
    if kind == "a regular file":
        assert (folder / "out").read_text() == EARLIER


def test_output_under_a_regular_file_is_refused(tmp_path):
    folder = project(tmp_path)
    (folder / "taken").write_text(EARLIER)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "study", "-o", "taken/study", environment=environment)
    assert_refused(run, calls, "indels study: taken/study: taken is not a folder")
    assert (folder / "taken").read_text() == EARLIER


# The study runs without the right to override a folder's mode, so the mode
# stops it as root too.
@pytest.mark.parametrize("output, message", [
    ("study", "study: cannot write in the folder: Permission denied"),
    ("study/new", "study/new: cannot write in study: Permission denied"),
], ids=["the folder", "the folder above"])
def test_folder_that_cannot_be_written_is_refused_before_any_simulation(tmp_path, output, message):
    folder = project(tmp_path)
    study = study_folder(folder)
    study.chmod(0o555)
    environment, calls = stand_in(tmp_path)

    try:
        run = indels_sim(folder, "study", "-o", output, environment=environment, prefix=without_override())
    finally:
        study.chmod(0o755)
    assert_refused(run, calls, f"indels study: {message}")
    assert entries(study) == ["study.md"]
    assert (study / "study.md").read_text() == EARLIER


def test_run_folder_on_a_regular_file_is_refused_before_any_simulation(tmp_path):
    folder = project(tmp_path)
    study = study_folder(folder)
    (study / "trim").write_text(EARLIER)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "study", "-o", "study", environment=environment)
    assert_refused(run, calls, "indels study: study/trim/typ_1p20V_25C: study/trim is a regular file, not a folder")
    assert entries(study) == ["study.md", "trim"]


# ARGUMENTS

def test_jobs_below_one_is_a_wrong_argument(tmp_path):
    folder = project(tmp_path)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "study", "-o", "study", "--jobs", "-1", environment=environment)
    assert run.returncode == 2, run.stderr
    assert "argument --jobs: '-1' is not a whole number from 1 to 1024" in run.stderr
    assert "Traceback" not in run.stderr
    assert not calls.exists()
    assert not (folder / "study").exists()


# INPUTS

def test_missing_kit_netlist_fails_the_study_at_once(tmp_path):
    folder = project(tmp_path)
    study = study_folder(folder)
    (folder / "build" / "extracted" / "sg13g2_mux4_1.spice").unlink()
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "study", "-o", "study", environment=environment)
    assert_refused(run, calls, "indels study: build/extracted/sg13g2_mux4_1.spice: no such file; "
                               "run signoff extract signoff/indels.toml sg13g2_mux4_1")
    assert entries(study) == ["study.md"]


def test_binary_netlist_is_named_before_any_simulation(tmp_path):
    folder = project(tmp_path)
    (folder / PDLY4).write_bytes(NOT_TEXT)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "study", "-o", "study", environment=environment)
    assert_refused(run, calls, f"indels study: {PDLY4}, line 3: is not text, byte 54 is 0xff")
    assert not (folder / "study").exists()


def test_binary_kit_chains_are_named_before_any_simulation(tmp_path):
    folder = project(tmp_path)
    (folder / "benches" / "kit_chains.sp").write_bytes(b"* KIT CHAINS\n\x00\n")
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "study", "-o", "study", environment=environment)
    assert_refused(run, calls, "indels study: benches/kit_chains.sp, line 2: is not text, byte 13 is 0x00")


# RUNS

# The stand-in gives the FO4 figures and fails every other deck, so with one
# job the study stops at the first deck after the FO4 runs.
def test_fo4_runs_at_every_corner_before_the_other_decks(tmp_path):
    folder = project(tmp_path)
    study = study_folder(folder)
    environment, calls = stand_in(tmp_path, 'case "$(head -n 1 run.sp)" in "fo4 at "*)\n' + FO4 + "esac\n"
                                            "echo 'Error: the stand-in simulates FO4 alone'\nexit 1\n")

    run = indels_sim(folder, "study", "-o", "study", "--jobs", "1", environment=environment)
    assert_clean_error(run, "indels study: bench hold_fix at typ_1p20V_25C: ngspice exited with 1; "
                            "study/hold_fix/typ_1p20V_25C/hold_fix.failed/run.log, line 1: "
                            "Error: the stand-in simulates FO4 alone; the deck read build/extracted/dly_hf1.spice, "
                            "build/extracted/dly_hf2.spice, build/extracted/sg13g2_dlygate4sd1_1.spice, "
                            "build/extracted/sg13g2_dlygate4sd2_1.spice, build/extracted/sg13g2_inv_1.spice\n")
    assert simulations(calls) == [*(study.resolve() / "fo4" / corner / "fo4.running" for corner in CORNERS),
                                  study.resolve() / "hold_fix" / CORNERS[0] / "hold_fix.running"]
    assert (study / "study.md").read_text() == EARLIER


# CTRL-C

def partials(folder):
    return sorted(str(path) for path in folder.rglob("*.partial"))


def test_ctrl_c_stops_every_run_and_keeps_the_earlier_study(tmp_path):
    folder = project(tmp_path)
    study = study_folder(folder)
    environment, calls = stand_in(tmp_path, "sleep 600\n")
    environment["PYTHONPATH"] = str(REPOSITORY / "python")

    process = subprocess.Popen([sys.executable, "-m", "indels_sim", "study", "-o", "study", "--jobs", "2"],
                               cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)

    def ready():
        wait_for(lambda: len(simulations(calls)) == 2, "two ngspice runs")
        wait_for(lambda: sum(name == "ngspice" for _, name in session_processes(process.pid)) == 2,
                 "two ngspice processes")

    stdout, stderr, stopped_s = interrupt_session(process, ready)

    assert process.returncode == 130, stderr
    assert stopped_s < 1, f"the study took {stopped_s:.1f} s to stop"
    assert stderr == "indels study: interrupted; no output was written\n"
    assert stdout == ""
    assert session_processes(process.pid) == []
    assert len(simulations(calls)) == 2
    assert (study / "study.md").read_text() == EARLIER
    assert partials(folder) == []
