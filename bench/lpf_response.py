"""Frequency response of the back-channel filter from tones in a clocked transient."""

import numpy as np
from scipy import optimize


class ResponseError(Exception):
    pass


def check_tones(freqs, clock, resolution):
    """Refuse tones that a clock harmonic can fold onto another tone or onto itself.

    A circuit switched at clock moves a tone at f to |f - k*clock|, so every tone must
    have its own residue modulo clock, and the mirror residue of none may be another's.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.size == 0 or np.any(freqs <= 0):
        raise ResponseError("tones must be positive")
    steps = freqs / resolution
    if np.any(np.abs(steps - np.round(steps)) > 1e-6):
        raise ResponseError("every tone must be a whole multiple of the resolution")
    residue = np.round(np.mod(freqs, clock) / resolution).astype(int)
    period = int(round(clock / resolution))
    mirror = np.mod(period - residue, period)
    taken = set()
    for own, other in zip(residue, mirror):
        if own == other or own in taken or other in taken:
            raise ResponseError("a clock harmonic folds one tone onto another or onto itself")
        taken.update((own, other))


def tone_gains(time, output, inputs, freqs, start, length, step=0.25e-12):
    """Complex gain from inputs to output at each tone, by a discrete Fourier sum over the window.

    The window must hold a whole number of periods of every tone.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != output.shape or time.shape != inputs.shape:
        raise ResponseError("waveform is empty or its time and value lengths differ")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(output)) and np.all(np.isfinite(inputs))):
        raise ResponseError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ResponseError("time is not increasing")
    if start < time[0] or start + length > time[-1] + step / 2:
        raise ResponseError(f"window {start:.4g} s + {length:.4g} s lies outside the waveform")
    cycles = freqs * length
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise ResponseError("the window must hold a whole number of periods of every tone")
    grid = start + step * np.arange(int(round(length / step)))
    out = np.interp(grid, time, output)
    into = np.interp(grid, time, inputs)
    phasor = np.exp(-2j * np.pi * np.outer(freqs, grid - start))
    out_tone = phasor @ out
    in_tone = phasor @ into
    if np.any(np.abs(in_tone) < 1e-9 * grid.size):
        raise ResponseError("a tone is missing from the input")
    return out_tone / in_tone


def biquad_fit(freqs, gains, span=3.2e9):
    """DC gain, f0 and Q of two poles and a far third pole, fitted to the tones below span."""
    freqs = np.asarray(freqs, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    keep = (freqs > 0) & (freqs <= span)
    if np.count_nonzero(keep) < 6:
        raise ResponseError("too few tones to fit")
    s = 2j * np.pi * freqs[keep]
    measured = gains[keep]

    def residual(x):
        dc, w0, q, wp = x
        error = dc / (1 + s / (q * w0) + (s / w0) ** 2) / (1 + s / wp) - measured
        return np.concatenate([error.real, error.imag])

    low = np.argmin(freqs[keep])
    phase = np.unwrap(np.angle(measured))
    past = np.nonzero(phase < -np.pi / 2)[0]
    if past.size == 0:
        raise ResponseError("the phase never passes -90 degrees below the span")
    w90 = 2 * np.pi * freqs[keep][past[0]]
    start = [abs(measured[low]), w90, 0.7, 5 * w90]
    fit = optimize.least_squares(residual, start, x_scale=[1, 1e9, 1, 1e10],
                                 bounds=([0, 1e8, 0.1, 1e9], [np.inf, 1e11, 10, 1e13]))
    if not fit.success:
        raise ResponseError("the biquad fit did not converge")
    dc, w0, q, _ = fit.x
    return float(dc), float(w0 / (2 * np.pi)), float(q)


def gain_between(freqs, gains, at):
    """Magnitude at a frequency between two tones, interpolated on logarithmic axes."""
    freqs = np.asarray(freqs, dtype=float)
    magnitude = np.abs(np.asarray(gains))
    below = np.nonzero(freqs < at)[0]
    above = np.nonzero(freqs > at)[0]
    if below.size == 0 or above.size == 0:
        raise ResponseError(f"no tones on both sides of {at:.6g} Hz")
    low = below[np.argmax(freqs[below])]
    high = above[np.argmin(freqs[above])]
    weight = np.log(at / freqs[low]) / np.log(freqs[high] / freqs[low])
    return float(np.exp((1 - weight) * np.log(magnitude[low]) + weight * np.log(magnitude[high])))


def difference(time_a, value_a, time_b, value_b, start, stop, step=0.25e-12):
    """Peak and rms of value_b less value_a over a window, on a common grid."""
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    resampled = []
    for time, value in ((time_a, value_a), (time_b, value_b)):
        time = np.asarray(time, dtype=float)
        value = np.asarray(value, dtype=float)
        if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
            raise ResponseError("waveform is empty or its time and value lengths differ")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
            raise ResponseError("waveform holds non-finite values")
        if np.any(np.diff(time) <= 0):
            raise ResponseError("time is not increasing")
        if start < time[0] or stop > time[-1]:
            raise ResponseError(f"window {start:.4g} s to {stop:.4g} s lies outside a waveform")
        resampled.append(np.interp(grid, time, value))
    delta = resampled[1] - resampled[0]
    return float(np.max(np.abs(delta))), float(np.sqrt(np.mean(delta ** 2)))


def decisions(time, output, clock, level, start, stop, lead=20e-12):
    """Output above level just before each rising clock edge inside the window."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != output.shape or time.shape != clock.shape:
        raise ResponseError("waveform is empty or its time and value lengths differ")
    if np.any(np.diff(time) <= 0):
        raise ResponseError("time is not increasing")
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    edges = time[index] + (level - clock[index]) / (clock[index + 1] - clock[index]) * (time[index + 1] - time[index])
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size == 0:
        raise ResponseError("no clock edge inside the window")
    if edges[0] - lead < time[0]:
        raise ResponseError("a decision falls before the waveform starts")
    return np.interp(edges - lead, time, output) > level
