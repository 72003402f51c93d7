import shutil
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]


# A folder laid out like the repository root, with a copy of the configuration to break.
def project(folder: Path, edit=None) -> Path:
    shutil.copy(REPOSITORY / "Makefile", folder / "Makefile")
    for name in ("python", "cells"):
        (folder / name).symlink_to(REPOSITORY / name)
    (folder / "signoff").mkdir()
    for name in ("indels.toml", "indels.limits.toml"):
        text = (REPOSITORY / "signoff" / name).read_text()
        if edit and name == "indels.toml":
            text = edit(text)
        (folder / "signoff" / name).write_text(text)
    return folder


def make(folder: Path, *targets: str):
    return subprocess.run(["make", "-n", *targets], cwd=folder, capture_output=True, text=True)


def test_make_reads_its_lists_from_the_configuration(tmp_path):
    run = make(project(tmp_path), "lib")
    assert run.returncode == 0, run.stderr
    assert "indels char dly_hf1 --corner typ_1p20V_25C" in run.stdout
    assert "merge --corner fast_1p32V_m40C" in run.stdout


# tomllib's traceback ran to 21 lines before the Makefile's own message.
def test_configuration_that_does_not_parse_costs_one_line(tmp_path):
    def unclosed(text):
        assert 'cells = ["dly_hf1", ' in text
        return text.replace('"fill_s"]', '"fill_s"', 1)

    run = make(project(tmp_path, unclosed), "lib")
    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    lines = run.stderr.splitlines()
    assert len(lines) == 2, run.stderr
    assert lines[0].startswith("signoff/indels.toml, line 6, column "), run.stderr
    assert "cannot read the cell list from signoff/indels.toml" in lines[1]


def test_configuration_with_a_missing_include_costs_one_line(tmp_path):
    run = make(project(tmp_path, lambda text: text.replace("signoff/indels.limits.toml", "signoff/none.toml")), "lib")
    assert run.returncode != 0
    assert "Traceback" not in run.stderr
    assert run.stderr.splitlines()[0] == "signoff/none.toml: No such file or directory", run.stderr
