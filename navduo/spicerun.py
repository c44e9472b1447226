"""Running ngspice from the bench scripts, under signoff or on its own."""

import os
import pathlib
import re
import subprocess

from navduo import rawfile

ROOT = pathlib.Path(__file__).resolve().parent.parent

# levels above the leaf cells; decks include them, signoff lists only leaves
UPPER_LEVELS = ["ser8to4", "driver", "slice"]

FAILURE_MARKERS = (
    "aborted",
    "timestep too small",
    "error:",
    "fatal",
    "no such vector",
    "unknown subckt",
    "could not find",
)


class SimulationError(Exception):
    pass


class Corner:
    def __init__(self):
        required = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
        missing = [name for name in required if not os.environ.get(name)]
        if missing:
            raise SimulationError("not run under signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(os.environ.get("SIGNOFF_CSCALE", "1"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")

    def includes(self, wireload=1.0):
        return corner_include(self.header, self.netlist, wireload)


# bench subcircuits that corner.inc adds for the decks of bench/blocks
BENCH_LIBRARIES = ["channel", "package", "farend"]


def corner_include(header, netlist, wireload=1.0, benches=False):
    """Header, cells and the levels above, as a deck includes them; with benches, corner.inc."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        f".param wireload={wireload}",
        ".param cwire={0.15f*cscale*wireload}",
    ]
    for level in UPPER_LEVELS:
        path = ROOT / "spice" / f"{level}.sp"
        if path.is_file():
            lines.append(f".include {path}")
    if benches:
        lines += [f".include {ROOT / 'bench' / name}.sp" for name in BENCH_LIBRARIES]
    return "\n".join(lines)


def plain_deck(path, **params):
    """Text of a committed deck, with some of its own .param lines set to other values."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    text = path.read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(f".param {name}={value}", text)
        if count != 1:
            raise SimulationError(f"{path} has {count} lines '.param {name}=', one expected")
    return text


def run_plain(path, name, directory, corner, wireload=1.0, params=None, required=(), measures=None):
    """Run a committed deck of bench/ in directory, with the corner's corner.inc beside it.

    With measures, the deck's .meas results of those names come back instead of its plots.
    """
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    include = corner_include(corner.header, corner.netlist, wireload, benches=True)
    (directory / "corner.inc").write_text(include + "\n")
    text = plain_deck(path, **(params or {}))
    if measures is not None:
        return run_measured(text, name, directory, measures)
    return run(text, name, directory, required=required)


def _ngspice(deck_text, name, directory, raw=None):
    """Write the deck, run ngspice in batch mode, and return the log's text; fail on any sign of trouble."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    if raw is not None and raw.exists():
        raw.unlink()
    arguments = ["ngspice", "-b"] + (["-r", str(raw)] if raw is not None else []) + [str(deck)]
    with open(log, "w") as handle:
        result = subprocess.run(arguments, cwd=directory, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for marker in FAILURE_MARKERS:
        if marker in text.lower():
            raise SimulationError(f"ngspice reported '{marker}' on {deck}; see {log}")
    return text


def run(deck_text, name, directory, required=()):
    """Run one deck in batch mode and return its plots from the raw file."""
    raw = pathlib.Path(directory) / f"{name}.raw"
    _ngspice(deck_text, name, directory, raw)
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no raw file for {name} in {directory}")
    plots = rawfile.read(raw)
    for vector in required:
        if not any(vector.lower() in plot for plot in plots):
            raise SimulationError(f"vector {vector} is missing from {raw}")
    return plots


MEASURED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


def measured(text, names):
    """Results of .meas lines from a batch log, by name; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = MEASURED.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise SimulationError(f"measurement {name} printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"garbled measurement line '{line.strip()}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("no measurement " + ", ".join(missing))
    return found


def run_measured(deck_text, name, directory, names):
    """Run a deck whose figures are .meas lines; ngspice skips them when it writes a raw file."""
    names = [item.lower() for item in names]
    return measured(_ngspice(deck_text, name, directory), names)
