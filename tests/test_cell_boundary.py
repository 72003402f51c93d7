import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db
import pytest

from indels_sim import corners
from indels_sim.gds_check import GdsCheckError, read_dump, read_klayout

REPOSITORY = Path(__file__).resolve().parents[1]
CONFIG = REPOSITORY / "signoff" / "indels.toml"
CASES = REPOSITORY / "tests" / "cases" / "boundary"
KIT_LYP = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

Rect = tuple[int, int, int, int]

# FRAME
# The cell's boundary is the rectangle that the frame draws on prBoundary. The wells and
# implants reach past it by design and are left out by layer. The rails and the tap
# strips under them are full-width strips centred on the bottom and top edges, shared
# with the row flipped above or below. Only shapes of exactly that form are left out on
# their layers, and a tap contact only where it sits on an edge inside a drawn tap strip.
BOUNDARY = "prBoundary.boundary"
OUTSIDE_BY_DESIGN = ("NWell.drawing", "pSD.drawing")
EDGE_STRIPS = {"Metal1.drawing": 300, "Metal1.pin": 300, "Activ.drawing": 150}  # half-heights
TAP_STRIP = "Activ.drawing"
TAP_CONTACT = "Cont.drawing"
NEEDED = (BOUNDARY, *OUTSIDE_BY_DESIGN, *EDGE_STRIPS, TAP_CONTACT)


class BoundaryError(Exception):
    pass


# LAYER NAMES

def kit_lyp() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BoundaryError("PDK_ROOT is not set, so the kit's sg13g2.lyp cannot be found")
    return Path(root) / KIT_LYP


def read_layer_names(lyp: Path) -> dict[str, tuple[int, int]]:
    try:
        root = ElementTree.parse(lyp).getroot()
    except FileNotFoundError:
        raise BoundaryError(f"{lyp}: the layer properties do not exist") from None
    except OSError as error:
        raise BoundaryError(f"{lyp}: cannot read the layer properties: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise BoundaryError(f"{lyp}:{error.position[0]}: cannot parse the layer properties: {error}") from None

    names = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        if not name:
            continue
        source = properties.findtext("source") or ""
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match is None:
            raise BoundaryError(f"{lyp}: layer {name} has no readable source ('{source}')")
        names[name] = (int(match[1]), int(match[2]))
    missing = [name for name in NEEDED if name not in names]
    if missing:
        raise BoundaryError(f"{lyp}: no layer named {', '.join(missing)}")
    return names


# CHECK

def rectangle(points) -> Rect | None:
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
        return None
    return xs[0], ys[0], xs[1], ys[1]


def bounds(points) -> Rect:
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def inside(inner: Rect, outer: Rect) -> bool:
    return (inner[0] >= outer[0] and inner[1] >= outer[1]
            and inner[2] <= outer[2] and inner[3] <= outer[3])


def edge_strips(boundary: Rect, half: int) -> set[Rect]:
    x0, y0, x1, y1 = boundary
    return {(x0, y0 - half, x1, y0 + half), (x0, y1 - half, x1, y1 + half)}


def reaches(shape: Rect, boundary: Rect) -> str:
    sides = [(boundary[0] - shape[0], "on the left"), (shape[2] - boundary[2], "on the right"),
             (boundary[1] - shape[1], "below"), (shape[3] - boundary[3], "above")]
    return " and ".join(f"{distance} nm out {side}" for distance, side in sides if distance > 0)


def cell_boundary(path: Path, shapes, layer: tuple[int, int]) -> Rect:
    drawn = shapes.get(layer, {})
    count = sum(drawn.values())
    if count != 1:
        raise BoundaryError(f"{path}: {count} shapes on {BOUNDARY}, not the one boundary")
    points = next(iter(drawn))
    boundary = rectangle(points)
    if boundary is None:
        raise BoundaryError(f"{path}: the shape on {BOUNDARY} is not a rectangle: {points}")
    return boundary


def shapes_outside(path: Path, cell: str, names: dict[str, tuple[int, int]]) -> list[str]:
    try:
        top, shapes, _ = read_klayout(path)
    except GdsCheckError as error:
        raise BoundaryError(str(error)) from None
    if top != cell:
        raise BoundaryError(f"{path}: the top cell is {top}, not {cell}")
    boundary = cell_boundary(path, shapes, names[BOUNDARY])

    layer_names = {layer: name for name, layer in names.items()}
    left_out = {names[name] for name in (BOUNDARY, *OUTSIDE_BY_DESIGN)}
    strips = {names[name]: edge_strips(boundary, half) for name, half in EDGE_STRIPS.items()}
    taps = [tap for points in shapes.get(names[TAP_STRIP], {})
            if (tap := rectangle(points)) in strips[names[TAP_STRIP]]]
    edges = (2 * boundary[1], 2 * boundary[3])

    problems = []
    for layer, drawn in sorted(shapes.items()):
        if layer in left_out:
            continue
        for points in sorted(drawn):
            if rectangle(points) in strips.get(layer, ()):
                continue
            box = bounds(points)
            if (layer == names[TAP_CONTACT] and box[1] + box[3] in edges
                    and any(inside(box, tap) for tap in taps)):
                continue
            reach = reaches(box, boundary)
            if reach:
                name = layer_names.get(layer, "unnamed")
                outline = " ".join(f"{x},{y}" for x, y in points)
                problems.append(f"{cell}: {name} ({layer[0]}/{layer[1]}) {outline} reaches {reach}")
    return problems


# LIBRARY

# The library's cells and layouts, read as make reads them.
def library_layouts(config: Path, root: Path) -> list[tuple[str, Path]]:
    try:
        library = corners.load_config(config)
    except corners.ConfigError as error:
        raise BoundaryError(str(error)) from None
    return [(cell, root / library.layout_of(cell)) for cell in library.cells]


def check_library(config: Path, root: Path, names) -> list[str]:
    layouts = library_layouts(config, root)
    missing = [f"{path} ({cell})" for cell, path in layouts if not path.is_file()]
    if missing:
        raise BoundaryError(f"{config}: no layout at {', '.join(missing)}")
    return [problem for cell, path in layouts for problem in shapes_outside(path, cell, names)]


def test_every_cell_of_the_library_keeps_its_shapes_inside_its_boundary(monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    problems = check_library(CONFIG, REPOSITORY, read_layer_names(kit_lyp()))
    assert not problems, "shapes outside the cell boundary:\n" + "\n".join(problems)


# CASES

@pytest.fixture(scope="module")
def names():
    return read_layer_names(kit_lyp())


def write_case(folder: Path, *dumps: str, cell: str = "made_up", leave_out=()) -> Path:
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for dump in dumps:
        for (layer, datatype), drawn in read_dump(CASES / dump).items():
            if (layer, datatype) in leave_out:
                continue
            shapes = top.shapes(layout.layer(layer, datatype))
            for points, count in drawn.items():
                for _ in range(count):
                    shapes.insert(klayout.db.Polygon([klayout.db.Point(x, y) for x, y in points]))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def test_the_frame_with_its_rails_taps_wells_and_track_passes(tmp_path, names):
    assert shapes_outside(write_case(tmp_path, "frame.dump"), "made_up", names) == []


def test_shapes_on_the_boundary_pass(tmp_path, names):
    assert shapes_outside(write_case(tmp_path, "frame.dump", "on_boundary.dump"), "made_up", names) == []


@pytest.mark.parametrize("dump, expected", [
    ("out_left.dump", "made_up: GatPoly.drawing (5/0) -5,2370 695,2370 695,2670 -5,2670 reaches 5 nm out on the left"),
    ("out_right.dump", "made_up: Metal2.drawing (10/0) 760,1490 965,1490 965,2690 760,2690 reaches 5 nm out on the right"),
    ("out_bottom.dump", "made_up: Activ.drawing (1/0) 400,-5 700,-5 700,600 400,600 reaches 5 nm out below"),
    ("out_top.dump", "made_up: Metal3.drawing (30/0) 400,4500 600,4500 600,5045 400,5045 reaches 5 nm out above"),
])
def test_a_shape_5_nm_outside_fails(tmp_path, names, dump, expected):
    assert shapes_outside(write_case(tmp_path, "frame.dump", dump), "made_up", names) == [expected]


def test_every_layer_but_the_wells_and_implants_is_held(tmp_path, names):
    problems = shapes_outside(write_case(tmp_path, "frame.dump", "each_layer_out.dump"), "made_up", names)

    held = sorted(problem.split()[1] for problem in problems)
    assert held == ["Activ.drawing", "Cont.drawing", "GatPoly.drawing", "Metal1.drawing", "Metal1.pin",
                    "Metal2.drawing", "Metal2.pin", "Metal3.drawing", "Metal3.pin", "Via1.drawing",
                    "Via2.drawing"]
    assert all(problem.endswith("reaches 5 nm out on the left") for problem in problems)


@pytest.mark.parametrize("dump, expected", [
    ("rail_long.dump", "made_up: Metal1.drawing (8/0) 0,-300 965,-300 965,300 0,300 "
                       "reaches 5 nm out on the right and 300 nm out below"),
    ("rail_tall.dump", "made_up: Metal1.drawing (8/0) 0,4740 960,4740 960,5345 0,5345 reaches 305 nm out above"),
    ("rail_on_metal2.dump", "made_up: Metal2.drawing (10/0) 0,-300 960,-300 960,300 0,300 reaches 300 nm out below"),
    ("tap_contact_outside.dump", "made_up: Cont.drawing (6/0) -5,-80 155,-80 155,80 -5,80 "
                                 "reaches 5 nm out on the left and 80 nm out below"),
])
def test_a_strip_not_of_the_frame_fails(tmp_path, names, dump, expected):
    assert shapes_outside(write_case(tmp_path, "frame.dump", dump), "made_up", names) == [expected]


def test_a_tap_contact_without_its_tap_strip_fails(tmp_path, names):
    path = write_case(tmp_path, "frame.dump", leave_out={names[TAP_STRIP]})

    problems = shapes_outside(path, "made_up", names)

    assert len(problems) == 4
    assert all(problem.startswith("made_up: Cont.drawing (6/0)") for problem in problems)


@pytest.mark.parametrize("dump", ["steps_far_above.dump", "steps_far_below.dump"])
def test_the_farthest_corner_of_a_polygon_counts(tmp_path, names, dump):
    problems = shapes_outside(write_case(tmp_path, "frame.dump", dump), "made_up", names)

    assert len(problems) == 1
    assert problems[0].endswith("reaches 10 nm out on the right")


def test_a_missing_gds_fails(tmp_path, names):
    with pytest.raises(BoundaryError, match=r"made_up\.gds: GDS file does not exist"):
        shapes_outside(tmp_path / "made_up.gds", "made_up", names)


def test_a_garbled_gds_fails(tmp_path, names):
    path = write_case(tmp_path, "frame.dump")
    path.write_bytes(path.read_bytes()[:200])

    with pytest.raises(BoundaryError, match=r"made_up\.gds: truncated"):
        shapes_outside(path, "made_up", names)


def test_a_gds_without_a_boundary_fails(tmp_path, names):
    path = write_case(tmp_path, "frame.dump", leave_out={names[BOUNDARY]})

    with pytest.raises(BoundaryError, match="0 shapes on prBoundary.boundary"):
        shapes_outside(path, "made_up", names)


def test_a_gds_with_two_boundaries_fails(tmp_path, names):
    path = write_case(tmp_path, "frame.dump", "frame.dump")

    with pytest.raises(BoundaryError, match="2 shapes on prBoundary.boundary"):
        shapes_outside(path, "made_up", names)


def test_a_gds_of_another_cell_fails(tmp_path, names):
    path = write_case(tmp_path, "frame.dump", cell="other")

    with pytest.raises(BoundaryError, match="the top cell is other, not made_up"):
        shapes_outside(path, "made_up", names)


def test_a_cell_list_naming_a_missing_gds_fails(tmp_path, names, monkeypatch):
    monkeypatch.chdir(CASES)
    write_case(tmp_path / "layouts", "frame.dump")

    with pytest.raises(BoundaryError, match=r"no layout at .*layouts/nocell\.gds \(nocell\)$"):
        check_library(CASES / "missing_layout.toml", tmp_path, names)


def test_a_garbled_configuration_fails(tmp_path, names, monkeypatch):
    monkeypatch.chdir(CASES)
    with pytest.raises(BoundaryError, match=r"garbled\.toml, line 5, column \d+: Unclosed array"):
        check_library(CASES / "garbled.toml", tmp_path, names)


def test_layer_properties_without_a_needed_layer_fail(tmp_path):
    text = kit_lyp().read_text()
    block = r"[ \t]*<properties>(?:(?!</properties>).)*?<name>Metal1\.pin</name>.*?</properties>\n"
    edited, count = re.subn(block, "", text, flags=re.DOTALL)
    assert count == 1
    lyp = tmp_path / "sg13g2.lyp"
    lyp.write_text(edited)

    with pytest.raises(BoundaryError, match="no layer named Metal1.pin"):
        read_layer_names(lyp)


def test_garbled_layer_properties_fail(tmp_path):
    lyp = tmp_path / "sg13g2.lyp"
    lyp.write_text(kit_lyp().read_text()[:2000])

    with pytest.raises(BoundaryError, match=r"sg13g2\.lyp:\d+: cannot parse the layer properties"):
        read_layer_names(lyp)


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(BoundaryError, match="the layer properties do not exist"):
        read_layer_names(tmp_path / "sg13g2.lyp")
