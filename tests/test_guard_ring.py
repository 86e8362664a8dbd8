import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from holquad import kits
from holquad.build import build
from holquad.devices import Canvas, draw_mos, draw_tap_ring, nm, rule as kit_rule, strap_width

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RULE_PATH = ROOT / "rules" / "guard_ring.py"
CONFIG = ROOT / "rules" / "guard_ring.toml"
DESCRIPTION = ROOT / "descriptions" / "sqr.toml"
NO_RING = CASES / "sqr_no_ring.toml"
SCHEMATIC = ROOT / "schematics" / "sg13g2" / "sqr.spice"
SIZES = ROOT / "sizes" / "sg13g2.toml"
KIT = kits.load("sg13g2")
RING_WIDTH = nm(0.36)

_spec = importlib.util.spec_from_file_location("guard_ring_rule", RULE_PATH)
guard_ring = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(guard_ring)


# helpers

def run(gds, schematic=SCHEMATIC, config=CONFIG, kit="sg13g2", cell="sqr"):
    return guard_ring.check(kit, str(gds), str(schematic), cell, str(config))


def assert_clean(result):
    values, faults = result
    assert faults == []
    return values


def assert_fault(result, *words):
    """The rule failed, every fault line says 'guard ring', one line holds all words."""
    values, faults = result
    assert faults, f"rule passed: {values}"
    assert all("guard ring" in line for line in faults), faults
    assert any(all(w in line for w in words) for line in faults), faults
    return faults


def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(RULE_PATH), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def cli_args(gds, kit="sg13g2", schematic=SCHEMATIC, config=CONFIG):
    return ["--kit", kit, "--gds", gds, "--schematic", schematic, "--cell", "sqr",
            "--config", config]


def built(tmp_path, description=DESCRIPTION, name="quad"):
    out = tmp_path / f"{name}.gds"
    build(description, "sg13g2", SIZES, out)
    return out


def read_flat(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(-1, True)
    return layout, top


def paste(canvas, cell, gds, dx=0, dy=0):
    """Copy the flattened shapes of a built GDS into cell, moved by (dx, dy); return the box."""
    layout, top = read_flat(gds)
    move = kdb.Trans(dx, dy)
    for key, (layer, datatype) in KIT.layers.items():
        index = layout.find_layer(kdb.LayerInfo(layer, datatype))
        if index is not None:
            cell.shapes(canvas.index[key]).insert(top.shapes(index), move)
    return top.bbox().transformed(move)


def block_ring(canvas, cell, box, margin=nm(1.0)):
    """A larger substrate-tap ring around box (the block ring)."""
    draw_tap_ring(canvas, cell, (box.left - margin - RING_WIDTH, box.bottom - margin - RING_WIDTH,
                                 box.right + margin + RING_WIDTH, box.top + margin + RING_WIDTH),
                  RING_WIDTH)


def add_unit(canvas, cell, name, x, y, fingers=2, pmos=False):
    """A draw_mos unit (another device group) at (x, y); a p-channel one sits in nwell
    under the p implant. Returns its box."""
    unit, geometry = draw_mos(canvas, name, nm(3.0), nm(0.18), fingers, strap_width(KIT))
    if pmos:
        canvas.box(unit, "pplus", -geometry["half_column"] - 30, -30,
                   geometry["cell_width"] + geometry["half_column"] + 30, geometry["width"] + 30)
        canvas.box(unit, "nwell", -geometry["half_column"] - 400, -600,
                   geometry["cell_width"] + geometry["half_column"] + 400,
                   geometry["poly_bar"][1] + 400)
    cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))
    return unit.bbox().moved(x, y)


def write(canvas, path):
    canvas.layout.write(str(path))
    return path


def pair_description(tmp_path, first, second, ring):
    """A 64-gate row of two devices of guard_ring_sqr_pairs.spice, with or without its own ring."""
    gates = {"A": "rf_p", "B": "rf_n", "C": "rf_cm", "D": "rf_cm"}
    drains = {"A": "sq_main", "B": "sq_main", "C": "sq_dummy", "D": "sq_dummy"}
    text = f'name = "sqr"\npattern = "{first}{second}{second}{first}"\ndummies = 0\nbody = "vss"\n'
    for device in (first, second):
        text += (f'\n[device.{device}]\nkind = "nmos"\ngate = "{gates[device]}"\n'
                 f'drain = "{drains[device]}"\nsource = "vss"\nfingers = 16\nsize = "squarer"\n')
    if ring:
        text += '\n[ring]\nnet = "vss"\n'
    path = tmp_path / f"pair_{first}{second}{'_ring' if ring else ''}.toml"
    path.write_text(text)
    return built(tmp_path, path, path.stem)


def two_rows(tmp_path, first, second):
    """Two pair rows side by side in one top cell sqr."""
    canvas = Canvas(KIT)
    top = canvas.cell("sqr")
    box = paste(canvas, top, first)
    paste(canvas, top, second, dx=box.right + nm(3.0))
    return write(canvas, tmp_path / "pairs.gds")


PAIRS = dict(schematic=CASES / "guard_ring_sqr_pairs.spice", config=CASES / "guard_ring_pairs.toml")


# the quad

def test_quad_with_its_own_ring_passes(tmp_path):
    values = assert_clean(run(built(tmp_path)))
    assert values["guard_ring.sqr.gates"] == 132
    assert values["guard_ring.sqr.quad.gates"] == 132
    assert values["guard_ring.sqr.quad"] == "pass"


def test_command_line_passes_and_prints_values(tmp_path):
    done = cli(*cli_args(built(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert "guard_ring.sqr.gates = 132" in done.stdout.splitlines()
    assert "guard_ring.sqr.quad = pass" in done.stdout.splitlines()


def test_command_line_fails_with_one_line_per_fault(tmp_path):
    done = cli(*cli_args(built(tmp_path, NO_RING)))
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert lines and all("guard ring" in line for line in lines)
    assert "pass" not in done.stdout


def test_quad_without_ring_inside_a_block_ring_with_another_group_fails(tmp_path):
    quad = built(tmp_path, NO_RING)
    canvas = Canvas(KIT)
    top = canvas.cell("sqr")
    box = paste(canvas, top, quad)
    box += add_unit(canvas, top, "other_nf2", box.right + nm(2.0), box.bottom + nm(1.5))
    block_ring(canvas, top, box)
    gds = write(canvas, tmp_path / "block.gds")
    # the schematic holds the other group's device too, so only the ring can fail
    faults = assert_fault(run(gds, schematic=CASES / "guard_ring_sqr_block.spice"),
                          "'quad'", "no guard ring of its own", "rings hold: 134")
    assert len(faults) == 1


def test_quad_without_ring_entry_alone_fails(tmp_path):
    # the description lost its [ring]; the rule's configuration still names the group
    faults = assert_fault(run(built(tmp_path, NO_RING)), "'quad'", "no closed ring")
    assert len(faults) == 1


def test_one_pitch_gap_in_the_ring_fails(tmp_path):
    layout, top = read_flat(built(tmp_path))
    hole = guard_ring.find_rings(layout, top, KIT)[0].hole.bbox()
    pitch = kit_rule(KIT, "contact.size") + kit_rule(KIT, "contact.space")
    middle = hole.center().y
    # across the left side, implant enclosure included, over one contact pitch
    cut = kdb.Region(kdb.Box(hole.left - RING_WIDTH - nm(0.1), middle - pitch // 2,
                             hole.left + nm(0.1), middle + pitch // 2))
    for key in ("active", KIT.tap_implant, "metal1"):
        shapes = top.shapes(layout.find_layer(kdb.LayerInfo(*KIT.layers[key])))
        kept = kdb.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    contacts = top.shapes(layout.find_layer(kdb.LayerInfo(*KIT.layers["contact"])))
    region = kdb.Region(contacts)
    assert region.interacting(cut).count() >= 1
    kept = region.not_interacting(cut)
    contacts.clear()
    contacts.insert(kept)
    gds = tmp_path / "gap.gds"
    layout.write(str(gds))
    assert_fault(run(gds), "'quad'", "no closed ring")


def test_nested_rings_pass_in_both_orders(tmp_path):
    quad = built(tmp_path)
    for order in ("ring_first", "quad_first"):
        canvas = Canvas(KIT)
        top = canvas.cell("sqr")
        box = kdb.Layout()
        box.read(str(quad))
        box = box.top_cell().bbox()
        if order == "ring_first":
            block_ring(canvas, top, box)
            paste(canvas, top, quad)
        else:
            paste(canvas, top, quad)
            block_ring(canvas, top, box)
        gds = write(canvas, tmp_path / f"nested_{order}.gds")
        layout, cell = guard_ring.read_layout(gds, "sqr")
        assert len(guard_ring.find_rings(layout, cell, KIT)) == 2
        values = assert_clean(run(gds))
        assert values["guard_ring.sqr.rings"] == 2
        assert values["guard_ring.sqr.quad"] == "pass"


def test_rings_are_filled_innermost_first_whatever_their_order():
    # unit-level check of the least-area pick: a small ring inside a large one
    outer = kdb.Polygon(kdb.Box(0, 0, 10000, 10000))
    inner = kdb.Polygon(kdb.Box(2000, 2000, 8000, 8000))
    gates = kdb.Region()
    for x in range(3000, 7000, 1000):
        gates.insert(kdb.Box(x, 4000, x + 180, 5000))
    for rings in ([outer, inner], [inner, outer]):
        filled = guard_ring.fill_rings([guard_ring.Ring(p, p.area()) for p in rings],
                                       gates, kdb.Region())
        assert [(r.area, r.gates) for r in filled] == [(inner.area(), 4), (outer.area(), 0)]


def quad_and_pmos_in_block_ring(tmp_path, description, name):
    canvas = Canvas(KIT)
    top = canvas.cell("sqr")
    box = paste(canvas, top, built(tmp_path, description))
    box += add_unit(canvas, top, "pmos_nf2", box.right + nm(2.0), box.bottom + nm(1.5), pmos=True)
    block_ring(canvas, top, box)
    return write(canvas, tmp_path / f"{name}.gds")


def test_block_ring_with_quad_ring_and_other_group_between_passes(tmp_path):
    # the p-channel unit sits in the block ring, outside the quad ring
    gds = quad_and_pmos_in_block_ring(tmp_path, DESCRIPTION, "block_pmos")
    assert_clean(run(gds, schematic=CASES / "guard_ring_sqr_pmos.spice"))


def test_p_channel_device_in_the_quad_innermost_ring_fails(tmp_path):
    # the block ring holds exactly the quad's 132 n-channel gates, plus a p-channel unit
    gds = quad_and_pmos_in_block_ring(tmp_path, NO_RING, "quad_pmos")
    assert_fault(run(gds, schematic=CASES / "guard_ring_sqr_pmos.spice"), "'quad'", "nwell")


# two groups

def test_two_groups_each_in_its_own_ring_pass(tmp_path):
    gds = two_rows(tmp_path, pair_description(tmp_path, "A", "B", ring=True),
                   pair_description(tmp_path, "C", "D", ring=True))
    values = assert_clean(run(gds, **PAIRS))
    assert values["guard_ring.sqr.main"] == values["guard_ring.sqr.dummy"] == "pass"


def test_two_groups_claiming_one_ring_fail(tmp_path):
    gds = two_rows(tmp_path, pair_description(tmp_path, "A", "B", ring=True),
                   pair_description(tmp_path, "C", "D", ring=False))
    assert_fault(run(gds, **PAIRS), "'main'", "'dummy'", "claim one guard ring")


def test_two_groups_claiming_one_ring_fail_in_assign():
    hole = kdb.Polygon(kdb.Box(0, 0, 1000, 1000))
    ring = guard_ring.Ring(hole, hole.area(), gates=64)
    groups = [guard_ring.Group("main", ["XMA1", "XMA2", "XMB1", "XMB2"], 64),
              guard_ring.Group("dummy", ["XMC1", "XMC2", "XMD1", "XMD2"], 64)]
    faults = guard_ring.assign(groups, [ring])
    assert len(faults) == 1 and "claim one guard ring" in faults[0]


@pytest.mark.xfail(strict=False, reason="listed miss: the layout carries no instance names, so "
                   "two groups of equal gate count, each ringed, but with their devices swapped "
                   "between the rings (A with C, B with D) pass on counts")
def test_two_groups_swapped_between_equal_rings_fail(tmp_path):
    gds = two_rows(tmp_path, pair_description(tmp_path, "A", "C", ring=True),
                   pair_description(tmp_path, "B", "D", ring=True))
    assert_fault(run(gds, **PAIRS), "guard ring")


def cut_ring(tmp_path, keys, contacts_removed, name):
    """Remove keys over the left side of the ring around its middle, and the given
    number of contacts of that side nearest the middle."""
    layout, top = read_flat(built(tmp_path))
    hole = guard_ring.find_rings(layout, top, KIT)[0].hole.bbox()
    middle = hole.center().y
    cut = kdb.Region(kdb.Box(hole.left - RING_WIDTH - nm(0.1), middle - nm(0.1),
                             hole.left + nm(0.1), middle + nm(0.1)))
    for key in keys:
        shapes = top.shapes(layout.find_layer(kdb.LayerInfo(*KIT.layers[key])))
        kept = kdb.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    shapes = top.shapes(layout.find_layer(kdb.LayerInfo(*KIT.layers["contact"])))
    side = kdb.Region(shapes).interacting(kdb.Region(kdb.Box(
        hole.left - RING_WIDTH, hole.bottom, hole.left, hole.top)))
    nearest = sorted(side.each(), key=lambda p: abs(p.bbox().center().y - middle))
    removed = kdb.Region()
    for polygon in nearest[:contacts_removed]:
        removed.insert(polygon)
    kept = kdb.Region(shapes) - removed
    shapes.clear()
    shapes.insert(kept)
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))
    return gds


def test_ring_with_metal1_cut_fails(tmp_path):
    gds = cut_ring(tmp_path, ["metal1"], 1, "metal_cut")
    assert_fault(run(gds), "'quad'", "open in metal1")


def test_ring_with_one_contact_missing_passes(tmp_path):
    gds = cut_ring(tmp_path, [], 1, "one_contact")
    assert_clean(run(gds))


def test_ring_with_two_contacts_missing_fails(tmp_path):
    gds = cut_ring(tmp_path, [], 2, "two_contacts")
    assert_fault(run(gds), "'quad'", "without a contact")


# GDS faults

def test_empty_gds_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = KIT.dbu_um
    layout.create_cell("sqr")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    assert_fault(run(gds), "no gates", "another kit")


def test_gds_on_another_layer_table_fails(tmp_path):
    layout, top = read_flat(built(tmp_path))
    moved = kdb.Layout()
    moved.dbu = layout.dbu
    cell = moved.create_cell("sqr")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        cell.shapes(moved.layer(info.layer + 100, info.datatype)).insert(top.shapes(index))
    gds = tmp_path / "other_layers.gds"
    moved.write(str(gds))
    assert_fault(run(gds), "no gates", "wrong layer table")


def test_missing_top_cell_fails(tmp_path):
    layout, top = read_flat(built(tmp_path))
    top.name = "amp"
    gds = tmp_path / "amp.gds"
    layout.write(str(gds))
    assert_fault(run(gds), "no cell 'sqr'", "amp")


def test_missing_gds_fails(tmp_path):
    assert_fault(run(tmp_path / "absent.gds"), "absent.gds")


def test_text_file_renamed_gds_fails(tmp_path):
    text = tmp_path / "notes.txt"
    text.write_text("this is a text file, not a layout\n")
    gds = text.rename(tmp_path / "notes.gds")
    assert_fault(run(gds), "garbled")


def test_truncated_gds_fails(tmp_path):
    data = built(tmp_path).read_bytes()
    for length in (len(data) // 2, len(data) - 4):
        gds = tmp_path / f"truncated_{length}.gds"
        gds.write_bytes(data[:length])
        assert_fault(run(gds), "truncated")


# schematic faults

def test_missing_schematic_fails(tmp_path):
    assert_fault(run(built(tmp_path), schematic=tmp_path / "absent.spice"), "schematic",
                 "absent.spice")


@pytest.mark.parametrize("case,words", [
    ("guard_ring_garbled.spice", ("no sg13_lv_nmos instance",)),
    ("guard_ring_bad_ng.spice", ("ng=eight", "not a number")),
])
def test_garbled_schematic_fails(tmp_path, case, words):
    assert_fault(run(built(tmp_path), schematic=CASES / case), *words)


def test_binary_schematic_fails(tmp_path):
    gds = built(tmp_path)
    assert_fault(run(gds, schematic=gds), "schematic", "garbled")


def test_schematic_without_the_cell_fails(tmp_path):
    schematic = tmp_path / "amp.spice"
    schematic.write_text(SCHEMATIC.read_text().replace(".subckt sqr", ".subckt amp"))
    assert_fault(run(built(tmp_path), schematic=schematic), "no .subckt sqr")


def test_schematic_with_one_device_fewer_fails(tmp_path):
    faults = assert_fault(run(built(tmp_path), schematic=CASES / "guard_ring_sqr_one_fewer.spice"),
                          "132 NMOS gates", "has 128")
    assert any("XME" in line for line in faults)


def test_schematic_parsing_counts_ng_times_m_with_continuations():
    text = ("* deck\n.subckt sqr a b vss\nXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u\n"
            "+ ng=4 m=2\nxm2 a b vss vss SG13_LV_NMOS w = 1u l = 0.13u $ no ng\n"
            "XP1 a b vss vss sg13_lv_pmos ng=6\n.ends\n")
    instances = guard_ring.parse_schematic(text, "sqr")
    assert {k: (v.model, v.gates) for k, v in instances.items()} == {
        "XM1": ("sg13_lv_nmos", 8), "XM2": ("sg13_lv_nmos", 1), "XP1": ("sg13_lv_pmos", 6)}


# configuration and kit faults

def test_missing_configuration_fails(tmp_path):
    assert_fault(run(built(tmp_path), config=tmp_path / "absent.toml"), "configuration",
                 "absent.toml")


def test_garbled_configuration_fails(tmp_path):
    assert_fault(run(built(tmp_path), config=CASES / "guard_ring_garbled.toml"), "configuration",
                 "garbled")


def test_cell_absent_from_configuration_fails(tmp_path):
    assert_fault(run(built(tmp_path), config=CASES / "guard_ring_other_cell.toml"),
                 "no entry for cell 'sqr'")


def test_configuration_naming_an_unknown_device_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[sqr]\ngroups = [{name = "quad", devices = ["XMA1", "XMA2", '
                      '"XMB1", "XMB2", "XMC1", "XMC2", "XMD1", "XMD2", "XME", "XMZ"]}]\n')
    assert_fault(run(built(tmp_path), config=config), "'quad'", "XMZ")


def test_configuration_with_a_device_in_two_groups_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[sqr]\ngroups = [{name = "a", devices = ["XMA1", "XMB1"]},\n'
                      '          {name = "b", devices = ["XMB1", "XMC1"]}]\n')
    assert_fault(run(built(tmp_path), config=config), "XMB1", "'a'", "'b'")


def test_unknown_kit_fails_listing_the_known_kits(tmp_path):
    gds = built(tmp_path)
    assert_fault(run(gds, kit="nokit"), "unknown kit 'nokit'", "known kits: sg13g2")
    done = cli(*cli_args(gds, kit="nokit"))
    assert done.returncode != 0
    assert "guard ring" in done.stderr and "known kits: sg13g2" in done.stderr


def test_every_ringed_description_is_configured():
    configured = tomllib.loads(CONFIG.read_text())
    for path in sorted((ROOT / "descriptions").glob("*.toml")):
        description = tomllib.loads(path.read_text())
        if "ring" in description:
            assert description["name"] in configured, f"{path.name} names a ring"
