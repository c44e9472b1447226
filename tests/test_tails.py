import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import tails  # noqa: E402

PERIOD = 250e-12


def square(low, high, edge, periods=6, start=0.0, step=0.5e-12):
    """Two UI high, two UI low, linear edges of the given length starting at each half period."""
    t = np.arange(start, start + periods * PERIOD + step, step)
    phase = (t - start) % PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    level = np.where(phase < PERIOD / 2, rise, 1 - fall)
    return t, low + (high - low) * level


def test_cycle_mean_of_a_pulse_train():
    t = np.arange(0, 8 * PERIOD, 0.1e-12)
    # one quarter of each cycle at 1 mA, as one pulse-switched segment
    wave = np.where((t % PERIOD) < PERIOD / 4, 1e-3, 0.0)
    assert tails.cycle_mean(t, wave, PERIOD, PERIOD, 6) == pytest.approx(0.25e-3, rel=0.01)


def test_cycle_mean_fails_outside_the_run():
    t = np.linspace(0, 4 * PERIOD, 1001)
    with pytest.raises(tails.MeasureError):
        tails.cycle_mean(t, np.ones_like(t), PERIOD, PERIOD, 4)
    with pytest.raises(tails.MeasureError):
        tails.cycle_mean(t, np.ones_like(t), -PERIOD, PERIOD, 2)


def test_cycle_mean_fails_on_garbled_input():
    t = np.linspace(0, 4 * PERIOD, 1001)
    wave = np.ones_like(t)
    wave[500] = np.nan
    with pytest.raises(tails.MeasureError):
        tails.cycle_mean(t, wave, 0, PERIOD, 2)
    with pytest.raises(tails.MeasureError):
        tails.cycle_mean(t, wave[:-3], 0, PERIOD, 2)


def test_swing_of_a_square_wave_with_slow_edges():
    t, wave = square(0.5, 0.7, edge=30e-12)
    assert tails.swing(t, wave, PERIOD, PERIOD, 4) == pytest.approx(0.2, rel=0.01)


def test_swing_is_the_same_for_the_inverted_wave():
    t, wave = square(0.7, 0.5, edge=20e-12)
    assert tails.swing(t, wave, PERIOD, PERIOD, 4) == pytest.approx(0.2, rel=0.01)


def test_swing_fails_when_the_run_is_short():
    t, wave = square(0.5, 0.7, edge=20e-12, periods=3)
    with pytest.raises(tails.MeasureError):
        tails.swing(t, wave, PERIOD, PERIOD, 4)
    with pytest.raises(tails.MeasureError):
        tails.swing(t, wave * np.inf, 0, PERIOD, 2)


def test_worst_error_in_both_orders():
    design = {"first": 1.0, "second": 2.0}
    worst, name = tails.worst_error_pct({"first": 1.03, "second": 1.92}, design)
    assert (worst, name) == (pytest.approx(4.0), "second")
    worst, name = tails.worst_error_pct({"first": 0.96, "second": 2.06}, design)
    assert (worst, name) == (pytest.approx(4.0), "first")


def test_worst_error_counts_a_high_tail():
    worst, name = tails.worst_error_pct({"only": 1.08}, {"only": 1.0})
    assert (worst, name) == (pytest.approx(8.0), "only")


def test_worst_error_fails_on_missing_or_garbled_tails():
    with pytest.raises(tails.MeasureError):
        tails.worst_error_pct({"first": 1.0}, {"first": 1.0, "second": 1.0})
    with pytest.raises(tails.MeasureError):
        tails.worst_error_pct({"first": float("nan")}, {"first": 1.0})
    with pytest.raises(tails.MeasureError):
        tails.worst_error_pct({}, {})


def test_design_current_follows_vref_and_resistors():
    assert tails.design_current(1e-3, 0.3605, 1.15) == pytest.approx(1e-3 * 1.03 / 1.15)
    assert tails.design_current(1e-3, 0.35, 0.85) == pytest.approx(1e-3 / 0.85)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 40e-9, 40001)
    tau = 3e-9
    wave = np.where(t < 2e-9, 0.0, 1e-3 * (1 - np.exp(-(t - 2e-9) / tau)))
    assert tails.settling_time(t, wave, 1e-3, 0.02, 2e-9) == pytest.approx(tau * np.log(50), rel=0.01)


def test_settling_time_of_an_overshoot_counts_the_last_excursion():
    t = np.linspace(0, 20e-9, 20001)
    wave = np.full_like(t, 1e-3)
    wave[(t > 5e-9) & (t < 6e-9)] = 1.1e-3
    assert tails.settling_time(t, wave, 1e-3, 0.02, 1e-9) == pytest.approx(5e-9, rel=0.01)


def test_settling_time_fails_when_never_settled_or_garbled():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(tails.MeasureError):
        tails.settling_time(t, np.zeros_like(t), 1e-3, 0.02, 1e-9)
    with pytest.raises(tails.MeasureError):
        tails.settling_time(t, np.full_like(t, 1e-3), 0.0, 0.02, 1e-9)
    with pytest.raises(tails.MeasureError):
        tails.settling_time(t, np.full_like(t, np.nan), 1e-3, 0.02, 1e-9)


def test_headroom_of_a_saturated_and_a_triode_device():
    assert tails.headroom(0.42, 0.22, 0.09) == pytest.approx(0.11)
    assert tails.headroom(0.278, 0.209, 0.093) == pytest.approx(-0.024)
    # a saturation voltage read with the pmos sign counts the same
    assert tails.headroom(0.42, 0.22, -0.09) == pytest.approx(0.11)


def test_headroom_fails_on_garbled_input():
    with pytest.raises(tails.MeasureError):
        tails.headroom(float("nan"), 0.2, 0.09)


def test_common_mode_error_keeps_its_sign():
    assert tails.common_mode_error(0.43, 0.418, 0.439) == pytest.approx(-0.015)
    assert tails.common_mode_error(0.418, 0.43, 0.439) == pytest.approx(-0.015)
    assert tails.common_mode_error(0.47, 0.46, 0.46) == pytest.approx(0.005)


def test_common_mode_error_fails_without_a_reference():
    with pytest.raises(tails.MeasureError):
        tails.common_mode_error(0.43, 0.43, 0.0)
    with pytest.raises(tails.MeasureError):
        tails.common_mode_error(0.43, float("inf"), 0.44)


def test_op_value_fails_on_a_missing_vector():
    class Plot(dict):
        pass

    plot = Plot({"v(rep)": np.array([0.46])})
    assert tails.op_value(plot, "v(rep)") == pytest.approx(0.46)
    with pytest.raises(tails.MeasureError):
        tails.op_value(plot, "v(xlpf.ref)")
