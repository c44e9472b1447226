import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import lpf_response  # noqa: E402
from lpf_response import ResponseError  # noqa: E402

CLOCK = 2e9
RESOLUTION = 50e6
TONES = np.array([0.1e9, 0.3e9, 0.5e9, 0.7e9, 0.9e9, 1.2e9, 1.4e9, 1.6e9, 1.8e9, 2.25e9, 2.65e9, 3.05e9,
                  7.95e9, 8.15e9])


def model(freq, dc=2.0, f0=1.2e9, q=0.7, pole=7e9):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return dc / (1 + s / (q * w0) + (s / w0) ** 2) / (1 + s / (2 * np.pi * pole))


def tone_waves(gain, start=10e-9, length=20e-9, ripple=5e-3, step=0.5e-12):
    time = np.arange(0, start + length + step, step)
    phases = np.linspace(0.3, 5.9, TONES.size)
    inputs = sum(1e-3 * np.sin(2 * np.pi * f * time + p) for f, p in zip(TONES, phases))
    output = sum(1e-3 * abs(g) * np.sin(2 * np.pi * f * time + p + np.angle(g))
                 for f, p, g in zip(TONES, phases, gain))
    # clock ripple that the window must reject
    output = output + ripple * sum(np.sin(2 * np.pi * k * CLOCK * time + k) / k for k in range(1, 6))
    return time, output, inputs


def test_tones_of_the_bench_pass():
    lpf_response.check_tones(TONES, CLOCK, RESOLUTION)


@pytest.mark.parametrize("tones", [[0.1e9, 1.9e9], [1.9e9, 0.1e9], [0.3e9, 2.3e9], [1e9], [2e9], [0.125e9]])
def test_folding_or_off_grid_tones_fail(tones):
    with pytest.raises(ResponseError):
        lpf_response.check_tones(tones, CLOCK, RESOLUTION)


def test_tone_gains_recover_a_known_filter():
    expected = model(TONES)
    time, output, inputs = tone_waves(expected)
    measured = lpf_response.tone_gains(time, output, inputs, TONES, 10e-9, 20e-9)
    assert np.allclose(abs(measured), abs(expected), rtol=2e-3)
    assert np.allclose(np.angle(measured / expected), 0, atol=2e-3)


def test_inverted_output_reads_as_inverted():
    expected = model(TONES)
    time, output, inputs = tone_waves(expected)
    measured = lpf_response.tone_gains(time, -output, inputs, TONES, 10e-9, 20e-9)
    assert np.allclose(np.angle(-measured / expected), 0, atol=2e-3)


def test_window_of_partial_periods_fails():
    time, output, inputs = tone_waves(model(TONES))
    with pytest.raises(ResponseError):
        lpf_response.tone_gains(time, output, inputs, TONES, 10e-9, 19e-9)


def test_window_outside_the_run_fails():
    time, output, inputs = tone_waves(model(TONES))
    with pytest.raises(ResponseError):
        lpf_response.tone_gains(time, output, inputs, TONES, 20e-9, 20e-9)


def test_missing_tone_fails():
    time, output, inputs = tone_waves(model(TONES))
    extra = np.append(TONES, 4.05e9)
    with pytest.raises(ResponseError):
        lpf_response.tone_gains(time, output, inputs, extra, 10e-9, 20e-9)


def test_garbled_waveforms_fail():
    time, output, inputs = tone_waves(model(TONES))
    broken = output.copy()
    broken[100] = np.nan
    with pytest.raises(ResponseError):
        lpf_response.tone_gains(time, broken, inputs, TONES, 10e-9, 20e-9)
    with pytest.raises(ResponseError):
        lpf_response.tone_gains(time[:-1], output, inputs, TONES, 10e-9, 20e-9)
    with pytest.raises(ResponseError):
        lpf_response.tone_gains(time[::-1], output, inputs, TONES, 10e-9, 20e-9)


@pytest.mark.parametrize("dc, f0, q", [(2.0, 1.2e9, 0.7), (1.0, 1.2e9, 0.7), (2.0, 0.6e9, 0.7), (2.0, 1.2e9, 1.2)])
def test_biquad_fit_finds_gain_f0_and_q(dc, f0, q):
    found = lpf_response.biquad_fit(TONES, model(TONES, dc, f0, q))
    assert found == pytest.approx((dc, f0, q), rel=0.01)


def test_biquad_fit_with_too_few_tones_fails():
    with pytest.raises(ResponseError):
        lpf_response.biquad_fit(TONES[:3], model(TONES[:3]))


def test_gain_between_follows_a_power_law_in_either_order():
    freqs = np.array([7.95e9, 8.15e9])
    gains = 3.0 * (freqs / 8e9) ** -2
    assert lpf_response.gain_between(freqs, gains, 8e9) == pytest.approx(3.0, rel=1e-9)
    assert lpf_response.gain_between(freqs[::-1], gains[::-1], 8e9) == pytest.approx(3.0, rel=1e-9)


def test_gain_between_needs_tones_on_both_sides():
    with pytest.raises(ResponseError):
        lpf_response.gain_between([7.95e9, 7.99e9], [1.0, 1.0], 8e9)


def test_difference_measures_peak_and_rms_in_either_order():
    time = np.linspace(0, 10e-9, 4001)
    base = 0.1 * np.sin(2 * np.pi * 1e9 * time)
    other = base + 2e-3 * np.sin(2 * np.pi * 0.5e9 * time)
    for first, second in ((base, other), (other, base)):
        peak, rms = lpf_response.difference(time, first, time, second, 2e-9, 10e-9)
        assert peak == pytest.approx(2e-3, rel=1e-3)
        assert rms == pytest.approx(2e-3 / np.sqrt(2), rel=1e-2)


def test_difference_outside_or_garbled_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ResponseError):
        lpf_response.difference(time, time, time, time, 2e-9, 11e-9)
    with pytest.raises(ResponseError):
        lpf_response.difference(time, time[:-1], time, time, 2e-9, 8e-9)


def test_decisions_read_the_level_before_each_rising_edge():
    step = 1e-12
    time = np.arange(0, 5e-9, step)
    clock = np.where(np.mod(time, 500e-12) < 250e-12, 0.7, 0.0)
    clock[time < 100e-12] = 0.0
    # the output changes 100 ps after each rising edge, to the next bit
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 1, 1])
    index = np.clip(((time - 100e-12) // 500e-12).astype(int), 0, bits.size - 1)
    output = np.where(bits[index] == 1, 0.7, 0.0)
    found = lpf_response.decisions(time, output, clock, 0.35, 0.3e-9, 4.9e-9)
    assert found.tolist() == [bool(b) for b in bits[:found.size]]
    assert found.size == 9


def test_decisions_without_clock_fail():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(ResponseError):
        lpf_response.decisions(time, time * 0, time * 0, 0.35, 0, 5e-9)
