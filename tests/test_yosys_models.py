import shutil
import subprocess
from pathlib import Path

from indels_sim.liberty import LibertyError
from indels_sim.verilog import VerilogError, write_models

REPOSITORY = Path(__file__).resolve().parents[1]
LIBERTY = REPOSITORY / "tests" / "cases" / "liberty"
CASES = REPOSITORY / "tests" / "cases" / "verilog"
ACCEPTED = ["buffer_typ.lib", "filler_typ.lib", "trim_typ.lib"]


# Any line with Warning and any nonzero exit is a problem, and so is a missing yosys.
def yosys_problems(model: Path, folder: Path, tool: str = "yosys") -> list[str]:
    if shutil.which(tool) is None:
        return [f"{tool} is not on PATH; install Yosys"]
    run = subprocess.run([tool, "-p", f'read_verilog -specify "{model}"'], cwd=folder,
                         capture_output=True, text=True)
    output = run.stdout.splitlines() + run.stderr.splitlines()
    problems = [line for line in output if "Warning" in line]
    if run.returncode != 0:
        problems.append(f"{model}: yosys exited with {run.returncode}: {run.stderr.strip()}")
    return problems


# COMMITTED MODELS

def test_committed_models_read_without_warning(tmp_path):
    committed = sorted((REPOSITORY / "cells").glob("*.v"))
    assert committed, "cells/ holds no Verilog model"
    problems = [problem for model in committed for problem in yosys_problems(model, tmp_path)]
    assert problems == []


# GENERATED MODELS

def test_generated_models_read_without_warning(tmp_path):
    accepted, written = [], []
    for liberty in sorted(LIBERTY.glob("*.lib")):
        try:
            written += write_models(liberty, tmp_path / liberty.stem)
        except (LibertyError, VerilogError):
            continue
        accepted.append(liberty.name)
    assert accepted == ACCEPTED
    problems = [problem for model in written for problem in yosys_problems(model, tmp_path)]
    assert problems == []


# THE CHECK ITSELF

def test_fractional_delay_is_seen(tmp_path):
    model = CASES / "fractional_delay.v"
    problems = yosys_problems(model, tmp_path)
    assert len(problems) == 7, problems
    assert all(problem.startswith(f"{model}:11: Warning: Replacing floating point parameter")
               for problem in problems[:6]), problems
    assert problems[6] == "Warnings: 6 unique messages, 6 total"


def test_garbled_model_fails(tmp_path):
    model = CASES / "garbled_model.v"
    problems = yosys_problems(model, tmp_path)
    assert problems and problems[-1].startswith(f"{model}: yosys exited with 1: "), problems
    assert f"{model}:11: ERROR: syntax error" in problems[-1], problems


def test_missing_model_fails(tmp_path):
    model = tmp_path / "absent.v"
    problems = yosys_problems(model, tmp_path)
    assert problems and problems[-1].startswith(f"{model}: yosys exited with 1: "), problems
    assert "not found" in problems[-1], problems


def test_missing_yosys_fails(tmp_path):
    assert yosys_problems(CASES / "fractional_delay.v", tmp_path, tool="noyosys") == [
        "noyosys is not on PATH; install Yosys"]
