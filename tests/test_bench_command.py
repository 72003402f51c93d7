import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_char_command import LONGEST_WAIT_S, assert_clean_error

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "benches"
OUR_CELLS = ("dly_hf1", "dly_hf2", "pdly4")
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1", "sg13g2_mux4_1")
EARLIER = "earlier output\n"
VERSION = "** ngspice-45 : Circuit level simulation program"
NOT_TEXT = b"* pdly4\n.subckt pdly4 A S0 S1 X VDD VDDQ VSS\nX0 m2 t1 \xff\xfe VDD sg13_lv_pmos\n.ends pdly4\n"
PDLY4 = Path("build") / "extracted" / "pdly4.spice"


# PROJECT

# A folder laid out like the repository root. Its netlists hold each cell's
# .subckt and nothing more, which is all that the checks before the first
# simulation read.
def project(tmp_path):
    folder = tmp_path / "project"
    (folder / "signoff").mkdir(parents=True)
    for name in ("indels.toml", "indels.limits.toml"):
        shutil.copy(REPOSITORY / "signoff" / name, folder / "signoff" / name)
    shutil.copytree(REPOSITORY / "benches", folder / "benches")
    extracted = folder / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell in OUR_CELLS + KIT_CELLS:
        (extracted / f"{cell}.spice").write_text(f"* {cell}\n.subckt {cell} A X VDD VSS\n.ends {cell}\n")
    for cell in OUR_CELLS:
        shutil.copy(REPOSITORY / "lef" / f"{cell}.lef", folder / "build" / f"{cell}.lef")
    return folder


# An ngspice of the right version that notes where and how it was called. It
# runs the script for a simulation, and by default fails it.
def stand_in(tmp_path, script="echo 'Error: the stand-in does not simulate'\nexit 1\n"):
    folder = tmp_path / "bin"
    folder.mkdir()
    calls = tmp_path / "ngspice_calls"
    (folder / "ngspice").write_text(f'#!/bin/sh\necho "$PWD $*" >> "{calls}"\n'
                                    f'if [ "$1" = -v ]; then echo "{VERSION}"; exit 0; fi\n' + script)
    (folder / "ngspice").chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}"), calls


# The folder of each simulation, in the order of the calls. Asking for the version is none.
def simulations(calls):
    if not calls.exists():
        return []
    lines = [line.rsplit(" ", 2) for line in calls.read_text().splitlines()]
    return [Path(line[0]) for line in lines if line[1:] == ["-b", "run.sp"]]


def indels_sim(folder, *arguments, environment=None, prefix=()):
    environment = dict(environment or os.environ, PYTHONPATH=str(REPOSITORY / "python"))
    return subprocess.run([*prefix, sys.executable, "-m", "indels_sim", *arguments], cwd=folder,
                          capture_output=True, text=True, env=environment, timeout=LONGEST_WAIT_S)


def assert_refused(run, calls, message):
    assert_clean_error(run, message)
    assert simulations(calls) == []


# --STEP

@pytest.mark.parametrize("step", ["0", "-1", "nan"])
def test_step_not_above_zero_is_refused_before_any_simulation(tmp_path, step):
    folder = project(tmp_path)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "fo4", "--corner", "typ", "--step", step, environment=environment)
    assert run.returncode == 2, run.stderr
    assert f"argument --step: '{step}' is not a number of ps above 0" in run.stderr
    assert "Traceback" not in run.stderr
    assert not calls.exists()
    assert not (folder / "build" / "benches").exists()


# RUN FOLDER

@pytest.mark.parametrize("given, message", [
    ("taken", "indels bench: taken: is a regular file, not a folder"),
    ("taken/fo4", "indels bench: taken/fo4: taken is a regular file, not a folder"),
], ids=["onto a file", "under a file"])
def test_run_folder_on_a_regular_file_is_refused(tmp_path, given, message):
    folder = project(tmp_path)
    (folder / "taken").write_text(EARLIER)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "fo4", "--corner", "typ", "--dir", given, environment=environment)
    assert_refused(run, calls, message)
    assert (folder / "taken").read_text() == EARLIER


# DECKS

def test_binary_deck_is_named_as_not_text(tmp_path):
    folder = project(tmp_path)
    deck = folder / "benches" / "trim.sp"
    deck.write_bytes(deck.read_bytes().replace(b"pdly4 at its four codes\n", b"pdly4 \x00\x93\n", 1))
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "trim", "--corner", "typ", environment=environment)
    assert_refused(run, calls, "indels bench: benches/trim.sp, line 1: is not text, byte 20 is 0x00")


def test_binary_included_file_is_named_as_not_text(tmp_path):
    folder = project(tmp_path)
    load = folder / "benches" / "hold_fix_load.sp"
    load.write_bytes(b"* HOLD-FIX LOAD\n.subckt hold_fix_load A VDD VSS\n\xc3\x28\n")
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "trim", "--corner", "typ", environment=environment)
    assert_refused(run, calls, "indels bench: benches/hold_fix_load.sp, line 3: is not text, byte 48 is 0xc3")


def test_missing_included_file_names_the_deck_and_its_line(tmp_path):
    folder = project(tmp_path)
    (folder / "benches" / "kit_chains.sp").unlink()
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "noise_dly_hf1", "--corner", "typ", environment=environment)
    assert_refused(run, calls, "indels bench: benches/noise_dly_hf1.sp, line 31: kit_chains.sp is not in benches")


# NETLISTS

@pytest.mark.parametrize("case, message", [
    ("pdly4_empty.spice", f"{PDLY4}: is empty"),
    ("pdly4_garbled.spice", f"{PDLY4}: no .subckt pdly4, which bench trim needs"),
    ("pdly4_truncated.spice", f"{PDLY4}, line 2: .subckt pdly4 has no .ends"),
    ("pdly4_other_cell.spice", f"{PDLY4}: no .subckt pdly4, which bench trim needs"),
    ("pdly4_nested.spice", f"{PDLY4}, line 4: .subckt pdly4 begins inside .subckt pdly4_stage of line 2, "
                           "which has no .ends"),
    ("pdly4_stray_ends.spice", f"{PDLY4}, line 5: .ends without a .subckt"),
    ("pdly4_wrong_ends.spice", f"{PDLY4}, line 4: .ends dly_hf2 closes .subckt pdly4 of line 2"),
    (NOT_TEXT, f"{PDLY4}, line 3: is not text, byte 54 is 0xff"),
], ids=["empty", "garbled", "truncated", "other cell", "nested", "stray ends", "wrong ends", "binary"])
def test_bad_netlist_is_named_with_its_line_before_any_simulation(tmp_path, case, message):
    folder = project(tmp_path)
    if isinstance(case, bytes):
        (folder / PDLY4).write_bytes(case)
    else:
        shutil.copy(CASES / case, folder / PDLY4)
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "trim", "--corner", "typ", environment=environment)
    assert_refused(run, calls, f"indels bench: {message}")
    assert not (folder / "build" / "benches").exists()


def test_missing_kit_netlist_is_named_before_any_simulation(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "extracted" / "sg13g2_mux4_1.spice").unlink()
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "trim_compare", "--corner", "typ", environment=environment)
    assert_refused(run, calls, "indels bench: build/extracted/sg13g2_mux4_1.spice: no such file; "
                               "run signoff extract signoff/indels.toml sg13g2_mux4_1")


def test_missing_lef_is_named_before_any_simulation(tmp_path):
    folder = project(tmp_path)
    (folder / "build" / "dly_hf2.lef").unlink()
    environment, calls = stand_in(tmp_path)

    run = indels_sim(folder, "bench", "hold_fix", "--corner", "typ", environment=environment)
    assert_refused(run, calls, "indels bench: build/dly_hf2.lef: No such file or directory")


# The netlist is our own inverter, the schematic of dly_hf2 and a pdly4 whose
# device the kit lacks. FO4 reads the inverter alone and passes, and the trim
# deck is the one that fails.
def test_failed_ngspice_run_names_its_bench_netlists_and_log_line(tmp_path):
    folder = project(tmp_path)
    extracted = folder / "build" / "extracted"
    shutil.copy(CASES / "inverter.spice", extracted / "sg13g2_inv_1.spice")
    shutil.copy(REPOSITORY / "cells" / "dly_hf2.spice", extracted / "dly_hf2.spice")
    shutil.copy(CASES / "pdly4_unknown_model.spice", folder / PDLY4)

    run = indels_sim(folder, "bench", "trim", "--corner", "typ")
    assert_clean_error(run, "indels bench: bench trim at typ_1p20V_25C: ngspice exited with 1; "
                            "build/benches/trim/typ_1p20V_25C/trim.failed/run.log, line 1: Error: unknown subckt: "
                            "xcell_00.xmn1 ",
                       "; the deck read build/extracted/pdly4.spice, build/extracted/dly_hf2.spice, "
                       "build/extracted/sg13g2_inv_1.spice\n")
    assert "fo4" not in run.stderr


# SIGNOFF'S ENVIRONMENT

def signoff_environment(folder, environment, netlist):
    header = folder / "header.sp"
    header.write_text(f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".temp 25\n.param vdd=1.2\n")
    return dict(environment, SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_VDD="1.2", SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder / "run"))


def test_signoff_netlist_without_a_cell_of_the_bench_is_named(tmp_path):
    folder = project(tmp_path)
    environment, calls = stand_in(tmp_path)
    netlist = CASES / "signoff_without_pdly4.spice"

    run = indels_sim(folder, "bench", "trim", environment=signoff_environment(folder, environment, netlist))
    assert_refused(run, calls, f"indels bench: {netlist}: no .subckt pdly4, which bench trim needs")
    assert not (folder / "run").exists()


def test_signoff_folder_that_is_a_regular_file_is_refused(tmp_path):
    folder = project(tmp_path)
    environment, calls = stand_in(tmp_path)
    environment = signoff_environment(folder, environment, CASES / "inverter.spice")
    (folder / "run").write_text(EARLIER)

    run = indels_sim(folder, "bench", "fo4", environment=environment)
    assert_refused(run, calls, f"indels bench: SIGNOFF_DIR {folder / 'run'}: is a regular file, not a folder")
    assert (folder / "run").read_text() == EARLIER


def test_binary_signoff_header_is_named_as_not_text(tmp_path):
    folder = project(tmp_path)
    environment, calls = stand_in(tmp_path)
    environment = signoff_environment(folder, environment, CASES / "inverter.spice")
    (folder / "header.sp").write_bytes(b".temp 25\n.param vdd=\x001.2\n")

    run = indels_sim(folder, "bench", "fo4", environment=environment)
    assert_refused(run, calls, f"indels bench: {folder / 'header.sp'}, line 2: is not text, byte 20 is 0x00")


# signoff's netlist holds every cell, so the FO4 run reads pdly4 too. ngspice
# expands only the subcircuits that a deck places, so FO4 still passes.
def test_failed_ngspice_run_under_signoff_names_the_netlist(tmp_path):
    folder = project(tmp_path)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((CASES / name).read_text() for name in ("inverter.spice",
                                                                          "pdly4_unknown_model.spice"))
                       + (REPOSITORY / "cells" / "dly_hf2.spice").read_text())

    run = indels_sim(folder, "bench", "trim", environment=signoff_environment(folder, os.environ, netlist))
    assert_clean_error(run, "indels bench: bench trim at typ_1p20V_25C: ngspice exited with 1; "
                            f"{folder / 'run' / 'trim.failed' / 'run.log'}, line 1: Error: unknown subckt: xcell_00.xmn1 ",
                       f"; the deck read {netlist}\n")
