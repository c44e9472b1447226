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
"""

import json
import pathlib

import numpy as np

from navduo.model import pulses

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


def signed_code(ofs_code):
    """The 6-bit sign-magnitude trim code as a signed integer."""
    if not 0 <= ofs_code <= 63:
        raise ValueError(f"ofs_code {ofs_code} outside 0 to 63")
    magnitude = ofs_code & 31
    return -magnitude if ofs_code & 32 else magnitude


class LinkModel:
    def __init__(self, link, params, post_taps=DEFAULT_POST_TAPS):
        self.params = params
        self.post_taps = post_taps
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

        # echo cursors: k UI between the sampling UI and the forward bit's UI
        lags = np.arange(ECHO_SPAN_UI)
        offset = self.clock_delay - link.phi_delay - SERIALIZER_UI * UI
        self.echo_cursors = np.array([sample(link.echo(code, post_taps), step, lags * UI + offset)
                                      for code in range(32)])
        self.echo_lag_ui = echo_lag(link, self.clock_delay, post_taps)
        self.reset(0)

    @classmethod
    def from_params(cls, params, post_taps=DEFAULT_POST_TAPS):
        return cls(pulses.Link(params), params, post_taps)

    @classmethod
    def load(cls, corner, post_taps=DEFAULT_POST_TAPS):
        path = PARAMS_DIR / f"{corner}.json"
        if not path.is_file():
            raise FileNotFoundError(f"no block parameters for corner {corner} at {path}")
        return cls.from_params(json.loads(path.read_text()), post_taps)

    def reset(self, seed):
        self.random = np.random.default_rng(seed)
        self.forward_history = np.zeros(ECHO_SPAN_UI + WORD_UI)
        self.back_history = np.zeros(BACK_SPAN + WORD_CYCLES)

    def offset_v(self, ofs_code):
        """The slicer's input-referred offset at a trim code, added to its input."""
        return -(self.offset_mv + self.step_mv * signed_code(ofs_code)) * 1e-3

    def word(self, hyb_code, ofs_code, phase_sel, forward, back):
        if not 0 <= hyb_code <= 31:
            raise ValueError(f"hyb_code {hyb_code} outside 0 to 31")
        if not 0 <= phase_sel <= 7:
            raise ValueError(f"phase_sel {phase_sel} outside 0 to 7")
        forward_symbols = np.zeros(WORD_UI) if forward is None else _symbols(forward, WORD_UI, "forward")
        back_symbols = np.zeros(WORD_CYCLES) if back is None else _symbols(back, WORD_CYCLES, "back")
        self.forward_history = np.concatenate([self.forward_history[WORD_UI:], forward_symbols])
        self.back_history = np.concatenate([self.back_history[WORD_CYCLES:], back_symbols])

        echo_cursors = self.echo_cursors[hyb_code]
        back_cursors = self.back_cursors[phase_sel]
        offset = self.offset_v(ofs_code) + self.extra_offset_v
        decisions = []
        for cycle in range(WORD_CYCLES):
            # history index of the forward bit sent in the sampling instant's own UI
            here = ECHO_SPAN_UI + cycle * 8 + phase_sel
            recent = self.forward_history[here - ECHO_SPAN_UI + 1:here + 1][::-1]
            echo = self.echo_scale * echo_cursors @ recent
            window = self.forward_history[here - self.echo_lag_ui - ECHO_WINDOW_UI + 1:here - self.echo_lag_ui + 1]
            echo += self.extra_echo_vpp / 2 * window.mean()
            launched = BACK_SPAN + cycle
            back_signal = back_cursors @ self.back_history[launched - BACK_SPAN + 1:launched + 1][::-1]
            total = back_signal + echo + offset + self.random.normal(0.0, self.noise_v)
            decisions.append(1 if total > 0 else 0)
        return decisions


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
