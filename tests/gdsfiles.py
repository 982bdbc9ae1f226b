import random

import gdstk

from rinprim import tech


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
