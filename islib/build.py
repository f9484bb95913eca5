"""Writes the views of the library cells: python -m islib.build VIEW FOLDER [CELL ...]."""

import argparse
import sys
from pathlib import Path

from islib import cells

VIEWS = {"gds": ".gds", "spice": ".spice", "lef": ".lef"}


def write(view, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = folder / f"{name}{VIEWS[view]}"
        if view == "gds":
            cells.draw(name).write(path)
        elif view == "spice":
            path.write_text(cells.netlist(name))
        else:
            path.write_text(cells.abstract(name))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m islib.build")
    parser.add_argument("view", choices=sorted(VIEWS))
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    known = list(cells.CELLS) + (list(cells.SCHEMATICS) if args.view == "spice" else [])
    names = args.cells or known
    unknown = [name for name in names if name not in known]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}")
    write(args.view, args.folder, names)
    return 0


if __name__ == "__main__":
    sys.exit(main())
