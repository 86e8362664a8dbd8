import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid
from laygo2.object.grid import PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Pin, Rect
from laygo2.object.template import NativeInstanceTemplate

import klayout.db as kdb

from holquad.devices import rule

LIBRARY = "holquad"

# laygo2 MX takes y to -y and MY takes x to -x (laygo2.util.transform.Mt)
TRANSFORMS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def unit_template(cell, geometry):
    """laygo2 template of a drawn unit; its box spans column 0 to the last column,
    so units placed side by side share their end columns. The pins (column0 onwards
    and gate) are centre lines on the metal1, because the geometry does not carry
    the strap width."""
    bbox = np.array([[0, 0], [geometry["cell_width"], geometry["width"]]])
    pitch = geometry["pitch"]
    low, high = geometry["strap"]
    pins = {}
    for column in range(geometry["fingers"] + 1):
        name = f"column{column}"
        pins[name] = Pin(xy=[[column * pitch, low], [column * pitch, high]],
                         layer=["metal1", "pin"], name=name, netname=name)

    # gate bar at the unit's middle, where a row takes its gate up
    middle = geometry["cell_width"] // 2
    bottom, top = geometry["gate_metal"]
    pins["gate"] = Pin(xy=[[middle, bottom], [middle, top]], layer=["metal1", "pin"],
                       name="gate", netname="gate")
    return NativeInstanceTemplate(libname=LIBRARY, cellname=cell.name, bbox=bbox, pins=pins)


def placement_grid(kit):
    pitch = kit.placement_pitch
    return PlacementGrid(
        name=f"{kit.name}_placement",
        vgrid=OneDimGrid(name="x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, pitch], elements=[0]))


def routing_grid(kit, column_pitch, tracks, strap_width, via_cell):
    """metal1 runs vertically on the source and drain columns, metal2 horizontally
    on the tracks (a sorted list of y values in database units)."""
    via = NativeInstanceTemplate(libname=LIBRARY, cellname=via_cell.name)
    count = len(tracks)
    via_extension = rule(kit, "via1.size") // 2 + rule(kit, "metal1.via1_endcap")
    track_extension = rule(kit, "via1.size") // 2 + rule(kit, "metal2.via1_endcap")
    span = tracks[-1] + kit.track_pitch
    return RoutingGrid(
        name=f"{kit.name}_m1m2",
        vgrid=OneDimGrid(name="columns", scope=[0, column_pitch], elements=[0]),
        hgrid=OneDimGrid(name="tracks", scope=[0, span], elements=list(tracks)),
        vwidth=CircularMapping([strap_width]),
        hwidth=CircularMapping([kit.track_width] * count),
        vextension=CircularMapping([via_extension]),
        hextension=CircularMapping([track_extension] * count),
        vlayer=CircularMapping([["metal1", "drawing"]], dtype=object),
        hlayer=CircularMapping([["metal2", "drawing"]] * count, dtype=object),
        pin_vlayer=CircularMapping([["metal1", "pin"]], dtype=object),
        pin_hlayer=CircularMapping([["metal2", "pin"]] * count, dtype=object),
        viamap=CircularMappingArray(elements=[[via] * count], dtype=object),
        primary_grid="horizontal")


def new_design(name):
    return Design(name=name, libname=LIBRARY)


def export_objects(objects, canvas, top):
    """Write laygo2 instances and rectangles into a klayout.db cell."""
    for item in objects:
        _export(item, canvas, top)


def _export(item, canvas, top):
    if isinstance(item, Instance):
        master = canvas.layout.cell(item.cellname)
        if master is None:
            raise ValueError(f"laygo2 instance of unknown cell {item.cellname}")
        if item.transform not in TRANSFORMS:
            raise ValueError(f"laygo2 instance {item.name} has transform {item.transform}, "
                             f"which has no export (exported: {', '.join(TRANSFORMS)})")
        rotation, mirror = TRANSFORMS[item.transform]
        x, y = (int(v) for v in item.xy)
        top.insert(kdb.CellInstArray(master.cell_index(), kdb.Trans(rotation, mirror, x, y)))
    elif isinstance(item, Rect):
        (x1, y1), (x2, y2) = item.bbox
        canvas.box(top, item.layer[0], int(x1 - item.hextension), int(y1 - item.vextension),
                   int(x2 + item.hextension), int(y2 + item.vextension))
    else:
        raise ValueError(f"laygo2 object of kind {type(item).__name__} has no export")
