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


def test_linear_transfer_follows_a_sign_change():
    points = np.linspace(1e8, 4e10, 200)
    value = (points - 2e10) / 1e10 + 0.5j
    params = {"axis_hz": points, "x_re": value.real, "x_im": value.imag}
    freq = np.array([5e7, 2.01e10, 5e10])
    result = pulses.linear(params, "x", freq, "axis_hz")
    assert result[0] == pytest.approx(value[0])
    assert result[1] == pytest.approx(0.01 + 0.5j, abs=1e-9)
    assert result[2] == 0


@pytest.mark.parametrize("change", ["missing", "short", "text", "nan"])
def test_garbled_linear_transfer_fails(change):
    points = list(np.linspace(1e8, 4e10, 20))
    params = {"axis_hz": points, "x_re": list(np.ones(20)), "x_im": list(np.zeros(20))}
    if change == "missing":
        del params["x_re"]
    elif change == "short":
        params["x_im"] = params["x_im"][:-1]
    elif change == "text":
        params["x_im"][2] = "n/a"
    else:
        params["x_re"][2] = float("nan")
    with pytest.raises(pulses.ParameterError):
        pulses.linear(params, "x", np.array([1e9]), "axis_hz")


def test_spectrum_at_any_frequency_matches_the_grid():
    step, start = 1e-12, -50e-12
    values = trapezoid_samples(start + np.arange(400) * step, 62.5e-12, 20e-12)
    grid = pulses.sampled_spectrum(values, step, start)
    index = np.array([3, 300, 2000])
    direct = pulses.spectrum_at(values, step, start, pulses.frequencies()[index])
    assert np.max(abs(direct - grid[index])) < 1e-3 * abs(grid[0])


def with_bounce(params, **ohms):
    """A copy of params whose far-end bounce is a flat resistance per lane current, zero elsewhere."""
    changed = dict(params)
    points = [1e7, 1e9, 2e10, 4e10]
    changed["supply_freq_hz"] = points
    for name in pulses.SUPPLY_SOURCES:
        changed[f"bounce_{name}_ohm_re"] = [ohms.get(name, 0.0)] * len(points)
        changed[f"bounce_{name}_ohm_im"] = [0.0] * len(points)
    return changed


def test_forward_pulse_needs_the_supply_network(tt):
    params, _ = tt
    bare = {key: value for key, value in params.items() if key != "supply_freq_hz"}
    link = pulses.Link(bare)
    assert link.echo(16, 2).size == pulses.POINTS
    with pytest.raises(pulses.ParameterError):
        link.forward(2)


@pytest.mark.parametrize("ohm", [2.0, -2.0])
def test_rail_share_adds_the_driver_current_times_its_transfer(tt, ohm):
    params, _ = tt
    plain = pulses.Link(with_bounce(params)).forward(0)
    bounced = pulses.Link(with_bounce(params, dq=ohm)).forward(0)
    current = pulses.waveform(pulses.Link(params).full(pulses.Link(params).driver_current(0)))
    peak = int(np.argmax(current[:pulses.POINTS // 2]))
    assert bounced[peak] - plain[peak] == pytest.approx(ohm * current[peak], rel=0.01)


def band_limited(values, step):
    """One period of a waveform with the model's raised-cosine roll-off from 30 to 40 ghz."""
    spectrum = np.fft.rfft(values - values.mean())
    freq = np.fft.rfftfreq(values.size, step)
    spectrum *= 0.5 - 0.5 * np.cos(np.pi * np.clip((40e9 - freq) / 10e9, 0, 1))
    return np.fft.irfft(spectrum, n=values.size)


def test_spikes_repeat_every_2_ui_ahead_of_the_window(tt):
    params, _ = tt
    link = pulses.Link(with_bounce(params, supply1=1.0))
    times = np.arange(500) * 0.5e-12
    wave = link.periodic(times, 25e-12)
    # 10 mA triangles of 25 ps base, 2 UI apart, peaking 12.5 ps after their start at -25 ps
    peaks = times[np.argsort(wave)[-2:]]
    assert sorted(np.mod(peaks, 2 * pulses.UI)) == pytest.approx([112.5e-12, 112.5e-12], abs=1.5e-12)
    # the mean over a period is zero, and a triangle train's average is 10 mA x 12.5 / 125
    assert wave.mean() == pytest.approx(0, abs=1e-6)
    spikes = 10e-3 * np.clip(1 - abs(np.mod(times + 25e-12, 2 * pulses.UI) - 12.5e-12) / 12.5e-12, 0, None)
    expected = band_limited(spikes, 0.5e-12)
    assert np.max(abs(wave - expected)) < 0.02 * np.max(abs(expected))


def test_forwarded_clock_is_eight_segments_high_for_two_ui(tt):
    params, link = tt
    link = pulses.Link(with_bounce(params, ck=1.0))
    times = np.arange(500) * 0.5e-12
    wave = link.periodic(times, 25e-12)
    step = params["pulse_step_ps"] * 1e-12
    segment = np.array(params["driver_main_pulse_ma"]) * 1e-3
    start = -params["pulse_lead_ps"] * 1e-12
    # the same pattern summed in time over enough periods to settle; the held tail adds a constant
    pattern = np.zeros(times.size)
    for window in range(-40, 40):
        if window % 4 in (0, 1):
            pattern += np.interp(times - window * pulses.UI, start + np.arange(segment.size) * step, segment,
                                 left=0, right=segment[-1])
    expected = band_limited(8 * pattern, 0.5e-12)
    assert np.max(abs(wave - expected)) < 0.02 * np.ptp(expected)
