import argparse
import sys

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
            build(CELLS[name](), arguments.out)
        except (MagicError, ValueError) as error:
            print(f"padweave.layout: {name}: {error}", file=sys.stderr)
            return 1
        print(f"padweave.layout: {name} written to {arguments.out}/mag and {arguments.out}/gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
