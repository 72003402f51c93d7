import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "char"
EARLIER = "earlier output\n"


# A folder laid out like the repository root, with the case as the extracted netlist.
def project(tmp_path, netlist):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "library.toml", tmp_path / "signoff" / "indels.toml")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(REPOSITORY / "lef" / "dly_hf1.lef", tmp_path / "build" / "dly_hf1.lef")
    if netlist:
        shutil.copy(CASES / netlist, tmp_path / "build" / "extracted" / "dly_hf1.spice")
    (tmp_path / "out.lib").write_text(EARLIER)
    return tmp_path


def char(folder, *arguments, path=None):
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY / "python"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "indels_sim", "char", "dly_hf1", "-o", "out.lib", *arguments],
                          cwd=folder, capture_output=True, text=True, env=environment)


def assert_failed(run, folder, *words):
    assert run.returncode == 1, run.stderr
    for word in words:
        assert word in run.stderr
    assert (folder / "out.lib").read_text() == EARLIER


def test_missing_measurement_names_cell_corner_and_arc(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    run = char(folder, "--corner", "typ", "--jobs", "2")
    assert_failed(run, folder, "dly_hf1 at typ_1p20V_25C, arc A to X at 0.01 ns and 0.5 fF",
                  "point_0_0/run.log", "measure  delay_rise")


def test_failing_ngspice_run_names_cell_and_corner(tmp_path):
    folder = project(tmp_path, "unknown_model.spice")
    run = char(folder, "--corner", "typ_1p20V_25C", "--jobs", "2")
    assert_failed(run, folder, "dly_hf1 at typ_1p20V_25C, leakage with A=0")


def test_port_that_char_does_not_drive_fails(tmp_path):
    folder = project(tmp_path, "extra_port.spice")
    run = char(folder, "--corner", "typ")
    assert_failed(run, folder, "dly_hf1 has port TRIM, which indels char does not drive")


def test_missing_netlist_fails(tmp_path):
    folder = project(tmp_path, None)
    run = char(folder, "--corner", "typ")
    assert_failed(run, folder, "build/extracted/dly_hf1.spice: no such file")


def test_netlist_older_than_its_layout_fails(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    netlist = folder / "build" / "extracted" / "dly_hf1.spice"
    layout = folder / "build" / "dly_hf1.gds"
    layout.write_bytes(b"")
    os.utime(netlist, (1_000_000, 1_000_000))
    run = char(folder, "--corner", "typ")
    assert_failed(run, folder, "build/extracted/dly_hf1.spice is older than build/dly_hf1.gds")


@pytest.mark.parametrize("corner", ["fast", "nokit"])
def test_unknown_corner_fails(tmp_path, corner):
    folder = project(tmp_path, "stuck_output.spice")
    run = char(folder, "--corner", corner)
    assert_failed(run, folder, f"no corner '{corner}'")


def test_another_ngspice_version_fails(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n")
    (fake / "ngspice").chmod(0o755)
    run = char(folder, "--corner", "typ", path=f"{fake}:{os.environ['PATH']}")
    assert_failed(run, folder, "indels char needs ngspice-45, and ngspice -v says ngspice-44")
