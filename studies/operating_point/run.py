#!/usr/bin/env python3
"""Device operating points and node voltages of the generator at every corner.

usage: studies/operating_point/run.py [--folder build/operating_point]
"""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import kit  # noqa: E402

FIELDS = ("ids", "vgs", "vds", "vth", "vdss", "gm", "gds")


def devices(log):
    """{device: {field: value}} from ngspice's 'show' tables of the OSDI MOSFETs."""
    found = {}
    for names, body in re.findall(r"device\s+(.*?)\n\s+model.*?\n((?:[ \t]+\w+[ \t]+.*\n)+)", log):
        names = names.split()
        for line in body.strip("\n").split("\n"):
            field, *values = line.split()
            if field not in FIELDS:
                continue
            for name, value in zip(names, values):
                if value != "?????????":
                    found.setdefault(name, {})[field] = float(value)
    return {name: values for name, values in found.items() if len(values) == len(FIELDS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=HERE.parents[1] / "build" / "operating_point")
    args = parser.parse_args()
    for corner in kit.CORNERS:
        log = kit.run(HERE / "op.sp", args.folder / corner, corner)
        table = devices(log)
        if not table:
            raise kit.StudyError(f"no device operating points at {corner}")
        for name in ("idd", "iout"):
            value = kit.printed(log, name)
            print(f"{corner}.{name}_ma = {value * 1e3:.4f}")
        for name, values in sorted(table.items()):
            device = re.sub(r"^n\.xdut\.|\.n(sg13\w*)?$", "", name)
            margin = values["vds"] - values["vdss"]
            print(f"{corner}.{device} = id {values['ids'] * 1e6:.1f} uA, vgs {values['vgs']:.3f}, vds {values['vds']:.3f}, "
                  f"vdsat {values['vdss']:.3f}, margin {margin * 1e3:.0f} mV, gm {values['gm'] * 1e3:.2f} mS, "
                  f"gm/id {values['gm'] / values['ids']:.1f}")
        for node, value in re.findall(r"(?m)^(xdut\.\w+(?:\.\w+)?) = (\S+)$", log):
            print(f"{corner}.{node} = {float(value):.4f} V")


if __name__ == "__main__":
    try:
        main()
    except kit.StudyError as error:
        sys.exit(f"run.py: {error}")
