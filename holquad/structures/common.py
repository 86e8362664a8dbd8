from holquad.description import DescriptionError
from holquad.patterns import RowError
from holquad.structures.rows import Structure, draw_one_row, draw_two_rows


def settings(description, where):
    """Rows (1 or 2) and unit (fingers of one placed unit) of a pair or a mirror."""
    rows = description.plan.get("rows", 1)
    if rows not in (1, 2) or isinstance(rows, bool):
        raise DescriptionError(f"{where}: rows must be 1 or 2, not {rows!r}")
    unit = description.plan.get("unit")
    if not isinstance(unit, int) or isinstance(unit, bool) or unit < 1:
        raise DescriptionError(f"{where}: unit must be the finger count of one placed unit, "
                               f"a count of 1 or more")
    return rows, unit


def unit_counts(description, unit, where):
    """Placed units of each device; a device's fingers are its total finger count."""
    counts = {}
    for name, device in description.devices.items():
        if device.fingers % unit:
            raise DescriptionError(f"{where}: device {name} has {device.fingers} fingers, not a "
                                   f"whole number of units of {unit}")
        counts[name] = device.fingers // unit
    return counts


def set_pattern(description, rows, unit):
    """Record a computed pattern; from here on a device's fingers are those of one unit."""
    description.plan["fingers"] = {name: d.fingers for name, d in description.devices.items()}
    for device in description.devices.values():
        device.fingers = unit
    description.pattern = " / ".join("".join(row) for row in rows)


def draw_rows(description, kit, sizes):
    structure = Structure(description, kit, sizes)
    if len(structure.rows) == 1:
        return draw_one_row(structure)
    if len(structure.rows) == 2:
        return draw_two_rows(structure)
    raise RowError(f"{description.name}: {len(structure.rows)} rows; the library draws one or two")
