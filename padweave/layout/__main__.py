import argparse
import inspect
import sys
from pathlib import Path

from padweave.layout.cells import CELLS
from padweave.magic import MagicError, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padweave.layout",
                                     description="Write the Magic views of layout test cells.")
    parser.add_argument("--out", default="build", help="build folder (default: build)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"cells to build (default: all of {', '.join(CELLS)})")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known: {', '.join(CELLS)}")

    for name in arguments.cells or list(CELLS):
        try:
            # cells drawn from a netlist read it from the build folder
            make = CELLS[name]
            if "netlists" in inspect.signature(make).parameters:
                cell = make(netlists=Path(arguments.out) / "netlist")
            else:
                cell = make()
            # a subcell is written without labels, so it may not overwrite a test cell
            clashes = sorted({child.name for child in cell.subcells()} & set(CELLS))
            if clashes:
                raise ValueError(f"subcells {', '.join(clashes)} have the names of test cells")
            build(cell, arguments.out)
        except (MagicError, ValueError) as error:
            print(f"padweave.layout: {name}: {error}", file=sys.stderr)
            return 1
        print(f"padweave.layout: {name} written to {arguments.out}/mag and {arguments.out}/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
