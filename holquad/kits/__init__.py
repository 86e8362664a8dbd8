import importlib

KNOWN_KITS = ("sg13g2", "sky130")


class UnknownKitError(ValueError):
    pass


def load(name):
    if name not in KNOWN_KITS:
        raise UnknownKitError(
            f"unknown kit '{name}', known kits: {', '.join(KNOWN_KITS)}")
    return importlib.import_module(f"holquad.kits.{name}")
