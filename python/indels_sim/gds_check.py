import math
import re
import struct
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db

Layer = tuple[int, int]
Points = tuple[tuple[int, int], ...]
Shapes = dict[Layer, Counter]

USER_UNIT = 1e-6  # metres, 1 um
DATABASE_UNIT = 1e-9  # metres, 1 nm
UNIT_TOLERANCE = 1e-9  # relative, far above the rounding of a REAL8


class GdsCheckError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Label:
    layer: Layer
    text: str
    x: int
    y: int

    def __str__(self):
        return f"{self.layer[0]}/{self.layer[1]} '{self.text}' at {self.x},{self.y}"


@dataclass(frozen=True)
class Record:
    offset: int
    kind: int
    data_type: int
    payload: bytes

    @property
    def name(self):
        return RECORDS[self.kind][0]


@dataclass(frozen=True)
class StreamSummary:
    records: tuple[Record, ...]
    units: tuple[float, float]  # user units a database unit, metres a database unit
    structures: tuple[str, ...]


@dataclass(frozen=True)
class CheckResult:
    path: Path
    top: str
    layers: int
    shapes: int
    labels: int


# GDSII RECORDS

NO_DATA, BITS, INT16, INT32, REAL4, REAL8, ASCII = range(7)
ITEM_SIZE = {NO_DATA: 0, BITS: 2, INT16: 2, INT32: 4, REAL4: 4, REAL8: 8, ASCII: 1}

RECORDS = {
    0x00: ("HEADER", INT16), 0x01: ("BGNLIB", INT16), 0x02: ("LIBNAME", ASCII),
    0x03: ("UNITS", REAL8), 0x04: ("ENDLIB", NO_DATA), 0x05: ("BGNSTR", INT16),
    0x06: ("STRNAME", ASCII), 0x07: ("ENDSTR", NO_DATA), 0x08: ("BOUNDARY", NO_DATA),
    0x09: ("PATH", NO_DATA), 0x0A: ("SREF", NO_DATA), 0x0B: ("AREF", NO_DATA),
    0x0C: ("TEXT", NO_DATA), 0x0D: ("LAYER", INT16), 0x0E: ("DATATYPE", INT16),
    0x0F: ("WIDTH", INT32), 0x10: ("XY", INT32), 0x11: ("ENDEL", NO_DATA),
    0x12: ("SNAME", ASCII), 0x13: ("COLROW", INT16), 0x15: ("NODE", NO_DATA),
    0x16: ("TEXTTYPE", INT16), 0x17: ("PRESENTATION", BITS), 0x19: ("STRING", ASCII),
    0x1A: ("STRANS", BITS), 0x1B: ("MAG", REAL8), 0x1C: ("ANGLE", REAL8),
    0x1F: ("REFLIBS", ASCII), 0x20: ("FONTS", ASCII), 0x21: ("PATHTYPE", INT16),
    0x22: ("GENERATIONS", INT16), 0x23: ("ATTRTABLE", ASCII), 0x26: ("ELFLAGS", BITS),
    0x2A: ("NODETYPE", INT16), 0x2B: ("PROPATTR", INT16), 0x2C: ("PROPVALUE", ASCII),
    0x2D: ("BOX", NO_DATA), 0x2E: ("BOXTYPE", INT16), 0x2F: ("PLEX", INT32),
    0x30: ("BGNEXTN", INT32), 0x31: ("ENDEXTN", INT32), 0x36: ("FORMAT", INT16),
    0x37: ("MASK", ASCII), 0x38: ("ENDMASKS", NO_DATA),
}
ELEMENTS = {
    "BOUNDARY": ("LAYER", "DATATYPE", "XY"),
    "PATH": ("LAYER", "DATATYPE", "XY"),
    "BOX": ("LAYER", "BOXTYPE", "XY"),
    "NODE": ("LAYER", "NODETYPE", "XY"),
    "TEXT": ("LAYER", "TEXTTYPE", "XY", "STRING"),
    "SREF": ("SNAME", "XY"),
    "AREF": ("SNAME", "COLROW", "XY"),
}


def real8(payload: bytes) -> float:
    word = int.from_bytes(payload, "big")
    if word & ~(1 << 63) == 0:
        return 0.0
    sign = -1.0 if word >> 63 else 1.0
    exponent = ((word >> 56) & 0x7F) - 64
    mantissa = word & ((1 << 56) - 1)
    return sign * mantissa * 16.0**exponent / 2.0**56


def _read_bytes(path: Path, what: str) -> bytes:
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise GdsCheckError(f"{path}: {what} does not exist") from None
    except OSError as error:
        raise GdsCheckError(f"{path}: cannot read the {what}: {error.strerror}") from None


def split_records(path, data: bytes) -> list[Record]:
    records = []
    offset = 0
    while offset < len(data):
        if records and records[-1].name == "ENDLIB":
            if any(data[offset:]):
                raise GdsCheckError(f"{path}: {len(data) - offset} bytes that are not padding "
                                    f"follow ENDLIB at byte {offset}")
            break
        if len(data) - offset < 4:
            raise GdsCheckError(f"{path}: truncated inside the record header at byte {offset}")
        length, kind, data_type = struct.unpack_from(">HBB", data, offset)
        if kind not in RECORDS:
            raise GdsCheckError(f"{path}: unknown record type 0x{kind:02X} at byte {offset}")
        name, expected_type = RECORDS[kind]
        if length < 4 or length % 2:
            raise GdsCheckError(f"{path}: {name} record at byte {offset} has the impossible "
                                f"length {length}")
        if offset + length > len(data):
            raise GdsCheckError(f"{path}: truncated, the {name} record at byte {offset} needs "
                                f"{length} bytes but {len(data) - offset} remain")
        if data_type != expected_type:
            raise GdsCheckError(f"{path}: {name} record at byte {offset} has data type "
                                f"{data_type}, not {expected_type}")
        payload = data[offset + 4:offset + length]
        size = ITEM_SIZE[data_type]
        if (size == 0 and payload) or (size > 1 and len(payload) % size):
            raise GdsCheckError(f"{path}: {name} record at byte {offset} has {len(payload)} "
                                f"bytes of data, not a whole number of items")
        records.append(Record(offset, kind, data_type, payload))
        offset += length
    if not records or records[-1].name != "ENDLIB":
        raise GdsCheckError(f"{path}: truncated, the stream ends at byte {len(data)} "
                            f"without an ENDLIB record")
    return records


def _check_element(path, records: list[Record]):
    head = records[0]
    counts = Counter(r.name for r in records[1:] if r.name not in ("PROPATTR", "PROPVALUE"))
    for name in ELEMENTS[head.name]:
        if counts[name] != 1:
            raise GdsCheckError(f"{path}: {head.name} at byte {head.offset} has "
                                f"{counts[name]} {name} records, not one")
    repeated = sorted(name for name, count in counts.items() if count > 1)
    if repeated:
        raise GdsCheckError(f"{path}: {head.name} at byte {head.offset} repeats "
                            f"{', '.join(repeated)}")
    points = next(r for r in records if r.name == "XY")
    values = struct.unpack(f">{len(points.payload) // 4}i", points.payload)
    corners = list(zip(values[0::2], values[1::2]))
    if head.name == "BOUNDARY" and (len(corners) < 4 or corners[0] != corners[-1]):
        raise GdsCheckError(f"{path}: BOUNDARY at byte {head.offset} is not a closed "
                            f"polygon ({len(corners)} points)")
    if head.name in ("TEXT", "SREF") and len(corners) != 1:
        raise GdsCheckError(f"{path}: {head.name} at byte {head.offset} has {len(corners)} "
                            f"points, not one")


def scan_stream(path) -> StreamSummary:
    path = Path(path)
    records = split_records(path, _read_bytes(path, "GDS file"))
    names = [r.name for r in records]
    if names[:2] != ["HEADER", "BGNLIB"]:
        raise GdsCheckError(f"{path}: the stream does not start with HEADER and BGNLIB")

    # Library grammar
    units = None
    structures = []
    structure = None
    element: list[Record] | None = None
    for record in records[2:-1]:
        where = f"{path}: {record.name} at byte {record.offset}"
        if record.name == "UNITS":
            if units is not None or structures or structure is not None:
                raise GdsCheckError(f"{where} is not the library's one UNITS record")
            if len(record.payload) != 16:
                raise GdsCheckError(f"{where} holds {len(record.payload)} bytes, not two reals")
            units = (real8(record.payload[:8]), real8(record.payload[8:]))
        elif record.name == "BGNSTR":
            if structure is not None:
                raise GdsCheckError(f"{where} opens a structure inside '{structure}'")
            structure = ""
        elif record.name == "STRNAME":
            if structure != "" or element is not None:
                raise GdsCheckError(f"{where} does not follow BGNSTR")
            structure = record.payload.rstrip(b"\0").decode("ascii", "replace")
            structures.append(structure)
        elif record.name == "ENDSTR":
            if structure is None or element is not None:
                raise GdsCheckError(f"{where} closes no structure or an open element")
            structure = None
        elif record.name in ELEMENTS:
            if structure is None or element is not None:
                raise GdsCheckError(f"{where} is outside a structure or inside another element")
            element = [record]
        elif record.name == "ENDEL":
            if element is None:
                raise GdsCheckError(f"{where} closes no element")
            _check_element(path, element)
            element = None
        elif element is not None:
            element.append(record)
        elif structure is not None or record.name not in ("LIBNAME", "REFLIBS", "FONTS",
                                                          "ATTRTABLE", "GENERATIONS", "FORMAT",
                                                          "MASK", "ENDMASKS"):
            raise GdsCheckError(f"{where} is outside any element")
    if structure is not None:
        raise GdsCheckError(f"{path}: structure '{structure}' has no ENDSTR before ENDLIB")
    if units is None:
        raise GdsCheckError(f"{path}: the library has no UNITS record")
    if not structures:
        raise GdsCheckError(f"{path}: the library holds no structure")

    # Units
    user, metres = units
    if not math.isclose(metres, DATABASE_UNIT, rel_tol=UNIT_TOLERANCE):
        raise GdsCheckError(f"{path}: database unit is {metres:.10g} m, not 1 nm")
    if user <= 0 or not math.isclose(metres / user, USER_UNIT, rel_tol=UNIT_TOLERANCE):
        raise GdsCheckError(f"{path}: user unit is {metres / user if user > 0 else 0:.10g} m, "
                            f"not 1 um")
    return StreamSummary(tuple(records), units, tuple(structures))


# POLYGON FORM

def _twice_area(points) -> int:
    return sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(points, points[1:] + points[:1]))


def _oriented(points: list[tuple[int, int]]) -> Points:
    if _twice_area(points) < 0:
        points = points[::-1]
    start = points.index(min(points))
    return tuple(points[start:] + points[:start])


def normalised(points) -> Points:
    corners = [(int(x), int(y)) for x, y in points]
    if len(corners) > 1 and corners[0] == corners[-1]:
        corners.pop()

    # Repeated and collinear points
    changed = True
    while changed and len(corners) >= 3:
        changed = False
        for i in range(len(corners)):
            before, here, after = corners[i - 1], corners[i], corners[(i + 1) % len(corners)]
            cross = ((here[0] - before[0]) * (after[1] - here[1])
                     - (here[1] - before[1]) * (after[0] - here[0]))
            if here == before or cross == 0:
                del corners[i]
                changed = True
                break
    if len(corners) < 3 or _twice_area(corners) == 0:
        raise ValueError(f"degenerate polygon {corners}")
    return _oriented(corners)


def _add(shapes: Shapes, layer: Layer, points, path, reader: str):
    try:
        shapes.setdefault(layer, Counter())[normalised(points)] += 1
    except ValueError as error:
        raise GdsCheckError(f"{path}: {reader} gives a {error} on {layer[0]}/{layer[1]}") from None


def _whole(value: float, path, reader: str) -> int:
    rounded = round(value)
    if abs(value - rounded) > 1e-6:
        raise GdsCheckError(f"{path}: {reader} gives the coordinate {value!r} nm, "
                            f"not a whole nanometre")
    return int(rounded)


def shape_count(shapes: Shapes) -> int:
    return sum(sum(counter.values()) for counter in shapes.values())


def format_shape(layer: Layer, points: Points) -> str:
    return f"{layer[0]}/{layer[1]} " + " ".join(f"{x},{y}" for x, y in points)


# READERS

def read_dump(path) -> Shapes:
    path = Path(path)
    try:
        text = _read_bytes(path, "dump").decode("ascii")
    except UnicodeDecodeError as error:
        raise GdsCheckError(f"{path}: dump is not ASCII text (byte {error.start})") from None
    line_form = re.compile(r"(\d+)/(\d+)((?: -?\d+,-?\d+)+)")
    shapes: Shapes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = line_form.fullmatch(line)
        if match is None:
            raise GdsCheckError(f"{path}:{number}: cannot parse the dump line '{line}'")
        layer = (int(match[1]), int(match[2]))
        points = [tuple(int(v) for v in pair.split(",")) for pair in match[3].split()]
        if len(points) < 3 or len(set(points)) != len(points) or _twice_area(points) == 0:
            raise GdsCheckError(f"{path}:{number}: the dump line is not a polygon")
        if _oriented(points) != tuple(points):
            raise GdsCheckError(f"{path}:{number}: the dump line is not counter-clockwise "
                                f"from its least point")
        _add(shapes, layer, points, path, "the dump")
    if not shapes:
        raise GdsCheckError(f"{path}: the dump holds no shape")
    return shapes


def _single_top(path, names: list[str], reader: str) -> str:
    if len(names) != 1:
        raise GdsCheckError(f"{path}: {reader} finds {len(names)} top cells "
                            f"({', '.join(sorted(names)) or 'none'}), not one")
    return names[0]


def read_klayout(path) -> tuple[str, Shapes, list[Label]]:
    path = Path(path)
    scan_stream(path)
    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise GdsCheckError(f"{path}: klayout cannot read the file: {error}") from None
    if not math.isclose(layout.dbu, DATABASE_UNIT / USER_UNIT, rel_tol=UNIT_TOLERANCE):
        raise GdsCheckError(f"{path}: klayout reads a database unit of {layout.dbu} um, "
                            f"not 0.001 um")
    top = layout.top_cells()
    name = _single_top(path, [cell.name for cell in top], "klayout")

    shapes: Shapes = {}
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        shape_iterator = top[0].begin_shapes_rec(index)
        while not shape_iterator.at_end():
            shape = shape_iterator.shape()
            transform = shape_iterator.trans()
            if shape.is_text():
                text = shape.text.transformed(transform)
                labels.append(Label(layer, text.string, text.x, text.y))
            elif shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(transform)
                if polygon.holes():
                    raise GdsCheckError(f"{path}: klayout gives a polygon with holes on "
                                        f"{layer[0]}/{layer[1]}")
                _add(shapes, layer, [(p.x, p.y) for p in polygon.each_point_hull()], path,
                     "klayout")
            else:
                raise GdsCheckError(f"{path}: klayout gives an unexpected shape "
                                    f"{shape} on {layer[0]}/{layer[1]}")
            shape_iterator.next()
    if not shapes:
        raise GdsCheckError(f"{path}: klayout finds no shape under {name}")
    return name, shapes, sorted(labels)


def read_gdstk(path) -> tuple[str, Shapes, list[Label]]:
    path = Path(path)

    # Scan before gdstk sees the file: gdstk 1.0.2 crashes the interpreter on an unknown
    # record type and quietly drops or mislabels shapes after some garbled headers.
    scan_stream(path)
    try:
        user, metres = gdstk.gds_units(str(path))
        library = gdstk.read_gds(str(path), unit=DATABASE_UNIT)
    except Exception as error:
        raise GdsCheckError(f"{path}: gdstk cannot read the file: {error}") from None
    if not (math.isclose(user, USER_UNIT, rel_tol=UNIT_TOLERANCE)
            and math.isclose(metres, DATABASE_UNIT, rel_tol=UNIT_TOLERANCE)):
        raise GdsCheckError(f"{path}: gdstk reads a user unit of {user} m and a database unit "
                            f"of {metres} m, not 1 um and 1 nm")
    top = library.top_level()
    name = _single_top(path, [cell.name for cell in top], "gdstk")

    # Coordinates in nm, as floats
    shapes: Shapes = {}
    for polygon in top[0].get_polygons():
        points = [(_whole(x, path, "gdstk"), _whole(y, path, "gdstk")) for x, y in polygon.points]
        _add(shapes, (polygon.layer, polygon.datatype), points, path, "gdstk")
    labels = [
        Label((label.layer, label.texttype), label.text,
              _whole(label.origin[0], path, "gdstk"), _whole(label.origin[1], path, "gdstk"))
        for label in top[0].get_labels()
    ]
    if not shapes:
        raise GdsCheckError(f"{path}: gdstk finds no shape under {name}")
    return name, shapes, sorted(labels)


# COMPARISON

def shape_differences(reference: Shapes, candidate: Shapes, reference_name: str,
                      candidate_name: str) -> list[str]:
    differences = []
    for layer in sorted(set(reference) | set(candidate)):
        wanted = reference.get(layer, Counter())
        found = candidate.get(layer, Counter())
        for missing, (source, other) in (
            (wanted - found, (reference_name, candidate_name)),
            (found - wanted, (candidate_name, reference_name)),
        ):
            for points, count in sorted(missing.items()):
                times = f" ({count} times)" if count > 1 else ""
                differences.append(f"layer {layer[0]}/{layer[1]}: in {source} but not in "
                                   f"{other}{times}: {format_shape(layer, points)}")
    return differences


def label_differences(reference: list[Label], candidate: list[Label], reference_name: str,
                      candidate_name: str) -> list[str]:
    wanted, found = Counter(reference), Counter(candidate)
    differences = []
    for missing, source, other in ((wanted - found, reference_name, candidate_name),
                                   (found - wanted, candidate_name, reference_name)):
        for label in sorted(missing.elements()):
            differences.append(f"label {label}: in {source} but not in {other}")
    return differences


def check_gds(gds_path, dump_path, cell: str | None = None) -> CheckResult:
    gds_path = Path(gds_path)
    expected = read_dump(dump_path)
    klayout_top, klayout_shapes, klayout_labels = read_klayout(gds_path)
    gdstk_top, gdstk_shapes, gdstk_labels = read_gdstk(gds_path)

    problems = []
    if klayout_top != gdstk_top:
        problems.append(f"top cell is '{klayout_top}' in klayout but '{gdstk_top}' in gdstk")
    if cell is not None and klayout_top != cell:
        problems.append(f"top cell is '{klayout_top}', not '{cell}'")
    dump_name = f"the dump {dump_path}"
    problems += shape_differences(expected, klayout_shapes, dump_name, "klayout's reading")
    problems += shape_differences(expected, gdstk_shapes, dump_name, "gdstk's reading")
    problems += label_differences(klayout_labels, gdstk_labels, "klayout", "gdstk")
    if not klayout_labels:
        problems.append("no labels, though every INDELS cell carries its pin labels")
    if problems:
        raise GdsCheckError(f"{gds_path}: {len(problems)} differences\n  "
                            + "\n  ".join(problems))
    return CheckResult(gds_path, klayout_top, len(expected), shape_count(expected),
                       len(klayout_labels))
