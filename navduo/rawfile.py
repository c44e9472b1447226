"""Reader for ngspice raw files, binary or ASCII."""

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __contains__(self, key):
        return key.lower() in self.names

    def __getitem__(self, key):
        key = key.lower()
        if key not in self.names:
            raise RawError(f"vector {key} is missing from plot '{self.name}'")
        return self.data[:, self.names.index(key)]


def _count(fields, key):
    try:
        value = int(fields[key])
    except (KeyError, ValueError) as error:
        raise RawError(f"raw header has no valid '{key}'") from error
    if value < 0:
        raise RawError(f"raw header gives a negative '{key}'")
    return value


def _header(handle):
    """Fields and variable names of the next plot, or None at a clean end of file."""
    fields = {}
    variables = []
    while True:
        line = handle.readline()
        if not line:
            if fields:
                raise RawError("raw file ends inside a header")
            return None
        text = line.decode("latin-1").strip()
        if not text:
            continue
        if ":" not in text:
            raise RawError(f"garbled raw header line '{text[:40]}'")
        key, value = (part.strip() for part in text.split(":", 1))
        key = key.lower()
        if key == "variables":
            for index in range(_count(fields, "no. variables")):
                parts = handle.readline().decode("latin-1").split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawError("garbled variable list")
                variables.append(parts[1].lower())
        elif key in ("binary", "values"):
            fields["format"] = key
            return fields, variables
        else:
            fields[key] = value


def _ascii_block(handle, points, width):
    values = []
    for point in range(points):
        row = []
        while len(row) < width:
            line = handle.readline().decode("latin-1")
            if not line:
                raise RawError("raw file is cut short")
            parts = line.replace(",", " ").split()
            if not parts:
                continue
            if not row:
                if parts[0] != str(point):
                    raise RawError(f"garbled raw values at point {point}")
                parts = parts[1:]
            try:
                row.extend(float(part) for part in parts)
            except ValueError as error:
                raise RawError(f"garbled raw value at point {point}") from error
        if len(row) != width:
            raise RawError(f"garbled raw values at point {point}")
        values.append(row)
    return np.array(values, dtype=float).reshape(points, width)


def read(path):
    """Return the plots of a raw file, in order."""
    plots = []
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise RawError(f"cannot open raw file {path}: {error}") from error
    with handle:
        while True:
            try:
                parsed = _header(handle)
            except RawError as error:
                raise RawError(f"{path}: {error}") from error
            if parsed is None:
                break
            fields, names = parsed
            count = _count(fields, "no. variables")
            points = _count(fields, "no. points")
            if count != len(names) or count == 0:
                raise RawError(f"{path}: raw variable list does not match its count")
            complex_values = "complex" in fields.get("flags", "").lower()
            width = count * (2 if complex_values else 1)
            if fields["format"] == "binary":
                block = np.frombuffer(handle.read(points * width * 8), dtype="<f8")
                if block.size != points * width:
                    raise RawError(f"raw file {path} is cut short")
                block = block.reshape(points, width)
            else:
                try:
                    block = _ascii_block(handle, points, width)
                except RawError as error:
                    raise RawError(f"{path}: {error}") from error
            if complex_values:
                block = block[:, 0::2] + 1j * block[:, 1::2]
            plots.append(Plot(fields.get("plotname", ""), names, block.copy()))
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots
