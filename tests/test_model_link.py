import numpy as np
import pytest

from navduo.model import link as link_module
from navduo.model.link import LinkModel, signed_code
from navduo.prbs import prbs


@pytest.fixture(scope="module")
def model():
    return LinkModel.load("tt")


SEED = 0x2A6B3C1D
SKIP = 16


def correlation(decisions, bits, lag, phase):
    """Mean of decisions as +/-1 times the sum of forward symbols in the logic's window, after SKIP."""
    symbols = 2.0 * np.asarray(bits).ravel() - 1
    sums = []
    for word in range(len(bits)):
        for cycle in range(4):
            here = 32 * word + 8 * cycle + phase
            sums.append(symbols[here - lag - 7:here - lag + 1].sum() if here - lag - 7 >= 0 else 0.0)
    return np.mean((2 * np.asarray(decisions[SKIP:]) - 1) * np.array(sums[SKIP:]))


def test_signed_code():
    assert signed_code(5) == 5
    assert signed_code(32 + 5) == -5
    assert signed_code(32) == 0
    with pytest.raises(ValueError):
        signed_code(64)


def test_offset_follows_the_measured_trim(model):
    step = model.params["slicer_step_mv"] * 1e-3
    assert model.offset_v(10) - model.offset_v(0) == pytest.approx(-10 * step)
    assert model.offset_v(32 + 10) - model.offset_v(0) == pytest.approx(10 * step)


def test_back_channel_bits_arrive_one_cycle_later(model):
    model.reset(3)
    model.extra_offset_v = -model.offset_v(0)
    bits = prbs(7, 4 * 64).reshape(-1, 4)
    decisions = np.array([model.word(15, 0, 1, None, word) for word in bits]).ravel()
    sent = bits.ravel()
    assert np.array_equal(decisions[1:], sent[:-1])
    model.extra_offset_v = 0.0


def test_extra_offset_sets_every_decision_in_both_directions(model):
    for offset, expected in ((0.01, 1), (-0.01, 0)):
        model.reset(5)
        model.extra_offset_v = offset - model.offset_v(0)
        decisions = [bit for _ in range(32) for bit in model.word(15, 0, 3, None, None)]
        assert decisions == [expected] * len(decisions)
    model.extra_offset_v = 0.0


def test_echo_sign_against_hybrid_code(model):
    forward = prbs(31, 32 * 200, seed=SEED).reshape(-1, 32)
    correlations = {}
    for code in (0, 31):
        model.reset(11)
        model.extra_offset_v = -model.offset_v(0)
        decisions = np.array([model.word(code, 0, 1, word, None) for word in forward]).ravel()
        correlations[code] = correlation(decisions, forward, model.echo_lag_ui, 1)
    model.extra_offset_v = 0.0
    assert correlations[0] > 1
    assert correlations[31] < -1


def test_extra_echo_is_seen_at_the_best_code(model):
    forward = prbs(31, 32 * 200, seed=SEED + 1).reshape(-1, 32)
    model.reset(13)
    model.extra_offset_v = -model.offset_v(0)
    model.extra_echo_vpp = 0.02
    decisions = np.array([model.word(15, 0, 1, word, None) for word in forward]).ravel()
    model.extra_echo_vpp = 0.0
    model.extra_offset_v = 0.0
    assert correlation(decisions, forward, model.echo_lag_ui, 1) > 1


def test_same_seed_same_decisions(model):
    forward = prbs(31, 32 * 20, seed=3).reshape(-1, 32)
    runs = []
    for _ in range(2):
        model.reset(21)
        runs.append([model.word(14, 1, 1, word, None) for word in forward])
    assert runs[0] == runs[1]


def test_garbled_calls_fail(model):
    with pytest.raises(ValueError):
        model.word(32, 0, 1, None, None)
    with pytest.raises(ValueError):
        model.word(15, 0, 8, None, None)
    with pytest.raises(ValueError):
        model.word(15, 0, 1, [0] * 31, None)
    with pytest.raises(ValueError):
        model.word(15, 0, 1, None, [0, 1, 2, 0])


def test_missing_corner_fails():
    with pytest.raises(FileNotFoundError):
        LinkModel.load("nokit")


def test_echo_lag_spans_the_serializer():
    assert link_module.SERIALIZER_UI <= LinkModel.load("tt").echo_lag_ui < link_module.ECHO_SPAN_UI
