from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import kits
from holquad.build import SizesError, build, build_library, load_sizes
from holquad.description import DescriptionError, load
from holquad.patterns import centroids
from holquad.netlist import write as write_netlist
from holquad.structures.quad import RowError, SizeError, draw, symmetric_order
from layout_checks import net_names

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
@pytest.mark.parametrize("cell", ["sqr", "ccq"])
def test_structure_agrees_with_its_description(tmp_path, kit, cell):
    path = ROOT / "descriptions" / f"{cell}.toml"
    out = tmp_path / f"{cell}.gds"
    report = build(path, kit, sizes(kit), out)
    description = load(path)
    gates, labels = gates_and_labels(out, kit)
    placed = sum(description.units[name] * device.fingers
                 for name, device in description.devices.items())
    assert gates == placed + 2 * description.dummies * len(description.rows)
    assert labels == description.nets()
    assert set(report["sets"]) == set(description.match)
    for group, sets in description.match.items():
        assert set(report["sets"][group]) == set(sets)
        assert len(set(report["sets"][group].values())) == 1


@pytest.mark.parametrize("kit", KITS)
def test_squarer_quad_is_common_centroid(tmp_path, kit):
    report = build(SQR, kit, sizes(kit), tmp_path / "sqr.gds")
    assert report["sets"]["squarer"]["main"] == report["sets"]["squarer"]["dummy"]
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
    ("sqr_unequal_match.toml", "devices of matched set 'main' differ"),
    ("sqr_unequal_groups.toml", "matched sets of group 'squarer' differ in finger count"),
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


def test_pattern_centroids_match_a_hand_count():
    # end dummies of 2, then A over fingers 2 to 6 and B over fingers 6 to 10; the
    # second row holds B then A
    report = centroids([["end", "A", "B", "end"], ["end", "B", "A", "end"]],
                       {"end": 2, "A": 4, "B": 4}, {"pairs": {"left": ["A"], "both": ["A", "B"]}})
    assert report["columns"] == [12, 12]
    assert report["devices"]["A"] == (6, Fraction(1, 2))
    assert report["devices"]["B"] == (6, Fraction(1, 2))
    assert report["sets"]["pairs"]["both"] == (6, Fraction(1, 2))


def sizes_case(tmp_path, width, length):
    path = tmp_path / "sizes.toml"
    path.write_text(f"[sqr.squarer]\nfinger_width = {width}\nlength = {length}\n")
    return path


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("width, length, what", [(1.002, 0.5, "finger width 1.002 um"),
                                                 (1.0, 0.502, "length 0.502 um")])
def test_size_off_the_grid_is_refused(tmp_path, kit, width, length, what):
    grid_rule = kits.load(kit).rules["grid"][1]
    with pytest.raises(SizeError, match=rf"{what} is off the kit's 0.005 um grid \({grid_rule}\)"):
        build(SQR, kit, sizes_case(tmp_path, width, length), tmp_path / "sqr.gds")


def test_finger_without_room_for_a_contact_is_refused_with_its_rules(tmp_path):
    with pytest.raises(SizeError, match=r"finger width 0.295 um holds no contact .* draws "
                                        r"0.300 um and wider \(Cnt.a with Cnt.c on both sides\)"):
        build(SQR, "sg13g2", sizes_case(tmp_path, 0.295, 0.13), tmp_path / "sqr.gds")
    build(SQR, "sg13g2", sizes_case(tmp_path, 0.30, 0.13), tmp_path / "sqr.gds")


def test_devices_on_different_sources_are_refused(tmp_path):
    out = tmp_path / "sqr.gds"
    with pytest.raises(RowError, match="cannot share a column between units C and B: C ends "
                                       "on vss, B has tail and sq_main at its ends"):
        build(CASES / "sqr_mixed_source.toml", "sg13g2", SIZES, out)
    assert not out.exists()


@pytest.mark.parametrize("kit", KITS)
def test_source_on_its_own_net_is_drawn_on_it(tmp_path, kit):
    description = load(CASES / "sqr_tail.toml")
    canvas, top, _ = draw(description, kits.load(kit), {"squarer": {"finger_width": 1.0, "length": 0.5}})
    assert net_names(canvas.layout, top, kits.load(kit)) == sorted(description.nets())
    assert "tail" in description.nets()


def track_heights(path, kit_name):
    kit = kits.load(kit_name)
    layout = kdb.Layout()
    layout.read(str(path))
    layer = layout.layer(*kit.layers["metal2.pin"])
    return {shape.text.string: shape.text.y for shape in layout.top_cell().shapes(layer).each()
            if shape.is_text()}


@pytest.mark.parametrize("kit", KITS)
def test_matched_gates_lie_symmetrically_about_the_dummy_gates(tmp_path, kit):
    out = tmp_path / "sqr.gds"
    build(SQR, kit, sizes(kit), out)
    y = track_heights(out, kit)
    assert y["rf_p"] < y["rf_cm"] < y["rf_n"]
    assert y["rf_cm"] - y["rf_p"] == y["rf_n"] - y["rf_cm"]


@pytest.mark.parametrize("pairs, order", [
    ([("rf_p", "rf_n")], ["rf_p", "rf_cm", "rf_n"]),
    ([("rf_n", "rf_p")], ["rf_n", "rf_cm", "rf_p"]),
    ([("a", "b"), ("c", "d")], ["a", "c", "e", "d", "b"]),
    ([("c", "d"), ("a", "b")], ["c", "a", "e", "b", "d"]),
    ([], ["a", "b", "c", "d", "e"]),
])
def test_track_order_places_pairs_symmetrically(pairs, order):
    assert symmetric_order(set(order), pairs) == order


def instances(text):
    return sorted(line.split()[1:] for line in text.splitlines()
                  if line.startswith("X"))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["sqr", "ccq"])
def test_written_netlist_equals_the_schematic(kit, cell):
    description = load(ROOT / "descriptions" / f"{cell}.toml")
    written = write_netlist(description, kits.load(kit), load_sizes(sizes(kit), cell))
    schematic = (ROOT / "schematics" / kit / f"{cell}.spice").read_text()
    assert instances(written) == instances(schematic)
    assert written.splitlines()[1] == next(line for line in schematic.splitlines()
                                           if line.startswith(".subckt"))


def test_written_netlist_puts_the_end_dummies_on_the_source():
    text = write_netlist(load(CASES / "sqr_tail.toml"), kits.load("sg13g2"),
                         {"squarer": {"finger_width": 1.0, "length": 0.13}})
    assert "XME tail vss tail vss sg13_lv_nmos w=4u l=0.13u ng=4" in text.splitlines()


def test_library_list_builds_layouts_and_schematics(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text(f'[sqr_a]\ndescription = "{SQR}"\nsquarer = {{finger_width = 0.5, length = 0.13}}\n')
    assert build_library(cells, "sg13g2", tmp_path / "out") == ["sqr_a"]
    assert (tmp_path / "out" / "sqr_a.gds").stat().st_size > 0
    assert ".subckt sqr_a " in (tmp_path / "out" / "sqr_a.spice").read_text()


@pytest.mark.parametrize("text, message", [
    ("", "no cells"),
    ('[sqr_a]\nsquarer = {finger_width = 0.5, length = 0.13}\n', "needs a 'description'"),
    ('[sqr_a\n', "cells.toml"),
])
def test_garbled_library_list_is_refused(tmp_path, text, message):
    cells = tmp_path / "cells.toml"
    cells.write_text(text)
    with pytest.raises(SizesError, match=message):
        build_library(cells, "sg13g2", tmp_path / "out")


def test_missing_library_list_is_refused(tmp_path):
    with pytest.raises(SizesError, match="No such file"):
        build_library(tmp_path / "absent.toml", "sg13g2", tmp_path / "out")


@pytest.mark.parametrize("case, message", [
    ("sqr_odd_fingers.toml", "row 1 cannot share a column between units C and B"),
    ("ccq_no_centroid.toml", "gives matched group 'outputs' no common centroid"),
    ("ccq_unequal_rows.toml", "differ in finger count, so their columns cannot line up"),
    ("ccq_three_rows.toml", "has 3 rows; the library draws one or two"),
])
def test_pattern_that_rows_cannot_place_is_refused(tmp_path, case, message):
    out = tmp_path / "cell.gds"
    with pytest.raises(RowError, match=message):
        build(CASES / case, "sg13g2", CASES / "sizes_ccq.toml", out)
    assert not out.exists()
