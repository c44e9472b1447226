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
# floor of a rate before its logarithm
TINY = 1e-300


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


def spread(cursors, noise, extra=None, base=None):
    """Levels and cumulative probabilities of sum(s_k c_k) + n.

    extra, the levels and probabilities of a further independent sum, is convolved in. base,
    when given, is interference(cursors) already computed.
    """
    levels, pdf = interference(cursors) if base is None else base
    if extra is not None:
        pdf = np.clip(signal.fftconvolve(pdf, extra[1]), 0, None)
        levels = levels[0] + extra[0][0] + np.arange(pdf.size) * VOLTAGE_STEP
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


def error_rate(grid, one_tail, zero_tail):
    """BER at the zero threshold, (P(one below) + P(zero above)) / 2, from both lower tails."""
    def below(tail):
        return np.exp(np.interp(0.0, grid, np.log(np.maximum(tail, TINY))))

    return float((below(one_tail) + below(zero_tail)) / 2)


def eye_edges(phases, rates, inside, ber=BER):
    """Phases on either side of the phase inside at which the rate crosses ber.

    Each edge is interpolated in log(rate). A rate above ber at inside is a closed eye, both
    edges at inside. The phases must reach a rate above ber on both sides.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.size < 3 or rates.shape != phases.shape or not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise EyeError("a bathtub needs three or more finite, non-negative rates, one per phase")
    middle = int(np.argmin(abs(phases - inside)))
    if rates[middle] > ber:
        return float(inside), float(inside)
    above = np.flatnonzero(rates > ber)
    left, right = above[above < middle], above[above > middle]
    if left.size == 0 or right.size == 0:
        raise EyeError("the phases do not reach the ber contour on both sides of the eye")
    levels = np.log(np.maximum(rates, TINY))

    def edge(outside, step):
        inner = outside + step
        share = (np.log(ber) - levels[outside]) / (levels[inner] - levels[outside])
        return float(phases[outside] + share * (phases[inner] - phases[outside]))

    return edge(left[-1], 1), edge(right[0], -1)


class Eye:
    """Margins of one eye over a span of phases, and its BER at the zero threshold."""

    def __init__(self, phases, margins, heights, openings, rates=None):
        self.phases = phases
        self.margins = margins
        self.heights = heights
        self.openings = openings
        self.rates = rates
        best = int(np.argmax(margins))
        self.margin = float(margins[best])
        self.phase = float(phases[best])
        self.height = float(np.max(heights))
        self.height_phase = float(phases[int(np.argmax(heights))])
        self.opening = float(np.max(openings))
        self.opening_phase = float(phases[int(np.argmax(openings))])


def statistical_eye(main_cursor, other_cursors, phases, noise=NOISE, jitter=JITTER, ber=BER,
                    scale=1.0, shift=0.0, positions=None):
    """Distance from the zero threshold to the ber contour at each phase.

    main_cursor(phase) gives c_0, other_cursors(phase) every other cursor, symbol units.
    positions(phase), when given, lists equally likely bit positions as pairs of further
    cursors and a level added to the symbol, for interference that depends on where the bit
    lies in a repeating pattern. The signal is scaled by scale and moved by shift before the
    noise is added, which is how a tail current short of its final value shows at a fixed
    threshold. phases must be evenly spaced; the jitter mixture uses the phases within
    JITTER_SPAN sigma, so the first and last few carry no margin and no rate.

    The eye carries the margin (the nearer contour), the opening (both contours together),
    the worst-case height, 2 c_0 less the whole reach of the interference, and the BER at
    the zero threshold at each phase.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.size < 2:
        raise EyeError("a statistical eye needs two or more phases")
    phase_step = phases[1] - phases[0]
    mains = np.array([main_cursor(phase) for phase in phases]) * scale
    others = [np.asarray(other_cursors(phase), dtype=float) * scale for phase in phases]
    places = []
    for phase in phases:
        found = [(np.zeros(0), 0.0)] if positions is None else positions(phase)
        if not found:
            raise EyeError("no bit positions")
        places.append([(np.asarray(cursors, dtype=float) * scale, float(level) * scale) for cursors, level in found])
    values = [mains] + others + [cursors for place in places for cursors, _ in place]
    values.append(np.array([level for place in places for _, level in place]))
    if not all(np.all(np.isfinite(value)) for value in values):
        raise EyeError("a cursor is not finite")
    reach_v = max(abs(main) + abs(other).sum() + max(abs(c).sum() + abs(level) for c, level in place)
                  for main, other, place in zip(mains, others, places)) + abs(shift)
    reach_v = max(reach_v, 1e-3)
    grid = np.arange(-reach_v - NOISE_SPAN * noise - 1e-3, reach_v + NOISE_SPAN * noise + 1e-3, VOLTAGE_STEP)
    ones = np.zeros((phases.size, grid.size))
    zeros = np.zeros((phases.size, grid.size))
    lowest = np.empty(phases.size)
    for index, (main, other, place) in enumerate(zip(mains, others, places)):
        reaches = []
        base = interference(other)
        for cursors, level in place:
            extra = interference(cursors) if cursors.size else None
            spread_levels, cdf = spread(other, noise, extra, base)
            ones[index] += np.interp(grid, spread_levels + main + shift + level, cdf, left=0.0, right=1.0)
            # zeros are ones mirrored about the threshold, with the shift and the level reversed
            zeros[index] += np.interp(grid, spread_levels + main - shift - level, cdf, left=0.0, right=1.0)
            reaches.append((abs(cursors).sum(), level))
        ones[index] /= len(place)
        zeros[index] /= len(place)
        spread_reach = abs(other).sum()
        lowest[index] = (min(level - reach for reach, level in reaches)
                         - max(level + reach for reach, level in reaches)) - 2 * spread_reach
    weights = jitter_weights(jitter, phase_step)
    reach = (weights.size - 1) // 2
    margins = np.full(phases.size, -np.inf)
    openings = np.full(phases.size, -np.inf)
    rates = np.full(phases.size, np.nan)
    for index in range(reach, phases.size - reach):
        window = slice(index - reach, index + reach + 1)
        one_tail = weights @ ones[window]
        zero_tail = weights @ zeros[window]
        one = contour(grid, one_tail, ber)
        zero = contour(grid, zero_tail, ber)
        margins[index] = min(one, zero)
        openings[index] = one + zero
        rates[index] = error_rate(grid, one_tail, zero_tail)
    heights = 2 * mains + lowest
    return Eye(phases, margins, heights, openings, rates)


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
POSITIONS = 8
# forward and back-channel bits that the lane compares
COMPARED_BITS = 1024
BACK_COMPARED_BITS = 128
ALIGNMENT_STEPS = 16
BACK_PHASE_STEP = 5e-12


def forward_cursors(link, post_taps, shift=0.0):
    """Cursor functions of the far-end hybrid output.

    Every symbol joins the sum as +1 or -1: the forward bits through their pulse (half the
    pulse each), both neighbours' lines through FEXT and the rails, and the 2 Gb/s currents
    of the back channel's leak and of both neighbours' supplies. The 2 Gb/s bits and the
    currents that repeat every 4 UI (the forwarded clock, the neighbours' spikes) are timed
    from the 4 GHz clock edges, as in the lane, so each of the eight positions of a forward
    bit in a 2 GHz cycle sees its own set. The forward data follows those edges by the
    link's phi_delay, and shift moves the neighbours' bits, spikes and supply currents that
    much later again. Returns the main, other and ISI cursor functions, the positions and
    the time of the pulse's peak.
    """
    from navduo.model.pulses import BACK_UI, NEIGHBOUR_LAUNCH, STEP, UI

    main = link.forward(post_taps) / 2
    fexts = [link.fext(neighbour) for neighbour in range(1, NEIGHBOURS + 1)]
    leak = link.back_leak()
    supplies = [link.neighbour_supply(neighbour) for neighbour in range(1, NEIGHBOURS + 1)]
    others = np.concatenate([np.arange(-PRE_CURSORS, 0), np.arange(1, POST_CURSORS + 1)]) * UI
    aggressors = np.arange(-PRE_CURSORS, POST_CURSORS + 1) * UI
    back = np.arange(-1, BACK_CURSORS) * BACK_UI
    places = np.arange(POSITIONS) * UI
    origin = link.phi_delay
    neighbour_origin = origin - shift

    def main_cursor(phase):
        return float(sample(main, STEP, phase))

    def other_cursors(phase):
        crosstalk = [sample(fext, STEP, phase + neighbour_origin - NEIGHBOUR_LAUNCH + aggressors) for fext in fexts]
        return np.concatenate([sample(main, STEP, phase + others), *crosstalk])

    def positions(phase):
        levels = link.periodic(phase + places, neighbour_origin)
        levels = levels - levels.mean()
        found = []
        for place, level in zip(places, levels):
            slow = [sample(leak, STEP, phase + origin + place + back)]
            slow += [sample(wave, STEP, phase + neighbour_origin + place + back) for wave in supplies]
            found.append((np.concatenate(slow), level))
        return found

    def isi_cursors(phase):
        return sample(main, STEP, phase + others)

    peak = float(np.argmax(main[:main.size // 2]) * STEP)
    return main_cursor, other_cursors, isi_cursors, positions, peak


def compared_tail(bits=COMPARED_BITS):
    """Tail probability at which the lane's compared bits place their extreme sample.

    The lowest of n samples of ones lies below the level of tail probability p in half of
    all runs when 1 - (1 - p)^n = 1/2, with n half the compared bits.
    """
    return 1 - 0.5 ** (2 / bits)


def forward(link, post_taps, noise=NOISE, jitter=JITTER, heights=True):
    """Margin at BER 1e-12, and the eye heights that the lane's compared bits would show.

    The best phase is found on a coarse grid without jitter, and the margin is then taken
    with jitter on the fine grid around it. The heights come from the same distributions
    without noise or jitter, which the lane's transient does not have: the opening at the
    compared bits' tail and the worst case. Without heights only the margin is found.
    """
    from navduo.model.pulses import UI

    main_cursor, other_cursors, _, positions, peak = forward_cursors(link, post_taps)
    coarse = np.arange(peak - UI / 2, peak + UI / 2, COARSE_STEP)
    rough = statistical_eye(main_cursor, other_cursors, coarse, noise, 0.0, positions=positions)
    extra = JITTER_SPAN * jitter + PHASE_STEP
    phases = np.arange(rough.phase - COARSE_STEP - extra, rough.phase + COARSE_STEP + extra, PHASE_STEP)
    eye = statistical_eye(main_cursor, other_cursors, phases, noise, jitter, positions=positions)
    if not heights:
        return eye
    quiet = forward_opening(link, post_taps)
    eye.height = quiet.height
    eye.height_phase = quiet.height_phase
    eye.opening = quiet.opening
    eye.opening_phase = quiet.opening_phase
    return eye


def forward_opening(link, post_taps, shift=0.0):
    """The forward eye without noise or jitter at the compared bits' tail, over one UI around the
    pulse's peak, with the neighbours moved shift later against the forward data."""
    from navduo.model.pulses import UI

    main_cursor, other_cursors, _, positions, peak = forward_cursors(link, post_taps, shift)
    coarse = np.arange(peak - UI / 2, peak + UI / 2, COARSE_STEP)
    return statistical_eye(main_cursor, other_cursors, coarse, 0.0, 0.0, ber=compared_tail(), positions=positions)


def worst_alignment(link, post_taps, steps=ALIGNMENT_STEPS):
    """Smallest forward opening with the neighbours moved over one UI in steps; returns it and its shift."""
    from navduo.model.pulses import UI

    if steps < 2:
        raise EyeError("the alignment sweep needs two steps or more")
    openings = [(forward_opening(link, post_taps, shift).opening, float(shift))
                for shift in np.arange(steps) * UI / steps]
    return min(openings)


def forward_bathtub(link, post_taps, centre, noise=NOISE, jitter=JITTER, span=1.5):
    """Phases over span UI around centre and the BER at the zero threshold at each of them."""
    from navduo.model.pulses import UI

    main_cursor, other_cursors, _, positions, _ = forward_cursors(link, post_taps)
    reach = span * UI / 2 + JITTER_SPAN * jitter + PHASE_STEP
    phases = centre + np.arange(-reach, reach + PHASE_STEP / 2, PHASE_STEP)
    eye = statistical_eye(main_cursor, other_cursors, phases, noise, jitter, positions=positions)
    known = np.isfinite(eye.rates)
    return phases[known], eye.rates[known]


def back_cursors(link, code, phase_sel, clock_delay, post_taps, echo=None):
    """Main cursor and the rest at the slicer input for one sampling phase, symbol units."""
    from navduo.model.pulses import UI

    echo = link.echo(code, post_taps) if echo is None else echo
    return back_cursors_at((link.back(), link.next()), echo, link.phi_delay, phase_sel * UI + clock_delay)


def back_cursors_at(waves, echo, phi_delay, instant):
    """Back-channel main cursor, its ISI, the echo and one neighbour's NEXT at the slicer input.

    waves holds the back-channel and NEXT pulses, and instant is the time from the far end's
    launch, which is also the 4 GHz clock origin. Forward windows open phi_delay, and the
    neighbours' bits start NEIGHBOUR_LAUNCH, after every whole UI from that origin.
    """
    from navduo.model.pulses import BACK_UI, NEIGHBOUR_LAUNCH, STEP, UI

    back_wave, next_wave = waves
    back = sample(back_wave, STEP, instant + np.arange(BACK_CURSORS) * BACK_UI)
    main = int(np.argmax(back))
    lags = (instant - phi_delay) % UI - UI + np.arange(ECHO_CURSORS + 1) * UI
    crosstalk = (instant - NEIGHBOUR_LAUNCH) % UI - UI + np.arange(ECHO_CURSORS + 1) * UI
    return back[main], np.delete(back, main), sample(echo, STEP, lags), sample(next_wave, STEP, crosstalk)


def back(link, clock_delay, post_taps):
    """Back-channel eye at the slicer input without noise, over codes and sampling instants.

    The hybrid code is the one with the best worst-case height over one back-channel UI. At
    that code the opening is taken at the tail that the lane's compared back-channel bits
    reach, at the best instant on a 5 ps grid as the lane measures its own eye, and at the
    best of the eight phase_sel instants that the slicer clock offers.
    """
    from navduo.model.pulses import BACK_UI, UI

    waves = link.back(), link.next()
    echoes = {code: link.echo(code, post_taps) for code in range(32)}
    instants = np.arange(0, BACK_UI, BACK_PHASE_STEP)
    clock = np.arange(8) * UI + clock_delay

    def cursors(code, instant):
        main, isi, echo, crosstalk = back_cursors_at(waves, echoes[code], link.phi_delay, instant)
        return main, np.concatenate([isi, echo] + [crosstalk] * NEIGHBOURS)

    def worst(code, instant):
        main, others = cursors(code, instant)
        return 2 * (main - abs(others).sum())

    heights = {code: max(worst(code, instant) for instant in instants) for code in echoes}
    code = max(heights, key=heights.get)
    tail = compared_tail(BACK_COMPARED_BITS)

    def main_cursor(instant):
        return cursors(code, instant)[0]

    def other_cursors(instant):
        return cursors(code, instant)[1]

    eye = statistical_eye(main_cursor, other_cursors, instants, 0.0, 0.0, ber=tail)
    sampled = statistical_eye(main_cursor, other_cursors, clock, 0.0, 0.0, ber=tail)
    phase_sel = int(np.argmax(sampled.openings))
    echo = back_cursors_at(waves, echoes[code], link.phi_delay, eye.opening_phase)[2]
    return {"opening": eye.opening, "height": heights[code], "instant": eye.opening_phase,
            "sampled": sampled.opening, "phase_sel": phase_sel, "hyb_code": code,
            "echo_vpp": 2 * abs(echo).sum()}
