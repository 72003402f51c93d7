import os
import re
import sys
from pathlib import Path

import klayout.db as db

from indels_sim import corners

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
TECH_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
BOUNDARY = (189, 4)  # prBoundary.boundary
LAYER_MAP = KIT / "libs.tech/klayout/tech/sg13g2.map"
CONFIG = "signoff/indels.toml"
COMPONENT = re.compile(r"^\s*- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (N|S|FN|FS) ;")


class Def2GdsError(Exception):
    pass


def placements(def_path, sizes):
    boxes = []
    with open(def_path) as text:
        for line in text:
            match = COMPONENT.match(line)
            if match and match.group(2) in sizes:
                x, y = int(match.group(3)), int(match.group(4))
                width, height = sizes[match.group(2)]
                boxes.append((match.group(2), x, y, x + width, y + height))
    return sorted(boxes)


def read(layout, path, *options):
    if not Path(path).is_file():
        raise Def2GdsError(f"{path}: no such file")
    try:
        layout.read(str(path), *options)
    except RuntimeError as error:
        raise Def2GdsError(f"{path}: {error}") from None
    return layout


def build(def_path, gds_path, config_path=CONFIG):
    config = corners.load_config(config_path)
    macros, boxes, sizes = [], {}, {}
    for cell in config.cells:
        layout = read(db.Layout(), config.layout_of(cell))
        macros.append(layout)
        boxes[cell] = layout.cell(cell).bbox()
        boundary = layout.cell(cell).bbox_per_layer(layout.layer(*BOUNDARY))
        sizes[cell] = (boundary.width(), boundary.height())

    # KLayout reads LEF paths from the DEF's folder and passes over a missing file.
    lefs = [TECH_LEF] + list(config.shared_lefs) + [config.lef_of(cell) for cell in config.cells]
    for lef in lefs:
        if not Path(lef).is_file():
            raise Def2GdsError(f"no LEF file {lef}")

    lefdef = db.LEFDEFReaderConfiguration()
    lefdef.map_file = str(LAYER_MAP)
    lefdef.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    lefdef.macro_resolution_mode = 2  # the cells' own GDS, never their LEF
    lefdef.macro_layouts = macros
    options = db.LoadLayoutOptions()
    options.lefdef_config = lefdef
    block = read(db.Layout(), def_path, options)

    # KLayout leaves a cell empty when no GDS holds it, so each must match its own,
    # and every instance must stand where the DEF places it.
    for cell in config.cells:
        placed = block.cell(cell)
        if placed is not None and placed.bbox() != boxes[cell]:
            raise Def2GdsError(f"{cell} in {def_path} is not the layout of {config.layout_of(cell)}")
    boundary_layer = block.layer(*BOUNDARY)
    drawn = []
    for instance in block.top_cell().each_inst():
        name = instance.cell.name
        if name in sizes:
            box = instance.cell.bbox_per_layer(boundary_layer).transformed(instance.trans)
            drawn.append((name, box.left, box.bottom, box.right, box.top))
    if sorted(drawn) != placements(def_path, sizes):
        raise Def2GdsError(f"the cells in the GDS do not stand where {def_path} places them")

    partial = gds_path + ".partial"
    block.write(partial, db.SaveLayoutOptions())
    os.replace(partial, gds_path)


if __name__ == "__main__":
    try:
        build(sys.argv[1], sys.argv[2])
    except (Def2GdsError, corners.ConfigError) as error:
        sys.exit(f"def2gds: {error}")
