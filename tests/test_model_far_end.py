import numpy as np
import pytest

from navduo.model import pulses, stateye
from navduo.model.link import FarEndSamples, LinkModel, clock_crossing
from navduo.prbs import prbs

UI = pulses.UI
PEAK = 140e-12
MAIN_V = 0.10
MAIN_PER_TAP_V = 0.01
POST_PER_TAP_V = -0.008


def triangle(centre, height):
    return height * np.clip(1 - abs(pulses.times() - centre) / UI, 0, None)


class TriangleLink:
    """A forward pulse of triangles one UI wide at each side: the main one at PEAK grows with
    the tap and the post-cursor one UI later falls with it. Nothing else reaches the far end
    unless given."""

    phi_delay = 30e-12

    def __init__(self, leak=None):
        self.leak = np.zeros(pulses.POINTS) if leak is None else leak

    def forward(self, post_taps):
        return (triangle(PEAK, MAIN_V + MAIN_PER_TAP_V * post_taps)
                + triangle(PEAK + UI, POST_PER_TAP_V * post_taps))

    def fext(self, neighbour):
        return np.zeros(pulses.POINTS)

    def neighbour_supply(self, neighbour):
        return np.zeros(pulses.POINTS)

    def back_leak(self):
        return self.leak

    def periodic(self, times, phi_delay):
        return np.zeros(np.shape(times))


def expected(bits, taps):
    """Half the main triangle at each bit's tap, and half the post triangle of the bit before."""
    symbols = 2.0 * np.asarray(bits) - 1
    before = np.concatenate([[0.0], symbols[:-1]])
    taps = np.asarray(taps)
    before_taps = np.concatenate([[taps[0]], taps[:-1]])
    return (symbols * (MAIN_V + MAIN_PER_TAP_V * taps) + before * POST_PER_TAP_V * before_taps) / 2


def run(far, words, taps, back=None):
    far.reset(np.random.default_rng(7))
    found = [far.word(word, tap, back) for word, tap in zip(words, taps)]
    return found


@pytest.fixture(scope="module")
def far():
    return FarEndSamples(TriangleLink())


def test_clock_crossing_of_a_known_pulse():
    # the 1100 clock of triangles rises from PEAK - UI to PEAK and crosses its mean half way
    assert clock_crossing(TriangleLink()) == pytest.approx(PEAK - UI / 2, abs=0.01e-12)


def test_samples_at_the_pulse_peak(far):
    assert far.phase == pytest.approx(PEAK, abs=0.01e-12)


def test_one_word_late_with_each_bits_own_tap(far):
    words = prbs(31, 32 * 40).reshape(-1, 32)
    taps = [0] * 20 + [6] * 20
    found = run(far, words, taps)
    assert found[0] is None
    bits = np.concatenate([found[index][0] for index in range(1, 40)])
    samples = np.concatenate([found[index][1] for index in range(1, 40)])
    assert np.array_equal(bits, words[:39].ravel())
    target = expected(words[:39].ravel(), np.repeat(taps[:39], 32))
    error = samples - target
    # 1 mV of noise and a little jitter on the main triangle's feet
    assert abs(error.mean()) < 0.2e-3
    assert np.std(error) == pytest.approx(stateye.NOISE, rel=0.15)
    # the first bit at tap 6 carries the post cursor of the last bit at tap 0, which is none
    first = 20 * 32
    assert target[first] == pytest.approx((2.0 * bits[first] - 1) * (MAIN_V + 6 * MAIN_PER_TAP_V) / 2)
    assert abs(error[first]) < 5e-3
    # against the pulse of the register tap for every bit, the same samples miss by far more
    assert np.std(samples - expected(bits, np.full(bits.size, 2))) > 10 * stateye.NOISE


def test_no_samples_for_a_word_without_forward_bits(far):
    words = prbs(31, 32 * 4).reshape(-1, 32)
    far.reset(np.random.default_rng(1))
    assert far.word(words[0], 2, None) is None
    assert far.word(None, 2, None) is not None
    assert far.word(words[2], 2, None) is None
    assert far.word(words[3], 2, None) is not None


def test_back_leak_sign_and_own_cycle():
    # a leak of +20 mV for one back-channel UI from its launch shows in the bits of that cycle
    leak = np.where((pulses.times() >= 0) & (pulses.times() < pulses.BACK_UI), 0.02, 0.0)
    far = FarEndSamples(TriangleLink(leak))
    words = prbs(31, 32 * 12).reshape(-1, 32)
    backs = np.random.default_rng(3).integers(0, 2, size=(12, 4))
    far.reset(np.random.default_rng(4))
    found = [far.word(word, 0, back) for word, back in zip(words, backs)]
    samples = np.concatenate([found[index][1] for index in range(1, 12)])
    error = samples - expected(words[:11].ravel(), np.zeros(11 * 32))
    # bit i of word w sits in cycle 4 w + 1 + i // 8, and late places see the next cycle's bit
    cycles = 4 * np.arange(11)[:, None] + 1 + np.arange(32)[None, :] // 8
    places = np.arange(32) % 8
    late = (far.phase + TriangleLink.phi_delay + places * UI) >= pulses.BACK_UI
    assert 0 < late.sum() < late.size
    cycles = (cycles + late[None, :]).ravel()
    sent = 2.0 * backs.ravel() - 1
    assert np.std(error - 0.02 * sent[cycles]) < 2 * stateye.NOISE
    assert np.std(error + 0.02 * sent[cycles]) > 10 * stateye.NOISE


def test_garbled_words_fail(far):
    with pytest.raises(ValueError):
        far.word([0] * 31, 2, None)
    with pytest.raises(ValueError):
        far.word([2] * 32, 2, None)
    with pytest.raises(ValueError):
        far.word([0] * 32, 2, [0, 1, 0])


@pytest.fixture(scope="module")
def model():
    return LinkModel.load("tt")


def test_bad_tap_fails(model):
    for taps in (-1, 7, 2.5):
        with pytest.raises(ValueError):
            model.forward_word([0] * 32, taps, None)


def test_main_cursor_of_the_model(model):
    # the mean sample of the ones is half the forward pulse at the far end's phase
    words = prbs(31, 32 * 40, seed=5).reshape(-1, 32)
    model.reset(9)
    found = [model.forward_word(word, 2, None) for word in words][4:]
    bits = np.concatenate([bits for bits, _ in found])
    samples = np.concatenate([samples for _, samples in found])
    link = pulses.Link(model.params)
    main = stateye.sample(link.forward(2) / 2, pulses.STEP, model.forward_phase)
    assert (samples[bits == 1].mean() - samples[bits == 0].mean()) / 2 == pytest.approx(main, rel=0.03)
    assert samples[bits == 1].min() > 0 > samples[bits == 0].max()


def test_same_seed_same_samples_and_decisions_untouched(model):
    words = prbs(31, 32 * 8, seed=6).reshape(-1, 32)
    runs = []
    for far_on in (False, True, True):
        model.reset(12)
        decisions, samples = [], []
        for word in words:
            if far_on:
                found = model.forward_word(word, 3, [1, 0, 0, 1])
                samples.append(None if found is None else found[1])
            decisions.append(model.word(15, 0, 1, word, None))
        runs.append((decisions, samples))
    assert runs[0][0] == runs[1][0] == runs[2][0]
    assert all(np.array_equal(a, b) for a, b in zip(runs[1][1][1:], runs[2][1][1:]))
