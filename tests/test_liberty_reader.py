import re
from pathlib import Path

import pytest

from indels_sim import corners, liberty

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "liberty" / "kit_syntax"
KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def line_of(path, text):
    lines = [number for number, line in enumerate(path.read_text().splitlines(), start=1) if text in line]
    assert len(lines) == 1, f"'{text}' is not on exactly one line of {path}"
    return lines[0]


def failure(path):
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.read_liberty(path)
    return str(caught.value)


def only(groups, what):
    assert len(groups) == 1, f"expected one {what}, found {len(groups)}"
    return groups[0]


def cell_of(library, name):
    return only([group for group in library.top.children("cell") if group.names == (name,)], f"cell {name}")


def timing_of(library, cell, pin, related, timing_type):
    pin_group = only([group for group in cell.children("pin") if group.names == (pin,)], f"pin {pin}")
    return only([timing for timing in pin_group.children("timing")
                 if library.simple(timing, "related_pin") == related
                 and library.simple(timing, "timing_type", required=False) == timing_type],
                f"{timing_type} timing of {pin} from {related}")


# THE KIT'S LIBRARIES

# Values read from the kit's files with grep. Each point lies off the diagonal of
# its 7 by 7 table, so a reader that swapped the indices would find another value.
# sg13g2_inv_1: pin Y, timing from A (combinational), cell_rise, row 3 (index_1 0.174 ns),
# column 5 (index_2 0.108 pF), line 16420 of each library.
# sg13g2_dfrbp_1: pin Q, timing from CLK (rising_edge), cell_rise, row 5 (index_1 0.6408 ns),
# column 2 (index_2 0.0234 pF), line 8737 of each library.
KIT_VALUES = {
    "typ": {"inverter": 0.405855, "flop": 0.406589},  # sg13g2_stdcell_typ_1p20V_25C
    "slow": {"inverter": 0.585037, "flop": 0.596103},  # sg13g2_stdcell_slow_1p08V_125C
    "fast": {"inverter": 0.28981, "flop": 0.280584},  # sg13g2_stdcell_fast_1p32V_m40C
}


@pytest.fixture(scope="module")
def config():
    return corners.load_config(REPOSITORY / "signoff" / "indels.toml")


def test_kit_values_cover_every_corner(config):
    assert sorted(corner.alias for corner in config.corners) == sorted(KIT_VALUES)


@pytest.mark.parametrize("corner", sorted(KIT_VALUES))
def test_kit_library_reads_whole(config, corner):
    path = corners.kit_root() / KIT_LIBRARY.format(corner=config.corner(corner).name)
    library = liberty.read_liberty(path)
    assert library.top.names == (f"sg13g2_stdcell_{config.corner(corner).name}",)

    # every cell, against a plain pattern
    cells = [group.names[0] for group in library.top.children("cell")]
    assert cells == re.findall(r"^  cell \((\w+)\) \{$", path.read_text(), re.M)
    assert len(cells) == 84  # by grep

    inverter = liberty.table(library, only(
        timing_of(library, cell_of(library, "sg13g2_inv_1"), "Y", "A", "combinational").children("cell_rise"),
        "cell_rise"))
    assert (inverter.index_1[2], inverter.index_2[4]) == (0.174, 0.108)
    assert inverter.rows[2][4] == KIT_VALUES[corner]["inverter"]

    flop = liberty.table(library, only(
        timing_of(library, cell_of(library, "sg13g2_dfrbp_1"), "Q", "CLK", "rising_edge").children("cell_rise"),
        "cell_rise"))
    assert (flop.index_1[4], flop.index_2[1]) == (0.6408, 0.0234)
    assert flop.rows[4][1] == KIT_VALUES[corner]["flop"]


def test_kit_scan_flop_keeps_its_test_cell(config):
    path = corners.kit_root() / KIT_LIBRARY.format(corner=config.corner("typ").name)
    library = liberty.read_liberty(path)
    scan = only(cell_of(library, "sg13g2_sdfbbp_1").children("test_cell"), "test_cell")
    assert scan.line == 28281
    assert [pin.names[0] for pin in scan.children("pin")] == ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE",
                                                               "SET_B"]
    assert library.simple(only(scan.children("ff"), "ff"), "next_state") == "D"


def test_missing_kit_library_fails(tmp_path):
    path = tmp_path / "sg13g2_stdcell_nokit.lib"
    assert failure(path) == f"{path}: No such file or directory"


# STATETABLE STRINGS

def test_statetable_string_continued_with_backslashes_reads_as_one():
    path = CASES / "statetable.lib"
    library = liberty.read_liberty(path)
    cell = cell_of(library, "gated_clock")
    statetable = only(cell.children("statetable"), "statetable")
    assert statetable.names == ("CLK EN", "held_enable")
    table = library.attribute(statetable, "table")
    assert table.line == line_of(path, "table :")
    assert table.values[0].text == "L L : - : L ,               L H : - : H ,               H - : - : N "

    # lines after the string keep their numbers
    pin = only([group for group in cell.children("pin") if group.names == ("held_enable",)], "internal pin")
    assert pin.line == line_of(path, "pin (held_enable)")


def test_statetable_string_without_a_backslash_fails_at_its_line():
    path = CASES / "statetable_unjoined.lib"
    message = failure(path)
    assert message == (f"{path}, line {line_of(path, 'L H : - : H ,')}: "
                       "string is not closed on its line, nor continued with a backslash")


# Spaces after the backslash still continue the string, a character does not.
@pytest.mark.parametrize("end, line", [(",\\ \t", None), (",\\ x", 7)], ids=["spaces", "character"])
def test_backslash_continues_a_string_only_at_the_end_of_its_line(tmp_path, end, line):
    text = (CASES / "statetable.lib").read_text()
    assert text.count("L L : - : L ,\\\n") == 1
    path = tmp_path / "statetable.lib"
    path.write_text(text.replace("L L : - : L ,\\\n", f"L L : - : L {end}\n"))
    if line is None:
        library = liberty.read_liberty(path)
        statetable = only(cell_of(library, "gated_clock").children("statetable"), "statetable")
        assert library.simple(statetable, "table").startswith("L L : - : L ,")
    else:
        assert failure(path) == f"{path}, line {line}: string is not closed on its line, nor continued with a backslash"


def test_string_continued_to_the_end_of_the_file_fails(tmp_path):
    path = tmp_path / "statetable.lib"
    path.write_text('library (cut_typ) {\n  comment : "first,\\\n  second,\\\n')
    assert failure(path) == f"{path}, line 2: string is not closed by the end of the file"


# TEST CELLS

def test_test_cell_group_reads_beside_its_cell():
    path = CASES / "test_cell.lib"
    library = liberty.read_liberty(path)
    cell = cell_of(library, "scan_flop")
    assert [pin.names[0] for pin in cell.children("pin")] == ["Q", "CLK", "D", "SE", "SI"]

    scan = only(cell.children("test_cell"), "test_cell")
    assert scan.line == line_of(path, "test_cell ()")
    assert [(pin.names[0], library.simple(pin, "signal_type", required=False)) for pin in scan.children("pin")] == \
        [("Q", "test_scan_out"), ("CLK", None), ("D", None), ("SE", "test_scan_enable"), ("SI", "test_scan_in")]
    assert library.simple(only(scan.children("ff"), "ff"), "next_state") == "D"
    assert library.simple(only(cell.children("ff"), "ff"), "next_state") == "(SE*SI)+(!SE*D)"

    timing = timing_of(library, cell, "Q", "CLK", "rising_edge")
    assert liberty.table(library, only(timing.children("cell_rise"), "cell_rise")).rows == ((0.214,),)


def test_test_cell_with_an_unclosed_pin_fails_at_its_line():
    path = CASES / "test_cell_unclosed.lib"
    opened, next_pin = line_of(path, "test_cell ()") + 1, line_of(path, "signal_type : test_scan_out") + 1
    assert failure(path) == f"{path}, line {opened}: pin (Q) is not closed before pin (CLK) at line {next_pin}"


# The error names the line of the group left open, or of the group out of place,
# given as lines from the start of the change.
@pytest.mark.parametrize("old, new, offset, cause", [
    ("    test_cell () {", "  }\n  test_cell () {", 1,
     "test_cell () belongs in a cell group, not in library (test_cell_typ)"),
    ("      ff (IQ, IQN) {\n        clocked_on : \"CLK\";\n        next_state : \"D\";\n      }",
     "      ff (IQ, IQN) {\n        clocked_on : \"CLK\";\n        next_state : \"D\";\n        pin (SO) {\n"
     "        }\n      }", 0, "ff (IQ, IQN) is not closed before pin (SO)"),
    ("        signal_type : test_scan_in;\n      }", "        signal_type : test_scan_in;\n"
     "        test_cell () {\n        }\n      }", -2, "pin (SI) is not closed before test_cell ()"),
], ids=["test_cell in the library", "pin in a flop", "test_cell in a pin"])
def test_group_out_of_place_in_a_test_cell_fails(tmp_path, old, new, offset, cause):
    text = (CASES / "test_cell.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "test_cell.lib"
    path.write_text(text.replace(old, new))
    line = text[:text.index(old)].count("\n") + 1 + offset
    message = failure(path)
    assert message.startswith(f"{path}, line {line}: {cause}"), message
