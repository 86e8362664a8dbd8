import re

from holquad.patterns import DUMMY_UNIT, SEPARATOR_UNIT, place_rows


def logical_lines(text, where):
    """Lines of a SPICE netlist with comments dropped and continuations joined;
    a continuation before any line is refused with a ValueError."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"(?:^|\s)\$|;", line, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{where}: continuation before any line: '{raw.strip()}'")
            lines[-1] += " " + line[1:].strip()
            continue
        if line:
            lines.append(line)
    return lines


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def ports(description):
    """Gate nets in the order of the devices, then sources, drains and the body."""
    names = []
    for terminal in ("gate", "source", "drain"):
        for device in description.devices.values():
            net = getattr(device, terminal)
            if net not in names and net != description.body:
                names.append(net)
    return names + [description.body]


def write(description, kit, sizes, name=None):
    """Schematic netlist of a description at the given sizes, written from the description
    and its pattern without the drawing code: each device as the units that the pattern
    places, the end dummies, gates on the body and columns on the net of the row end
    that they continue, as one device for each such net, and the separators, gates on
    the body between two nets of the row, as one device for each pair of nets."""
    name = name or description.name
    model = kit.models[description.kind]
    fingers_key, unit = kit.netlist["fingers"], kit.netlist["unit"]
    size = sizes[next(iter(description.devices.values())).size]
    length = f"l={number(size['length'])}{unit}"
    lines = [f"* {name}, written by holquad.netlist from {description.source_path or 'a description'}",
             f".subckt {name} {' '.join(ports(description))}"]
    body = description.body
    for device in description.devices.values():
        width = sizes[device.size]["finger_width"] * device.fingers
        for k in range(description.units[device.name]):
            lines.append(f"XM{device.name}{k + 1} {device.drain} {device.gate} {device.source} {body} "
                         f"{model} w={number(width)}{unit} {length} {fingers_key}={device.fingers}")

    # end dummies, by the net that they sit on
    dummies = {}
    rows, _ = place_rows(description)
    for row in rows:
        for end in (row[0], row[-1]):
            if end.name == DUMMY_UNIT:
                dummies[end.nets[0]] = dummies.get(end.nets[0], 0) + end.fingers
    for k, (net, fingers) in enumerate(dummies.items()):
        label = "XME" if len(dummies) == 1 else f"XME{k + 1}"
        lines.append(f"{label} {net} {body} {net} {body} {model} "
                     f"w={number(size['finger_width'] * fingers)}{unit} {length} "
                     f"{fingers_key}={fingers}")

    # separators, by the pair of nets on either side of each finger
    separators = {}
    for row in rows:
        for item in row:
            if item.name == SEPARATOR_UNIT:
                for left, right in zip(item.nets, item.nets[1:]):
                    key = tuple(sorted((left, right)))
                    separators[key] = separators.get(key, 0) + 1
    for k, ((left, right), fingers) in enumerate(sorted(separators.items())):
        lines.append(f"XMSEP{k + 1} {left} {body} {right} {body} {model} "
                     f"w={number(size['finger_width'] * fingers)}{unit} {length} "
                     f"{fingers_key}={fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
