import argparse
import sys

from .cells import params
from .cells.build import build
from .cells.cell import DrawError
from .cells.lef import LefError
from .cells.tech import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rinprim")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write GDS, SPICE and LEF of every cell in the case files")
    make.add_argument("cases", nargs="+")
    make.add_argument("--out", default="build")
    make.add_argument("--cell", action="append", help="build only this cell (repeatable)")
    listing = commands.add_parser("list", help="print the cells of the case files")
    listing.add_argument("cases", nargs="+")
    listing.add_argument("--gds", metavar="OUT", help="print OUT/gds/CELL.gds paths instead of names")
    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            for name in build(args.cases, args.out, args.cell):
                print(f"built {name}")
        else:
            for path in args.cases:
                for values in params.load(path):
                    name = values["cell"]
                    print(f"{args.gds}/gds/{name}.gds" if args.gds else name)
    except (params.ParamError, DrawError, LefError, KitError) as error:
        print(f"rinprim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
