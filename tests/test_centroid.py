import os
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import centroid, kits
from holquad.build import build, draw as draw_structure
from holquad.description import load
from holquad.devices import Canvas, draw_mos, finger_pitch, half_column, nm, strap_width

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PAIR = CASES / "centroid_pair.toml"
PAIR_REVERSED = CASES / "centroid_pair_reversed.toml"
ORDERS = [PAIR, PAIR_REVERSED]
MIRROR_PAIRS = [CASES / "centroid_mirror_pair.toml", CASES / "centroid_mirror_pair_reversed.toml"]
MIRRORS = [CASES / "centroid_mirror.toml", CASES / "centroid_mirror_reversed.toml"]
MATCHED_MIRRORS = [CASES / "centroid_mirror_matched.toml",
                   CASES / "centroid_mirror_matched_reversed.toml"]
SIZES = CASES / "centroid_sizes.toml"
KITS = ("sg13g2", "sky130")
WIDTH = 1000
ROW_PITCH = 4000

# gate and drain of each letter, whose source columns are all on s. S is a separator
# (gates and middle column on the body), and X is the same unit with its gates on a
# net of their own
NETS = {"A": ("ga", "da"), "B": ("gb", "db"), "F": ("gf", "df"), "d": ("vss", "s"),
        "S": ("vss", "vss"), "X": ("gx", "vss")}


@dataclass
class Unit:
    letter: str
    fingers: int = 2
    width: int = WIDTH
    dx: int = 0
    dy: int = 0


def units(letters):
    return [Unit(letter) for letter in letters]


def length(kit):
    return nm(kit.rules["nmos.min_length"][0])


def draw(path, rows, kit_name="sg13g2"):
    """Rows of draw_mos units that share their end columns, each row given as
    (x, y, units) in nm, with a metal1 label on every column and gate bar."""
    kit = kits.load(kit_name)
    canvas = Canvas(kit)
    top = canvas.cell("pair")
    labels = {}
    for x, y, row in rows:
        column = 0
        for unit in row:
            master, geometry = draw_mos(canvas, f"nmos_nf{unit.fingers}_w{unit.width}", unit.width,
                                        length(kit), unit.fingers, strap_width(kit))
            pitch = geometry["pitch"]
            left, bottom = x + column * pitch + unit.dx, y + unit.dy
            top.insert(kdb.CellInstArray(master.cell_index(), kdb.Trans(left, bottom)))
            gate, drain = NETS[unit.letter]
            strap_middle = bottom + sum(geometry["strap"]) // 2
            for k in range(unit.fingers + 1):
                labels[(left + k * pitch, strap_middle)] = drain if k % 2 else "s"
            labels[(left + geometry["cell_width"] // 2, bottom + geometry["gate_y"])] = gate
            column += unit.fingers
    for (x, y), net in labels.items():
        canvas.label(top, "metal1", net, x, y)
    canvas.layout.write(str(path))
    return path


def run(capsys, gds, description=PAIR, kit="sg13g2", cell=None):
    argv = [str(gds), "--kit", kit, "--description", str(description)]
    status = centroid.main(argv + (["--cell", cell] if cell else []))
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err.splitlines()


def row(tmp_path, letters, kit="sg13g2"):
    return draw(tmp_path / "pair.gds", [(0, 0, units(letters))], kit)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("description", ORDERS)
def test_loose_devices_are_not_one_array(capsys, tmp_path, kit, description):
    far = 40000
    gds = draw(tmp_path / "pair.gds", [(0, 0, units("dAd")), (far, far, units("dAd")),
                                       (far, 0, units("dBd")), (0, far, units("dBd"))], kit)
    status, figures, errors = run(capsys, gds, description, kit)
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert figures["centroid.pair.a.x_um"] == figures["centroid.pair.b.x_um"]
    assert figures["centroid.pair.a.y_um"] == figures["centroid.pair.b.y_um"]
    assert len(errors) == 2 and all("not one array, 2 diffusion islands" in line for line in errors)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("description", ORDERS)
def test_two_row_array_passes(capsys, tmp_path, kit, description):
    gds = draw(tmp_path / "pair.gds", [(0, 0, units("dABd")), (0, ROW_PITCH, units("dBAd"))], kit)
    status, figures, errors = run(capsys, gds, description, kit)
    assert (status, errors, figures["centroid.pair"]) == (0, [], "pass")
    assert figures["centroid.pair.a.fingers"] == figures["centroid.pair.b.fingers"] == "4"
    assert figures["centroid.pair.a.x_um"] == figures["centroid.pair.b.x_um"]
    assert figures["centroid.pair.a.y_um"] == figures["centroid.pair.b.y_um"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("description", ORDERS)
def test_interleaved_row_fails_on_centroid(capsys, tmp_path, kit, description):
    status, figures, errors = run(capsys, row(tmp_path, "dABABd", kit), description, kit)
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert len(errors) == 1 and "um apart in x" in errors[0]


@pytest.mark.parametrize("letters, spread", [("dABBAd", "a"), ("dBAABd", "b")])
@pytest.mark.parametrize("description", ORDERS)
def test_unequal_second_moments_are_printed_not_failed(capsys, tmp_path, letters, spread, description):
    status, figures, errors = run(capsys, row(tmp_path, letters), description)
    assert (status, errors, figures["centroid.pair"]) == (0, [], "pass")
    assert figures["centroid.pair.a.x_um"] == figures["centroid.pair.b.x_um"]
    compact = "b" if spread == "a" else "a"
    moment = {name: float(figures[f"centroid.pair.{name}.second_moment_um2"]) for name in "ab"}
    assert moment[spread] > moment[compact]


@pytest.mark.parametrize("shifted", ["A", "B"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, fails", [(10, True), (9, False)])
def test_centroids_half_a_placement_pitch_apart(capsys, tmp_path, shifted, axis, shift, fails):
    # one of the two units of a set moves, so its centroid moves by half the shift
    kit = kits.load("sg13g2")
    assert kit.placement_pitch == 10
    first = units("dABd")
    moved = first[1 if shifted == "A" else 2]
    setattr(moved, "d" + axis, shift)
    gds = draw(tmp_path / "pair.gds", [(0, 0, first), (0, ROW_PITCH, units("dBAd"))])
    status, figures, errors = run(capsys, gds)
    a, b = (float(figures[f"centroid.pair.{name}.{axis}_um"]) for name in "ab")
    apart = abs(a - b)
    assert apart == pytest.approx(shift / 2000, abs=1e-6)
    assert status == (1 if fails else 0)
    if fails:
        assert errors == [f"centroid.pair (a, b): centroids 0.0050 um apart in {axis}, "
                          f"half the placement pitch is 0.0050 um"]


@pytest.mark.parametrize("letters, end", [("ABBAd", "left"), ("dABBA", "right")])
def test_row_without_end_dummy_fails(capsys, tmp_path, letters, end):
    status, figures, errors = run(capsys, row(tmp_path, letters))
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert len(errors) == 1 and f"no dummy gate at the {end} end" in errors[0]


def test_foreign_device_inside_array_fails(capsys, tmp_path):
    status, figures, errors = run(capsys, row(tmp_path, "dABFBAd"))
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert len(errors) == 2 and all("foreign gate" in line and "on gf" in line for line in errors)


def test_foreign_device_beyond_array_passes(capsys, tmp_path):
    status, figures, errors = run(capsys, row(tmp_path, "dABBAdFd"))
    assert (status, errors, figures["centroid.pair"]) == (0, [], "pass")


@pytest.mark.parametrize("description", ORDERS)
@pytest.mark.parametrize("larger, sizes", [
    (Unit("B", fingers=4), {"a": ("4", "4.0000"), "b": ("8", "8.0000")}),
    (Unit("B", width=WIDTH + 10, dy=-5), {"a": ("4", "4.0000"), "b": ("4", "4.0400")}),
])
def test_sets_of_unequal_size_fail(capsys, tmp_path, description, larger, sizes):
    # the larger B units keep the centroid of the pair
    pair_row = [Unit("d"), Unit("A"), larger, larger, Unit("A"), Unit("d")]
    gds = draw(tmp_path / "pair.gds", [(0, 0, pair_row)])
    status, figures, errors = run(capsys, gds, description)
    assert status == 1 and figures["centroid.pair"] == "fail"
    first, second = ("a", "b") if description == PAIR else ("b", "a")
    (first_count, first_width), (second_count, second_width) = sizes[first], sizes[second]
    expected = []
    if first_count != second_count:
        expected.append(f"centroid.pair ({first}, {second}): {first_count} against "
                        f"{second_count} fingers")
    expected.append(f"centroid.pair ({first}, {second}): total gate width {first_width} "
                    f"against {second_width} um")
    assert errors == expected
    assert figures["centroid.pair.a.y_um"] == figures["centroid.pair.b.y_um"]


@pytest.mark.parametrize("description", ["centroid_empty_set.toml", "centroid_empty_set_reversed.toml"])
def test_empty_set_fails(capsys, tmp_path, description):
    status, figures, errors = run(capsys, row(tmp_path, "dAAd"), CASES / description)
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert figures["centroid.pair.c.fingers"] == "0" and "centroid.pair.c.x_um" not in figures
    assert errors == ["centroid.pair.c: the set holds no finger (devices C)"]


def test_finger_of_two_sets_fails(capsys, tmp_path):
    description = CASES / "centroid_shared_signature.toml"
    status, figures, errors = run(capsys, row(tmp_path, "dAAd"), description)
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert len(errors) == 6
    assert all("matches devices of more than one set" in line for line in errors[:4])


def test_layout_without_gates_fails(capsys, tmp_path):
    canvas = Canvas(kits.load("sg13g2"))
    canvas.box(canvas.cell("pair"), "metal1", 0, 0, 1000, 1000)
    canvas.layout.write(str(tmp_path / "pair.gds"))
    status, figures, errors = run(capsys, tmp_path / "pair.gds")
    assert (status, figures) == (2, {})
    assert errors == ["centroid: cell 'pair' holds no gate (poly over active outside the n-well)"]


@pytest.mark.parametrize("case, message", [
    ("absent.gds", "absent.gds: no such file"),
    ("text.gds", "not a readable layout (Stream has unknown format"),
    ("truncated.gds", "not a readable layout (Unexpected end-of-file"),
    ("other cell", "no cell 'other' (cells: nmos_nf2_w1000, pair)"),
    ("centroid_garbled.toml", "centroid_garbled.toml: Invalid value"),
    ("absent.toml", "absent.toml: No such file"),
    ("centroid_no_group.toml", "centroid_no_group.toml: no matched or mirror group"),
    ("centroid_mirror_garbled.toml", "must be a non-empty list of devices"),
    ("nokit", "unknown kit 'nokit', known kits: sg13g2, sky130"),
])
def test_unreadable_inputs_fail(capsys, tmp_path, case, message):
    gds = row(tmp_path, "dABBAd")
    description, kit, cell = PAIR, "sg13g2", None
    if case == "text.gds":
        gds.write_text("not a layout\n")
    elif case == "truncated.gds":
        gds.write_bytes(gds.read_bytes()[:300])
    elif case == "absent.gds":
        gds = tmp_path / case
    elif case == "other cell":
        cell = "other"
    elif case.endswith(".toml"):
        description = CASES / case
    else:
        kit = case
    status, figures, errors = run(capsys, gds, description, kit, cell)
    assert (status, figures) == (2, {})
    assert len(errors) == 1 and errors[0].startswith("centroid: ") and message in errors[0]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["sqr", "ccq"])
def test_library_structures_pass(capsys, tmp_path, kit, cell):
    description = ROOT / "descriptions" / f"{cell}.toml"
    build(description, kit, ROOT / "sizes" / f"{kit}.toml", tmp_path / f"{cell}.gds")
    status, figures, errors = run(capsys, tmp_path / f"{cell}.gds", description, kit)
    assert (status, errors) == (0, [])
    groups = {"sqr": {"squarer": ("main", "dummy")},
              "ccq": {"outputs": ("out_p", "out_n"), "inputs": ("lo_p", "lo_n")}}[cell]
    for group, (first, second) in groups.items():
        assert figures[f"centroid.{group}"] == "pass"
        for figure in ("fingers", "x_um", "y_um"):
            values = {figures[f"centroid.{group}.{name}.{figure}"] for name in (first, second)}
            assert len(values) == 1


@pytest.mark.parametrize("kit_name", KITS)
def test_figures_against_a_count_of_gate_positions(capsys, tmp_path, kit_name):
    # dABBAd of 2-finger units: draw_mos puts gate k of the row at k pitch plus the
    # half column, and the diffusion runs a half column past both end columns
    kit = kits.load(kit_name)
    gate_length = length(kit)
    pitch = finger_pitch(kit, gate_length)
    left_gap = half_column(kit, gate_length)
    right_gap = pitch - gate_length - left_gap
    left_end, right_end = -left_gap, 12 * pitch + right_gap
    centres = [k * pitch + left_gap + gate_length / 2 for k in range(12)]
    members = {"a": [2, 3, 8, 9], "b": [4, 5, 6, 7]}

    status, figures, _ = run(capsys, row(tmp_path, "dABBAd", kit_name), kit=kit_name)
    assert status == 0
    for name, chosen in members.items():
        x = sum(centres[k] for k in chosen) / 4
        y = WIDTH / 2
        moment = sum((centres[k] - x) ** 2 for k in chosen) / 4
        edge = sum(1 / (centres[k] - left_end) + 1 / (right_end - centres[k]) for k in chosen) / 4
        prefix = f"centroid.pair.{name}"
        assert figures[f"{prefix}.fingers"] == "4"
        assert float(figures[f"{prefix}.x_um"]) == pytest.approx(x / 1000, abs=1e-3)
        assert float(figures[f"{prefix}.y_um"]) == pytest.approx(y / 1000, abs=1e-3)
        assert float(figures[f"{prefix}.second_moment_um2"]) == pytest.approx(moment / 1e6, rel=1e-3)
        assert float(figures[f"{prefix}.edge_index_per_um"]) == pytest.approx(edge * 1000, rel=1e-3)


def test_command_line(tmp_path):
    gds = row(tmp_path, "dABBAd")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "holquad.centroid", str(gds), "--kit", "sg13g2",
               "--description", str(PAIR)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert (result.returncode, result.stderr) == (0, "")
    assert result.stdout.splitlines()[-1] == "centroid.pair = pass"


@pytest.mark.parametrize("case", ["absent.gds", "centroid_mirror_garbled.toml", "absent.toml"])
def test_command_line_refuses_unreadable_mirror_inputs(tmp_path, case):
    gds, description = row(tmp_path, "dABBAd"), MIRROR_PAIRS[0]
    if case == "absent.gds":
        gds = tmp_path / case
    elif case == "absent.toml":
        description = tmp_path / case
    else:
        description = CASES / case
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "holquad.centroid", str(gds), "--kit", "sg13g2",
               "--description", str(description)]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr.startswith("centroid: ") and case in result.stderr


def test_turned_unit_fails(capsys, tmp_path):
    kit = kits.load("sg13g2")
    canvas = Canvas(kit)
    master, _ = draw_mos(canvas, "nmos_nf2", WIDTH, length(kit), 2, strap_width(kit))
    canvas.cell("pair").insert(kdb.CellInstArray(master.cell_index(), kdb.Trans(1, False, 0, 0)))
    canvas.layout.write(str(tmp_path / "pair.gds"))
    status, figures, errors = run(capsys, tmp_path / "pair.gds")
    assert (status, figures) == (2, {})
    assert len(errors) == 1 and "lacks diffusion on one side" in errors[0]


# mirror groups

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """Structures of tests/cases drawn once for each kit, as (description, kit) -> GDS."""
    folder = tmp_path_factory.mktemp("layouts")
    drawn = {}

    def layout(name, kit):
        if (name, kit) not in drawn:
            path = folder / kit / f"{Path(name).stem}.gds"
            build(CASES / name, kit, SIZES, path)
            drawn[(name, kit)] = path
        return drawn[(name, kit)]
    return layout


@pytest.mark.parametrize("description", MIRROR_PAIRS)
def test_mirror_sets_of_unequal_size_pass(capsys, tmp_path, description):
    larger = Unit("B", fingers=4)
    gds = draw(tmp_path / "pair.gds", [(0, 0, [Unit("d"), Unit("A"), larger, larger, Unit("A"),
                                              Unit("d")])])
    status, figures, errors = run(capsys, gds, description)
    assert (status, errors, figures["centroid.pair"]) == (0, [], "pass")
    assert figures["centroid.pair.kind"] == "mirror"
    assert (figures["centroid.pair.a.fingers"], figures["centroid.pair.b.fingers"]) == ("4", "8")
    assert figures["centroid.pair.a.x_um"] == figures["centroid.pair.b.x_um"]
    assert figures["centroid.pair.a.y_um"] == figures["centroid.pair.b.y_um"]


@pytest.mark.parametrize("description", MIRROR_PAIRS)
@pytest.mark.parametrize("shifted", ["A", "B"])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, fails", [(10, True), (9, False)])
def test_mirror_centroids_half_a_placement_pitch_apart(capsys, tmp_path, description, shifted,
                                                       axis, shift, fails):
    # A has one unit of 2 fingers in each row and B one of 4, so the centroids coincide.
    # Moving one unit of a set moves that set's centroid by half the shift.
    lower = [Unit("d"), Unit("A"), Unit("B", fingers=4), Unit("d")]
    upper = [Unit("d"), Unit("B", fingers=4), Unit("A"), Unit("d")]
    setattr(lower[1 if shifted == "A" else 2], "d" + axis, shift)
    gds = draw(tmp_path / "pair.gds", [(0, 0, lower), (0, ROW_PITCH, upper)])
    status, figures, errors = run(capsys, gds, description)
    a, b = (float(figures[f"centroid.pair.{name}.{axis}_um"]) for name in "ab")
    assert abs(a - b) == pytest.approx(shift / 2000, abs=1e-6)
    assert (figures["centroid.pair.a.fingers"], figures["centroid.pair.b.fingers"]) == ("4", "8")
    assert status == (1 if fails else 0)
    first, second = ("a", "b") if description == MIRROR_PAIRS[0] else ("b", "a")
    if fails:
        assert errors == [f"centroid.pair ({first}, {second}): centroids 0.0050 um apart in "
                          f"{axis}, half the placement pitch is 0.0050 um"]
    else:
        assert errors == []


@pytest.mark.parametrize("description", [PAIR, MIRROR_PAIRS[0]])
def test_separators_count_as_dummies(capsys, tmp_path, description):
    status, figures, errors = run(capsys, row(tmp_path, "dASBBSAd"), description)
    assert (status, errors, figures["centroid.pair"]) == (0, [], "pass")


@pytest.mark.parametrize("description", [PAIR, MIRROR_PAIRS[0]])
def test_separator_off_the_body_is_foreign(capsys, tmp_path, description):
    status, figures, errors = run(capsys, row(tmp_path, "dAXBBXAd"), description)
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert len(errors) == 4 and all("foreign gate" in line and "on gx" in line for line in errors)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("description", MIRRORS)
def test_output_around_reference_passes(capsys, layouts, kit, description):
    gds = layouts("centroid_mirror.toml", kit)
    status, figures, errors = run(capsys, gds, description, kit)
    assert (status, errors, figures["centroid.mirror"]) == (0, [], "pass")
    assert figures["centroid.mirror.kind"] == "mirror"
    assert (figures["centroid.mirror.ref.fingers"], figures["centroid.mirror.out.fingers"]) == ("2", "80")
    assert figures["centroid.mirror.ref.x_um"] == figures["centroid.mirror.out.x_um"]
    assert figures["centroid.mirror.ref.y_um"] == figures["centroid.mirror.out.y_um"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("description", MIRRORS)
def test_output_to_one_side_fails(capsys, layouts, kit, description):
    # the reference's unit is the first of the row and the output's 40 units follow it,
    # so the centroids lie 41 finger pitches apart
    gds = layouts("centroid_mirror_one_side.toml", kit)
    status, figures, errors = run(capsys, gds, description, kit)
    assert status == 1 and figures["centroid.mirror"] == "fail"
    assert (figures["centroid.mirror.ref.fingers"], figures["centroid.mirror.out.fingers"]) == ("2", "80")
    apart = 41 * finger_pitch(kits.load(kit), 150) / 1000
    first, second = ("ref", "out") if description == MIRRORS[0] else ("out", "ref")
    assert errors == [f"centroid.mirror ({first}, {second}): centroids {apart:.4f} um apart in x, "
                      f"half the placement pitch is 0.0050 um"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("description", MATCHED_MIRRORS)
def test_mirror_reported_as_matched_pair_fails(capsys, layouts, kit, description):
    gds = layouts("centroid_mirror.toml", kit)
    status, figures, errors = run(capsys, gds, description, kit)
    assert status == 1 and figures["centroid.pair"] == "fail"
    assert figures["centroid.pair.kind"] == "matched"
    sizes = {"ref": ("2", "2.0000"), "out": ("80", "80.0000")}
    first, second = ("ref", "out") if description == MATCHED_MIRRORS[0] else ("out", "ref")
    assert errors == [
        f"centroid.pair ({first}, {second}): {sizes[first][0]} against {sizes[second][0]} fingers",
        f"centroid.pair ({first}, {second}): total gate width {sizes[first][1]} against "
        f"{sizes[second][1]} um"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("layout, description, where", [
    ("centroid_mirror.toml", "centroid_pmos_mirror.toml", "inside"),
    ("centroid_pmos_mirror.toml", "centroid_mirror.toml", "outside"),
])
def test_gates_of_the_other_kind_are_not_read(capsys, layouts, kit, layout, description, where):
    gds = layouts(layout, kit)
    cell = load(CASES / layout).name
    status, figures, errors = run(capsys, gds, CASES / description, kit, cell)
    assert (status, figures) == (2, {})
    assert errors == [f"centroid: cell '{cell}' holds no gate (poly over active {where} the n-well)"]


@pytest.mark.parametrize("kit", KITS)
def test_mirror_figures_against_gate_positions(capsys, layouts, kit):
    # pmos_mirror in units of 2 fingers; the first row of the pattern is the lower one.
    # The poly fingers over active are read from the GDS and sorted by row and x, the
    # 2 end dummies of each row are dropped and the rest are given to R and O in the
    # order of the pattern. Every finger has the same width, so each set's centroid is
    # the plain mean of its finger centres, which must equal the report's x_um and y_um.
    pattern = "RRRO / ORRR"
    description = CASES / "centroid_pmos_mirror.toml"
    assert load(description).pattern == pattern
    gds = layouts("centroid_pmos_mirror.toml", kit)

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("pmos_mirror")
    top.flatten(True)
    layers = kits.load(kit).layers

    def boxes(key):
        return [shape.bbox() for shape in top.shapes(layout.layer(*layers[key])).each()]

    actives = boxes("active")
    centres = set()
    for poly in boxes("poly"):
        for active in actives:
            if (active.left <= poly.left and poly.right <= active.right
                    and poly.bottom < active.bottom and active.top < poly.top):
                centres.add(((poly.left + poly.right) / 2, (active.bottom + active.top) / 2))
    rows = sorted({y for _, y in centres})
    assert len(rows) == 2

    positions = {"R": [], "O": []}
    for y, letters in zip(rows, pattern.split(" / ")):
        xs = sorted(x for x, y_of in centres if y_of == y)
        assert len(xs) == 2 + 2 * len(letters) + 2
        for k, letter in enumerate(letters):
            positions[letter] += [(x, y) for x in xs[2 + 2 * k:4 + 2 * k]]

    status, figures, errors = run(capsys, gds, description, kit)
    assert (status, errors) == (0, [])
    for name, places in positions.items():
        count = len(places)
        x = Fraction(sum(Fraction(x) for x, _ in places), count * 1000)
        y = Fraction(sum(Fraction(y) for _, y in places), count * 1000)
        prefix = f"centroid.mirror.{name}"
        assert figures[f"{prefix}.fingers"] == str(count)
        assert figures[f"{prefix}.x_um"] == f"{float(x):.4f}"
        assert figures[f"{prefix}.y_um"] == f"{float(y):.4f}"


# library pairs and mirrors

LIBRARY_PREFIXES = ("dp_", "nmirror", "pmirror")


def library(kit):
    return tomllib.loads((ROOT / "sizes" / f"lib_{kit}.toml").read_text())


LIBRARY = [(kit, cell) for kit in KITS for cell in library(kit) if cell.startswith(LIBRARY_PREFIXES)]


@pytest.mark.parametrize("kit", KITS)
def test_library_lists_hold_pairs_and_both_kinds_of_mirror(kit):
    kinds = set()
    for cell, entry in library(kit).items():
        if cell.startswith(LIBRARY_PREFIXES):
            description = load(ROOT / entry["description"])
            kinds.add((description.structure, description.kind))
    assert {("dp", "nmos"), ("mirror", "nmos"), ("mirror", "pmos")} <= kinds


@pytest.mark.parametrize("kit, cell", LIBRARY)
def test_library_pairs_and_mirrors_pass(capsys, tmp_path, kit, cell):
    entry = library(kit)[cell]
    path = ROOT / entry["description"]
    description = load(path)
    description.name = cell
    sizes = {key: value for key, value in entry.items() if key != "description"}
    draw_structure(description, kits.load(kit), sizes, tmp_path / f"{cell}.gds")

    status, figures, errors = run(capsys, tmp_path / f"{cell}.gds", path, kit, cell)
    assert (status, errors) == (0, [])
    totals = description.plan["fingers"]
    for group, sets, kind in description.groups():
        assert figures[f"centroid.{group}"] == "pass"
        assert figures[f"centroid.{group}.kind"] == kind
        for name, members in sets.items():
            assert int(figures[f"centroid.{group}.{name}.fingers"]) == sum(totals[m] for m in members)
