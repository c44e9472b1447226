"""Statistical eye of an NRZ link from its pulse responses.

A symbol s_k of +1 or -1 with equal probability sends s_k times a cursor, so the sample at
one phase is c_0 s_0 + sum of c_k s_k + n. The interference is symmetric about zero, and the
threshold sits at zero, the mean level. Sampling jitter moves every cursor along its own
slope at once, so the eye at a phase is a Gaussian mixture of the eyes at nearby phases.
"""

import numpy as np
from scipy import signal, stats

BER = 1e-12
NOISE = 1e-3
JITTER = 0.5e-12
VOLTAGE_STEP = 50e-6
NOISE_SPAN = 9.0
JITTER_SPAN = 8.0


class EyeError(Exception):
    pass


def sample(wave, step, times):
    """Values of a periodic waveform of the given sample step at arbitrary times."""
    wave = np.asarray(wave, dtype=float)
    position = np.asarray(times, dtype=float) / step
    index = np.floor(position).astype(int)
    fraction = position - index
    return (1 - fraction) * wave[index % wave.size] + fraction * wave[(index + 1) % wave.size]


def interference(cursors, step=VOLTAGE_STEP):
    """Probabilities of sum(s_k c_k) on a grid of voltage step, centred on zero.

    Returns (levels, probabilities). Each cursor splits every probability between two
    fractional shifts, so the total stays exactly one. The smallest cursors go first, which
    keeps the occupied part of the grid short for most of them.
    """
    cursors = np.sort(np.abs(np.asarray(cursors, dtype=float)))
    if not np.all(np.isfinite(cursors)):
        raise EyeError("a cursor is not finite")
    half = int(np.ceil(cursors.sum() / step)) + cursors.size + 2
    pdf = np.zeros(2 * half + 1)
    pdf[half] = 1.0
    reach = 0
    for cursor in cursors:
        shift = cursor / step
        whole = int(np.floor(shift))
        part = shift - whole
        wider = reach + whole + 1
        source = pdf[half - reach:half + reach + 1]
        moved = np.zeros(2 * wider + 1)
        for offset, weight in ((whole, 1 - part), (whole + 1, part)):
            if weight == 0:
                continue
            for distance in (offset, -offset):
                start = wider - reach + distance
                moved[start:start + source.size] += 0.5 * weight * source
        pdf[half - wider:half + wider + 1] = moved
        reach = wider
    levels = (np.arange(pdf.size) - half) * step
    return levels, pdf


def gaussian_kernel(sigma, step=VOLTAGE_STEP):
    if sigma <= 0:
        return np.ones(1)
    reach = int(np.ceil(NOISE_SPAN * sigma / step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * step
    return np.diff(stats.norm.cdf(edges / sigma))


def spread(cursors, noise):
    """Levels and cumulative probabilities of sum(s_k c_k) + n."""
    levels, pdf = interference(cursors)
    kernel = gaussian_kernel(noise)
    pdf = np.clip(signal.fftconvolve(pdf, kernel), 0, None)
    reach = (kernel.size - 1) // 2
    levels = np.concatenate([levels[0] + np.arange(-reach, 0) * VOLTAGE_STEP, levels,
                             levels[-1] + np.arange(1, reach + 1) * VOLTAGE_STEP])
    return levels + VOLTAGE_STEP / 2, np.cumsum(pdf)


def jitter_weights(sigma, phase_step):
    if sigma <= 0:
        return np.ones(1)
    reach = int(np.ceil(JITTER_SPAN * sigma / phase_step))
    edges = (np.arange(-reach, reach + 2) - 0.5) * phase_step
    return np.diff(stats.norm.cdf(edges / sigma))


def contour(grid, tail, ber=BER):
    """Lowest voltage at which the lower tail reaches ber; the grid must bracket it."""
    above = np.flatnonzero(tail >= ber)
    if above.size == 0 or above[0] == 0:
        raise EyeError("the voltage grid does not bracket the BER contour")
    index = above[0]
    low, high = np.log(max(tail[index - 1], 1e-300)), np.log(tail[index])
    share = (np.log(ber) - low) / (high - low) if high > low else 0.0
    return grid[index - 1] + share * (grid[index] - grid[index - 1])


class Eye:
    """Margins of one eye over a span of phases."""

    def __init__(self, phases, margins, heights):
        self.phases = phases
        self.margins = margins
        self.heights = heights
        best = int(np.argmax(margins))
        self.margin = float(margins[best])
        self.phase = float(phases[best])
        self.height = float(np.max(heights))
        self.height_phase = float(phases[int(np.argmax(heights))])


def statistical_eye(main_cursor, other_cursors, phases, noise=NOISE, jitter=JITTER, ber=BER,
                    scale=1.0, shift=0.0):
    """Distance from the zero threshold to the ber contour at each phase.

    main_cursor(phase) gives c_0, other_cursors(phase) every other cursor, symbol units.
    The signal is scaled by scale and moved by shift before the noise is added, which is
    how a tail current short of its final value shows at a fixed threshold. phases must be
    evenly spaced; the jitter mixture uses the phases within JITTER_SPAN sigma, so the
    first and last few carry no margin.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2:
        raise EyeError("a statistical eye needs two or more phases")
    phase_step = phases[1] - phases[0]
    mains = np.array([main_cursor(phase) for phase in phases]) * scale
    others = [np.asarray(other_cursors(phase), dtype=float) * scale for phase in phases]
    if not np.all(np.isfinite(mains)) or not all(np.all(np.isfinite(other)) for other in others):
        raise EyeError("a cursor is not finite")
    reach_v = max(abs(mains).max() + max(abs(o).sum() for o in others) + abs(shift), 1e-3)
    grid = np.arange(-reach_v - NOISE_SPAN * noise - 1e-3, reach_v + NOISE_SPAN * noise + 1e-3, VOLTAGE_STEP)
    ones = np.empty((phases.size, grid.size))
    zeros = np.empty((phases.size, grid.size))
    for index, (main, other) in enumerate(zip(mains, others)):
        levels, cdf = spread(other, noise)
        ones[index] = np.interp(grid, levels + main + shift, cdf, left=0.0, right=1.0)
        # zeros are ones mirrored about the threshold with the shift reversed
        zeros[index] = np.interp(grid, levels + main - shift, cdf, left=0.0, right=1.0)
    weights = jitter_weights(jitter, phase_step)
    reach = (weights.size - 1) // 2
    margins = np.full(phases.size, -np.inf)
    for index in range(reach, phases.size - reach):
        window = slice(index - reach, index + reach + 1)
        one = contour(grid, weights @ ones[window], ber)
        zero = contour(grid, weights @ zeros[window], ber)
        margins[index] = min(one, zero)
    heights = np.array([2 * (main - abs(other).sum()) for main, other in zip(mains, others)])
    return Eye(phases, margins, heights)


def q_factor(ber=BER):
    return float(stats.norm.isf(ber))


# the link's own eyes

PHASE_STEP = 0.25e-12
COARSE_STEP = 1e-12
PRE_CURSORS = 4
POST_CURSORS = 64
BACK_CURSORS = 16
ECHO_CURSORS = 96
NEIGHBOURS = 2


def forward_cursors(link, post_taps):
    """Cursor functions of the far-end hybrid output: the forward pulse, FEXT and the back channel's leak.

    Symbols of the forward pulse are bits taken as +1 and -1, so every cursor is half the pulse.
    """
    from navduo.model.pulses import BACK_UI, STEP, UI

    main = link.forward(post_taps) / 2
    fext = link.fext()
    leak = link.back_leak()
    others = np.concatenate([np.arange(-PRE_CURSORS, 0), np.arange(1, POST_CURSORS + 1)]) * UI
    aggressors = np.arange(-PRE_CURSORS, POST_CURSORS + 1) * UI
    back = np.arange(-1, BACK_CURSORS) * BACK_UI

    def main_cursor(phase):
        return float(sample(main, STEP, phase))

    def other_cursors(phase):
        return np.concatenate([sample(main, STEP, phase + others),
                               *[sample(fext, STEP, phase + aggressors) for _ in range(NEIGHBOURS)],
                               sample(leak, STEP, phase + back)])

    def isi_cursors(phase):
        return sample(main, STEP, phase + others)

    peak = float(np.argmax(main[:main.size // 2]) * STEP)
    return main_cursor, other_cursors, isi_cursors, peak


def forward(link, post_taps, noise=NOISE, jitter=JITTER):
    """Margin at BER 1e-12 and the worst-case ISI height without noise, at the far-end hybrid output.

    The best phase is found on a coarse grid without jitter, and the margin is then taken
    with jitter on the fine grid around it.
    """
    from navduo.model.pulses import UI

    main_cursor, other_cursors, isi_cursors, peak = forward_cursors(link, post_taps)
    coarse = np.arange(peak - UI / 2, peak + UI / 2, COARSE_STEP)
    rough = statistical_eye(main_cursor, other_cursors, coarse, noise, 0.0)
    extra = JITTER_SPAN * jitter + PHASE_STEP
    phases = np.arange(rough.phase - COARSE_STEP - extra, rough.phase + COARSE_STEP + extra, PHASE_STEP)
    eye = statistical_eye(main_cursor, other_cursors, phases, noise, jitter)
    heights = [2 * (main_cursor(phase) - abs(isi_cursors(phase)).sum()) for phase in coarse]
    eye.height = float(max(heights))
    eye.height_phase = float(coarse[int(np.argmax(heights))])
    return eye


def back_cursors(link, code, phase_sel, clock_delay, post_taps, echo=None):
    """Main cursor and the rest at the slicer input for one sampling phase, symbol units."""
    from navduo.model.pulses import BACK_UI, STEP, UI
    from navduo.model.link import PHI_DELAY, SERIALIZER_UI

    instant = phase_sel * UI + clock_delay
    back = sample(link.back(), STEP, instant + np.arange(BACK_CURSORS) * BACK_UI)
    main = int(np.argmax(back))
    echo = link.echo(code, post_taps) if echo is None else echo
    lags = np.arange(ECHO_CURSORS) * UI + clock_delay - PHI_DELAY - SERIALIZER_UI * UI
    next_ = sample(link.next(), STEP, instant + np.arange(ECHO_CURSORS) * UI)
    return back[main], np.delete(back, main), sample(echo, STEP, lags), next_


def back(link, clock_delay, post_taps):
    """Worst-case back-channel eye height at the slicer input over codes and the eight phases.

    The hybrid code is the one with the least worst-case echo, and the phase the best of eight.
    """
    from navduo.model.pulses import STEP, UI
    from navduo.model.link import PHI_DELAY, SERIALIZER_UI

    lags = np.arange(ECHO_CURSORS) * UI + clock_delay - PHI_DELAY - SERIALIZER_UI * UI
    echoes = {code: abs(sample(link.echo(code, post_taps), STEP, lags)).sum() for code in range(32)}
    code = min(echoes, key=echoes.get)
    echo = link.echo(code, post_taps)
    best = None
    for phase_sel in range(8):
        main, others, echo_cursors, next_ = back_cursors(link, code, phase_sel, clock_delay, post_taps, echo)
        height = 2 * (main - abs(others).sum() - abs(echo_cursors).sum() - NEIGHBOURS * abs(next_).sum())
        if best is None or height > best[0]:
            best = (height, phase_sel)
    return {"height": best[0], "phase_sel": best[1], "hyb_code": code, "echo_vpp": 2 * echoes[code]}
