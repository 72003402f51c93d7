import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
FAULTS = sorted((REPOSITORY / "tests" / "faults").glob("*.patch"))
SHORT_L = REPOSITORY / "tests" / "faults" / "hold_fix_short_l.patch"


def drift(patch: Path, root: Path) -> str:
    """Why the patch does not apply at the very lines its hunks name, or '' when it does."""
    run = subprocess.run(["git", "apply", "--check", "--verbose", str(patch)], cwd=root,
                         capture_output=True, text=True)
    said = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        return said or f"git apply exited {run.returncode} and said nothing"
    return "\n".join(line for line in said.splitlines() if "offset" in line or "fuzz" in line)


def test_faults_folder_has_patches():
    assert SHORT_L in FAULTS


@pytest.mark.parametrize("patch", FAULTS, ids=[p.stem for p in FAULTS])
def test_fault_patch_applies_exactly(patch):
    assert drift(patch, REPOSITORY) == "", f"refresh {patch.name} against the current tree"


# CASES OF THE CHECK ABOVE

def copy_of_target(tmp_path: Path) -> Path:
    target = tmp_path / "src" / "cells" / "delay_line.cpp"
    target.parent.mkdir(parents=True)
    shutil.copy(REPOSITORY / "src" / "cells" / "delay_line.cpp", target)
    return target


# A random draw once moved the delay-line code down five lines, and signoff's patch
# still applied the fault there without a word.
def test_code_moved_five_lines_is_drift(tmp_path):
    target = copy_of_target(tmp_path)
    target.write_text("\n" * 5 + target.read_text())

    assert "offset 5 lines" in drift(SHORT_L, tmp_path)


def test_changed_context_is_drift(tmp_path):
    target = copy_of_target(tmp_path)
    text = target.read_text()
    assert text.count("plan_lengths.push_back(") == 1
    target.write_text(text.replace("plan_lengths.push_back(", "plan_lengths.emplace_back("))

    assert "patch does not apply" in drift(SHORT_L, tmp_path)


def test_missing_target_is_drift(tmp_path):
    assert "No such file or directory" in drift(SHORT_L, tmp_path)
