import argparse
import sys
import tomllib
from pathlib import Path

from holquad import description as descriptions
from holquad import kits
from holquad.structures import quad


class SizesError(ValueError):
    pass


def load_sizes(path, cell):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizesError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: {error}") from None
    if cell not in data:
        raise SizesError(f"{path}: no sizes for cell '{cell}'")
    return data[cell]


def build(description_path, kit_name, sizes_path, out_path):
    """Draw one description on one kit and write the GDS; nothing is written on an error."""
    kit = kits.load(kit_name)
    description = descriptions.load(description_path)
    sizes = load_sizes(sizes_path, description.name)
    canvas, top, report = quad.draw(description, kit, sizes)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out_path))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="holquad")
    commands = parser.add_subparsers(dest="command", required=True)
    draw = commands.add_parser("build", help="draw a description on a kit")
    draw.add_argument("description")
    draw.add_argument("--kit", required=True)
    draw.add_argument("--sizes", required=True)
    draw.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        report = build(options.description, options.kit, options.sizes, options.out)
    except (ValueError, OSError) as error:
        print(f"holquad: {error}", file=sys.stderr)
        return 1
    for name, value in report["devices"].items():
        print(f"centroid.{name} = {float(value):.3f}")
    for name, value in report["groups"].items():
        print(f"centroid.{name} = {float(value):.3f}")
    return 0
