"""SG13G2 and SKY130 corner headers and ngspice runs for the recorded studies, set up as sign-off sets them up."""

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
SKY130_CORNERS = {
    "tt": ("tt", 1.80, 27.0, "nom", "nom"),
    "ss_hot": ("ss", 1.62, 85.0, "high", "high"),
    "ff_cold": ("ff", 1.98, -40.0, "low", "low"),
}
KITS = {"sg13g2": CORNERS, "sky130": SKY130_CORNERS}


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


def sky130_models(process, res, cap, mismatch):
    """The cards of the process's section of the combined SKY130 library, with the passive corner swapped in."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise StudyError(f"no SKY130 models at {library}")
    section = process + ("_mm" if mismatch else "")
    found = re.search(rf"(?ms)^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text())
    if not found:
        raise StudyError(f"{library} has no section {section}")

    cards = []
    for line in found[1].split("\n"):
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            cards.append(f".include {library.parent / name}")
        elif line.startswith(".lib "):
            raise StudyError(f"section {section} of {library} calls another section")
        elif line.startswith("."):
            cards.append(line)
    text = "\n".join(cards)

    # the kit pairs its res and cap corners with typical devices only, so they are swapped into the process section
    if (res, cap) != ("nom", "nom"):
        swaps = [("parameters_res_nom", f"parameters_res_{res}"), ("parameters_cap_nom", f"parameters_cap_{cap}"),
                 ("res_typical__cap_typical", f"res_{res}__cap_{cap}")]
        for old, new in swaps:
            if old not in text:
                raise StudyError(f"section {section} of {library} has no {old} to replace")
            text = text.replace(old, new)
    return text.split("\n")


def header(corner, seed=None, kit="sg13g2"):
    corners = KITS.get(kit)
    if corners is None:
        raise StudyError(f"unknown kit {kit} (known: {', '.join(KITS)})")
    if corner not in corners:
        raise StudyError(f"unknown corner {corner} (known: {', '.join(corners)})")
    process, vdd, temp, res, cap = corners[corner]
    if kit == "sky130":
        lines = sky130_models(process, res, cap, bool(seed))
        lines += [f".option seed={seed or 1} {OPTIONS}", f".temp {temp}", f".param vdd={vdd}"]
        return "\n".join(lines) + "\n"

    folder = models() / "models"
    tail = "_mismatch" if seed else ""
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}{tail}", f".lib {folder}/cornerRES.lib res_{res}{tail}",
             f".lib {folder}/cornerCAP.lib cap_{cap}{tail}", f".option seed={seed or 1} {OPTIONS}", f".temp {temp}",
             f".param vdd={vdd}", f".include {SCHEMATIC}", f".include {BENCH_KIT}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, corner, seed=None, replace=(), kit="sg13g2"):
    """Run a deck file, each (old, new) of replace made in its text, at the corner; return the log."""
    text = Path(deck).read_text()
    for old, new in replace:
        if old not in text:
            raise StudyError(f"{deck}: no '{old}' to replace")
        text = text.replace(old, new)
    return simulate(text, folder, corner, seed, kit=kit)


def simulate(text, folder, corner, seed=None, name="run", kit="sg13g2"):
    """Run a deck's text, its title line kept and the corner's header put after it, as NAME.sp in its own folder.

    Returns the log, which is also written to NAME.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = header(corner, seed, kit)
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    if kit == "sky130":
        init.append("set ngbehavior=hsa")
    else:
        init += [f"osdi {path}" for path in sorted((models() / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    title, _, body = text.partition("\n")
    (folder / f"{name}.sp").write_text(title + "\n" + top + body)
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
