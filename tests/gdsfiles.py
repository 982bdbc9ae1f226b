import random
import subprocess
import sys
from pathlib import Path

import gdstk

from rinprim.cells import tech


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))


def empty(path):
    gdstk.Library().write_gds(path)


def bare(path):
    cell = gdstk.Cell("bare")
    cell.add(gdstk.rectangle((0, 0), (1, 1), *tech.kit().layer("met1")))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)


def folder(path):
    path.mkdir()


ROOT = Path(__file__).resolve().parents[1]
UNREADABLE = [(None, "no such file"), (folder, "not a regular file"), (garbled, "not a GDS stream"),
              (empty, "no top cell")]


def problems_of(make, tmp_path, check_file):
    """Problems that a check finds in a file made by make, or in no file at all."""
    path = tmp_path / "bad.gds"
    if make:
        make(path)
    return check_file(path)


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True)
