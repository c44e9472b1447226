import numpy as np
import pytest

from navduo import measure
from navduo.prbs import prbs

UI = 62.5e-12


def nrz(bits, ui, rise, amplitude, start=0.0, step=0.25e-12, jitter=0.0):
    """Linear-edged NRZ; edge k starts at its slot boundary, moved by +jitter or -jitter as k is even or odd."""
    t = np.arange(start, start + (len(bits) + 2) * ui, step)
    levels = np.where(np.asarray(bits) > 0, amplitude, -amplitude)
    v = np.full(t.shape, levels[0], dtype=float)
    for index in range(1, len(bits)):
        if levels[index] == levels[index - 1]:
            continue
        edge = start + index * ui + (jitter if index % 2 == 0 else -jitter)
        ramp = np.clip((t - edge) / rise, 0.0, 1.0)
        mask = t >= edge
        v[mask] = levels[index - 1] + (levels[index] - levels[index - 1]) * ramp[mask]
    tail = t >= start + len(bits) * ui
    v[tail] = levels[-1]
    return t, v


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
    assert result.height < 0
    assert result.width_ui == 0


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


def test_align_finds_planted_errors_exactly():
    sent = prbs(31, 400, seed=0x1F2E3D4C)
    received = sent[37:37 + 300].copy()
    for index in (3, 50, 51, 299):
        received[index] ^= 1
    shift, errors = measure.align(received, sent, range(0, 80))
    assert shift == 37
    assert errors == 4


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


def test_energy_of_constant_power():
    t = np.linspace(0, 10e-9, 1001)
    power = np.full(t.shape, 0.0168)
    assert measure.energy(t, power, 2e-9, 6e-9) == pytest.approx(0.0168 * 4e-9)


@pytest.mark.parametrize("bad", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 1.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(bad[0], bad[1], 0, 1)


def test_sampling_outside_window_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.sample(t, np.zeros(11), [2e-9])
