import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..cells import tech

GDS_HEADER = b"\x00\x02"  # record type and data type of the HEADER record


class InputError(Exception):
    pass


def um(value, dbu):
    text = f"{value * dbu:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def read(path):
    """Layout, top cells and layer map of one GDS file; InputError says why it cannot be checked."""
    path = Path(path)
    try:
        kit = tech.kit()
    except tech.KitError as error:
        raise InputError(f"{path}: cannot load the layer map ({error})") from None

    if not path.exists():
        raise InputError(f"{path}: no such file")
    if not path.is_file():
        raise InputError(f"{path}: not a regular file")
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise InputError(f"{path}: cannot open ({error.strerror})") from None
    if len(head) < 4 or head[2:4] != GDS_HEADER:
        raise InputError(f"{path}: not a GDS stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path}: no top cell in the GDS")
    return layout, tops, kit


def main(argv, prog, description, check_layout, summary):
    """Command line of a check: every problem of every cell, or its pass line; exit 1 on any problem."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    arguments = parser.parse_args(argv)
    if not arguments.gds:
        parser.print_usage(sys.stderr)
        print("no GDS file given", file=sys.stderr)
        return 1

    failed = False
    for path in arguments.gds:
        for result in check_layout(path):
            failed = failed or bool(result.problems)
            for problem in result.problems:
                print(problem)
            if not result.problems:
                print(summary(result))
    return 1 if failed else 0
