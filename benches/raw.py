"""Reader for the raw files that ngspice writes, binary or ASCII."""

from pathlib import Path

import numpy as np

import post


class RawError(post.PostError):
    pass


def read(path):
    """Return (plot name, {vector name in lower case: array}) of the one plot in an ngspice raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    header, body, kind = _split(path, data)
    fields = {}
    lines = header.split("\n")
    variables = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            # ngspice separates index, name and type by tabs, and a name may hold spaces
            variables = [entry.strip().split("\t") for entry in lines[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields["flags"].lower().split()
        plot = fields["plotname"]
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header lacks the plot name, flags or counts") from None
    if count < 1 or points < 1 or len(variables) != count or any(len(entry) < 3 for entry in variables):
        raise RawError(f"{path}: the header lists {len(variables)} variables for {count}, or no points")
    names = [entry[1].strip().lower() for entry in variables]
    complex_values = "complex" in flags
    if kind == "binary":
        values = _binary(path, body, count, points, complex_values)
    else:
        values = _ascii(path, body, count, points, complex_values)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: a value is not finite")
    vectors = Vectors()
    for column, name in enumerate(names):
        if name in vectors:
            vectors.repeated.add(name)
        else:
            vectors[name] = values[:, column]
    return plot, vectors


class Vectors(dict):
    """Vectors by name; a name that the file gives twice is kept once and refused by vector()."""

    def __init__(self):
        super().__init__()
        self.repeated = set()


def _split(path, data):
    for kind, marker in (("binary", b"Binary:\n"), ("ascii", b"Values:\n")):
        place = data.find(marker)
        if place >= 0:
            try:
                header = data[:place].decode("ascii")
            except UnicodeDecodeError:
                raise RawError(f"{path}: the header is not text") from None
            return header, data[place + len(marker):], kind
    raise RawError(f"{path}: no 'Binary:' or 'Values:' section, so this is not an ngspice raw file")


def _binary(path, body, count, points, complex_values):
    width = 16 if complex_values else 8
    if len(body) != count * points * width:
        raise RawError(f"{path}: {len(body)} bytes of values for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8")
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count)


def _ascii(path, body, count, points, complex_values):
    words = body.decode("ascii", errors="replace").split()
    values = []
    index = 0
    for point in range(points):
        if index >= len(words) or words[index] != str(point):
            raise RawError(f"{path}: point {point} is missing or out of order")
        index += 1
        for _ in range(count):
            if index >= len(words):
                raise RawError(f"{path}: the values end within point {point}")
            values.append(_number(path, words[index], complex_values))
            index += 1
    if index != len(words):
        raise RawError(f"{path}: text follows the last point")
    return np.array(values).reshape(points, count)


def _number(path, word, complex_values):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: '{word}' is not a number") from None


def load(folder, name, plot):
    """(path, vectors) of a raw file in the folder, refused unless its plot name starts with the given one."""
    path = Path(folder) / name
    found, vectors = read(path)
    if not found.startswith(plot):
        raise RawError(f"{path}: holds the plot '{found}', not '{plot}'")
    return path, vectors


def index(vectors, frequency, path="raw file"):
    """Index of the one point of a noise or AC plot at the frequency."""
    points = np.real(vector(vectors, "frequency", path))
    found = np.flatnonzero(np.isclose(points, frequency, rtol=1e-9))
    if len(found) != 1:
        raise RawError(f"{path}: no point at {frequency / 1e6:g} MHz")
    return found[0]


def vector(vectors, name, path="raw file"):
    """The named vector, or an error that lists the names there are."""
    key = name.lower().strip()
    if key in getattr(vectors, "repeated", ()):
        raise RawError(f"{path}: the vector {name} is given twice")
    if key not in vectors:
        shown = ", ".join(sorted(vectors)[:8]) + (", ..." if len(vectors) > 8 else "")
        raise RawError(f"{path}: no vector {name} (there are {shown})")
    return vectors[key]
