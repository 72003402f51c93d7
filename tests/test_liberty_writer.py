import os
import subprocess
import sys
from pathlib import Path

import pytest

from indels_sim import char, corners, liberty

REPOSITORY = Path(__file__).resolve().parents[1]
TYPICAL = corners.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
SLOW = corners.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
SMALL_GRID = char.Grid("small", slews_ns=(0.01, 0.1, 0.6), loads_pf=(0.0005, 0.0025, 0.008),
                       settle_ns=4.0)
SMALL_KIND = char.CellKind("A", "X", "A", SMALL_GRID)


# Every value differs, and a value names its own point: slew index, load index, table.
def table(base, order):
    points = [(i, j) for i in range(3) for j in range(3)]
    if order == "descending":
        points.reverse()
    elif order == "loads first":
        points = [(i, j) for j in range(3) for i in range(3)]
    return {(SMALL_GRID.slews_ns[i], SMALL_GRID.loads_pf[j]): base + i / 10 + j / 100 for i, j in points}


def result(cell, corner, order="ascending"):
    outcome = char.CellResult(cell, SMALL_KIND, corner, 14.5152)
    outcome.delay_ns = {"": {"rise": table(1, order), "fall": table(2, order)}}
    outcome.transition_ns = {"": {"rise": table(3, order), "fall": table(4, order)}}
    outcome.energy_pj = {"": {"rise": table(5, order), "fall": table(6, order)}}
    outcome.capacitance_pf = {"A": {"rise": 0.00137, "fall": 0.00138}}
    outcome.leakage_pw = {"!A": 138.3, "A": 120.6}
    return outcome


def values_of(text, group):
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.strip().startswith(f"{group} ("))
    rows = []
    for line in lines[start + 4:]:
        if line.strip() == ");":
            return rows
        rows.append([float(value) for value in line.strip().strip(", \\").strip('"').split(", ")])
    raise AssertionError(f"{group} is not closed")


# WRITER

@pytest.mark.parametrize("order", ["descending", "loads first"])
def test_table_rows_follow_the_index_whatever_order_the_points_came_in(order):
    assert liberty.cell_group(result("dly_hf1", TYPICAL, order)) == \
        liberty.cell_group(result("dly_hf1", TYPICAL, "ascending"))


def test_each_value_stands_at_its_slew_row_and_load_column():
    text = liberty.cell_group(result("dly_hf1", TYPICAL, "descending"))
    assert values_of(text, "cell_rise") == [[1.0, 1.01, 1.02], [1.1, 1.11, 1.12], [1.2, 1.21, 1.22]]
    assert values_of(text, "cell_fall")[2][0] == 2.2
    assert values_of(text, "rise_transition")[0][2] == 3.02
    assert values_of(text, "fall_power")[1][2] == 6.12


def test_rise_and_fall_go_to_their_own_groups():
    text = liberty.cell_group(result("dly_hf1", TYPICAL))
    assert values_of(text, "cell_rise")[0][0] == 1.0
    assert values_of(text, "cell_fall")[0][0] == 2.0
    assert values_of(text, "rise_power")[0][0] == 5.0
    assert values_of(text, "fall_power")[0][0] == 6.0
    assert "rise_capacitance : 0.00137;" in text and "fall_capacitance : 0.00138;" in text


def test_leakage_states_and_limits():
    text = liberty.cell_group(result("dly_hf1", TYPICAL))
    assert 'when : "!A";\n    value : 138.3;' in text
    assert 'when : "A";\n    value : 120.6;' in text
    assert "cell_leakage_power : 129.45;" in text
    assert "max_transition : 0.6;" in text and "max_capacitance : 0.008;" in text


def test_limits_are_the_greatest_index_values_in_either_order():
    reversed_grid = char.Grid("small", slews_ns=(0.6, 0.1, 0.01), loads_pf=(0.008, 0.0025, 0.0005),
                              settle_ns=4.0)
    outcome = result("dly_hf1", TYPICAL)
    outcome.kind = char.CellKind("A", "X", "A", reversed_grid)
    text = liberty.cell_group(outcome)
    assert "max_transition : 0.6;" in text and "max_capacitance : 0.008;" in text
    assert text.count('index_1 ("0.01, 0.1, 0.6");') == 8 and 'index_1 ("0.6' not in text
    assert text.count('index_2 ("0.0005, 0.0025, 0.008");') == 8 and 'index_2 ("0.008' not in text
    assert values_of(text, "cell_rise")[0] == [1.0, 1.01, 1.02]


def test_table_with_a_point_missing_fails():
    outcome = result("dly_hf1", TYPICAL)
    del outcome.delay_ns[""]["fall"][(0.1, 0.0025)]
    with pytest.raises(liberty.LibertyError, match=r"cell_fall has no value at \(0.1, 0.0025\)"):
        liberty.cell_group(outcome)


def test_table_with_a_point_off_its_index_fails():
    outcome = result("dly_hf1", TYPICAL)
    outcome.energy_pj[""]["rise"][(0.2, 0.0025)] = 1.0
    with pytest.raises(liberty.LibertyError, match=r"rise_power has a value at \(0.2, 0.0025\), off its index"):
        liberty.cell_group(outcome)


# MERGE

def write_group(folder, cell, corner, name=None):
    path = folder / (name or f"{cell}_{corner.name}.lib")
    path.write_text(liberty.cell_group(result(cell, corner)))
    return path


def test_merge_sorts_cells_and_shares_templates(tmp_path):
    second = write_group(tmp_path, "dly_hf2", TYPICAL)
    first = write_group(tmp_path, "dly_hf1", TYPICAL)
    text = liberty.merge([second, first], TYPICAL)
    assert text.splitlines()[0].startswith("/* Generated by indels_sim merge")
    assert text.index("cell (dly_hf1)") < text.index("cell (dly_hf2)")
    assert text.count("lu_table_template (small_delay_3x3)") == 1
    assert "nom_voltage : 1.2;" in text and "voltage_map (VDDQ, 1.2);" in text
    assert "operating_conditions (typ_1p20V_25C)" in text


def test_merge_of_a_cell_twice_fails(tmp_path):
    first = write_group(tmp_path, "dly_hf1", TYPICAL, "first.lib")
    again = write_group(tmp_path, "dly_hf1", TYPICAL, "again.lib")
    with pytest.raises(liberty.LibertyError, match=r"again.lib: cell dly_hf1 is already in .*first.lib"):
        liberty.merge([first, again], TYPICAL)


@pytest.mark.parametrize("group_corner, library_corner", [(SLOW, TYPICAL), (TYPICAL, SLOW)])
def test_merge_at_another_corner_fails(tmp_path, group_corner, library_corner):
    good = write_group(tmp_path, "dly_hf1", library_corner)
    odd = write_group(tmp_path, "dly_hf2", group_corner)
    with pytest.raises(liberty.LibertyError,
                       match=f"characterised at {group_corner.name}, not at {library_corner.name}"):
        liberty.merge([good, odd], library_corner)


def garbled(lines, case):
    if case == "no mark":
        return lines[1:]
    if case == "unclosed":
        return lines[:-1]
    if case == "stray line":
        return lines[:7] + ["area : 14.5152;"] + lines[7:]
    return [line.replace("cell (dly_hf1)", "cell (dly_hf9)") for line in lines]


@pytest.mark.parametrize("case, cause", [
    ("no mark", "line 1: not a cell group of indels char"),
    ("unclosed", "the group dly_hf1 is not closed"),
    ("stray line", "line 8: expected a template or cell group, found 'area : 14.5152;'"),
    ("other cell", "must hold exactly the cell dly_hf1"),
])
def test_garbled_group_fails(tmp_path, case, cause):
    lines = liberty.cell_group(result("dly_hf1", TYPICAL)).splitlines()
    path = tmp_path / "group.lib"
    path.write_text("\n".join(garbled(lines, case)) + "\n")
    with pytest.raises(liberty.LibertyError, match=f"group.lib.*{cause}"):
        liberty.merge([path], TYPICAL)


# OpenSTA refused a merged library whose group had lost a ')', which the merge had passed.
@pytest.mark.parametrize("old, new, cause", [
    ("pin (A) {", "pin (A {", "expected ',' or '\\)' in pin"),
    ("timing () {", "timing ( {", "expected a value in timing"),
    ("cell_rise (small_delay_3x3) {", "cell_rise (small_delay_3x3 {", "expected ',' or '\\)' in cell_rise"),
    ("related_pin : \"A\";", "related_pin : \"A\"", "expected ';' after the value of related_pin"),
    ('"1, 1.01, 1.02"', '"1, 1.01, x"', "which is not a number"),
])
def test_group_that_does_not_parse_fails_at_its_line(tmp_path, old, new, cause):
    text = liberty.cell_group(result("dly_hf1", TYPICAL))
    assert old in text
    broken = text.replace(old, new, 1)
    line = broken[:broken.index(new)].count("\n") + 1
    path = tmp_path / "group.lib"
    path.write_text(broken)
    with pytest.raises(liberty.LibertyError, match=f"group.lib, line {line}: .*{cause}"):
        liberty.merge([path], TYPICAL)


def test_merge_command_keeps_the_earlier_library_when_a_group_does_not_parse(tmp_path):
    path = tmp_path / "group.lib"
    path.write_text(liberty.cell_group(result("dly_hf1", TYPICAL)).replace("pin (A) {", "pin (A {", 1))
    output = tmp_path / "indels_typ.lib"
    output.write_text("earlier\n")
    run = subprocess.run([sys.executable, "-m", "indels_sim", "merge", "--corner", "typ", "-o", str(output), str(path)],
                         cwd=REPOSITORY, env=dict(os.environ, PYTHONPATH=str(REPOSITORY / "python")),
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    assert run.stderr.count("\n") == 1 and "group.lib, line " in run.stderr, run.stderr
    assert output.read_text() == "earlier\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["group.lib", "indels_typ.lib"]


def test_missing_group_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing.lib: No such file"):
        liberty.merge([tmp_path / "missing.lib"], TYPICAL)


# FILLER

def filler_result(corner=TYPICAL):
    return char.FillerResult("fill_s", corner, 2.4192)


def test_filler_group_has_no_template_and_no_pin():
    lines = liberty.filler_group(filler_result()).splitlines()
    assert lines[:7] == ["/* indels char: cell fill_s, corner typ_1p20V_25C */",
                         "cell (fill_s) {",
                         "  area : 2.4192;",
                         "  cell_leakage_power : 0;",
                         "  dont_touch : true;",
                         "  dont_use : true;",
                         "  is_filler_cell : true;"]
    assert lines[7:] == ["  pg_pin (VDD) {", "    voltage_name : VDD;", "    pg_type : primary_power;", "  }",
                         "  pg_pin (VSS) {", "    voltage_name : VSS;", "    pg_type : primary_ground;", "  }",
                         "}"]


def write_filler(folder, corner):
    path = folder / f"fill_s_{corner.name}.lib"
    path.write_text(liberty.filler_group(filler_result(corner)))
    return path


@pytest.mark.parametrize("filler_first", [True, False])
def test_filler_merges_with_a_delay_cell_in_either_order(tmp_path, filler_first):
    delay, filler = write_group(tmp_path, "dly_hf1", TYPICAL), write_filler(tmp_path, TYPICAL)
    text = liberty.merge([filler, delay] if filler_first else [delay, filler], TYPICAL)
    assert text == liberty.merge([delay, filler], TYPICAL)
    assert text.index("cell (dly_hf1)") < text.index("cell (fill_s)")

    path = tmp_path / "merged_typ.lib"
    path.write_text(text)
    library = liberty.read_liberty(path)
    cells = {group.names[0]: group for group in library.top.children("cell")}
    assert sorted(cells) == ["dly_hf1", "fill_s"]
    filler_cell = cells["fill_s"]
    assert library.simple(filler_cell, "is_filler_cell") == "true"
    assert library.simple(filler_cell, "cell_leakage_power") == "0"
    assert filler_cell.children("pin") == []
    assert [(pg.names[0], library.simple(pg, "pg_type")) for pg in filler_cell.children("pg_pin")] == \
        [("VDD", "primary_power"), ("VSS", "primary_ground")]


def test_filler_alone_merges(tmp_path):
    text = liberty.merge([write_filler(tmp_path, TYPICAL)], TYPICAL)
    assert "lu_table_template" not in text and "cell (fill_s) {" in text


def test_filler_at_another_corner_fails(tmp_path):
    delay, filler = write_group(tmp_path, "dly_hf1", TYPICAL), write_filler(tmp_path, SLOW)
    with pytest.raises(liberty.LibertyError, match="characterised at slow_1p08V_125C, not at typ_1p20V_25C"):
        liberty.merge([delay, filler], TYPICAL)


# PDLY4

PDLY4_KIND = char.CellKind("A", "X", "A", SMALL_GRID, selects=("S0", "S1"))
CODES = ["!S0 & !S1", "S0 & !S1", "!S0 & S1", "S0 & S1"]
STATES = ["!A & !S0 & !S1", "A & !S0 & !S1", "!A & S0 & !S1", "A & S0 & !S1",
          "!A & !S0 & S1", "A & !S0 & S1", "!A & S0 & S1", "A & S0 & S1"]


# Each code's tables start ten units above the last code's, and each state leaks 10 pW more.
def pdly4_result(corner=TYPICAL):
    outcome = char.CellResult("pdly4", PDLY4_KIND, corner, 166.9248)
    for number, code in enumerate(CODES):
        base = 10 * number
        outcome.delay_ns[code] = {"rise": table(base + 1, "ascending"), "fall": table(base + 2, "ascending")}
        outcome.transition_ns[code] = {"rise": table(base + 3, "ascending"), "fall": table(base + 4, "ascending")}
        outcome.energy_pj[code] = {"rise": table(base + 5, "ascending"), "fall": table(base + 6, "ascending")}
    outcome.capacitance_pf = {"A": {"rise": 0.0038, "fall": 0.0039}, "S0": {"rise": 0.0128, "fall": 0.0127},
                              "S1": {"rise": 0.0134, "fall": 0.0135}}
    outcome.leakage_pw = {state: 600 + 10 * number for number, state in enumerate(STATES)}
    return outcome


def read_cell(tmp_path, text, cell="pdly4"):
    path = tmp_path / "group.lib"
    path.write_text(text)
    library_path = tmp_path / "merged_typ.lib"
    library_path.write_text(liberty.merge([path], TYPICAL))
    library = liberty.read_liberty(library_path)
    return library, next(group for group in library.top.children("cell") if group.names == (cell,))


def pin_of(cell, name):
    return next(pin for pin in cell.children("pin") if pin.names == (name,))


def test_pdly4_has_one_arc_a_code_and_none_without_when(tmp_path):
    library, cell = read_cell(tmp_path, liberty.cell_group(pdly4_result()))
    timings = pin_of(cell, "X").children("timing")
    assert [library.simple(timing, "when", required=False) for timing in timings] == CODES
    assert all(library.simple(timing, "related_pin") == "A" for timing in timings)
    powers = pin_of(cell, "X").children("internal_power")
    assert [library.simple(power, "when", required=False) for power in powers] == CODES


def test_each_code_carries_its_own_tables(tmp_path):
    library, cell = read_cell(tmp_path, liberty.cell_group(pdly4_result()))
    timings = pin_of(cell, "X").children("timing")
    powers = pin_of(cell, "X").children("internal_power")
    for number, (timing, power) in enumerate(zip(timings, powers)):
        base = 10 * number
        assert liberty.table(library, timing.children("cell_rise")[0]).rows[0][0] == base + 1
        assert liberty.table(library, timing.children("fall_transition")[0]).rows[2][1] == base + 4.21
        assert liberty.table(library, power.children("fall_power")[0]).rows[1][2] == base + 6.12


def test_pdly4_leakage_states_all_present(tmp_path):
    library, cell = read_cell(tmp_path, liberty.cell_group(pdly4_result()))
    states = {library.simple(group, "when"): float(library.simple(group, "value"))
              for group in cell.children("leakage_power")}
    assert states == {state: 600 + 10 * number for number, state in enumerate(STATES)}
    assert library.simple(cell, "cell_leakage_power") == "635"


def test_selects_are_inputs_with_their_own_capacitance(tmp_path):
    library, cell = read_cell(tmp_path, liberty.cell_group(pdly4_result()))
    assert [pin.names[0] for pin in cell.children("pin")] == ["A", "S0", "S1", "X"]
    for name, rise, fall in (("S0", "0.0128", "0.0127"), ("S1", "0.0134", "0.0135")):
        pin = pin_of(cell, name)
        assert library.simple(pin, "direction") == "input"
        assert (library.simple(pin, "rise_capacitance"), library.simple(pin, "fall_capacitance")) == (rise, fall)
        assert pin.children("timing") == []
    assert library.simple(pin_of(cell, "A"), "max_transition") == "0.6"


@pytest.mark.parametrize("tables", ["delay_ns", "transition_ns", "energy_pj"])
def test_pdly4_with_a_code_missing_fails(tables):
    outcome = pdly4_result()
    del getattr(outcome, tables)["!S0 & S1"]
    with pytest.raises(liberty.LibertyError, match=r"pdly4 has no \w+ of the arc A to X when !S0 & S1$"):
        liberty.cell_group(outcome)


def test_pdly4_with_an_arc_without_when_fails():
    outcome = pdly4_result()
    outcome.delay_ns[""] = outcome.delay_ns["S0 & S1"]
    with pytest.raises(liberty.LibertyError, match="pdly4 has delays of the arc A to X, which is none of its states"):
        liberty.cell_group(outcome)


def test_hold_fix_with_an_arc_under_a_when_fails():
    outcome = result("dly_hf1", TYPICAL)
    outcome.energy_pj["S0"] = outcome.energy_pj[""]
    with pytest.raises(liberty.LibertyError, match="dly_hf1 has energies of the arc A to X when S0, which is none"):
        liberty.cell_group(outcome)


def test_pdly4_with_a_leakage_state_missing_fails():
    outcome = pdly4_result()
    del outcome.leakage_pw["A & S0 & !S1"]
    with pytest.raises(liberty.LibertyError, match="pdly4 has no leakage when A & S0 & !S1$"):
        liberty.cell_group(outcome)


def test_pdly4_without_a_select_capacitance_fails():
    outcome = pdly4_result()
    del outcome.capacitance_pf["S1"]
    with pytest.raises(liberty.LibertyError, match="pdly4 has no capacitance of pin S1"):
        liberty.cell_group(outcome)


def test_table_missing_a_point_names_its_code():
    outcome = pdly4_result()
    del outcome.transition_ns["S0 & !S1"]["rise"][(0.6, 0.008)]
    with pytest.raises(liberty.LibertyError, match=r"rise_transition when S0 & !S1 has no value at \(0.6, 0.008\)"):
        liberty.cell_group(outcome)


def test_pdly4_merges_beside_the_hold_fix_cells(tmp_path):
    delay = write_group(tmp_path, "dly_hf1", TYPICAL)
    trim = tmp_path / "pdly4_typ.lib"
    trim.write_text(liberty.cell_group(pdly4_result()))
    text = liberty.merge([trim, delay], TYPICAL)
    assert text.index("cell (dly_hf1)") < text.index("cell (pdly4)")
