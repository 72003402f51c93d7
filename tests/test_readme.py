import re
import shlex
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
README = REPOSITORY / "README.md"
TOOL = REPOSITORY / "build" / "tool" / "indels"


def section(title: str) -> str:
    match = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", README.read_text(),
                      re.MULTILINE | re.DOTALL)
    assert match, f"README.md has no section {title}"
    return match[1]


def tool_commands() -> list[str]:
    block = re.search(r"^```\n(.*?)^```", section("Use"), re.MULTILINE | re.DOTALL)
    assert block, "the README's Use section has no command block"
    commands = [line.split("#")[0].strip() for line in block[1].splitlines()]
    return [command for command in commands if command]


def table_commands(text: str) -> list[str]:
    return re.findall(r"^\| `([^`]+)` \|", text, re.MULTILINE)


def ci_commands() -> list[str]:
    lines = (REPOSITORY / ".ci" / "run").read_text().splitlines()
    skipped = ("#", "set ", "cd ")
    return [line.strip() for line in lines if line.strip() and not line.strip().startswith(skipped)]


def tool_options() -> list[str]:
    if not TOOL.is_file():
        pytest.fail(f"{TOOL} is missing; build it with 'make tool'")
    run = subprocess.run([str(TOOL), "--help"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    options = re.findall(r"(?<![\w-])(--?[a-z][a-z-]*)", run.stdout)
    assert "-o" in options and "--help" in options, run.stdout
    return sorted(set(options))


# A folder laid out like the repository root, so that the commands run as written
# without touching build/.
def test_tool_commands_run_as_written(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "tool").symlink_to(TOOL.parent)
    (tmp_path / "cells").symlink_to(REPOSITORY / "cells")
    commands = tool_commands()
    assert any(command.startswith("build/tool/indels cell ") for command in commands)

    for command in commands:
        run = subprocess.run(shlex.split(command), cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, f"'{command}' failed: {run.stderr}"
        for output in example_outputs(command):
            assert (tmp_path / output).is_file(), f"'{command}' did not write {output}"


def example_outputs(command: str) -> list[str]:
    words = shlex.split(command)
    outputs = [words[i + 1] for i, word in enumerate(words[:-1]) if word in ("-o", "--dump")]
    if words[1:2] == ["cell"]:
        outputs += [str(Path(output).with_suffix(".lef")) for output in outputs if output.endswith(".gds")]
    return outputs


def make_targets() -> set[str]:
    run = subprocess.run(["make", "-pq", "all"], cwd=REPOSITORY, capture_output=True, text=True)
    targets = set(re.findall(r"^(build/[^\s:%]+):", run.stdout, re.MULTILINE))
    assert "build/dly_hf2.gds" in targets and "build/template.tcl" in targets, run.stderr
    return targets


# An example that wrote over build/dly_hf2.gds made the next make extract and
# characterise dly_hf2 again.
def test_examples_write_none_of_the_views_that_make_keeps():
    targets = make_targets()
    outputs = [output for command in tool_commands() for output in example_outputs(command)]
    assert "build/try/dly_hf2.lef" in outputs
    assert [output for output in outputs if output in targets] == []


def test_every_option_is_in_the_readme():
    use = section("Use")
    missing = [option for option in tool_options() if f"`{option}" not in use and
               f" {option}" not in use]
    assert missing == [], f"the README's Use section does not name {missing}"


# CI starts from a fresh machine, so its passing shows that these commands set one up.
def test_ci_runs_the_readme_commands_in_order():
    readme = table_commands(section("Use"))
    ci = ci_commands()
    assert ci[:1] == ["scripts/setup.sh"], f".ci/run does not start with the set-up: {ci}"
    positions = [readme.index(command) for command in ci if command in readme]
    assert len(positions) == len(ci), f"the README's Use table {readme} lacks one of {ci}"
    assert positions == sorted(positions)
    assert "make" in readme and readme.index("make") < readme.index("make test")


def test_setup_installs_the_pinned_requirements():
    setup = (REPOSITORY / "scripts" / "setup.sh").read_text()
    assert "pip install --quiet -r requirements.txt" in setup
    for line in (REPOSITORY / "requirements.txt").read_text().splitlines():
        assert re.fullmatch(r"[A-Za-z0-9_.-]+==[0-9][0-9.]*", line), f"requirements.txt: {line} is not pinned"


# CELL DELAYS AGAINST THE PLAN

def nominal_delays(cell: str) -> dict:
    from indels_sim import char, liberty

    library = liberty.read_liberty(REPOSITORY / "lib" / "indels_typ_1p20V_25C.lib")
    groups = [group for group in library.top.children("cell") if group.names == (cell,)]
    assert len(groups) == 1, f"the typical library has no cell {cell}"
    delays = {}
    for pin in groups[0].children("pin"):
        for timing in pin.children("timing"):
            when = library.simple(timing, "when", required=False) or ""
            for edge in ("rise", "fall"):
                values = liberty.table(library, timing.children(f"cell_{edge}")[0])
                row = values.index_1.index(char.NOMINAL_SLEW_NS)
                column = values.index_2.index(char.NOMINAL_LOAD_PF)
                delays[(when, edge)] = values.rows[row][column] * 1000
    return delays


def test_cell_delays_in_the_readme_are_the_typical_library_at_the_nominal_point():
    rows = re.findall(r"^\| (\w+) \| (delay|S0 step) \| [^|]+ \| ([\d.]+) ps \| ([\d.]+) ps \|$",
                      section("Cells"), re.MULTILINE)
    assert [row[0] for row in rows] == ["dly_hf1", "dly_hf2", "pdly4"], rows
    for cell, figure, rise, fall in rows:
        delays = nominal_delays(cell)
        for edge, stated in (("rise", rise), ("fall", fall)):
            if figure == "delay":
                expected = delays[("", edge)]
            else:
                expected = delays[("S0 & !S1", edge)] - delays[("!S0 & !S1", edge)]
            assert abs(float(stated) - expected) < 0.051, f"{cell} {figure} {edge}: {stated} ps, library {expected:.2f}"
