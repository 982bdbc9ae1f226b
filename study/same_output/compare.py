import argparse
import math
import os
import sys
import tempfile
import warnings
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import gdstk

from rinprim.cells import tech

VIEWS = ("gds", "spice", "lef")

SHOWN_POINTS = 8  # longer polygons are cut short in the report
SHOWN_TEXT = 70


class CompareError(Exception):
    pass


class Shapes(NamedTuple):
    top: str
    polygons: dict  # (layer, datatype) -> sorted polygons in database units
    labels: list  # sorted (text, layer, texttype, position)


# GDS

def layer_name(key):
    names = [name for name, layer in tech.kit().layers.items() if layer == key]
    return f"{names[0]} {key}" if names else str(key)


def normalised(points):
    if not points:
        return points
    # a repeated smallest point is broken by the rest of the ring
    lowest = min(points)
    starts = [index for index, point in enumerate(points) if point == lowest]
    return min(points[index:] + points[:index] for index in starts)


def read_library(path):
    # gdstk prints its read errors to file descriptor 2 from C, so the
    # descriptor is pointed at a scratch file to fold the text into our message
    sys.stderr.flush()
    saved = os.dup(2)
    with tempfile.TemporaryFile() as sink, warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        os.dup2(sink.fileno(), 2)
        try:
            library = gdstk.read_gds(str(path))
            failure = None
        except Exception as error:
            library, failure = None, error
        finally:
            os.dup2(saved, 2)
            os.close(saved)
        sink.seek(0)
        printed = " ".join(sink.read().decode(errors="replace").split())

    if failure is not None:
        raise CompareError(f"gdstk cannot read {path}: {failure} {printed}".strip())
    if caught:
        raise CompareError(f"gdstk warns on {path}: {caught[0].message}")
    return library


def gds_shapes(path):
    library = read_library(path)

    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise CompareError(f"{path}: {len(tops)} top cells ({names}), exactly one expected")
    top = tops[0]
    if not isinstance(top, gdstk.Cell):
        raise CompareError(f"{path}: top cell {top.name} was not parsed")
    for cell in library.cells:
        for reference in cell.references:
            if not isinstance(reference.cell, gdstk.Cell):
                raise CompareError(f"{path}: {cell.name} refers to a missing cell {reference.cell}")

    # integer database units
    scale = library.unit / library.precision
    if not (math.isfinite(scale) and scale > 0):
        raise CompareError(f"{path}: unit {library.unit} and precision {library.precision} give no grid")

    def grid(points):
        return tuple((round(x * scale), round(y * scale)) for x, y in points)

    polygons = {}
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        polygons.setdefault(key, []).append(normalised(grid(polygon.points.tolist())))
    for shapes in polygons.values():
        shapes.sort()

    labels = sorted(
        (label.text, label.layer, label.texttype, grid([label.origin])[0])
        for label in top.get_labels()
    )
    return Shapes(top.name, polygons, labels)


def show_polygon(points):
    shown = " ".join(f"({x}, {y})" for x, y in points[:SHOWN_POINTS])
    if len(points) > SHOWN_POINTS:
        shown += f" ... {len(points)} points"
    return shown


def show_label(label):
    text, layer, texttype, (x, y) = label
    return f"{text!r} on {layer_name((layer, texttype))} at ({x}, {y})"


def first_differing(before, after):
    only_before = sorted((Counter(before) - Counter(after)).elements())
    only_after = sorted((Counter(after) - Counter(before)).elements())
    return len(only_before), only_before[0], only_after[0]


def read_both(read, before_path, after_path):
    """Both sides read, or the problems of the sides that cannot be."""
    problems, values = [], []
    for side, path in (("before", before_path), ("after", after_path)):
        try:
            values.append(read(path))
        except CompareError as error:
            problems.append(f"{side}: {error}")
    return values, problems


def compare_gds(before_path, after_path):
    shapes, problems = read_both(gds_shapes, before_path, after_path)
    if problems:
        return problems

    before, after = shapes
    if before.top != after.top:
        problems.append(f"top cell {before.top} before, {after.top} after")

    for key in sorted(before.polygons.keys() | after.polygons.keys()):
        old = before.polygons.get(key, [])
        new = after.polygons.get(key, [])
        if len(old) != len(new):
            problems.append(f"{layer_name(key)}: {len(old)} polygons before, {len(new)} after")
        elif old != new:
            count, was, now = first_differing(old, new)
            problems.append(
                f"{layer_name(key)}: {count} of {len(old)} polygons differ, first "
                f"{show_polygon(was)} before, {show_polygon(now)} after"
            )

    if len(before.labels) != len(after.labels):
        problems.append(f"labels: {len(before.labels)} before, {len(after.labels)} after")
    elif before.labels != after.labels:
        count, was, now = first_differing(before.labels, after.labels)
        problems.append(
            f"labels: {count} of {len(before.labels)} differ, first "
            f"{show_label(was)} before, {show_label(now)} after"
        )
    return problems


# SPICE AND LEF

def read_lines(path):
    try:
        return path.read_bytes().decode("utf-8").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None


def show_line(lines, index, column):
    if index >= len(lines):
        return "end of file"
    line = lines[index]
    start = max(0, column - SHOWN_TEXT // 2)
    shown = repr(line[start:start + SHOWN_TEXT])
    if start > 0:
        shown = "..." + shown
    if start + SHOWN_TEXT < len(line):
        shown += "..."
    return shown


def mismatch(first, second):
    for index, (one, other) in enumerate(zip(first, second)):
        if one != other:
            return index
    return min(len(first), len(second))


def compare_text(before_path, after_path):
    lines, problems = read_both(read_lines, before_path, after_path)
    if problems:
        return problems

    before, after = lines
    if before == after:
        return []
    index = mismatch(before, after)
    old = before[index] if index < len(before) else ""
    new = after[index] if index < len(after) else ""
    column = mismatch(old, new)
    return [
        f"line {index + 1}: {show_line(before, index, column)} before, "
        f"{show_line(after, index, column)} after"
    ]


# BUILD FOLDERS

def build_files(folder):
    return {
        view: {path.stem: path for path in (folder / view).glob(f"*.{view}") if path.is_file()}
        for view in VIEWS
    }


def compare(before, after):
    before, after = Path(before), Path(after)
    for folder in (before, after):
        if not folder.is_dir():
            raise CompareError(f"{folder}: no such build folder")

    old = build_files(before)
    new = build_files(after)
    cells = sorted(set().union(*old.values()))
    if not cells:
        raise CompareError(f"{before}: no cells in gds/, spice/ or lef/")
    new_cells = sorted(set().union(*new.values()) - set(cells))

    lines = []
    counts = {"cells": len(cells), **dict.fromkeys(VIEWS, 0)}
    for cell in cells:
        for view in VIEWS:
            old_path = old[view].get(cell)
            new_path = new[view].get(cell)
            if old_path is None or new_path is None:
                sides = [side for side, path in (("before", old_path), ("after", new_path)) if path is None]
                problems = [f"missing {' and '.join(sides)}"]
            elif view == "gds":
                problems = compare_gds(old_path, new_path)
            else:
                problems = compare_text(old_path, new_path)

            if problems:
                lines.extend(f"{cell} {view}: {problem}" for problem in problems)
            else:
                counts[view] += 1

    return lines, len(lines), counts, new_cells


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(2, f"compare: {message}\n")


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def main(argv=None):
    parser = Parser(
        prog="python3 -m study.same_output.compare",
        description="Compare two builds of the primitive cells, view by view.",
    )
    parser.add_argument("before", type=Path, help="build folder with gds/, spice/ and lef/")
    parser.add_argument("after", type=Path, help="build folder to compare against it")
    arguments = parser.parse_args(argv)

    try:
        lines, differences, counts, new_cells = compare(arguments.before, arguments.after)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for cell in new_cells:
        print(f"{cell}: new cell, not compared")

    summary = ", ".join(f"{counts[view]} {view}" for view in VIEWS)
    summary = f"compared {plural(counts['cells'], 'cell')}: {summary} identical"
    if new_cells:
        summary += f"; {plural(len(new_cells), 'new cell')} not compared"
    if differences:
        summary += f"; {plural(differences, 'difference')}"
    print(summary)
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main())
