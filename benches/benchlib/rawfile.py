"""ngspice raw file reader."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class Vectors(dict):
    """Vectors by their raw-file name, also found as `out` for v(out) and `v1#branch` for i(v1)."""

    def __init__(self, values, source):
        super().__init__(values)
        self.source = source

    def __missing__(self, name):
        key = name.lower()
        for alias in (key, f"v({key})", f"i({key.removesuffix('#branch')})"):
            if dict.__contains__(self, alias):
                return dict.__getitem__(self, alias)
        raise KeyError(f"no vector {name!r} in {self.source}, which has {', '.join(sorted(self))}")

    def __contains__(self, name):
        try:
            self[name]
        except KeyError:
            return False
        return True


def _header(data, position, source):
    """Header fields and variables of one plot, and the offset of its data."""
    fields = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{source}: header ends before its Values or Binary line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if not line.strip() and not fields:
            continue
        if line in ("Values:", "Binary:"):
            return fields, variables, line[:-1].lower(), position
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(variables)):
                raise RawFileError(f"{source}: bad variable line {line!r}")
            variables.append((parts[1].lower(), parts[2].lower()))
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{source}: unexpected header line {line!r}")
        fields[key.strip().lower()] = value.strip()
        in_variables = key.strip() == "Variables"


def _count(fields, key, source):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{source}: header has no valid '{key}'") from None
    if value <= 0:
        raise RawFileError(f"{source}: '{key}' is {value}")
    return value


def _plots(data, source):
    """Yield (name, variables, table) for each plot in the file."""
    position = 0
    while data[position:].strip():
        fields, variables, kind, position = _header(data, position, source)
        count = _count(fields, "no. variables", source)
        points = _count(fields, "no. points", source)
        if len(variables) != count:
            raise RawFileError(f"{source}: {len(variables)} variables listed, header says {count}")
        if "complex" in fields.get("flags", "").lower():
            raise RawFileError(f"{source}: complex data is not a transient")

        if kind == "binary":
            size = points * count * 8
            if len(data) - position < size:
                raise RawFileError(f"{source}: truncated, {len(data) - position} of {size} data bytes")
            table = np.frombuffer(data, dtype="<f8", count=points * count, offset=position)
            position += size
        else:
            table, position = _ascii_values(data, position, points, count, source)
        yield fields.get("plotname", ""), variables, table.reshape(points, count)


def _ascii_values(data, position, points, count, source):
    values = np.empty((points, count))
    lines = iter(data[position:].split(b"\n"))
    used = 0
    for point in range(points):
        tokens = []
        while len(tokens) < count + 1:
            line = next(lines, None)
            if line is None:
                raise RawFileError(f"{source}: truncated at point {point} of {points}")
            used += len(line) + 1
            tokens.extend(line.split())
        if len(tokens) != count + 1 or tokens[0] != str(point).encode():
            raise RawFileError(f"{source}: garbled values at point {point}")
        try:
            values[point] = [float(token) for token in tokens[1:]]
        except ValueError:
            raise RawFileError(f"{source}: unreadable number at point {point}") from None
    return values, position + used


def read(path, names=()):
    """Time and named vectors of the one transient plot in an ngspice raw file.

    Every name in names must be present. Raises on truncation, NaN or a time axis that goes back.
    """
    source = Path(path)
    data = source.read_bytes()
    transients = [plot for plot in _plots(data, source) if plot[0].lower().startswith("transient")]
    if len(transients) != 1:
        raise RawFileError(f"{source}: {len(transients)} transient plots, expected one")
    _, variables, table = transients[0]

    # Check the axis and values
    if variables[0] != ("time", "time"):
        raise RawFileError(f"{source}: first vector is {variables[0][0]!r}, not time")
    if not np.isfinite(table).all():
        bad = [name for (name, _), column in zip(variables, table.T) if not np.isfinite(column).all()]
        raise RawFileError(f"{source}: NaN or infinite values in {', '.join(bad)}")
    time = table[:, 0].copy()
    if len(time) < 2 or (np.diff(time) < 0).any():
        raise RawFileError(f"{source}: time axis is not monotonic")

    vectors = Vectors({name: table[:, k].copy() for k, (name, _) in enumerate(variables)}, source)
    for name in names:
        vectors[name]
    return time, vectors
