import json

import numpy as np
import pytest

from navduo.model import pulses
from navduo.model.link import PARAMS_DIR


def trapezoid_samples(times, width, edge):
    rise = np.clip(times / edge, 0, 1)
    fall = np.clip((times - width) / edge, 0, 1)
    return rise - fall


def test_samples_come_back_from_their_spectrum():
    step, start = 1e-12, -50e-12
    times = start + np.arange(400) * step
    values = trapezoid_samples(times, 62.5e-12, 20e-12)
    wave = pulses.waveform(pulses.sampled_spectrum(values, step, start))
    back = np.interp(times, pulses.times()[:pulses.POINTS // 2], wave[:pulses.POINTS // 2])
    early = pulses.times()[pulses.POINTS // 2:]
    assert np.max(abs(back[times >= 0] - values[times >= 0])) < 1e-6
    assert np.interp(-30e-12, early, wave[pulses.POINTS // 2:]) == pytest.approx(0, abs=1e-6)


def test_trapezoid_spectrum_matches_its_samples():
    times = np.arange(pulses.POINTS // 8) * pulses.STEP
    samples = np.zeros(pulses.POINTS)
    samples[:times.size] = 2e-3 * trapezoid_samples(times, 500e-12, 60e-12)
    freq = pulses.frequencies()[:2000]
    numeric = np.fft.rfft(samples)[:2000] * pulses.STEP
    assert np.max(abs(pulses.trapezoid(freq, 2e-3, 500e-12, 60e-12) - numeric)) < 1e-3 * 2e-3 * 500e-12


def test_measured_transfer_interpolates_magnitude_and_phase():
    points = np.linspace(1e8, 4e10, 200)
    value = 2 * np.exp(-2j * np.pi * points * 300e-12)
    params = {"network_freq_hz": points, "x_re": value.real, "x_im": value.imag}
    freq = np.array([5e7, 3.3333e9, 5e10])
    result = pulses.measured(params, "x", freq)
    assert result[0] == pytest.approx(value[0])
    assert result[1] == pytest.approx(2 * np.exp(-2j * np.pi * 3.3333e9 * 300e-12), rel=1e-3)
    assert result[2] == 0


@pytest.mark.parametrize("change", ["missing", "short", "zero", "text"])
def test_garbled_transfer_fails(change):
    points = np.linspace(1e8, 4e10, 20)
    params = {"network_freq_hz": list(points), "x_re": list(np.ones(20)), "x_im": list(np.zeros(20))}
    if change == "missing":
        del params["x_im"]
    elif change == "short":
        params["x_re"] = params["x_re"][:-1]
    elif change == "zero":
        params["x_re"][3] = 0.0
    else:
        params["x_re"][3] = "n/a"
    with pytest.raises(pulses.ParameterError):
        pulses.measured(params, "x", np.array([1e9]))


@pytest.fixture(scope="module")
def tt():
    params = json.loads((PARAMS_DIR / "tt.json").read_text())
    return params, pulses.Link(params)


def test_chain_matches_the_ladder_in_the_driver_bench(tt):
    params, link = tt
    # the bench pulsed its main multiplexer with the post tails holding bench_post_cells segments
    cells = pulses.SEGMENTS - params["bench_post_cells"]
    wave = pulses.waveform(link.full(cells * link.driver_main * link.outgoing[:, 2, 0]))
    bench = np.array(params["bench_far_end_mv"]) * 1e-3
    times = -params["pulse_lead_ps"] * 1e-12 + np.arange(bench.size) * params["bench_far_end_step_ps"] * 1e-12
    model = np.interp(times, pulses.times()[:pulses.POINTS // 2], wave[:pulses.POINTS // 2])
    assert model.max() == pytest.approx(bench.max(), rel=0.04)
    # the ladder's 24 sections lag the distributed line near 30 GHz, which shows on the fast edges
    assert np.max(abs(model - bench)) < 0.05 * bench.max()
    assert np.argmax(model) == pytest.approx(np.argmax(bench), abs=3)


def test_post_tap_subtracts_one_ui_later(tt):
    _, link = tt
    plain, tapped = link.forward(0), link.forward(2)
    peak = int(np.argmax(plain[:pulses.POINTS // 2]))
    later = peak + int(round(pulses.UI / pulses.STEP))
    assert tapped[peak] < plain[peak]
    assert tapped[later] < plain[later] - 0.5 * (plain[peak] - tapped[peak])


def test_echo_changes_sign_across_the_hybrid_codes(tt):
    _, link = tt
    low, high = link.echo(0, 0), link.echo(31, 0)
    assert low.max() > 5 * abs(low.min())
    assert -high.min() > 5 * high.max()
    with pytest.raises(pulses.ParameterError):
        link.echo(32, 0)
