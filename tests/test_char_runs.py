import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from indels_sim import corners
from indels_sim.char import CELLS, CellKind, Grid, characterise
from indels_sim.ngspice import NgspiceError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "char"
EARLIER = "earlier output\n"


# A folder laid out like the repository root, with the case as the extracted netlist.
def project(tmp_path, netlist, cell="dly_hf1"):
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "library.toml", tmp_path / "signoff" / "indels.toml")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(REPOSITORY / "lef" / f"{cell}.lef", tmp_path / "build" / f"{cell}.lef")
    if netlist:
        shutil.copy(CASES / netlist, tmp_path / "build" / "extracted" / f"{cell}.spice")
    (tmp_path / "out.lib").write_text(EARLIER)
    return tmp_path


def char(folder, *arguments, path=None, cell="dly_hf1"):
    environment = dict(os.environ, PYTHONPATH=str(REPOSITORY / "python"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "indels_sim", "char", cell, "-o", "out.lib", *arguments],
                          cwd=folder, capture_output=True, text=True, env=environment)


def old_ngspice(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho '** ngspice-44 : Circuit level simulation program'\n")
    (fake / "ngspice").chmod(0o755)
    return f"{fake}:{os.environ['PATH']}"


def assert_failed(run, folder, *words):
    assert run.returncode == 1, run.stderr
    for word in words:
        assert word in run.stderr
    assert (folder / "out.lib").read_text() == EARLIER


def test_missing_measurement_names_cell_corner_and_arc(tmp_path):
    folder = project(tmp_path, "stuck_output.spice")
    run = char(folder, "--corner", "typ", "--jobs", "2")
    assert_failed(run, folder, "dly_hf1 at typ_1p20V_25C, arc A to X at 0.01 ns and 0.5 fF",
                  "point_0_0.failed/run.log", "measure  delay_rise")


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
    run = char(folder, "--corner", "typ", path=old_ngspice(tmp_path))
    assert_failed(run, folder, "indels char: ngspice-45 is needed, and ngspice -v says ngspice-44")


# FILLERS

FILLER_GROUP = """/* indels char: cell fill_s, corner typ_1p20V_25C */
cell (fill_s) {
  area : 2.4192;
  cell_leakage_power : 0;
  dont_touch : true;
  dont_use : true;
  is_filler_cell : true;
  pg_pin (VDD) {
    voltage_name : VDD;
    pg_type : primary_power;
  }
  pg_pin (VSS) {
    voltage_name : VSS;
    pg_type : primary_ground;
  }
}
"""


# An ngspice of the wrong version stands on PATH, so the run shows that a filler needs none.
def test_filler_group_is_written_without_ngspice(tmp_path):
    folder = project(tmp_path, "filler.spice", cell="fill_s")
    run = char(folder, "--corner", "typ", path=old_ngspice(tmp_path), cell="fill_s")
    assert run.returncode == 0, run.stderr
    assert (folder / "out.lib").read_text() == FILLER_GROUP
    assert not (folder / "build" / "char").exists()


def test_filler_with_a_device_writes_nothing(tmp_path):
    folder = project(tmp_path, "filler_mos.spice", cell="fill_s")
    run = char(folder, "--corner", "typ", cell="fill_s")
    assert_failed(run, folder, "build/extracted/fill_s.spice, line 4: fill_s holds 'X0'")


def test_missing_filler_netlist_fails(tmp_path):
    folder = project(tmp_path, None, cell="fill_s")
    run = char(folder, "--corner", "typ", cell="fill_s")
    assert_failed(run, folder, "build/extracted/fill_s.spice: no such file")


def test_cell_known_neither_way_fails(tmp_path):
    folder = project(tmp_path, None)
    run = char(folder, "--corner", "typ", cell="nocell")
    assert_failed(run, folder, "indels char knows nocell neither as a delay cell nor as a filler")


# PDLY4 CODES

# In process on one grid point, because the whole grid would take 196 runs for each case.
@pytest.fixture
def pdly4_project(tmp_path, monkeypatch):
    grid = Grid("point", slews_ns=(0.1,), loads_pf=(0.0025,), settle_ns=1.0)
    monkeypatch.setitem(CELLS, "pdly4", CellKind("A", "X", "A", grid, selects=("S0", "S1")))
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(REPOSITORY / "lef" / "pdly4.lef", tmp_path / "build" / "pdly4.lef")
    monkeypatch.chdir(tmp_path)
    typical = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    config = corners.Config(Path("signoff/indels.toml"), corners.KIT, ("pdly4",), "build/{cell}.gds",
                            "build/{cell}.lef", (typical,))

    def run(netlist):
        shutil.copy(CASES / netlist, tmp_path / "build" / "extracted" / "pdly4.spice")
        return characterise("pdly4", typical, config, 2, tmp_path / "work")
    return run


def test_each_code_takes_its_own_tap(pdly4_project):
    result = pdly4_project("pdly4_line.spice")
    point = (0.1, 0.0025)
    delays = {condition: tables["rise"][point] for condition, tables in result.delay_ns.items()}
    assert list(delays) == ["!S0 & !S1", "S0 & !S1", "!S0 & S1", "S0 & S1"]
    assert delays["!S0 & !S1"] < 0.005 < delays["S0 & !S1"] < delays["!S0 & S1"] < delays["S0 & S1"]
    assert set(result.transition_ns) == set(result.energy_pj) == set(delays)

    assert result.capacitance_pf["S0"]["rise"] == pytest.approx(0.002, rel=0.01)
    assert result.capacitance_pf["S1"]["fall"] == pytest.approx(0.003, rel=0.01)
    assert result.capacitance_pf["A"]["rise"] == pytest.approx(0.003, rel=0.01)
    assert len(result.leakage_pw) == 8
    assert result.leakage_pw["A & S0 & !S1"] == pytest.approx(1.2 * 1.2 / 1e9 * 1e12, rel=0.01)


def test_stuck_code_names_its_run_and_condition(pdly4_project):
    with pytest.raises(NgspiceError) as caught:
        pdly4_project("pdly4_stuck_code11.spice")
    message = str(caught.value)
    assert message.startswith("pdly4 at typ_1p20V_25C, arc A to X when S0 & S1 at 0.1 ns and 2.5 fF: "), message
    assert "point_0_0_code11.failed/run.log" in message and "measure  delay_rise" in message
