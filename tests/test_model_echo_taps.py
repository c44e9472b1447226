import numpy as np
import pytest

from navduo.model.link import ECHO_SPAN_UI, LinkModel
from navduo.prbs import prbs

HYB = 16
PHASE = 1
NUDGE = 1e-6


@pytest.fixture(scope="module")
def model():
    return LinkModel.load("tt")


def decisions(model, words, taps, seed=4):
    model.reset(seed)
    return [model.word(HYB, 0, PHASE, word, None, post_taps=tap) for word, tap in zip(words, taps)]


def test_a_tap_that_never_changes_decides_as_before(model):
    words = prbs(31, 32 * 60, seed=11).reshape(-1, 32)
    own = decisions(model, words, [None] * 60)
    assert decisions(model, words, [model.post_taps] * 60) == own
    # the cursors of another tap are those of a model built at that tap
    other = LinkModel.load("tt", post_taps=4)
    assert np.array_equal(other.echo_cursors, model.echo_cursors_by_tap[4])
    assert decisions(model, words, [4] * 60) == decisions(other, words, [None] * 60)
    assert decisions(model, words, [4] * 60) != own


def test_each_bit_echoes_with_its_own_tap(model):
    words = prbs(31, 32 * 12, seed=12).reshape(-1, 32)
    taps = [0] * 6 + [6] * 6
    word, cycle = 6, 0
    here = 32 * word + 8 * cycle + PHASE
    symbols = 2.0 * words.ravel() - 1
    bit_taps = np.repeat(taps, 32)
    lags = np.arange(ECHO_SPAN_UI)
    cursors = model.echo_cursors_by_tap[:, HYB]
    echo = np.sum(cursors[bit_taps[here - lags], lags] * symbols[here - lags])
    latest = cursors[6] @ symbols[here - lags]
    assert abs(echo - latest) > 1e-3

    noise = model.noise_v
    model.noise_v = 0.0
    try:
        found = {}
        for sign in (1, -1):
            model.extra_offset_v = -model.offset_v(0) - echo + sign * NUDGE
            found[sign] = decisions(model, words, taps)[word][cycle]
    finally:
        model.noise_v = noise
        model.extra_offset_v = 0.0
    assert found == {1: 1, -1: 0}


def test_bad_tap_fails(model):
    for taps in (-1, 7, 1.5):
        with pytest.raises(ValueError):
            model.word(HYB, 0, PHASE, None, None, post_taps=taps)
    with pytest.raises(ValueError):
        LinkModel.load("tt", post_taps=7)
