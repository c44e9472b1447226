#!/usr/bin/env python3
"""Back-channel slicer offset after the logic's trim search, over fixed seeds of threshold mismatch."""

import concurrent.futures
import importlib.util
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from navduo import rawfile, spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

# the filter's f0 as the review's r8_lpf fits it
review_spec = importlib.util.spec_from_file_location("r8_lpf", ROOT / "bench" / "review" / "r8_lpf.py")
r8_lpf = importlib.util.module_from_spec(review_spec)
review_spec.loader.exec_module(r8_lpf)

DECKS = ROOT / "bench" / "blocks"
SEARCH_DECK = DECKS / "slicer_mc_search.sp"
FORWARD_DECK = DECKS / "slicer_mc_forward.sp"
FILTER_DECK = DECKS / "slicer_mc_filter.sp"
CELLS_INCLUDE = DECKS / "slicer_mc_cells.inc"
FILTER_INCLUDE = DECKS / "slicer_mc_filter.inc"
FORWARD_INCLUDE = DECKS / "slicer_mc_forward.inc"
START_INCLUDES = {False: DECKS / "slicer_mc_start_off.inc", True: DECKS / "slicer_mc_start_on.inc"}

SEEDS = range(1, 31)
# threshold mismatch of a one-fin device; a device of n fins draws sigma / sqrt(n)
SIGMA_ONE_FIN = 30e-3
MISMATCH_CELLS = ("hybrid", "lpf", "slicer", "bias")
# the bias block draws from a stream of its own, so the other cells keep the draws they had
# before it was seeded
OWN_STREAMS = {"bias": 1}
FILTER_CELLS = ("bias", "lpf", "slicer")
JOBS = int(os.environ.get("SLICER_MC_JOBS", "2"))

PERIOD = 500e-12
UI = 62.5e-12
# largest time steps, each tried when ngspice gives up at the one before. The search's decisions
# sit at the threshold and resolve late, and above 4 ps most seeds fail while the latch flips;
# the forward run resolves its decisions early and converges at 6 ps. A seed that fails at 4 ps
# mostly passes at 3.5 ps, which costs less than going straight to 2 ps.
SEARCH_STEPS = (4e-12, 3.5e-12, 2e-12)
FORWARD_STEPS = (6e-12, 4e-12, 2e-12)

# logic's OFFSET state: 64 decisions per step, 8 reversals, 2048 words of 18 words per step
DECISIONS = 64
REVERSALS = 8
TIMEOUT_STEPS = 2048 // 18
CODE_LIMIT = 31

# where the walk of slicer_mc_search.sp starts: the weights of the slicer's pairs, fitted over the
# seeds of all three corners; they set only the start, never the result
ESTIMATE_WEIGHTS = ((1.0, "ninp", "ninn"), (0.22, "nlatn", "nlatp"))

BRACKET_TOLERANCE = 0.2e-3
QUIET_TEST = 1e-6
# the decision is read this far into the cycle, once it has regenerated
DECIDED_AFTER = 0.55
DECISION_MARGIN = 0.5e-3

FORWARD_PAD = 8e-3
FORWARD_REP = 2e-3
FORWARD_EDGE = 15e-12
FORWARD_SEED = 0x35
FORWARD_START = 40e-12
# tanh edges with the 10 to 90 % time of a 15 ps linear ramp
EDGE_TAU = 0.8 * FORWARD_EDGE / math.log(9)
# first slicer edge with the forward signal on, once the filter has settled on the pattern; two cycles
# from 290 ps moved the offsets by at most 0.32 mV at tt and 0.44 mV at ss against three from 540 ps
FORWARD_FIRST_EDGE = 290e-12
FORWARD_CYCLES = 2
FORWARD_TAIL = 60e-12
FORWARD_STOP = FORWARD_FIRST_EDGE + (FORWARD_CYCLES - 1) * PERIOD + DECIDED_AFTER * PERIOD + FORWARD_TAIL

# ports as the decks connect them
INSTANCES = {
    "hybrid": ("xhybrid", {"pad": "pad", "rep": "rep", "h4": "hyb4", "h3": "hyb3", "h2": "hyb2",
                           "h1": "hyb1", "h0": "hyb0", "vdd": "vdd_drv", "vref": "vref",
                           "outp": "hyb_p", "outn": "hyb_n", "vss": "0"}),
    "lpf": ("xlpf", {"inp": "hyb_p", "inn": "hyb_n", "vb": "vb_bc", "outp": "lpf_p", "outn": "lpf_n",
                     "vdd": "vdd_dig", "vss": "0"}),
    "slicer": ("xslicer", {"inp": "lpf_p", "inn": "lpf_n", "clk": "ck_slicer", "o5": "ofs5", "o4": "ofs4",
                           "o3": "ofs3", "o2": "ofs2", "o1": "ofs1", "o0": "ofs0", "out": "bc_dec",
                           "vdd": "vdd_dig", "vss": "0"}),
    "bias": ("xbias", {"vref": "vref", "en_fc0": "en_fc0", "en_fc1": "en_fc1", "en_fc2": "en_fc2",
                       "en_fc3": "en_fc3", "en_ck": "en_ck", "en_bc": "en_bc", "vb_fc0": "vb_fc0",
                       "vb_fc1": "vb_fc1", "vb_fc2": "vb_fc2", "vb_fc3": "vb_fc3", "vb_pre": "vb_pre",
                       "vb_ck": "vb_ck", "vb_bc": "vb_bc", "vb_mux": "vb_mux", "vb_ckbuf": "vb_ckbuf",
                       "vdd": "vdd_dig", "vss": "0"}),
}


# the decks start the slicer's latch and the logic's input at a zero themselves
LATCH_NODES = ("xslicer.q", "xslicer.qb", "xslicer.qm", "xslicer.qbm", "bc_dec", "dec_b")
START_HEADS = {
    forward: f"* starting point of {deck} at each corner, from its nominal operating point, written by bench/slicer_mc.py"
    for forward, deck in ((False, "slicer_mc_search.sp"), (True, "slicer_mc_forward.sp"))
}

CODE_VECTORS = [f"v(ofs{bit})" for bit in range(6)]
SEARCH_VECTORS = ["v(ck_slicer)", "v(bc_dec)", "v(lpf_p)", "v(lpf_n)", "v(testp)", "v(testn)", *CODE_VECTORS]
FORWARD_VECTORS = ["v(ck_slicer)", "v(bc_dec)", "v(lpf_p)", "v(lpf_n)", *CODE_VECTORS]
FIRST_TAIL = "i(@n.xlpf.ntail1[ids])"


class MeasurementError(Exception):
    pass


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, name):
    for line in join_continuations(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def device_fins(line):
    match = re.search(r"\bnfin\s*=\s*([0-9.]+)(?=\s|$)", line, re.IGNORECASE)
    if not match:
        raise MeasurementError(f"no numeric nfin on device line '{line.strip()[:60]}'")
    fins = float(match.group(1))
    if fins <= 0:
        raise MeasurementError(f"nfin of {fins:g} on device line '{line.strip()[:60]}'")
    return fins


def add_mismatch(text, cells, seed, sigma=SIGMA_ONE_FIN):
    """The netlist with delvtrand on every transistor of the named cells; returns it and the draws."""
    shared = np.random.default_rng(seed)
    generators = {cell: np.random.default_rng([seed, OWN_STREAMS[cell]]) if cell in OWN_STREAMS else shared
                  for cell in cells}
    lines = join_continuations(text)
    found = {}
    current = None
    out = []
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            current = tokens[1].lower() if len(tokens) > 1 else None
            if current in cells:
                if current in found:
                    raise MeasurementError(f"subcircuit {current} is defined twice")
                found[current] = {}
        elif head == ".ends":
            current = None
        elif current in cells and head and head[0] in "nm":
            body, _, comment = line.partition("$")
            body = re.sub(r"\s+delvtrand\s*=\s*\S+", "", body.rstrip())
            value = generators[current].normal(0.0, sigma / math.sqrt(device_fins(body)))
            found[current][tokens[0].lower()] = value
            line = f"{body} delvtrand={value:.6g}" + (f"  ${comment}" if comment else "")
        elif current in cells and head and head[0] == "x":
            raise MeasurementError(f"instance {tokens[0]} inside {current} would escape the mismatch")
        out.append(line)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MeasurementError("no subcircuit " + ", ".join(missing) + " in the netlist")
    for cell, draws in found.items():
        if not draws:
            raise MeasurementError(f"subcircuit {cell} holds no transistor")
    return "\n".join(out) + "\n", found


def line_ladder(text, line="ck", name="channel_line"):
    """One uncoupled line of the channel ladder as a subcircuit of its own, ports n, f and ref.

    The clock line has the data line's per-unit-length values and its total capacitance, without
    the coupling to the neighbours.
    """
    inside = False
    found = False
    kept = {}
    couplings = []
    lines = []
    for raw in join_continuations(text):
        tokens = raw.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "channel":
            if f"n_{line}" not in tokens or f"f_{line}" not in tokens or "ref" not in tokens:
                raise MeasurementError(f"the channel ladder has no ports for line {line}")
            inside = found = True
            continue
        if not inside or not head or head.startswith("*"):
            continue
        if head == ".ends":
            inside = False
        elif head[0] in "rlc" and len(tokens) == 4:
            nodes = [node.lower() for node in tokens[1:3]]
            if all(node in (f"n_{line}", f"f_{line}", "ref") or node.startswith(f"{line}_") for node in nodes):
                kept[head] = nodes
                ports = {f"n_{line}": "n", f"f_{line}": "f"}
                lines.append(" ".join([tokens[0], *(ports.get(node, node) for node in nodes), tokens[3]]))
            elif any(node in (f"n_{line}", f"f_{line}") or node.startswith(f"{line}_") for node in nodes):
                raise MeasurementError(f"{tokens[0]} couples line {line} to another line")
        elif head[0] == "k" and len(tokens) == 4:
            couplings.append(tokens[:3])
        else:
            raise MeasurementError(f"unexpected line in the channel ladder: '{raw.strip()[:60]}'")
    if not found:
        raise MeasurementError("no subcircuit channel in the ladder")
    for coupling, first, second in couplings:
        if first.lower() in kept or second.lower() in kept:
            raise MeasurementError(f"{coupling} couples line {line} to another line")
    series = [head for head, nodes in kept.items() if head[0] in "rl" and "ref" not in nodes]
    if not series or not any("ref" in nodes for nodes in kept.values()):
        raise MeasurementError(f"line {line} of the channel ladder holds no sections")
    return "\n".join([f".subckt {name} n f ref", *lines, f".ends {name}"]) + "\n"


def subckt_text(text, name):
    """One subcircuit of a netlist, .subckt to .ends, continuation lines joined."""
    lines = []
    inside = False
    for line in join_continuations(text):
        tokens = line.split()
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            if lines:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            inside = True
        if inside:
            lines.append(line)
            if head == ".ends":
                inside = False
    if not lines:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    if inside:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return lines


def instance_line(cell, ports, subckt):
    """The deck's instance of a cell, its nodes in the order of the cell's own port list."""
    name, nodes = INSTANCES[cell]
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise MeasurementError(f"{cell} port " + ", ".join(unknown) + " has no connection in this bench")
    missing = [port for port in nodes if port not in ports]
    if missing:
        raise MeasurementError(f"{cell} has no port " + ", ".join(missing))
    return " ".join([name, *(nodes[port] for port in ports), subckt])


def cells_include(netlist_text, seed=None, cells=MISMATCH_CELLS):
    """Text of slicer_mc_cells.inc (or, with FILTER_CELLS, of slicer_mc_filter.inc): the nominal cells,
    or renamed copies with one seed's mismatch.

    The draws are those of every cell in MISMATCH_CELLS, whichever cells the include holds. Returns
    the text and the draws by cell and device, empty for the nominal cells.
    """
    decks = "slicer_mc_filter.sp" if cells == FILTER_CELLS else "slicer_mc_search.sp and slicer_mc_forward.sp"
    if seed is None:
        head = [f"* nominal cells of {decks}, written by bench/slicer_mc.py --stimulus"]
        lines = [instance_line(cell, subckt_ports(netlist_text, cell), cell) for cell in cells]
        return "\n".join(head + lines) + "\n", {}

    text, draws = add_mismatch(netlist_text, MISMATCH_CELLS, seed)
    lines = [f"* cells of {decks} with the threshold mismatch of seed {seed}, written by bench/slicer_mc.py"]
    for cell in cells:
        renamed = f"{cell}_seed{seed}"
        body = subckt_text(text, cell)
        first = body[0].split()
        last = body[-1].split()
        lines.append(" ".join([first[0], renamed, *first[2:]]))
        lines += body[1:-1]
        lines.append(" ".join([last[0], renamed]))
        lines.append(instance_line(cell, subckt_ports(netlist_text, cell), renamed))
    return "\n".join(lines) + "\n", draws


def forward_include():
    """Text of slicer_mc_forward.inc: the back-channel line and the forward currents."""
    return "\n".join([
        "* back-channel line and forward currents of slicer_mc_forward.sp, "
        "written by bench/slicer_mc.py --stimulus",
        line_ladder((ROOT / "bench" / "channel.sp").read_text()).rstrip("\n"),
        *forward_sources(FORWARD_STOP),
    ]) + "\n"


def start_include(values, forward):
    """Text of a start include: node voltages of the nominal operating point as nodesets."""
    lines = [START_HEADS[forward]]
    for name, value in values.items():
        name = name.lower()
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in LATCH_NODES or node.startswith("test"):
            continue
        if not math.isfinite(value):
            raise MeasurementError(f"node {node} at {value} in the operating point")
        lines.append(f".nodeset v({node})={value:.6g}")
    if len(lines) == 1:
        raise MeasurementError("the operating point holds no node")
    return "\n".join(lines) + "\n"


def deck_params(path):
    """Defaults of a deck's .param lines, as text by name."""
    params = {}
    for line in spicerun.plain_deck(path).splitlines():
        tokens = line.split(None, 1)
        if len(tokens) == 2 and tokens[0].lower() == ".param" and "=" in tokens[1]:
            name, _, value = tokens[1].partition("=")
            params[name.strip().lower()] = value.strip()
    return params


def pair_estimate(draws):
    """Input-referred offset of the slicer's pairs from their draws, in volts at the slicer input."""
    # a positive delvtrand lowers the threshold in these models, so on ninp it raises the decisions
    return sum(weight * (draws.get(plus, 0.0) - draws.get(minus, 0.0)) for weight, plus, minus in ESTIMATE_WEIGHTS)


def signed_to_pins(code):
    """Sign and magnitude on o5..o0, o5 set for a negative code."""
    if not -CODE_LIMIT <= code <= CODE_LIMIT or code != int(code):
        raise MeasurementError(f"offset code {code} out of range")
    magnitude = abs(int(code))
    return [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def pins_to_signed(levels):
    sign, *bits = levels
    magnitude = sum(bit << shift for bit, shift in zip(bits, (4, 3, 2, 1, 0)))
    return -magnitude if sign else magnitude


def offset_search(ones_at, start=0):
    """The logic's OFFSET state: a majority of ones steps the code down, and it ends after 8 reversals.

    ones_at gives the count of ones among 64 decisions at a code. Returns the final code and
    'done', 'limit' (at -31 or 31 and still stepping outwards) or 'timeout'.
    """
    code = start
    last_up = None
    reversals = 0
    for _ in range(TIMEOUT_STEPS):
        ones = ones_at(code)
        if not 0 <= ones <= DECISIONS:
            raise MeasurementError(f"{ones} ones of {DECISIONS} decisions at code {code}")
        up = not ones > DECISIONS // 2
        if (up and code == CODE_LIMIT) or (not up and code == -CODE_LIMIT):
            return code, "limit"
        if last_up is not None and up != last_up:
            reversals += 1
        code += 1 if up else -1
        last_up = up
        if reversals == REVERSALS:
            return code, "done"
    return code, "timeout"


def monotone_decisions(codes, decisions):
    """Ones among 64 decisions at any code, from single decisions at the codes simulated.

    The simulated decisions must change at most once along the code, and a code that was not
    simulated takes the decision of the nearest one that was.
    """
    seen = {}
    for code, decision in zip(codes, decisions):
        code = int(code)
        if not -CODE_LIMIT <= code <= CODE_LIMIT:
            raise MeasurementError(f"offset code {code} out of range")
        if seen.setdefault(code, bool(decision)) != bool(decision):
            raise MeasurementError(f"code {code} decided both ways at zero input")
    if not seen:
        raise MeasurementError("no decisions at zero input")
    ordered = sorted(seen)
    changes = sum(seen[a] != seen[b] for a, b in zip(ordered, ordered[1:]))
    if changes > 1:
        raise MeasurementError("the decisions change more than once along the code")

    def ones_at(code):
        nearest = min(ordered, key=lambda known: (abs(known - code), known))
        return DECISIONS if seen[nearest] else 0

    return ones_at


def threshold_bracket(levels, decisions, tolerance=BRACKET_TOLERANCE):
    """Input level where the decisions change, from levels with known decisions; returns centre and half-width."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.shape != decisions.shape or levels.size == 0:
        raise MeasurementError("levels and decisions do not pair up")
    if decisions.all() or not decisions.any():
        raise MeasurementError("the decisions never change, so the threshold is outside the levels tried")
    below = levels[~decisions].max()
    above = levels[decisions].min()
    if below - above > tolerance:
        raise MeasurementError(f"decisions overlap by {(below - above) * 1e3:.3f} mV")
    return (below + above) / 2, abs(above - below) / 2


def rising_crossings(time, wave, level):
    index = np.flatnonzero((wave[:-1] < level) & (wave[1:] >= level))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise MeasurementError("no finite values to take the worst of")
    return float(np.abs(values).max())


def forward_edges(full, stop):
    """Steps of one forward current, a zero pulling the current, as (centre time, step); it starts at its mean."""
    count = int((stop - FORWARD_START) / UI) + 1
    level = full / 2
    edges = []
    for index, bit in enumerate(prbs(7, count, FORWARD_SEED)):
        new = 0.0 if bit else full
        if new != level:
            edges.append((FORWARD_START + index * UI + FORWARD_EDGE / 2, new - level))
            level = new
    return edges


def forward_current(full, edges, time):
    """The current that forward_sources writes, at the given times."""
    time = np.asarray(time, dtype=float)
    current = np.full(time.shape, full / 2)
    for centre, step in edges:
        current += step / 2 * (1 + np.tanh((time - centre) / EDGE_TAU))
    return current


def forward_sources(stop):
    """Pad and replica currents of the forward PRBS, quarter scale at the replica."""
    # smooth edges set no breakpoints, which saves a fifth of the forward run's time points, and
    # move the nominal slicer input by 0.012 mV at most against linear ones
    lines = []
    for name, node, full in (("bpad", "pad", FORWARD_PAD), ("brep", "rep", FORWARD_REP)):
        terms = [f"{step / 2:+.6g}*(1+tanh((time-{centre:.6e})/{EDGE_TAU:.4e}))"
                 for centre, step in forward_edges(full, stop)]
        lines.append(f"{name} {node} 0 i = {full / 2:.6g}")
        for first in range(0, len(terms), 4):
            lines.append("+ " + " ".join(terms[first:first + 4]))
    return lines


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.netlist_text = corner.netlist.read_text()
        self.directory = corner.dir / "slicer_mc"
        self.directory.mkdir(parents=True, exist_ok=True)
        # the committed includes must match their generators, since the decks read them
        nominal, _ = cells_include(self.netlist_text)
        if not CELLS_INCLUDE.is_file() or CELLS_INCLUDE.read_text() != nominal:
            raise MeasurementError(f"{CELLS_INCLUDE} is missing or stale; rerun with --stimulus")
        if not FILTER_INCLUDE.is_file() or FILTER_INCLUDE.read_text() != cells_include(self.netlist_text,
                                                                                     cells=FILTER_CELLS)[0]:
            raise MeasurementError(f"{FILTER_INCLUDE} is missing or stale; rerun with --stimulus")
        if not FORWARD_INCLUDE.is_file() or FORWARD_INCLUDE.read_text() != forward_include():
            raise MeasurementError(f"{FORWARD_INCLUDE} is missing or stale; rerun with --stimulus")
        for forward, path in START_INCLUDES.items():
            if not path.is_file() or path.read_text() != START_HEADS[forward] + "\n":
                raise MeasurementError(f"{path} is missing or stale; rerun with --stimulus")

    def place(self, name, cells, filter_cells, starts):
        """A run directory of its own, with the includes the decks read."""
        directory = self.directory / name
        directory.mkdir(parents=True, exist_ok=True)
        (directory / CELLS_INCLUDE.name).write_text(cells)
        (directory / FILTER_INCLUDE.name).write_text(filter_cells)
        (directory / FORWARD_INCLUDE.name).write_text(FORWARD_INCLUDE.read_text())
        for forward, path in START_INCLUDES.items():
            (directory / path.name).write_text(starts[forward])
        return directory

    def prepare(self):
        # every seed starts from the nominal operating point, which spares ngspice its gmin stepping
        empty = {forward: path.read_text() for forward, path in START_INCLUDES.items()}
        directory = self.place("nominal", CELLS_INCLUDE.read_text(), FILTER_INCLUDE.read_text(), empty)
        self.starts = {}
        for forward, deck in ((False, SEARCH_DECK), (True, FORWARD_DECK)):
            plots = spicerun.run_plain(deck, "start", directory, self.corner, params={"op_only": "1"},
                                       required=["v(hyb_p)", "v(lpf_p)", "v(xbias.gmp)"])
            point = plots[-1]
            self.starts[forward] = start_include({name: float(np.real(point[name][0])) for name in point.names},
                                                 forward)
            (directory / START_INCLUDES[forward].name).write_text(self.starts[forward])
        self.reference = self.forward_run("nominal", directory, 0)
        self.filter = self.filter_run("nominal", directory)

    def filter_run(self, name, directory):
        """The filter's gain, f0, first tail current and output common mode at this seed."""
        plots = spicerun.run_plain(FILTER_DECK, "filter", directory, self.corner,
                                   required=["v(lpf_p)", "v(lpf_n)", FIRST_TAIL])
        return filter_figures(name, plots)

    def run(self, deck, name, directory, params, required, steps):
        """One run at the first time step that converges; returns its last plot and the retries."""
        for index, step in enumerate(steps):
            try:
                plots = spicerun.run_plain(deck, name, directory, self.corner, required=required,
                                           params={**params, "step": f"{step:.3e}"})
                return plots[-1], index
            except spicerun.SimulationError:
                log = directory / f"{name}.log"
                text = log.read_text(errors="replace").lower() if log.is_file() else ""
                if "timestep too small" not in text or step == steps[-1]:
                    raise
                log.rename(directory / f"{name}_step{index}.log")

    def forward_run(self, name, directory, code):
        """Slicer cycles with the forward PRBS on, the far end silent and no test input, at one code."""
        params = {"code": str(int(code)), "first_edge": f"{FORWARD_FIRST_EDGE:.4e}", "stop": f"{FORWARD_STOP:.6e}"}
        plot, retries = self.run(FORWARD_DECK, "forward", directory, params, FORWARD_VECTORS, FORWARD_STEPS)
        return dict(waves(f"{name} forward", plot, self.corner.vdd, FORWARD_STOP), retries=retries)

    def seed(self, seed):
        name = f"seed{seed:02d}"
        cells, draws = cells_include(self.netlist_text, seed)
        filter_cells, _ = cells_include(self.netlist_text, seed, FILTER_CELLS)
        directory = self.place(name, cells, filter_cells, self.starts)
        plot, retries = self.run(SEARCH_DECK, "search", directory, {"estimate": f"{pair_estimate(draws['slicer']):.6e}"},
                                 SEARCH_VECTORS, SEARCH_STEPS)
        result = judge_search(name, cycles(plot, self.corner.vdd))

        forward = self.forward_run(name, directory, result["code"])
        result.update(judge_forward(name, forward, self.reference, result, self.corner.vdd,
                                    FORWARD_FIRST_EDGE, FORWARD_STOP))
        result["seed"] = seed
        result["retries"] = retries + forward["retries"]
        result["filter"] = self.filter_run(name, directory)
        return result


def filter_figures(name, plots):
    """DC gain in dB, f0 in Hz, first tail current and output common mode from the filter deck's run."""
    points = [plot for plot in plots if "operating point" in plot.name.lower()]
    sweeps = [plot for plot in plots if "frequency" in plot]
    if len(points) != 1 or len(sweeps) != 1:
        raise MeasurementError(f"{name}: the filter run holds {len(points)} operating points and "
                               f"{len(sweeps)} sweeps, one each expected")
    point, sweep = points[0], sweeps[0]
    tail = abs(float(np.real(point[FIRST_TAIL][0])))
    common = float(np.real(point["v(lpf_p)"][0] + point["v(lpf_n)"][0])) / 2
    freq = np.real(sweep["frequency"])
    gain = sweep["v(lpf_p)"] - sweep["v(lpf_n)"]
    if not (np.isfinite(gain).all() and math.isfinite(tail) and math.isfinite(common)) or abs(gain[0]) <= 0:
        raise MeasurementError(f"{name}: the filter run gives no finite gain, tail or common mode")
    try:
        f0, _ = r8_lpf.biquad_fit(freq, gain)
    except (IndexError, ValueError) as error:
        raise MeasurementError(f"{name}: no biquad fits the filter's response ({error})") from error
    if not (math.isfinite(f0) and freq[0] < f0 < freq[-1]):
        raise MeasurementError(f"{name}: fitted f0 of {f0:.4g} Hz lies outside the sweep")
    return {"gain_db": 20 * math.log10(abs(gain[0])), "f0": abs(float(f0)), "tail": tail, "common": common}


def spread(values):
    """Minimum, maximum and sample sigma of a figure over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.isfinite(values).all():
        raise MeasurementError("fewer than two finite values for a spread")
    return float(values.min()), float(values.max()), float(values.std(ddof=1))


def waves(name, plot, vdd, stop):
    """Slicer clock, decision, input and offset code of a run with the forward signal on."""
    time = np.real(plot["time"])
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"{name}: transient stopped at {time[-1]:.4e} s")
    high = {bit: np.real(plot[f"v(ofs{bit})"]) > vdd / 2 for bit in range(6)}
    magnitude = sum(high[bit].astype(int) << bit for bit in range(5))
    return {
        "time": time,
        "clock": np.real(plot["v(ck_slicer)"]),
        "decision": np.real(plot["v(bc_dec)"]),
        "diff": np.real(plot["v(lpf_p)"] - plot["v(lpf_n)"]),
        "code": np.where(high[5], -magnitude, magnitude),
    }


def judge_forward(name, run, reference, searched, vdd, start, stop, count=FORWARD_CYCLES):
    """Offset, common-mode leak and decisions against the forward-off threshold with the forward signal on.

    The nominal circuit's run with the same stimulus carries the same echo and no offset, so the
    difference of the two is what mismatch adds: its mean is the offset's level and its swing the leak.
    """
    half = vdd / 2
    grid = np.arange(start, stop, 1e-12)
    added = np.interp(grid, run["time"], run["diff"]) - np.interp(grid, reference["time"], reference["diff"])
    edges = rising_crossings(run["time"], run["clock"], half)
    edges = edges[(edges >= start) & (edges + DECIDED_AFTER * PERIOD <= stop)]
    if len(edges) < count:
        raise MeasurementError(f"{name}: {len(edges)} slicer cycles with the forward signal on, "
                               f"{count} expected")
    held = run["code"][np.searchsorted(run["time"], edges)]
    if (held != searched["code"]).any():
        raise MeasurementError(f"{name}: the forward run holds code {held[held != searched['code']][0]}, "
                               f"not the searched {searched['code']}")
    level = np.interp(edges, run["time"], run["diff"])
    decisions = np.interp(edges + DECIDED_AFTER * PERIOD, run["time"], run["decision"]) > half
    zero = float(added.mean())
    threshold = searched["threshold"]
    against, bound = contradiction_bound(level, decisions, zero, threshold,
                                         2 * searched["resolution"] + DECISION_MARGIN)
    return {
        "offset_on": zero - threshold,
        "against": against,
        "bound": bound,
        "leak": float(np.ptp(added)),
        "forward_cycles": len(edges),
    }


def contradiction_bound(levels, decisions, zero, threshold, clearance):
    """Decisions with the forward signal on that the forward-off threshold cannot explain, and the least
    offset they prove.

    A decision against the threshold at a level clear of it means the threshold had moved past that
    level at that edge. Where the level lies beyond the zero-input level on the side the threshold
    moved to, the offset at that edge is at least their distance. Returns the count and the largest
    such distance, zero when there are none.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise MeasurementError("forward levels and decisions do not pair up")
    if decisions.dtype != bool:
        raise MeasurementError("forward decisions are not ones and zeros")
    if not (np.isfinite(levels).all() and math.isfinite(zero) and math.isfinite(threshold)):
        raise MeasurementError("forward levels, zero level or threshold not finite")
    if not clearance >= 0:
        raise MeasurementError(f"clearance of {clearance} V")

    # a zero above the threshold puts the threshold above the level, a one below it beneath
    above = levels > threshold + clearance
    below = levels < threshold - clearance
    against = (above & ~decisions) | (below & decisions)
    if not against.any():
        return 0, 0.0
    side = np.where(decisions, -1.0, 1.0)
    beyond = side[against] * (levels[against] - zero)
    return int(against.sum()), float(max(beyond.max(), 0.0))


def trimmed_offset(results):
    """Worst offset with the forward signal on over the seeds, never below what a seed's decisions prove."""
    # each offset is widened by the half-width of its bracket, and raised to the least offset that
    # decisions against the forward-off threshold prove
    return worst([max(abs(result["offset_on"]) + result["resolution"], result["bound"]) for result in results])


def cycles(plot, vdd):
    """Code, test input, slicer input and decision at every slicer clock edge of the search."""
    half = vdd / 2
    time = np.real(plot["time"])
    edges = rising_crossings(time, np.real(plot["v(ck_slicer)"]), half)
    edges = edges[edges + DECIDED_AFTER * PERIOD <= time[-1]]
    if len(edges) < 2:
        raise MeasurementError(f"the search holds {len(edges)} slicer cycles")
    codes = []
    for edge in edges:
        levels = [int(np.interp(edge, time, np.real(plot[f"v(ofs{bit})"])) > half) for bit in (5, 4, 3, 2, 1, 0)]
        codes.append(pins_to_signed(levels))
    return {
        "code": np.array(codes),
        "test": np.interp(edges, time, np.real(plot["v(testp)"] - plot["v(testn)"])),
        "diff": np.interp(edges, time, np.real(plot["v(lpf_p)"] - plot["v(lpf_n)"])),
        "decision": np.interp(edges + DECIDED_AFTER * PERIOD, time, np.real(plot["v(bc_dec)"])) > half,
    }


def judge_search(name, search):
    """The logic's final code from the walk, and the residual offset there with the forward signal off."""
    quiet = np.abs(search["test"]) < QUIET_TEST
    walk = np.flatnonzero(~quiet)
    walk = walk[0] if walk.size else len(quiet)
    if walk == 0 or walk == len(quiet):
        raise MeasurementError(f"{name}: the search holds no walk or no test steps")
    ones_at = monotone_decisions(search["code"][:walk], search["decision"][:walk])
    code, status = offset_search(ones_at, 0)
    if status == "timeout":
        raise MeasurementError(f"{name}: the search did not settle")
    searched = search["code"][walk:]
    if (searched != searched[0]).any():
        raise MeasurementError(f"{name}: the code moved during the test steps")
    searched = int(searched[0])
    if status == "done" and code != searched:
        raise MeasurementError(f"{name}: the logic ends on code {code} but the test input was stepped at {searched}")
    if status == "limit" and abs(searched) != CODE_LIMIT:
        raise MeasurementError(f"{name}: the logic ends on a code limit but the test input was stepped at {searched}")

    here = search["code"] == searched
    try:
        threshold, resolution = threshold_bracket(search["diff"][here], search["decision"][here])
    except MeasurementError as error:
        raise MeasurementError(f"{name} at code {searched}: {error}") from error
    level = search["diff"][here & quiet].mean()
    return {
        "code": searched,
        "limit": status == "limit",
        "start": int(search["code"][0]),
        "threshold": threshold,
        "resolution": resolution,
        "offset_off": level - threshold,
    }


def write_includes():
    """Writes the committed includes of the decks from the cells in spice/ and the channel ladder."""
    cells = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in MISMATCH_CELLS)
    CELLS_INCLUDE.write_text(cells_include(cells)[0])
    FILTER_INCLUDE.write_text(cells_include(cells, cells=FILTER_CELLS)[0])
    FORWARD_INCLUDE.write_text(forward_include())
    # empty in the tree, so a run by hand finds its own operating point
    for forward, path in START_INCLUDES.items():
        path.write_text(START_HEADS[forward] + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--stimulus"]:
        write_includes()
        return 0
    if argv:
        print("usage: slicer_mc.py [--stimulus]", file=sys.stderr)
        return 2
    try:
        corner = spicerun.Corner()
        bench = Bench(corner)
        bench.prepare()
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(bench.seed, SEEDS))
    except (spicerun.SimulationError, rawfile.RawError, MeasurementError, OSError) as error:
        print(f"slicer_mc: {error}", file=sys.stderr)
        return 1

    for result in results:
        print(f"seed {result['seed']:2d}: start {result['start']:+3d}, code {result['code']:+3d}"
              f"{' at its limit' if result['limit'] else ''}, offset {result['offset_on'] * 1e3:+7.3f} mV"
              f" (forward off {result['offset_off'] * 1e3:+7.3f} mV, bracket {result['resolution'] * 1e3:.3f} mV),"
              f" leak {result['leak'] * 1e3:.3f} mVpp"
              + (f", {result['against']} decisions against the threshold, offset at least "
                 f"{result['bound'] * 1e3:.3f} mV" if result["against"] else "")
              + f"; filter {result['filter']['gain_db']:.2f} dB, f0 {result['filter']['f0'] / 1e9:.3f} GHz,"
              f" first tail {result['filter']['tail'] * 1e6:.2f} uA, output at {result['filter']['common'] * 1e3:.1f} mV")
    print(f"seeds = {len(results)}")
    print(f"offset_trimmed_mv = {trimmed_offset(results) * 1e3:.3f}")
    print(f"forward_decisions_against = {sum(r['against'] for r in results)}")
    print(f"offset_trimmed_forward_off_mv = "
          f"{worst([abs(r['offset_off']) + r['resolution'] for r in results]) * 1e3:.3f}")
    print(f"offset_bracket_mv = {worst([r['resolution'] for r in results]) * 1e3:.3f}")
    print(f"seeds_at_limit = {sum(r['limit'] for r in results)}")
    print(f"forward_leak_mv = {worst([r['leak'] for r in results]) * 1e3:.3f}")
    print(f"forward_cycles = {min(r['forward_cycles'] for r in results)}")
    print(f"step_retries = {sum(r['retries'] for r in results) + bench.reference['retries']}")
    try:
        gains = spread([r["filter"]["gain_db"] for r in results])
        f0s = spread([r["filter"]["f0"] for r in results])
        tails = spread([r["filter"]["tail"] for r in results])
        commons = spread([r["filter"]["common"] for r in results])
    except MeasurementError as error:
        print(f"slicer_mc: {error}", file=sys.stderr)
        return 1
    nominal = bench.filter
    print(f"filter_gain_nominal_db = {nominal['gain_db']:.2f}")
    print(f"filter_gain_min_db = {gains[0]:.2f}")
    print(f"filter_gain_max_db = {gains[1]:.2f}")
    print(f"filter_gain_sigma_db = {gains[2]:.3f}")
    print(f"filter_f0_nominal_ghz = {nominal['f0'] / 1e9:.3f}")
    print(f"filter_f0_min_ghz = {f0s[0] / 1e9:.3f}")
    print(f"filter_f0_max_ghz = {f0s[1] / 1e9:.3f}")
    print(f"filter_f0_sigma_pct = {f0s[2] / np.mean([r['filter']['f0'] for r in results]) * 100:.2f}")
    print(f"filter_tail_nominal_ua = {nominal['tail'] * 1e6:.2f}")
    print(f"filter_tail_min_ua = {tails[0] * 1e6:.2f}")
    print(f"filter_tail_max_ua = {tails[1] * 1e6:.2f}")
    print(f"filter_tail_sigma_pct = {tails[2] / np.mean([r['filter']['tail'] for r in results]) * 100:.2f}")
    print(f"filter_output_cm_nominal_mv = {nominal['common'] * 1e3:.1f}")
    print(f"filter_output_cm_min_mv = {commons[0] * 1e3:.1f}")
    print(f"filter_output_cm_max_mv = {commons[1] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
