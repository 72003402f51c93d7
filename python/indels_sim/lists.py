import sys

from . import benches, char, corners

CONFIG = "signoff/indels.toml"


def words(name, config):
    if name == "cells":
        return config.cells
    if name == "corners":
        return [corner.name for corner in config.corners]
    if name == "characterised":
        return [cell for cell in config.cells if cell in char.CELLS or cell in char.FILLERS]
    return benches.KIT_CELLS


# The Makefile reads its lists here, so that a broken configuration costs one line.
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("cells", "corners", "characterised", "kit_cells"):
        print("usage: python3 -m indels_sim.lists cells|corners|characterised|kit_cells", file=sys.stderr)
        return 2
    try:
        config = corners.load_config(CONFIG)
    except corners.ConfigError as error:
        print(error, file=sys.stderr)
        return 1
    print(" ".join(words(argv[0], config)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
