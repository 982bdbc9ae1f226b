from .cell import Box, DrawError
from . import tech


def cut_positions(low, high, size, space, odd=False):
    """Lower edges of as many cuts as fit in [low, high], centred on the grid.

    With odd set, a count of four or more is rounded down to an odd number so
    that one cut sits at the middle. Two cuts are kept, because they still
    extract lower than the single middle cut.
    """
    if high - low < size:
        raise DrawError(f"no room for a {size} nm cut in {high - low} nm")
    count = (high - low - size) // (size + space) + 1
    if odd and count % 2 == 0 and count > 2:
        count -= 1
    used = count * size + (count - 1) * space
    start = low + (high - low - used) // 2 // tech.GRID * tech.GRID
    return [start + index * (size + space) for index in range(count)]


def cut_column(cell, layer, x_center, low, high, size, space, odd=False):
    """A vertical row of square cuts centred on x_center; returns their extent."""
    half = size // 2
    if size % (2 * tech.GRID):
        raise DrawError(f"cut size {size} nm cannot be centred on the grid")
    boxes = [cell.add(layer, Box(x_center - half, y, x_center + half, y + size))
             for y in cut_positions(low, high, size, space, odd)]
    return Box(boxes[0].x0, boxes[0].y0, boxes[-1].x1, boxes[-1].y1)


def cut_row(cell, layer, y_center, low, high, size, space):
    """A horizontal row of square cuts centred on y_center; returns their extent."""
    half = size // 2
    boxes = [cell.add(layer, Box(x, y_center - half, x + size, y_center + half))
             for x in cut_positions(low, high, size, space)]
    return Box(boxes[0].x0, boxes[0].y0, boxes[-1].x1, boxes[-1].y1)
