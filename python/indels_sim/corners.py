import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
MODEL_FILE = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT_FILE = "libs.tech/ngspice/.spiceinit"
PROCESSES = ("tt", "ss", "ff")


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def alias(self):
        return self.name.split("_", 1)[0]


@dataclass(frozen=True)
class Config:
    path: Path
    kit: str
    cells: tuple
    layout: str
    lef: str
    corners: tuple
    shared_lefs: tuple = ()  # LEF files of every cell, such as the site

    def corner(self, text):
        for corner in self.corners:
            if text in (corner.name, corner.alias):
                return corner
        known = ", ".join(f"{corner.alias} ({corner.name})" for corner in self.corners)
        raise ConfigError(f"{self.path}: no corner '{text}'; the corners are {known}")

    def layout_of(self, cell):
        return Path(self.layout.replace("{cell}", cell))

    def lef_of(self, cell):
        return Path(self.lef.replace("{cell}", cell))


def _load(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise ConfigError(f"{path}: included twice")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ConfigError(f"{path}: not a text file") from None
    except tomllib.TOMLDecodeError as error:
        place = re.fullmatch(r"(.*) \(at line (\d+), column (\d+)\)", str(error))
        if place:
            raise ConfigError(f"{path}, line {place[2]}, column {place[3]}: {place[1]}") from None
        raise ConfigError(f"{path}: {error}") from None

    tables = [(path, data)]
    if "include" in data:
        tables += _load(data["include"], seen)
    return tables


def _number(path, table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{path}: corner '{table.get('name')}' has no number {key}")
    return float(value)


def load_config(path):
    tables = _load(path, set())

    kits = {(source, data["kit"]) for source, data in tables if "kit" in data}
    if len(kits) != 1:
        raise ConfigError(f"{path}: the configuration and its includes must name one kit")
    source, kit = kits.pop()
    if kit != KIT:
        raise ConfigError(f"{source}: kit '{kit}' has no models here; indels char knows only {KIT}")

    library = {}
    for _, data in tables:
        library.update(data.get("library", {}))
    if not library.get("cells") or not library.get("layout"):
        raise ConfigError(f"{path}: [library] needs cells and layout")
    lefs = [entry for entry in library.get("lef", []) if "{cell}" in entry]
    if len(lefs) != 1:
        raise ConfigError(f"{path}: [library] lef needs one entry with {{cell}}")

    # Corner entries with the same name add keys to one corner.
    merged = {}
    for source, data in tables:
        for table in data.get("corner", []):
            entry = merged.setdefault(table.get("name"), {"source": source})
            entry.update(table)
    corners = []
    for name, table in merged.items():
        source = table["source"]
        process = table.get("process")
        if process not in PROCESSES:
            raise ConfigError(f"{source}: corner '{name}' has process '{process}', not one of {', '.join(PROCESSES)}")
        corners.append(Corner(name, process, _number(source, table, "vdd"), _number(source, table, "temp")))
    if not corners:
        raise ConfigError(f"{path}: no [[corner]]")

    shared = tuple(Path(entry) for entry in library["lef"] if "{cell}" not in entry)
    return Config(Path(path), kit, tuple(library["cells"]), library["layout"], lefs[0], tuple(corners), shared)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not (kit / MODEL_FILE).is_file():
        raise ConfigError(f"{kit / MODEL_FILE}: no such file")
    return kit


def model_lines(corner):
    return [f".lib {kit_root() / MODEL_FILE} mos_{corner.process}"]


def spiceinit_text():
    path = kit_root() / SPICEINIT_FILE
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    return text + "set num_threads=1\n"
