from holquad.patterns import RowError
from holquad.structures.rows import SizeError, draw_rows, symmetric_order

__all__ = ["RowError", "SizeError", "draw", "symmetric_order"]


def draw(description, kit, sizes):
    """Common-centroid array of units that share their end columns, in the order of the
    description's pattern, with dummy gates at the row ends and, where the description
    names one, the group's own ring. One row or two. Returns the canvas, the top cell
    and the centroid report of the pattern."""
    if len(description.rows) > 2:
        raise RowError(f"{description.name}: pattern '{description.pattern}' has "
                       f"{len(description.rows)} rows; the library draws one or two")
    return draw_rows(description, kit, sizes)
