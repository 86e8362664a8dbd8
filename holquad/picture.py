import argparse
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from holquad import kits

GDS_MAGIC = b"\x00\x06\x00\x02"
WIDTH = 1600
OVERSAMPLING = 2

# frame around the cell, as a fraction of its longer side
MARGIN = 0.02


class PictureError(ValueError):
    pass


def first_line(error):
    text = str(error).strip()
    return text.splitlines()[0] if text else type(error).__name__


def layer_properties(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError(f"PDK_ROOT is not set, so the {kit.name} layer properties cannot be found")
    path = Path(root) / kit.layer_properties
    if not path.is_file():
        raise PictureError(f"{kit.name} layer properties file {path} is missing")
    return path


def read_layout(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_MAGIC))
    except OSError as error:
        raise PictureError(f"{path}: {error.strerror or error}") from None
    if head != GDS_MAGIC:
        raise PictureError(f"{path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PictureError(f"{path}: unreadable GDS: {first_line(error)}") from None
    return layout


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise PictureError(f"{path}: no cell '{name}' (top cells: {tops})")
    if cell.bbox().empty():
        raise PictureError(f"{path}: cell '{name}' is empty")
    return cell


def hide_labels(view, kit):
    """Hide the kit's pin and text layers, whose hatching and labels bury the metal below."""
    hidden = {layer for name, layer in kit.layers.items() if name.endswith((".pin", ".text"))}
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current().dup()
        if (node.source_layer, node.source_datatype) in hidden:
            node.visible = False
            view.set_layer_properties(properties, node)
        properties.next()
    view.set_config("text-visible", "false")


def frame(cell):
    box = cell.dbbox()
    margin = MARGIN * max(box.width(), box.height())
    return box.enlarged(margin, margin)


def render(gds_path, kit_name, cell_name, out_path, width=WIDTH):
    """Draw one cell of a GDS with the kit's layer properties and write a PNG; nothing is written on an error."""
    kit = kits.load(kit_name)
    properties_path = layer_properties(kit)
    layout = read_layout(gds_path)
    cell = find_cell(layout, cell_name, gds_path)

    # view
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    try:
        view.load_layer_props(str(properties_path))
    except RuntimeError as error:
        raise PictureError(f"{properties_path}: {first_line(error)}") from None
    hide_labels(view, kit)
    view.max_hier()

    # image
    box = frame(cell)
    height = max(1, round(width * box.height() / box.width()))
    pixels = view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, box)
    data = pixels.to_png_data()

    # write beside the target and rename, so a failed write leaves no PNG
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    partial = out_path.with_name(out_path.name + ".partial")
    try:
        partial.write_bytes(data)
        os.replace(partial, out_path)
    finally:
        partial.unlink(missing_ok=True)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="holquad.picture", description="draw a cell of a GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=WIDTH)
    options = parser.parse_args(argv)
    if options.width < 1:
        parser.error("--width must be positive")

    try:
        width, height = render(options.gds, options.kit, options.cell, options.out, options.width)
    except (ValueError, OSError) as error:
        print(f"holquad.picture: {first_line(error)}", file=sys.stderr)
        return 1
    print(f"picture = {options.out}")
    print(f"size = {width} x {height}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
