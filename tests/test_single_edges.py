import os
import subprocess
from pathlib import Path

import pytest

from indels_sim import corners
from indels_sim.char import NOMINAL_LOAD_PF as LOAD_PF
from indels_sim.char import NOMINAL_SLEW_NS as SLEW_NS
from indels_sim.ngspice import parse_measurements, read_log
from indels_sim.liberty import read_liberty, table

REPOSITORY = Path(__file__).resolve().parents[1]
LIBRARY = REPOSITORY / "build" / "lib" / "indels_typ_1p20V_25C.lib"
VDD = 1.2


def cell_group(library, cell):
    cells = [found for found in library.top.children("cell") if found.names == (cell,)]
    assert len(cells) == 1, f"{LIBRARY} has no cell {cell}"
    return cells[0]


def table_value(library, cell, group):
    powers = [power for pin in cell_group(library, cell).children("pin") for power in pin.children("internal_power")]
    assert len(powers) == 1, f"{cell} has {len(powers)} internal_power groups"
    values = table(library, powers[0].children(group)[0])
    return values.rows[values.index_1.index(SLEW_NS)][values.index_2.index(LOAD_PF)]


def input_capacitance(library, cell, edge):
    pins = [pin for pin in cell_group(library, cell).children("pin") if pin.names == ("A",)]
    return float(library.simple(pins[0], f"{edge}_capacitance"))


# One edge a run, from a settled start, so that no window has to be split.
# Leakage over the run is below 0.001 fJ here and is left in.
def single_edge(tmp_path, cell, edge):
    ramp = SLEW_NS / 0.6 * 1e-9
    start, stop = 1e-9, 6e-9
    high, low = (0, VDD) if edge == "rise" else (VDD, 0)
    deck = "\n".join([
        f"* {cell}, one {edge} edge",
        *corners.model_lines(corners.Corner("typ_1p20V_25C", "tt", VDD, 25)),
        ".temp 25",
        ".option method=gear reltol=1e-4",
        f".include {REPOSITORY / 'build' / 'extracted' / f'{cell}.spice'}",
        f"xcell a x supply quiet ground {cell}",
        f"vsupply supply 0 {VDD}",
        f"vquiet quiet 0 {VDD}",
        "vground ground 0 0",
        f"cload x 0 {LOAD_PF * 1e-12}",
        f"vdrive a 0 pwl(0 {high} {start} {high} {start + ramp} {low})",
        f".tran 1p {stop}",
        f".meas tran supply_charge integ i(vsupply) from={start} to={stop}",
        f".meas tran quiet_charge integ i(vquiet) from={start} to={stop}",
        f".meas tran drive_charge integ i(vdrive) from={start} to={stop}",
        ".end",
    ]) + "\n"
    folder = tmp_path / f"{cell}_{edge}"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(corners.spiceinit_text())
    with open(folder / "deck.log", "w") as log:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             env=dict(os.environ, PDK=corners.KIT))
    assert run.returncode == 0, read_log(folder / "deck.log")
    values = parse_measurements(read_log(folder / "deck.log"), ["supply_charge", "quiet_charge", "drive_charge"],
                                folder / "deck.log")
    drawn = -VDD * (values["supply_charge"] + values["quiet_charge"])
    energy_pj = (drawn - (LOAD_PF * 1e-12 * VDD * VDD if edge == "rise" else 0)) * 1e12
    capacitance_pf = abs(values["drive_charge"]) / VDD * 1e12
    return energy_pj, capacitance_pf


# signoff compares the sum of rise_power and fall_power, and its report names
# only the pin's capacitance, so this second simulation holds each edge on its own.
@pytest.mark.parametrize("cell", ["dly_hf1", "dly_hf2"])
def test_each_edge_matches_a_single_edge_run(tmp_path, cell):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; build it with 'make lib'")
    library = read_liberty(LIBRARY)
    rise, fall = table_value(library, cell, "rise_power"), table_value(library, cell, "fall_power")
    assert abs(rise - fall) > 0.04 * max(rise, fall), "the edges are too alike to tell a swap"

    for edge, energy in (("rise", rise), ("fall", fall)):
        energy_pj, capacitance_pf = single_edge(tmp_path, cell, edge)
        assert energy_pj == pytest.approx(energy, rel=0.02), edge
        assert capacitance_pf == pytest.approx(input_capacitance(library, cell, edge), rel=0.02), edge
