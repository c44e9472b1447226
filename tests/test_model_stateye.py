import numpy as np
import pytest
from scipy import optimize, stats

from navduo.model import stateye

PHASES = np.arange(-6e-12, 6e-12, 0.25e-12)
SIGMA = 1e-3


def flat(value):
    return lambda phase: value


def none(phase):
    return np.zeros(0)


def test_q_of_1e12():
    assert stateye.q_factor() == pytest.approx(7.034, abs=1e-3)


def test_gaussian_noise_alone_takes_7_034_sigma():
    eye = stateye.statistical_eye(flat(0.05), none, PHASES, noise=SIGMA, jitter=0.5e-12)
    assert eye.margin == pytest.approx(0.05 - 7.034 * SIGMA, abs=20e-6)
    assert eye.height == pytest.approx(0.1)


def test_known_isi_gives_the_known_eye():
    main, isi = 0.05, [0.01, -0.005]
    eye = stateye.statistical_eye(flat(main), lambda phase: np.array(isi), PHASES, noise=SIGMA, jitter=0.0)
    levels = [main + a * isi[0] + b * isi[1] for a in (1, -1) for b in (1, -1)]

    def tail(x):
        return np.mean([stats.norm.cdf((x - level) / SIGMA) for level in levels]) - 1e-12

    expected = optimize.brentq(tail, 0.0, main)
    assert eye.margin == pytest.approx(expected, abs=20e-6)
    assert eye.height == pytest.approx(2 * (main - 0.015))


def test_double_amplitude_and_swapped_sign_are_seen():
    single = stateye.statistical_eye(flat(0.04), none, PHASES, noise=SIGMA, jitter=0.0)
    double = stateye.statistical_eye(flat(0.08), none, PHASES, noise=SIGMA, jitter=0.0)
    assert double.margin - single.margin == pytest.approx(0.04, abs=20e-6)
    swapped = stateye.statistical_eye(flat(-0.04), none, PHASES, noise=SIGMA, jitter=0.0)
    assert swapped.margin == pytest.approx(-0.04 - 7.034 * SIGMA, abs=20e-6)


def test_shift_costs_margin_on_the_side_it_moves_to_either_way():
    for shift in (0.01, -0.01):
        eye = stateye.statistical_eye(flat(0.05), none, PHASES, noise=SIGMA, jitter=0.0, shift=shift)
        assert eye.margin == pytest.approx(0.05 - 0.01 - 7.034 * SIGMA, abs=20e-6)


def test_best_phase_is_the_better_of_two_either_way():
    for peak in (-3e-12, 3e-12):
        eye = stateye.statistical_eye(lambda phase: 0.05 - 1e9 * abs(phase - peak), none, PHASES,
                                      noise=SIGMA, jitter=0.0)
        assert eye.phase == pytest.approx(peak, abs=0.13e-12)


def test_jitter_moves_along_the_slope():
    slope = 1e9
    eye = stateye.statistical_eye(lambda phase: 0.05 + slope * phase, none, PHASES, noise=1e-6,
                                  jitter=0.5e-12)
    centre = int(np.argmin(abs(PHASES)))
    assert eye.margins[centre] == pytest.approx(0.05 - 7.034 * slope * 0.5e-12, abs=60e-6)


def test_interference_keeps_probability_and_spread():
    levels, pdf = stateye.interference([3e-3, 1.2e-3, 0.01e-3])
    assert pdf.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(pdf * levels) == pytest.approx(0.0, abs=1e-9)
    assert np.sum(pdf * levels ** 2) == pytest.approx(3e-3 ** 2 + 1.2e-3 ** 2 + 0.01e-3 ** 2, rel=1e-3)


def test_garbled_input_fails():
    with pytest.raises(stateye.EyeError):
        stateye.statistical_eye(flat(0.05), lambda phase: np.array([np.nan]), PHASES)
    with pytest.raises(stateye.EyeError):
        stateye.statistical_eye(flat(0.05), none, PHASES[:1])
