import types

import numpy as np
import pytest
from scipy import optimize, stats

from navduo import figures, lane, spicerun
from navduo.model import pulses, stateye, wake

UI = pulses.UI
NOISE = stateye.NOISE
Q = stats.norm.isf(stateye.BER)
START = 100e-12
# a 0.1 mV tip in the middle of the flat top pins the best phase there, away from the edges
TIP = 0.1e-3


class KnownLink:
    """A flat-topped forward pulse, an optional post-cursor and repeating levels, no crosstalk.

    The pulse rises over 20 ps from START, stays flat for 40 ps and falls over 20 ps, so a
    sample anywhere on the flat top sees no other bit. The post-cursor is the same shape one UI
    later. periodic() returns level in the UI of the first of eight positions and zero in the
    other seven.
    """

    def __init__(self, peak=0.1, post=0.0, level=0.0):
        times = np.arange(pulses.POINTS) * pulses.STEP

        def trapezoid(first, height):
            return np.interp(times, first + np.array([0, 20e-12, 60e-12, 80e-12]), [0.0, height, height, 0.0])

        self.pulse = trapezoid(START, peak) + trapezoid(START + UI, post)
        self.pulse += np.interp(times, START + np.array([30e-12, 40e-12, 50e-12]), [0.0, TIP, 0.0])
        self.level = level
        self.phi_delay = 25e-12
        self.quiet = np.zeros(pulses.POINTS)

    def forward(self, post_taps):
        return self.pulse

    def fext(self, neighbour):
        return self.quiet

    def back_leak(self):
        return self.quiet

    def neighbour_supply(self, neighbour):
        return self.quiet

    def periodic(self, times, phi_delay):
        first = START + 40e-12 - UI / 2
        slot = np.floor((np.asarray(times, dtype=float) - first) / UI).astype(int) % stateye.POSITIONS
        return np.where(slot == 0, self.level, 0.0)


def short_sums(monkeypatch):
    # the known pulse has nothing past one UI, so fewer zero cursors leave every figure as it is
    monkeypatch.setattr(stateye, "POST_CURSORS", 4)
    monkeypatch.setattr(stateye, "BACK_CURSORS", 2)


def contour(levels, noise=NOISE, ber=stateye.BER):
    """Voltage at which equally likely Gaussian levels reach ber in their lower tail."""
    levels = np.asarray(levels, dtype=float)

    def tail(voltage):
        return np.log(np.mean(stats.norm.cdf((voltage - levels) / noise))) - np.log(ber)

    return optimize.brentq(tail, levels.min() - 20 * noise, levels.max())


def position_levels(level):
    share = np.zeros(stateye.POSITIONS)
    share[0] = level
    return share - share.mean()


# forward margin

def test_margin_of_a_lone_pulse(monkeypatch):
    # half the 100 mV pulse is the cursor, less 7.03 sigma of noise; the jitter stays on the flat top
    short_sums(monkeypatch)
    eye = stateye.forward(KnownLink(), 2)
    assert eye.margin == pytest.approx(0.05 + TIP / 2 - Q * NOISE, abs=20e-6)
    assert eye.phase == pytest.approx(START + 40e-12, abs=2e-12)
    assert eye.opening == pytest.approx(2 * (0.05 + TIP / 2), abs=2 * stateye.VOLTAGE_STEP)
    # the quiet eye's 1 ps grid lands 0.25 ps off the tip
    assert eye.height == pytest.approx(0.1 + TIP, abs=TIP / 2)


def test_margin_with_a_post_cursor(monkeypatch):
    short_sums(monkeypatch)
    eye = stateye.forward(KnownLink(post=0.02), 2)
    # half the ones lie at the cursor less 10 mV, so their tail reaches 2e-12 there
    main = 0.05 + TIP / 2
    expected = contour([main - 0.01, main + 0.01])
    assert expected == pytest.approx(main - 0.01 - 6.94 * NOISE, abs=10e-6)
    assert eye.margin == pytest.approx(expected, abs=20e-6)
    assert eye.opening == pytest.approx(2 * (main - 0.01), abs=2 * stateye.VOLTAGE_STEP)
    assert eye.height == pytest.approx(2 * (main - 0.01), abs=TIP / 2)


def test_margin_follows_the_noise(monkeypatch):
    short_sums(monkeypatch)
    noisy = stateye.forward(KnownLink(), 2, noise=2e-3, heights=False)
    assert noisy.margin == pytest.approx(0.05 + TIP / 2 - 2 * Q * NOISE, abs=40e-6)


@pytest.mark.parametrize("level", [0.016, -0.016])
def test_repeating_level_costs_its_worst_position_either_way(monkeypatch, level):
    # ones and zeros see the levels mirrored, so the position 7/8 of the level away from the mean
    # sets the margin whichever sign it has, at the tail of that one position in eight
    short_sums(monkeypatch)
    eye = stateye.forward(KnownLink(level=level), 2, heights=False)
    main = 0.05 + TIP / 2
    expected = min(contour(main + position_levels(level)), contour(main - position_levels(level)))
    assert expected == pytest.approx(main - 0.014 - 6.74 * NOISE, abs=0.1e-3)
    assert eye.margin == pytest.approx(expected, abs=30e-6)


def test_garbled_pulse_fails(monkeypatch):
    short_sums(monkeypatch)
    link = KnownLink()
    link.pulse[link.pulse > 0.05] = np.nan
    with pytest.raises(stateye.EyeError):
        stateye.forward(link, 2, heights=False)


# wake

def margin_at_share(share, level, sign=1.0):
    """Known margin at a share of the final current, the whole settled signal scaled by it.

    The ones stay where they were and the zeros rise by twice (1 - share) times the cursor.
    """
    main = 0.05 + TIP / 2
    levels = share * position_levels(level)
    shift = sign * (1 - share) * main
    return min(contour(share * main + shift + levels), contour(share * main - shift - levels))


@pytest.mark.parametrize("share", [0.8, 1.3])
def test_wake_margin_at_a_short_and_a_long_current(monkeypatch, share):
    short_sums(monkeypatch)
    link = KnownLink(level=0.016)
    main_cursor, other_cursors, isi_cursors, positions, _ = stateye.forward_cursors(link, 2)
    settled = types.SimpleNamespace(phase=START + 40e-12)
    margin = wake.margin_at((main_cursor, other_cursors, isi_cursors, positions), settled, share,
                            NOISE, stateye.JITTER)
    assert margin == pytest.approx(margin_at_share(share, 0.016), abs=30e-6)
    # the repeating level is lopsided, so a shift of the other sign gives another margin
    assert abs(margin_at_share(share, 0.016, sign=-1.0) - margin) > 5e-3


def test_wake_window_of_a_known_link(monkeypatch):
    short_sums(monkeypatch)
    # jitter would only slow the bisection, because every phase it reaches lies on the flat top
    window, settled = wake.current_window(KnownLink(level=0.016), 2, jitter=0.0)
    low = optimize.brentq(lambda share: margin_at_share(share, 0.016), 0.5, 1.0)
    resolution = (1 - wake.LOWEST_SHARE) / 2 ** wake.BISECTIONS
    assert low <= window[0] <= low + resolution + 1e-3
    assert window[1] == wake.HIGHEST_SHARE
    assert settled.margin == pytest.approx(margin_at_share(1.0, 0.016), abs=30e-6)


# agreement with the lane

LANE_FIGURES = {
    "forward_errors": 0, "forward_bits": 1024, "forward_eye_mv": 80.0, "forward_eye_ui": 0.75,
    "back_errors": 0, "back_bits": 128, "back_eye_mv": 66.0, "back_eye_ui": 0.85, "back_sample_mv": 66.0,
    "ripple_mvpp": 18.0, "bounce_mvpp": 160.0, "bounce_vss_mvpp": 158.0, "bounce_drv_mvpp": 160.0,
    "energy_pj": 0.9, "energy_slice_pj": 0.8, "energy_farend_driver_pj": 0.02, "energy_bits": 1016,
}

MODEL_FIGURES = {
    "forward_margin_mv": 31.0, "wake_words": 5, "model_forward_eye_mv": 90.0,
    "model_forward_eye_worst_mv": 60.0, "model_back_eye_mv": 40.0, "wake_settled": 1,
    "wake_share_low": 0.71, "wake_share_high": 1.84, "forward_phase_ps": 127.5, "post_taps": 2,
    "best_post_taps": 3, "best_forward_margin_mv": 32.7, "post_taps_adapted": 2, "hyb_code": 16, "phase_sel": 7,
    "echo_vpp_mv": 12.8, "echo_lag_ui": 9, "slicer_step_mv": -2.3, "slicer_offset_mv": 0.0,
}


def run_lane(monkeypatch, tmp_path, model_figures):
    codes = {"post": 2, "hyb": 16, "ofs": 0, "sel": 1}
    monkeypatch.setattr(spicerun, "Corner", lambda: types.SimpleNamespace(dir=tmp_path, name="tt", vdd=0.7))
    monkeypatch.setattr(lane, "trained_codes", lambda corner, post_taps, wireload=1.0: (dict(codes), model_figures))
    monkeypatch.setattr(spicerun, "run", lambda *args, **kwargs: [])
    monkeypatch.setattr(lane.Lane, "deck", lambda self: "")
    monkeypatch.setattr(lane.Lane, "measure", lambda self, plots: dict(LANE_FIGURES))
    return lane.main([])


@pytest.mark.parametrize("model_eye, worst_eye", [(90.0, 60.0), (70.0, 100.0)])
def test_agreement_is_the_model_eye_against_the_lane_eye(monkeypatch, capsys, tmp_path, model_eye, worst_eye):
    # 10 mV on the lane's 80 mV is 12.5 %, with the model's eye above the lane's and below it
    model_figures = dict(MODEL_FIGURES, model_forward_eye_mv=model_eye, model_forward_eye_worst_mv=worst_eye)
    assert run_lane(monkeypatch, tmp_path, model_figures) == 0
    found = figures.read(capsys.readouterr().out, ["model_eye_error_pct", "model_forward_eye_mv"])
    assert found["model_eye_error_pct"] == pytest.approx(12.5, abs=1e-3)
    assert found["model_forward_eye_mv"] == pytest.approx(model_eye)


def test_agreement_without_the_model_eye_fails(monkeypatch, tmp_path):
    model_figures = {name: value for name, value in MODEL_FIGURES.items() if name != "model_forward_eye_mv"}
    try:
        status = run_lane(monkeypatch, tmp_path, model_figures)
    except KeyError:
        status = None
    assert status != 0
