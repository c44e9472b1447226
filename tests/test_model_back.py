import numpy as np
import pytest

from navduo import lane, measure
from navduo.model import pulses, stateye

UI_POINTS = int(round(pulses.UI / pulses.STEP))
BEST_CODE = 10


def held(level, points):
    """A wave at level from time zero for the given number of samples, zero elsewhere."""
    wave = np.zeros(pulses.POINTS)
    wave[:points] = level
    return wave


class BackLink:
    """A back-channel bit of 20 mV flat over its 500 ps, an echo of twelve equal cursors that is
    smallest at BEST_CODE and grows faster above it than below, and NEXT of one cursor."""

    def __init__(self, echo_mv=1.0, next_mv=0.0):
        self.phi_delay = 25e-12
        self.back_wave = held(0.02, 8 * UI_POINTS)
        self.next_wave = held(next_mv * 1e-3, UI_POINTS)
        self.echo_mv = echo_mv

    def back(self):
        return self.back_wave

    def next(self):
        return self.next_wave

    def echo(self, code, post_taps):
        growth = 0.5 * (code - BEST_CODE) if code > BEST_CODE else 0.25 * (BEST_CODE - code)
        return held(self.echo_mv * 1e-3 * (1 + growth), 12 * UI_POINTS)


def test_twelve_echo_cursors_at_the_compared_bits_tail():
    found = stateye.back(BackLink(), 60e-12, 2)
    assert found["hyb_code"] == BEST_CODE
    # all twelve cursors against a one reach -12 mV; the 64 ones of 128 compared bits reach the
    # level that 1.08 % of them pass, and 79 of 4096 patterns lie at -8 mV or lower
    assert found["height"] == pytest.approx(2 * (0.02 - 0.012), abs=1e-9)
    assert found["opening"] == pytest.approx(2 * (0.02 - 0.008), abs=2 * stateye.VOLTAGE_STEP)
    assert found["sampled"] == pytest.approx(found["opening"], abs=2 * stateye.VOLTAGE_STEP)
    assert found["echo_vpp"] == pytest.approx(0.024, abs=1e-9)


def test_both_neighbours_add_their_next():
    found = stateye.back(BackLink(echo_mv=0.0, next_mv=2.0), 60e-12, 2)
    assert found["height"] == pytest.approx(2 * (0.02 - 0.004), abs=1e-9)
    assert found["opening"] == pytest.approx(2 * (0.02 - 0.004), abs=2 * stateye.VOLTAGE_STEP)


def test_best_instant_lies_between_the_slicer_clock_phases():
    link = BackLink(echo_mv=0.0)
    # full height only from 270 to 290 ps, which no phase_sel instant (60 ps + k UI) reaches
    link.back_wave[:8 * UI_POINTS] = 0.01
    link.back_wave[540:581] = 0.02
    found = stateye.back(link, 60e-12, 2)
    assert found["opening"] == pytest.approx(0.04, abs=2 * stateye.VOLTAGE_STEP)
    assert 270e-12 <= found["instant"] <= 290e-12
    assert found["sampled"] == pytest.approx(0.02, abs=2 * stateye.VOLTAGE_STEP)


def test_compared_back_bits_follow_the_lane():
    assert stateye.BACK_COMPARED_BITS == 128
    assert (1 - stateye.compared_tail(stateye.BACK_COMPARED_BITS)) ** 64 == pytest.approx(0.5)


def test_error_takes_the_lane_figure_as_denominator():
    assert lane.error_pct(38.2, 66.4) == pytest.approx(28.2 / 66.4 * 100)
    assert lane.error_pct(85.7, 75.9) == pytest.approx(9.8 / 75.9 * 100)
    assert lane.error_pct(66.4, 38.2) != pytest.approx(lane.error_pct(38.2, 66.4))


@pytest.mark.parametrize("lane_value", [0.0, -5.0, float("nan")])
def test_error_against_a_closed_lane_eye_fails(lane_value):
    with pytest.raises(measure.MeasureError):
        lane.error_pct(40.0, lane_value)
