from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import kits
from holquad.build import build, load_sizes, read_toml
from holquad.description import DescriptionError, load, parse
from holquad.netlist import write as write_netlist
from holquad.patterns import SEPARATOR_UNIT, RowError, place_rows, spread, symmetric_row
from holquad.structures.rows import SizeError
from layout_checks import net_names

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = CASES / "sizes_structures.toml"
KITS = ("sg13g2", "sky130")
LIBRARY = ["dp_balun", "dp_interstage", "dp_lower", "nmirror", "pmirror", "pmirror_quad"]


def gate_count(path, kit_name, cell):
    kit = kits.load(kit_name)
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    region = {key: kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layers[key])))
              for key in ("poly", "active")}
    return (region["poly"] & region["active"]).merged().count()


def library_entry(kit, cell):
    entry = read_toml(ROOT / "sizes" / f"lib_{kit}.toml")[cell]
    return ROOT / entry["description"], {k: v for k, v in entry.items() if k != "description"}


# the library cells at the generator's sizes

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", LIBRARY)
def test_library_structure_agrees_with_its_description(tmp_path, kit, cell):
    path, cell_sizes = library_entry(kit, cell)
    sizes_file = tmp_path / "sizes.toml"
    sizes_file.write_text("".join(f"[{cell}.{name}]\nfinger_width = {size['finger_width']}\n"
                                  f"length = {size['length']}\n" for name, size in cell_sizes.items()))
    out = tmp_path / f"{cell}.gds"
    report = build(path, kit, sizes_file, out)
    description = load(path)
    rows, _ = place_rows(description)
    placed = sum(unit.fingers for row in rows for unit in row)
    assert gate_count(out, kit, cell) == placed
    assert sum(description.plan["fingers"].values()) == sum(
        unit.fingers for row in rows for unit in row if unit.name in description.devices)
    layout = kdb.Layout()
    layout.read(str(out))
    assert net_names(layout, layout.cell(cell), kits.load(kit)) == sorted(description.nets())
    for group, sets in report["sets"].items():
        assert len(set(sets.values())) == 1, (group, sets)


def test_generator_devices_keep_their_schematic_finger_counts():
    totals = {cell: load(ROOT / "descriptions" / f"{cell}.toml").plan["fingers"] for cell in LIBRARY}
    assert totals["dp_balun"] == {"A": 200, "B": 200}
    assert totals["dp_interstage"] == {"A": 96, "B": 96}
    assert totals["dp_lower"] == {"A": 20, "B": 20}
    assert totals["nmirror"] == {"R": 4, "P": 4, "C": 4, "Q": 4, "I": 48, "B": 160,
                                 "K": 8, "X": 8, "Y": 8, "Z": 8}
    assert totals["pmirror"] == {"R": 32, "S": 16, "C": 16, "B": 64, "I": 16, "L": 16,
                                 "K": 64, "T": 32, "V": 32, "W": 128, "J": 32, "M": 32}
    assert totals["pmirror_quad"] == {"R": 128, "Q": 64}


# patterns

def test_spread_interleaves_by_share():
    assert spread({"A": 2, "B": 2}) == ["A", "B", "A", "B"]
    assert spread({"A": 1, "B": 3}) == ["B", "A", "B", "B"]
    assert spread({"B": 3, "A": 1}) == ["B", "B", "A", "B"]


@pytest.mark.parametrize("counts, row", [
    ({"R": 1, "T": 4}, ["T", "T", "R", "T", "T"]),
    ({"T": 4, "R": 1}, ["T", "T", "R", "T", "T"]),
    ({"A": 2, "B": 2}, ["B", "A", "A", "B"]),
    ({"A": 1, "B": 1}, None),
])
def test_symmetric_row_reads_the_same_from_both_ends(counts, row):
    assert symmetric_row(counts) == row


def test_mirror_of_forty_units_around_one_shares_its_centroid():
    description = load(CASES / "mirror_small.toml")
    assert description.plan["fingers"] == {"R": 2, "T": 80}
    _, report = place_rows(description)
    assert report["sets"]["mirror"]["R"] == report["sets"]["mirror"]["T"]
    row = description.rows[0]
    assert row.count("T") == 40 and row[20] == "R"


def test_pair_in_crossed_rows_swaps_its_devices():
    description = load(ROOT / "descriptions" / "dp_lower.toml")
    assert [row for row in description.rows] == [["A", "B"], ["B", "A"]]


def test_pair_with_its_tail_at_the_row_ends(tmp_path):
    description = load(CASES / "dp_tail.toml")
    assert description.rows == [["T", "A", "B", "T"], ["T", "B", "A", "T"]]
    out = tmp_path / "dp_tail.gds"
    build(CASES / "dp_tail.toml", "sg13g2", SIZES, out)
    layout = kdb.Layout()
    layout.read(str(out))
    assert net_names(layout, layout.cell("dp_tail"), kits.load("sg13g2")) == sorted(description.nets())


# separate sources

def test_separators_stand_between_separate_sources():
    description = load(ROOT / "descriptions" / "dp_lower.toml")
    rows, _ = place_rows(description)
    for row in rows:
        separators = [unit for unit in row if unit.name == SEPARATOR_UNIT]
        assert len(separators) == 1
        assert separators[0].nets[1] == "vss"
        assert {separators[0].nets[0], separators[0].nets[2]} == {"s_p", "s_n"}
    text = write_netlist(description, kits.load("sg13g2"),
                         {"pair": {"finger_width": 6.0, "length": 0.2}})
    assert "XMSEP1 s_n vss vss vss sg13_lv_nmos w=12u l=0.2u ng=2" in text.splitlines()
    assert "XMSEP2 s_p vss vss vss sg13_lv_nmos w=12u l=0.2u ng=2" in text.splitlines()


@pytest.mark.parametrize("kit", KITS)
def test_pmos_mirror_sits_in_its_well_with_its_well_ring(tmp_path, kit):
    out = tmp_path / "mirror_pmos.gds"
    build(CASES / "mirror_pmos.toml", kit, SIZES, out)
    module = kits.load(kit)
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell("mirror_pmos")

    def region(key):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*module.layers[key]))).merged()

    gates = region("poly") & region("active")
    assert (gates - region("nwell")).is_empty()
    assert (gates - region(module.pmos_implant)).is_empty()
    assert region("nwell").count() == 1
    text = write_netlist(load(CASES / "mirror_pmos.toml"), module, load_sizes(SIZES, "mirror_pmos"))
    assert module.models["pmos"] in text and module.models["nmos"] not in text
    assert ".subckt mirror_pmos vg out vdd" in text


# refusals

@pytest.mark.parametrize("case, message", [
    ("mirror_two_odd.toml", "output U has an odd count of units .* T takes it"),
    ("mirror_two_odd_reversed.toml", "output U has an odd count of units .* T takes it"),
    ("mirror_rows_odd.toml", "output T has an odd count of units .* two rows cannot share"),
    ("mirror_not_diode.toml", "reference R is not diode connected"),
    ("mirror_pmos_no_well.toml", "p-channel devices need the net of their n-well as 'body'"),
    ("dp_unequal_size.toml", "the devices of the pair differ in size: A is pair .* B is other"),
    ("dp_unequal_fingers.toml", "the devices of the pair differ in size: A is pair with 12"),
])
def test_bad_structure_is_refused(tmp_path, case, message):
    out = tmp_path / "cell.gds"
    with pytest.raises(DescriptionError, match=message):
        build(CASES / case, "sg13g2", SIZES, out)
    assert not out.exists()


BASE = '''name = "cell"
structure = "{structure}"
body = "vss"
{keys}
[device.A]
kind = "nmos"
gate = "a"
drain = "x"
source = "vss"
fingers = 4
size = "unit"

[device.B]
kind = "{kind}"
gate = "{gate}"
drain = "y"
source = "vss"
fingers = 4
size = "unit"
'''


@pytest.mark.parametrize("structure, keys, kind, gate, message", [
    ("bridge", "", "nmos", "b", "unknown structure 'bridge', known structures: quad, dp, mirror"),
    ("dp", 'pair = ["A", "B"]\nunit = 2\nrows = 3\n', "nmos", "b", "rows must be 1 or 2"),
    ("dp", 'pair = ["A", "B"]\nunit = 3\n', "nmos", "b", "device A has 4 fingers, not a whole number"),
    ("dp", 'pair = ["A", "B"]\n', "nmos", "b", "unit must be the finger count"),
    ("dp", 'pair = ["A", "B"]\nunit = 2\npattern = "AB"\n', "nmos", "b", "computes its own pattern"),
    ("dp", 'pair = ["A", "B"]\nunit = 2\n', "pmos", "b", "one structure holds devices of one kind"),
    ("dp", 'pair = ["A", "B"]\nunit = 2\n', "nmos", "a", "both devices of the pair have their gate on a"),
    ("dp", 'pair = ["A", "C"]\nunit = 2\n', "nmos", "b", "pair must name the two devices"),
    ("mirror", 'reference = "C"\nunit = 2\n', "nmos", "a", "reference must name the mirror's diode"),
    ("mirror", 'reference = "A"\nunit = 2\n', "nmos", "b", "device B is neither an output"),
    ("quad", 'pattern = "AB"\nunit = 2\n', "nmos", "b", "a quad is drawn from its pattern"),
    ("mirror", 'reference = "A"\nunit = 2\n', "bipolar", "a", "unknown device kind 'bipolar'"),
])
def test_bad_plan_is_refused(structure, keys, kind, gate, message):
    with pytest.raises(DescriptionError, match=message):
        parse(BASE.format(structure=structure, keys=keys, kind=kind, gate=gate))


def test_pmos_ring_taps_the_well():
    text = BASE.format(structure="mirror", keys='reference = "A"\nunit = 2\n', kind="pmos",
                       gate="a").replace('kind = "nmos"', 'kind = "pmos"').replace('"vss"', '"vdd"')
    text = text.replace('drain = "x"', 'drain = "a"')
    parse(text + '\n[ring]\nnet = "vdd"\n')
    with pytest.raises(DescriptionError, match="its net must be the body vdd, not vss"):
        parse(text + '\n[ring]\nnet = "vss"\n')


@pytest.mark.parametrize("kit, width, message", [
    ("sg13g2", 0.295, r"finger width 0.295 um holds no contact"),
    ("sky130", 0.415, r"finger width 0.415 um is below the kit minimum 0.42 um \(difftap.2\)"),
])
def test_finger_too_narrow_is_refused(tmp_path, kit, width, message):
    sizes_file = tmp_path / "sizes.toml"
    sizes_file.write_text(f"[mirror_pmos.unit]\nfinger_width = {width}\nlength = 0.5\n")
    out = tmp_path / "cell.gds"
    with pytest.raises(SizeError, match=message):
        build(CASES / "mirror_pmos.toml", kit, sizes_file, out)
    assert not out.exists()


# arrays of different lengths in one row

def test_cascodes_of_another_length_stand_in_arrays_of_their_own():
    description = load(ROOT / "descriptions" / "nmirror.toml")
    rows, report = place_rows(description)
    segments = {}
    for unit in rows[0]:
        segments.setdefault(unit.segment, set()).add(unit.size)
    assert segments == {0: {"cascode"}, 1: {"unit"}, 2: {"cascode"}}
    mirror = {unit.segment for unit in rows[0] if unit.name in "RPCQIB"}
    assert mirror == {1}
    ends = [unit for unit in rows[0] if unit.name == "end"]
    assert [unit.segment for unit in ends] == [0, 0, 1, 1, 2, 2]
    assert len(set(report["sets"]["mirror"].values())) == 1


@pytest.mark.parametrize("kit", KITS)
def test_cascode_arrays_are_drawn_a_diffusion_space_apart(tmp_path, kit):
    path, cell_sizes = library_entry(kit, "nmirror_w1p0")
    sizes_file = tmp_path / "sizes.toml"
    sizes_file.write_text("".join(f"[nmirror.{name}]\nfinger_width = {size['finger_width']}\n"
                                  f"length = {size['length']}\n" for name, size in cell_sizes.items()))
    out = tmp_path / "nmirror.gds"
    build(path, kit, sizes_file, out)
    module = kits.load(kit)
    layout = kdb.Layout()
    layout.read(str(out))
    top = layout.cell("nmirror")
    active = kdb.Region(top.begin_shapes_rec(layout.layer(*module.layers["active"])))
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*module.layers["poly"])))
    # the rows' diffusion islands are the fingers' 1 um high, the ring is not
    rows = sorted((island for island in active.merged().each() if island.bbox().height() == 1000),
                  key=lambda island: island.bbox().left)
    assert len(rows) == 3
    lengths = [{gate.bbox().width() for gate in (poly & kdb.Region(island)).merged().each()}
               for island in rows]
    assert lengths == [{2000}, {1000}, {2000}]
    space = kits.load(kit).rules["active.space"][0] * 1000
    assert rows[1].bbox().left - rows[0].bbox().right >= space
    assert rows[2].bbox().left - rows[1].bbox().right >= space


def test_two_rows_of_two_lengths_are_refused(tmp_path):
    text = (ROOT / "descriptions" / "nmirror.toml").read_text().replace("rows = 1", "rows = 2")
    path = tmp_path / "nmirror.toml"
    path.write_text(text)
    path_sizes = tmp_path / "sizes.toml"
    path_sizes.write_text("[nmirror.unit]\nfinger_width = 1.0\nlength = 0.5\n"
                          "[nmirror.cascode]\nfinger_width = 1.0\nlength = 1.0\n")
    with pytest.raises(SizeError, match="different lengths are drawn in one row only"):
        build(path, "sg13g2", path_sizes, tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_fingers_of_two_widths_are_refused(tmp_path):
    path_sizes = tmp_path / "sizes.toml"
    path_sizes.write_text("[nmirror.unit]\nfinger_width = 1.0\nlength = 0.5\n"
                          "[nmirror.cascode]\nfinger_width = 2.0\nlength = 1.0\n")
    with pytest.raises(SizeError, match="must share its finger width"):
        build(ROOT / "descriptions" / "nmirror.toml", "sg13g2", path_sizes, tmp_path / "out.gds")


def test_group_across_two_lengths_is_refused():
    text = (CASES / "mirror_small.toml").read_text().replace(
        'drain = "out"\nsource = "vss"\nfingers = 80\nsize = "unit"',
        'drain = "out"\nsource = "vss"\nfingers = 80\nsize = "long"')
    description = parse(text)
    with pytest.raises(RowError, match="group 'mirror' holds devices of more than one size"):
        place_rows(description)
