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


def test_repeating_levels_close_the_eye_by_their_spread():
    def positions(phase):
        return [(np.zeros(0), 0.005), (np.zeros(0), -0.005)]

    eye = stateye.statistical_eye(flat(0.05), none, PHASES, noise=0.0, jitter=0.0, ber=1e-3, positions=positions)
    assert eye.height == pytest.approx(0.09)
    assert eye.opening == pytest.approx(0.09, abs=2 * stateye.VOLTAGE_STEP)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_position_sets_the_height_either_way(order):
    places = [(np.array([0.003]), 0.005), (np.zeros(0), -0.005)][::order]
    eye = stateye.statistical_eye(flat(0.05), none, PHASES, noise=0.0, jitter=0.0, positions=lambda phase: places)
    # ones reach down to 45 mV at the second place, zeros up to -42 mV at the first
    assert eye.height == pytest.approx(0.087)
    # half of the ones lie at 45 mV and a quarter each at 52 and 58 mV, the zeros mirror them about
    # their own levels, so the tails at 1e-3 sit 45 mV and 42 mV from the threshold
    assert eye.opening == pytest.approx(0.087, abs=2 * stateye.VOLTAGE_STEP)


def test_opening_at_the_compared_bits_lies_inside_the_worst_case():
    # twelve cursors of 1 mV: a sum of -12 mV has probability 1/4096, -10 mV or less 13/4096
    cursors = np.full(12, 1e-3)
    eye = stateye.statistical_eye(flat(0.05), lambda phase: cursors, PHASES, noise=0.0, jitter=0.0,
                                  ber=stateye.compared_tail())
    assert eye.height == pytest.approx(2 * (0.05 - 0.012))
    assert eye.opening == pytest.approx(2 * (0.05 - 0.010), abs=2 * stateye.VOLTAGE_STEP)


def test_compared_tail_follows_the_lane():
    from navduo import lane

    assert stateye.COMPARED_BITS == lane.FORWARD_SENT - lane.FORWARD_LEAD
    # the lowest of 512 ones falls below this level in half of all runs
    assert (1 - stateye.compared_tail()) ** 512 == pytest.approx(0.5)
    assert stateye.compared_tail(2048) < stateye.compared_tail() < stateye.compared_tail(512)


def test_extra_sum_joins_the_spread():
    levels, cdf = stateye.spread([3e-3], 1e-3, stateye.interference([1.2e-3]))
    direct_levels, direct = stateye.spread([3e-3, 1.2e-3], 1e-3)
    assert np.interp(direct_levels, levels, cdf) == pytest.approx(direct, abs=1e-9)


def test_empty_or_garbled_positions_fail():
    with pytest.raises(stateye.EyeError):
        stateye.statistical_eye(flat(0.05), none, PHASES, positions=lambda phase: [])
    with pytest.raises(stateye.EyeError):
        stateye.statistical_eye(flat(0.05), none, PHASES, positions=lambda phase: [(np.zeros(0), np.nan)])


def test_equal_positions_weigh_as_one():
    places = [(np.zeros(0), 0.0)] * 4
    eye = stateye.statistical_eye(flat(0.05), none, PHASES, noise=SIGMA, jitter=0.0, positions=lambda phase: places)
    assert eye.margin == pytest.approx(0.05 - 7.034 * SIGMA, abs=20e-6)


def q(x):
    return stats.norm.sf(x)


def test_rate_of_a_flat_eye_is_the_gaussian_tail():
    eye = stateye.statistical_eye(flat(0.01), none, PHASES, noise=0.002, jitter=0.0)
    assert eye.rates[10] == pytest.approx(q(5), rel=0.05)
    isi = stateye.statistical_eye(flat(0.01), lambda phase: np.array([0.002]), PHASES, noise=0.002, jitter=0.0)
    assert isi.rates[10] == pytest.approx((q(4) + q(6)) / 2, rel=0.05)
    inverted = stateye.statistical_eye(flat(-0.01), none, PHASES, noise=0.002, jitter=0.0)
    assert inverted.rates[10] == pytest.approx(1 - q(5), rel=1e-6)


def test_rate_counts_ones_and_zeros_of_a_shifted_eye():
    for shift in (0.002, -0.002):
        eye = stateye.statistical_eye(flat(0.01), none, PHASES, noise=0.002, jitter=0.0, shift=shift)
        assert eye.rates[10] == pytest.approx((q(4) + q(6)) / 2, rel=0.05)


class TriangleLink:
    """A pulse of 40 mV peak at 100 ps, rising over 10 ps and falling over 5 ps, and no crosstalk."""

    def __init__(self, rise=10e-12, fall=5e-12):
        from navduo.model import pulses

        self.phi_delay = 25e-12
        self.step = pulses.STEP
        times = np.arange(pulses.POINTS) * pulses.STEP
        self.pulse = np.interp(times, [100e-12 - rise, 100e-12, 100e-12 + fall], [0.0, 0.04, 0.0])
        self.quiet = np.zeros(pulses.POINTS)

    def forward(self, post_taps):
        return self.pulse

    def fext(self, neighbour):
        return self.quiet

    def back_leak(self):
        return self.quiet

    def neighbour_supply(self, neighbour):
        return self.quiet

    def periodic(self, times, phi_delay):
        return np.zeros(np.size(times))


@pytest.mark.parametrize("rise, fall", [(10e-12, 5e-12), (5e-12, 10e-12)])
def test_bathtub_of_a_triangle_pulse(rise, fall):
    # half the pulse is the cursor, 20 mV at the peak with slopes of 20 mV over rise and fall; on a
    # slope k the jitter adds k sigma_j to the noise, so each edge sits where 20 mV less k times
    # the distance reaches 7.034 times the two together
    link = TriangleLink(rise, fall)
    best = stateye.forward(link, 2, noise=1e-3, jitter=0.5e-12, heights=False).phase
    phases, rates = stateye.forward_bathtub(link, 2, best, noise=1e-3, jitter=0.5e-12)
    left, right = stateye.eye_edges(phases, rates, best)
    slopes = 0.02 / rise, 0.02 / fall
    reaches = [(0.02 - 7.034 * np.hypot(1e-3, slope * 0.5e-12)) / slope for slope in slopes]
    assert left == pytest.approx(100e-12 - reaches[0], abs=0.03e-12)
    assert right == pytest.approx(100e-12 + reaches[1], abs=0.03e-12)
    assert rates.max() == pytest.approx(0.5, abs=1e-6)

    # two picoseconds before the peak the cursor is 20 mV less twice the rising slope; the jitter
    # weights on the 0.25 ps phase grid add step^2 / 12 to its variance, which costs up to 25 %
    slope = slopes[0]
    expected = q((0.02 - slope * 2e-12) / np.hypot(1e-3, slope * 0.5e-12))
    assert np.exp(np.interp(98e-12, phases, np.log(rates))) == pytest.approx(expected, rel=0.3)


def test_eye_edges_of_known_rates():
    phases = np.arange(9.0)
    rates = np.array([0.5, 1e-6, 1e-14, 1e-20, 1e-20, 1e-20, 1e-13, 1e-4, 0.5])
    # 1e-12 lies 6/8 of the way from 1e-6 to 1e-14 in log(rate), and 1/9 from 1e-13 to 1e-4
    left, right = stateye.eye_edges(phases, rates, 4.0)
    assert left == pytest.approx(1.75)
    assert right == pytest.approx(6 + 1 / 9)
    mirrored = stateye.eye_edges(-phases[::-1], rates[::-1], -4.0)
    assert mirrored == pytest.approx((-right, -left))


def test_eye_edges_of_a_closed_eye_meet():
    assert stateye.eye_edges(np.arange(5.0), np.full(5, 1e-3), 2.0) == (2.0, 2.0)


def test_eye_edges_fail_on_garbled_or_short_rates():
    phases = np.arange(5.0)
    with pytest.raises(stateye.EyeError):
        stateye.eye_edges(phases, np.array([0.5, 1e-20, np.nan, 1e-20, 0.5]), 1.0)
    with pytest.raises(stateye.EyeError):
        stateye.eye_edges(phases, np.array([0.5, 1e-20, -1e-20, 1e-20, 0.5]), 1.0)
    with pytest.raises(stateye.EyeError):
        stateye.eye_edges(phases, np.array([1e-20, 1e-20, 1e-20, 1e-20, 0.5]), 2.0)
    with pytest.raises(stateye.EyeError):
        stateye.eye_edges(phases, np.full(4, 0.5), 2.0)
