import re
import shutil
import subprocess
from pathlib import Path

import pytest

from indels_sim.verilog import models, write_models

REPOSITORY = Path(__file__).resolve().parents[1]
TYPICAL = REPOSITORY / "lib" / "indels_typ_1p20V_25C.lib"
BENCH = REPOSITORY / "tests" / "cases" / "verilog" / "unknown_select_tb.v"
WHEN = {"00": "!S0 & !S1", "01": "S0 & !S1", "10": "!S0 & S1", "11": "S0 & S1"}
NOMINAL_SLEW_NS, NOMINAL_LOAD_PF = 0.1, 0.0025

# Codes are written S1 S0, in the bench's order of pulses.
STATES = ["00", "01", "10", "11",
          "0x", "1x", "x0", "x1",
          "0z", "1z", "z0", "z1",
          "xx", "zz", "xz", "zx"]


# Read the Liberty with plain patterns so that the generator's reader is not checked against itself.
def nominal_delays(code: str) -> tuple[int, int]:
    cell = re.search(r"^  cell \(pdly4\) \{$(.*?)^  \}$", TYPICAL.read_text(), re.MULTILINE | re.DOTALL)
    assert cell, f"no cell pdly4 in {TYPICAL}"
    blocks = re.findall(r"^      timing \(\) \{$(.*?)^      \}$", cell[1], re.MULTILINE | re.DOTALL)
    timings = [block for block in blocks if f'when : "{WHEN[code]}";' in block]
    assert len(timings) == 1, f"{TYPICAL} has {len(timings)} arcs of pdly4 when {WHEN[code]}"

    delays = []
    for kind in ("cell_rise", "cell_fall"):
        table = re.search(rf"{kind} \(\w+\) \{{([^}}]*)\}}", timings[0])
        assert table, f"no {kind} table for pdly4 when {WHEN[code]} in {TYPICAL}"
        index_1, index_2 = ([float(value) for value in re.search(rf'{name} \("([^"]*)"\)', table[1])[1].split(",")]
                            for name in ("index_1", "index_2"))
        rows = [[float(value) for value in row.split(",")]
                for row in re.findall(r'"([^"]*)"', table[1].split("values", 1)[1])]
        value = rows[index_1.index(NOMINAL_SLEW_NS)][index_2.index(NOMINAL_LOAD_PF)]
        delays.append(round(value * 1000))
    return delays[0], delays[1]


def model(source: str, folder: Path) -> Path:
    if source == "committed":
        return REPOSITORY / "cells" / "pdly4.v"
    written = [path for path in write_models(TYPICAL, folder / "models") if path.name == "pdly4.v"]
    assert len(written) == 1, f"no pdly4 model written from {TYPICAL}"
    return written[0]


def edges(path: Path, folder: Path) -> list[str]:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; install Icarus Verilog")
    compiled = folder / "unknown_select.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(BENCH), str(path)],
                           capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", f"iverilog: {build.stderr}"
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed: {run.stderr}"

    # Leave out the edge out of x at time zero.
    return [line for line in run.stdout.splitlines() if line.startswith("code ") and float(line.split()[-1]) >= 10]


def test_code_11_is_the_longest_on_both_edges():
    delays = {code: nominal_delays(code) for code in WHEN}
    for edge in (0, 1):
        others = [delays[code][edge] for code in ("00", "01", "10")]
        assert delays["11"][edge] > max(others), delays


# A rises 20 ns after each pulse begins and falls 10 ns later. A select at x or z takes code 11's delay.
@pytest.mark.parametrize("source", ["generated", "committed"])
def test_unknown_select_gives_the_delay_of_code_11(tmp_path, source):
    delays = {code: nominal_delays(code) for code in WHEN}
    expected = []
    for number, state in enumerate(STATES):
        rise, fall = delays.get(state, delays["11"])
        start = 10 + 30 * number
        expected += [f"code {state} 1 {start + 10 + rise / 1000:.3f}",
                     f"code {state} 0 {start + 20 + fall / 1000:.3f}"]
    assert edges(model(source, tmp_path), tmp_path) == expected


# GREATEST DELAYS

TRIM = REPOSITORY / "tests" / "cases" / "liberty" / "trim_typ.lib"
TRIM_BENCH = REPOSITORY / "tests" / "cases" / "verilog" / "trim_tb.v"


def edited_trim(folder: Path, replacements) -> Path:
    text = TRIM.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, f"'{old}' is not in {TRIM} exactly once"
        text = text.replace(old, new)
    path = folder / "trim_typ.lib"
    path.write_text(text)
    return path


# At the nominal point code 00 states 190 and 200 ps, code 01 260 and 270, code 10 330 and 340,
# and code 11 400 and 430.
CODE_00_JUST_BELOW = (('"0.190, 0.243"', '"0.399, 0.243"'), ('"0.200, 0.253"', '"0.429, 0.253"'))
CODE_00_JUST_ABOVE = (('"0.190, 0.243"', '"0.401, 0.243"'), ('"0.200, 0.253"', '"0.431, 0.253"'))
RISE_01_FALL_10 = (('"0.260, 0.313"', '"0.401, 0.313"'), ('"0.340, 0.393"', '"0.431, 0.393"'))


@pytest.mark.parametrize("replacements, rise, fall", [
    ((), 400, 430),
    (CODE_00_JUST_BELOW, 400, 430),
    (CODE_00_JUST_ABOVE, 401, 431),
    (RISE_01_FALL_10, 401, 431),
])
def test_unconditional_path_takes_the_greatest_delays(tmp_path, replacements, rise, fall):
    lines = models(edited_trim(tmp_path, replacements))["trim"].splitlines()
    end = lines.index("  endspecify")
    assert lines[end - 2:end] == ["    // greatest delays, for a select at x or z", f"    (A => X) = ({rise}, {fall});"]
    assert sum(line.startswith("    if (") for line in lines) == 4, lines


def test_cells_without_conditions_take_no_unconditional_copy():
    buffers = models(REPOSITORY / "tests" / "cases" / "liberty" / "buffer_typ.lib")
    for cell in ("buffer", "inverter"):
        assert sum("(A => X)" in line for line in buffers[cell].splitlines()) == 1, buffers[cell]


# Code 00 holds the greatest delays, so each known code must still take its own.
def test_known_codes_keep_their_delays_beside_a_greater_one(tmp_path):
    written = write_models(edited_trim(tmp_path, CODE_00_JUST_ABOVE), tmp_path / "models")
    compiled = tmp_path / "trim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(compiled), str(TRIM_BENCH),
                            *map(str, written)], capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", f"iverilog: {build.stderr}"
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    assert run.returncode == 0, f"vvp failed: {run.stderr}"

    # Leave out the edge out of x at time zero, whose path depends on Icarus's order of initialisation.
    edges = [line for line in run.stdout.splitlines() if line.startswith("code ") and float(line.split()[-1]) >= 10]
    assert edges == ["code 00 1 10.401", "code 00 0 20.431",
                     "code 01 1 40.260", "code 01 0 50.270", "code 10 1 70.330", "code 10 0 80.340",
                     "code 11 1 100.400", "code 11 0 110.430"], run.stdout
