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


def _header(handle):
    fields = {}
    variables = []
    while True:
        line = handle.readline()
        if not line:
            return None
        text = line.decode("latin-1").rstrip("\n")
        if text.lower().startswith("variables:"):
            count = int(fields.get("no. variables", "0"))
            for _ in range(count):
                parts = handle.readline().decode("latin-1").split()
                if len(parts) < 3:
                    raise RawError("garbled variable list")
                variables.append(parts[1].lower())
            continue
        if text.lower().startswith("binary:") or text.lower().startswith("values:"):
            fields["format"] = text.split(":")[0].lower()
            return fields, variables
        if ":" in text:
            key, value = text.split(":", 1)
            fields[key.strip().lower()] = value.strip()


def read(path):
    """Return the plots of a raw file, in order."""
    plots = []
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise RawError(f"cannot open raw file {path}: {error}") from error
    with handle:
        while True:
            parsed = _header(handle)
            if parsed is None:
                break
            fields, names = parsed
            try:
                count = int(fields["no. variables"])
                points = int(fields["no. points"])
            except (KeyError, ValueError) as error:
                raise RawError("raw header lacks variable or point count") from error
            if count != len(names) or count == 0:
                raise RawError("raw variable list does not match its count")
            complex_values = "complex" in fields.get("flags", "").lower()
            width = 2 if complex_values else 1
            if fields["format"] == "binary":
                size = points * count * width
                block = np.frombuffer(handle.read(size * 8), dtype="<f8")
                if block.size != size:
                    raise RawError(f"raw file {path} is cut short")
                block = block.reshape(points, count * width)
            else:
                values = []
                for _ in range(points):
                    row = []
                    while len(row) < count * width:
                        line = handle.readline().decode("latin-1")
                        if not line:
                            raise RawError(f"raw file {path} is cut short")
                        parts = line.replace(",", " ").split()
                        if len(row) == 0:
                            parts = parts[1:]
                        row.extend(float(part) for part in parts)
                    values.append(row)
                block = np.array(values, dtype=float)
            if complex_values:
                block = block[:, 0::2] + 1j * block[:, 1::2]
            plots.append(Plot(fields.get("plotname", ""), names, block.copy()))
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    return plots
