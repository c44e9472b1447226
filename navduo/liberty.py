"""Pin capacitance and setup tables of the kit's standard cells, read from the flow's Liberty files."""

import gzip
import os
import pathlib
import re

import numpy as np

# the flow maps the logic's flip-flops with asynchronous reset, bc_dec's capture among them, to this cell
CAPTURE_CELL = "DFFASRHQNx1_ASAP7_75t_R"
CLOCK_ROOT_CELL = "BUFx8_ASAP7_75t_R"
INPUT_BUFFER_CELL = "BUFx2_ASAP7_75t_R"

# the slice's corners against the libraries' (TT 0.7 V 25 C, SS 0.63 V 100 C, FF 0.77 V 0 C)
LIBRARY_CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
LIBRARY_FILES = {
    "seq": "asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib",
    "invbuf": "asap7sc7p5t_INVBUF_RVT_{corner}_nldm_220122.lib.gz",
}


class LibertyError(Exception):
    pass


def library_path(kind, corner_name, root=None):
    if corner_name not in LIBRARY_CORNERS:
        raise LibertyError(f"no standard-cell library for corner {corner_name}")
    if root is None:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise LibertyError("FLOW_HOME is unset, so the kit's Liberty files cannot be found")
        root = pathlib.Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    path = pathlib.Path(root) / LIBRARY_FILES[kind].format(corner=LIBRARY_CORNERS[corner_name])
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return path


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    if path.suffix == ".gz":
        with gzip.open(path, "rt") as handle:
            return handle.read()
    return path.read_text()


def group(text, keyword, name, start=0):
    """Body of the first group 'keyword (name) { ... }' at or after start."""
    match = re.compile(rf"\b{keyword}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{").search(text, start)
    if match is None:
        raise LibertyError(f"no {keyword} ({name})")
    depth, index = 1, match.end()
    while depth:
        opening, closing = text.find("{", index), text.find("}", index)
        if closing < 0:
            raise LibertyError(f"{keyword} ({name}) is not closed")
        if 0 <= opening < closing:
            depth, index = depth + 1, opening + 1
        else:
            depth, index = depth - 1, closing + 1
    return text[match.end():index - 1]


def numbers(text):
    return [float(value) for value in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", text)]


def pin_capacitance(text, cell, pin):
    """Input capacitance of a pin in fF, as the library's capacitive_load_unit is 1 fF."""
    body = group(group(text, "cell", cell), "pin", pin)
    match = re.search(r"(?m)^\s*capacitance\s*:\s*([-+\d.eE]+)\s*;", body)
    if match is None:
        raise LibertyError(f"{cell}/{pin} has no capacitance")
    return float(match.group(1))


class SetupTable:
    """setup_rising of a data pin: constraint in ps against data and clock transition in ps."""

    def __init__(self, data_slews, clock_slews, rise, fall):
        self.data_slews = np.asarray(data_slews, dtype=float)
        self.clock_slews = np.asarray(clock_slews, dtype=float)
        self.rise = np.asarray(rise, dtype=float)
        self.fall = np.asarray(fall, dtype=float)
        shape = (self.data_slews.size, self.clock_slews.size)
        if self.rise.shape != shape or self.fall.shape != shape:
            raise LibertyError("setup table does not match its indices")

    def lookup(self, data_slew, clock_slew, rising):
        """Bilinear in the table, and linear beyond its fastest slews as a timer extrapolates.

        Edges faster than the table's 5 ps are usual at the slice's lightly loaded ports. A slew
        beyond the slowest entry means a broken waveform, so it raises.
        """
        for value, axis, label in ((data_slew, self.data_slews, "data"), (clock_slew, self.clock_slews, "clock")):
            if not np.isfinite(value) or value <= 0 or value > axis[-1]:
                raise LibertyError(f"{label} slew {value} ps lies outside 0 to {axis[-1]} ps")
        table = self.rise if rising else self.fall
        across = np.array([extended(clock_slew, self.clock_slews, row) for row in table])
        return extended(data_slew, self.data_slews, across)


def extended(x, points, values):
    """Linear interpolation that continues the first segment below the first point."""
    if x < points[0]:
        slope = (values[1] - values[0]) / (points[1] - points[0])
        return float(values[0] + slope * (x - points[0]))
    return float(np.interp(x, points, values))


def setup_table(text, cell=CAPTURE_CELL, pin="D"):
    """The unconditional setup_rising arc of pin against CLK."""
    body = group(group(text, "cell", cell), "pin", pin)
    for arc in re.finditer(r"\btiming\s*\(\s*\)\s*\{", body):
        timing = group(body, "timing", "", arc.start())
        if not re.search(r"timing_type\s*:\s*setup_rising\s*;", timing) or re.search(r"\bwhen\s*:", timing):
            continue
        tables = {}
        for kind in ("rise_constraint", "fall_constraint"):
            table = group(timing, kind, "constraint_template_7x7")
            first = numbers(re.search(r"index_1\s*\(([^)]*)\)", table).group(1))
            second = numbers(re.search(r"index_2\s*\(([^)]*)\)", table).group(1))
            values = numbers(re.search(r"values\s*\((.*?)\)\s*;", table, re.S).group(1))
            if len(values) != len(first) * len(second):
                raise LibertyError(f"{cell}/{pin} {kind} holds {len(values)} values")
            tables[kind] = (first, second, np.reshape(values, (len(first), len(second))))
        first, second, rise = tables["rise_constraint"]
        if tables["fall_constraint"][0] != first or tables["fall_constraint"][1] != second:
            raise LibertyError(f"{cell}/{pin} rise and fall setup tables differ in their indices")
        return SetupTable(first, second, rise, tables["fall_constraint"][2])
    raise LibertyError(f"{cell}/{pin} has no setup_rising arc")


def template_order(text):
    """The variables of constraint_template_7x7, which must be data slew first, then clock slew."""
    body = group(text, "lu_table_template", "constraint_template_7x7")
    variables = re.findall(r"variable_\d\s*:\s*(\w+)\s*;", body)
    if variables != ["constrained_pin_transition", "related_pin_transition"]:
        raise LibertyError(f"constraint_template_7x7 indexes {variables}")
    return variables


def capture_setup(corner_name, root=None):
    text = read_text(library_path("seq", corner_name, root))
    template_order(text)
    return setup_table(text)


def logic_pins(corner_name, root=None):
    """Input capacitance in fF of the clock tree's root buffer on clk_2g and of bc_dec's input buffer."""
    text = read_text(library_path("invbuf", corner_name, root))
    return pin_capacitance(text, CLOCK_ROOT_CELL, "A"), pin_capacitance(text, INPUT_BUFFER_CELL, "A")
