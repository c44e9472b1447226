"""Word-level model of the back channel at the slicer, for the logic's testbench.

    link = LinkModel.load("tt")
    link.reset(seed)
    decisions = link.word(hyb_code, ofs_code, phase_sel, forward, back)

The slicer input at a sampling instant is the sum of

- the far end's bits as +1 and -1 through the back-channel pulse (+/-25 mV at its pad, 0 when
  silent),
- the residual echo: this slice's forward bits as +1 and -1 through the hybrid at hyb_code and
  the filter, times echo_scale, plus extra_echo_vpp as an echo that no code removes,
- the offset: the slicer's own, the trim of ofs_code and extra_offset_v,
- Gaussian noise of the slicer's and filter's input-referred noise and 1 mV rms,

and a decision is 1 when the sum is positive.

Timing follows the slice. Word w starts at the rising edge of ck2g[0] that opens its first
2 GHz cycle. Forward bit i of the word leaves the 8:4 stage and passes the main multiplexer
in the phi window that opens (i + 8) UI after that edge, plus ckbuf4g's delay as the
corner's bench measured it (phi_delay_ps). The far end launches back bit j at the start of
the word's j-th 2 GHz cycle, as in the lane. Decision j is taken at ck2g[phase_sel] in the
j-th cycle, delayed by the clock buffer and the phase selector as measured.

echo_lag_ui is L such that the forward bits sent L to L + 7 UI before a sampling instant's
own UI carry the most echo: the bits whose UI index (counting across words, UI 0 of each
word first) lies in s - L - 7 .. s - L, where s = 8 j + phase_sel for decision j.

offset_v(code) is added to the slicer input, so a positive offset raises the decisions.

The echo of each forward bit follows the post_taps that the bit was sent with, so word()
takes the tap of each word and keeps it with the bits.

forward_word() gives the far end's view of the forward bits: its samples at the hybrid
output, threshold at 0 V, one word late so that the pre-cursors of the later bits are
known. The far end samples half a UI and one and a half UI after each crossing of the
forwarded clock, so every bit is sampled at the same phase after its multiplexer window
(forward_phase).
"""

import json
import pathlib

import numpy as np

from navduo.model import pulses, stateye

PARAMS_DIR = pathlib.Path(__file__).resolve().parent / "params"
UI = pulses.UI
CYCLE = 8 * UI
WORD_UI = 32
WORD_CYCLES = 4
SERIALIZER_UI = 8
EXTRA_NOISE = 1e-3
ECHO_SPAN_UI = 96
BACK_SPAN = 16
ECHO_WINDOW_UI = 8
DEFAULT_POST_TAPS = 2
POST_TAP_VALUES = range(7)
FORWARD_CURSORS = np.arange(-stateye.PRE_CURSORS, stateye.POST_CURSORS + 1)
SLOW_CURSORS = np.arange(-1, stateye.BACK_CURSORS)
POSITIONS = 8
# forward bits and neighbour bits kept by forward_word, four words of each
FORWARD_WORDS = 4
# back-channel and supply cycles kept by forward_word, six words of four
SLOW_WORDS = 6


def signed_code(ofs_code):
    """The 6-bit sign-magnitude trim code as a signed integer."""
    if not 0 <= ofs_code <= 63:
        raise ValueError(f"ofs_code {ofs_code} outside 0 to 63")
    magnitude = ofs_code & 31
    return -magnitude if ofs_code & 32 else magnitude


class LinkModel:
    def __init__(self, link, params, post_taps=DEFAULT_POST_TAPS):
        self.params = params
        self.post_taps = _tap(post_taps)
        self.echo_scale = 1.0
        self.extra_offset_v = 0.0
        self.extra_echo_vpp = 0.0
        self.clock_delay = float(params["slicer_clock_delay_ps"]) * 1e-12
        self.offset_mv = float(params["slicer_offset_mv"])
        self.step_mv = float(params["slicer_step_mv"])
        self.noise_v = float(np.sqrt((float(params["slicer_noise_mv_rms"]) * 1e-3) ** 2
                                     + (float(params["filter_noise_mv_rms"]) * 1e-3) ** 2 + EXTRA_NOISE ** 2))
        step = pulses.STEP

        # back-channel cursors: decision in cycle q after the far end launched the bit
        back = link.back()
        cycles = np.arange(BACK_SPAN) * CYCLE
        self.back_cursors = np.array([sample(back, step, cycles + phase * UI + self.clock_delay)
                                      for phase in range(8)])

        # echo cursors by tap and code: k UI between the sampling UI and the forward bit's UI
        lags = np.arange(ECHO_SPAN_UI)
        offset = self.clock_delay - link.phi_delay - SERIALIZER_UI * UI
        self.echo_cursors_by_tap = np.array([[sample(link.echo(code, taps), step, lags * UI + offset)
                                              for code in range(32)] for taps in POST_TAP_VALUES])
        self.echo_cursors = self.echo_cursors_by_tap[self.post_taps]
        self.echo_lag_ui = echo_lag(link, self.clock_delay, self.post_taps)
        self.far = FarEndSamples(link)
        self.forward_phase = self.far.phase
        self.reset(0)

    @classmethod
    def from_params(cls, params, post_taps=DEFAULT_POST_TAPS, length_mm=pulses.channel.LENGTH_MM):
        return cls(pulses.Link(params, length_mm), params, post_taps)

    @classmethod
    def load(cls, corner, post_taps=DEFAULT_POST_TAPS, length_mm=pulses.channel.LENGTH_MM):
        path = PARAMS_DIR / f"{corner}.json"
        if not path.is_file():
            raise FileNotFoundError(f"no block parameters for corner {corner} at {path}")
        return cls.from_params(json.loads(path.read_text()), post_taps, length_mm)

    def reset(self, seed):
        self.random = np.random.default_rng(seed)
        self.forward_history = np.zeros(ECHO_SPAN_UI + WORD_UI)
        self.tap_history = np.full(ECHO_SPAN_UI + WORD_UI, self.post_taps)
        self.word_taps = [self.post_taps] * ((ECHO_SPAN_UI + WORD_UI) // WORD_UI)
        self.back_history = np.zeros(BACK_SPAN + WORD_CYCLES)
        # the far end's draws come from their own stream, so they never move the decisions
        self.far.reset(np.random.default_rng([seed, 1]))

    def forward_word(self, forward, post_taps, back):
        """The far end's bits and samples of the previous word's forward bits, or None.

        forward is this word's 32 forward bits (None with the forward tails off), post_taps
        the tap they are sent with and back the far end's 4 back-channel bits of this word
        (None while it is silent). The samples are in volts at the far end's hybrid output.
        """
        return self.far.word(forward, _tap(post_taps), back)

    def offset_v(self, ofs_code):
        """The slicer's input-referred offset at a trim code, added to its input."""
        return -(self.offset_mv + self.step_mv * signed_code(ofs_code)) * 1e-3

    def word(self, hyb_code, ofs_code, phase_sel, forward, back, post_taps=None):
        if not 0 <= hyb_code <= 31:
            raise ValueError(f"hyb_code {hyb_code} outside 0 to 31")
        if not 0 <= phase_sel <= 7:
            raise ValueError(f"phase_sel {phase_sel} outside 0 to 7")
        taps = self.post_taps if post_taps is None else _tap(post_taps)
        forward_symbols = np.zeros(WORD_UI) if forward is None else _symbols(forward, WORD_UI, "forward")
        back_symbols = np.zeros(WORD_CYCLES) if back is None else _symbols(back, WORD_CYCLES, "back")
        self.forward_history = np.concatenate([self.forward_history[WORD_UI:], forward_symbols])
        self.tap_history = np.concatenate([self.tap_history[WORD_UI:], np.full(WORD_UI, taps)])
        self.word_taps = self.word_taps[1:] + [taps]
        # one tap over the whole history takes the single product of the cursors as before
        uniform = self.word_taps.count(taps) == len(self.word_taps)
        self.back_history = np.concatenate([self.back_history[WORD_CYCLES:], back_symbols])

        echo_cursors = self.echo_cursors_by_tap[:, hyb_code]
        scaled = self.echo_scale * echo_cursors[taps] if uniform else None
        back_cursors = self.back_cursors[phase_sel]
        offset = self.offset_v(ofs_code) + self.extra_offset_v
        decisions = []
        for cycle in range(WORD_CYCLES):
            # history index of the forward bit sent in the sampling instant's own UI
            here = ECHO_SPAN_UI + cycle * 8 + phase_sel
            recent = self.forward_history[here - ECHO_SPAN_UI + 1:here + 1][::-1]
            if uniform:
                echo = scaled @ recent
            else:
                sent_taps = self.tap_history[here - ECHO_SPAN_UI + 1:here + 1][::-1]
                echo = sum(self.echo_scale * echo_cursors[tap] @ np.where(sent_taps == tap, recent, 0.0)
                           for tap in np.unique(sent_taps))
            window = self.forward_history[here - self.echo_lag_ui - ECHO_WINDOW_UI + 1:here - self.echo_lag_ui + 1]
            echo += self.extra_echo_vpp / 2 * window.mean()
            launched = BACK_SPAN + cycle
            back_signal = back_cursors @ self.back_history[launched - BACK_SPAN + 1:launched + 1][::-1]
            total = back_signal + echo + offset + self.random.normal(0.0, self.noise_v)
            decisions.append(1 if total > 0 else 0)
        return decisions


class FarEndSamples:
    """The far end's samples of the forward bits, with their cursors at its own sampling phase.

    The sample of a bit is its own and every other forward bit's share of the pulse at the
    tap each was sent with, both neighbours' FEXT, the far end's own back-channel leak, the
    neighbours' 2 Gb/s supply currents, the repeating currents at the bit's place in the
    2 GHz cycle, Gaussian noise and jitter. The timing and the cursors are those of
    stateye.forward_cursors at phase, and the jitter moves every cursor along its own slope.
    A bit's post-tap current belongs to the bit, so it keeps the bit's tap where the next
    word's tap differs.
    """

    def __init__(self, link):
        self.crossing = clock_crossing(link)
        reference = link.forward(0)
        peak = float(np.argmax(reference[:reference.size // 2]) * pulses.STEP)
        # on the committed parameters at 12 mm this phase lies 10.6, 6.9 and 2.3 ps before the
        # best phase of stateye.forward at post_taps 2 at tt, ss and ff (129.1 against 139.75 ps at tt)
        first = self.crossing + UI / 2
        self.phase = first + round((peak - first) / UI) * UI

        places = np.arange(POSITIONS) * UI
        self.forward_cursors, self.forward_slopes = np.array(
            [_with_slopes(link.forward(taps) / 2, self.phase + FORWARD_CURSORS * UI)
             for taps in POST_TAP_VALUES]).transpose(1, 0, 2)
        launch = self.phase + link.phi_delay - pulses.NEIGHBOUR_LAUNCH + FORWARD_CURSORS * UI
        self.fext_cursors, self.fext_slopes = np.array(
            [_with_slopes(link.fext(neighbour), launch) for neighbour in (1, 2)]).transpose(1, 0, 2)
        slow = self.phase + link.phi_delay + places[:, None] + SLOW_CURSORS[None, :] * pulses.BACK_UI
        self.leak_cursors, self.leak_slopes = _with_slopes(link.back_leak(), slow)
        self.supply_cursors, self.supply_slopes = np.array(
            [_with_slopes(link.neighbour_supply(neighbour), slow) for neighbour in (1, 2)]).transpose(1, 0, 2, 3)

        # repeating currents less their mean over the places, as the statistical eye takes them
        step = pulses.STEP
        levels = link.periodic(self.phase + places, link.phi_delay)
        slopes = (link.periodic(self.phase + places + step, link.phi_delay)
                  - link.periodic(self.phase + places - step, link.phi_delay)) / (2 * step)
        self.levels = levels - levels.mean()
        self.level_slopes = slopes - slopes.mean()

        # buffer rows of each cursor for the 32 bits of the previous word
        bits = np.arange(WORD_UI)[:, None]
        self.forward_rows = (FORWARD_WORDS - 2) * WORD_UI + bits - FORWARD_CURSORS[None, :]
        self.fext_rows = self.forward_rows + SERIALIZER_UI
        self.slow_rows = (SLOW_WORDS - 2) * WORD_CYCLES + 1 + bits // 8 - SLOW_CURSORS[None, :]
        self.places = np.arange(WORD_UI) % POSITIONS
        self.reset(np.random.default_rng(0))

    def reset(self, random):
        self.random = random
        self.symbols = np.zeros(FORWARD_WORDS * WORD_UI)
        self.taps = np.zeros(FORWARD_WORDS * WORD_UI, dtype=int)
        self.sent = [False] * FORWARD_WORDS
        self.neighbours = self._random_symbols(2, FORWARD_WORDS * WORD_UI)
        self.back = np.zeros(SLOW_WORDS * WORD_CYCLES)
        self.supplies = self._random_symbols(2, SLOW_WORDS * WORD_CYCLES)

    def _random_symbols(self, rows, count):
        return 2.0 * self.random.integers(0, 2, size=(rows, count)) - 1.0

    def word(self, forward, taps, back):
        symbols = np.zeros(WORD_UI) if forward is None else _symbols(forward, WORD_UI, "forward")
        back_symbols = np.zeros(WORD_CYCLES) if back is None else _symbols(back, WORD_CYCLES, "back")
        self.symbols = np.concatenate([self.symbols[WORD_UI:], symbols])
        self.taps = np.concatenate([self.taps[WORD_UI:], np.full(WORD_UI, taps)])
        self.sent = self.sent[1:] + [forward is not None]
        self.neighbours = np.concatenate([self.neighbours[:, WORD_UI:], self._random_symbols(2, WORD_UI)], axis=1)
        self.back = np.concatenate([self.back[WORD_CYCLES:], back_symbols])
        self.supplies = np.concatenate([self.supplies[:, WORD_CYCLES:], self._random_symbols(2, WORD_CYCLES)], axis=1)
        if not self.sent[-2]:
            return None

        # every bit's pulse at the tap it was sent with
        rows = self.forward_rows
        sent_symbols = self.symbols[rows]
        sent_taps = self.taps[rows]
        columns = np.arange(FORWARD_CURSORS.size)[None, :]
        value = (self.forward_cursors[sent_taps, columns] * sent_symbols).sum(axis=1)
        slope = (self.forward_slopes[sent_taps, columns] * sent_symbols).sum(axis=1)
        for neighbour in range(2):
            crosstalk = self.neighbours[neighbour][self.fext_rows]
            value += crosstalk @ self.fext_cursors[neighbour]
            slope += crosstalk @ self.fext_slopes[neighbour]
        slow = self.back[self.slow_rows]
        value += (self.leak_cursors[self.places] * slow).sum(axis=1)
        slope += (self.leak_slopes[self.places] * slow).sum(axis=1)
        for neighbour in range(2):
            slow = self.supplies[neighbour][self.slow_rows]
            value += (self.supply_cursors[neighbour][self.places] * slow).sum(axis=1)
            slope += (self.supply_slopes[neighbour][self.places] * slow).sum(axis=1)
        value += self.levels[self.places]
        slope += self.level_slopes[self.places]

        jitter = self.random.normal(0.0, stateye.JITTER, WORD_UI)
        noise = self.random.normal(0.0, stateye.NOISE, WORD_UI)
        previous = slice((FORWARD_WORDS - 2) * WORD_UI, (FORWARD_WORDS - 1) * WORD_UI)
        bits = (self.symbols[previous] > 0).astype(np.uint8)
        return bits, value + jitter * slope + noise


def clock_crossing(link):
    """Time from a phi0 window to the rising crossing of the forwarded clock at the far end.

    The clock's pattern 1100 in every 4 UI goes through the forward path at post_taps 0, and
    the crossing is that of the waveform's own mean.
    """
    pulse = link.forward(0)
    period = int(round(pulses.CLOCK_PERIOD_UI * UI / pulses.STEP))
    places = np.round(pulses.times() / pulses.STEP).astype(int) % period
    folded = np.bincount(places, weights=pulse, minlength=period)
    clock = folded + np.roll(folded, int(round(UI / pulses.STEP)))
    level = clock - clock.mean()
    after = np.roll(level, -1)
    rising = np.flatnonzero((level <= 0) & (after > 0))
    falling = np.flatnonzero((level > 0) & (after <= 0))
    if rising.size != 1 or falling.size != 1:
        raise pulses.ParameterError("the forwarded clock does not cross its mean once each way in 4 UI")
    index = rising[0]
    return (index + level[index] / (level[index] - after[index])) * pulses.STEP


def _with_slopes(wave, times):
    """Samples of a waveform at the given times and its slope there, per second."""
    step = pulses.STEP
    return (sample(wave, step, times),
            (sample(wave, step, times + step) - sample(wave, step, times - step)) / (2 * step))


def _tap(post_taps):
    if isinstance(post_taps, bool) or post_taps != int(post_taps) or not 0 <= post_taps <= 6:
        raise ValueError(f"post_taps {post_taps} outside 0 to 6")
    return int(post_taps)


def echo_lag(link, clock_delay, post_taps):
    """UI from a sampling instant back to the 8-UI window of forward bits that carries most echo."""
    lags = np.arange(ECHO_SPAN_UI) * UI + clock_delay - link.phi_delay - SERIALIZER_UI * UI
    pad_path = sample(link.echo_pad_path(post_taps), pulses.STEP, lags)
    window_sums = np.convolve(pad_path, np.ones(ECHO_WINDOW_UI), mode="valid")
    return int(np.argmax(abs(window_sums)))


def sample(wave, step, times):
    position = np.asarray(times, dtype=float) / step
    index = np.floor(position).astype(int)
    fraction = position - index
    return (1 - fraction) * wave[index % wave.size] + fraction * wave[(index + 1) % wave.size]


def _symbols(bits, count, name):
    bits = np.asarray(bits)
    if bits.shape != (count,) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must hold {count} bits of 0 or 1")
    return 2.0 * bits - 1.0
