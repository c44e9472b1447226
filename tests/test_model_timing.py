import json
import types

import numpy as np
import pytest

from navduo import blockrun, lane, spicerun
from navduo.model import blocks, link as link_module, pulses, stateye
from navduo.model.link import PARAMS_DIR, LinkModel

CORNER = types.SimpleNamespace(name="tt", vdd=0.7)


def bench_returning(monkeypatch, figures):
    seen = {}

    def fake_run(path, directory, corner, params=None, raw=False, required=(), wireload=1.0):
        seen.update(path=path, params=params)
        return dict(figures), None

    monkeypatch.setattr(blockrun, "run", fake_run)
    return seen


# delay from the ckbuf4g bench

def test_delay_is_phi0_after_the_start_of_the_lane_clock_edge(monkeypatch, tmp_path):
    seen = bench_returning(monkeypatch, {"phi0_rise": 1.0753e-9, "phi0_fall": 1.14e-9})
    delay = blocks.phi_delay(CORNER, tmp_path)["phi_delay_ps"]
    # the fourth window's source crosses mid-rise at 300 + 3 x 250 ps, and its ramp began 7.5 ps earlier
    assert delay == pytest.approx(1075.3 - 1050 + 7.5)
    assert seen["path"].name == "ckbuf4g.sp"
    assert float(seen["params"]["edge"]) == pytest.approx(lane.CLOCK_EDGE)
    assert int(seen["params"]["cycle"]) == blocks.PHI_CYCLE


@pytest.mark.parametrize("figures", [{"phi0_fall": 1.1e-9}, {"phi0_rise": 1.04e-9}, {"phi0_rise": 1.2e-9}])
def test_missing_or_implausible_phi0_fails(monkeypatch, tmp_path, figures):
    bench_returning(monkeypatch, figures)
    with pytest.raises(spicerun.SimulationError):
        blocks.phi_delay(CORNER, tmp_path)


def test_clock_group_carries_the_delay(monkeypatch, tmp_path):
    bench_returning(monkeypatch, {"phi0_rise": 1.08e-9})
    monkeypatch.setattr(blocks, "slicer_clock", lambda *args, **kwargs: {"slicer_clock_delay_ps": 60.0})
    found = blocks.measure_group("clock", CORNER, tmp_path)
    assert found["phi_delay_ps"] == pytest.approx(37.5)
    assert found["slicer_clock_delay_ps"] == 60.0


@pytest.fixture(scope="module")
def tt_params():
    return json.loads((PARAMS_DIR / "tt.json").read_text())


def test_link_reads_the_delay_from_its_parameters(tt_params):
    assert not hasattr(link_module, "PHI_DELAY")
    early = pulses.Link(dict(tt_params, phi_delay_ps=20.0))
    late = pulses.Link(dict(tt_params, phi_delay_ps=40.0))
    assert (early.phi_delay, late.phi_delay) == pytest.approx((20e-12, 40e-12))

    # the echo cursors of the logic's model move with the delay
    clock = float(tt_params["slicer_clock_delay_ps"]) * 1e-12
    echo = early.echo(16, 2)
    for link in (early, late):
        model = LinkModel(link, tt_params)
        lags = np.arange(link_module.ECHO_SPAN_UI) * pulses.UI + clock - link.phi_delay - 8 * pulses.UI
        assert model.echo_cursors[16] == pytest.approx(stateye.sample(echo, pulses.STEP, lags), abs=1e-9)


@pytest.mark.parametrize("value", [None, "n/a", [30.0, 31.0], 0.0, 70.0])
def test_missing_or_garbled_delay_fails(tt_params, value):
    params = dict(tt_params)
    if value is None:
        del params["phi_delay_ps"]
    else:
        params["phi_delay_ps"] = value
    with pytest.raises(pulses.ParameterError):
        pulses.Link(params)


def test_every_corner_carries_a_measured_delay():
    delays = {corner: json.loads((PARAMS_DIR / f"{corner}.json").read_text())["phi_delay_ps"]
              for corner in ("tt", "ss", "ff")}
    assert delays["ff"] < delays["tt"] < delays["ss"]


# neighbours' alignment

class CrosstalkLink:
    """A 40 mV triangle at 100 ps, and one neighbour with a narrow FEXT of 4 mV per symbol."""

    def __init__(self, fext_peak):
        self.phi_delay = 25e-12
        times = np.arange(pulses.POINTS) * pulses.STEP
        self.pulse = np.interp(times, [90e-12, 100e-12, 105e-12], [0.0, 0.04, 0.0])
        corners = fext_peak + np.array([-3.5e-12, -1e-12, 1e-12, 3.5e-12])
        self.crosstalk = np.interp(times, corners, [0.0, 0.004, 0.004, 0.0])
        self.quiet = np.zeros(pulses.POINTS)

    def forward(self, post_taps):
        return self.pulse

    def fext(self, neighbour):
        return self.crosstalk if neighbour == 1 else self.quiet

    def back_leak(self):
        return self.quiet

    def neighbour_supply(self, neighbour):
        return self.quiet

    def periodic(self, times, phi_delay):
        return np.zeros(np.size(times))


def aligned_at(step):
    """FEXT peak that lands on the sample at 99.75 ps once the neighbours move step sixteenths of a UI."""
    shift = step * pulses.UI / stateye.ALIGNMENT_STEPS
    return 99.75e-12 + 25e-12 - pulses.NEIGHBOUR_LAUNCH - shift + pulses.UI


@pytest.mark.parametrize("step", [3, 11])
def test_worst_alignment_puts_the_crosstalk_on_the_peak(step):
    link = CrosstalkLink(aligned_at(step))
    opening, shift = stateye.worst_alignment(link, 2)
    # the coarse phases fall on 99.75 ps, where the cursor is 19.5 mV and the FEXT takes 4 mV off each side
    assert shift == pytest.approx(step * pulses.UI / stateye.ALIGNMENT_STEPS)
    assert opening == pytest.approx(2 * (0.0195 - 0.004), abs=2 * stateye.VOLTAGE_STEP)
    clear = stateye.forward_opening(link, 2, shift + pulses.UI / 2).opening
    assert clear == pytest.approx(2 * 0.0195, abs=2 * stateye.VOLTAGE_STEP)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_alignment_takes_the_smallest_opening_either_way(monkeypatch, order):
    values = iter([0.08, 0.05, 0.07, 0.06][::order])
    monkeypatch.setattr(stateye, "forward_opening", lambda *args: types.SimpleNamespace(opening=next(values)))
    opening, shift = stateye.worst_alignment(None, 2, steps=4)
    assert opening == 0.05
    assert shift == pytest.approx((1 if order == 1 else 2) * pulses.UI / 4)


def test_alignment_sweep_needs_steps():
    with pytest.raises(stateye.EyeError):
        stateye.worst_alignment(CrosstalkLink(100e-12), 2, steps=1)
