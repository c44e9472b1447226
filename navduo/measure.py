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

