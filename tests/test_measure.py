import numpy as np
import pytest

from navduo import measure
from navduo.prbs import prbs

UI = 62.5e-12


def nrz(bits, ui, rise, amplitude, start=0.0, step=0.25e-12, jitter=0.0, fall=None, offset=0.0):
    """Linear-edged NRZ round offset; edge k starts at its slot boundary, moved by +jitter or -jitter as k is even or odd."""
    fall = rise if fall is None else fall
    t = np.arange(start, start + (len(bits) + 2) * ui, step)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    v = np.full(t.shape, levels[0], dtype=float)
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        edge = start + index * ui + (jitter if index % 2 == 0 else -jitter)
        length = rise if levels[index] > levels[index - 1] else fall
        ramp = np.clip((t - edge) / length, 0.0, 1.0)
        mask = t >= edge
        v[mask] = levels[index - 1] + (levels[index] - levels[index - 1]) * ramp[mask]
    tail = t >= start + len(bits) * ui
    v[tail] = levels[-1]
    return t, v + offset


def slot_grid(count, ui, start=0.0):
    return start + np.arange(count) * ui


def test_eye_height_and_width_of_clean_nrz():
    bits = prbs(7, 200)
    t, v = nrz(bits, UI, rise=20e-12, amplitude=0.05, jitter=8e-12)
    grid = slot_grid(180, UI, start=10 * UI)
    result = measure.eye(t, v, grid, bits, UI, shifts=range(0, 20), steps=125)
    assert result.height == pytest.approx(0.10, rel=0.02)
    # crossings spread over twice the jitter close the eye there
    assert result.width_ui == pytest.approx(1 - 16e-12 / UI, abs=0.02)
    assert result.centre_shift == 10
    assert result.centre_phase == pytest.approx(10e-12 + UI / 2, abs=3e-12)


def test_width_at_the_threshold_with_unequal_edges():
    # 40 ps rises cross 0 V 20 ps into the slot and 10 ps falls cross it at 5 ps,
    # so the eye at 0 V is shut for 15 ps; the widest extent at any threshold is far wider
    bits = prbs(7, 260)
    t, v = nrz(bits, UI, rise=40e-12, fall=10e-12, amplitude=0.05)
    grid = slot_grid(240, UI, start=10 * UI)
    result = measure.eye(t, v, grid, bits, UI, shifts=range(0, 20), steps=125, threshold=0.0)
    assert result.width_ui == pytest.approx(0.756, abs=0.02)
    assert result.height == pytest.approx(0.10, rel=0.02)


def test_width_follows_the_threshold():
    bits = prbs(7, 260)
    t, v = nrz(bits, UI, rise=40e-12, fall=40e-12, amplitude=0.05)
    grid = slot_grid(240, UI, start=10 * UI)
    centred = measure.eye(t, v, grid, bits, UI, range(20), steps=125, threshold=0.0)
    high = measure.eye(t, v, grid, bits, UI, range(20), steps=125, threshold=0.025)
    # at 0 V every edge crosses 20 ps in; at +25 mV rises cross at 30 ps and falls at 10 ps
    assert centred.width_ui == pytest.approx(1.0, abs=0.02)
    assert high.width_ui == pytest.approx(1 - 20e-12 / UI, abs=0.02)
    assert high.height == pytest.approx(centred.height, rel=0.01)


def test_threshold_defaults_to_the_mean():
    bits = prbs(7, 260)
    t, v = nrz(bits, UI, rise=20e-12, amplitude=0.05, offset=0.3)
    grid = slot_grid(240, UI, start=10 * UI)
    result = measure.eye(t, v, grid, bits, UI, range(20), steps=64)
    assert result.threshold == pytest.approx(0.3, abs=0.005)
    assert result.width_ui > 0.9
    shut = measure.eye(t, v, grid, bits, UI, range(20), steps=64, threshold=0.0)
    assert shut.width_ui == 0


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_height_with_unequal_worsts(offset):
    # levels of +80 and -20 mV, or +20 and -80 mV: the opening is 100 mV either way
    bits = prbs(7, 200)
    t, v = nrz(bits, UI, 20e-12, 0.05, offset=offset)
    grid = slot_grid(180, UI, start=10 * UI)
    result = measure.eye(t, v, grid, bits, UI, range(20), steps=64)
    assert result.height == pytest.approx(0.10, rel=0.02)


def test_eye_height_scales_with_amplitude():
    bits = prbs(7, 200)
    grid = slot_grid(180, UI, start=10 * UI)
    small = measure.eye(*nrz(bits, UI, 20e-12, 0.025), grid, bits, UI, range(20))
    large = measure.eye(*nrz(bits, UI, 20e-12, 0.05), grid, bits, UI, range(20))
    assert large.height == pytest.approx(2 * small.height, rel=0.02)


def test_inverted_waveform_gives_closed_eye():
    bits = prbs(7, 200)
    t, v = nrz(bits, UI, 20e-12, 0.05)
    grid = slot_grid(180, UI, start=10 * UI)
    result = measure.eye(t, -v, grid, bits, UI, shifts=[10], steps=32)
    assert result.height == pytest.approx(-0.10, rel=0.02)
    assert result.width_ui == 0
    # past the edges every bit is wrong at the one latency allowed
    assert result.errors.max() == 180


def test_eye_straddling_the_grid_boundary():
    bits = prbs(7, 200)
    t, v = nrz(bits, UI, 20e-12, 0.05, jitter=8e-12)
    grid = slot_grid(180, UI, start=10 * UI + 0.5 * UI)
    result = measure.eye(t, v, grid, bits, UI, shifts=range(0, 20), steps=125)
    assert result.width_ui == pytest.approx(1 - 16e-12 / UI, abs=0.02)
    # the eye centre lies at 10 ps past the slot crossing, a wrap of the grid
    assert result.centre_phase == pytest.approx(10e-12, abs=3e-12)


def test_isi_closes_eye_by_known_amount():
    bits = prbs(7, 200)
    t, v = nrz(bits, UI, 20e-12, 0.05)
    # first-order post-cursor of 20 % of the swing
    shift = int(round(UI / (t[1] - t[0])))
    delayed = np.concatenate([np.full(shift, v[0]), v[:-shift]])
    v2 = v - 0.2 * delayed
    grid = slot_grid(180, UI, start=10 * UI)
    result = measure.eye(t, v2, grid, bits, UI, shifts=range(0, 20), steps=125)
    assert result.height == pytest.approx(0.10 - 2 * 0.2 * 0.05, rel=0.03)


@pytest.mark.parametrize("ones, zeros, expected", [
    ([0.04, 0.01, 0.05], [-0.02, -0.06], 0.03),
    ([0.05, 0.03, 0.06], [-0.01, -0.04], 0.04),
    ([0.01, 0.02], [0.03, -0.01], -0.02),
])
def test_opening_picks_both_worsts_in_either_order(ones, zeros, expected):
    for values, bits in ((ones + zeros, [1] * len(ones) + [0] * len(zeros)),
                         (zeros[::-1] + ones[::-1], [0] * len(zeros) + [1] * len(ones))):
        assert measure.opening(values, bits) == pytest.approx(expected)


def test_opening_needs_both_bits():
    with pytest.raises(measure.MeasureError):
        measure.opening([0.1, 0.2], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.opening([0.1, 0.2, 0.3], [1, 0])


def test_align_finds_planted_errors_exactly():
    sent = prbs(31, 400, seed=0x1F2E3D4C)
    received = sent[37:37 + 300].copy()
    for index in (3, 50, 51, 299):
        received[index] ^= 1
    shift, errors = measure.align(received, sent, range(0, 80))
    assert shift == 37
    assert errors == 4


def test_align_counts_every_bit_of_an_inverted_stream():
    sent = prbs(31, 400, seed=0x1F2E3D4C)
    received = 1 - sent[37:37 + 300]
    assert measure.align(received, sent, [37]) == (37, 300)
    mostly = received.copy()
    mostly[:10] ^= 1
    assert measure.align(mostly, sent, [37]) == (37, 290)


@pytest.mark.parametrize("true_shift", [0, 79])
def test_align_picks_best_at_either_end(true_shift):
    sent = prbs(31, 400, seed=0x5A5A5)
    received = sent[true_shift:true_shift + 300]
    assert measure.align(received, sent, range(0, 80)) == (true_shift, 0)


def test_align_rejects_shift_beyond_sent():
    with pytest.raises(measure.MeasureError):
        measure.align(np.zeros(10), np.zeros(12), range(0, 5))


def test_crossings_directions():
    t = np.linspace(0, 1, 1001)
    v = np.cos(2 * np.pi * 3 * t)
    rising = measure.crossings(t, v, 0.0, +1)
    falling = measure.crossings(t, v, 0.0, -1)
    assert rising[0] == pytest.approx(3 / 12, abs=1e-3)
    assert falling[0] == pytest.approx(1 / 12, abs=1e-3)
    assert len(rising) == 3 and len(falling) == 3


def test_decisions_on_rising_edges_not_falling():
    period = 500e-12
    t = np.arange(0, 20 * period, 1e-12)
    clock = ((t % period) < period / 2).astype(float)
    data_bits = prbs(7, 21)
    # each bit is valid only round its rising edge, an alternating pattern elsewhere
    nearest = np.rint(t / period).astype(int)
    valid = np.abs(t - nearest * period) < period / 4
    filler = (np.floor(t / (period / 8)) % 2).astype(float)
    data = np.where(valid, data_bits[np.clip(nearest, 0, 20)], filler)
    rising = measure.crossings(t, clock, 0.5, +1)
    falling = measure.crossings(t, clock, 0.5, -1)
    decisions = measure.decide(t, data, rising + 5e-12, 0.5)
    late = measure.decide(t, data, falling + 5e-12, 0.5)
    assert measure.align(decisions, data_bits, range(0, 3)) == (1, 0)
    assert min(measure.align(late, data_bits, [shift])[1] for shift in range(0, 2)) >= 3


@pytest.mark.parametrize("order", [1, -1])
def test_peak_to_peak_finds_both_extremes(order):
    t = np.linspace(0, 1e-9, 101)
    v = np.full(101, 0.7)
    v[10] = 0.7 + 0.02 * order
    v[90] = 0.7 - 0.005 * order
    assert measure.peak_to_peak(t, v, 0, 1e-9) == pytest.approx(0.025)


def test_peak_to_peak_ignores_what_lies_outside_the_window():
    t = np.linspace(0, 10e-9, 1001)
    v = 0.7 + 0.004 * np.sin(2 * np.pi * 1e9 * t)
    v[t < 2e-9] -= 0.1
    assert measure.peak_to_peak(t, v, 3e-9, 9e-9) == pytest.approx(0.008, rel=0.01)


def test_energy_of_constant_power():
    t = np.linspace(0, 10e-9, 1001)
    power = np.full(t.shape, 0.0168)
    assert measure.energy(t, power, 2e-9, 6e-9) == pytest.approx(0.0168 * 4e-9)


def test_energy_of_a_ramp_between_samples():
    t = np.linspace(0, 10e-9, 11)
    power = t * 1e6
    # the window's ends fall between samples: 1e6 * (6.5^2 - 2.25^2) / 2 * 1e-18
    assert measure.energy(t, power, 2.25e-9, 6.5e-9) == pytest.approx(1e6 * (6.5e-9 ** 2 - 2.25e-9 ** 2) / 2)


@pytest.mark.parametrize("start, stop, expected", [
    (1.1e-9, 4.05e-9, (1.5e-9, 4.0e-9, 5)),
    (1.0e-9, 4.0e-9, (1.0e-9, 4.0e-9, 6)),
    (1.0e-9 + 1e-21, 4.0e-9 - 1e-21, (1.0e-9, 4.0e-9, 6)),
    (1.49e-9, 3.51e-9, (1.5e-9, 3.5e-9, 4)),
])
def test_whole_periods(start, stop, expected):
    begin, end, count = measure.whole_periods(start, stop, 0.0, 0.5e-9)
    assert (begin, end) == pytest.approx(expected[:2], abs=1e-18)
    assert count == expected[2]


def test_whole_periods_of_a_short_window_fail():
    with pytest.raises(measure.MeasureError):
        measure.whole_periods(1.1e-9, 1.4e-9, 0.0, 0.5e-9)


@pytest.mark.parametrize("bad", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 1.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(bad[0], bad[1], 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.energy(bad[0], bad[1], 0, 1)


def test_sampling_outside_window_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.sample(t, np.zeros(11), [2e-9])
