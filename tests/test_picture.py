import klayout.db as kdb
import klayout.lay as klay
import pytest

from holquad import kits, picture


def write_cell(path, name="pair"):
    """A small sg13g2 cell: two gates on one active strip, a metal1 strap with its pin and label."""
    kit = kits.load("sg13g2")
    layout = kdb.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell(name)

    def shape(layer, left, bottom, right, top):
        index = layout.layer(*kit.layers[layer])
        cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))

    shape("active", 0.0, 0.0, 2.0, 1.0)
    shape("poly", 0.5, -0.2, 0.63, 1.2)
    shape("poly", 1.3, -0.2, 1.43, 1.2)
    shape("metal1", 0.0, 1.4, 2.0, 1.6)
    shape("metal1.pin", 0.0, 1.4, 0.4, 1.6)
    cell.shapes(layout.layer(*kit.layers["metal1.text"])).insert(kdb.DText("out", 0.2, 1.5))
    layout.write(str(path))
    return path


def run(arguments, capsys):
    code = picture.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


def test_cell_renders_to_png_of_the_set_width(tmp_path, capsys):
    gds = write_cell(tmp_path / "pair.gds")
    out = tmp_path / "pair.png"
    code, err = run([gds, "--kit", "sg13g2", "--cell", "pair", "--out", out], capsys)
    assert code == 0, err

    pixels = klay.PixelBuffer.read_png(str(out))
    assert pixels.width() == picture.WIDTH
    assert 0 < pixels.height() < pixels.width()

    # sample a grid and count the colours that are not the white background
    colours = {pixels.pixel(x, y) & 0xffffff
               for x in range(0, pixels.width(), 4) for y in range(0, pixels.height(), 4)}
    assert len(colours - {0xffffff}) >= 3


def test_missing_gds_fails(tmp_path, capsys):
    out = tmp_path / "pair.png"
    code, err = run([tmp_path / "none.gds", "--kit", "sg13g2", "--cell", "pair", "--out", out], capsys)
    assert code == 1
    assert "none.gds" in err and len(err.splitlines()) == 1
    assert not out.exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_text("this is not a layout\n")
    out = tmp_path / "garbled.png"
    code, err = run([gds, "--kit", "sg13g2", "--cell", "pair", "--out", out], capsys)
    assert code == 1
    assert "not a GDS file" in err and len(err.splitlines()) == 1
    assert not out.exists()


def test_truncated_gds_fails(tmp_path, capsys):
    whole = write_cell(tmp_path / "whole.gds")
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole.read_bytes()[:60])
    out = tmp_path / "truncated.png"
    code, err = run([gds, "--kit", "sg13g2", "--cell", "pair", "--out", out], capsys)
    assert code == 1
    assert "unreadable GDS" in err and len(err.splitlines()) == 1
    assert not out.exists()


def test_missing_cell_fails(tmp_path, capsys):
    gds = write_cell(tmp_path / "pair.gds")
    out = tmp_path / "quad.png"
    code, err = run([gds, "--kit", "sg13g2", "--cell", "quad", "--out", out], capsys)
    assert code == 1
    assert "no cell 'quad'" in err and "pair" in err
    assert not out.exists()


def test_unknown_kit_fails_with_known_kits(tmp_path, capsys):
    gds = write_cell(tmp_path / "pair.gds")
    out = tmp_path / "pair.png"
    code, err = run([gds, "--kit", "nokit", "--cell", "pair", "--out", out], capsys)
    assert code == 1
    assert "unknown kit 'nokit'" in err
    assert all(name in err for name in kits.KNOWN_KITS)
    assert not out.exists()


def test_missing_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    gds = write_cell(tmp_path / "pair.gds")
    out = tmp_path / "pair.png"
    code, err = run([gds, "--kit", "sg13g2", "--cell", "pair", "--out", out], capsys)
    assert code == 1
    assert "PDK_ROOT" in err
    assert not out.exists()


def test_missing_layer_properties_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    gds = write_cell(tmp_path / "pair.gds")
    out = tmp_path / "pair.png"
    code, err = run([gds, "--kit", "sg13g2", "--cell", "pair", "--out", out], capsys)
    assert code == 1
    assert "layer properties" in err and "sg13g2.lyp" in err
    assert not out.exists()
