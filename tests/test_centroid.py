import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import centroid, kits
from holquad.build import build
from holquad.devices import Canvas, draw_mos, finger_pitch, half_column, nm, strap_width

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PAIR = CASES / "centroid_pair.toml"
PAIR_REVERSED = CASES / "centroid_pair_reversed.toml"
ORDERS = [PAIR, PAIR_REVERSED]
KITS = ("sg13g2", "sky130")
WIDTH = 1000
ROW_PITCH = 4000

# gate and drain of each letter; every unit has its source columns on s
NETS = {"A": ("ga", "da"), "B": ("gb", "db"), "F": ("gf", "df"), "d": ("vss", "s")}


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
    ("centroid_no_group.toml", "centroid_no_group.toml: no matched group"),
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
def test_figures_against_hand_count(capsys, tmp_path, kit_name):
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


def test_turned_unit_fails(capsys, tmp_path):
    kit = kits.load("sg13g2")
    canvas = Canvas(kit)
    master, _ = draw_mos(canvas, "nmos_nf2", WIDTH, length(kit), 2, strap_width(kit))
    canvas.cell("pair").insert(kdb.CellInstArray(master.cell_index(), kdb.Trans(1, False, 0, 0)))
    canvas.layout.write(str(tmp_path / "pair.gds"))
    status, figures, errors = run(capsys, tmp_path / "pair.gds")
    assert (status, figures) == (2, {})
    assert len(errors) == 1 and "lacks diffusion on one side" in errors[0]
