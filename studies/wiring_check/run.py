#!/usr/bin/env python3
"""Wiring of each matched net by an ngspice AC run on the extracted capacitors, against holquad.wiring.

usage: studies/wiring_check/run.py [--netlist tests/fixtures/wiring_sqr_sg13g2_magic.spice]
       [--description descriptions/sqr.toml] [--folder build/wiring_check]
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from holquad.description import DescriptionError, load  # noqa: E402

LIMIT_PCT = 0.1


class StudyError(RuntimeError):
    pass


def capacitor_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.lower().split()[:1] == [".end"]:
            break
        if line.startswith("+") and lines and lines[-1] is not None:
            lines[-1] += " " + line[1:].strip()
        elif line.startswith("*") or not line:
            continue
        else:
            lines.append(line if line[0] in "cC" else None)
    lines = [line for line in lines if line is not None]
    if not lines:
        raise StudyError(f"{path}: no capacitor lines")
    return lines


def simulate(lines, net, folder):
    folder.mkdir(parents=True, exist_ok=True)
    nodes = {word.lower() for line in lines for word in line.split()[1:3]}
    if net not in nodes:
        raise StudyError(f"net {net} is in no capacitor")
    holds = [f"vhold{k} {node} 0 0" for k, node in enumerate(sorted(nodes - {net, "0", "gnd"}))]
    deck = (HERE / "drive.sp").read_text().replace("{net}", net).replace("{holds}", "\n".join(holds))

    (folder / "capacitors.sp").write_text("\n".join(lines) + "\n")
    (folder / f"{net}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", f"{net}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{net}.log").write_text(log)
    found = re.findall(r"(?m)^cap_ff\s+=\s+(\S+)$", log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted", log) or len(found) != 1:
        raise StudyError(f"ngspice failed in {folder}, see {net}.log")
    return float(found[0])


def script_figures(description, netlist):
    done = subprocess.run([sys.executable, "-m", "holquad.wiring", "--description", str(description),
                           "--netlist", str(netlist)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    if done.returncode != 0:
        raise StudyError(f"holquad.wiring failed: {done.stderr.strip()}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--netlist", type=Path, default=ROOT / "tests" / "fixtures" / "wiring_sqr_sg13g2_magic.spice")
    parser.add_argument("--description", type=Path, default=ROOT / "descriptions" / "sqr.toml")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "wiring_check")
    args = parser.parse_args()

    lines = capacitor_lines(args.netlist)
    script = script_figures(args.description, args.netlist)
    worst = 0.0
    for pair in load(args.description).matched_pairs():
        for net in pair:
            simulated = simulate(lines, net.lower(), args.folder)
            figure = script[f"{net}_ff"]
            difference = 100 * (figure - simulated) / simulated
            worst = max(worst, abs(difference))
            print(f"{net}.ngspice_ff = {simulated:.4f}")
            print(f"{net}.script_ff = {figure:.3f}")
            print(f"{net}.difference_pct = {difference:.4f}")
    if worst > LIMIT_PCT:
        raise StudyError(f"the two methods differ by {worst:.3f} %, more than {LIMIT_PCT} %")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, DescriptionError, OSError) as error:
        sys.exit(f"run.py: {error}")
