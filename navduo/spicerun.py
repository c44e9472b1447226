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


def write_corner(directory, corner, wireload=1.0):
    """corner.inc in directory, for the decks of bench/blocks."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    include = corner_include(corner.header, corner.netlist, wireload, benches=True)
    (directory / "corner.inc").write_text(include + "\n")


def run_plain(path, name, directory, corner, wireload=1.0, params=None, required=(), raw=True):
    """Run a committed deck of bench/ in directory, with the corner's corner.inc beside it."""
    write_corner(directory, corner, wireload)
    return run(plain_deck(path, **(params or {})), name, directory, required=required, raw=raw)


def ngspice(deck_text, name, directory, raw=None, interactive=False):
    """Write the deck, run ngspice, and return the log's text; fail on any sign of trouble.

    ngspice -b -r skips every .meas line, so a deck with measurements runs interactive, from
    commands on stdin that keep them and then write the raw file.
    """
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    if raw is not None and raw.exists():
        raw.unlink()
    if interactive:
        arguments = ["ngspice", "-i", deck.name]
        commands = "run\n" + (f"write {raw.name}\n" if raw is not None else "") + "quit\n"
    else:
        arguments = ["ngspice", "-b"] + (["-r", str(raw)] if raw is not None else []) + [str(deck)]
        commands = ""
    with open(log, "w") as handle:
        result = subprocess.run(arguments, cwd=directory, input=commands, text=True, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    for marker in FAILURE_MARKERS:
        if marker in text.lower():
            raise SimulationError(f"ngspice reported '{marker}' on {deck}; see {log}")
    return text


def run(deck_text, name, directory, required=(), raw=True):
    """Run one deck in batch mode and return its plots from the raw file.

    ngspice evaluates no .meas line in batch mode with a raw file, so a deck whose figures are
    .meas results runs with raw=False, returns no plots and is read with measures().
    """
    if not raw:
        ngspice(deck_text, name, directory)
        return []
    raw_file = pathlib.Path(directory).resolve() / f"{name}.raw"
    ngspice(deck_text, name, directory, raw_file)
    return plots_of(raw_file, required)


def plots_of(raw, required=()):
    if not raw.is_file():
        raise SimulationError(f"ngspice wrote no raw file {raw}")
    plots = rawfile.read(raw)
    for vector in required:
        if not any(vector.lower() in plot for plot in plots):
            raise SimulationError(f"vector {vector} is missing from {raw}")
    return plots


MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def measures(log, names):
    """Results of .meas lines and meas commands as ngspice prints them in a log; a missing or failed one raises."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise SimulationError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"no measure {name} in {log}")
        try:
            values[name] = float(found[name])
        except ValueError as error:
            raise SimulationError(f"measure {name} reads '{found[name]}' in {log}") from error
    return values
