from dataclasses import dataclass
from fractions import Fraction

DUMMY_UNIT = "end"
SEPARATOR_UNIT = "sep"
DUMMIES = (DUMMY_UNIT, SEPARATOR_UNIT)


class RowError(ValueError):
    pass


@dataclass
class Unit:
    name: str
    fingers: int
    nets: list
    flipped: bool = False
    column: int = 0
    segment: int = 0
    size: str = ""


def device_columns(device, flipped):
    """Net of each column of a unit, left to right: sources on even columns from the
    source end, so a unit of odd fingers has its source at one end and its drain at
    the other."""
    nets = [device.source if k % 2 == 0 else device.drain for k in range(device.fingers + 1)]
    return nets[::-1] if flipped else nets


def separator(description, left, right):
    """Two dummy fingers between units that end on different nets, their middle column
    on the body."""
    return Unit(SEPARATOR_UNIT, 2, [left, description.body, right])


def orient_row(description, letters, number):
    """Units of one row, each turned so that it shares its end columns with its
    neighbours, the first one unturned where the row allows. A pair or a mirror puts
    a separator between units that share no column; a quad refuses them."""
    devices = description.devices
    separate = description.structure != "quad"
    failure = None
    for first_flip in (False, True):
        units = []
        for k, letter in enumerate(letters):
            device = devices[letter]
            for flip in ([first_flip] if k == 0 else [False, True]):
                nets = device_columns(device, flip)
                if not units or units[-1].nets[-1] == nets[0]:
                    units.append(Unit(letter, device.fingers, nets, flip))
                    break
            else:
                if separate:
                    nets = device_columns(device, False)
                    units.append(separator(description, units[-1].nets[-1], nets[0]))
                    units.append(Unit(letter, device.fingers, nets, False))
                    continue
                failure = (f"{description.name}: row {number} cannot share a column between "
                           f"units {units[-1].name} and {letter}: {units[-1].name} ends on "
                           f"{units[-1].nets[-1]}, {letter} has {device.source} and "
                           f"{device.drain} at its ends")
                break
        else:
            return units
    raise RowError(failure)


def segments(description, letters):
    """Runs of a row's letters whose devices share one size; each is drawn as an array
    of its own."""
    runs = []
    for letter in letters:
        if runs and description.devices[runs[-1][-1]].size == description.devices[letter].size:
            runs[-1].append(letter)
        else:
            runs.append([letter])
    return runs


def place_rows(description):
    """Rows of units with their end dummies and first columns, checked for a common
    centroid of every matched and mirror group. A row whose devices differ in size
    holds one array (segment) for each run of one size, each with its end dummies."""
    rows = []
    for number, letters in enumerate(description.rows, 1):
        units = []
        for segment, run in enumerate(segments(description, letters)):
            part = orient_row(description, run, number)
            if description.dummies:
                count = description.dummies
                part = [Unit(DUMMY_UNIT, count, [part[0].nets[0]] * (count + 1))] + part + \
                       [Unit(DUMMY_UNIT, count, [part[-1].nets[-1]] * (count + 1))]
            for unit in part:
                unit.segment, unit.size = segment, description.devices[run[0]].size
            units += part
        column = 0
        for unit in units:
            unit.column = column
            column += unit.fingers
        rows.append(units)

    if len({row[-1].column + row[-1].fingers for row in rows}) > 1:
        raise RowError(f"{description.name}: the rows of pattern '{description.pattern}' differ "
                       f"in finger count, so their columns cannot line up")
    for group, sets in {**description.match, **description.mirror}.items():
        held = {unit.segment for row in rows for unit in row
                if any(unit.name in members for members in sets.values())}
        if len(held) > 1:
            raise RowError(f"{description.name}: group '{group}' holds devices of more than one "
                           f"size, which one row draws as separate arrays")
    report = centroids([[unit.name for unit in row] for row in rows],
                       {unit.name: unit.fingers for row in rows for unit in row},
                       {**description.match, **description.mirror})
    for group, sets in report["sets"].items():
        if len(set(sets.values())) > 1:
            kind = "mirror" if group in description.mirror else "matched"
            raise RowError(f"{description.name}: pattern '{description.pattern}' gives {kind} "
                           f"group '{group}' no common centroid: " + ", ".join(
                               f"{name} at ({float(x):.2f}, {float(y):.2f})"
                               for name, (x, y) in sets.items()))
    return rows, report


def centroids(rows, fingers, match):
    """Centroid of every device and matched set as (x, y): x in finger pitches from the
    first column of its row, y in rows from the first row. Units of one device are
    weighted by their fingers."""
    positions = {}
    for y, row in enumerate(rows):
        column = 0
        for name in row:
            positions.setdefault(name, []).append((column, fingers[name], y))
            column += fingers[name]

    def centroid(names):
        places = [place for name in names for place in positions[name]]
        weight = sum(count for _, count, _ in places)
        x = sum(Fraction(start * 2 + count, 2) * count for start, count, _ in places) / weight
        y = sum(Fraction(row * count) for _, count, row in places) / weight
        return x, y

    devices = {name: centroid([name]) for name in positions}
    sets = {group: {name: centroid(members) for name, members in members_of.items()}
            for group, members_of in match.items()}
    return {"columns": [sum(fingers[name] for name in row) for row in rows],
            "devices": devices, "sets": sets}


def spread(counts):
    """Names in an order that spreads the units of each evenly, the first names of
    counts winning ties."""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    order = []
    for k in range(total):
        name = max(counts, key=lambda n: Fraction(counts[n] * (k + 1), total) - placed[n])
        placed[name] += 1
        order.append(name)
    return order


def symmetric_row(counts):
    """A row that reads the same from both ends, with the units of each name spread over
    it; None where more than one name has an odd count."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        return None
    outward = spread({name: count // 2 for name, count in counts.items() if count // 2})
    return list(reversed(outward)) + odd + outward
