#!/usr/bin/env python3
"""Input-referred offset and trim of the back-channel slicer at one corner, no mismatch."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from navduo.model import blocks
from navduo.spicerun import Corner, SimulationError

# the deck's clock period and its count of stairs
PERIOD = 500e-12
STAIRS = 26
WARMUP_CYCLES = 3
TIME_STEP = 1e-12
# span in volts, then the step of each pass
SEARCH = [(0.1, 10e-3), (6e-3, 1e-3), (0.6e-3, 0.1e-3)]


def deck_params(code, levels, vcm):
    """The .param values of slicer_offset.sp for the warmup cycles and evenly spaced levels."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise SimulationError("a staircase needs two levels or more")
    step = levels[1] - levels[0]
    if step <= 0 or not np.allclose(np.diff(levels), step, rtol=1e-6, atol=1e-12):
        raise SimulationError("staircase levels are not evenly spaced upwards")
    if levels.size + WARMUP_CYCLES > STAIRS:
        raise SimulationError(f"{levels.size} levels do not fit the deck's {STAIRS} stairs")
    return {"code": int(code), "vcm": f"{vcm:.6g}", "lo": f"{levels[0]:.9g}", "step": f"{step:.9g}",
            "levels": levels.size, "warmup": WARMUP_CYCLES}


def decisions(corner, code, levels, vcm, name):
    count = WARMUP_CYCLES + len(levels)
    plots = blocks.run_staircase(corner, deck_params(code, levels, vcm), name, corner.dir, steps=[TIME_STEP],
                                 required=("v(out)", "v(clk)", "i(vslicer)"))
    plot = plots[-1]
    time = np.real(plot["time"])
    clock = np.real(plot["v(clk)"])
    out = np.real(plot["v(out)"])
    supply = -np.real(plot["i(vslicer)"])
    half = corner.vdd / 2
    edges = np.flatnonzero((clock[:-1] < half) & (clock[1:] >= half))
    edge_times = time[edges]
    if len(edge_times) < count:
        raise SimulationError(f"{name}: {len(edge_times)} clock edges for {count} levels")
    samples = edge_times[:count] + PERIOD - 20e-12
    bits = np.interp(samples, time, out) > half
    window = (time >= edge_times[0]) & (time <= edge_times[0] + (count - 1) * PERIOD)
    span = time[window]
    current = np.trapezoid(supply[window], span) / (span[-1] - span[0])
    return bits[WARMUP_CYCLES:], current


def threshold(corner, code, vcm, label):
    """Input-referred threshold in volts, found by three staircases of growing resolution."""
    centre = 0.0
    currents = []
    for index, (span, step) in enumerate(SEARCH):
        levels = centre + np.arange(-span, span + step / 2, step)
        bits, current = decisions(corner, code, levels, vcm, f"{label}_pass{index}")
        currents.append(current)
        if bits[0] or not bits[-1]:
            raise SimulationError(f"code {code}: threshold outside {levels[0] * 1e3:.1f} to {levels[-1] * 1e3:.1f} mV")
        if np.count_nonzero(np.diff(bits.astype(int))) != 1:
            raise SimulationError(f"code {code}: decisions not monotonic on pass {index}")
        centre = levels[np.argmax(bits)] - step / 2
    return centre, currents[0]


def trim_summary(untrimmed, top, bottom):
    """Step, sign and range of the trim from the thresholds at codes 0, 31 and -31.

    The sign is that of the threshold's move for a positive code; -1 means a positive code lowers
    the threshold and raises the decisions.
    """
    slope = (top - bottom) / 62
    if not np.isfinite([untrimmed, top, bottom]).all() or slope == 0:
        raise SimulationError("the trim does not move the threshold")
    if (top - untrimmed) * (untrimmed - bottom) <= 0:
        raise SimulationError("the untrimmed threshold lies outside the trim range")
    return {
        "step": abs(slope),
        "sign": 1 if slope > 0 else -1,
        "range": min(abs(top - untrimmed), abs(untrimmed - bottom)),
    }


def best_code(measure, untrimmed, step, sign):
    """Code whose threshold lies closest to zero."""
    # the step shrinks towards the ends of the range, so walk from the guess to the sign change
    best = int(np.clip(round(-sign * untrimmed / step), -31, 31))
    while measure(best) != 0:
        # a positive threshold needs the code that lowers it
        neighbour = best - sign if measure(best) > 0 else best + sign
        if not -31 <= neighbour <= 31:
            break
        if np.sign(measure(neighbour)) != np.sign(measure(best)):
            best = min(best, neighbour, key=lambda code: abs(measure(code)))
            break
        best = neighbour
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        corner = Corner()
        common_mode = blocks.filter_common_mode(corner, corner.dir, "slicer_cm")
        found = {}

        def measure(code):
            if code not in found:
                label = f"slicer_c{code:+d}".replace("+", "p").replace("-", "m")
                found[code] = threshold(corner, code, common_mode, label)
            return found[code][0]

        untrimmed = measure(0)
        trim = trim_summary(untrimmed, measure(31), measure(-31))
        best = best_code(measure, untrimmed, trim["step"], trim["sign"])
        current = found[0][1]
    except SimulationError as error:
        print(f"slicer_offset: {error}", file=sys.stderr)
        return 1

    print(f"slicer_input_cm_mv = {common_mode * 1e3:.1f}")
    print(f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.3f}")
    print(f"trim_step_mv = {trim['step'] * 1e3:.3f}")
    print(f"trim_sign = {trim['sign']}")
    print(f"trim_range_mv = {trim['range'] * 1e3:.2f}")
    print(f"best_code = {best}")
    print(f"offset_trimmed_mv = {abs(found[best][0]) * 1e3:.3f}")
    print(f"slicer_current_ma = {current * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
