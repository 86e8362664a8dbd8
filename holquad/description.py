import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class DescriptionError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    gate: str
    drain: str
    source: str
    fingers: int
    size: str


@dataclass
class Description:
    name: str
    pattern: str
    dummies: int
    body: str
    devices: dict
    match: dict
    ring: dict | None = None
    source_path: Path | None = None
    units: dict = field(default_factory=dict)

    def nets(self):
        names = {self.body}
        for device in self.devices.values():
            names.update((device.gate, device.drain, device.source))
        return names


def _require(table, key, where):
    if key not in table:
        raise DescriptionError(f"{where}: missing '{key}'")
    return table[key]


def parse(text, where="description"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{where}: {error}") from None

    devices = {}
    for name, table in _require(data, "device", where).items():
        place = f"{where}: device {name}"
        fingers = _require(table, "fingers", place)
        if not isinstance(fingers, int) or fingers < 2 or fingers % 2:
            raise DescriptionError(f"{place}: fingers must be an even count of 2 or more, "
                                   f"so that both ends of a unit are source columns")
        devices[name] = Device(
            name=name,
            kind=_require(table, "kind", place),
            gate=_require(table, "gate", place),
            drain=_require(table, "drain", place),
            source=_require(table, "source", place),
            fingers=fingers,
            size=_require(table, "size", place),
        )

    pattern = _require(data, "pattern", where)
    description = Description(
        name=_require(data, "name", where),
        pattern=pattern,
        dummies=data.get("dummies", 0),
        body=_require(data, "body", where),
        devices=devices,
        match=data.get("match", {}),
        ring=data.get("ring"),
    )
    check(description, where)
    return description


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DescriptionError(f"{path}: {error.strerror}") from None
    description = parse(text, str(path))
    description.source_path = path
    return description


def check(description, where):
    letters = [letter for letter in description.pattern if not letter.isspace()]
    if not letters:
        raise DescriptionError(f"{where}: empty pattern")
    for letter in sorted(set(letters)):
        if letter not in description.devices:
            raise DescriptionError(f"{where}: pattern names device '{letter}', "
                                   f"which the description does not define")
    for name in description.devices:
        if name not in letters:
            raise DescriptionError(f"{where}: device '{name}' is missing from the pattern")
    description.units = {name: letters.count(name) for name in description.devices}

    for group, members in description.match.items():
        for member in members:
            if member not in description.devices:
                raise DescriptionError(f"{where}: matched group '{group}' names "
                                       f"device '{member}', which is not defined")
    groups = list(description.match.items())
    for group, members in groups:
        counts = {description.units[m] * description.devices[m].fingers for m in members}
        if len(counts) > 1:
            raise DescriptionError(f"{where}: devices of matched group '{group}' differ "
                                   f"in finger count: " + ", ".join(
                                       f"{m} has {description.units[m] * description.devices[m].fingers}"
                                       for m in members))
    if len(groups) > 1:
        totals = {group: sum(description.units[m] * description.devices[m].fingers for m in members)
                  for group, members in groups}
        if len(set(totals.values())) > 1:
            raise DescriptionError(f"{where}: matched groups differ in finger count: "
                                   + ", ".join(f"{g} has {n}" for g, n in totals.items()))

    if description.ring is not None and "net" not in description.ring:
        raise DescriptionError(f"{where}: ring: missing 'net'")
    if not isinstance(description.dummies, int) or description.dummies < 0 or description.dummies % 2:
        raise DescriptionError(f"{where}: dummies must be an even count")
