import os
import stat
from dataclasses import dataclass
from pathlib import Path


class OutputError(Exception):
    pass


def kind_of(mode):
    for test, kind in ((stat.S_ISREG, "a regular file"), (stat.S_ISDIR, "a directory"),
                       (stat.S_ISCHR, "a character device"), (stat.S_ISBLK, "a block device"),
                       (stat.S_ISFIFO, "a pipe"), (stat.S_ISSOCK, "a socket")):
        if test(mode):
            return kind
    return "a special file"


def given(path):
    if str(path) == "":
        raise OutputError("the output is an empty path")
    return Path(path)


def check_parent(path):
    folder = path.parent
    if folder.is_dir():
        return
    if folder.exists():
        raise OutputError(f"{path}: {folder} is not a folder")
    raise OutputError(f"{path}: the folder {folder} does not exist")


@dataclass(frozen=True)
class Target:
    path: Path  # as given, for messages
    real: Path  # after links
    previous: bytes | None  # to restore after a failed move

    @property
    def partial(self):
        return self.real.with_name(self.real.name + ".partial")


# An output is a missing file in a folder that exists, a regular file, or a link to
# one, which is written through. Nothing else is touched.
def resolve(path):
    if str(path).endswith(os.sep):
        raise OutputError(f"{path}: ends in {os.sep}, so it names a folder, not a file")
    path = given(path)
    try:
        os.lstat(path)
    except (FileNotFoundError, NotADirectoryError):
        check_parent(path)
        check_partial(path, path)
        return Target(path, path, None)
    except OSError as error:
        raise OutputError(f"{path}: {error.strerror}") from None

    try:
        status = os.stat(path)
    except OSError as error:
        raise OutputError(f"{path}: is a link that leads nowhere: {error.strerror}") from None
    if not stat.S_ISREG(status.st_mode):
        raise OutputError(f"{path}: is {kind_of(status.st_mode)}, not a regular file")
    real = Path(os.path.realpath(path))
    check_partial(path, real)
    try:
        previous = real.read_bytes()
    except OSError as error:
        raise OutputError(f"{path}: cannot read the earlier file: {error.strerror}") from None
    return Target(path, real, previous)


# A partial file left by a killed run is replaced, and one that is a link is not followed.
def check_partial(path, real):
    partial = real.with_name(real.name + ".partial")
    try:
        mode = os.lstat(partial).st_mode
    except FileNotFoundError:
        return
    except OSError as error:
        raise OutputError(f"{path}: {partial}: {error.strerror}") from None
    if stat.S_ISDIR(mode):
        raise OutputError(f"{path}: {partial}, where the output is written first, is a directory")


def same_file(first, second):
    if os.path.realpath(first.real) == os.path.realpath(second.real):
        return True
    return first.previous is not None and second.previous is not None and os.path.samefile(first.real, second.real)


def check_outputs(paths):
    targets = []
    for path in paths:
        target = resolve(path)
        for earlier in targets:
            if same_file(earlier, target):
                raise OutputError(f"{target.path}: the same file as the output {earlier.path}")
        targets.append(target)
    return targets


def write_partial(target, data):
    target.partial.unlink(missing_ok=True)
    descriptor = os.open(target.partial, os.O_WRONLY | os.O_CREAT | os.O_EXCL | os.O_CLOEXEC, 0o666)
    with open(descriptor, "wb") as output:
        output.write(data)


# Every file is written beside its target first and moved into place only when all
# are written. A failed move puts back what the moves before it replaced.
def write_outputs(files):
    targets = check_outputs(list(files))
    texts = [files[path].encode("utf-8") for path in files]

    # WRITE
    written = []
    try:
        for target, text in zip(targets, texts):
            written.append(target)
            write_partial(target, text)
    except BaseException as error:
        remove_partials(written)
        if isinstance(error, OSError):
            raise OutputError(f"{written[-1].path}: cannot write: {error.strerror}") from None
        raise

    # MOVE
    moved = 0
    try:
        for target in targets:
            os.replace(target.partial, target.real)
            moved += 1
    except BaseException as error:
        remove_partials(targets[moved:])
        failures = restore(targets[:moved])
        if isinstance(error, OSError):
            raise OutputError(f"{targets[moved].path}: cannot move the finished file into place: "
                              f"{error.strerror}{failures}") from None
        raise


def remove_partials(targets):
    for target in targets:
        try:
            target.partial.unlink(missing_ok=True)
        except OSError:
            pass


def restore(moved):
    failures = ""
    for target in moved:
        try:
            if target.previous is None:
                target.real.unlink()
            else:
                write_partial(target, target.previous)
                os.replace(target.partial, target.real)
        except OSError as error:
            remove_partials([target])
            failures += f"; not restored, {target.path}: {error.strerror}"
    return failures


def write_output(path, text):
    write_outputs({path: text})


# A folder output may be missing, and is then made, but the folder that holds it must exist.
def check_folder(path):
    path = given(path)
    if path.is_dir():
        return path
    if path.exists() or path.is_symlink():
        try:
            mode = os.stat(path).st_mode
        except OSError as error:
            raise OutputError(f"{path}: is a link that leads nowhere: {error.strerror}") from None
        raise OutputError(f"{path}: is {kind_of(mode)}, not a folder")
    check_parent(path)
    return path


def make_folder(path):
    path = check_folder(path)
    try:
        path.mkdir(exist_ok=True)
    except OSError as error:
        raise OutputError(f"{path}: cannot make the folder: {error.strerror}") from None
    return path


# A folder that is made later with the folders above it may be missing, but nothing
# on its path may be other than a folder.
def check_folder_path(path):
    path = Path(path)
    for place in (path, *path.parents):
        where = "" if place == path else f"{place} "
        try:
            mode = os.stat(place).st_mode
        except (FileNotFoundError, NotADirectoryError):
            if os.path.islink(place):
                raise OutputError(f"{path}: {where}is a link that leads nowhere") from None
            continue
        except OSError as error:
            raise OutputError(f"{path}: {place}: {error.strerror}") from None
        if stat.S_ISDIR(mode):
            return
        raise OutputError(f"{path}: {where}is {kind_of(mode)}, not a folder")
