import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import kits
from holquad.description import load
from holquad.devices import grid, min_drawn_width, nm
from holquad.structures import quad
from layout_checks import net_names, off_grid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TWO_FINGERS = CASES / "sqr_two_fingers.toml"
KITS = ("sg13g2", "sky130")

# the sweeps run to the squarer's own 3 um finger, the widest that the project draws
WIDEST = 3000
SWEEP_LENGTH_TO = 500


def check_width(kit_name, width, length):
    """None when the row draws clean at this finger width, else what went wrong."""
    kit = kits.load(kit_name)
    description = load(TWO_FINGERS)
    sizes = {"squarer": {"finger_width": width / 1000, "length": length / 1000}}
    try:
        canvas, top, _ = quad.draw(description, kit, sizes)
    except quad.SizeError as error:
        if width >= min_drawn_width(kit):
            return f"refused: {error}"
        rules = (kit.rules["contact.size"][1], kit.rules["contact.active_enclosure"][1])
        return None if all(name in str(error) for name in rules) else f"refusal names no rule: {error}"
    if width < min_drawn_width(kit):
        return "drawn, where no contact fits"
    layers = off_grid(canvas.layout, top, grid(kit))
    if layers:
        return f"off the grid on {', '.join(sorted(layers))}"
    names = net_names(canvas.layout, top, kit)
    if names != sorted(description.nets()):
        return f"nets {names}, expected {sorted(description.nets())}"
    return None


def sweep(points):
    with ProcessPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        results = pool.map(check_width, *zip(*points))
        return [(point, result) for point, result in zip(points, results) if result]


@pytest.mark.parametrize("kit_name", KITS)
def test_every_finger_width_draws_on_the_grid_or_is_refused(kit_name):
    kit = kits.load(kit_name)
    step = grid(kit)
    length = nm(kit.rules["nmos.min_length"][0])
    points = [(kit_name, width, length)
              for width in range(nm(kit.rules["nmos.min_width"][0]), WIDEST + 1, step)]
    assert sweep(points) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_every_length_draws_on_the_grid(kit_name):
    kit = kits.load(kit_name)
    step = grid(kit)
    width = max(min_drawn_width(kit), nm(kit.rules["nmos.min_width"][0]))
    points = [(kit_name, width, length)
              for length in range(nm(kit.rules["nmos.min_length"][0]), SWEEP_LENGTH_TO + 1, step)]
    assert sweep(points) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_net_check_sees_a_short(kit_name):
    kit = kits.load(kit_name)
    description = load(TWO_FINGERS)
    canvas, top, _ = quad.draw(description, kit, {"squarer": {"finger_width": 1.0, "length": 0.5}})
    names = net_names(canvas.layout, top, kit)
    assert names == sorted(description.nets())

    # a metal2 bar across the row joins every track
    box = top.bbox()
    metal2 = canvas.layout.layer(*kit.layers["metal2"])
    top.shapes(metal2).insert(kdb.Box(box.center().x - 150, box.bottom, box.center().x + 150, box.top))
    names = net_names(canvas.layout, top, kit)
    assert len(names) < len(description.nets())
    assert any("," in name for name in names)


@pytest.mark.parametrize("kit_name", KITS)
def test_grid_check_sees_an_off_grid_vertex(kit_name):
    kit = kits.load(kit_name)
    canvas, top, _ = quad.draw(load(TWO_FINGERS), kit,
                               {"squarer": {"finger_width": 1.0, "length": 0.5}})
    assert off_grid(canvas.layout, top, grid(kit)) == set()
    canvas.box(top, "metal2", 0, 0, 1002, 300)
    assert off_grid(canvas.layout, top, grid(kit)) == {str(kdb.LayerInfo(*kit.layers["metal2"]))}
