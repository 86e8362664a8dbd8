import klayout.db as kdb
import pytest

from holquad import kits
from holquad.devices import Canvas, draw_mos, nm, strap_width
from holquad.templates import export_objects, new_design, placement_grid, unit_template

KITS = ("sg13g2", "sky130")
TRANSFORMS = ("R0", "MX", "MY", "R180")
FINGERS = 4
GRID_POSITION = [7, 3]


def place_unit(kit_name, transform):
    """One unit placed off the origin with laygo2 and exported to a klayout.db top cell."""
    kit = kits.load(kit_name)
    canvas = Canvas(kit)
    cell, geometry = draw_mos(canvas, "unit", nm(1.0), nm(0.5), FINGERS, strap_width(kit))
    template = unit_template(cell, geometry)
    design = new_design("unit_test")
    instance = template.generate(name="I0", transform=transform)
    design.place(inst=instance, grid=placement_grid(kit), mn=GRID_POSITION)
    top = canvas.cell("top")
    export_objects([instance], canvas, top)
    return canvas, top, template, instance


def box(corners):
    (x1, y1), (x2, y2) = corners
    return kdb.Box(int(x1), int(y1), int(x2), int(y2))


def line(pin):
    """A pin's centre line, widened by 1 nm to make a box."""
    return kdb.Region(box(pin.bbox).enlarged(1, 0))


@pytest.mark.parametrize("transform", TRANSFORMS)
@pytest.mark.parametrize("kit", KITS)
def test_exported_unit_box_matches_laygo2_bbox(kit, transform):
    canvas, top, template, instance = place_unit(kit, transform)
    placed = list(top.each_inst())
    assert len(placed) == 1
    assert placed[0].trans * box(template.bbox()) == box(instance.bbox)


@pytest.mark.parametrize("transform", TRANSFORMS)
@pytest.mark.parametrize("kit", KITS)
def test_unit_pins_land_on_their_columns(kit, transform):
    canvas, top, template, instance = place_unit(kit, transform)
    trans = next(top.each_inst()).trans
    metal1 = kdb.Region(top.begin_shapes_rec(canvas.index["metal1"])).merged()
    assert metal1.count() == FINGERS + 2
    names = [f"column{column}" for column in range(FINGERS + 1)] + ["gate"]
    assert sorted(instance.pins) == sorted(names)
    for name in names:
        pin = line(instance.pins[name])
        landing = metal1.interacting(pin)
        assert landing.count() == 1, f"{name} of {transform} touches {landing.count()} metal1 shapes"
        assert (pin - landing).is_empty(), f"{name} of {transform} leaves its metal1"

        # a unit is nearly symmetric, so the metal1 alone can hide a swap of its end columns
        own = trans * box(template.pins()[name].bbox)
        assert own == box(instance.pins[name].bbox), f"{name} of {transform} lands on another column"


@pytest.mark.parametrize("transform", ["R90", "R45"])
def test_transform_without_export_is_refused(transform):
    canvas, top, template, instance = place_unit("sg13g2", "R0")

    # set after placement, because laygo2 already fails on R45 in generate
    instance.transform = transform
    with pytest.raises(ValueError, match=f"transform {transform}, which has no export"):
        export_objects([instance], canvas, canvas.cell("refused"))
