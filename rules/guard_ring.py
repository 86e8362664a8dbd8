import argparse
import fnmatch
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from holquad import kits
from holquad.netlist import logical_lines

RULE = "guard_ring"
GDS_MAGIC = b"\x00\x06\x00\x02"
OASIS_MAGIC = b"%SEMI-OASIS\r\n"

# one missing contact in a minimum-pitch row is tolerated, two are not
MAX_CONTACT_GAP_UM = 0.6

# transistor kinds and the words of their findings
KINDS = ("nmos", "pmos")
TAP_NAME = {"nmos": "substrate tap", "pmos": "n-well tap"}
OTHER_GATES = {"nmos": "inside nwell", "pmos": "outside nwell"}

# result lines of the rule itself, beside the lines of each group
RESULT_LINES = ("gates", "rings")
GROUP_NAME = re.compile(r"[A-Za-z0-9_-]+")


class RuleError(Exception):
    def __init__(self, message):
        if "guard ring" not in message:
            message = f"guard ring: {message}"
        super().__init__(message)



def load_kit(name):
    try:
        kit = kits.load(name)
    except kits.UnknownKitError as error:
        raise RuleError(f"guard ring: {error}") from None
    check_kit(kit)
    return kit


def check_kit(kit):
    """Refuse a kit module whose implant names are missing or point at no layer of its
    table. A layer missing from the table reads as an empty region and would pass."""
    keys = ["active", "tap", "poly", "nwell"]
    keys += [key for level in kit.contact_levels for key in level]
    for attribute in ("tap_implant", "pmos_implant", "well_tap_implant"):
        if not hasattr(kit, attribute):
            raise RuleError(f"guard ring: kit {kit.name} does not name its {attribute}")
        value = getattr(kit, attribute)
        if value is not None or attribute != "well_tap_implant":
            keys.append(value)
    missing = [str(key) for key in keys if key not in kit.layers]
    if missing:
        raise RuleError(f"guard ring: kit {kit.name}: no layer {', '.join(missing)} "
                        f"in its layer table")


@dataclass
class Group:
    name: str
    devices: list
    gates: int = 0
    kind: str = ""


def load_config(path, cell):
    """The groups that must have a ring in `cell`, from the rule's own configuration."""
    path = Path(path)
    where = f"guard ring configuration {path}"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RuleError(f"{where}: {error.strerror or error}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"{where}: garbled: {error}") from None
    if cell not in data:
        known = ", ".join(sorted(data)) or "none"
        raise RuleError(f"{where}: no entry for cell '{cell}' (cells configured: {known}); "
                        f"add [{cell}] with its groups")
    table = data[cell]
    groups = table.get("groups") if isinstance(table, dict) else None
    if not isinstance(groups, list) or not groups:
        raise RuleError(f"{where}: [{cell}] needs a non-empty list 'groups'")
    result = []
    for k, entry in enumerate(groups):
        if not isinstance(entry, dict):
            raise RuleError(f"{where}: [{cell}] group {k + 1} is not a table")
        name, devices = entry.get("name"), entry.get("devices")
        if not isinstance(name, str) or not name:
            raise RuleError(f"{where}: [{cell}] group {k + 1} needs a 'name'")
        if name in RESULT_LINES:
            raise RuleError(f"{where}: [{cell}] group '{name}' has the name of the rule's own "
                            f"result line {RULE}.{cell}.{name}; rename the group")
        if not GROUP_NAME.fullmatch(name):
            raise RuleError(f"{where}: [{cell}] group '{name}' may hold only letters, digits, "
                            f"'_' and '-', because it names the result line {RULE}.{cell}.NAME")
        if (not isinstance(devices, list) or not devices
                or not all(isinstance(d, str) and d for d in devices)):
            raise RuleError(f"{where}: [{cell}] group '{name}' needs a non-empty list "
                            f"of instance names or patterns of them (XM*) 'devices'")
        if any(g.name == name for g in result):
            raise RuleError(f"{where}: [{cell}] group '{name}' is named twice")
        result.append(Group(name, list(devices)))
    return result



@dataclass
class Instance:
    name: str
    model: str
    gates: int
    kind: str = ""


def _count(value, key, instance, where):
    try:
        number = float(value)
    except ValueError:
        raise RuleError(f"guard ring: schematic {where}: instance {instance} has "
                        f"{key}={value}, not a number (garbled or unresolved parameter)") from None
    if number != int(number) or number < 1:
        raise RuleError(f"guard ring: schematic {where}: instance {instance} has "
                        f"{key}={value}, not a positive whole count")
    return int(number)


def parse_schematic(text, cell, where="schematic"):
    """Instances (name -> Instance) of subcircuit `cell`, or of the whole deck when it
    defines no subcircuit. X and M lines only; the model is the last word before the
    parameters. ng (else nf) defaults to 1, m to 1."""
    try:
        lines = logical_lines(text, f"guard ring: schematic {where}")
    except ValueError as error:
        raise RuleError(str(error)) from None
    subckts = [line.split()[1].lower() for line in lines
               if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if subckts and cell.lower() not in subckts:
        raise RuleError(f"guard ring: schematic {where}: no .subckt {cell} "
                        f"(subcircuits: {', '.join(subckts)})")
    inside = not subckts
    instances = {}
    for line in lines:
        low = line.lower()
        words = low.split()
        if low.startswith(".subckt"):
            inside = len(words) > 1 and words[1] == cell.lower()
            continue
        if low.startswith(".ends"):
            inside = not subckts
            continue
        if not inside or line[0].upper() not in "XM":
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) < 2:
            raise RuleError(f"guard ring: schematic {where}: garbled instance line '{line}'")
        name = words[0]
        finger_key = "ng" if "ng" in params else "nf"
        fingers = params.get(finger_key, "1")
        gates = _count(fingers, finger_key, name, where) * _count(params.get("m", "1"), "m", name, where)
        if name.upper() in instances:
            raise RuleError(f"guard ring: schematic {where}: instance {name} defined twice")
        instances[name.upper()] = Instance(name, positional[-1].lower(), gates)
    return instances


def read_schematic(path, cell, kit):
    """Transistors of the kit (kit.models['nmos'] and kit.models['pmos']) in subcircuit
    `cell`, each with its kind."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"guard ring: schematic {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise RuleError(f"guard ring: schematic {path}: garbled, not a text netlist") from None
    instances = parse_schematic(text, cell, str(path))
    kinds = {kit.models[kind].lower(): kind for kind in KINDS}
    devices = {}
    for key, item in instances.items():
        if item.model in kinds:
            item.kind = kinds[item.model]
            devices[key] = item
    if not devices:
        raise RuleError(f"guard ring: schematic {path}: no {kit.models['nmos']} or "
                        f"{kit.models['pmos']} instance in cell {cell} (garbled, or a "
                        f"schematic of another kit)")
    return devices


def group_gates(groups, devices, schematic, kit):
    """Fill each group's kind and expected gate count, a pattern (XM*) standing for every
    instance whose name it matches; a fault for a device not in the schematic, a pattern
    that matches none, a device in two groups and a group of both kinds."""
    faults = []
    owner = {}
    for group in groups:
        group.gates, group.kind = 0, ""
        named = []
        for entry in group.devices:
            if not any(mark in entry for mark in "*?["):
                named.append(entry)
                continue
            found = sorted(key for key in devices if fnmatch.fnmatchcase(key, entry.upper()))
            if not found:
                faults.append(f"guard ring: group '{group.name}' names {entry}, which matches "
                              f"no instance of schematic {schematic}")
            named += found
        for device in named:
            if device.upper() in owner and owner[device.upper()] != group.name:
                faults.append(f"guard ring: device {device} is in groups "
                              f"'{owner[device.upper()]}' and '{group.name}'; one guard ring each")
            owner[device.upper()] = group.name
        named = list(dict.fromkeys(named))
        if not named:
            continue
        missing = [d for d in named if d.upper() not in devices]
        if missing:
            faults.append(f"guard ring: group '{group.name}' names {', '.join(missing)}, "
                          f"not a {kit.models['nmos']} or {kit.models['pmos']} instance of "
                          f"schematic {schematic}")
            continue
        kinds = {kind: [d for d in named if devices[d.upper()].kind == kind]
                 for kind in KINDS}
        if all(kinds.values()):
            faults.append(f"guard ring: group '{group.name}' holds n-channel "
                          f"({', '.join(kinds['nmos'])}) and p-channel "
                          f"({', '.join(kinds['pmos'])}) devices; a substrate-tap ring and an "
                          f"n-well tap ring serve one kind each, so split the group")
            continue
        group.kind = next(kind for kind in KINDS if kinds[kind])
        group.gates = sum(devices[d.upper()].gates for d in named)
    return faults



def read_layout(path, cell):
    """(layout, cell) of a GDS (or OASIS) file; RuleError when missing, garbled or cell-less."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(len(OASIS_MAGIC))
    except OSError as error:
        raise RuleError(f"guard ring: GDS {path}: {error.strerror or error}") from None
    if not (head.startswith(GDS_MAGIC) or head.startswith(OASIS_MAGIC)):
        raise RuleError(f"guard ring: GDS {path}: garbled, not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        text = str(error).split(" in Layout.read")[0]
        raise RuleError(f"guard ring: GDS {path}: garbled or truncated: {text}") from None
    tops = [c.name for c in layout.top_cells()]
    if not tops:
        raise RuleError(f"guard ring: GDS {path}: no top cell")
    top = layout.cell(cell)
    if top is None:
        raise RuleError(f"guard ring: GDS {path}: no cell '{cell}' (top cells: {', '.join(tops)})")
    return layout, top


def layer_region(layout, cell, kit, key):
    if key not in kit.layers:
        return kdb.Region()
    index = layout.find_layer(kdb.LayerInfo(*kit.layers[key]))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def find_gates(layout, cell, kit):
    """Gates by kind, merged, one polygon per finger: NMOS outside nwell, PMOS inside."""
    active = layer_region(layout, cell, kit, "active")
    poly = layer_region(layout, cell, kit, "poly")
    nwell = layer_region(layout, cell, kit, "nwell")
    gates = (active & poly).merged()
    return {"nmos": (gates - nwell).merged(), "pmos": (gates & nwell).merged()}


@dataclass
class Ring:
    hole: kdb.Polygon
    area: int
    band: kdb.Polygon | None = None
    gates: int = 0
    foreign: int = 0
    group: str = ""

    def box_um(self, dbu):
        box = self.hole.bbox()
        return ",".join(f"{v * dbu:.3f}" for v in (box.left, box.bottom, box.right, box.top))


def tap_region(layout, cell, kit, kind):
    """The substrate tap for NMOS (tap AND tap implant, outside nwell, where the same
    layers make p-channel diffusion), or the n-well tap for PMOS (tap inside nwell, under
    the kit's n implant where it has one, never under the p-channel implant)."""
    if kind == "nmos":
        return ((layer_region(layout, cell, kit, "tap")
                 & layer_region(layout, cell, kit, kit.tap_implant))
                - layer_region(layout, cell, kit, "nwell")).merged()
    taps = layer_region(layout, cell, kit, "tap") & layer_region(layout, cell, kit, "nwell")
    if kit.well_tap_implant:
        taps &= layer_region(layout, cell, kit, kit.well_tap_implant)
    return (taps - layer_region(layout, cell, kit, kit.pmos_implant)).merged()


def find_rings(layout, cell, kit, kind="nmos"):
    """Every hole of the merged tap region of a kind as a Ring."""
    taps = tap_region(layout, cell, kit, kind)
    rings = []
    for polygon in taps.each():
        for k in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(k)))
            rings.append(Ring(hole, hole.area(), polygon))
    return rings


def _encloses(region, hole):
    inner = kdb.Region(hole)
    for polygon in region.merged().each():
        for k in range(polygon.holes()):
            if not inner.inside(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(k))))).is_empty():
                return True
    return False


def open_stretches(layout, cell, kit, ring, group):
    """Faults where the tap diffusion of a ring is closed but a landing layer of one of
    the kit's contact levels is not, or where the ring runs longer than
    MAX_CONTACT_GAP_UM without a cut of one of those levels."""
    band = kdb.Region(ring.band)
    half_gap = int(round(MAX_CONTACT_GAP_UM / layout.dbu / 2))
    faults = []
    for cut, land in kit.contact_levels:
        landing = layer_region(layout, cell, kit, land) & band
        cuts = (layer_region(layout, cell, kit, cut) & band).sized(half_gap) & band
        if not _encloses(landing, ring.hole):
            faults.append(f"guard ring: group '{group}': its ring is open in {land}")
        if not _encloses(cuts, ring.hole):
            faults.append(f"guard ring: group '{group}': its ring runs more than "
                          f"{MAX_CONTACT_GAP_UM} um without a contact ({cut})")
    return faults


def fill_rings(rings, gates, foreign):
    """Give every gate to the least-area ring that holds it (its innermost ring).
    Returns the rings sorted by area, smallest first."""
    rings = sorted(rings, key=lambda r: (r.area, r.hole.bbox().left, r.hole.bbox().bottom))
    left, left_foreign = gates.dup(), foreign.dup()
    for ring in rings:
        area = kdb.Region(ring.hole)
        held = left.inside(area)
        held_foreign = left_foreign.inside(area)
        ring.gates, ring.foreign = held.count(), held_foreign.count()
        left = left.not_inside(area)
        left_foreign = left_foreign.not_inside(area)
    return rings


def missing_ring(name):
    # the removed_guard_ring fault of signoff expects this phrase, so no other fault may hold it
    return f"group '{name}' has no guard ring"


def assign(groups, rings, outside=0, kind="nmos"):
    """Give each group of a kind an innermost ring of that kind's tap holding exactly its
    gate count and no gate of the other kind. outside is the number of gates in no ring.
    Returns the faults; sets ring.group on the rings given."""
    faults = []
    counts = sorted({g.gates for g in groups if g.gates > 0})
    for count in counts:
        wanting = [g for g in groups if g.gates == count]
        exact = [r for r in rings if r.gates == count]
        clean = [r for r in exact if r.foreign == 0]
        for group, ring in zip(wanting, clean):
            ring.group = group.name
        unringed = wanting[len(clean):]
        if not unringed:
            continue
        held = ", ".join(str(r.gates) for r in rings if r.gates) or "none"
        if clean:
            names = ", ".join(f"'{g.name}'" for g in wanting)
            faults.append(f"guard ring: groups {names} ({count} gates each) claim one guard "
                          f"ring: only {len(clean)} innermost ring(s) hold exactly {count} gates")
            continue
        for group in unringed:
            if exact:
                faults.append(f"guard ring: group '{group.name}' ({count} gates): its innermost "
                              f"guard ring also holds {exact[0].foreign} gate(s) "
                              f"{OTHER_GATES[kind]}, devices of another group")
            elif not rings:
                faults.append(f"guard ring: {missing_ring(group.name)}: the {TAP_NAME[kind]} "
                              f"has no closed ring around its {count} gates "
                              f"({', '.join(group.devices)})")
            elif not outside:
                # every gate is in some ring, so the innermost ring around the group also
                # holds other devices: a block ring, or a ring that another device entered
                faults.append(f"guard ring: {missing_ring(group.name)} of its own: its "
                              f"innermost ring also holds other devices ({count} gates of "
                              f"{', '.join(group.devices)}; no innermost ring holds exactly "
                              f"{count} gates, rings hold: {held})")
            else:
                faults.append(f"guard ring: {missing_ring(group.name)} of its own: no "
                              f"innermost ring holds exactly its {count} gates "
                              f"({', '.join(group.devices)}; rings hold: {held}; "
                              f"{outside} gate(s) in no ring)")
    return faults



def check_layout(kit, gds, schematic, cell, groups, devices, values, faults):
    """Check the GDS, adding to values and faults. Returns {group name: ring box in um}
    for the groups whose own ring was found closed."""
    prefix = f"{RULE}.{cell}"
    try:
        layout, top = read_layout(gds, cell)
    except RuleError as error:
        faults.append(str(error))
        return {}
    gates = find_gates(layout, top, kit)
    values[f"{prefix}.gates"] = sum(gates[kind].count() for kind in KINDS)
    if values[f"{prefix}.gates"] == 0:
        faults.append(f"guard ring: GDS {gds}: no gates (poly AND active) in "
                      f"cell {cell}; it may be a GDS of another kit or a wrong layer table "
                      f"(kit {kit.name}: active {kit.layers['active']}, poly {kit.layers['poly']})")
        return {}
    rings = {kind: fill_rings(find_rings(layout, top, kit, kind), gates[kind],
                              gates[other]) for kind, other in zip(KINDS, reversed(KINDS))}
    values[f"{prefix}.rings"] = sum(len(rings[kind]) for kind in KINDS)
    if devices is None:
        return {}

    # rings are matched to groups by gate count, which means nothing once the counts differ
    differ = False
    for kind in KINDS:
        expected = sum(item.gates for item in devices.values() if item.kind == kind)
        if gates[kind].count() != expected:
            differ = True
            faults.append(f"guard ring: cell {cell} has {gates[kind].count()} {kind.upper()} "
                          f"gates in the GDS, the schematic {schematic} has {expected} "
                          f"({kit.models[kind]}, {kit.netlist['fingers']} times m); rings "
                          f"not matched to groups")
    if differ or groups is None:
        return {}

    closed = {}
    for kind in KINDS:
        outside = gates[kind].count() - sum(ring.gates for ring in rings[kind])
        faults += assign([g for g in groups if g.gates > 0 and g.kind == kind], rings[kind],
                         outside, kind)
        for ring in rings[kind]:
            if ring.group:
                opened = open_stretches(layout, top, kit, ring, ring.group)
                faults += opened
                if not opened:
                    closed[ring.group] = ring.box_um(layout.dbu)
    return closed


def check(kit_name, gds, schematic, cell, config):
    """Run the rule. Returns (values, faults): values is a dict of printed results, with
    pass or fail for every configured group, faults a list of lines each containing
    'guard ring'; clean when faults is empty."""
    values, faults = {}, []
    prefix = f"{RULE}.{cell}"
    groups = devices = None
    try:
        groups = load_config(config, cell)
    except RuleError as error:
        faults.append(str(error))

    closed = {}
    try:
        kit = load_kit(kit_name)
    except RuleError as error:
        faults.append(str(error))
    else:
        try:
            devices = read_schematic(schematic, cell, kit)
        except RuleError as error:
            faults.append(str(error))
        if groups is not None and devices is not None:
            faults += group_gates(groups, devices, schematic, kit)
        closed = check_layout(kit, gds, schematic, cell, groups, devices, values, faults)

    # a line for every group, so that a group left unchecked still shows
    for group in groups or []:
        if devices is not None:
            values[f"{prefix}.{group.name}.gates"] = group.gates
        if group.name in closed:
            values[f"{prefix}.{group.name}.ring_um"] = closed[group.name]
        values[f"{prefix}.{group.name}"] = "pass" if group.name in closed else "fail"
    return values, faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="guard_ring.py",
        description="each configured device group sits in its own closed guard ring: "
                    "a substrate-tap ring for NMOS, an n-well tap ring for PMOS")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--config", required=True)
    options = parser.parse_args(argv)
    values, faults = check(options.kit, options.gds, options.schematic,
                           options.cell, options.config)
    for name, value in values.items():
        print(f"{name} = {value}")
    sys.stdout.flush()
    for line in faults:
        print(line, file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
