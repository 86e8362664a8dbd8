import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as kdb

from holquad import kits
from holquad.description import DescriptionError, load


class CentroidError(Exception):
    pass


@dataclass
class Finger:
    box: kdb.Box
    x: Fraction
    y: Fraction
    length: Fraction
    width: Fraction
    gate: str
    diffusion: tuple
    island: int
    sa: Fraction
    sb: Fraction
    devices: set = field(default_factory=set)
    dummy: bool = False

    def place(self):
        return f"({float(self.x):.4f}, {float(self.y):.4f}) um"

    def edge_index(self):
        return 1 / (self.sa + self.length / 2) + 1 / (self.sb + self.length / 2)


def connectivity(layout, top, kit):
    """Nets of poly, diffusion (active and tap less poly, so the substrate and n-well
    tap rings of both kits too), the contact levels, metal1, via1 and metal2, named by
    the metal1 and metal2 labels. Returns the extracted LayoutToNetlist with its poly
    and diffusion layers."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

    def layer(key, text=False):
        index = layout.layer(*kit.layers[key])
        return l2n.make_text_layer(index, key) if text else l2n.make_layer(index, key)

    poly = layer("poly")
    diffusion = layer("active")
    if kit.layers["tap"] != kit.layers["active"]:
        diffusion = diffusion + layer("tap")
    diffusion = diffusion - poly
    l2n.register(diffusion, "diffusion")
    below, landings = [poly, diffusion], {}
    for cut, land in kit.contact_levels:
        cut_layer, landings[land] = layer(cut), layer(land)
        for item in below:
            l2n.connect(item, cut_layer)
        l2n.connect(cut_layer, landings[land])
        below = [landings[land]]
    metal1 = landings["metal1"]
    via1, metal2 = layer("via1"), layer("metal2")
    for item in (poly, diffusion, via1, metal2, *landings.values()):
        l2n.connect(item)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    for metal, shapes in (("metal1", metal1), ("metal2", metal2)):
        l2n.connect(shapes, layer(f"{metal}.text", text=True))
    l2n.extract_netlist()
    return l2n, poly, diffusion


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).removesuffix(" in Layout.read")
        raise CentroidError(f"{path}: not a readable layout ({reason})") from None
    top = layout.cell(name)
    if top is None:
        cells = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise CentroidError(f"{path}: no cell '{name}' (cells: {cells})")
    top.flatten(True)
    return layout, top


def net_name(net):
    return net.name or net.expanded_name()


def extract(layout, top, kit, kind="nmos"):
    """Every gate of one kind with its nets, its diffusion island and its distances to
    the island ends, sorted by row and then by x. An n-channel gate is poly over active
    outside the n-well, a p-channel gate is poly over active inside it."""
    um = Fraction(repr(layout.dbu))

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers[key])))

    islands = list(region("active").merged().each())
    gates = region("poly") & region("active")
    if kind == "pmos":
        gates, where = gates & region("nwell"), "inside"
    else:
        gates, where = gates - region("nwell"), "outside"
    gates = gates.merged()
    if gates.is_empty():
        raise CentroidError(f"cell '{top.name}' holds no gate (poly over active {where} "
                            f"the n-well)")
    l2n, poly, diffusion = connectivity(layout, top, kit)

    fingers = []
    for gate in gates.each():
        box = gate.bbox()
        x, y = (box.left + box.right) * um / 2, (box.bottom + box.top) * um / 2
        where = f"({float(x):.4f}, {float(y):.4f}) um"
        if not gate.is_box():
            raise CentroidError(f"gate at {where} is not a rectangle; the check reads straight "
                                f"vertical gates only")
        middle = (box.bottom + box.top) // 2
        centre = kdb.Point((box.left + box.right) // 2, middle)
        gate_net = l2n.probe_net(poly, centre)
        sides = [l2n.probe_net(diffusion, kdb.Point(edge, middle))
                 for edge in (box.left - 1, box.right + 1)]
        if gate_net is None or None in sides:
            raise CentroidError(f"gate at {where} lacks diffusion on one side; the check reads "
                                f"straight vertical gates only")
        island = next(k for k, polygon in enumerate(islands) if polygon.inside(centre))

        # the island's extent along the gate's middle line
        bounds = islands[island].bbox()
        line = kdb.Region(islands[island]) & kdb.Region(
            kdb.Box(bounds.left, middle, bounds.right, middle + 1))
        span = next(piece.bbox() for piece in line.merged().each()
                    if piece.bbox().left <= box.left and box.right <= piece.bbox().right)
        fingers.append(Finger(
            box=box, x=x, y=y, length=box.width() * um, width=box.height() * um,
            gate=net_name(gate_net), diffusion=tuple(net_name(net) for net in sides),
            island=island, sa=(box.left - span.left) * um, sb=(span.right - box.right) * um))
    fingers.sort(key=lambda finger: (finger.y, finger.x))
    return fingers, [island.bbox() for island in islands]


def classify(fingers, description):
    for finger in fingers:
        finger.devices = {device.name for device in description.devices.values()
                          if finger.gate == device.gate
                          and set(finger.diffusion) == {device.drain, device.source}}
        finger.dummy = not finger.devices and finger.gate == description.body


def figures(members):
    """Gate-width weighted centroid and second moment, and the mean edge index."""
    weight = sum(finger.width for finger in members)
    x = sum(finger.width * finger.x for finger in members) / weight
    y = sum(finger.width * finger.y for finger in members) / weight
    moment = sum(finger.width * ((finger.x - x) ** 2 + (finger.y - y) ** 2)
                 for finger in members) / weight
    edge = sum(finger.edge_index() for finger in members) / len(members)
    return {"fingers": len(members), "width": weight, "x": x, "y": y,
            "moment": moment, "edge": edge}


def check_group(group, sets, kind, fingers, islands, half_pitch):
    """Figures of every set of one group and the group's failures, one line each. The
    sets of a matched group must be of equal size, those of a mirror group may differ,
    and every group must have one centroid and form one array."""
    members = {name: [] for name in sets}
    failures = []
    for finger in fingers:
        owners = [name for name, devices in sets.items() if finger.devices & set(devices)]
        if len(owners) > 1:
            failures.append(f"centroid.{group} ({', '.join(owners)}): finger at {finger.place()} "
                            f"matches devices of more than one set")
        elif owners:
            members[owners[0]].append(finger)

    results = {}
    for name, chosen in members.items():
        if not chosen:
            failures.append(f"centroid.{group}.{name}: the set holds no finger "
                            f"(devices {', '.join(sets[name])})")
            continue
        results[name] = figures(chosen)

    # sizes and centroids, set against set
    for first, second in combinations(results, 2):
        a, b = results[first], results[second]
        pair = f"centroid.{group} ({first}, {second})"
        if kind == "matched" and a["fingers"] != b["fingers"]:
            failures.append(f"{pair}: {a['fingers']} against {b['fingers']} fingers")
        if kind == "matched" and a["width"] != b["width"]:
            failures.append(f"{pair}: total gate width {float(a['width']):.4f} against "
                            f"{float(b['width']):.4f} um")
        for axis in ("x", "y"):
            apart = abs(a[axis] - b[axis])
            if apart >= half_pitch:
                failures.append(f"{pair}: centroids {float(apart):.4f} um apart in {axis}, "
                                f"half the placement pitch is {float(half_pitch):.4f} um")

    chosen = [finger for fingers_of in members.values() for finger in fingers_of]
    if chosen:
        failures += check_array(group, members, chosen, fingers, islands)
    return results, failures


def check_array(group, members, chosen, fingers, islands):
    """One island a row, a dummy at both ends of each, and no foreign gate inside. A
    dummy is a gate on the body that belongs to no device: the end dummies and the
    separators that a pair or a mirror puts between units that share no column."""
    failures = []
    owner = {id(finger): name for name, fingers_of in members.items() for finger in fingers_of}

    def sets_of(selection):
        return ", ".join(sorted({owner[id(finger)] for finger in selection if id(finger) in owner}))

    # rows: islands with the group's fingers whose y extents overlap
    held = sorted({finger.island for finger in chosen}, key=lambda island: islands[island].bottom)
    rows = []
    for island in held:
        bottom, top = islands[island].bottom, islands[island].top
        if rows and bottom < rows[-1]["top"]:
            rows[-1]["islands"].append(island)
            rows[-1]["top"] = max(rows[-1]["top"], top)
        else:
            rows.append({"islands": [island], "top": top})
    for row in rows:
        if len(row["islands"]) > 1:
            inside = [f for f in chosen if f.island in row["islands"]]
            low = min(f.y - f.width / 2 for f in inside)
            high = max(f.y + f.width / 2 for f in inside)
            failures.append(f"centroid.{group} ({sets_of(inside)}): not one array, "
                            f"{len(row['islands'])} diffusion islands hold the group's fingers "
                            f"in the row from y {float(low):.4f} to {float(high):.4f} um")

    for island in held:
        row = sorted((f for f in fingers if f.island == island), key=lambda f: f.x)
        for end, finger in (("left", row[0]), ("right", row[-1])):
            if not finger.dummy:
                failures.append(f"centroid.{group} ({sets_of(row)}): no dummy gate at the {end} "
                                f"end of the island, whose {end} gate at {finger.place()} is on "
                                f"{finger.gate}")

    # foreign gates inside the group's box
    box = kdb.Box()
    for finger in chosen:
        box += finger.box
    for finger in fingers:
        if id(finger) in owner or finger.dummy:
            continue
        centre = kdb.Point((finger.box.left + finger.box.right) // 2,
                           (finger.box.bottom + finger.box.top) // 2)
        if box.contains(centre):
            failures.append(f"centroid.{group} ({sets_of(chosen)}): foreign gate at "
                            f"{finger.place()} on {finger.gate} between "
                            f"{' and '.join(finger.diffusion)} inside the group's box")
    return failures


def report(gds, kit_name, description_path, cell=None):
    """Printed lines and failure lines of every matched and mirror group, read from the
    gates of the description's kind; raises CentroidError on an input that cannot be
    read."""
    try:
        kit = kits.load(kit_name)
        description = load(description_path)
    except (kits.UnknownKitError, DescriptionError) as error:
        raise CentroidError(str(error)) from None
    groups = description.groups()
    if not groups:
        raise CentroidError(f"{description_path}: no matched or mirror group")
    layout, top = read_cell(gds, cell or description.name)
    fingers, islands = extract(layout, top, kit, description.kind)
    classify(fingers, description)
    half_pitch = Fraction(kit.placement_pitch, 2) * Fraction(repr(kit.dbu_um))

    lines, failures = [], []
    for group, sets, kind in groups:
        results, found = check_group(group, sets, kind, fingers, islands, half_pitch)
        lines.append(f"centroid.{group}.kind = {kind}")
        for name in sets:
            lines.append(f"centroid.{group}.{name}.fingers = {results.get(name, {}).get('fingers', 0)}")
            if name not in results:
                continue
            values = results[name]
            for label, key in (("x_um", "x"), ("y_um", "y"), ("second_moment_um2", "moment"),
                               ("edge_index_per_um", "edge")):
                lines.append(f"centroid.{group}.{name}.{label} = {float(values[key]):.4f}")
        lines.append(f"centroid.{group} = {'fail' if found else 'pass'}")
        failures += found
    return lines, failures


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(
        prog="centroid",
        description="Centroid report of every matched and mirror group of a description, "
                    "read from the gates of a layout: n-channel gates outside the n-well, or "
                    "p-channel gates inside it where the description's devices are pmos. "
                    "The centroids of the sets of every group must lie less than half a "
                    "placement pitch apart in x and in y, and the group must form one array: "
                    "one diffusion island a row, a dummy gate (a gate on the body of no "
                    "device, an end dummy or a separator) at both ends of each island and no "
                    "gate of another device inside the group's box. The sets of a matched group must also be equal "
                    "in fingers and total gate width, while those of a mirror group (a "
                    "reference and its outputs) may differ in both. Exits 1 when a group "
                    "fails and 2 on an input that cannot be read.")
    parser.add_argument("gds", help="layout (GDS)")
    parser.add_argument("--kit", required=True, help=f"kit ({', '.join(kits.KNOWN_KITS)})")
    parser.add_argument("--description", required=True, help="layout description (TOML)")
    parser.add_argument("--cell", help="cell to read (default: the description's name)")
    options = parser.parse_args(argv)

    try:
        lines, failures = report(options.gds, options.kit, options.description, options.cell)
    except CentroidError as error:
        print(f"centroid: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
