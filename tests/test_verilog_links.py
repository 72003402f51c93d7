import os
import re
from pathlib import Path

import pytest

from indels_sim.verilog import VerilogError, models, write_models

REPOSITORY = Path(__file__).resolve().parents[1]
BUFFERS = REPOSITORY / "tests" / "cases" / "liberty" / "buffer_typ.lib"
EARLIER = "// earlier model\n"


# A link is taken as where it leads and a folder as its listing, so neither is opened.
def files_in(folder: Path) -> dict[str, tuple]:
    found = {}
    for path in sorted(folder.iterdir()):
        if path.is_symlink():
            found[path.name] = ("link", os.readlink(path))
        elif path.is_dir():
            found[path.name] = ("folder", sorted(inner.name for inner in path.iterdir()))
        else:
            found[path.name] = ("file", path.read_text())
    return found


# LINKS WRITTEN THROUGH

@pytest.mark.parametrize("relative", [False, True])
def test_link_to_a_regular_file_is_written_through(tmp_path, relative):
    kept = tmp_path / "kept"
    kept.mkdir()
    target = kept / "buffer_model.v"
    target.write_text(EARLIER)
    folder = tmp_path / "models"
    folder.mkdir()
    link = folder / "buffer.v"
    link.symlink_to(Path("..") / "kept" / "buffer_model.v" if relative else target)

    assert write_models(BUFFERS, folder) == [link, folder / "inverter.v"]
    expected = models(BUFFERS)
    assert link.is_symlink() and os.path.realpath(link) == os.path.realpath(target)
    assert target.read_text() == expected["buffer"]
    assert (folder / "inverter.v").read_text() == expected["inverter"]
    assert sorted(path.name for path in kept.iterdir()) == ["buffer_model.v"]
    assert sorted(path.name for path in folder.iterdir()) == ["buffer.v", "inverter.v"]


# REFUSED OUTPUTS

def fifo_link(tmp_path: Path, output: Path):
    pipe = tmp_path / "pipe"
    os.mkfifo(pipe)
    output.symlink_to(pipe)
    return "is a pipe, not a regular file"


def dangling_link(tmp_path: Path, output: Path):
    output.symlink_to(tmp_path / "absent.v")
    return "is a link that leads nowhere"


def folder_output(tmp_path: Path, output: Path):
    output.mkdir()
    return "is a directory, not a regular file"


# The refused output is the first model written in one case and the last in the other.
@pytest.mark.parametrize("refused, kept", [("buffer.v", "inverter.v"), ("inverter.v", "buffer.v")])
@pytest.mark.parametrize("make", [fifo_link, dangling_link, folder_output])
def test_nothing_written_when_one_output_is_refused(tmp_path, refused, kept, make):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / kept).write_text(EARLIER)
    output = folder / refused
    cause = make(tmp_path, output)
    before = files_in(folder)

    with pytest.raises(VerilogError, match=re.escape(f"{output}: {cause}")):
        write_models(BUFFERS, folder)
    assert files_in(folder) == before
    assert sorted(before) == sorted([kept, refused]) and before[kept] == ("file", EARLIER)


def test_folder_above_a_missing_output_folder_is_not_made(tmp_path):
    folder = tmp_path / "above" / "models"
    with pytest.raises(VerilogError, match=re.escape(f"{folder}: the folder {folder.parent} does not exist")):
        write_models(BUFFERS, folder)
    assert list(tmp_path.iterdir()) == []
