def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def ports(description):
    """Gate nets in the order of the devices, then drains, the source and the body."""
    names = []
    for terminal in ("gate", "drain", "source"):
        for device in description.devices.values():
            net = getattr(device, terminal)
            if net not in names and net != description.body:
                names.append(net)
    return names + [description.body]


def write(description, kit, sizes, name=None):
    """Schematic netlist of a row description at the given sizes, written from the
    description alone: each device as the units that the pattern places, and the end
    dummies as one device with their gates on the body and their columns on the source."""
    name = name or description.name
    model = kit.models["nmos"]
    fingers_key, unit = kit.netlist["fingers"], kit.netlist["unit"]
    lines = [f"* {name}, written by holquad.netlist from {description.source_path or 'a description'}",
             f".subckt {name} {' '.join(ports(description))}"]
    body = description.body
    for device in description.devices.values():
        size = sizes[device.size]
        width = size["finger_width"] * device.fingers
        for k in range(description.units[device.name]):
            lines.append(f"XM{device.name}{k + 1} {device.drain} {device.gate} {device.source} {body} "
                         f"{model} w={number(width)}{unit} l={number(size['length'])}{unit} "
                         f"{fingers_key}={device.fingers}")
    if description.dummies:
        size = sizes[next(iter(description.devices.values())).size]
        source = next(iter(description.devices.values())).source
        fingers = 2 * description.dummies
        lines.append(f"XME {source} {body} {source} {body} {model} "
                     f"w={number(size['finger_width'] * fingers)}{unit} "
                     f"l={number(size['length'])}{unit} {fingers_key}={fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
