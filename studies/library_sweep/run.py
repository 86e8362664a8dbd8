import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LENGTHS = {"sg13g2": [0.13, 0.135, 0.15, 0.18, 0.25, 0.5, 1.0],
           "sky130": [0.15, 0.155, 0.18, 0.25, 0.5, 1.0]}
NARROWEST = {"sg13g2": 300, "sky130": 420}


def points(kit):
    widths = list(range(NARROWEST[kit], 600, 5)) + list(range(600, 3001, 35))
    lengths = LENGTHS[kit]
    return [(width, lengths[k % len(lengths)]) for k, width in enumerate(widths)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", choices=sorted(LENGTHS), required=True)
    kit = parser.parse_args().kit
    folder = Path("build/library_sweep") / kit
    (ROOT / folder).mkdir(parents=True, exist_ok=True)

    # cell list and configuration
    names, tables = [], []
    for width, length in points(kit):
        name = f"s{width}_{round(length * 1000)}"
        names.append(f'"{name}"')
        tables.append(f'[{name}]\ndescription = "descriptions/sqr.toml"\n'
                      f'squarer = {{finger_width = {width / 1000}, length = {length}}}\n')
    (ROOT / folder / "cells.toml").write_text("\n".join(tables))
    config = folder / "sweep.toml"
    (ROOT / config).write_text(
        f'include = "signoff/lib_{kit}.limits.toml"\nname = "library_sweep_{kit}"\n\n'
        f'[library]\nlayout = "{folder}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.spice"\n'
        f'cells = [{", ".join(names)}]\n')

    # draw and check
    subprocess.run([sys.executable, "-m", "holquad", "library", str(folder / "cells.toml"),
                    "--kit", kit, "--out", str(folder)], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    done = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs"], cwd=ROOT,
                          capture_output=True, text=True)
    for line in done.stdout.splitlines():
        if line.startswith(("PASS", "FAIL", "ERROR", "SIGNOFF", "        fail")):
            print(line)
    print(f"cells = {len(names)}")
    return 0 if "SIGNOFF PARTIAL" in done.stdout and "FAIL" not in done.stdout else 1


if __name__ == "__main__":
    sys.exit(main())
