import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("slicer_offset", ROOT / "bench" / "slicer_offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


so = load_bench()


def linear(offset, slope):
    return lambda code: offset + slope * code


@pytest.mark.parametrize("slope, sign", [(2e-3, 1), (-2e-3, -1)])
def test_trim_prints_magnitudes_and_its_sign(slope, sign):
    threshold = linear(5e-3, slope)
    trim = so.trim_summary(threshold(0), threshold(31), threshold(-31))
    assert trim["step"] == pytest.approx(2e-3)
    assert trim["sign"] == sign
    assert trim["range"] == pytest.approx(62e-3)


def test_trim_range_is_the_shorter_side_in_either_order():
    assert so.trim_summary(5e-3, 60e-3, -40e-3)["range"] == pytest.approx(45e-3)
    assert so.trim_summary(-5e-3, 40e-3, -60e-3)["range"] == pytest.approx(45e-3)
    assert so.trim_summary(5e-3, -40e-3, 60e-3)["range"] == pytest.approx(45e-3)
    assert so.trim_summary(-5e-3, -60e-3, 40e-3)["range"] == pytest.approx(45e-3)


@pytest.mark.parametrize("untrimmed, top, bottom", [
    (1e-3, 1e-3, 1e-3),
    (70e-3, 60e-3, -60e-3),
    (-70e-3, -60e-3, 60e-3),
    (float("nan"), 60e-3, -60e-3),
])
def test_trim_that_cannot_reach_zero_fails(untrimmed, top, bottom):
    with pytest.raises(so.SimulationError):
        so.trim_summary(untrimmed, top, bottom)


@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_best_code_lands_on_the_threshold_nearest_zero_for_either_sign(slope):
    # the step shrinks towards the ends, so the linear guess falls short
    def threshold(code):
        return 13.3e-3 + slope * code * (1 - abs(code) / 80)

    trim = so.trim_summary(threshold(0), threshold(31), threshold(-31))
    best = so.best_code(threshold, threshold(0), trim["step"], trim["sign"])
    expected = min(range(-31, 32), key=lambda code: abs(threshold(code)))
    assert best == expected
    assert best * slope < 0


def test_deck_params_describe_the_staircase():
    levels = -6e-3 + 1e-3 * np.arange(13)
    params = so.deck_params(-5, levels, 0.5)
    assert params["code"] == -5
    assert float(params["lo"]) == pytest.approx(-6e-3)
    assert float(params["step"]) == pytest.approx(1e-3)
    assert params["levels"] == 13
    assert params["warmup"] == so.WARMUP_CYCLES
    deck = so.DECK.read_text()
    for name in params:
        assert f"\n.param {name}=" in deck


@pytest.mark.parametrize("levels", [[0.0], [1e-3, 0.0], [0.0, 1e-3, 3e-3], list(np.arange(30) * 1e-3)])
def test_deck_params_reject_a_staircase_the_deck_cannot_hold(levels):
    with pytest.raises(so.SimulationError):
        so.deck_params(0, levels, 0.5)
