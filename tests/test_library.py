from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import kits
from holquad.build import SizesError, build
from holquad.description import DescriptionError, load
from holquad.patterns import row_centroids
from holquad.structures.quad import SizeError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SQR = ROOT / "descriptions" / "sqr.toml"
SIZES = ROOT / "sizes" / "sg13g2.toml"
KITS = ("sg13g2", "sky130")


def sizes(kit):
    return ROOT / "sizes" / f"{kit}.toml"


def gates_and_labels(path, kit_name):
    kit = kits.load(kit_name)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = {}
    for key in ("poly", "active"):
        layer = layout.layer(*kit.layers[key])
        region[key] = kdb.Region(top.begin_shapes_rec(layer))
    gates = (region["poly"] & region["active"]).merged()
    labels = set()
    for key in ("metal1.pin", "metal2.pin"):
        layer = layout.layer(*kit.layers[key])
        for shape in top.shapes(layer).each():
            if shape.is_text():
                labels.add(shape.text.string)
    return gates.count(), labels


def test_unknown_kit_lists_known_kits():
    with pytest.raises(kits.UnknownKitError, match="unknown kit 'nokit', known kits: sg13g2, sky130"):
        kits.load("nokit")


def test_unknown_kit_writes_nothing(tmp_path):
    out = tmp_path / "sqr.gds"
    with pytest.raises(kits.UnknownKitError):
        build(SQR, "nokit", SIZES, out)
    assert not out.exists()


@pytest.mark.parametrize("kit", KITS)
def test_squarer_quad_agrees_with_description(tmp_path, kit):
    out = tmp_path / "sqr.gds"
    build(SQR, kit, sizes(kit), out)
    description = load(SQR)
    gates, labels = gates_and_labels(out, kit)
    placed = sum(description.units[name] * device.fingers
                 for name, device in description.devices.items())
    assert gates == placed + 2 * description.dummies
    assert labels == description.nets()


@pytest.mark.parametrize("kit", KITS)
def test_squarer_quad_is_common_centroid(tmp_path, kit):
    report = build(SQR, kit, sizes(kit), tmp_path / "sqr.gds")
    assert report["groups"]["main"] == report["groups"]["dummy"]
    assert report["devices"]["A"] == report["devices"]["B"]
    assert report["devices"]["C"] == report["devices"]["D"]


def test_one_description_gives_the_same_structure_on_both_kits(tmp_path):
    built = {}
    for kit in KITS:
        out = tmp_path / f"{kit}.gds"
        report = build(SQR, kit, sizes(kit), out)
        built[kit] = (gates_and_labels(out, kit), report)
    (first, first_report), (second, second_report) = built.values()
    assert first == second
    assert first_report == second_report


@pytest.mark.parametrize("case, message", [
    ("sqr_unplaced_device.toml", "device 'D' is missing from the pattern"),
    ("sqr_undefined_device.toml", "pattern names device 'E'"),
    ("sqr_unequal_match.toml", "matched group 'main' differ"),
    ("sqr_unequal_groups.toml", "matched groups differ in finger count"),
    ("sqr_odd_fingers.toml", "even count"),
    ("sqr_garbled.toml", "sqr_garbled.toml"),
    ("absent.toml", "No such file"),
])
def test_bad_description_is_refused(tmp_path, case, message):
    out = tmp_path / "sqr.gds"
    with pytest.raises(DescriptionError, match=message):
        build(CASES / case, "sg13g2", SIZES, out)
    assert not out.exists()


@pytest.mark.parametrize("kit, case, message", [
    ("sg13g2", "sizes_short_length.toml", r"length 0.129 um is below the kit minimum 0.13 um \(Gat.a1\)"),
    ("sg13g2", "sizes_narrow_finger.toml", r"finger width 0.149 um is below the kit minimum 0.15 um \(Act.a\)"),
    ("sky130", "sizes_sky130_short_length.toml",
     r"length 0.149 um is below the kit minimum 0.15 um \(poly.1a\)"),
    ("sky130", "sizes_sky130_narrow_finger.toml",
     r"finger width 0.419 um is below the kit minimum 0.42 um \(difftap.2\)"),
])
def test_size_below_kit_minimum_is_refused(tmp_path, kit, case, message):
    out = tmp_path / "sqr.gds"
    with pytest.raises(SizeError, match=message):
        build(SQR, kit, CASES / case, out)
    assert not out.exists()


@pytest.mark.parametrize("kit, case", [("sg13g2", "sizes_minimum_length.toml"),
                                       ("sky130", "sizes_sky130_minimum_length.toml")])
def test_size_at_kit_minimum_is_drawn(tmp_path, kit, case):
    out = tmp_path / "sqr.gds"
    build(SQR, kit, CASES / case, out)
    assert out.stat().st_size > 0


def test_missing_sizes_file_is_refused(tmp_path):
    out = tmp_path / "sqr.gds"
    with pytest.raises(SizesError, match="No such file"):
        build(SQR, "sg13g2", CASES / "absent_sizes.toml", out)
    assert not out.exists()


def test_row_centroids_match_a_hand_count():
    # end dummies of 2, then A over fingers 2 to 6 and B over fingers 6 to 10
    report = row_centroids(["end", "A", "B", "end"], {"end": 2, "A": 4, "B": 4},
                           {"left": ["A"], "pair": ["A", "B"]})
    assert report["columns"] == 12
    assert report["devices"]["A"] == 4
    assert report["devices"]["B"] == 8
    assert report["groups"]["pair"] == 6
