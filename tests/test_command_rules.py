import os
import re
import shutil
import subprocess

import pytest

from test_char_command import python_command, tool
from test_char_runs import REPOSITORY, project

# Two values that each option takes, so that only the repetition is wrong.
VALUES = {
    "--corner": ("typ", "slow"),
    "-o": ("first", "second"),
    "--jobs": ("2", "3"),
    "--dir": ("first", "second"),
    "--step": ("2", "3"),
    "--schematic": ("first.spice", "second.spice"),
    "--lyp": ("first.lyp", "second.lyp"),
    "--dump": ("first.dump", "second.dump"),
}

# The words before the options.
WORDS = {
    "char": ["fill_s"],
    "merge": ["first.lib"],
    "verilog": ["first.lib"],
    "soft": [],
    "bench": ["fo4"],
    "study": [],
    "cell": ["dly_hf1"],
    "site": [],
    "template": [],
}

OPTION = r"(?<![\w-])(--?[a-z][a-z-]*)"


def python_usage(*command):
    run = python_command(REPOSITORY, *command, "--help")
    assert run.returncode == 0, run.stderr
    return run.stdout


def python_options():
    commands = re.search(r"\{([a-z,]+)\}", python_usage()).group(1).split(",")
    options = {}
    for command in commands:
        usage = python_usage(command).split("\n\n")[0].split(f"indels_sim {command}", 1)[1]
        options[command] = [option for option in re.findall(OPTION, usage) if option != "-h"]
    return options


def tool_options():
    run = tool(REPOSITORY, "--help")
    assert run.returncode == 0, run.stderr
    options = {}
    for command, rest in re.findall(r"^(?:usage:)?\s+indels (cell|site|template|char)\b(.*)$", run.stdout, re.M):
        options[command] = re.findall(OPTION, rest)
    assert sorted(options) == ["cell", "char", "site", "template"], run.stdout
    return options


def cases(options):
    return [(command, option) for command in sorted(options) for option in options[command]]


PYTHON = python_options()
TOOL_COMMANDS = tool_options()


def test_every_option_has_test_values():
    for command, option in cases(PYTHON) + cases(TOOL_COMMANDS):
        assert command in WORDS, f"{command} has no words in WORDS"
        assert option in VALUES, f"{option} of {command} has no values in VALUES"


# REPEATED OPTIONS

ORDERS = {"first then second": (0, 1), "second then first": (1, 0), "same value": (0, 0)}


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("command, option", cases(PYTHON))
def test_python_command_refuses_a_repeated_option(tmp_path, command, option, order):
    first, second = (VALUES[option][index] for index in ORDERS[order])

    run = python_command(tmp_path, command, *WORDS[command], option, first, option, second)
    assert run.returncode == 2, run.stderr
    assert f"error: argument {option}: is given twice" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("command, option", cases(TOOL_COMMANDS))
def test_tool_command_refuses_a_repeated_option(tmp_path, command, option, order):
    first, second = (VALUES[option][index] for index in ORDERS[order])

    run = tool(tmp_path, command, *WORDS[command], option, first, option, second)
    assert run.returncode == 2, run.stderr
    assert f"indels: option {option} is given twice" in run.stderr
    assert list(tmp_path.iterdir()) == []


# EMPTY PATHS

PATHS = ("-o", "--dir", "--schematic", "--lyp", "--dump")


@pytest.mark.parametrize("command, option", [case for case in cases(PYTHON) if case[1] in PATHS])
def test_python_command_refuses_an_empty_path(tmp_path, command, option):
    others = [] if option == "-o" or command != "bench" else ["--corner", "typ"]

    run = python_command(tmp_path, command, *WORDS[command], *others, option, "")
    assert run.returncode == 2, run.stderr
    assert f"error: argument {option}: is an empty path" in run.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("command, option", [case for case in cases(TOOL_COMMANDS) if case[1] in PATHS])
def test_tool_command_refuses_an_empty_path(tmp_path, command, option):
    run = tool(tmp_path, command, *WORDS[command], option, "")
    assert run.returncode == 2, run.stderr
    assert list(tmp_path.iterdir()) == []


# JOBS

JOBS = {
    ("python", "char"): ["char", "fill_s", "--corner", "typ", "-o", "out.lib"],
    ("python", "study"): ["study", "-o", "study"],
    ("tool", "char"): ["char", "dly_hf1", "--corner", "typ", "-o", "out.lib"],
}


def test_every_command_with_jobs_is_listed():
    taking = {("python", command) for command, options in PYTHON.items() if "--jobs" in options}
    taking |= {("tool", command) for command, options in TOOL_COMMANDS.items() if "--jobs" in options}
    assert taking == set(JOBS)


@pytest.mark.parametrize("runner, command", JOBS)
def test_no_jobs_is_refused(tmp_path, runner, command):
    arguments = [*JOBS[runner, command], "--jobs", "0"]

    run = python_command(tmp_path, *arguments) if runner == "python" else tool(tmp_path, *arguments)
    assert run.returncode == 2, run.stderr
    assert "--jobs" in run.stderr and "'0' is not a whole number from 1 to 1024" in run.stderr
    assert list(tmp_path.iterdir()) == []


# NGSPICE VERSION

# An ngspice that gives its version as 44 and notes every other call, which it fails.
def old_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    calls = tmp_path / "ngspice_calls"
    (folder / "ngspice").write_text(
        "#!/bin/sh\n"
        'if [ "$1" = "-v" ]; then echo "** ngspice-44 : Circuit level simulation program"; exit 0; fi\n'
        f'echo "$@" >> "{calls}"\n'
        "exit 1\n")
    (folder / "ngspice").chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}"), calls


def signoff_environment(tmp_path, environment):
    (tmp_path / "header.sp").write_text("* header\n")
    shutil.copy(REPOSITORY / "build" / "extracted" / "sg13g2_inv_1.spice", tmp_path / "cells.spice")
    (tmp_path / "signoff_run").mkdir()
    return dict(environment, SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_VDD="1.2",
                SIGNOFF_HEADER=str(tmp_path / "header.sp"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                SIGNOFF_DIR=str(tmp_path / "signoff_run"))


@pytest.mark.parametrize("case", ["char", "char through indels", "bench", "bench under signoff", "study"])
def test_old_ngspice_is_named_by_the_command_that_was_run(tmp_path, case):
    environment, calls = old_ngspice(tmp_path)
    command = case.split()[0]
    if command == "char":
        folder = project(tmp_path, "stuck_output.spice")
        arguments = ["char", "dly_hf1", "--corner", "typ", "-o", "out.lib"]
    elif case == "bench under signoff":
        folder, arguments = REPOSITORY, ["bench", "fo4"]
        environment = signoff_environment(tmp_path, environment)
    elif command == "bench":
        folder, arguments = REPOSITORY, ["bench", "fo4", "--corner", "typ", "--dir", str(tmp_path / "fo4")]
    else:
        folder, arguments = REPOSITORY, ["study", "-o", str(tmp_path / "study")]

    if case == "char through indels":
        run = tool(folder, *arguments, environment=environment)
    else:
        run = python_command(folder, *arguments, environment=environment)
    assert run.returncode == 1, run.stderr
    assert run.stderr == f"indels {command}: ngspice-45 is needed, and ngspice -v says ngspice-44\n"
    assert not calls.exists(), calls.read_text()
