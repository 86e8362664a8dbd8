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
    rows: list = field(default_factory=list)

    def nets(self):
        names = {self.body}
        for device in self.devices.values():
            names.update((device.gate, device.drain, device.source))
        return names

    def matched_pairs(self, terminals=("gate", "drain", "source")):
        """Net pairs that a matched set of two devices puts on one terminal, each once."""
        pairs = []
        for sets in self.match.values():
            for members in sets.values():
                if len(members) != 2:
                    continue
                first, second = (self.devices[name] for name in members)
                for terminal in terminals:
                    pair = (getattr(first, terminal), getattr(second, terminal))
                    if pair[0] != pair[1] and set(pair) not in [set(p) for p in pairs]:
                        pairs.append(pair)
        return pairs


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
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise DescriptionError(f"{place}: fingers must be a count of 1 or more")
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
    if not isinstance(description.pattern, str):
        raise DescriptionError(f"{where}: pattern must be a string of rows separated by '/'")
    description.rows = [[letter for letter in row if not letter.isspace()]
                        for row in description.pattern.split("/")]
    letters = [letter for row in description.rows for letter in row]
    if not letters:
        raise DescriptionError(f"{where}: empty pattern")
    if any(not row for row in description.rows):
        raise DescriptionError(f"{where}: pattern '{description.pattern}' has an empty row")
    for letter in sorted(set(letters)):
        if letter not in description.devices:
            raise DescriptionError(f"{where}: pattern names device '{letter}', "
                                   f"which the description does not define")
    for name in description.devices:
        if name not in letters:
            raise DescriptionError(f"{where}: device '{name}' is missing from the pattern")
    description.units = {name: letters.count(name) for name in description.devices}

    def gates(name):
        return description.units[name] * description.devices[name].fingers

    if not isinstance(description.match, dict):
        raise DescriptionError(f"{where}: match must be a table of matched groups")
    for group, sets in description.match.items():
        if not isinstance(sets, dict) or len(sets) < 2:
            raise DescriptionError(f"{where}: matched group '{group}' must be a table of two "
                                   f"or more sets, each a list of devices ([match.{group}])")
        for name, members in sets.items():
            if not isinstance(members, list) or not members:
                raise DescriptionError(f"{where}: matched set '{name}' of group '{group}' "
                                       f"must be a non-empty list of devices")
            for member in members:
                if member not in description.devices:
                    raise DescriptionError(f"{where}: matched set '{name}' names "
                                           f"device '{member}', which is not defined")
            if len({gates(m) for m in members}) > 1:
                raise DescriptionError(f"{where}: devices of matched set '{name}' differ in "
                                       f"finger count: " + ", ".join(
                                           f"{m} has {gates(m)}" for m in members))
        totals = {name: sum(gates(m) for m in members) for name, members in sets.items()}
        if len(set(totals.values())) > 1:
            raise DescriptionError(f"{where}: matched sets of group '{group}' differ in finger "
                                   f"count: " + ", ".join(f"{n} has {t}" for n, t in totals.items()))

    if description.ring is not None and "net" not in description.ring:
        raise DescriptionError(f"{where}: ring: missing 'net'")
    if not isinstance(description.dummies, int) or description.dummies < 0 or description.dummies % 2:
        raise DescriptionError(f"{where}: dummies must be an even count")
