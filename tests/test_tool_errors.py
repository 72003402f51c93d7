import os
import re
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
TOOL = REPOSITORY / "build" / "tool" / "indels"
SCHEMATIC = REPOSITORY / "cells" / "dly_hf1.spice"
KIT_LYP = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def kit_lyp() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's sg13g2.lyp cannot be copied")
    path = Path(root) / KIT_LYP
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def run_tool(folder: Path, *options: str, dump: Path | None = None, environment=None):
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")
    output = folder / "out"
    output.mkdir(exist_ok=True)
    dump = dump or output / "OUT.dump"
    command = [str(TOOL), "cell", "dly_hf1", "-o", str(output / "OUT.gds"), "--dump", str(dump),
               *options]
    run = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True,
                         env=environment)
    return run, output


def assert_clean_failure(run, output: Path, *names: str):
    assert run.returncode == 1, f"expected exit 1, got {run.returncode}: {run.stderr}"
    for name in names:
        assert name in run.stderr, f"'{name}' not named in: {run.stderr}"
    left = sorted(p.name for p in output.iterdir())
    assert left == [], f"failed run left {left} in {output}"
    partial = sorted(str(p) for p in output.parent.rglob("*.partial"))
    assert partial == [], f"failed run left {partial}"


def assert_success(run, output: Path):
    assert run.returncode == 0, f"indels failed: {run.stderr}"
    assert sorted(p.name for p in output.iterdir()) == ["OUT.dump", "OUT.gds", "OUT.lef"]


# LAYER PROPERTIES

def without_layer(text: str, name: str) -> str:
    block = (r"[ \t]*<properties>(?:(?!</properties>).)*?<name>" + re.escape(name)
             + r"</name>.*?</properties>\n")
    edited, count = re.subn(block, "", text, flags=re.DOTALL)
    assert count == 1, f"{name} found {count} times in the layer file"
    return edited


def test_kit_layer_file_copy_builds(tmp_path):
    copy = tmp_path / "sg13g2.lyp"
    copy.write_text(kit_lyp().read_text())

    run, output = run_tool(tmp_path, "--lyp", str(copy))
    assert_success(run, output)


def test_layer_file_without_metal2_fails(tmp_path):
    bad = tmp_path / "BAD.lyp"
    bad.write_text(without_layer(kit_lyp().read_text(), "Metal2.drawing"))

    run, output = run_tool(tmp_path, "--lyp", str(bad))
    assert_clean_failure(run, output, f"{bad}: no layer named Metal2.drawing")


def test_unknown_kit_root_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))

    run, output = run_tool(tmp_path, environment=environment)
    assert_clean_failure(run, output, str(tmp_path / "nokit" / KIT_LYP),
                         "cannot read the layer properties")


# SCHEMATIC

def schematic_copy(folder: Path, edit) -> tuple[Path, int]:
    lines = SCHEMATIC.read_text().splitlines(keepends=True)
    number = next(i for i, line in enumerate(lines, start=1) if line.startswith("XMN1 "))
    copy = folder / "dly_hf1.spice"
    copy.write_text("".join(edit(lines, number - 1)))
    return copy, number


def device_parameter(device: str, key: str, value: str):
    def edit(lines, index):
        index = next(i for i, line in enumerate(lines) if line.startswith(f"{device} "))
        old = re.search(rf" {key}=\S+", lines[index])
        assert old, f"{device} has no {key}"
        edited = lines[index].replace(old[0], f" {key}={value}", 1)
        return lines[:index] + [edited] + lines[index + 1:]
    return edit


def nmos_parameter(key: str, value: str):
    return device_parameter("XMN1", key, value)


def nmos_width(width: str):
    return nmos_parameter("w", width)


@pytest.mark.parametrize("width", ["0.30u", "0.305u", "305n", "3.05e-7"])
def test_schematic_width_on_grid_builds(tmp_path, width):
    copy, _ = schematic_copy(tmp_path, nmos_width(width))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_success(run, output)


@pytest.mark.parametrize("width, message", [
    ("0.302u", "XMN1 w: 302 nm is off the 5 nm grid"),
    ("0.301u", "XMN1 w: 301 nm is off the 5 nm grid"),
    ("0.3001u", "the length '0.3001u' is not a whole number of nanometres"),
])
def test_schematic_width_off_grid_fails(tmp_path, width, message):
    copy, number = schematic_copy(tmp_path, nmos_width(width))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:{number}: {message}")


def test_gate_below_kit_minimum_fails(tmp_path):
    copy, number = schematic_copy(tmp_path, nmos_parameter("l", "0.125u"))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:{number}: XMN1")


# The template holds 1730 nm of NMOS below the well line and of PMOS above it, and a
# contact needs 300 nm of diffusion.
@pytest.mark.parametrize("device", ["XMN1", "XMP1", "XMN2", "XMP2"])
@pytest.mark.parametrize("width", ["0.30u", "1.73u"])
def test_width_at_template_limits_builds(tmp_path, device, width):
    copy, _ = schematic_copy(tmp_path, device_parameter(device, "w", width))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_success(run, output)


@pytest.mark.parametrize("device", ["XMN1", "XMP1", "XMN2", "XMP2"])
@pytest.mark.parametrize("width, message", [
    ("0.295u", "narrower than one contact needs"),
    ("1.735u", "wider than the slice template holds"),
])
def test_width_past_template_limits_fails(tmp_path, device, width, message):
    copy, _ = schematic_copy(tmp_path, device_parameter(device, "w", width))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}: the stage driven by")
    assert message in run.stderr


def test_schematic_without_ends_fails(tmp_path):
    def drop_ends(lines, index):
        kept = [line for line in lines if not line.startswith(".ends")]
        assert len(kept) == len(lines) - 1
        return kept

    copy, _ = schematic_copy(tmp_path, drop_ends)

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}: .subckt dly_hf1 has no .ends")


# OUTPUTS THAT CANNOT BE WRITTEN

def test_unwritable_dump_leaves_no_output(tmp_path):
    dump = tmp_path / "absent" / "OUT.dump"

    run, output = run_tool(tmp_path, dump=dump)
    assert_clean_failure(run, output, f"{dump}: cannot open for writing")


def test_blocked_lef_leaves_no_gds(tmp_path):
    (tmp_path / "out" / "OUT.lef").mkdir(parents=True)

    run, output = run_tool(tmp_path)
    assert run.returncode == 1, f"expected exit 1, got {run.returncode}: {run.stderr}"
    assert "OUT.lef" in run.stderr
    assert sorted(p.name for p in output.iterdir()) == ["OUT.lef"]
    assert sorted(tmp_path.rglob("*.partial")) == []
