import re
import struct
import subprocess
import time
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from indels_sim.gds_check import (
    GdsCheckError,
    Label,
    check_gds,
    label_differences,
    normalised,
    read_dump,
    read_gdstk,
    read_klayout,
    scan_stream,
    shape_differences,
    split_records,
)

REPOSITORY = Path(__file__).resolve().parents[1]
TOOL = REPOSITORY / "build" / "tool" / "indels"
CASES = REPOSITORY / "tests" / "cases" / "gds"
CELLS = tomllib.loads((REPOSITORY / "signoff" / "indels.toml").read_text())["library"]["cells"]
FIXED_STAMP = (2000, 1, 1, 0, 0, 0) * 2


def build(cell: str, folder: Path) -> tuple[Path, Path]:
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")
    folder.mkdir(parents=True, exist_ok=True)
    gds, dump = folder / f"{cell}.gds", folder / f"{cell}.dump"
    run = subprocess.run([str(TOOL), "cell", cell, "-o", str(gds), "--dump", str(dump)],
                         cwd=REPOSITORY, capture_output=True, text=True)
    assert run.returncode == 0, f"indels cell {cell} failed: {run.stderr}"
    return gds, dump


def ports(cell: str) -> set[str]:
    text = (REPOSITORY / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE)
    assert match, f"cells/{cell}.spice has no .subckt {cell}"
    return set(match[1].split())


def real8(value: float) -> bytes:
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = round(value * 2**56)
    if mantissa >> 56:
        mantissa >>= 4
        exponent += 1
    return bytes([exponent]) + mantissa.to_bytes(7, "big")


def record(gds: Path, name: str, which: int = 0):
    records = [r for r in split_records(gds, gds.read_bytes()) if r.name == name]
    assert records, f"{gds} has no {name} record"
    return records[which]


def middle_xy(gds: Path):
    records = [r for r in split_records(gds, gds.read_bytes()) if r.name == "XY"]
    return records[len(records) // 2]


@pytest.fixture(scope="module")
def real(tmp_path_factory) -> tuple[Path, Path]:
    return build("dly_hf1", tmp_path_factory.mktemp("real"))


# WRITER AGAINST BOTH READERS

@pytest.mark.parametrize("cell", CELLS)
def test_readers_match_dump(cell, tmp_path):
    gds, dump = build(cell, tmp_path)
    result = check_gds(gds, dump, cell)

    assert result.top == cell
    assert result.shapes == len(dump.read_text().splitlines())
    _, _, labels = read_klayout(gds)
    assert {label.text for label in labels} == ports(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_rebuild_is_byte_equal(cell, tmp_path):
    first, _ = build(cell, tmp_path / "first")

    # Cross a second boundary so that a clock-based stamp would differ
    time.sleep(1.1)
    second, _ = build(cell, tmp_path / "second")

    assert first.read_bytes() == second.read_bytes()
    assert first.with_suffix(".lef").read_bytes() == second.with_suffix(".lef").read_bytes()
    stamps = [r for r in split_records(first, first.read_bytes()) if r.name in ("BGNLIB", "BGNSTR")]
    assert len(stamps) >= 2
    for stamp in stamps:
        assert struct.unpack(">12h", stamp.payload) == FIXED_STAMP, f"{stamp.name} at byte {stamp.offset}"


# TRUNCATED AND GARBLED STREAMS

def expect_failure(gds: Path, dump: Path, pattern: str):
    for check in (lambda: check_gds(gds, dump), lambda: read_klayout(gds),
                  lambda: read_gdstk(gds)):
        with pytest.raises(GdsCheckError, match=pattern) as failure:
            check()
        assert str(gds) in str(failure.value)


def test_cut_inside_a_record_fails(real, tmp_path):
    gds, dump = real
    xy = middle_xy(gds)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:xy.offset + 4 + len(xy.payload) // 2])

    expect_failure(cut, dump, "truncated")


@pytest.mark.parametrize("before", ["ENDLIB", "ENDSTR", "BOUNDARY"])
def test_cut_at_a_record_boundary_fails(real, tmp_path, before):
    gds, dump = real
    records = [r for r in split_records(gds, gds.read_bytes()) if r.name == before]
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:records[len(records) // 2].offset])

    expect_failure(cut, dump, "without an ENDLIB")


GARBLES = {
    "all ones": (lambda length: b"\xff\xff\xff\xff", "unknown record type 0xFF"),
    "past the end": (lambda length: struct.pack(">HBB", 0xFFF0, 0x10, 3), "truncated"),
    "all zeros": (lambda length: b"\x00\x00\x00\x00", "impossible length 0"),
    "unknown type": (lambda length: struct.pack(">HBB", length, 0x77, 3), "unknown record type"),
    "wrong data type": (lambda length: struct.pack(">HBB", length, 0x10, 2), "data type 2"),
    "short length": (lambda length: struct.pack(">HBB", length - 8, 0x10, 3), "impossible length"),
    "long length": (lambda length: struct.pack(">HBB", length + 8, 0x10, 3), "records, not one"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_xy_header_fails(real, tmp_path, garble):
    gds, dump = real
    make_header, pattern = GARBLES[garble]
    xy = middle_xy(gds)
    data = bytearray(gds.read_bytes())
    data[xy.offset:xy.offset + 4] = make_header(len(xy.payload) + 4)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(data))

    expect_failure(garbled, dump, pattern)


def test_layer_record_turned_into_datatype_fails(real, tmp_path):
    gds, dump = real
    layer = record(gds, "LAYER", 10)
    data = bytearray(gds.read_bytes())
    data[layer.offset + 2] = 0x0E
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(data))

    expect_failure(garbled, dump, "0 LAYER records")


def test_bytes_after_endlib_fail_but_zero_padding_passes(real, tmp_path):
    gds, dump = real
    padded = tmp_path / "padded.gds"
    padded.write_bytes(gds.read_bytes() + bytes(2048 - len(gds.read_bytes()) % 2048))
    check_gds(padded, dump)

    trailing = tmp_path / "trailing.gds"
    trailing.write_bytes(gds.read_bytes() + b"\x00\x04")
    expect_failure(trailing, dump, "follow ENDLIB")


def test_missing_files_fail(real, tmp_path):
    gds, dump = real
    absent = tmp_path / "absent.gds"
    expect_failure(absent, dump, "does not exist")

    with pytest.raises(GdsCheckError, match=f"{tmp_path / 'absent.dump'}: dump does not exist"):
        check_gds(gds, tmp_path / "absent.dump")


def small_library(folder: Path, cells: dict[str, bool]) -> Path:
    library = gdstk.Library("small", unit=1e-6, precision=1e-9)
    for name, with_shape in cells.items():
        cell = library.new_cell(name)
        cell.add(gdstk.Label("A", (0.24, 2.08), layer=10, texttype=25))
        if with_shape:
            cell.add(gdstk.rectangle((0, 0), (0.48, 0.3), layer=8, datatype=0))
    path = folder / "small.gds"
    library.write_gds(str(path))
    return path


def test_gds_without_shapes_fails(tmp_path):
    path = small_library(tmp_path, {"empty": False})

    for reader in (read_klayout, read_gdstk):
        with pytest.raises(GdsCheckError, match=re.escape(f"{path}: ") + ".* no shape under empty"):
            reader(path)


def test_gds_with_two_top_cells_fails(tmp_path):
    path = small_library(tmp_path, {"first": True, "second": True})

    for reader in (read_klayout, read_gdstk):
        with pytest.raises(GdsCheckError, match=r"finds 2 top cells \(first, second\)"):
            reader(path)

    one = small_library(tmp_path, {"first": True})
    assert read_klayout(one)[0] == read_gdstk(one)[0] == "first"


# UNITS

def with_units(gds: Path, folder: Path, user: float, metres: float) -> Path:
    units = record(gds, "UNITS")
    data = bytearray(gds.read_bytes())
    data[units.offset + 4:units.offset + 20] = real8(user) + real8(metres)
    changed = folder / "units.gds"
    changed.write_bytes(bytes(data))
    return changed


def test_units_encoder_matches_the_writer(real):
    gds, _ = real
    assert record(gds, "UNITS").payload == real8(1e-3) + real8(1e-9)
    assert scan_stream(gds).units == (1e-3, 1e-9)


def test_units_within_tolerance_pass(real, tmp_path):
    gds, dump = real
    check_gds(with_units(gds, tmp_path, 1e-3, 1e-9 * (1 + 1e-11)), dump)


@pytest.mark.parametrize("user, metres, pattern", [
    (1e-4, 1e-10, "database unit is 1e-10 m"),
    (1e-3, 1e-9 * (1 + 1e-8), "database unit is 1.00000001e-09 m"),
    (1e-6, 1e-9, "user unit is 0.001 m"),
    (1e-3 * (1 + 1e-8), 1e-9, "user unit is 9.9999999e-07 m"),
])
def test_wrong_units_fail(real, tmp_path, user, metres, pattern):
    gds, dump = real
    expect_failure(with_units(gds, tmp_path, user, metres), dump, re.escape(pattern))


# DUMP AGAINST GDS

def edited_dump(dump: Path, folder: Path, edit) -> Path:
    lines = dump.read_text().splitlines()
    edited = folder / "edited.dump"
    edited.write_text("\n".join(edit(lines)) + "\n")
    return edited


def moved(line: str, step: int) -> str:
    layer, *points = line.split()
    return " ".join([layer] + [f"{int(x) + step},{y}" for x, y in (p.split(",") for p in points)])


def metal1_index(lines: list[str]) -> int:
    return next(i for i, line in enumerate(lines) if line.startswith("8/0 "))


def test_shape_moved_5nm_fails_both_ways(real, tmp_path):
    gds, dump = real

    def move(lines):
        i = metal1_index(lines)
        return lines[:i] + [moved(lines[i], 5)] + lines[i + 1:]

    edited = edited_dump(dump, tmp_path, move)
    with pytest.raises(GdsCheckError) as failure:
        check_gds(gds, edited)
    message = str(failure.value)
    assert message.startswith(f"{gds}: 4 differences")
    assert f"layer 8/0: in the dump {edited} but not in klayout's reading" in message
    assert f"layer 8/0: in klayout's reading but not in the dump {edited}" in message
    assert f"layer 8/0: in gdstk's reading but not in the dump {edited}" in message


def test_shape_extra_in_gds_fails(real, tmp_path):
    gds, dump = real

    def drop(lines):
        i = metal1_index(lines)
        return lines[:i] + lines[i + 1:]

    with pytest.raises(GdsCheckError) as failure:
        check_gds(gds, edited_dump(dump, tmp_path, drop))
    message = str(failure.value)
    assert "2 differences" in message
    assert "in klayout's reading but not in the dump" in message
    assert "in gdstk's reading but not in the dump" in message


def test_shape_extra_in_dump_fails(real, tmp_path):
    gds, dump = real

    def add(lines):
        return lines + [moved(lines[metal1_index(lines)], 5)]

    with pytest.raises(GdsCheckError) as failure:
        check_gds(gds, edited_dump(dump, tmp_path, add))
    message = str(failure.value)
    assert "2 differences" in message
    assert "but not in klayout's reading" in message
    assert "but not in gdstk's reading" in message


def test_duplicated_shape_in_dump_fails(real, tmp_path):
    gds, dump = real
    edited = edited_dump(dump, tmp_path, lambda lines: lines + [lines[metal1_index(lines)]])

    with pytest.raises(GdsCheckError, match="but not in klayout's reading"):
        check_gds(gds, edited)


@pytest.mark.parametrize("case, pattern", [
    ("garbled.dump", ":2: cannot parse the dump line"),
    ("clockwise.dump", ":1: the dump line is not counter-clockwise"),
    ("flat.dump", ":1: the dump line is not a polygon"),
])
def test_bad_dump_lines_fail(real, case, pattern):
    gds, _ = real
    with pytest.raises(GdsCheckError, match=re.escape(str(CASES / case) + pattern)):
        check_gds(gds, CASES / case)


def test_empty_dump_fails(real, tmp_path):
    gds, _ = real
    empty = tmp_path / "empty.dump"
    empty.write_text("")

    with pytest.raises(GdsCheckError, match="the dump holds no shape"):
        read_dump(empty)


# COMPARISON PARTS

def test_normalised_form():
    assert normalised([(10, 0), (10, 10), (0, 10), (0, 0)]) == ((0, 0), (10, 0), (10, 10), (0, 10))
    assert normalised([(0, 0), (0, 10), (10, 10), (10, 0), (0, 0)]) == (
        (0, 0), (10, 0), (10, 10), (0, 10))
    assert normalised([(0, 0), (5, 0), (10, 0), (10, 10), (0, 10)]) == (
        (0, 0), (10, 0), (10, 10), (0, 10))
    with pytest.raises(ValueError, match="degenerate"):
        normalised([(0, 0), (10, 0), (5, 0)])


def test_shape_differences_both_orders():
    square = normalised([(0, 0), (10, 0), (10, 10), (0, 10)])
    one = {(8, 0): Counter({square: 1})}
    two = {(8, 0): Counter({square: 2})}

    assert shape_differences(one, one, "a", "b") == []
    assert shape_differences(two, one, "a", "b") == [
        "layer 8/0: in a but not in b: 8/0 0,0 10,0 10,10 0,10"]
    assert shape_differences(one, two, "a", "b") == [
        "layer 8/0: in b but not in a: 8/0 0,0 10,0 10,10 0,10"]
    assert shape_differences({}, {(10, 0): Counter({square: 3})}, "a", "b") == [
        "layer 10/0: in b but not in a (3 times): 10/0 0,0 10,0 10,10 0,10"]


def test_label_differences_both_orders():
    pin = Label((8, 25), "VDD", 1680, 5040)
    shifted = Label((8, 25), "VDD", 1685, 5040)
    other_type = Label((8, 2), "VDD", 1680, 5040)

    assert label_differences([pin], [pin], "klayout", "gdstk") == []
    assert label_differences([pin], [shifted], "klayout", "gdstk") == [
        "label 8/25 'VDD' at 1680,5040: in klayout but not in gdstk",
        "label 8/25 'VDD' at 1685,5040: in gdstk but not in klayout"]
    assert label_differences([shifted], [pin], "klayout", "gdstk") == [
        "label 8/25 'VDD' at 1685,5040: in klayout but not in gdstk",
        "label 8/25 'VDD' at 1680,5040: in gdstk but not in klayout"]
    assert label_differences([pin, other_type], [pin], "klayout", "gdstk") == [
        "label 8/2 'VDD' at 1680,5040: in klayout but not in gdstk"]
