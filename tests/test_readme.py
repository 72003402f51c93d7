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
        for word in shlex.split(command):
            if word.startswith("build/") and word != "build/tool/indels":
                assert (tmp_path / word).is_file(), f"'{command}' did not write {word}"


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
