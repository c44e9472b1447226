#!/usr/bin/env python3
"""Transistor bench of ser8to4 with all four muxes, for review finding R12.

The deck is bench/blocks/ser8to4.sp, and its data come from ser8to4_data.inc beside it, which
this script writes with --write-stimulus. Bit 7 alternates from word to word, so mux 3 showing
bit 7 of the next word in its UI 7 slot is an error on every other word.
"""

import pathlib
import shutil
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from navduo import blockrun, spicerun  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "ser8to4.sp"
STIMULUS = DECK.parent / "ser8to4_data.inc"

# timing of the deck's sources, which its .param lines repeat
UI = 62.5e-12
CYCLE = 8 * UI
FIRST_EDGE = 300e-12
LAUNCH = 40e-12
DATA_EDGE = 20e-12
DATA_SOURCE_OHM = 200
WORDS = 24
SEED = 12
SETTLE_WORDS = 1
STOP = FIRST_EDGE + (WORDS + 2) * CYCLE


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


def stimulus_text(words):
    lines = [f"* written by python3 bench/review/r12_ser8to4.py --write-stimulus, seed {SEED}, {WORDS} words"]
    lines += [data_source(bit, words[:, bit]) for bit in range(8)]
    return "\n".join(lines) + "\n"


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


def analyse(time, waves, words, vdd):
    """Delays, glitches, bit errors and slowest edge of the outputs, from the saved waves."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise ValueError("time is empty or not increasing")
    if time[-1] < STOP * 0.999:
        raise ValueError(f"run stopped at {time[-1] * 1e9:.3f} ns of {STOP * 1e9:.3f} ns")
    half = vdd / 2

    # delay from every edge of ck(m+2) at the pin to the following output crossings
    delays = []
    glitches = 0
    for m in range(4):
        edges = crossings(time, waves[f"ck{m + 2}"], half)
        edges = edges[edges > FIRST_EDGE + SETTLE_WORDS * CYCLE]
        for name in (f"s{m}", f"sb{m}"):
            outs = crossings(time, waves[name], half)
            owner = np.searchsorted(edges, outs) - 1
            valid = owner >= 0
            delays += list(outs[valid] - edges[owner[valid]])
            counts = np.bincount(owner[valid], minlength=len(edges))
            glitches += int(np.sum(counts > 1))
    if not delays:
        raise ValueError("no output ever switched")
    delays = np.array(delays)
    centre_delay = float(np.median(delays))

    # one sample in the centre of every bit window, checked against its own word
    errors = 0
    bits = 0
    for m in range(4):
        for word in range(SETTLE_WORDS, WORDS):
            for slot, bit in ((m + 6, m), (m + 10, m + 4)):
                centre = FIRST_EDGE + word * CYCLE + slot * UI + centre_delay + 2 * UI
                if centre > time[-1]:
                    continue
                expected = bool(words[word, bit])
                true_side = np.interp(centre, time, waves[f"s{m}"]) > half
                comp_side = np.interp(centre, time, waves[f"sb{m}"]) > half
                bits += 1
                if true_side != expected or comp_side == expected:
                    errors += 1

    # slowest 10 to 90 % output edge
    settled = time > FIRST_EDGE + SETTLE_WORDS * CYCLE
    edges = []
    for m in range(4):
        for name in (f"s{m}", f"sb{m}"):
            edges += list(edge_times(time[settled], np.asarray(waves[name])[settled], 0.1 * vdd, 0.9 * vdd))
    if not edges:
        raise ValueError("no complete output edge found")
    return {
        "r12_errors": errors,
        "r12_bits": bits,
        "r12_glitches": glitches,
        "ser_delay_min_ps": delays.min() * 1e12,
        "ser_delay_max_ps": delays.max() * 1e12,
        "ser_edge_max_ps": max(edges) * 1e12,
    }


def main(argv):
    words = make_words()
    if argv[1:] == ["--write-stimulus"]:
        STIMULUS.write_text(stimulus_text(words))
        return 0
    if argv[1:]:
        print("usage: r12_ser8to4.py [--write-stimulus]", file=sys.stderr)
        return 2
    if not STIMULUS.is_file() or STIMULUS.read_text() != stimulus_text(words):
        print(f"r12: {STIMULUS} is missing or stale; rerun with --write-stimulus", file=sys.stderr)
        return 1
    try:
        corner = spicerun.Corner()
    except spicerun.SimulationError as error:
        print(f"r12: {error}", file=sys.stderr)
        return 1
    directory = corner.dir / "r12_ser8to4"
    directory.mkdir(parents=True, exist_ok=True)
    shutil.copy(STIMULUS, directory / STIMULUS.name)
    names = [f"ck{k}" for k in range(2, 6)] + [f"s{m}" for m in range(4)] + [f"sb{m}" for m in range(4)]
    try:
        measured, plots = blockrun.run(DECK, directory, corner, raw=True,
                                       required=[f"v({name})" for name in names])
        plot = next((p for p in plots if "time" in p and "v(s0)" in p), None)
        if plot is None:
            raise spicerun.SimulationError("no transient plot in the raw file")
        waves = {name: np.real(plot[f"v({name})"]) for name in names}
        figures = analyse(np.real(plot["time"]), waves, words, corner.vdd)
        for name in ("ser_current_ma", "rank_clock_low_mv", "rank_clock_high_mv", "ser_out_high_mv",
                     "ser_out_low_mv"):
            figures[name] = measured[name]
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(f"r12: {error}", file=sys.stderr)
        return 1

    print(f"r12_errors = {figures['r12_errors']}")
    print(f"r12_bits = {figures['r12_bits']}")
    print(f"r12_glitches = {figures['r12_glitches']}")
    print(f"ser_delay_min_ps = {figures['ser_delay_min_ps']:.1f}")
    print(f"ser_delay_max_ps = {figures['ser_delay_max_ps']:.1f}")
    print(f"ser_edge_max_ps = {figures['ser_edge_max_ps']:.1f}")
    print(f"rank_clock_low_mv = {figures['rank_clock_low_mv']:.1f}")
    print(f"rank_clock_high_mv = {figures['rank_clock_high_mv']:.1f}")
    print(f"ser_current_ma = {figures['ser_current_ma']:.4f}")
    print(f"ser_out_high_mv = {figures['ser_out_high_mv']:.1f}")
    print(f"ser_out_low_mv = {figures['ser_out_low_mv']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
