import math
import os
import re
import shutil
import signal
import stat
import subprocess
import threading
import time
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from . import corners, outputs

VERSION = "ngspice-45"
POLL_S = 0.01  # how often the runner looks at its ngspice processes
_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class NgspiceError(Exception):
    pass


def parse_measurements(text, names, source):
    wanted = {name.lower() for name in names}
    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        where = f"{source}, line {number}"
        stripped = line.strip()
        if stripped.startswith("Error") or stripped.endswith("failed!"):
            raise NgspiceError(f"{where}: ngspice reports '{stripped}'")

        match = _VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise NgspiceError(f"{where}: {name} has no number but '{match.group(2)}'") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{where}: {name} is {match.group(2)}")
        if name in values:
            raise NgspiceError(f"{where}: {name} is given twice")
        values[name] = value

    missing = sorted(wanted - values.keys())
    if missing:
        raise NgspiceError(f"{source}: no value for {', '.join(missing)}")
    return values


# Keep ngspice's lone carriage returns, so that line numbers match the file.
def read_log(path):
    with open(path, newline="", errors="replace") as log:
        return log.read()


# The caller's error line names the command, so the message names none.
def check_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise NgspiceError(f"cannot start ngspice: {error.strerror}") from None
    if VERSION not in result.stdout:
        found = re.search(r"ngspice-\S+", result.stdout)
        raise NgspiceError(f"{VERSION} is needed, and ngspice -v says {found.group(0) if found else 'nothing'}")


# RUNS

@dataclass(frozen=True)
class Run:
    folder: Path
    deck: str
    names: list
    label: str  # cell, corner and run, for messages

    def beside(self, suffix):
        folder = Path(self.folder)
        return folder.with_name(folder.name + suffix)

    @property
    def working(self):
        return self.beside(".running")

    @property
    def failed(self):
        return self.beside(".failed")

    @property
    def log(self):
        return Path(self.folder) / "run.log"


# A link or a file is unlinked, never followed, and a folder goes with all it holds.
def remove(path):
    try:
        mode = os.lstat(path).st_mode
    except FileNotFoundError:
        return
    if stat.S_ISDIR(mode):
        shutil.rmtree(path)
    else:
        os.unlink(path)


# The folders that hold the run folders are made before the first run starts, so that
# one that can't be made stops the runs before any simulation.
def make_places(runs):
    for place in dict.fromkeys(Path(run.folder).parent for run in runs):
        try:
            outputs.check_folder_path(place)
            place.mkdir(parents=True, exist_ok=True)
        except outputs.OutputError as error:
            raise NgspiceError(str(error)) from None
        except OSError as error:
            raise NgspiceError(f"{place}: cannot make the folder: {error.strerror}") from None


def write_new(path, text):
    descriptor = os.open(path, os.O_WRONLY | os.O_CREAT | os.O_EXCL | os.O_NOFOLLOW | os.O_CLOEXEC, 0o666)
    with open(descriptor, "w") as file:
        file.write(text)


# Each run works in a fresh folder beside its own, which keeps the last good run.
def start(run):
    working = run.working
    try:
        remove(working)
        working.mkdir()
        write_new(working / "run.sp", run.deck)
        write_new(working / ".spiceinit", corners.spiceinit_text())
        output = open(os.open(working / "run.log", os.O_WRONLY | os.O_CREAT | os.O_EXCL | os.O_NOFOLLOW
                              | os.O_CLOEXEC, 0o666), "w")
    except OSError as error:
        discard(run)
        raise NgspiceError(f"{run.label}: cannot set up {working}: {error.strerror or error}") from None

    environment = dict(os.environ, PDK=corners.KIT, OMP_NUM_THREADS="1")
    with output:
        try:
            return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=working, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            discard(run)
            raise NgspiceError(f"{run.label}: cannot start ngspice: {error.strerror}") from None


def discard(run):
    try:
        remove(run.working)
    except OSError:
        pass


def ending(returncode):
    if returncode < 0:
        return f"was stopped by {signal.Signals(-returncode).name}"
    return f"exited with {returncode}"


def first_error(text, log):
    for number, line in enumerate(text.split("\n"), start=1):
        stripped = line.strip()
        if stripped.startswith("Error") or "error:" in stripped.lower():
            return f"{log}, line {number}: {stripped}"
    return f"{log} names no error"


# A good run replaces the earlier folder and its failed one. A failed run's files go
# where its message points, and the earlier good folder stays.
def finish(run, returncode):
    # ngspice dies of the terminal's Ctrl-C before Python sees it.
    if returncode == -signal.SIGINT:
        discard(run)
        raise KeyboardInterrupt
    try:
        text = read_log(run.working / "run.log")
        if returncode != 0:
            raise NgspiceError(f"ngspice {ending(returncode)}; {first_error(text, run.failed / 'run.log')}")
        values = parse_measurements(text, run.names, run.failed / "run.log")
    except OSError as error:
        raise NgspiceError(f"{run.label}: cannot read its log: {error.strerror}{keep_failed(run)}") from None
    except NgspiceError as error:
        raise NgspiceError(f"{run.label}: {error}{keep_failed(run)}") from None

    try:
        remove(run.failed)
        remove(run.folder)
        os.rename(run.working, run.folder)
    except OSError as error:
        raise NgspiceError(f"{run.label}: cannot move {run.working} to {run.folder}: {error.strerror}") from None
    return values


# Says where the log stays when the failed run's folder can't be moved.
def keep_failed(run):
    try:
        remove(run.failed)
        os.rename(run.working, run.failed)
    except OSError as error:
        return f"; {run.failed} cannot be made ({error.strerror}), so the log stays in {run.working}"
    return ""


def stop(running, runs):
    for process in running.values():
        process.kill()
    for index, process in running.items():
        process.wait()
        discard(runs[index])
    running.clear()


# Runs up to jobs ngspice processes at once and gives their measurements in the order
# of runs. A failed run cancels the queued runs and kills the running ones after it in
# that order. The ones before it finish, so that the error names the first failed run
# in order, whatever the timing. A run that is killed or interrupted leaves its
# earlier folder as it was.
#
# While the runner holds processes, Ctrl-C only sets a flag, so that it never breaks
# into the start of one, which would leave that one running untracked, or into the
# move of a finished folder.
def run_all(runs, jobs):
    make_places(runs)
    interrupted = []
    takes_over = (threading.current_thread() is threading.main_thread()
                  and signal.getsignal(signal.SIGINT) is signal.default_int_handler)
    if takes_over:
        signal.signal(signal.SIGINT, lambda number, frame: interrupted.append(number))

    results = [None] * len(runs)
    queued = deque(enumerate(runs))
    running = {}
    failed = None  # index and error of the first failed run in order
    try:
        while queued or running:
            if interrupted:
                raise KeyboardInterrupt
            while queued and len(running) < jobs:
                index, run = queued.popleft()
                running[index] = start(run)

            ended = sorted(index for index, process in running.items() if process.poll() is not None)
            if not ended:
                time.sleep(POLL_S)
                continue
            for index in ended:
                process = running.pop(index)
                try:
                    results[index] = finish(runs[index], process.returncode)
                except NgspiceError as error:
                    if failed is None or index < failed[0]:
                        failed = (index, error)
            if failed is not None:
                queued.clear()
                stop({index: running.pop(index) for index in sorted(running) if index > failed[0]}, runs)

        if interrupted:
            raise KeyboardInterrupt
        if failed is not None:
            raise failed[1]
    finally:
        stop(running, runs)
        if takes_over:
            signal.signal(signal.SIGINT, signal.default_int_handler)
    return results


def run(folder, deck, names, label):
    return run_all([Run(folder, deck, names, label)], 1)[0]
