from holquad.description import DescriptionError
from holquad.patterns import spread, symmetric_row
from holquad.structures.rows import draw_rows, set_pattern, settings, unit_counts


def plan(description, where):
    """Pair units interleaved about one centre (ABBA in one row, AB over BA or ABBA
    over BAAB in two), with the tail's units, where listed, at both row ends."""
    rows, unit = settings(description, where)
    first, second, tail = members(description, where)
    counts = unit_counts(description, unit, where)
    if counts[first] % 2:
        raise DescriptionError(
            f"{where}: each device of the pair needs an even number of units to share one "
            f"centroid ({first} has {counts[first]} of {unit} fingers)")

    row = symmetric_row({first: counts[first] // rows, second: counts[second] // rows})
    if row is None:
        row = spread({first: counts[first] // rows, second: counts[second] // rows})
    # the second row swaps the devices, so that both have the same places and ends
    swapped = [{first: second, second: first}[name] for name in row]
    if tail:
        if counts[tail] % (2 * rows):
            raise DescriptionError(f"{where}: tail {tail} needs its units in equal halves at "
                                   f"both ends of every row ({counts[tail]} units)")
        ends = [tail] * (counts[tail] // (2 * rows))
        row, swapped = ends + row + ends, ends + swapped + ends
    pattern = [row] if rows == 1 else [row, swapped]
    set_pattern(description, pattern, unit)
    if not description.match:
        description.match = {"pair": {first: [first], second: [second]}}


def members(description, where):
    """The two devices of the pair and the tail, checked against each other."""
    pair = description.plan.get("pair")
    devices = description.devices
    if not isinstance(pair, list) or len(pair) != 2 or not all(name in devices for name in pair):
        raise DescriptionError(f"{where}: pair must name the two devices of the pair")
    first, second = (devices[name] for name in pair)
    tail = description.plan.get("tail")
    if tail is not None and tail not in devices:
        raise DescriptionError(f"{where}: tail names device '{tail}', which is not defined")
    others = sorted(set(devices) - set(pair) - {tail})
    if others:
        raise DescriptionError(f"{where}: a pair holds its two devices and a tail, not "
                               f"{', '.join(others)}")

    if first.size != second.size or first.fingers != second.fingers:
        raise DescriptionError(
            f"{where}: the devices of the pair differ in size: {first.name} is {first.size} "
            f"with {first.fingers} fingers, {second.name} is {second.size} with "
            f"{second.fingers} fingers")
    for terminal in ("gate", "drain"):
        if getattr(first, terminal) == getattr(second, terminal):
            raise DescriptionError(f"{where}: both devices of the pair have their {terminal} on "
                                   f"{getattr(first, terminal)}")
    if tail is not None:
        if first.source != second.source:
            raise DescriptionError(f"{where}: a tail feeds a shared source; the pair has "
                                   f"{first.source} and {second.source}")
        if devices[tail].drain != first.source:
            raise DescriptionError(f"{where}: tail {tail} drains into {devices[tail].drain}, "
                                   f"not the pair's source {first.source}")
    return first.name, second.name, tail


def draw(description, kit, sizes):
    """The pair, its dummies and its own ring."""
    return draw_rows(description, kit, sizes)
