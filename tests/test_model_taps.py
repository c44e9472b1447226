import json

import numpy as np
import pytest

from navduo import model
from navduo.model import pulses, taps
from navduo.model.link import PARAMS_DIR, LinkModel
from navduo.model.taps import adapted_tap, tap_figures, window_figure


def test_known_figure():
    # 30 mV + 25 mV = 55 mV, 27.5 steps, rounded down
    assert window_figure([1, 1, 0, 0], [0.030, 0.041, -0.025, -0.050]) == 27


def test_worst_of_each_level_in_both_orders():
    assert window_figure([1, 1, 0, 0], [0.041, 0.030, -0.050, -0.025]) == 27
    assert window_figure([0, 1, 0, 1], [-0.050, 0.041, -0.025, 0.030]) == 27
    # the zeros' worst is the highest zero, not the lowest
    assert window_figure([1, 0, 0], [0.030, -0.010, -0.060]) == 20


def test_a_one_below_threshold_counts_against_the_figure():
    assert window_figure([1, 1, 0], [-0.004, 0.050, -0.030]) == 13
    assert window_figure([1, 0, 0], [0.040, 0.006, -0.030]) == 17


def test_exact_steps_and_clipping():
    assert window_figure([1, 0], [0.027, -0.027]) == 27
    assert window_figure([1, 0], [0.0269, -0.027]) == 26
    assert window_figure([1, 0], [-0.010, -0.020]) == 5
    assert window_figure([1, 0], [-0.010, 0.020]) == 0
    assert window_figure([1, 0], [0.300, -0.300]) == 255
    assert window_figure([1, 0], [0.255, -0.255]) == 255
    assert window_figure([1, 0], [0.254, -0.254]) == 254


def test_bits_and_samples_from_arrays():
    bits = np.array([1, 0] * 256, dtype=np.uint8)
    samples = np.where(bits == 1, 0.040, -0.030)
    samples[7] = -0.020
    assert window_figure(bits, samples) == 30


@pytest.mark.parametrize("bits, samples", [
    ([1, 1, 1], [0.01, 0.02, 0.03]),
    ([0, 0], [-0.01, -0.02]),
    ([], []),
    ([1, 0], [0.01]),
    ([1, 0, 2], [0.01, -0.01, 0.01]),
    ([1, 0], [0.01, float("nan")]),
    ([1, 0], [float("inf"), -0.01]),
    ([1, 0], ["x", -0.01]),
    ([1.0, 0.0], [0.01, -0.01]),
    ([[1, 0]], [[0.01, -0.01]]),
    (None, None),
])
def test_garbled_windows_fail(bits, samples):
    with pytest.raises(ValueError):
        window_figure(bits, samples)


def test_best_tap_in_both_orders():
    assert adapted_tap([30, 31, 28, 35, 33, 20, 10], 2) == 3
    assert adapted_tap([10, 20, 33, 28, 35, 31, 30], 2) == 4
    assert adapted_tap([35, 20, 28, 20, 20, 20, 20], 2) == 0
    assert adapted_tap([20, 20, 28, 20, 20, 20, 35], 2) == 6


def test_ties_go_to_the_lower_tap():
    assert adapted_tap([30, 35, 28, 35, 30, 20, 10], 2) == 1
    assert adapted_tap({6: 35, 5: 35, 2: 28, 1: 20}, 2) == 5


def test_a_gain_of_two_steps_is_needed():
    assert adapted_tap([27, 29, 28, 30, 29, 20, 10], 2) == 3
    assert adapted_tap([27, 29, 28, 29.75, 29, 20, 10], 2) == 2
    assert adapted_tap([27, 29, 28.25, 30.2499, 29, 20, 10], 2) == 2
    assert adapted_tap([29, 30.5, 28.75, 30.75, 20, 20, 20], 2) == 3
    assert adapted_tap([20, 20, 20, 28.75, 29, 30.5, 30.75], 3) == 6
    # the register value stays when it is the best
    assert adapted_tap([30, 31, 40, 39, 29, 20, 10], 2) == 2


def test_means_that_cannot_be_weighed_fail():
    with pytest.raises(ValueError):
        adapted_tap([30, 31], 2)
    with pytest.raises(ValueError):
        adapted_tap([30, float("nan"), 28], 2)


@pytest.fixture(scope="module")
def figures():
    return tap_figures(LinkModel.load("tt"), taps=(2, 6), windows=8, seed=3)


def test_tap_figures_at_tt(figures):
    assert set(figures) == {2, 6}
    for found in figures.values():
        assert len(found.figures) == 8
        assert found.mean_mv == pytest.approx(2 * found.mean)
        assert found.spread_mv == pytest.approx(2 * found.spread)
        assert 0 < found.spread < 5
    # the register tap opens the far end's eye to about 75 mV at tt, tap 6 nearly shuts it
    assert 30 < figures[2].mean < 45
    assert figures[6].mean < figures[2].mean - 10


def test_tap_figures_repeat_with_their_seed(figures):
    again = tap_figures(LinkModel.load("tt"), taps=(2,), windows=8, seed=3)
    assert np.array_equal(again[2].figures, figures[2].figures)
    with pytest.raises(ValueError):
        tap_figures(LinkModel.load("tt"), taps=(2,), windows=1)


def test_spread_of_known_figures():
    found = taps.TapFigures(np.array([10, 12, 14]))
    assert found.mean == 12
    assert found.spread == pytest.approx(2.0)
    assert found.mean_mv == pytest.approx(24.0)
    assert found.spread_mv == pytest.approx(4.0)


def test_bench_figures_of_the_adaptation():
    params = json.loads((PARAMS_DIR / "tt.json").read_text())
    by_taps = {tap: 0.030 + 0.001 * tap for tap in range(7)}
    found = model.adapted_figures(pulses.Link(params), params, 2, by_taps)
    assert found["post_taps_adapted"] == 2
    assert found["forward_margin_adapted_mv"] == pytest.approx(32.0)
    for tap in range(7):
        assert found[f"tap_figure_spread_mv_{tap}"] > 0
    # the register tap's far-end eye is the widest at tt, tap 6 the narrowest
    means = [found[f"tap_figure_mean_mv_{tap}"] for tap in range(7)]
    assert max(means) == means[2]
    assert min(means) == means[6]
