"""Words after leaving idle until every later word is error-free at the far end.

Leaving idle restages en_fc one group per word, and the driver's current s(t), as a share of
its final value, comes from the bias settling bench. A far-end hybrid output that is short
of current is the settled signal scaled by s and moved up by (1 - s) times half the DC swing,
because the zeros are current into the pad and the far end keeps its threshold from before
idle. A word is error-free when both contours at 1e-12 stay clear of that threshold at the
settled best phase, with the noise and jitter of the statistical eye, at the least and the
most current within the word.
"""

import numpy as np

from navduo.model import stateye
from navduo.model.pulses import ParameterError


LOWEST_SHARE = 0.05
HIGHEST_SHARE = 2.0
BISECTIONS = 7


class WakeError(Exception):
    pass


def current_share(params):
    """Driver current against its final value, one entry per settling step."""
    try:
        current = np.asarray(params["settling_current_ma"], dtype=float)
        final = float(params["settling_final_ma"])
        step = float(params["settling_step_ps"]) * 1e-12
        word = float(params["settling_word_ps"]) * 1e-12
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"settling parameters missing or garbled: {error}") from error
    if current.size < 2 or final <= 0 or not np.all(np.isfinite(current)):
        raise ParameterError("settling current is empty, not finite or has no final value")
    return current / final, step, word


def margin_at(link_cursors, settled, scale, noise, jitter):
    """Margin at the settled phase with the signal scaled and moved as a short tail current does."""
    main_cursor, other_cursors, isi_cursors, positions = link_cursors
    reach = int(np.ceil(stateye.JITTER_SPAN * jitter / stateye.PHASE_STEP)) + 1
    phases = settled.phase + np.arange(-reach, reach + 1) * stateye.PHASE_STEP
    swing = main_cursor(settled.phase) + isi_cursors(settled.phase).sum()
    eye = stateye.statistical_eye(main_cursor, other_cursors, phases, noise, jitter,
                                  scale=scale, shift=(1 - scale) * swing, positions=positions)
    return eye.margins[reach]


def current_window(link, post_taps, noise=stateye.NOISE, jitter=stateye.JITTER):
    """Least and greatest share of the final current at which a word is still error-free.

    Each bound comes from a bisection of BISECTIONS steps; the margin falls away from a
    share of one on either side.
    """
    main_cursor, other_cursors, isi_cursors, positions, _ = stateye.forward_cursors(link, post_taps)
    cursors = (main_cursor, other_cursors, isi_cursors, positions)
    settled = stateye.forward(link, post_taps, noise, jitter)
    if settled.margin <= 0:
        return None, settled
    bounds = []
    for outside in (LOWEST_SHARE, HIGHEST_SHARE):
        inside = 1.0
        if margin_at(cursors, settled, outside, noise, jitter) > 0:
            bounds.append(outside)
            continue
        for _ in range(BISECTIONS):
            middle = (inside + outside) / 2
            if margin_at(cursors, settled, middle, noise, jitter) > 0:
                inside = middle
            else:
                outside = middle
        bounds.append(inside)
    return tuple(bounds), settled


def word_margins(share, step, word, window):
    """For each simulated word, how far its current stays inside the error-free window (share units).

    Positive means error-free at both its least and its greatest current.
    """
    per_word = int(round(word / step))
    words = share.size // per_word
    if words < 1:
        raise ParameterError("the settling run is shorter than one word")
    if window is None:
        return np.full(words, -1.0)
    low, high = window
    parts = share[:words * per_word].reshape(words, per_word)
    return np.minimum(parts.min(axis=1) - low, high - parts.max(axis=1))


def wake_words(margins, share, step, word, tolerance=0.01):
    """Count of words from leaving idle until every later word is error-free, and whether it is known.

    The count is known when the last simulated word is error-free and its current lies within
    tolerance of the final value, so that later words can only be better. Otherwise the count
    returned is the number of simulated words, a lower bound.
    """
    margins = np.asarray(margins, dtype=float)
    if margins.size == 0:
        raise WakeError("no words to judge")
    per_word = int(round(word / step))
    last = np.asarray(share, dtype=float)[(margins.size - 1) * per_word:margins.size * per_word]
    failing = np.flatnonzero(margins <= 0)
    if margins[-1] <= 0 or abs(last - 1).max() > tolerance:
        return margins.size, False
    return (int(failing[-1] + 1) if failing.size else 0), True
