"""Eye figures that the far end reports for each forward post tap, and the tap that they choose."""

import collections.abc
import dataclasses
import math

import numpy as np

from navduo.model.link import POST_TAP_VALUES, WORD_CYCLES, WORD_UI
from navduo.prbs import prbs

FIGURE_STEP = 2e-3
FIGURE_MAX = 255
WINDOW_WORDS = 16
WINDOWS = 128
MIN_GAIN_STEPS = 2
SEED = 0x7A95
# words before the first window, so that every cursor of the first one has its bits
SETTLE_WORDS = 4
# a sample exactly on a step in mV can come out a hair below it in binary
ROUNDING = 1e-9


def window_figure(bits, samples):
    """Smallest sample among the ones plus smallest negated sample among the zeros, in whole
    steps of 2 mV rounded down and clipped to 0 to 255; samples in volts, threshold at 0 V."""
    try:
        bits = np.asarray(bits)
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"a window's bits or samples are garbled: {error}") from error
    if bits.ndim != 1 or bits.shape != samples.shape:
        raise ValueError(f"{bits.shape} bits against {samples.shape} samples")
    if bits.dtype.kind not in "biu" or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a window's bits must be 0 or 1")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a window holds a sample that is not finite")
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("a window without ones or without zeros has no figure")
    steps = math.floor((ones.min() - zeros.max()) / FIGURE_STEP + ROUNDING)
    return int(min(max(steps, 0), FIGURE_MAX))


@dataclasses.dataclass
class TapFigures:
    """Window figures of one tap, in steps."""

    figures: np.ndarray

    @property
    def mean(self):
        return float(np.mean(self.figures))

    @property
    def spread(self):
        return float(np.std(self.figures, ddof=1))

    @property
    def mean_mv(self):
        return self.mean * FIGURE_STEP * 1e3

    @property
    def spread_mv(self):
        return self.spread * FIGURE_STEP * 1e3


def tap_figures(link_model, taps=POST_TAP_VALUES, windows=WINDOWS, seed=SEED):
    """Figures of windows of 512 forward bits at each fixed tap; returns TapFigures by tap.

    The forward data is navduo.prbs's PRBS31 from its all-ones seed, as the logic's generator
    sends it from reset, and the far end's back-channel bits are random from seed. Every tap
    starts from link_model.reset(seed), so all taps see the same noise, jitter and neighbours.
    """
    if int(windows) != windows or windows < 2:
        raise ValueError(f"{windows} windows give no spread")
    words = SETTLE_WORDS + windows * WINDOW_WORDS + 1
    data = prbs(31, words * WORD_UI).reshape(words, WORD_UI)
    back = np.random.default_rng(seed).integers(0, 2, size=(words, WORD_CYCLES))
    found = {}
    for tap in taps:
        link_model.reset(seed)
        received = [link_model.forward_word(bits, tap, sent) for bits, sent in zip(data, back)]
        received = received[SETTLE_WORDS + 1:]
        figures = []
        for window in range(windows):
            part = received[window * WINDOW_WORDS:(window + 1) * WINDOW_WORDS]
            figures.append(window_figure(np.concatenate([bits for bits, _ in part]),
                                         np.concatenate([samples for _, samples in part])))
        found[int(tap)] = TapFigures(np.array(figures))
    return found


def adapted_tap(means, register):
    """The tap of the largest mean (ties to the lower tap) where it gains at least two steps
    over the register value's mean, else the register value.

    means is a sequence by tap or a mapping of tap to mean, in steps.
    """
    if isinstance(means, collections.abc.Mapping):
        values = {int(tap): float(mean) for tap, mean in means.items()}
    else:
        values = {tap: float(mean) for tap, mean in enumerate(means)}
    if register not in values:
        raise ValueError(f"no mean for the register value {register}")
    if not all(math.isfinite(mean) for mean in values.values()):
        raise ValueError("a tap's mean is not finite")
    best = min(values)
    for tap in sorted(values):
        if values[tap] > values[best]:
            best = tap
    return best if values[best] - values[register] >= MIN_GAIN_STEPS else register
