import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CTG = ROOT / "schematics" / "sg13g2" / "ctg.spice"
SQR = ROOT / "schematics" / "sg13g2" / "sqr.spice"
BENCH_KIT = ROOT / "benches" / "kits" / "sg13g2.spice"
BENCHES = ROOT / "benches"
DEVICE = re.compile(r"(?im)^(x\w+)\s+(.*?)\s+(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)\s*$")


def script(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def subcircuits(path):
    """{name: text of its body} of a SPICE file."""
    text = path.read_text()
    return {match[1].lower(): match[2] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text)}


def devices(body):
    """{instance: (model, w, l, ng)} of the MOS lines of a subcircuit body."""
    return {match[1].upper(): (match[3], match[4], match[5], int(match[6])) for match in DEVICE.finditer(body)}


def microns(text):
    return float(text.rstrip("u"))


def units(body, prefix):
    return {name: size for name, size in devices(body).items() if re.fullmatch(rf"{prefix}\d*", name)}


def total(found):
    """One device's model, total width, length and fingers from its instances in parallel."""
    sizes = set((model, length) for model, _, length, _ in found.values())
    assert len(sizes) == 1, found
    model, length = sizes.pop()
    return model, sum(microns(width) for _, width, _, _ in found.values()), length, sum(
        fingers for *_, fingers in found.values())


def test_squarer_devices_agree_across_schematics_and_bench_replica():
    generator = subcircuits(CTG)
    quad = subcircuits(SQR)["sqr"]
    replica = subcircuits(BENCH_KIT)["squarer_unit"]
    expected = total(devices(replica))
    for body, prefix in ((generator["ctg_squarer"], "XMA"), (generator["ctg_squarer"], "XMB"),
                         (generator["ctg_dummy"], "XMC"), (generator["ctg_dummy"], "XMD")):
        found = units(body, prefix)
        assert len(found) == 1, f"{prefix} is not one instance in the generator"
        assert total(found) == expected
    for prefix in ("XMA", "XMB", "XMC", "XMD"):
        found = units(quad, prefix)
        assert len(found) == 4, f"{prefix} is not drawn as four units in the quad"
        assert total(found) == expected


def test_squarer_replica_is_one_quarter_of_a_device():
    bias = devices(subcircuits(CTG)["ctg_bias"])
    model, width, length, fingers = bias["XMRS"]
    device = total(units(subcircuits(CTG)["ctg_squarer"], "XMA"))
    assert (model, length) == (device[0], device[2])
    assert microns(width) * 4 == pytest.approx(device[1])
    assert fingers * 4 == device[3]


def test_mim_capacitors_lie_in_the_model_range():
    # the kit's cap_cmim model is valid from 7 um to 75 um in width and length
    found = re.findall(r"(?im)^x\w+\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$", CTG.read_text())
    assert len(found) > 20
    for width, length in found:
        assert 7 <= microns(width) <= 75 and 7 <= microns(length) <= 75, (width, length)


def test_named_nets_stay_in_the_top_cell():
    top = subcircuits(CTG)["ctg"]
    for net in ("sq_main", "sq_dummy", "bal_p", "bal_n", "if_p", "if_n"):
        assert re.search(rf"\b{net}\b", top), net


def test_only_kit_devices_in_the_generator():
    text = re.sub(r"(?m)^\*.*\n", "", CTG.read_text())
    for line in text.split("\n"):
        if not line.strip() or line.startswith("."):
            continue
        model = line.split()[-1] if "=" not in line else re.split(r"\s+\w+=", line)[0].split()[-1]
        assert line[0].upper() == "X", line
        assert model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim") or model.startswith("ctg_"), line


def test_noise_shares_name_instances_of_the_generator():
    blocking = script("blocking")
    generator = subcircuits(CTG)
    paths = []
    for instance, cell in re.findall(r"(?im)^(x\w+)\s.*\s(ctg_\w+)\s*$", generator["ctg"]):
        paths += [f"n.xdut.{instance.lower()}.{device.lower()}.n" for device in re.findall(r"(?im)^(x\w+)\s", generator[cell.lower()])]
    for pattern in (*blocking.SQUARER_DEVICES, *blocking.GATE_LINES, *blocking.LOWER_PAIR):
        assert any(re.search(pattern, path) for path in paths), pattern


def deck_parameters(name):
    text = (BENCHES / f"{name}.sp").read_text()
    return {key: float(value) for key, value in re.findall(r"\b(atx|acw)\s*=\s*\{?\s*([\d.]+)", text)}


@pytest.mark.parametrize("name", ["blocking", "cmrr", "feedthrough"])
def test_decks_drive_the_levels_that_the_scripts_assume(name):
    blocking = script("blocking")
    assert deck_parameters(name) == {"atx": blocking.TX_V, "acw": blocking.CW_V}
    text = (BENCHES / f"{name}.sp").read_text()
    assert "1980meg" in text and "2060meg" in text
    assert blocking.TX_HZ == 1980e6 and blocking.CW_HZ == 2060e6
