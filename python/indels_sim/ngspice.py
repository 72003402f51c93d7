import math
import os
import re
import signal
import subprocess
import threading
import time
from collections import deque
from dataclasses import dataclass
from pathlib import Path

from . import corners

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


def check_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise NgspiceError(f"cannot start ngspice: {error.strerror}") from None
    if VERSION not in result.stdout:
        found = re.search(r"ngspice-\S+", result.stdout)
        raise NgspiceError(f"indels char needs {VERSION}, and ngspice -v says {found.group(0) if found else 'nothing'}")


# RUNS

@dataclass(frozen=True)
class Run:
    folder: Path
    deck: str
    names: list
    label: str  # cell, corner and run, for messages

    @property
    def log(self):
        return Path(self.folder) / "run.log"


def start(run):
    folder = Path(run.folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(run.deck)
        (folder / ".spiceinit").write_text(corners.spiceinit_text())
        output = open(run.log, "w")
    except OSError as error:
        raise NgspiceError(f"{run.label}: cannot set up {folder}: {error.strerror}") from None

    environment = dict(os.environ, PDK=corners.KIT, OMP_NUM_THREADS="1")
    with output:
        try:
            return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except OSError as error:
            raise NgspiceError(f"{run.label}: cannot start ngspice: {error.strerror}") from None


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


def finish(run, returncode):
    # ngspice dies of the terminal's Ctrl-C before Python sees it.
    if returncode == -signal.SIGINT:
        raise KeyboardInterrupt
    try:
        text = read_log(run.log)
    except OSError as error:
        raise NgspiceError(f"{run.label}: cannot read {run.log}: {error.strerror}") from None
    if returncode != 0:
        raise NgspiceError(f"{run.label}: ngspice {ending(returncode)}; {first_error(text, run.log)}")
    try:
        return parse_measurements(text, run.names, run.log)
    except NgspiceError as error:
        raise NgspiceError(f"{run.label}: {error}") from None


def stop(processes):
    for process in processes:
        process.kill()
    for process in processes:
        process.wait()


# Runs up to jobs ngspice processes at once and gives their measurements in the order
# of runs. A failed run cancels the queued runs and kills the running ones after it in
# that order. The ones before it finish, so that the error names the first failed run
# in order, whatever the timing.
#
# While the runner holds processes, Ctrl-C only sets a flag, so that it never breaks
# into the start of one, which would leave that one running untracked.
def run_all(runs, jobs):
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
                stop([running.pop(index) for index in sorted(running) if index > failed[0]])

        if interrupted:
            raise KeyboardInterrupt
        if failed is not None:
            raise failed[1]
    finally:
        stop(list(running.values()))
        if takes_over:
            signal.signal(signal.SIGINT, signal.default_int_handler)
    return results


def run(folder, deck, names, label):
    return run_all([Run(folder, deck, names, label)], 1)[0]
