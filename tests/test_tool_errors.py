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


def run_raw(*arguments: str, environment=None):
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")
    return subprocess.run([str(TOOL), *arguments], cwd=REPOSITORY, capture_output=True, text=True,
                          env=environment)


def run_tool(folder: Path, *options: str, dump: Path | None = None, environment=None):
    output = folder / "out"
    output.mkdir(exist_ok=True)
    dump = dump or output / "OUT.dump"
    run = run_raw("cell", "dly_hf1", "-o", str(output / "OUT.gds"), "--dump", str(dump), *options,
                  environment=environment)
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


def edit_line(prefix: str, change):
    def edit(lines, index):
        index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
        return lines[:index] + [change(lines[index])] + lines[index + 1:]
    return edit


def device_parameter(device: str, key: str, value: str):
    def change(line):
        old = re.search(rf" {key}=\S+", line)
        assert old, f"{device} has no {key}"
        return line.replace(old[0], f" {key}={value}", 1)
    return edit_line(f"{device} ", change)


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


def device_line(schematic: Path, device: str) -> int:
    lines = schematic.read_text().splitlines()
    return next(i for i, line in enumerate(lines, start=1) if line.startswith(f"{device} "))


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
    ("0", "w=0 is 0 nm (a length without a unit is in metres), narrower than the 300 nm"),
    ("0.295u", "w=0.295u is 295 nm, narrower than the 300 nm that one contact needs"),
    ("1.735u", "w=1.735u is 1735 nm, wider than the 1730 nm that the slice template holds"),
    ("0.60", "w=0.60 is 600000000 nm (a length without a unit is in metres), wider than"),
])
def test_width_past_template_limits_fails(tmp_path, device, width, message):
    copy, _ = schematic_copy(tmp_path, device_parameter(device, "w", width))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:{device_line(copy, device)}: {device} {message}")


def test_schematic_without_ends_fails(tmp_path):
    def drop_ends(lines, index):
        kept = [line for line in lines if not line.startswith(".ends")]
        assert len(kept) == len(lines) - 1
        return kept

    copy, _ = schematic_copy(tmp_path, drop_ends)

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}: .subckt dly_hf1 has no .ends")


def test_port_named_twice_fails(tmp_path):
    copy, _ = schematic_copy(tmp_path, edit_line(".subckt", lambda line: line.replace("VSS", "VSS VSS")))

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:1: port VSS is named twice")


@pytest.mark.parametrize("name", ["XMN1", "xmn1"])
def test_device_named_twice_fails(tmp_path, name):
    rename = edit_line("XMN2 ", lambda line: line.replace("XMN2", name, 1))
    copy, first = schematic_copy(tmp_path, rename)

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    again = device_line(SCHEMATIC, "XMN2")
    assert_clean_failure(run, output,
                         f"{copy}:{again}: device {name} is named again, first on line {first}")


def appended(text: str):
    return edit_line("XMN1 ", lambda line: line.rstrip("\n") + f" {text}\n")


@pytest.mark.parametrize("edit, message", [
    (nmos_parameter("m", "1x"), "XMN1 m=1x is not a whole number from 1 to 9999"),
    (nmos_parameter("m", "0"), "XMN1 m=0 is not a whole number from 1 to 9999"),
    (nmos_parameter("ng", "-1"), "XMN1 ng=-1 is not a whole number from 1 to 9999"),
    (appended("foo=bar"), "XMN1 has an unknown parameter 'foo=bar'"),
    (appended("w=0.60u"), "XMN1 gives w twice"),
    (appended("W=0.60u"), "XMN1 gives w twice"),
], ids=["m=1x", "m=0", "ng=-1", "foo=bar", "w twice", "W after w"])
def test_bad_device_parameter_fails(tmp_path, edit, message):
    copy, number = schematic_copy(tmp_path, edit)

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:{number}: {message}")


def test_orphan_continuation_fails(tmp_path):
    copy = tmp_path / "dly_hf1.spice"
    copy.write_text("+ w=0.30u\n" + SCHEMATIC.read_text())

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:1: continuation with nothing to continue")


def test_byte_order_mark_fails(tmp_path):
    copy = tmp_path / "dly_hf1.spice"
    copy.write_bytes(b"\xef\xbb\xbf" + SCHEMATIC.read_bytes())

    run, output = run_tool(tmp_path, "--schematic", str(copy))
    assert_clean_failure(run, output, f"{copy}:1: starts with a UTF-8 byte order mark")


def test_schematic_that_is_a_directory_fails(tmp_path):
    folder = tmp_path / "dly_hf1.spice"
    folder.mkdir()

    run, output = run_tool(tmp_path, "--schematic", str(folder))
    assert_clean_failure(run, output,
                         f"{folder}: cannot read the schematic: it is a directory, not a regular file")


def test_layer_file_that_is_a_directory_fails(tmp_path):
    folder = tmp_path / "sg13g2.lyp"
    folder.mkdir()

    run, output = run_tool(tmp_path, "--lyp", str(folder))
    assert_clean_failure(run, output, f"{folder}: cannot read the layer properties: it is a directory")


# OUTPUTS THAT CANNOT BE WRITTEN

def test_unwritable_dump_leaves_no_output(tmp_path):
    dump = tmp_path / "absent" / "OUT.dump"

    run, output = run_tool(tmp_path, dump=dump)
    assert_clean_failure(run, output, f"{dump}: the folder {dump.parent} does not exist")


def test_blocked_lef_leaves_no_gds(tmp_path):
    (tmp_path / "out" / "OUT.lef").mkdir(parents=True)

    run, output = run_tool(tmp_path)
    assert run.returncode == 1, f"expected exit 1, got {run.returncode}: {run.stderr}"
    assert "OUT.lef" in run.stderr
    assert sorted(p.name for p in output.iterdir()) == ["OUT.lef"]
    assert sorted(tmp_path.rglob("*.partial")) == []


# A killed run can leave OUT.gds.partial behind, and a link there once took the new GDS.
def test_leftover_partial_link_is_not_followed(tmp_path):
    victim = tmp_path / "victim.txt"
    victim.write_text("kept\n")
    output = tmp_path / "out"
    output.mkdir()
    (output / "OUT.gds.partial").symlink_to(victim)

    run, output = run_tool(tmp_path)
    assert_success(run, output)
    assert victim.read_text() == "kept\n"
    assert (output / "OUT.gds").read_bytes()[:4] == b"\x00\x06\x00\x02"


def test_partial_folder_beside_the_output_is_refused_before_drawing(tmp_path):
    output = tmp_path / "out"
    (output / "OUT.lef.partial").mkdir(parents=True)
    copy, _ = schematic_copy(tmp_path, lambda lines, index: [line for line in lines if not line.startswith(".ends")])

    run, _ = run_tool(tmp_path, "--schematic", str(copy))
    assert run.returncode == 1, run.stderr
    assert run.stderr == (f"indels: {output / 'OUT.lef'}: {output / 'OUT.lef.partial'}, where the output is "
                          "written first, is a directory\n")
    assert sorted(p.name for p in output.iterdir()) == ["OUT.lef.partial"]


# EARLIER OUTPUTS

EARLIER = ("OUT.gds", "OUT.lef", "OUT.dump")


@pytest.fixture
def earlier(tmp_path) -> dict[str, bytes]:
    """Good outputs of dly_hf2 under the names that the dly_hf1 runs below write."""
    output = tmp_path / "out"
    output.mkdir()
    run = run_raw("cell", "dly_hf2", "-o", str(output / "OUT.gds"), "--dump", str(output / "OUT.dump"))
    assert run.returncode == 0, f"indels failed: {run.stderr}"
    return {name: (output / name).read_bytes() for name in EARLIER}


def assert_unchanged(output: Path, before: dict[str, bytes]):
    for name, data in before.items():
        assert (output / name).read_bytes() == data, f"{name} changed"
    partial = sorted(str(p) for p in output.parent.rglob("*.partial"))
    assert partial == [], f"failed run left {partial}"


def test_failed_dump_keeps_earlier_outputs(tmp_path, earlier):
    dump = tmp_path / "missing" / "dump.txt"

    run, output = run_tool(tmp_path, dump=dump)
    assert run.returncode == 1, run.stderr
    assert_unchanged(output, earlier)
    assert f"{dump}: the folder {dump.parent} does not exist" in run.stderr


def test_lef_path_that_is_a_directory_keeps_earlier_gds(tmp_path, earlier):
    output = tmp_path / "out"
    (output / "OUT.lef").unlink()
    (output / "OUT.lef").mkdir()

    run, _ = run_tool(tmp_path)
    assert run.returncode == 1, run.stderr
    del earlier["OUT.lef"]
    assert_unchanged(output, earlier)
    assert f"{output / 'OUT.lef'}: is a directory, not a regular file" in run.stderr


def set_immutable(path: Path, on: bool):
    flag = "+i" if on else "-i"
    run = subprocess.run(["chattr", flag, str(path)], capture_output=True, text=True)
    assert run.returncode == 0, f"chattr {flag} {path}: {run.stderr}"


# An immutable LEF passes every check before the moves, so the GDS is moved into place
# first and must be put back when the LEF's move fails.
def test_failed_move_restores_the_files_already_moved(tmp_path, earlier):
    output = tmp_path / "out"
    set_immutable(output / "OUT.lef", True)
    try:
        run, _ = run_tool(tmp_path)
    finally:
        set_immutable(output / "OUT.lef", False)

    assert run.returncode == 1, run.stderr
    assert_unchanged(output, earlier)
    assert (f"{output / 'OUT.lef'}: cannot move the finished file into place: "
            "Operation not permitted") in run.stderr


def test_output_given_twice_keeps_earlier_outputs(tmp_path, earlier):
    output = tmp_path / "out"

    run, _ = run_tool(tmp_path, dump=output / "OUT.lef")
    assert run.returncode == 1, run.stderr
    assert f"{output / 'OUT.lef'}: the same file as the output {output / 'OUT.lef'}" in run.stderr
    assert_unchanged(output, earlier)


def test_output_not_ending_in_gds_fails(tmp_path, earlier):
    output = tmp_path / "out"

    run = run_raw("cell", "dly_hf1", "-o", str(output / "OUT.lef"))
    assert run.returncode == 2, run.stderr
    assert f"the output '{output / 'OUT.lef'}' does not end in .gds" in run.stderr
    assert_unchanged(output, earlier)


def test_site_output_not_ending_in_lef_fails(tmp_path):
    run = run_raw("site", "-o", str(tmp_path / "site.gds"))
    assert run.returncode == 2, run.stderr
    assert "does not end in .lef" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_output_linked_to_a_pipe_fails(tmp_path):
    output = tmp_path / "out"
    output.mkdir()
    os.mkfifo(tmp_path / "pipe")
    (output / "OUT.gds").symlink_to(tmp_path / "pipe")

    run, _ = run_tool(tmp_path)
    assert run.returncode == 1, run.stderr
    assert f"{output / 'OUT.gds'}: is a pipe, not a regular file" in run.stderr
    assert os.readlink(output / "OUT.gds") == str(tmp_path / "pipe")
    assert sorted(p.name for p in output.iterdir()) == ["OUT.gds"]


def test_dump_that_is_a_pipe_fails(tmp_path):
    output = tmp_path / "out"
    output.mkdir()
    os.mkfifo(output / "OUT.dump")

    run, _ = run_tool(tmp_path)
    assert run.returncode == 1, run.stderr
    assert f"{output / 'OUT.dump'}: is a pipe, not a regular file" in run.stderr
    assert sorted(p.name for p in output.iterdir()) == ["OUT.dump"]


def test_output_link_to_a_file_writes_through(tmp_path, earlier):
    output = tmp_path / "out"
    target = tmp_path / "kept.gds"
    target.write_bytes(earlier["OUT.gds"])
    (output / "OUT.gds").unlink()
    (output / "OUT.gds").symlink_to(target)

    run, _ = run_tool(tmp_path)
    assert run.returncode == 0, run.stderr
    assert (output / "OUT.gds").is_symlink()
    assert target.read_bytes() != earlier["OUT.gds"]
    assert target.read_bytes()[:4] == bytes.fromhex("00060002")


# OUTPUT LINKS

GDS_HEADER = bytes.fromhex("00060002")


@pytest.fixture
def store(tmp_path) -> Path:
    """A folder holding an earlier GDS and a stale LEF beside it, and an empty output folder."""
    folder = tmp_path / "store"
    folder.mkdir()
    (folder / "target.gds").write_bytes(b"earlier gds\n")
    (folder / "target.lef").write_text("stale lef\n")
    (tmp_path / "out").mkdir()
    return folder


def link_in_the_same_folder(tmp_path, store):
    (store / "link.gds").symlink_to("target.gds")
    return store / "link.gds"


def link_into_another_folder(tmp_path, store):
    (tmp_path / "out" / "link.gds").symlink_to(Path("..") / "store" / "target.gds")
    return tmp_path / "out" / "link.gds"


def link_to_a_link(tmp_path, store):
    (store / "middle.gds").symlink_to("target.gds")
    (tmp_path / "out" / "link.gds").symlink_to(store / "middle.gds")
    return tmp_path / "out" / "link.gds"


def outputs_left(tmp_path):
    return sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*"))


# A link is written through, so both views go to the file it leads to.
@pytest.mark.parametrize("make_link", [link_in_the_same_folder, link_into_another_folder, link_to_a_link])
def test_cell_output_link_puts_both_views_beside_its_target(tmp_path, store, make_link):
    link = make_link(tmp_path, store)
    before = outputs_left(tmp_path)

    run = run_raw("cell", "pdly4", "-o", str(link))
    assert run.returncode == 0, run.stderr
    assert link.is_symlink()
    assert (store / "target.gds").read_bytes()[:4] == GDS_HEADER
    assert "MACRO pdly4\n" in (store / "target.lef").read_text()
    assert outputs_left(tmp_path) == before


def test_cell_output_link_that_leads_nowhere_is_refused(tmp_path, store):
    link = tmp_path / "out" / "link.gds"
    link.symlink_to(store / "missing.gds")
    before = outputs_left(tmp_path)

    run = run_raw("cell", "pdly4", "-o", str(link))
    assert run.returncode == 1, run.stderr
    assert f"{link}: is a link that leads nowhere" in run.stderr
    assert outputs_left(tmp_path) == before
    assert (store / "target.lef").read_text() == "stale lef\n"


def test_lef_beside_the_target_that_is_a_link_is_written_through(tmp_path, store):
    link = link_into_another_folder(tmp_path, store)
    (store / "target.lef").rename(store / "kept.lef")
    (store / "target.lef").symlink_to("kept.lef")

    run = run_raw("cell", "pdly4", "-o", str(link))
    assert run.returncode == 0, run.stderr
    assert os.readlink(store / "target.lef") == "kept.lef"
    assert "MACRO pdly4\n" in (store / "kept.lef").read_text()
    assert (store / "target.gds").read_bytes()[:4] == GDS_HEADER


def lef_pipe(store):
    (store / "target.lef").unlink()
    os.mkfifo(store / "target.lef")


def lef_link_to_a_pipe(store):
    (store / "target.lef").unlink()
    os.mkfifo(store / "pipe")
    (store / "target.lef").symlink_to("pipe")


@pytest.mark.parametrize("make_lef", [lef_pipe, lef_link_to_a_pipe], ids=["pipe", "link to a pipe"])
def test_lef_beside_the_target_that_is_a_pipe_keeps_the_earlier_gds(tmp_path, store, make_lef):
    link = tmp_path / "out" / "link.gds"
    link.symlink_to(store / "target.gds")
    make_lef(store)
    before = outputs_left(tmp_path)

    run = run_raw("cell", "pdly4", "-o", str(link))
    assert run.returncode == 1, run.stderr
    assert f"{store / 'target.lef'}: is a pipe, not a regular file" in run.stderr
    assert (store / "target.gds").read_bytes() == b"earlier gds\n"
    assert outputs_left(tmp_path) == before


# ORDER OF CHECKS

def bad_schematic(folder: Path) -> tuple[list[str], str]:
    def drop_ends(lines, index):
        return [line for line in lines if not line.startswith(".ends")]

    copy, _ = schematic_copy(folder, drop_ends)
    return ["--schematic", str(copy)], f"{copy}: .subckt dly_hf1 has no .ends"


def missing_layer_file(folder: Path) -> tuple[list[str], str]:
    return ["--lyp", str(folder / "absent.lyp")], f"{folder / 'absent.lyp'}: cannot read the layer properties"


def missing_folder(folder: Path) -> tuple[list[str], str]:
    output = folder / "absent" / "OUT.gds"
    return ["-o", str(output)], f"indels: {output}: the folder {folder / 'absent'} does not exist\n"


def folder_that_is_a_file(folder: Path) -> tuple[list[str], str]:
    (folder / "file").write_text("kept\n")
    output = folder / "file" / "OUT.gds"
    return ["-o", str(output)], f"indels: {output}: {folder / 'file'} is not a folder\n"


def dump_in_a_missing_folder(folder: Path) -> tuple[list[str], str]:
    dump = folder / "absent" / "OUT.dump"
    return (["-o", str(folder / "OUT.gds"), "--dump", str(dump)],
            f"indels: {dump}: the folder {folder / 'absent'} does not exist\n")


def lef_that_is_a_pipe(folder: Path) -> tuple[list[str], str]:
    os.mkfifo(folder / "OUT.lef")
    return ["-o", str(folder / "OUT.gds")], f"indels: {folder / 'OUT.lef'}: is a pipe, not a regular file\n"


# Each bad input fails on its own, so that the outputs' error alone shows that the
# outputs were checked first.
@pytest.mark.parametrize("bad_input", [bad_schematic, missing_layer_file])
@pytest.mark.parametrize("bad_output", [missing_folder, folder_that_is_a_file, dump_in_a_missing_folder,
                                        lef_that_is_a_pipe])
def test_cell_checks_its_outputs_before_it_draws(tmp_path, bad_input, bad_output):
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    input_options, input_message = bad_input(inputs)
    alone = run_raw("cell", "dly_hf1", "-o", str(tmp_path / "OUT.gds"), *input_options)
    assert alone.returncode == 1 and input_message in alone.stderr, alone.stderr

    output_options, message = bad_output(tmp_path)
    before = outputs_left(tmp_path)
    run = run_raw("cell", "dly_hf1", *input_options, *output_options)
    assert run.returncode == 1, run.stderr
    assert run.stderr == message
    assert outputs_left(tmp_path) == before


@pytest.mark.parametrize("command, name", [("site", "site.lef"), ("template", "template.tcl")])
def test_site_and_template_name_the_missing_folder(tmp_path, command, name):
    output = tmp_path / "absent" / name

    run = run_raw(command, "-o", str(output))
    assert run.returncode == 1, run.stderr
    assert run.stderr == f"indels: {output}: the folder {tmp_path / 'absent'} does not exist\n"
    assert list(tmp_path.iterdir()) == []


# FILLER

def test_filler_is_one_site_with_rails_only(tmp_path):
    run = run_raw("cell", "fill_s", "-o", str(tmp_path / "fill_s.gds"))
    assert run.returncode == 0, run.stderr
    lef = (tmp_path / "fill_s.lef").read_text()
    assert "CLASS CORE SPACER ;" in lef
    assert "SIZE 0.48 BY 5.04 ;" in lef
    assert re.findall(r"PIN (\w+)", lef) == ["VDD", "VSS"]


@pytest.mark.parametrize("case, message", [
    ("fill_s_with_device.spice", "fill_s_with_device.spice:2: XMN1 is a device, and a filler holds none"),
    ("fill_s_with_signal.spice", "fill_s_with_signal.spice: port A has no pin in the layout"),
    ("fill_s_without_vss.spice", "fill_s_without_vss.spice: .subckt fill_s has no port VSS, which the layout draws"),
])
def test_filler_schematic_the_frame_cannot_draw_fails(tmp_path, case, message):
    schematic = REPOSITORY / "tests" / "cases" / "schematics" / case

    run = run_raw("cell", "fill_s", "-o", str(tmp_path / "fill_s.gds"), "--schematic", str(schematic))
    assert run.returncode == 1, run.stderr
    assert message in run.stderr
    assert list(tmp_path.iterdir()) == []


# ARGUMENTS

def test_help_prints_usage(tmp_path):
    run = run_raw("--help")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("usage: indels cell NAME -o OUT.gds")
    assert run.stderr == ""


def test_option_given_twice_fails(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"

    run = run_raw("cell", "dly_hf1", "-o", str(first), "-o", str(second))
    assert run.returncode == 2, run.stderr
    assert "option -o is given twice" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_template_output_not_ending_in_tcl_fails(tmp_path):
    run = run_raw("template", "-o", str(tmp_path / "template.lef"))
    assert run.returncode == 2, run.stderr
    assert "does not end in .tcl" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command", [
    ["site", "bogus", "-o", "{folder}/site.lef"],
    ["template", "bogus", "-o", "{folder}/template.tcl"],
    ["cell", "dly_hf1", "bogus", "-o", "{folder}/OUT.gds"],
    ["char", "dly_hf1", "bogus", "--corner", "typ", "-o", "{folder}/OUT.lib"],
])
def test_stray_word_fails(tmp_path, command):
    run = run_raw(*(word.format(folder=tmp_path) for word in command))
    assert run.returncode == 2, run.stderr
    assert f"{command[0]} does not take 'bogus'" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("arguments, option", [
    (["cell", "dly_hf1", "-o", "--dump", "{folder}/OUT.dump"], "-o"),
    (["char", "dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs", "--corner", "typ"], "--jobs"),
    (["char", "dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs"], "--jobs"),
], ids=["-o before --dump", "--jobs before --corner", "--jobs last"])
def test_option_without_value_fails(tmp_path, arguments, option):
    run = run_raw(*(word.format(folder=tmp_path) for word in arguments))
    assert run.returncode == 2, run.stderr
    assert f"option {option} needs a value" in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_negative_number_is_a_value_not_an_option(tmp_path):
    run = run_raw("char", "dly_hf1", "--corner", "typ", "-o", str(tmp_path / "OUT.lib"), "-1")
    assert run.returncode == 2, run.stderr
    assert "char does not take '-1'" in run.stderr
    assert list(tmp_path.iterdir()) == []


# CHARACTERISATION HANDOVER

@pytest.mark.parametrize("arguments, message", [
    (["--corner", "typ", "-o", "{folder}/OUT.lib"], "char needs a cell name"),
    (["dly_hf1", "-o", "{folder}/OUT.lib"], "missing --corner"),
    (["dly_hf1", "--corner", "typ"], "missing -o"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.gds"],
     "the output '{folder}/OUT.gds' does not end in .lib"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs", "0"],
     "--jobs '0' is not a whole number from 1 to 1024"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs", "-1"],
     "--jobs '-1' is not a whole number from 1 to 1024"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs", "1025"],
     "--jobs '1025' is not a whole number from 1 to 1024"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs", "abc"],
     "--jobs 'abc' is not a whole number from 1 to 1024"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--jobs", "2", "--jobs", "4"],
     "option --jobs is given twice"),
    (["dly_hf1", "--corner", "typ", "-o", "{folder}/OUT.lib", "--lyp", "{folder}/sg13g2.lyp"],
     "unknown option --lyp"),
], ids=["no cell", "no corner", "no output", "output not .lib", "jobs 0", "jobs -1", "jobs 1025", "jobs abc",
        "jobs twice", "unknown option"])
def test_bad_char_arguments_fail(tmp_path, arguments, message):
    run = run_raw("char", *(word.format(folder=tmp_path) for word in arguments))
    assert run.returncode == 2, run.stderr
    assert message.format(folder=tmp_path) in run.stderr
    assert list(tmp_path.iterdir()) == []


def test_char_hands_over_to_python(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "python3"
    script.write_text('#!/bin/sh\n'
                      'printf "%s\\n" "$@"\n'
                      'echo "PYTHONPATH=$PYTHONPATH"\n'
                      'exit 7\n')
    script.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}", PYTHONPATH="/elsewhere")

    run = run_raw("char", "dly_hf1", "--corner", "typ", "-o", "x.lib", environment=environment)
    assert run.returncode == 7, run.stderr
    *arguments, python_path = run.stdout.splitlines()
    assert arguments == ["-m", "indels_sim", "char", "dly_hf1", "--corner", "typ", "-o", "x.lib"]
    assert python_path.startswith(f"PYTHONPATH={REPOSITORY / 'python'}:"), python_path
    assert python_path.endswith(":/elsewhere"), python_path


def test_char_without_python_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))

    run = run_raw("char", "dly_hf1", "--corner", "typ", "-o", "x.lib", environment=environment)
    assert run.returncode == 1, run.stderr
    assert "indels: cannot start python3: No such file or directory" in run.stderr
