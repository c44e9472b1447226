#!/usr/bin/env python3
"""Back-channel slicer offset after the logic's trim search, over fixed seeds of threshold mismatch."""

import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from navduo import rawfile, spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

SEEDS = range(1, 31)
# threshold mismatch of a one-fin device; a device of n fins draws sigma / sqrt(n)
SIGMA_ONE_FIN = 30e-3
MISMATCH_CELLS = ("hybrid", "lpf", "slicer")
JOBS = 2

PERIOD = 500e-12
UI = 62.5e-12
PHASE = 1
CLOCK_EDGE = 15e-12
CLOCK_OHMS = 50
# rising edge of the selected phase at its source in the search
FIRST_EDGE = 120e-12
# the search changes codes and test levels this long after the slicer clock falls, inside precharge
CHANGE_AFTER_FALL = 75e-12
# the first code is set before the first edge, from the operating point
ESTIMATE_AT = 20e-12
# largest time steps, each tried when ngspice gives up at the one before. The search's decisions
# sit at the threshold and resolve late, and above 4 ps most seeds fail while the latch flips;
# the forward run resolves its decisions early and converges at 6 ps. A seed that fails at 4 ps
# mostly passes at 3.5 ps, which costs less than going straight to 2 ps.
SEARCH_STEPS = (4e-12, 3.5e-12, 2e-12)
FORWARD_STEPS = (6e-12, 4e-12, 2e-12)

HYB_CODE = 15
SELECT = PHASE
FAR_QUIET = 0.7
TEST_OHMS = 200

# logic's OFFSET state: 64 decisions per step, 8 reversals, 2048 words of 18 words per step
DECISIONS = 64
REVERSALS = 8
TIMEOUT_STEPS = 2048 // 18
CODE_LIMIT = 31

# where the walk starts: the trim step seen at the slicer input and the weights of the slicer's
# pairs, fitted over the seeds of all three corners; they set only the start, never the result
ESTIMATE_STEP = 2.6e-3
ESTIMATE_WEIGHTS = ((1.0, "ninp", "ninn"), (0.22, "nlatn", "nlatp"))

# walk and test-input staircase inside one transient, one slicer cycle each; the filter lags a
# step of its input by more than the 100 ps left before the next edge, so a bisection of the test
# input places the threshold poorly, while a staircase of small steps moves the slicer input evenly
MAX_WALK = 2 * CODE_LIMIT + 4
RAMP_STEP = 0.5e-3
RAMP_FINE_CYCLES = 6
RAMP_CYCLES = 16
BRACKET_TOLERANCE = 0.2e-3
QUIET_TEST = 1e-6
# the decision is read this far into the cycle, once it has regenerated
DECIDED_AFTER = 0.55
DECISION_MARGIN = 0.5e-3

# the back-channel line's stand-in is fitted over this band, ten points a decade
LINE_BAND = (1e6, 20e9)
LINE_POINTS = 10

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
# the forward edges set most time points through the truncation error; reltol 2e-3 takes a quarter
# of the iterations away and moved no offset by more than 0.006 mV, and the reference run shares it
FORWARD_RELTOL = 2e-3


CODE_VECTORS = [f"v(ofs{bit})" for bit in range(6)]
SEARCH_VECTORS = ["v(ck_slicer)", "v(bc_dec)", "v(lpf_p)", "v(lpf_n)", "v(testp)", "v(testn)", *CODE_VECTORS]
FORWARD_VECTORS = ["v(ck_slicer)", "v(bc_dec)", "v(lpf_p)", "v(lpf_n)", *CODE_VECTORS]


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
    rng = np.random.default_rng(seed)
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
            value = rng.normal(0.0, sigma / math.sqrt(device_fins(body)))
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


def line_fit(frequency, impedance, tolerance=0.02):
    """Resistance and capacitance in parallel that match a line's impedance over the band."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 3:
        raise MeasurementError("line impedance and frequencies do not pair up")
    if not (np.isfinite(frequency).all() and np.isfinite(impedance).all()) or (frequency <= 0).any():
        raise MeasurementError("line impedance or frequencies not finite")
    admittance = 1 / impedance
    ohms = 1 / admittance.real[np.argmin(frequency)]
    farads = float(np.median(admittance.imag / (2 * np.pi * frequency)))
    if not (ohms > 0 and farads > 0):
        raise MeasurementError(f"line of {ohms:.4g} ohm and {farads:.4g} F")
    fitted = ohms / (1 + 2j * np.pi * frequency * ohms * farads)
    misfit = float(np.max(np.abs(fitted - impedance) / np.abs(impedance)))
    if misfit > tolerance:
        raise MeasurementError(f"the line departs from one resistance and capacitance by {misfit:.1%}")
    return float(ohms), farads


class Network:
    def __init__(self, corner, bias_ports, line=None, lpf_ports=()):
        self.corner = corner
        self.bias_ports = bias_ports
        self.line = line
        self.lpf_ports = lpf_ports
        # (volts, ohms, farads) of the back-channel line by forward mode, once measured
        self.standin = {}

    def lpf_instance(self):
        nodes = {"inp": "hyb_p", "inn": "hyb_n", "vb": "vb_bc", "outp": "lpf_p",
                 "outn": "lpf_n", "vdd": "vdd_dig", "vss": "0"}
        unknown = [port for port in self.lpf_ports if port not in nodes]
        if not self.lpf_ports:
            raise MeasurementError("no filter ports")
        if unknown:
            raise MeasurementError("filter port " + ", ".join(unknown) + " has no connection in this bench")
        return "xlpf " + " ".join(nodes[port] for port in self.lpf_ports) + " lpf"

    def standin_lines(self, forward):
        volts, ohms, farads = self.standin[forward]
        return [f"vline_bc line_bc 0 {volts:.6f}", f"rline_bc line_bc vb_bc {ohms:.6g}",
                f"cline_bc vb_bc 0 {farads:.6g}"]

    def statics(self, forward):
        vdd = self.corner.vdd
        statics = {f"en_fc{group}": int(forward) for group in range(4)}
        statics.update(en_ck=1, en_bc=1)
        statics.update({f"hyb{bit}": (HYB_CODE >> bit) & 1 for bit in range(5)})
        statics.update({f"sel{bit}": (SELECT >> bit) & 1 for bit in range(3)})

        # static codes and enables through 1 kohm, as the logic drives them
        lines = []
        for name, level in statics.items():
            lines.append(f"v{name} {name}_src 0 {vdd * level:.4f}")
            lines.append(f"r{name} {name}_src {name} 1k")
        return lines

    def line_deck(self, netlist, forward):
        """The bias block alone with a unit ac current into the back-channel line."""
        return [
            f".include {self.corner.header}",
            f".include {netlist}",
            ".param wireload=1",
            ".param cwire={0.15f*cscale*wireload}",
            "vdig vdd_dig 0 {vdd}",
            "vvref vref_src 0 0.35",
            "rvref vref_src vref 1k",
            *self.statics(forward),
            *self.bias_instance(),
            "iline 0 vb_bc dc 0 ac 1",
            f".ac dec {LINE_POINTS} {LINE_BAND[0]:.3e} {LINE_BAND[1]:.3e}",
        ]

    def bias_instance(self):
        nodes = []
        loads = []
        for port in self.bias_ports:
            if port in ("vref", "vb_bc") or port.startswith("en_"):
                nodes.append(port)
            elif port.startswith("vb_"):
                # tail gates of the blocks this bench leaves out
                nodes.append(port)
                loads.append(f"cload_{port} {port} 0 10f")
            elif port == "vdd":
                nodes.append("vdd_dig")
            elif port == "vss":
                nodes.append("0")
            else:
                raise MeasurementError(f"bias port {port} has no connection in this bench")
        return ["xbias " + " ".join(nodes) + " bias", *loads]

    def text(self, netlist, forward, code, test_bias=None):
        vdd = self.corner.vdd
        lines = [
            f".include {self.corner.header}",
            f".include {netlist}",
            ".param wireload=1",
            ".param cwire={0.15f*cscale*wireload}",
            *([f".include {self.line}", f".include {ROOT / 'bench' / 'farend.sp'}"] if forward else []),
            "",
            "vdrv vdd_drv 0 {vdd}",
            "vdig vdd_dig 0 {vdd}",
            "vvref vref_src 0 0.35",
            "rvref vref_src vref 1k",
            *self.statics(forward),
        ]

        # the offset code starts at mid scale, so every run shares the nominal operating point
        for index, level in enumerate(signed_to_pins(code)):
            bit = 5 - index
            if level:
                source = f"pwl(0 0 {ESTIMATE_AT:.4e} 0 {ESTIMATE_AT + 10e-12:.4e} {vdd:.4f})"
            else:
                source = "0"
            lines.append(f"vofs{bit} ofs{bit}_src 0 {source}")
            lines.append(f"rofs{bit} ofs{bit}_src ofs{bit} 1k")

        # the selected 2 GHz phase; the other seven are held low to save time steps, since they
        # reach the slicer only through the selector's off gates
        first = FORWARD_FIRST_EDGE if forward else FIRST_EDGE
        for phase in range(8):
            if phase == PHASE:
                source = (f"pulse(0 {vdd} {first:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
                          f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})")
            else:
                source = "0"
            lines.append(f"vck{phase} ck{phase}_src 0 {source}")
            lines.append(f"rck{phase} ck{phase}_src ck{phase} {CLOCK_OHMS}")

        # pad with its back termination and a silent far end at mid level
        lines += [
            "rterm pad vdd_drv {50*rscale}",
            "xpad pad vdd_drv 0 pad",
            f"vquiet quiet 0 {FAR_QUIET}",
        ]
        if forward:
            # the data line runs alone on the ladder's uncoupled line, a quarter of the matrix;
            # against the coupled ladder it moves the common mode at the filter input by at most
            # 0.46 mV of its 194 mVpp (seeds 1 and 2 at tt)
            lines += [
                "xline pad far_dq 0 channel_line",
                "xfar far_dq far_ck far_hyb far_drive quiet 0 farend",
                "vfar far_drive 0 1",
                *forward_sources(self.stop_forward()),
            ]
        else:
            # with the forward tails off the pad is static and the filter input sits at the
            # hybrid's bias, so the line is left out and the far end's termination stands in
            lines += ["rfar pad quiet 50", "ipad pad 0 0", "irep rep 0 0"]

        # the bias block is static, so the transients hold its line at the block's own operating point
        # and impedance; its transistors took about 45 % of every transient's time
        lines += self.standin_lines(forward) if forward in self.standin else self.bias_instance()
        lines += [
            "xhybrid pad rep hyb4 hyb3 hyb2 hyb1 hyb0 vdd_drv vref hyb_p hyb_n 0 hybrid",
            self.lpf_instance(),
            "xphmux ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 sel2 sel1 sel0 ck_slicer vdd_dig 0 phmux",
            "xslicer lpf_p lpf_n ck_slicer ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 bc_dec vdd_dig 0 slicer",
            "nloadp dec_b bc_dec vdd_dig vdd_dig pmos_lvt l=20n nfin=2",
            "nloadn dec_b bc_dec 0 0 nmos_lvt l=20n nfin=2",
            "cload bc_dec 0 1f",
        ]
        for node in ("rep", "hyb_p", "hyb_n", "lpf_p", "lpf_n", "ck_slicer", "vb_bc"):
            lines.append(f"cw_{node} {node} 0 {{cwire}}")

        # gear converges at 4 ps steps where trap fails during regeneration
        lines.append(".options method=gear")

        # test input at the filter input, used only with the forward signal off
        if test_bias is not None:
            lines += [
                f"vtestp testp 0 {test_bias:.6f}",
                f"vtestn testn 0 {test_bias:.6f}",
                f"rtestp testp hyb_p {TEST_OHMS}",
                f"rtestn testn hyb_n {TEST_OHMS}",
            ]
        return "\n".join(lines)

    def stop_forward(self):
        return FORWARD_FIRST_EDGE + (FORWARD_CYCLES - 1) * PERIOD + DECIDED_AFTER * PERIOD + FORWARD_TAIL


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


BIT_OF = "define bitof(x, k) floor(x / 2^k) - 2 * floor(x / 2^(k + 1))"


def set_code_lines(vdd):
    lines = ["let mag = abs(code)", "let sgn = 0", "if code lt 0", f"  let sgn = {vdd}", "end",
             "alter vofs5 dc = $&sgn"]
    for bit in range(5):
        lines += [f"let lvl = {vdd} * bitof(mag, {bit})", f"alter vofs{bit} dc = $&lvl"]
    return lines


def cycle_lines():
    # a transient that ngspice gave up on stops short of its break, and quitting there leaves no
    # raw file while the log tells why
    return ["delete all", "stop when time > $&tnext", "resume", "let last = length(time) - 1",
            "if time[last] lt tnext", "  quit", "end", "let tnext = tnext + period", "let dec = v(bc_dec)[last]"]


def indent(lines):
    return ["  " + line for line in lines]


def search_control(corner, estimate, test_bias, raw, step):
    """ngspice commands that walk the code as the logic does, then step the test input at its final code.

    With the forward signal off the circuit is static and noiseless, so one slicer cycle stands for
    the 64 equal decisions of a step. The walk starts from an estimate (the filter's output offset at
    the operating point and the slicer's input-pair mismatch) and stops at its first reversal. The
    logic, starting at mid scale, dithers on the same two codes and ends on the one farther from
    mid scale, so the test input is stepped there.
    """
    vdd = corner.vdd
    half = vdd / 2
    first_change = FIRST_EDGE + PERIOD / 2 + CHANGE_AFTER_FALL
    stop = first_change + (MAX_WALK + RAMP_CYCLES + 2) * PERIOD
    return [
        ".control",
        BIT_OF,
        f"let period = {PERIOD:.6e}",
        f"let tnext = {first_change:.6e}",
        f"stop when time > {ESTIMATE_AT:.6e}",
        f"tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
        "",
        "* first code from the operating point",
        f"let code = floor(-(v(lpf_p)[0] - v(lpf_n)[0] + {estimate:.6e}) / {ESTIMATE_STEP:.6e} + 0.5)",
        f"if code gt {CODE_LIMIT}", f"  let code = {CODE_LIMIT}", "end",
        f"if code lt {-CODE_LIMIT}", f"  let code = {-CODE_LIMIT}", "end",
        *set_code_lines(vdd),
        "",
        "* walk, a one steps the code down",
        "let dir = 0",
        "let limit = 0",
        "let steps = 0",
        "let prevcode = code",
        "let prevdec = 0",
        f"while steps lt {MAX_WALK}",
        *indent(cycle_lines()),
        "  let want = 1",
        f"  if dec gt {half}",
        "    let want = -1",
        "  end",
        "  if dir ne 0",
        "    if want ne dir",
        "      break",
        "    end",
        "  end",
        f"  if want * code gt {CODE_LIMIT - 0.5}",
        "    let limit = 1",
        "    break",
        "  end",
        "  let prevcode = code",
        "  let prevdec = dec",
        "  let code = code + want",
        "  let dir = want",
        *indent(set_code_lines(vdd)),
        "  let steps = steps + 1",
        "end",
        "",
        "* the logic's final code",
        "let first = dec",
        "if limit eq 0",
        "  if abs(prevcode) gt abs(code)",
        "    let code = prevcode",
        "    let first = prevdec",
        *indent(indent(set_code_lines(vdd))),
        "  end",
        "end",
        "",
        "* test input in steps away from the zero-input decision until it flips; the steps grow",
        "* after the first few, so that a threshold far off is still reached",
        "let away = 1",
        f"if first gt {half}",
        "  let away = -1",
        "end",
        "let then = first gt " + f"{half}",
        "let level = 0",
        f"let stride = {RAMP_STEP:.6e}",
        "let count = 0",
        f"while count lt {RAMP_CYCLES}",
        f"  if count ge {RAMP_FINE_CYCLES}",
        "    let stride = 2 * stride",
        "  end",
        "  let level = level + away * stride",
        f"  let side = {test_bias:.6f} + level / 2",
        "  alter vtestp dc = $&side",
        f"  let side = {test_bias:.6f} - level / 2",
        "  alter vtestn dc = $&side",
        *indent(cycle_lines()),
        "  let count = count + 1",
        f"  let now = dec gt {half}",
        "  if now ne then",
        "    break",
        "  end",
        "end",
        f"write {raw} " + " ".join(SEARCH_VECTORS),
        # quit before batch mode resumes the stopped transient and overwrites the raw file
        "quit",
        ".endc",
    ]


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.netlist_text = corner.netlist.read_text()
        self.directory = corner.dir / "slicer_mc"
        self.directory.mkdir(parents=True, exist_ok=True)
        line = self.directory / "channel_line.sp"
        line.write_text(line_ladder((ROOT / "bench" / "channel.sp").read_text()))
        self.network = Network(corner, subckt_ports(self.netlist_text, "bias"), line,
                               subckt_ports(self.netlist_text, "lpf"))

    def operating_point(self, name, forward):
        deck = [f"slicer bench operating point, {name}",
                self.network.text(self.corner.netlist, forward, 0), ".op", ".end"]
        point = spicerun.run("\n".join(deck) + "\n", name, self.directory)[-1]
        values = {}
        for key in point.names:
            if key.startswith("v(") and key.endswith(")") and "#" not in key:
                values[key[2:-1]] = float(np.real(point[key][0]))
        for node in ("hyb_p", "hyb_n", "lpf_p", "lpf_n"):
            if node not in values:
                raise MeasurementError(f"operating point {name} has no node {node}")
        return values

    def nodesets(self, values):
        # every seed starts from the nominal operating point, which spares ngspice its gmin stepping;
        # the operating point leaves the slicer's sr latch balanced between its states, and
        # resolving it during the first decision breaks the 4 ps step, so it starts at a zero
        vdd = self.corner.vdd
        values = dict(values)
        values.update({"xslicer.q": 0.0, "xslicer.qb": vdd, "xslicer.qm": vdd, "xslicer.qbm": vdd,
                       "bc_dec": 0.0, "dec_b": vdd})
        # nodes of the bias block stay out, since the transients hold its line by a stand-in
        outside = {port for port in self.network.bias_ports if port.startswith("vb_") and port != "vb_bc"}
        return [f".nodeset v({node})={value:.6g}" for node, value in values.items()
                if not node.startswith("xbias.") and node not in outside]

    def line(self, name, forward):
        """The bias block's back-channel line as a source behind its own resistance and capacitance."""
        deck = [f"slicer bench back-channel line, {name}", *self.network.line_deck(self.corner.netlist, forward),
                ".op", ".end"]
        plots = spicerun.run("\n".join(deck) + "\n", name, self.directory, required=["v(vb_bc)"])
        sweeps = [plot for plot in plots if "frequency" in plot.names]
        points = [plot for plot in plots if "frequency" not in plot.names and "time" not in plot.names]
        if len(sweeps) != 1 or len(points) != 1:
            raise MeasurementError(f"{name}: expected one operating point and one ac sweep")
        ohms, farads = line_fit(np.real(sweeps[0]["frequency"]), sweeps[0]["v(vb_bc)"])
        volts = float(np.real(points[0]["v(vb_bc)"][0]))
        if not 0 < volts < self.corner.vdd:
            raise MeasurementError(f"{name}: line at {volts:.4f} V")
        return volts, ohms, farads

    def prepare(self):
        off = self.operating_point("nominal_off_op", forward=False)
        on = self.operating_point("nominal_on_op", forward=True)
        self.network.standin = {forward: self.line(f"line_{mode}", forward)
                                for forward, mode in ((False, "off"), (True, "on"))}
        self.test_bias = (off["hyb_p"] + off["hyb_n"]) / 2
        self.nodeset_off = self.nodesets(off)
        self.nodeset_on = self.nodesets(on)
        self.reference = self.forward_run("nominal_forward", self.corner.netlist, 0)

    def run(self, deck, name, required, steps):
        """One run at the first time step that converges; returns its last plot and the retries."""
        for index, step in enumerate(steps):
            try:
                return spicerun.run(deck(step), name, self.directory, required=required)[-1], index
            except spicerun.SimulationError:
                log = self.directory / f"{name}.log"
                text = log.read_text(errors="replace").lower() if log.is_file() else ""
                if "timestep too small" not in text or step == steps[-1]:
                    raise
                log.rename(self.directory / f"{name}_step{index}.log")

    def forward_run(self, name, netlist, code):
        """Three slicer cycles with the forward PRBS on, the far end silent and no test input, at one code."""
        stop = self.network.stop_forward()

        def deck(step):
            return "\n".join([
                f"slicer bench with the forward signal on, {name}",
                self.network.text(netlist, True, code),
                *self.nodeset_on,
                f".options reltol={FORWARD_RELTOL:g}",
                ".save " + " ".join(FORWARD_VECTORS),
                f".tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}",
                ".end",
            ]) + "\n"

        plot, retries = self.run(deck, name, FORWARD_VECTORS, FORWARD_STEPS)
        return dict(waves(name, plot, self.corner.vdd, stop), retries=retries)

    def seed(self, seed):
        name = f"seed{seed:02d}"
        text, draws = add_mismatch(self.netlist_text, MISMATCH_CELLS, seed)
        netlist = self.directory / f"{name}_cells.spice"
        netlist.write_text(text)

        raw = self.directory / f"{name}_search.raw"

        def deck(step):
            return "\n".join([
                f"slicer offset search, {name}",
                self.network.text(netlist, False, 0, self.test_bias),
                *self.nodeset_off,
                ".save " + " ".join(SEARCH_VECTORS),
                *search_control(self.corner, pair_estimate(draws["slicer"]), self.test_bias, raw, step),
                ".end",
            ]) + "\n"

        plot, retries = self.run(deck, f"{name}_search", SEARCH_VECTORS, SEARCH_STEPS)
        result = judge_search(name, cycles(plot, self.corner.vdd))

        forward = self.forward_run(f"{name}_forward", netlist, result["code"])
        result.update(judge_forward(name, forward, self.reference, result, self.corner.vdd,
                                    FORWARD_FIRST_EDGE, self.network.stop_forward()))
        result["seed"] = seed
        result["retries"] = retries + forward["retries"]
        return result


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


def main():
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
                 f"{result['bound'] * 1e3:.3f} mV" if result["against"] else ""))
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
