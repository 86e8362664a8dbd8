"""SG13G2 corner headers and ngspice runs for the recorded studies, set up as the sign-off command sets them up."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematics" / "sg13g2" / "ctg.spice"
BENCH_KIT = ROOT / "benches" / "kits" / "sg13g2.spice"

# the simulator options of the sign-off configuration
OPTIONS = "reltol=1e-4"

# process, supply, temperature, resistor and capacitor corner, as in the locked specification
CORNERS = {
    "tt": ("tt", 1.20, 27.0, "typ", "typ"),
    "ss_hot": ("ss", 1.08, 85.0, "wcs", "wcs"),
    "ff_cold": ("ff", 1.32, -40.0, "bcs", "bcs"),
}


class StudyError(RuntimeError):
    pass


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    if not (folder / "models/cornerMOSlv.lib").exists():
        raise StudyError(f"no SG13G2 models under {folder}")
    return folder


def header(corner, seed=None):
    if corner not in CORNERS:
        raise StudyError(f"unknown corner {corner} (known: {', '.join(CORNERS)})")
    process, vdd, temp, res, cap = CORNERS[corner]
    folder = models() / "models"
    tail = "_mismatch" if seed else ""
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}{tail}", f".lib {folder}/cornerRES.lib res_{res}{tail}",
             f".lib {folder}/cornerCAP.lib cap_{cap}{tail}", f".option seed={seed or 1} {OPTIONS}", f".temp {temp}",
             f".param vdd={vdd}", f".include {SCHEMATIC}", f".include {BENCH_KIT}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, corner, seed=None, replace=()):
    """Run a deck file, each (old, new) of replace made in its text, at the corner; return the log."""
    text = Path(deck).read_text()
    for old, new in replace:
        if old not in text:
            raise StudyError(f"{deck}: no '{old}' to replace")
        text = text.replace(old, new)
    return simulate(text, folder, corner, seed)


def simulate(text, folder, corner, seed=None, name="run"):
    """Run a deck's text, its title line kept and the corner's header put after it, as NAME.sp in its own folder.

    Returns the log, which is also written to NAME.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((models() / "osdi").glob("*.osdi"))
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    title, _, body = text.partition("\n")
    (folder / f"{name}.sp").write_text(title + "\n" + header(corner, seed) + body)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|fatal|aborted|timestep too small|no convergence", log):
        raise StudyError(f"ngspice failed in {folder}, see {name}.log")
    return log


def printed(log, name):
    """The value of the one 'name = value' line of a log."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise StudyError(f"{name} printed {len(found)} times")
    return float(found[0])
