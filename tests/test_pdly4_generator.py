import re
from pathlib import Path

import pytest

from test_tool_errors import assert_clean_failure as assert_failure_naming
from test_tool_errors import assert_success, device_line, device_parameter, edit_line, run_raw

REPOSITORY = Path(__file__).resolve().parents[1]
SCHEMATIC = REPOSITORY / "cells" / "pdly4.spice"
ADDED = "XMN9 y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1\n"


def run_tool(folder: Path, schematic: Path):
    output = folder / "out"
    output.mkdir(exist_ok=True)
    run = run_raw("cell", "pdly4", "-o", str(output / "OUT.gds"), "--schematic", str(schematic),
                  "--dump", str(output / "OUT.dump"))
    return run, output


def assert_clean_failure(run, output: Path, message: str):
    assert_failure_naming(run, output, message)
    assert run.stderr == f"indels: {message}\n"


# SCHEMATIC EDITS

# Each edit takes the lines and an unused index, as the edits of test_tool_errors.py do.
def schematic_copy(folder: Path, edit=lambda lines, _: lines) -> Path:
    copy = folder / "pdly4.spice"
    copy.write_text("".join(edit(SCHEMATIC.read_text().splitlines(keepends=True), None)))
    return copy


def without(device: str):
    def edit(lines, _):
        kept = [line for line in lines if not line.startswith(f"{device} ")]
        assert len(kept) == len(lines) - 1, f"{device} found {len(lines) - len(kept)} times"
        return kept
    return edit


def before_ends(text: str):
    def edit(lines, _):
        index = next(i for i, line in enumerate(lines) if line.startswith(".ends"))
        return lines[:index] + [text] + lines[index:]
    return edit


def fails_at(tmp_path, edit, device: str, message: str):
    copy = schematic_copy(tmp_path, edit)

    run, output = run_tool(tmp_path, copy)
    assert_clean_failure(run, output, f"{copy}:{device_line(copy, device)}: {device} {message}")


# DEVICE SIZES

def test_unchanged_schematic_builds(tmp_path):
    run, output = run_tool(tmp_path, schematic_copy(tmp_path))
    assert_success(run, output)


# A width is given for each finger and written as the device's whole width.
def every(model: str, key: str, value: str):
    def written(line):
        if key != "w":
            return value
        fingers = int(re.search(r" ng=(\d+)", line)[1])
        return f"{float(value.rstrip('u')) * fingers:.3f}".rstrip("0") + "u"

    def edit(lines, _):
        changed = [re.sub(rf" {key}=\S+", f" {key}={written(line)}", line, count=1) if f" {model} " in line
                   else line for line in lines]
        assert any(f" {model} " in line for line in lines), f"no {model} line"
        return changed
    return edit


# Every device of a row changes at once, since the equal groups and the shared
# diffusion would refuse one changed alone. The first in the floor plan's order is
# the output stage's, which opens tile 0.
@pytest.mark.parametrize("model, width", [("sg13_lv_nmos", "0.30u"), ("sg13_lv_nmos", "0.305u"),
                                          ("sg13_lv_pmos", "0.30u"), ("sg13_lv_pmos", "0.50u")])
def test_width_at_row_limits_builds(tmp_path, model, width):
    run, output = run_tool(tmp_path, schematic_copy(tmp_path, every(model, "w", width)))
    assert_success(run, output)


# pdly4 keeps band track 2 and top track 8, so its rows stop well short of the
# layer's widest fingers, and the first contact to reach a wire is refused.
@pytest.mark.parametrize("model, device, width, message", [
    ("sg13_lv_nmos", "XMNE0L", "0.31u",
     "brings the contacts of VSS in its 310 nm finger within 175 nm of net sel0 on track 2, under M1.b of 180 nm"),
    ("sg13_lv_nmos", "XMNO", "0.295u",
     "w=0.59u is 590 nm, 295 nm in each of 2 fingers, narrower than the 300 nm that one contact needs"),
    ("sg13_lv_pmos", "XMPOS", "0.505u",
     "brings the contacts of VDDQ in its 505 nm finger within 175 nm of net y on track 8, under M1.b of 180 nm"),
    ("sg13_lv_pmos", "XMPO", "0.295u", "w=0.295u is 295 nm, narrower than the 300 nm that one contact needs"),
])
def test_width_past_row_limits_fails(tmp_path, model, device, width, message):
    fails_at(tmp_path, every(model, "w", width), device, message)


# The tiles' pitch follows the longest tile, so a line of longer gates still draws.
# The output stage follows the stages' first gates, whose columns it stands for.
def test_longer_line_gates_build(tmp_path):
    def longer(lines, _):
        return [re.sub(r" l=\S+", " l=0.15u", line, count=1) if re.match(r"XM[NP]([FGS]\d|O|OS) ", line) else line
                for line in lines]

    run, output = run_tool(tmp_path, schematic_copy(tmp_path, longer))
    assert_success(run, output)


def test_gate_below_gat_a_fails(tmp_path):
    fails_at(tmp_path, every("sg13_lv_nmos", "l", "0.125u"), "XMNO", "length 125 nm is below Gat.a, 130 nm")


# A stage's stop devices share their VSS contact with the tap's driver, and each
# stands between contacts of its stage's first gate.
def test_width_differing_in_shared_diffusion_fails(tmp_path):
    def wider_stops(lines, _):
        return [re.sub(r" w=\S+", " w=0.35u", line, count=1) if re.match(r"XMNS\d ", line) else line for line in lines]

    fails_at(tmp_path, wider_stops, "XMNS1", "differs in width from XMNF1 in the same diffusion")


# The output stage opens tile 0 where a stage's first gate opens every other tile,
# so tap 0's contact stands where every other tap's does only when they match.
@pytest.mark.parametrize("device, value, message", [
    ("XMNO", "0.61u", "(w 610 nm, ng=2, l 130 nm) must be two fingers of XMNF1's size (w 300 nm, l 130 nm)"),
    ("XMNO", "0.30u", "(w 300 nm, ng=2, l 130 nm) must be two fingers of XMNF1's size (w 300 nm, l 130 nm)"),
    ("XMPOS", "0.45u", "(w 450 nm, l 130 nm) differs from XMPO (w 500 nm, l 130 nm), "
                       "and the output stage's PMOS and a stage's first gate must be equal"),
], ids=["NMOS fingers wider", "NMOS fingers of half the width", "PMOS stack"])
def test_output_stage_unlike_the_first_gates_fails(tmp_path, device, value, message):
    fails_at(tmp_path, device_parameter(device, "w", value), device, message)


def test_output_stage_of_one_finger_fails(tmp_path):
    fails_at(tmp_path, device_parameter("XMNO", "ng", "1"), "XMNO",
             "(w 600 nm, ng=1, l 130 nm) must be two fingers of XMNF1's size (w 300 nm, l 130 nm)")


# SYMMETRY

# The message cites the first device of the group that differs from the group's
# first device, so a change to XMPT0 is reported on the line of XMPT1.
@pytest.mark.parametrize("device, key, value, cited, message", [
    ("XMPT2", "w", "0.45u", "XMPT2",
     "(w 450 nm, l 130 nm) differs from XMPT0 (w 320 nm, l 130 nm), and the four pass legs must be equal"),
    ("XMPT0", "w", "0.45u", "XMPT1",
     "(w 320 nm, l 130 nm) differs from XMPT0 (w 450 nm, l 130 nm), and the four pass legs must be equal"),
    ("XMNG2", "l", "0.15u", "XMNG2",
     "(w 300 nm, l 150 nm) differs from XMNG0 (w 300 nm, l 130 nm), "
     "and the inverters that drive the taps must be equal"),
    ("XMPF4", "w", "0.45u", "XMPF4",
     "(w 450 nm, l 130 nm) differs from XMPF1 (w 500 nm, l 130 nm), "
     "and the first gates of the stages and the dummy load must be equal"),
    ("XMNS3", "w", "0.35u", "XMNS3",
     "(w 350 nm, l 130 nm) differs from XMNS1 (w 300 nm, l 130 nm), "
     "and the stop devices of the stages and the dummy load must be equal"),
    ("XMPE2H", "w", "0.40u", "XMPE2H",
     "(w 400 nm, l 130 nm) differs from XMPE0H (w 500 nm, l 130 nm), and the gates of the four decodes must be equal"),
], ids=["XMPT2", "XMPT0", "XMNG2", "XMPF4", "XMNS3", "XMPE2H"])
def test_unequal_group_fails(tmp_path, device, key, value, cited, message):
    fails_at(tmp_path, device_parameter(device, key, value), cited, message)


def test_leg_wired_to_another_tap_fails(tmp_path):
    rewire = edit_line("XMNT2 ", lambda line: line.replace("XMNT2 t2 ", "XMNT2 m2 ", 1))

    fails_at(tmp_path, rewire, "XMNT2", "joins y and m2, and the floor plan puts it between t2 and y")


# FLOOR PLAN

def test_device_without_place_fails(tmp_path):
    fails_at(tmp_path, before_ends(ADDED), "XMN9", "has no place in the floor plan of pdly4")


def test_removed_device_fails(tmp_path):
    copy = schematic_copy(tmp_path, without("XMNT3"))

    run, output = run_tool(tmp_path, copy)
    assert_clean_failure(run, output,
                         f"{copy}: .subckt pdly4 has no device XMNT3, which the floor plan of pdly4 places")


@pytest.mark.parametrize("edit, message", [
    (edit_line("XMNE0H ", lambda line: line.replace(" VSS VSS ", " VSS VDD ", 1)), "bulk must be VSS"),
    (device_parameter("XMNE0H", "ng", "2"),
     "w=0.30u is 300 nm, 150 nm in each of 2 fingers, narrower than the 300 nm that one contact needs"),
    (device_parameter("XMNE0H", "m", "2"), "has m=2, a multiplier, which the floor plan does not draw"),
], ids=["bulk VDD", "ng=2", "m=2"])
def test_device_form_the_rows_cannot_draw_fails(tmp_path, edit, message):
    fails_at(tmp_path, edit, "XMNE0H", message)
