from fractions import Fraction


def row_centroids(row, fingers, match):
    """Centroid of every device and matched group along a row, in finger pitches,
    counted from the first column of the row."""
    positions = {}
    column = 0
    for name in row:
        positions.setdefault(name, []).append((column, fingers[name]))
        column += fingers[name]

    def centroid(names):
        weight = sum(count for name in names for _, count in positions[name])
        moment = sum(Fraction(start * 2 + count, 2) * count
                     for name in names for start, count in positions[name])
        return moment / weight

    devices = {name: centroid([name]) for name in positions}
    groups = {group: centroid(members) for group, members in match.items()}
    return {"columns": column, "devices": devices, "groups": groups}
