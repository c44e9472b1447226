"""Block benches on the transistors at one corner, giving the model's parameters.

The benches are the plain decks of bench/blocks, run through spicerun.run_plain, except the
slicer's offset and noise decks, which are built here. measure() runs them one after the other
and returns a JSON-serialisable dict whose keys carry their units.
"""

import pathlib
import shutil
from collections.abc import Mapping

import numpy as np

from navduo import blockrun, lane, rawfile, spicerun
from navduo.model.link import DEFAULT_POST_TAPS
from navduo.prbs import prbs

UI = 62.5e-12
CYCLE = 8 * UI
CHANNEL = spicerun.ROOT / "bench" / "channel.sp"
FAREND = spicerun.ROOT / "bench" / "farend.sp"
DECKS = spicerun.ROOT / "bench" / "blocks"
DRIVER_DATA = DECKS / "driver_data.inc"

# bench groups that take their own wire-load factor
WIRELOAD_GROUPS = ("driver", "networks", "filter", "bias", "slicer", "clock")

# driver pulse bench
# every source that drives a gate has its driver's output capacitance, which also keeps
# ngspice's step control from stalling on the kit's gate charge
SOURCE_FARAD = 1e-15
DATA_EDGE = 30e-12
DATA_OHM = 200
CLOCK_START = 4
PULSE_SPAN = 600e-12
PULSE_LEAD = 50e-12
PULSE_STEP = 1e-12
FAR_END_SPAN = 800e-12
# the lane's operating point, so that the pulses carry the driver's compression there
BENCH_POST_TAPS = DEFAULT_POST_TAPS
# independent PRBS on the main and the post multiplexer, and the windows that the fit uses
PRBS_ORDER = 15
PRBS_SEEDS = (0x2F1B, 0x5A63)
PRBS_START = 8
PRBS_WINDOWS = 64
CURRENT_CURSORS = (-1, 9)
FAR_END_CURSORS = (-1, 12)
FIT_STEP = 0.5e-12
FIT_CONDITION = 50.0
DRIVER_STEPS = [2e-12, 0.5e-12]
SEGMENTS = 16

# network sweeps; the echo is taken at these hybrid codes and interpolated in between
ECHO_CODES = [0, 8, 16, 24, 31]
NOMINAL_HYB_CODE = 16
LOW_SWEEP = "dec 10 10meg 200meg"
HIGH_SWEEP = "lin 200 200meg 40g"
SWEEP_STOPS = (200e6, 40e9)

# bias settling after idle
WORD = 4 * CYCLE
IDLE_TIME = 1e-9
SETTLE_WORDS = [10, 36]
# a longer step stalls ngspice at the enable edges
SETTLE_STEPS = [10e-12, 2e-12]
SETTLE_SAMPLE = 50e-12
SETTLED = 0.01

# ckbuf4g bench, its sources' middle of rise at PHI_FIRST and phi0 read in window PHI_CYCLE
PHI_DECK = DECKS / "ckbuf4g.sp"
PHI_FIRST = 300e-12
PHI_CYCLE = 4

# slicer offset search: a window around a guess, then a finer one around the first answer
OFFSET_CODES = [0, 24, -24]
SLICER_STEPS = [5e-12, 2e-12, 1e-12]
WARMUP_CYCLES = 2
COARSE = (64e-3, 8e-3)
FINE = (5e-3, 1e-3)
ZERO_WINDOW = (8e-3, 1e-3)
GUESS_WINDOW = (8e-3, 1e-3)
NOISE_INT_SHARE = 0.85
# the trim step measured over corners, a positive code lowering the threshold; only a first guess
TRIM_GUESS = -2.35e-3


def wireloads(wireload):
    """Wire-load factor of every bench group, from one number or from a mapping of some groups."""
    if isinstance(wireload, Mapping):
        unknown = sorted(set(wireload) - set(WIRELOAD_GROUPS))
        if unknown:
            raise ValueError(f"no bench group {', '.join(map(str, unknown))}; groups are {', '.join(WIRELOAD_GROUPS)}")
        factors = {group: float(wireload.get(group, 1.0)) for group in WIRELOAD_GROUPS}
    else:
        factors = dict.fromkeys(WIRELOAD_GROUPS, float(wireload))
    for group, factor in factors.items():
        if not factor > 0:
            raise ValueError(f"wire load {factor} for {group} is not positive")
    return factors


def _run_plain_stepped(deck, name, directory, corner, wireload, params, required, steps):
    """Run a deck of bench/blocks at each step of the list in turn until ngspice does not stall."""
    return _stepped(lambda step: spicerun.run_plain(deck, name, directory, corner, wireload=wireload,
                                                    params={**params, "step": step}, required=required),
                    name, directory, steps)


def _stepped(attempt, name, directory, steps):
    """The kit's gate charge can stall the step control on a fast edge; a shorter step gets past
    it and gives a valid run. The attempts are bounded by the list of steps.
    """
    for index, step in enumerate(steps):
        try:
            return attempt(step)
        except spicerun.SimulationError:
            log = pathlib.Path(directory) / f"{name}.log"
            stalled = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stalled or index == len(steps) - 1:
                raise
    raise spicerun.SimulationError(f"{name}: no step to try")


def _plots(plots, kind):
    found = [plot for plot in plots if kind in plot.name.lower()]
    if not found:
        raise spicerun.SimulationError(f"no {kind} plot in the results")
    return found


def _complex_list(values):
    values = np.asarray(values)
    return [float(f"{v:.6g}") for v in values.real], [float(f"{v:.6g}") for v in values.imag]


def _rounded(values, digits=6):
    return [float(f"{v:.{digits}g}") for v in np.asarray(values, dtype=float)]


# driver, replica and pre-drivers


def driver_symbols():
    """Symbols of +1 and -1 for the main and the post multiplexer, one per window from PRBS_START."""
    return [2.0 * prbs(PRBS_ORDER, PRBS_WINDOWS, seed=seed) - 1 for seed in PRBS_SEEDS]


def _line_lines(name, levels):
    """A CMOS data line and its complement through the serializer's output resistance."""
    points = [(0.0, levels[0][1])]
    for (_, before), (at, after) in zip(levels[:-1], levels[1:]):
        if after != before:
            points += [(at, before), (at + DATA_EDGE, after)]
    lines = []
    for suffix, invert in (("", False), ("b", True)):
        text = " ".join(f"{t:.6e} {'{vdd}' if (1 - v if invert else v) else '0'}" for t, v in points)
        node = f"{name}{suffix}"
        lines += [f"v{node} {node}_src 0 pwl({text})", f"r{node} {node}_src {node} {DATA_OHM}",
                  f"c{node} {node} 0 {SOURCE_FARAD}"]
    return lines


def _data_lines(prefix, symbols, offset=0):
    """Each line carries the bit of its windows from 1.5 UI before the window until 1.5 UI before
    the next one, as the serializer holds it; the post multiplexer's line k serves window k + 1."""
    lines = []
    for index in range(4):
        levels = [(0.0, 0.0)]
        for window, symbol in enumerate(symbols):
            if (window + PRBS_START - offset) % 4 == index:
                at = (CLOCK_START + PRBS_START + window - 1.5) * UI
                levels.append((at, 1.0 if symbol > 0 else 0.0))
        lines += _line_lines(f"{prefix}{index}", levels)
    return lines


def driver_stop():
    return (CLOCK_START + PRBS_START + PRBS_WINDOWS + 2) * UI


def fit_pulses(time, values, origin, symbols, cursors, step=FIT_STEP):
    """Pulses of a linear response to symbol streams, fitted by least squares phase by phase.

    Window n of every stream starts at origin + n UI. The sample at origin + n UI + phase is
    taken as a constant plus symbols[s][n - k] times pulse s at k UI + phase, for k from
    cursors[0] to cursors[1]. Returns the times of the pulses against their window's start,
    one pulse per stream, the constant at each phase and the rms residual at the worst phase.
    """
    first, last = cursors
    count = min(len(stream) for stream in symbols)
    rows = np.arange(max(last, 0), count + min(first, 0))
    if rows.size < 1.5 * (len(symbols) * (last - first + 1) + 1):
        raise spicerun.SimulationError("too few windows for the pulse fit")
    lags = np.arange(first, last + 1)
    design = np.column_stack([np.ones(rows.size)] + [np.asarray(stream, dtype=float)[rows - lag]
                                                     for stream in symbols for lag in lags])
    if np.linalg.cond(design) > FIT_CONDITION:
        raise spicerun.SimulationError("the symbol streams are too alike for the pulse fit")
    phases = np.arange(int(round(UI / step))) * step
    pulses = np.zeros((len(symbols), lags.size, phases.size))
    constants, residual = [], 0.0
    for index, phase in enumerate(phases):
        samples = np.interp(origin + rows * UI + phase, time, values)
        coefficients, *_ = np.linalg.lstsq(design, samples, rcond=None)
        pulses[:, :, index] = coefficients[1:].reshape(len(symbols), lags.size)
        constants.append(coefficients[0])
        residual = max(residual, float(np.std(samples - design @ coefficients)))
    times = (lags[:, None] * UI + phases[None, :]).ravel()
    return times, [pulse.ravel() for pulse in pulses], np.array(constants), residual


def _one_against_zeros(times, pulse, span, cells):
    """A fitted symbol pulse as the response to one bit of one against zeros, per cell, from PULSE_LEAD ahead."""
    grid = -PULSE_LEAD + np.arange(int(round(span / PULSE_STEP))) * PULSE_STEP
    return 2 * np.interp(grid, times, pulse) / cells


def driver_pulses(corner, directory, wireload=1.0):
    # the deck's stimulus include is taken from beside the deck, which ngspice reads in directory
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    if not DRIVER_DATA.is_file():
        raise spicerun.SimulationError(f"{DRIVER_DATA} is missing")
    shutil.copyfile(DRIVER_DATA, directory / DRIVER_DATA.name)
    plots = _run_plain_stepped(DECKS / "driver.sp", "driver", directory, corner, wireload,
                               {"post_taps": BENCH_POST_TAPS, "hyb_code": NOMINAL_HYB_CODE},
                               ["i(vsense_pad)", "i(vsense_rep)", "v(fhyb)"], DRIVER_STEPS)
    plot = _plots(plots, "transient")[-1]
    time = plot["time"].real
    if time[-1] < driver_stop() * 0.999:
        raise spicerun.SimulationError(f"driver transient stopped at {time[-1]:.3e} s")
    symbols = driver_symbols()
    origin = (CLOCK_START + PRBS_START) * UI
    mains = SEGMENTS - BENCH_POST_TAPS
    result = {}
    for name, values in (("driver", -plot["i(vsense_pad)"].real), ("replica", -plot["i(vsense_rep)"].real)):
        times, (main, post), levels, _ = fit_pulses(time, values, origin, symbols, CURRENT_CURSORS)
        result[f"{name}_main_pulse_ma"] = _rounded(_one_against_zeros(times, main, PULSE_SPAN, mains) * 1e3)
        result[f"{name}_post_pulse_ma"] = _rounded(_one_against_zeros(times, post, PULSE_SPAN, BENCH_POST_TAPS) * 1e3)
        if name == "driver":
            # every symbol at -1 is a zero on every cell, the pad's idle current
            phases = levels.size
            idle = levels[0] - main[::phases].sum() - post[::phases].sum()
    times, (far, _), _, far_residual = fit_pulses(time, plot["v(fhyb)"].real, origin, symbols, FAR_END_CURSORS)
    result.update({
        "pulse_step_ps": PULSE_STEP * 1e12,
        "pulse_lead_ps": PULSE_LEAD * 1e12,
        "driver_idle_current_ma": float(-idle * 1e3),
        "bench_main_cells": mains,
        "bench_post_cells": BENCH_POST_TAPS,
        "bench_far_end_mv": _rounded(_one_against_zeros(times, far, FAR_END_SPAN, 1) * 1e3, 5),
        "bench_far_end_step_ps": PULSE_STEP * 1e12,
        "bench_far_end_residual_mv": far_residual * 1e3,
    })
    return result


# pad, replica and echo networks


def _merged(plots, vectors, label):
    """Join a low and a high sweep into one frequency list."""
    if len(plots) != 2:
        raise spicerun.SimulationError(f"{len(plots)} ac plots in {label}, expected 2")
    low, high = sorted(plots, key=lambda plot: plot["frequency"].real[0])
    for vector in vectors:
        if vector not in low or vector not in high:
            raise spicerun.SimulationError(f"vector {vector} is missing from {label}")
    freq = np.concatenate([low["frequency"].real[:-1], high["frequency"].real])
    return freq, {vector: np.concatenate([low[vector][:-1], high[vector]]) for vector in vectors}


def networks(corner, directory, wireload=1.0):
    vectors = ["v(p_pad)", "v(p_hyb_p)", "v(p_hyb_n)", "v(d_pad)", "v(e_pad)"]
    plots = spicerun.run_plain(DECKS / "pad.sp", "pads", directory, corner, wireload=wireload,
                               params={"hyb_code": NOMINAL_HYB_CODE}, required=vectors)
    freq, pads = _merged(_plots(plots, "ac analysis"), vectors, "the pad run")

    # the deck writes its sweeps over the echo codes to this file in its working directory
    raw = pathlib.Path(directory) / "replica_ac.raw"
    if raw.exists():
        raw.unlink()
    spicerun.run_plain(DECKS / "replica.sp", "replica", directory, corner, wireload=wireload,
                       params={"hyb_code": NOMINAL_HYB_CODE})
    if not raw.is_file():
        raise spicerun.SimulationError(f"ngspice wrote no {raw}")
    sweeps = [plot for plot in rawfile.read(raw) if "frequency" in plot]
    if len(sweeps) != 2 * len(ECHO_CODES):
        raise spicerun.SimulationError(f"{len(sweeps)} ac plots for {len(ECHO_CODES)} codes")
    replicas = []
    for index in range(len(ECHO_CODES)):
        replica_freq, values = _merged(sweeps[2 * index:2 * index + 2], ["v(rep)", "v(hyb_p)", "v(hyb_n)"],
                                       "the replica run")
        if not np.allclose(replica_freq, freq):
            raise spicerun.SimulationError("the replica and pad sweeps differ in frequency")
        replicas.append(values)

    result = {"network_freq_hz": _rounded(freq)}

    def store(name, values):
        result[name + "_re"], result[name + "_im"] = _complex_list(values)

    store("pad_impedance_ohm", pads["v(d_pad)"])
    store("pad_network_ohm", pads["v(e_pad)"])
    store("pad_with_line_ohm", pads["v(p_pad)"])
    store("echo_pad_ohm", pads["v(p_hyb_p)"] - pads["v(p_hyb_n)"])
    store("hybrid_pad_gain", (pads["v(p_hyb_p)"] - pads["v(p_hyb_n)"]) / pads["v(p_pad)"])
    store("replica_impedance_ohm", replicas[ECHO_CODES.index(NOMINAL_HYB_CODE)]["v(rep)"])
    result["echo_codes"] = list(ECHO_CODES)
    for code, values in zip(ECHO_CODES, replicas):
        store(f"echo_replica_ohm_code{code}", values["v(hyb_p)"] - values["v(hyb_n)"])
    return result


# filter response and noise


def sweep_plots(plots, stops, label):
    """The ac plots that end at each of the stop frequencies, in that order; a deck can hold more sweeps."""
    sweeps = _plots(plots, "ac analysis")
    found = []
    for stop in stops:
        matching = [plot for plot in sweeps if np.isclose(plot["frequency"].real[-1], stop, rtol=1e-9)]
        if len(matching) != 1:
            raise spicerun.SimulationError(f"{len(matching)} ac plots in {label} end at {stop:.4g} Hz, expected 1")
        found.append(matching[0])
    return found


def filter_response(corner, directory, wireload=1.0):
    plots = spicerun.run_plain(DECKS / "lpf.sp", "filter", directory, corner, wireload=wireload,
                               params={"hyb_code": NOMINAL_HYB_CODE}, required=["v(a_outp)", "onoise_spectrum"])
    vectors = ["v(a_inp)", "v(a_inn)", "v(a_outp)", "v(a_outn)"]
    freq, values = _merged(sweep_plots(plots, SWEEP_STOPS, "the filter run"), vectors, "the filter run")
    gain = (values["v(a_outp)"] - values["v(a_outn)"]) / (values["v(a_inp)"] - values["v(a_inn)"])
    totals = _plots(plots, "integrated noise")[-1]
    name = "v(onoise_total)" if "v(onoise_total)" in totals else "onoise_total"
    noise = float(abs(totals[name][0]))
    result = {"filter_freq_hz": _rounded(freq)}
    result["filter_gain_re"], result["filter_gain_im"] = _complex_list(gain)
    result["filter_gain_db"] = float(20 * np.log10(abs(gain[0])))
    result["filter_atten_8g_db"] = float(20 * np.log10(abs(gain[0]) / np.interp(8e9, freq, abs(gain))))
    result["filter_noise_mv_rms"] = noise * 1e3
    return result


# bias settling after idle


def bias_settling(corner, directory, wireload=1.0):
    """Driver current after leaving idle; a longer run when the short one has not settled."""
    deck = DECKS / "bias.sp"
    # the settled deck's transient only idles, at the longest step
    plots = spicerun.run_plain(deck, "settled", directory, corner, wireload=wireload,
                               params={"settled": 1, "stop": IDLE_TIME, "step": SETTLE_STEPS[0]},
                               required=["i(vsense_pad)"])
    final = float(_plots(plots, "operating point")[-1]["i(vsense_pad)"].real[0])
    if final <= 0:
        raise spicerun.SimulationError("the driver draws no current from the pad when settled")
    for words in SETTLE_WORDS:
        stop = IDLE_TIME + words * WORD
        plot = _plots(_run_plain_stepped(deck, f"settling{words}", directory, corner, wireload,
                                         {"settled": 0, "stop": f"{stop:.6e}"}, ["i(vsense_pad)"], SETTLE_STEPS),
                      "transient")[-1]
        time = plot["time"].real
        if time[-1] < stop * 0.999:
            raise spicerun.SimulationError(f"settling transient stopped at {time[-1]:.3e} s")
        grid = IDLE_TIME + np.arange(0, words * WORD - SETTLE_SAMPLE / 2, SETTLE_SAMPLE)
        current = np.interp(grid, time, plot["i(vsense_pad)"].real)
        last = current[grid >= stop - WORD]
        if abs(last / final - 1).max() <= SETTLED:
            break
    return {
        "settling_step_ps": SETTLE_SAMPLE * 1e12,
        "settling_word_ps": WORD * 1e12,
        "settling_current_ma": _rounded(current * 1e3),
        "settling_final_ma": final * 1e3,
    }


# forward clock buffer


def phi_delay(corner, directory, wireload=1.0):
    """Time from the start of the lane's 4 GHz clock edge to the middle of ckbuf4g's phi0 rise.

    The lane starts its clock sources' ramps at the origin of the neighbours' bits and spikes,
    and the driver bench opens its windows at the middle of the phi rise, so this places the
    forward data against the neighbours.
    """
    figures, _ = blockrun.run(PHI_DECK, directory, corner, wireload=wireload,
                              params={"edge": f"{lane.CLOCK_EDGE:.6e}", "first": f"{PHI_FIRST:.6e}",
                                      "cycle": PHI_CYCLE})
    if "phi0_rise" not in figures:
        raise spicerun.SimulationError("the ckbuf4g bench gave no phi0_rise")
    source = PHI_FIRST + (PHI_CYCLE - 1) * 4 * UI
    delay = figures["phi0_rise"] - source + lane.CLOCK_EDGE / 2
    if not 0 < delay < UI:
        raise spicerun.SimulationError(f"phi0 rises {delay * 1e12:.1f} ps after its clock, outside one UI")
    return {"phi_delay_ps": float(delay * 1e12)}


def clock_group(corner, directory, wireload=1.0):
    return {**slicer_clock(corner, directory, wireload), **phi_delay(corner, directory, wireload)}


# slicer


def _crossings(time, values, level):
    """Rising crossings of a level, linearly interpolated."""
    index = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    return time[index] + (level - values[index]) / (values[index + 1] - values[index]) * (
        time[index + 1] - time[index])


SLICER_OFFSET_DECK = spicerun.ROOT / "bench" / "blocks" / "slicer_offset.sp"
SLICER_NOISE_DECK = spicerun.ROOT / "bench" / "blocks" / "slicer_noise.sp"
FILTER_CM_DECK = spicerun.ROOT / "bench" / "blocks" / "lpf_cm.sp"
# stairs in the committed count source of slicer_offset.sp
STAIRCASE_SLOTS = 26
# at ss process, 0.665 V and 0 C one staircase of code +24 failed its transient operating point on the
# clock node; the same staircase moved 10 nV, far below a step, converges
STAIRCASE_NUDGES = [0.0, 10e-9, -10e-9]


def filter_common_mode(corner, directory, label="filter_cm", wireload=1.0):
    """Output common mode of the filter at the corner, from its operating point on the bias block."""
    plots = spicerun.run_plain(FILTER_CM_DECK, label, directory, corner, wireload=wireload,
                               required=["v(outp)", "v(outn)"])
    plot = _plots(plots, "operating point")[-1]
    level = float((plot["v(outp)"].real[0] + plot["v(outn)"].real[0]) / 2)
    if not 0 < level < corner.vdd:
        raise spicerun.SimulationError(f"filter output common mode {level:.4f} V lies outside the supply")
    return level


def _staircase_params(code, levels, common_mode=None):
    """The .param values of slicer_offset.sp for evenly spaced levels after the warmup cycles."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise spicerun.SimulationError("a staircase needs two levels or more")
    step = levels[1] - levels[0]
    if step <= 0 or not np.allclose(np.diff(levels), step, rtol=1e-6, atol=1e-12):
        raise spicerun.SimulationError("staircase levels are not evenly spaced upwards")
    if levels.size + WARMUP_CYCLES > STAIRCASE_SLOTS:
        raise spicerun.SimulationError(f"{levels.size} levels do not fit the deck's {STAIRCASE_SLOTS} stairs")
    params = {"code": int(code), "lo": f"{levels[0]:.9g}", "step": f"{step:.9g}", "levels": levels.size,
              "warmup": WARMUP_CYCLES}
    if common_mode is not None:
        params["vcm"] = f"{common_mode:.6g}"
    return params


def run_staircase(corner, params, label, directory, wireload=1.0, steps=SLICER_STEPS, nudges=STAIRCASE_NUDGES,
                  required=("v(out)", "v(clk)")):
    """slicer_offset.sp at the first maximum step that does not stall, and if every step stalls, again with
    its levels nudged. A failure other than a stall, or a stall on the last attempt, raises.
    """
    attempts = [(nudge, step) for nudge in nudges for step in steps]
    for index, (nudge, step) in enumerate(attempts):
        lowest = float(params["lo"]) + nudge
        try:
            return spicerun.run_plain(SLICER_OFFSET_DECK, label, directory, corner, wireload=wireload,
                                      params=dict(params, lo=f"{lowest:.12g}", maxstep=f"{step:.1e}"),
                                      required=list(required))
        except spicerun.SimulationError:
            log = pathlib.Path(directory) / f"{label}.log"
            stalled = log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()
            if not stalled or index == len(attempts) - 1:
                raise
            shutil.copyfile(log, log.with_name(f"{label}_stalled{index}.log"))
    raise spicerun.SimulationError(f"{label}: no attempt to make")


def _decisions(corner, code, levels, directory, label, wireload=1.0, common_mode=None):
    params = _staircase_params(code, levels, common_mode)
    count = WARMUP_CYCLES + len(levels)
    stop = (count + 0.5) * CYCLE
    plot = _plots(run_staircase(corner, params, label, directory, wireload), "transient")[-1]
    time = plot["time"].real
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"{label} stopped at {time[-1]:.3e} s")
    clock = plot["v(clk)"].real
    half = corner.vdd / 2
    edges = time[np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))]
    if edges.size < count:
        raise spicerun.SimulationError(f"{label}: {edges.size} clock edges for {count} levels")
    bits = np.interp(edges[:count] + CYCLE / 2 - 20e-12, time, plot["v(out)"].real) > half
    return bits[WARMUP_CYCLES:], plot


def _threshold(corner, code, centre, window, directory, label, wireload=1.0, common_mode=None):
    """Input-referred threshold by one staircase; None when it lies outside the window."""
    span, step = window
    levels = centre + np.arange(-span, span + step / 2, step)
    bits, plot = _decisions(corner, code, levels, directory, label, wireload, common_mode)
    if bits[0] or not bits[-1]:
        return None, plot
    if np.count_nonzero(np.diff(bits.astype(int))) != 1:
        raise spicerun.SimulationError(f"{label}: decisions not monotonic")
    return float(levels[np.argmax(bits)] - step / 2), plot


def slicer_offsets(corner, directory, wireload=1.0, common_mode=None):
    if common_mode is None:
        common_mode = filter_common_mode(corner, directory, "slicer_cm", wireload)
    found = {}

    def threshold(code, centre, window, label):
        return _threshold(corner, code, centre, window, directory, label, wireload, common_mode)

    zero, plot = threshold(0, 0.0, ZERO_WINDOW, "slicer_code0")
    if zero is None:
        zero, plot = threshold(0, 0.0, COARSE, "slicer_code0_coarse")
    if zero is None:
        raise spicerun.SimulationError("slicer threshold at code 0 outside the coarse window")
    found[0] = zero
    integration = _integration_time(corner, plot)
    guess, window = zero + TRIM_GUESS * OFFSET_CODES[1], GUESS_WINDOW
    for code in OFFSET_CODES[1:]:
        value, _ = threshold(code, guess, window, f"slicer_code{code:+d}_fine")
        if value is None:
            coarse, _ = threshold(code, zero, COARSE, f"slicer_code{code:+d}_coarse")
            if coarse is None:
                raise spicerun.SimulationError(f"slicer threshold at code {code} outside the coarse window")
            value, _ = threshold(code, coarse, FINE, f"slicer_code{code:+d}_fine2")
            if value is None:
                raise spicerun.SimulationError(f"slicer threshold at code {code} outside the fine window")
        found[code] = value
        guess, window = 2 * zero - value, FINE
    codes = np.array(sorted(found))
    thresholds = np.array([found[code] for code in codes])
    slope, intercept = np.polyfit(codes, thresholds, 1)
    residual = thresholds - (slope * codes + intercept)
    return {
        "slicer_codes": [int(code) for code in codes],
        "slicer_threshold_mv": _rounded(thresholds * 1e3),
        "slicer_step_mv": float(slope * 1e3),
        "slicer_offset_mv": float(intercept * 1e3),
        "slicer_fit_error_mv": float(abs(residual).max() * 1e3),
        "slicer_integration_ps": integration * 1e12,
    }


def _integration_time(corner, plot):
    """Mean time from the clock's mid-rise until the integration nodes fall to half the supply."""
    time = plot["time"].real
    clock = plot["v(clk)"].real
    nodes = (plot["v(xslicer.intp)"].real + plot["v(xslicer.intn)"].real) / 2
    half = corner.vdd / 2
    rises = _crossings(time, clock, half)
    falls = _crossings(time, -nodes, -half)
    spans = []
    for rise in rises[WARMUP_CYCLES:]:
        later = falls[falls > rise]
        if later.size and later[0] - rise < CYCLE / 2:
            spans.append(later[0] - rise)
    if not spans:
        raise spicerun.SimulationError("the slicer's integration nodes never fell to half the supply")
    return float(np.mean(spans))


def slicer_clock(corner, directory, wireload=1.0):
    """Delay from the clock buffer's input to the slicer's clock pin, phase 1 selected."""
    stop = 1.5 * CYCLE
    common_mode = filter_common_mode(corner, directory, "slicer_clock_cm", wireload)
    plot = _plots(_run_plain_stepped(DECKS / "ckslicer.sp", "slicer_clock", directory, corner, wireload,
                                     {"vcm": f"{common_mode:.6g}"},
                                     ["v(ck_in1)", "v(ck_slicer)"], SLICER_STEPS), "transient")[-1]
    time = plot["time"].real
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"clock transient stopped at {time[-1]:.3e} s")
    half = corner.vdd / 2
    source = _crossings(time, plot["v(ck_in1)"].real, half)
    selected = _crossings(time, plot["v(ck_slicer)"].real, half)
    # the last pair of edges, after the start-up
    if source.size < 1 or selected.size < 1:
        raise spicerun.SimulationError("too few clock edges at the slicer")
    delay = selected[-1] - source[source < selected[-1]][-1]
    return {"slicer_clock_delay_ps": float(delay * 1e12)}


def slicer_noise(corner, directory, integration, wireload=1.0, common_mode=None):
    """Input-referred noise density with the integration nodes held part way down, over 1/(2T)."""
    if common_mode is None:
        common_mode = filter_common_mode(corner, directory, "slicer_noise_cm", wireload)
    level_cm = f"{common_mode:.6g}"
    sweep = _plots(spicerun.run_plain(SLICER_NOISE_DECK, "slicer_bias", directory, corner, wireload=wireload,
                                      params={"vcm": level_cm}, required=["v(xslicer.intp)"]), "dc")[-1]
    level = sweep[sweep.names[0]].real
    nodes = (sweep["v(xslicer.intp)"].real + sweep["v(xslicer.intn)"].real) / 2
    target = NOISE_INT_SHARE * corner.vdd
    below = np.flatnonzero(nodes < target)
    if below.size == 0 or below[0] == 0:
        raise spicerun.SimulationError("the slicer's integration nodes never reach the noise bias point")
    index = below[0]
    clock = float(np.interp(target, [nodes[index], nodes[index - 1]], [level[index], level[index - 1]]))
    plots = spicerun.run_plain(SLICER_NOISE_DECK, "slicer_noise", directory, corner, wireload=wireload,
                               params={"clock": f"{clock:.4f}", "vcm": level_cm}, required=["inoise_spectrum"])
    density = float(np.median(abs(_plots(plots, "noise spectral")[-1]["inoise_spectrum"])))
    return {
        "slicer_noise_density_nv": density * 1e9,
        "slicer_noise_mv_rms": density * np.sqrt(1 / (2 * integration)) * 1e3,
        "slicer_noise_clock_v": clock,
    }


def measure(corner, directory, wireload=1.0):
    """Every block bench at the corner, in directory; raises SimulationError on any failure.

    wireload scales every bench's wire capacitance, or with a mapping from the names in
    WIRELOAD_GROUPS only the groups named.
    """
    loads = wireloads(wireload)
    directory.mkdir(parents=True, exist_ok=True)
    params = {"corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp,
              "rscale": corner.rscale, "cscale": corner.cscale}
    for group in WIRELOAD_GROUPS:
        params.update(measure_group(group, corner, directory, loads[group]))
    return params


def slicer_group(corner, directory, wireload=1.0):
    """Offsets and trim, then the noise at the integration time that the offset bench found."""
    common_mode = filter_common_mode(corner, directory, "slicer_cm", wireload)
    offsets = slicer_offsets(corner, directory, wireload=wireload, common_mode=common_mode)
    noise = slicer_noise(corner, directory, offsets["slicer_integration_ps"] * 1e-12, wireload=wireload,
                         common_mode=common_mode)
    return {**offsets, **noise, "slicer_input_cm_v": common_mode}


def measure_group(group, corner, directory, wireload=1.0):
    """One group of block benches, so that a wire-load study can rerun it alone."""
    benches = {"driver": driver_pulses, "networks": networks, "filter": filter_response, "bias": bias_settling,
               "slicer": slicer_group, "clock": clock_group}
    if group not in benches:
        raise ValueError(f"no bench group {group}; groups are {', '.join(WIRELOAD_GROUPS)}")
    directory.mkdir(parents=True, exist_ok=True)
    return benches[group](corner, directory, wireload)
