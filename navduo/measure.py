"""Eye, bit-compare and supply measurements on simulated waveforms."""

import numpy as np


class MeasureError(Exception):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("waveform is empty or its time and value lengths differ")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, direction=0):
    """Times at which v crosses level, linearly interpolated; direction +1 rising, -1 falling."""
    t, v = _check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = _check(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the simulated window")
    return np.interp(times, t, v)


def align(received, sent, shifts):
    """Latency that matches received[i] to sent[i + shift] with fewest errors.

    Returns (shift, errors). Ties go to the smallest shift.
    """
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    best = None
    for shift in shifts:
        if shift < 0 or shift + received.size > sent.size:
            raise MeasureError(f"shift {shift} runs outside the sent sequence")
        errors = int(np.count_nonzero(received != sent[shift:shift + received.size]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise MeasureError("no latency to search")
    return best


def opening(values, bits):
    """Lowest value over the ones less the highest over the zeros; negative when they overlap."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape:
        raise MeasureError("samples and bits differ in length")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the compared bits are all ones or all zeros")
    return float(ones.min() - zeros.max())


def longest_run(flags, circular=True):
    """Start and length of the longest run of True, wrapping round when circular."""
    flags = np.asarray(flags, dtype=bool)
    count = flags.size
    if count == 0 or not flags.any():
        return 0, 0
    if flags.all():
        return 0, count
    span = np.concatenate([flags, flags]) if circular else flags
    best_start, best_length, start = 0, 0, None
    for index, flag in enumerate(span):
        if flag and start is None:
            start = index
        if (not flag or index == span.size - 1) and start is not None:
            end = index if not flag else index + 1
            if end - start > best_length:
                best_start, best_length = start, end - start
            start = None
    return best_start % count, min(best_length, count)


class Eye:
    """Statistics of a data eye folded on a grid of bit-slot start times."""

    def __init__(self, phases, heights, margins, shifts, errors, ui, threshold):
        self.phases = phases
        self.heights = heights
        self.margins = margins
        self.shifts = shifts
        self.errors = errors
        self.ui = ui
        self.threshold = threshold
        start, length = longest_run(margins > 0)
        self.width_ui = length / margins.size
        if not length:
            # a closed eye is sampled in the middle of its fewest-error phases
            start, length = longest_run(errors == errors.min())
        self.best = (start + length // 2) % margins.size
        self.height = float(heights.max())
        self.centre_phase = float(phases[self.best])
        self.centre_shift = int(shifts[self.best])


def eye(t, v, grid, sent, ui, shifts, steps=64, threshold=None):
    """Fold v on slot start times grid against the sent bits.

    Each phase finds its own latency in shifts, so the eye may straddle the
    grid's slot boundary. The height is the largest opening over the phases.
    The width is the longest run of phases at which the threshold lies
    strictly between the ones and the zeros, as a share of the unit interval.
    Without a threshold the mean of every sample is taken.
    """
    grid = np.asarray(grid, dtype=float)
    sent = np.asarray(sent, dtype=np.int8)
    if grid.size < 16:
        raise MeasureError("too few bit slots for an eye")
    phases = np.arange(steps) * ui / steps
    values = np.array([sample(t, v, grid + phase) for phase in phases])
    if threshold is None:
        threshold = float(values.mean())
    heights = np.empty(steps)
    margins = np.empty(steps)
    chosen = np.empty(steps, dtype=int)
    errors = np.empty(steps, dtype=int)
    for index in range(steps):
        decisions = (values[index] > threshold).astype(np.int8)
        shift, errors[index] = align(decisions, sent, shifts)
        bits = sent[shift:shift + grid.size]
        heights[index] = opening(values[index], bits)
        margins[index] = min(values[index][bits == 1].min() - threshold,
                             threshold - values[index][bits == 0].max())
        chosen[index] = shift
    return Eye(phases, heights, margins, chosen, errors, ui, threshold)


def decide(t, v, times, threshold):
    return (sample(t, v, times) > threshold).astype(np.int8)


def peak_to_peak(t, v, start, stop):
    t, v = _check(t, v)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("window holds fewer than two points")
    return float(v[window].max() - v[window].min())


def energy(t, power, start, stop):
    """Integral of power over [start, stop] by the trapezoid rule."""
    t, power = _check(t, power)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("energy window outside the simulated time")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([np.interp([start], t, power), power[inside], np.interp([stop], t, power)])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def whole_periods(start, stop, origin, period):
    """The longest span of whole periods, counted from origin, that lies inside [start, stop]."""
    if stop <= start or period <= 0:
        raise MeasureError("empty window")
    # a float error of a femtosecond must not lose a period
    first = np.ceil((start - origin) / period - 1e-6)
    last = np.floor((stop - origin) / period + 1e-6)
    count = int(last - first)
    if count < 1:
        raise MeasureError("the window holds no whole period")
    begin = origin + first * period
    return begin, begin + count * period, count



def settled(t, v, level, start, stop):
    """Time from which v stays on one side of level up to stop, and whether that side is high.

    Without a crossing in [start, stop] it is start.
    """
    t, v = _check(t, v)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError("settling window outside the simulated time")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, v)
    found = crossings(times, values, level)
    return (float(found[-1]) if found.size else float(start)), bool(values[-1] > level)


def transition(t, v, low, high, at, span):
    """10 to 90 % time of the edge that crosses the middle of low and high at time at."""
    t, v = _check(t, v)
    lower = low + 0.1 * (high - low)
    upper = low + 0.9 * (high - low)
    window = (t >= at - span) & (t <= at + span)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples around the edge")
    times, values = t[window], v[window]
    before = crossings(times, values, lower if values[-1] > values[0] else upper)
    after = crossings(times, values, upper if values[-1] > values[0] else lower)
    before, after = before[before <= at], after[after >= at]
    if not before.size or not after.size:
        raise MeasureError(f"the edge at {at:.4e} s does not reach 10 and 90 % within {span:.1e} s")
    return float(after[0] - before[-1])


def capture_polarity(phase):
    """+1 for a slicer phase that the logic captures on the rising edge of ck2g_dig, -1 for the falling edge."""
    if phase not in range(8):
        raise MeasureError(f"slicer phase {phase} is not one of 0 to 7")
    return +1 if phase < 4 else -1


def capture_edges(slicer_edges, rising, falling, phase):
    """For each slicer clock edge, the first ck2g_dig edge after it of the polarity that the phase captures on."""
    edges = np.sort(np.asarray(rising if capture_polarity(phase) > 0 else falling, dtype=float))
    slicer_edges = np.asarray(slicer_edges, dtype=float)
    index = np.searchsorted(edges, slicer_edges, side="right")
    if slicer_edges.size == 0 or np.any(index >= edges.size):
        raise MeasureError("a slicer clock edge has no capture edge after it")
    return edges[index]


class Capture:
    """Timing of each back-channel decision against the logic's capture edge, in seconds."""

    def __init__(self, slicer_edges, capture, valid, high, flipped, setup):
        self.slicer_edges = slicer_edges
        self.capture = capture
        self.valid = valid
        self.high = high
        self.flipped = flipped
        self.setup = setup
        self.margins = np.where(flipped, capture - valid - setup, np.nan)
        if not flipped.any():
            raise MeasureError("no decision changed, so nothing was timed")
        self.worst = int(np.nanargmin(self.margins))
        self.margin = float(self.margins[self.worst])
        self.to_capture = capture - slicer_edges


def capture_timing(t, decision, clock, vdd, slicer_edges, phase, setup):
    """bc_dec against ck2g_dig: valid time, capture edge and setup of each decision after slicer_edges.

    A decision is valid from its last crossing of vdd/2 before the next slicer edge. setup is a
    table with lookup(data_slew_ps, clock_slew_ps, rising) in ps. Only the decisions that change
    bc_dec are timed.
    """
    slicer_edges = np.asarray(slicer_edges, dtype=float)
    if slicer_edges.size < 1:
        raise MeasureError("no slicer clock edges")
    rising = crossings(t, clock, vdd / 2, +1)
    falling = crossings(t, clock, vdd / 2, -1)
    capture = capture_edges(slicer_edges, rising, falling, phase)

    # each decision holds until the next slicer edge, the last one for a typical period
    last = slicer_edges[-1] + np.median(np.diff(slicer_edges)) if slicer_edges.size > 1 else capture[-1]
    ends = np.maximum(np.append(slicer_edges[1:], last), capture)
    if ends[-1] > t[-1]:
        raise MeasureError("the last decision runs past the simulated time")
    valid = np.empty(slicer_edges.size)
    high = np.empty(slicer_edges.size, dtype=bool)
    for index, (start, stop) in enumerate(zip(slicer_edges, ends)):
        valid[index], high[index] = settled(t, decision, vdd / 2, start, stop)
    before = np.interp(slicer_edges, t, decision) > vdd / 2
    flipped = (valid > slicer_edges) & (before != high)
    setups = np.zeros(slicer_edges.size)
    for index in np.flatnonzero(flipped):
        data_slew = transition(t, decision, 0.0, vdd, valid[index], 100e-12)
        clock_slew = transition(t, clock, 0.0, vdd, capture[index], 100e-12)
        setups[index] = setup.lookup(data_slew * 1e12, clock_slew * 1e12, bool(high[index])) * 1e-12
    return Capture(slicer_edges, capture, valid, high, flipped, setups)


def worst(figures):
    """Name and value of the lowest of a dict of figures."""
    if not figures:
        raise MeasureError("no figures to pick from")
    values = np.array(list(figures.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a figure is not finite")
    name = list(figures)[int(np.argmin(values))]
    return name, float(figures[name])
