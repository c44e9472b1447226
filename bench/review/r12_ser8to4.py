#!/usr/bin/env python3
"""Transistor bench of ser8to4 with all four muxes, for review finding R12.

Bit 7 alternates from word to word, so mux 3 showing bit 7 of the next word
in its UI 7 slot is an error on every other word.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))

from navduo import spicerun  # noqa: E402

UI = 62.5e-12
CYCLE = 8 * UI
FIRST_EDGE = 300e-12
LAUNCH = 40e-12
CLOCK_EDGE = 15e-12
DATA_EDGE = 20e-12
CLOCK_SOURCE_OHM = 50
DATA_SOURCE_OHM = 200
WORDS = 24
SEED = 12
SETTLE_WORDS = 1
TIME_STEP = 1e-12


def make_words():
    rng = np.random.default_rng(SEED)
    words = rng.integers(0, 2, size=(WORDS, 8))
    words[:, 7] = np.arange(WORDS) % 2
    return words


def data_source(bit, column):
    points = [(0.0, column[0])]
    for word in range(1, WORDS):
        if column[word] != column[word - 1]:
            start = FIRST_EDGE + word * CYCLE + LAUNCH - DATA_EDGE / 2
            points.append((start, column[word - 1]))
            points.append((start + DATA_EDGE, column[word]))
    text = " ".join(f"{time * 1e12:.2f}p {{{level}*vdd}}" for time, level in points)
    return f"vd{bit} ds{bit} 0 pwl({text})\nrd{bit} ds{bit} d{bit} {DATA_SOURCE_OHM}"


def clock_source(phase):
    delay = FIRST_EDGE + phase * UI - CLOCK_EDGE / 2
    width = CYCLE / 2 - CLOCK_EDGE
    return (
        f"vck{phase} cks{phase} 0 pulse(0 {{vdd}} {delay * 1e12:.2f}p {CLOCK_EDGE * 1e12:.1f}p "
        f"{CLOCK_EDGE * 1e12:.1f}p {width * 1e12:.2f}p {CYCLE * 1e12:.1f}p)\n"
        f"rck{phase} cks{phase} ck{phase} {CLOCK_SOURCE_OHM}"
    )


def quarter_clock_source(phase):
    delay = FIRST_EDGE + phase * UI - CLOCK_EDGE / 2
    width = 2 * UI - CLOCK_EDGE
    return (
        f"vck4g{phase} ck4gs{phase} 0 pulse(0 {{vdd}} {delay * 1e12:.2f}p {CLOCK_EDGE * 1e12:.1f}p "
        f"{CLOCK_EDGE * 1e12:.1f}p {width * 1e12:.2f}p {4 * UI * 1e12:.1f}p)\n"
        f"rck4g{phase} ck4gs{phase} ck4g{phase} {CLOCK_SOURCE_OHM}"
    )


def deck(corner, words):
    stop = FIRST_EDGE + (WORDS + 2) * CYCLE
    saved = [f"v(ck{k})" for k in range(8)]
    saved += [f"v(s{m}) v(sb{m})" for m in range(4)]
    saved += ["v(xser.rkp)", "v(xser.rkn)"]
    lines = [
        "r12 ser8to4 bench",
        corner.includes(),
        "vser vdd 0 {vdd}",
    ]
    lines += [clock_source(k) for k in range(8)]
    lines += [data_source(k, words[:, k]) for k in range(8)]
    pins = " ".join(f"d{k}" for k in range(8)) + " " + " ".join(f"ck{k}" for k in range(8))
    outputs = " ".join(f"s{m}" for m in range(4)) + " " + " ".join(f"sb{m}" for m in range(4))
    lines.append(f"xser {pins} {outputs} vdd 0 ser8to4")

    # both cml multiplexers on the outputs, with their pulses from ckbuf4g and their tails biased
    lines += [
        "vload vload 0 {vdd}",
        "vvref vref_src 0 0.35",
        "rvref vref_src vref 1k",
        "ven en_src 0 {vdd}",
        "ren en_src en 1k",
        "xbias vref en en en en en en vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb_bc vb_mux vb_ckbuf vload 0 bias",
        "xckbuf4g ck4g0 ck4g1 ck4g2 ck4g3 phi0 phi1 phi2 phi3 ckq0 ckq1 ckq2 ckq3 vload 0 ckbuf4g",
        f"xmain {outputs} phi0 phi1 phi2 phi3 vb_mux main_p main_n vload 0 mux4cml",
        f"xpost {outputs} phi1 phi2 phi3 phi0 vb_mux post_p post_n vload 0 mux4cml",
    ]
    lines += [quarter_clock_source(m) for m in range(4)]

    lines += [
        f".tran {TIME_STEP} {stop} 0 {TIME_STEP}",
        ".save " + " ".join(saved) + " i(vser)",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def crossings(time, wave, level, direction=0):
    """Times at which wave crosses level: every crossing, or only rising (1) or falling (-1) ones."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(time, wave, low, high):
    """10 to 90 % times of the complete rising and falling edges of a rail-to-rail signal."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise ValueError("waveform is empty, garbled or differs in length from its time")
    edges = []
    for direction, start_level, end_level in ((1, low, high), (-1, high, low)):
        starts = crossings(time, wave, start_level, direction)
        ends = crossings(time, wave, end_level, direction)
        backs = crossings(time, wave, start_level, -direction)
        for start in starts:
            later = ends[ends > start]
            if not later.size:
                continue
            # an edge that turns back through its start level before its end is a glitch, not an edge
            if np.any((backs > start) & (backs < later[0])):
                continue
            edges.append(later[0] - start)
    return np.array(edges)


def main():
    try:
        corner = spicerun.Corner()
    except spicerun.SimulationError as error:
        print(f"r12: {error}", file=sys.stderr)
        return 1
    words = make_words()
    text, stop = deck(corner, words)
    needed = [f"v(ck{k})" for k in range(2, 6)] + [f"v(s{m})" for m in range(4)]
    needed += [f"v(sb{m})" for m in range(4)] + ["i(vser)", "v(xser.rkp)", "v(xser.rkn)"]
    try:
        plots = spicerun.run(text, "r12_ser8to4", corner.dir / "r12_ser8to4", required=needed)
    except Exception as error:
        print(f"r12: simulation failed: {error}", file=sys.stderr)
        return 1
    plot = next((p for p in plots if "time" in p and "v(s0)" in p), None)
    if plot is None:
        print("r12: no transient plot in the raw file", file=sys.stderr)
        return 1
    time = np.real(plot["time"])
    if time[-1] < stop * 0.999:
        print(f"r12: run stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns", file=sys.stderr)
        return 1
    half = corner.vdd / 2

    # delay from every edge of ck(m+2) at the pin to the following output crossings
    delays = []
    glitches = 0
    for m in range(4):
        edges = crossings(time, np.real(plot[f"v(ck{m + 2})"]), half)
        edges = edges[edges > FIRST_EDGE + SETTLE_WORDS * CYCLE]
        for name in (f"v(s{m})", f"v(sb{m})"):
            outs = crossings(time, np.real(plot[name]), half)
            owner = np.searchsorted(edges, outs) - 1
            valid = owner >= 0
            delays += list(outs[valid] - edges[owner[valid]])
            counts = np.bincount(owner[valid], minlength=len(edges))
            glitches += int(np.sum(counts > 1))
    if not delays:
        print("r12: no output ever switched", file=sys.stderr)
        return 1
    delays = np.array(delays)
    centre_delay = float(np.median(delays))

    # one sample in the centre of every bit window, checked against its own word
    errors = 0
    bits = 0
    for m in range(4):
        s = np.real(plot[f"v(s{m})"])
        sb = np.real(plot[f"v(sb{m})"])
        for word in range(SETTLE_WORDS, WORDS):
            for slot, bit in ((m + 6, m), (m + 10, m + 4)):
                centre = FIRST_EDGE + word * CYCLE + slot * UI + centre_delay + 2 * UI
                if centre > time[-1]:
                    continue
                expected = words[word, bit]
                true_side = np.interp(centre, time, s) > half
                comp_side = np.interp(centre, time, sb) > half
                bits += 1
                if true_side != bool(expected) or comp_side == bool(expected):
                    errors += 1

    # rank clock levels; both legs must reach the rails
    settled = time > FIRST_EDGE + SETTLE_WORDS * CYCLE
    rank_low = max(float(np.min(np.real(plot[name])[settled])) for name in ("v(xser.rkp)", "v(xser.rkn)"))
    rank_high = min(float(np.max(np.real(plot[name])[settled])) for name in ("v(xser.rkp)", "v(xser.rkn)"))

    # slowest 10 to 90 % output edge
    edges = []
    for m in range(4):
        for name in (f"v(s{m})", f"v(sb{m})"):
            edges += list(edge_times(time[settled], np.real(plot[name])[settled], 0.1 * corner.vdd,
                                     0.9 * corner.vdd))
    if not edges:
        print("r12: no complete output edge found", file=sys.stderr)
        return 1
    edge = max(edges)

    # supply current over whole cycles after the first words
    supply = np.real(plot["i(vser)"])
    start = FIRST_EDGE + 2 * CYCLE
    end = start + np.floor((time[-1] - start) / CYCLE) * CYCLE
    grid = np.linspace(start, end, int(round((end - start) / 0.25e-12)) + 1)
    current = abs(np.mean(np.interp(grid, time, supply)))

    print(f"r12_errors = {errors}")
    print(f"r12_bits = {bits}")
    print(f"r12_glitches = {glitches}")
    print(f"ser_delay_min_ps = {delays.min() * 1e12:.1f}")
    print(f"ser_delay_max_ps = {delays.max() * 1e12:.1f}")
    print(f"ser_edge_max_ps = {edge * 1e12:.1f}")
    print(f"rank_clock_low_mv = {rank_low * 1e3:.1f}")
    print(f"rank_clock_high_mv = {rank_high * 1e3:.1f}")
    print(f"ser_current_ma = {current * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
