import os
import resource
from pathlib import Path

import pytest

from indels_sim import outputs
from indels_sim.outputs import OutputError, check_folder, check_outputs, make_folder, write_output, write_outputs

EARLIER = "earlier text\n"
NEW = "new text\n"


def partials(folder):
    return sorted(str(path) for path in Path(folder).rglob("*.partial"))


def refused(path, message):
    with pytest.raises(OutputError) as caught:
        write_output(path, NEW)
    assert str(caught.value) == message
    return caught


# FILES THAT ARE WRITTEN

def test_missing_file_in_a_folder_that_exists_is_written(tmp_path):
    path = tmp_path / "out.lib"
    write_output(path, NEW)
    assert path.read_text() == NEW
    assert partials(tmp_path) == []


def test_regular_file_is_replaced(tmp_path):
    path = tmp_path / "out.lib"
    path.write_text(EARLIER)
    write_output(path, NEW)
    assert path.read_text() == NEW
    assert not path.is_symlink()


def test_link_to_a_regular_file_is_written_through(tmp_path):
    target = tmp_path / "kept" / "target.lib"
    target.parent.mkdir()
    target.write_text(EARLIER)
    link = tmp_path / "out.lib"
    link.symlink_to(target)

    write_output(link, NEW)
    assert link.is_symlink() and os.readlink(link) == str(target)
    assert target.read_text() == NEW
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept", "out.lib"]
    assert partials(tmp_path) == []


def test_relative_link_is_written_through(tmp_path):
    (tmp_path / "target.lib").write_text(EARLIER)
    (tmp_path / "out.lib").symlink_to("target.lib")

    write_output(tmp_path / "out.lib", NEW)
    assert os.readlink(tmp_path / "out.lib") == "target.lib"
    assert (tmp_path / "target.lib").read_text() == NEW


def test_file_left_by_a_killed_run_beside_the_output_is_replaced(tmp_path):
    (tmp_path / "out.lib.partial").write_text("half a group")
    write_output(tmp_path / "out.lib", NEW)
    assert (tmp_path / "out.lib").read_text() == NEW
    assert partials(tmp_path) == []


# A link where the partial file goes must not send the text into its target.
def test_link_left_where_the_partial_file_goes_is_not_followed(tmp_path):
    elsewhere = tmp_path / "elsewhere.txt"
    elsewhere.write_text(EARLIER)
    (tmp_path / "out.lib.partial").symlink_to(elsewhere)

    write_output(tmp_path / "out.lib", NEW)
    assert elsewhere.read_text() == EARLIER
    assert (tmp_path / "out.lib").read_text() == NEW
    assert not (tmp_path / "out.lib").is_symlink()


# OUTPUTS THAT ARE REFUSED

def test_link_to_a_pipe_is_refused(tmp_path):
    pipe = tmp_path / "pipe"
    os.mkfifo(pipe)
    link = tmp_path / "out.lib"
    link.symlink_to(pipe)

    refused(link, f"{link}: is a pipe, not a regular file")
    assert link.is_symlink() and os.readlink(link) == str(pipe)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.lib", "pipe"]


def test_pipe_is_refused(tmp_path):
    pipe = tmp_path / "out.lib"
    os.mkfifo(pipe)

    refused(pipe, f"{pipe}: is a pipe, not a regular file")
    assert [path.name for path in tmp_path.iterdir()] == ["out.lib"]


def test_dangling_link_is_refused(tmp_path):
    link = tmp_path / "out.lib"
    link.symlink_to(tmp_path / "absent.lib")

    refused(link, f"{link}: is a link that leads nowhere: No such file or directory")
    assert [path.name for path in tmp_path.iterdir()] == ["out.lib"]


def test_directory_is_refused(tmp_path):
    folder = tmp_path / "out.lib"
    folder.mkdir()

    refused(folder, f"{folder}: is a directory, not a regular file")
    assert list(folder.iterdir()) == []
    assert partials(tmp_path) == []


def test_link_to_a_directory_is_refused(tmp_path):
    (tmp_path / "folder").mkdir()
    link = tmp_path / "out.lib"
    link.symlink_to(tmp_path / "folder")

    refused(link, f"{link}: is a directory, not a regular file")
    assert link.is_symlink()


def test_file_in_a_missing_folder_is_refused(tmp_path):
    path = tmp_path / "absent" / "out.lib"

    refused(path, f"{path}: the folder {tmp_path / 'absent'} does not exist")
    assert list(tmp_path.iterdir()) == []


def test_file_under_a_regular_file_is_refused(tmp_path):
    parent = tmp_path / "groups"
    parent.write_text(EARLIER)
    path = parent / "out.lib"

    refused(path, f"{path}: {parent} is not a folder")
    assert parent.read_text() == EARLIER


def test_empty_path_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    refused("", "the output is an empty path")
    assert list(tmp_path.iterdir()) == []


def test_path_ending_in_a_slash_is_refused(tmp_path):
    path = tmp_path / "out.lib"
    path.write_text(EARLIER)

    refused(f"{path}/", f"{path}/: ends in /, so it names a folder, not a file")
    assert path.read_text() == EARLIER


def test_directory_where_the_partial_file_goes_is_refused(tmp_path):
    path = tmp_path / "out.lib"
    path.write_text(EARLIER)
    (tmp_path / "out.lib.partial").mkdir()

    refused(path, f"{path}: {path}.partial, where the output is written first, is a directory")
    assert path.read_text() == EARLIER


def test_outputs_are_checked_before_any_is_written(tmp_path):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(EARLIER)
    second.mkdir()

    with pytest.raises(OutputError, match="second.lib: is a directory"):
        write_outputs({first: NEW, second: NEW})
    assert first.read_text() == EARLIER
    assert partials(tmp_path) == []


# THE SAME FILE TWICE

def same_file_cases(folder):
    (folder / "kept").mkdir()
    target = folder / "kept" / "out.lib"
    target.write_text(EARLIER)
    (folder / "link.lib").symlink_to(target)
    os.link(target, folder / "hard.lib")
    return {
        "spelt twice": (target, folder / "kept" / ".." / "kept" / "out.lib"),
        "missing, spelt twice": (folder / "new.lib", folder / "kept" / ".." / "new.lib"),
        "link and target": (folder / "link.lib", target),
        "target and link": (target, folder / "link.lib"),
        "hard link": (target, folder / "hard.lib"),
    }


@pytest.mark.parametrize("case", ["spelt twice", "missing, spelt twice", "link and target", "target and link",
                                  "hard link"])
def test_two_outputs_that_are_the_same_file_are_refused(tmp_path, case):
    first, second = same_file_cases(tmp_path)[case]

    with pytest.raises(OutputError) as caught:
        write_outputs({first: NEW, second: "other text\n"})
    assert str(caught.value) == f"{second}: the same file as the output {first}"
    assert (tmp_path / "kept" / "out.lib").read_text() == EARLIER
    assert not (tmp_path / "new.lib").exists()
    assert partials(tmp_path) == []


def test_two_different_files_are_both_written(tmp_path):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(EARLIER)
    write_outputs({first: "first\n", second: "second\n"})
    assert (first.read_text(), second.read_text()) == ("first\n", "second\n")


# FAILED WRITES AND MOVES

def fail_replace_into(monkeypatch, destination, failure):
    replace = os.replace

    def failing(source, target):
        if Path(target) == destination:
            raise failure
        replace(source, target)
    monkeypatch.setattr(outputs.os, "replace", failing)


# The first output is moved into place before the second fails, so it must be put back.
@pytest.mark.parametrize("first_existed", [True, False])
def test_failed_move_restores_the_files_moved_before_it(tmp_path, monkeypatch, first_existed):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    if first_existed:
        first.write_text(EARLIER)
    second.write_text(EARLIER)
    fail_replace_into(monkeypatch, second, PermissionError(1, "Operation not permitted"))

    with pytest.raises(OutputError) as caught:
        write_outputs({first: NEW, second: NEW})
    assert str(caught.value) == f"{second}: cannot move the finished file into place: Operation not permitted"
    if first_existed:
        assert first.read_text() == EARLIER
    else:
        assert not first.exists()
    assert second.read_text() == EARLIER
    assert partials(tmp_path) == []


def test_failed_move_through_a_link_restores_the_target(tmp_path, monkeypatch):
    target = tmp_path / "target.lib"
    target.write_text(EARLIER)
    (tmp_path / "first.lib").symlink_to(target)
    second = tmp_path / "second.lib"
    fail_replace_into(monkeypatch, second, PermissionError(1, "Operation not permitted"))

    with pytest.raises(OutputError, match="second.lib: cannot move"):
        write_outputs({tmp_path / "first.lib": NEW, second: NEW})
    assert (tmp_path / "first.lib").is_symlink()
    assert target.read_text() == EARLIER
    assert partials(tmp_path) == []


def test_restore_that_fails_is_named(tmp_path, monkeypatch):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(EARLIER)
    second.write_text(EARLIER)
    replace = os.replace
    moves = []

    def failing(source, target):
        moves.append(Path(target).name)
        if len(moves) > 1:
            raise PermissionError(1, "Operation not permitted")
        replace(source, target)
    monkeypatch.setattr(outputs.os, "replace", failing)

    with pytest.raises(OutputError) as caught:
        write_outputs({first: NEW, second: NEW})
    assert str(caught.value) == (f"{second}: cannot move the finished file into place: Operation not permitted; "
                                 f"not restored, {first}: Operation not permitted")
    assert moves == ["first.lib", "second.lib", "first.lib"]
    assert (first.read_text(), second.read_text()) == (NEW, EARLIER)
    assert partials(tmp_path) == []


# A file size limit makes the second write fail for real. Python ignores SIGXFSZ,
# so the write returns an error instead of ending the process.
def test_failed_write_leaves_no_partial_file(tmp_path):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(EARLIER)
    limits = resource.getrlimit(resource.RLIMIT_FSIZE)
    resource.setrlimit(resource.RLIMIT_FSIZE, (1 << 20, limits[1]))
    try:
        with pytest.raises(OutputError) as caught:
            write_outputs({first: NEW, second: "x" * (2 << 20)})
    finally:
        resource.setrlimit(resource.RLIMIT_FSIZE, limits)
    assert str(caught.value) == f"{second}: cannot write: File too large"
    assert first.read_text() == EARLIER
    assert not second.exists()
    assert partials(tmp_path) == []


def test_interrupted_move_restores_the_earlier_files(tmp_path, monkeypatch):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(EARLIER)
    second.write_text(EARLIER)
    fail_replace_into(monkeypatch, second, KeyboardInterrupt())

    with pytest.raises(KeyboardInterrupt):
        write_outputs({first: NEW, second: NEW})
    assert (first.read_text(), second.read_text()) == (EARLIER, EARLIER)
    assert partials(tmp_path) == []


# FOLDER OUTPUTS

def test_folder_that_exists_is_taken(tmp_path):
    assert check_folder(tmp_path) == tmp_path


def test_link_to_a_folder_is_taken(tmp_path):
    (tmp_path / "folder").mkdir()
    (tmp_path / "link").symlink_to(tmp_path / "folder")
    assert make_folder(tmp_path / "link") == tmp_path / "link"


def test_missing_folder_is_made(tmp_path):
    assert make_folder(tmp_path / "soft") == tmp_path / "soft"
    assert (tmp_path / "soft").is_dir()


def test_missing_folder_in_a_missing_parent_is_refused(tmp_path):
    path = tmp_path / "absent" / "soft"
    with pytest.raises(OutputError) as caught:
        make_folder(path)
    assert str(caught.value) == f"{path}: the folder {tmp_path / 'absent'} does not exist"
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", ["a regular file", "a pipe", "a link that leads nowhere"])
def test_folder_output_that_is_not_a_folder_is_refused(tmp_path, kind):
    path = tmp_path / "soft"
    if kind == "a regular file":
        path.write_text(EARLIER)
    elif kind == "a pipe":
        os.mkfifo(path)
    else:
        path.symlink_to(tmp_path / "absent")
    message = (f"{path}: is a link that leads nowhere: No such file or directory" if kind.startswith("a link")
               else f"{path}: is {kind}, not a folder")

    with pytest.raises(OutputError) as caught:
        make_folder(path)
    assert str(caught.value) == message
    assert [entry.name for entry in tmp_path.iterdir()] == ["soft"]


def test_empty_folder_path_is_refused():
    with pytest.raises(OutputError, match="the output is an empty path"):
        check_folder("")


def test_checked_outputs_name_their_earlier_text(tmp_path):
    path = tmp_path / "out.lib"
    path.write_text(EARLIER)
    (target,) = check_outputs([path])
    assert target.previous == EARLIER.encode()
    assert target.partial == tmp_path / "out.lib.partial"


# FOLDER PATHS

@pytest.mark.parametrize("made", ["nothing", "the folder", "its parent only"])
def test_folder_path_of_folders_or_nothing_passes(tmp_path, made):
    path = tmp_path / "runs" / "one"
    if made == "the folder":
        path.mkdir(parents=True)
    elif made == "its parent only":
        path.parent.mkdir()

    outputs.check_folder_path(path)
    assert not os.path.lexists(path) or path.is_dir()


@pytest.mark.parametrize("kind", ["a regular file", "a pipe", "a link that leads nowhere"])
@pytest.mark.parametrize("depth", [0, 1, 2])
def test_folder_path_through_anything_else_names_it(tmp_path, kind, depth):
    blocked = tmp_path / "runs"
    path = blocked / "one" / "two" if depth == 2 else blocked / "one" if depth == 1 else blocked
    if kind == "a regular file":
        blocked.write_text(EARLIER)
    elif kind == "a pipe":
        os.mkfifo(blocked)
    else:
        blocked.symlink_to(tmp_path / "absent")
    where = "" if depth == 0 else f"{blocked} "
    ending = "is a link that leads nowhere" if kind.startswith("a link") else f"is {kind}, not a folder"

    with pytest.raises(OutputError) as caught:
        outputs.check_folder_path(path)
    assert str(caught.value) == f"{path}: {where}{ending}"
    assert sorted(entry.name for entry in tmp_path.iterdir()) == ["runs"]
