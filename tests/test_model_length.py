import json

import numpy as np
import pytest

from navduo.model import channel, pulses
from navduo.model.link import PARAMS_DIR

THRU = (channel.PORTS.index("f_dq"), channel.PORTS.index("n_dq"))
NEXT = (channel.PORTS.index("n_dq"), channel.PORTS.index("n_nb1"))
PULSE_WIDTH = 62.5e-12
PULSE_EDGE = 15e-12


def db(value):
    return 20 * np.log10(abs(value))


def test_the_default_length_is_the_ladders():
    assert channel.LENGTH_MM == channel.generator.LENGTH_MM == 12.0
    assert channel.fit() is channel.fit(12.0) is channel.fit(length_mm=12)
    assert channel.fit().delay == channel.DELAY
    freq = np.array([1e9, 8e9])
    pad = np.full(freq.size, 1 / 50.0)
    assert np.array_equal(channel.impedances(freq, pad), channel.impedances(freq, pad, 12.0))


@pytest.mark.parametrize("length_mm", [6.0, 18.0])
def test_fit_at_other_lengths(length_mm):
    fit = channel.fit(length_mm)
    assert fit.rms_error < 0.005
    assert fit.delay == pytest.approx(channel.DELAY * length_mm / 12.0)
    # the line's loss scales with its length, the saturated NEXT barely moves
    s = fit.s(np.array([8e9]))[0]
    assert db(s[THRU]) == pytest.approx(-5.0 * length_mm / 12.0, abs=0.3)
    assert db(s[NEXT]) == pytest.approx(-30.0, abs=3.5)


@pytest.mark.parametrize("length_mm", [6.0, 18.0])
def test_fitted_pulse_matches_an_fft_of_s21(length_mm):
    step = 100e6
    freq = np.arange(0, 100e9 + step / 2, step)
    s21 = channel.sparameters(freq, length_mm)[:, 3, 0]
    count = int(round(1 / step / pulses.STEP))
    references = []
    for top in (pulses.BAND, freq[-1]):
        spectrum = np.zeros(count // 2 + 1, dtype=complex)
        spectrum[:freq.size] = np.where(freq <= top, s21, 0) * pulses.trapezoid(freq, 0.5, PULSE_WIDTH, PULSE_EDGE)
        references.append(np.fft.irfft(spectrum, n=count)[:4000] / pulses.STEP)
    cut, whole = references

    grid = pulses.frequencies()
    band = grid <= pulses.BAND
    fitted = np.zeros(grid.size, dtype=complex)
    fitted[band] = channel.fit(length_mm).s(grid[band])[:, THRU[0], THRU[1]] * pulses.trapezoid(
        grid[band], 0.5, PULSE_WIDTH, PULSE_EDGE)
    model = pulses.waveform(fitted)[:4000]

    # the fit within its band, then the band's own cut, which the short line feels most
    peak = whole.max()
    assert np.max(abs(model - cut)) < 0.005 * peak
    assert model.max() == pytest.approx(peak, rel=0.03)
    assert np.max(abs(model - whole)) < 0.035 * peak
    assert np.argmax(model) * pulses.STEP == pytest.approx(channel.line_delay(length_mm) + 40e-12, abs=20e-12)


def test_bad_lengths_fail():
    for length_mm in (0.0, -6.0, float("nan")):
        with pytest.raises(ValueError):
            channel.fit(length_mm)


@pytest.fixture(scope="module")
def params():
    return json.loads((PARAMS_DIR / "tt.json").read_text())


def test_link_at_the_default_length_is_unchanged(params):
    here = pulses.Link(params)
    again = pulses.Link(params, length_mm=12.0)
    assert np.array_equal(here.forward(2), again.forward(2))
    assert np.array_equal(here.line_ratio(here.freq), np.ones(here.freq.size))


def test_forward_pulse_moves_with_the_line(params):
    peaks = {}
    for length_mm in (6.0, 12.0, 18.0):
        pulse = pulses.Link(params, length_mm=length_mm).forward(2)
        peaks[length_mm] = (np.argmax(pulse[:pulse.size // 2]) * pulses.STEP, pulse.max())
    shift = channel.line_delay(6.0)
    assert peaks[12.0][0] - peaks[6.0][0] == pytest.approx(shift, abs=6e-12)
    assert peaks[18.0][0] - peaks[12.0][0] == pytest.approx(shift, abs=6e-12)
    assert peaks[6.0][1] > peaks[12.0][1] > peaks[18.0][1]


def test_bounce_follows_the_line(params):
    # at 12 mm the ratio is one; elsewhere it is the data line's own change, late at 18 mm
    link = pulses.Link(params, length_mm=18.0)
    freq = np.array([1e9, 4e9])
    ratio = link.line_ratio(freq)
    assert abs(ratio[0]) == pytest.approx(10 ** ((db(channel.fit(18.0).s(freq)[0][THRU])
                                                  - db(channel.fit().s(freq)[0][THRU])) / 20), rel=0.1)
    delay = -np.angle(ratio[0]) / (2 * np.pi * freq[0])
    assert delay == pytest.approx(channel.line_delay(6.0), rel=0.25)
    assert np.array_equal(pulses.Link(params).line_ratio(freq), np.ones(2))
