from holquad.description import DescriptionError
from holquad.patterns import spread
from holquad.structures.rows import draw_rows, set_pattern, settings, unit_counts


def plan(description, where):
    """Reference and outputs about one centre: one row reads the same from both ends,
    and in two rows the second row is the first turned round. The reference and the
    outputs no larger than it take the places nearest the centre, and the larger
    outputs are spread over the rest. Cascodes stand in blocks at both row ends."""
    rows, unit = settings(description, where)
    reference, outputs, cascodes = members(description, where)
    counts = unit_counts(description, unit, where)

    # every device of the mirror on the reference's centroid
    mirror = {name: counts[name] for name in [reference] + outputs}
    if rows == 2:
        uneven = sorted(name for name in outputs if counts[name] % 2)
        if counts[reference] % 2:
            raise DescriptionError(f"{where}: reference {reference} has {counts[reference]} "
                                   f"units, which two rows cannot share equally")
        if uneven:
            raise DescriptionError(
                f"{where}: output {', '.join(uneven)} has an odd count of units "
                f"({', '.join(str(counts[name]) for name in uneven)}), which two rows cannot "
                f"share equally, so it cannot lie on the centroid of reference {reference}; "
                f"give it an even count or a smaller unit")
    else:
        odd = [name for name in [reference] + outputs if counts[name] % 2]
        if len(odd) > 1:
            # the reference, else the largest odd output, takes the row's centre unit
            holder = reference if reference in odd else max(odd, key=lambda n: (counts[n], n))
            refused = sorted(name for name in odd if name != holder)
            raise DescriptionError(
                f"{where}: output {', '.join(refused)} has an odd count of units "
                f"({', '.join(str(counts[name]) for name in refused)}) and cannot lie on the "
                f"centroid of reference {reference}: one row holds one unit at its centre, and "
                f"{holder} takes it; give {refused[0]} an even count or use two rows")
    middle = centred(mirror, reference, rows)

    # cascodes: each device's units in one block, half of them at each end
    left, right = [], []
    for name in cascodes:
        if counts[name] % rows:
            raise DescriptionError(f"{where}: cascode {name} has {counts[name]} units, which "
                                   f"two rows cannot share equally")
        share = counts[name] // rows
        left += [name] * ((share + 1) // 2)
        right = [name] * (share // 2) + right
    row = left + middle + right
    set_pattern(description, [row] if rows == 1 else [row, list(reversed(row))], unit)
    if not description.mirror:
        description.mirror = {"mirror": {name: [name] for name in [reference] + outputs}}


def centred(counts, reference, rows):
    """The mirror's units of one row (the first row, where there are two), its places
    filled from the centre outwards. Each place stands for a pair of units placed
    symmetrically about the array's centre: mirrored in one row, turned round into the
    second row in two."""
    small = [reference] + sorted((name for name in counts if name != reference
                                  and counts[name] <= counts[reference]), key=counts.get)
    large = {name: counts[name] // 2 for name in counts if name not in small}
    owners = [name for name in small for _ in range(counts[name] // 2)] + spread(large)

    length = sum(counts.values()) // rows
    row = [None] * length
    middle = [name for name in counts if counts[name] % 2]
    if middle:
        row[length // 2] = middle[0]
    if rows == 1:
        places = [(length // 2 - 1 - k, (length + 1) // 2 + k) for k in range(length // 2)]
    else:
        places = sorted(((j,) for j in range(length)), key=lambda p: (abs(2 * p[0] + 1 - length), p[0]))
    for owner, place in zip(owners, places):
        for j in place:
            row[j] = owner
    return row


def members(description, where):
    """Reference, outputs and cascodes. Outputs share the reference's gate, and their
    sources where the mirror sets a current (a cascode bank has its own); a cascode
    stands on the drain of one of them. The reference is a diode, alone or with its
    cascode."""
    devices = description.devices
    reference = description.plan.get("reference")
    if reference not in devices:
        raise DescriptionError(f"{where}: reference must name the mirror's diode device")
    diode = devices[reference]
    outputs = [name for name, device in devices.items() if name != reference
               and device.gate == diode.gate]
    drains = {devices[name].drain for name in [reference] + outputs}
    cascodes = [name for name, device in devices.items()
                if name != reference and name not in outputs and device.source in drains]
    others = sorted(set(devices) - {reference} - set(outputs) - set(cascodes))
    if others:
        raise DescriptionError(f"{where}: device {others[0]} is neither an output of "
                               f"reference {reference} (gate {diode.gate}) nor a cascode on one")
    if not outputs:
        raise DescriptionError(f"{where}: a mirror needs one output or more")
    stacked = [name for name in cascodes if devices[name].source == diode.drain]
    if diode.gate != diode.drain and not any(devices[name].drain == diode.gate for name in stacked):
        raise DescriptionError(f"{where}: reference {reference} is not diode connected: its "
                               f"gate {diode.gate} is neither its drain nor its cascode's")
    return reference, outputs, cascodes


def draw(description, kit, sizes):
    """The mirror, its cascodes, its dummies and its own ring."""
    return draw_rows(description, kit, sizes)
