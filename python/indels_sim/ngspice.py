import math
import os
import re
import subprocess
from pathlib import Path

from . import corners

VERSION = "ngspice-45"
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


def run(folder, deck, names, label):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(corners.spiceinit_text())
    log = folder / "run.log"

    environment = dict(os.environ, PDK=corners.KIT, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    if result.returncode != 0:
        raise NgspiceError(f"{label}: ngspice exited with {result.returncode}, see {log}")
    try:
        return parse_measurements(read_log(log), names, log)
    except NgspiceError as error:
        raise NgspiceError(f"{label}: {error}") from None
