import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench" / "review"))

import r12_ser8to4 as r12  # noqa: E402


def ramps(rise, fall, period=250e-12, vdd=0.7, cycles=4, step=0.1e-12):
    """Rail-to-rail wave with linear rises and falls, high for half of each period."""
    t = np.arange(0, cycles * period, step)
    phase = t % period
    up = np.clip((phase - 20e-12) / rise, 0, 1)
    down = np.clip((phase - 20e-12 - period / 2) / fall, 0, 1)
    return t, vdd * np.where(phase < 20e-12 + period / 2, up, 1 - down)


def test_edge_times_of_unequal_edges_in_both_orders():
    for rise, fall in ((30e-12, 80e-12), (80e-12, 30e-12)):
        t, wave = ramps(rise, fall)
        edges = r12.edge_times(t, wave, 0.07, 0.63)
        assert edges.max() == pytest.approx(0.8 * max(rise, fall), rel=0.01)
        assert edges.min() == pytest.approx(0.8 * min(rise, fall), rel=0.01)


def test_edge_longer_than_one_unit_interval_is_measured():
    t, wave = ramps(100e-12, 100e-12)
    assert r12.edge_times(t, wave, 0.07, 0.63).max() == pytest.approx(80e-12, rel=0.01)


def test_a_kick_that_turns_back_is_no_edge():
    t = np.arange(0, 200e-12, 0.1e-12)
    wave = np.where((t > 50e-12) & (t < 60e-12), 0.3, 0.0)
    assert r12.edge_times(t, wave, 0.07, 0.63).size == 0


def test_rising_and_falling_crossings_are_told_apart():
    t, wave = ramps(30e-12, 30e-12, cycles=2)
    assert r12.crossings(t, wave, 0.35, 1) == pytest.approx([35e-12, 285e-12], abs=0.2e-12)
    assert r12.crossings(t, wave, 0.35, -1) == pytest.approx([160e-12, 410e-12], abs=0.2e-12)


def test_edge_times_fail_on_garbled_input():
    t, wave = ramps(30e-12, 30e-12)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        r12.edge_times(t, wave, 0.07, 0.63)
    with pytest.raises(ValueError):
        r12.edge_times(t[:-1], wave[1:-1], 0.07, 0.63)
