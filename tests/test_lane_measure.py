import types

import numpy as np
import pytest

from navduo import lane as lane_module
from navduo import measure, rawfile

UI = lane_module.UI
START = lane_module.START
PERIOD = lane_module.CLOCK_PERIOD

# the slicer clock lags its source by this, and samples 150 ps into each back-channel bit
SLICER_DELAY = 25e-12
BACK_LEAD = 150e-12


def nrz(t, bits, first, period, high, low, rise, fall=None):
    """Level of bit k from first + k * period, with linear rising and falling edges."""
    fall = rise if fall is None else fall
    bits = np.asarray(bits)
    position = (t - first) / period
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    level = np.where(bits[index] > 0, high, low)
    previous = np.where(bits[np.clip(index - 1, 0, len(bits) - 1)] > 0, high, low)
    edge = np.where(level > previous, rise, fall)
    ramp = np.clip((position - np.floor(position)) * period / edge, 0, 1)
    return previous + (level - previous) * ramp


def synthetic_plot(bench, forward_flips=(), back_flips=(), forward_offset=0.0, invert_forward=False,
                   back_rise=200e-12, back_fall=50e-12, invert_slicer_input=False, invert_slicer_output=False,
                   common_mode=0.0, neighbour_current=0.01, farend_drive=1.0, slicer_clock=True,
                   vss_swing=0.02, rail_swing=0.008, rail_tracking=1.0):
    t = np.arange(0, bench.stop + 5e-12, 0.5e-12)

    # forward: 30 ps rises and 10 ps falls, so the eye at mid level is shut 10 ps of the ui
    delay = 4.3 * UI
    forward_first = START + lane_module.WORD_UI * UI + delay
    sent = bench.forward.copy()
    for bit in forward_flips:
        sent[bit] ^= 1
    forward = nrz(t, sent, forward_first, UI, 0.05, -0.05, 30e-12, 10e-12)
    if invert_forward:
        forward = -forward
    forward = forward + forward_offset
    # forwarded clock edges fall on data edges, every two ui
    clock = nrz(t, np.arange(4000) % 2, forward_first, 2 * UI, 0.05, -0.05, 15e-12)

    # back channel at the slicer input, and the slicer's clock and output
    edges = START + bench.codes["sel"] * UI + SLICER_DELAY + PERIOD * np.arange(int(bench.stop / PERIOD))
    back_first = edges[0] - BACK_LEAD
    back = nrz(t, bench.back, back_first, lane_module.BACK_UI, 0.045, -0.045, back_rise, back_fall)
    if invert_slicer_input:
        back = -back
    ck_slicer = np.zeros(t.shape)
    if slicer_clock:
        # 10 ps edges that cross mid level at the sampling instants
        ck_slicer = nrz(t, np.arange(2 * edges.size) % 2 == 0, edges[0] - 5e-12, PERIOD / 2, 0.7, 0.0, 10e-12)
        ck_slicer[t < edges[0] - 5e-12] = 0.0
    # the logic's clock, phase 0 with 10 ps edges crossing mid level 20 ps after its source
    ck2g_dig = nrz(t, np.arange(2 * edges.size + 4) % 2 == 0, START + 15e-12, PERIOD / 2, 0.7, 0.0, 10e-12)
    ck2g_dig[t < START + 15e-12] = 0.0
    decisions = (np.interp(edges, t, back) > 0).astype(int)
    for index in back_flips:
        decisions[index] ^= 1
    if invert_slicer_output:
        decisions = 1 - decisions
    bc_dec = nrz(t, decisions, edges[0] + 30e-12, PERIOD, 0.7, 0.0, 10e-12)
    disturbance = common_mode * nrz(t, bench.forward, START, UI / 2, 1.0, -1.0, 10e-12)
    # the back channel is shut before and after the compared window, which no back-channel figure may see
    back = np.where((t < START + 100 * UI) | (t > bench.stop - 14 * UI), 0.0, back)

    # far end: the back-channel driver and the termination current that follows it
    drive = farend_drive * nrz(t, bench.back, START + lane_module.BACK_OFFSET, lane_module.BACK_UI, 0.0, 2.0, 60e-12)
    quiet = 0.01 + 0.5 * drive * lane_module.FAREND_DRIVE_GAIN + 1e-3 * np.sin(2 * np.pi * 4e9 * t)

    # both rails move with vss, start-up droop and current before the window
    vss = 0.03 + vss_swing / 2 * np.sin(2 * np.pi * 300e6 * t)
    rail = 0.72 + rail_tracking * (vss - 0.03) + rail_swing / 2 * np.sin(2 * np.pi * 460e6 * t)
    rail[t < 0.8 * START] -= 0.08
    word_phase = np.mod(t - START, PERIOD)
    pulse = 0.04 * np.clip(np.minimum(word_phase, 110e-12 - word_phase) / 10e-12, 0, 1)
    dig_current = 0.01 + pulse
    dig_current[t < 0.5 * START] += 1.0

    vectors = {
        "time": t,
        "v(fe_hyb)": forward,
        "v(fe_ck)": clock,
        "v(fe_quiet)": np.full(t.shape, 0.7),
        "v(fe_drive)": drive,
        "v(bc_dec)": bc_dec,
        "v(xslice.lpf_p)": 0.5 + disturbance + back / 2,
        "v(xslice.lpf_n)": 0.5 + disturbance - back / 2,
        "v(xslice.ck_slicer)": ck_slicer,
        "v(ck2g_dig)": ck2g_dig,
        "v(vdd_drv)": rail,
        "v(vdd_dig)": vss + 0.7,
        "v(vss)": vss,
        "i(vsense_drv)": np.full(t.shape, 0.02),
        "i(vsense_dig)": dig_current,
        "i(vquiet)": -quiet,
        "i(vnbquiet)": np.full(t.shape, -neighbour_current),
    }
    names = list(vectors)
    return rawfile.Plot("transient", names, np.column_stack([vectors[name] for name in names]))


@pytest.fixture
def bench():
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    return lane_module.Lane(corner, dict(lane_module.CODES, sel=4), forward_sent=480)


# 0.69 V x 20 mA and 0.7 V x (10 mA + 40 mA for 100 ps of every 500 ps) into the slice,
# 0.7 V x 10 mA at the far end besides the back-channel driver, 16 Gb/s
SLICE_PJ = (0.69 * 0.02 + 0.7 * (0.01 + 0.04 * 100e-12 / PERIOD)) / 16e9 * 1e12
TERMINATION_PJ = 0.7 * 0.01 / 16e9 * 1e12
DRIVER_PJ = 0.7 * 0.5 * 1e-3 / 16e9 * 1e12


def test_clean_lane_has_no_errors_and_known_eyes(bench):
    figures = bench.measure([synthetic_plot(bench)])
    assert figures["forward_errors"] == 0
    assert figures["forward_bits"] == 480 - lane_module.FORWARD_LEAD
    assert figures["forward_eye_mv"] == pytest.approx(100, rel=0.02)
    assert figures["forward_eye_ui"] == pytest.approx(1 - 10e-12 / UI, abs=0.02)
    assert figures["back_errors"] == 0
    assert figures["back_bits"] >= 38
    assert figures["back_eye_mv"] == pytest.approx(90, rel=0.02)
    # 200 ps rises cross 0 V at 100 ps and 50 ps falls at 25 ps of the 500 ps bit
    assert figures["back_eye_ui"] == pytest.approx(0.85, abs=0.02)
    # at 150 ps into a bit a rising edge has reached +22.5 mV and a falling one -45 mV
    assert figures["back_sample_mv"] == pytest.approx(67.5, rel=0.02)
    assert figures["ripple_mvpp"] == pytest.approx(8, rel=0.02)
    assert figures["energy_slice_pj"] == pytest.approx(SLICE_PJ, rel=0.002)
    assert figures["energy_pj"] == pytest.approx(SLICE_PJ + TERMINATION_PJ, rel=0.002)
    assert figures["energy_farend_driver_pj"] == pytest.approx(DRIVER_PJ, rel=0.25)
    assert figures["energy_bits"] % lane_module.WORD_UI == 0


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_forward_height_with_unequal_worsts(bench, offset):
    figures = bench.measure([synthetic_plot(bench, forward_offset=offset)])
    assert figures["forward_eye_mv"] == pytest.approx(100, rel=0.02)
    assert figures["forward_eye_ui"] == pytest.approx(1 - 10e-12 / UI, abs=0.02)
    assert figures["forward_errors"] == 0


def test_back_sample_with_the_slow_edge_falling(bench):
    figures = bench.measure([synthetic_plot(bench, back_rise=50e-12, back_fall=200e-12)])
    assert figures["back_sample_mv"] == pytest.approx(67.5, rel=0.02)
    assert figures["back_eye_mv"] == pytest.approx(90, rel=0.02)
    assert figures["back_eye_ui"] == pytest.approx(0.85, abs=0.02)


def test_planted_errors_are_counted_exactly(bench):
    forward_flips = [200, 230, 231, 400]
    figures = bench.measure([synthetic_plot(bench, forward_flips=forward_flips, back_flips=[30, 35])])
    assert figures["forward_errors"] == 4
    assert figures["back_errors"] == 2


def test_inverted_forward_channel_is_closed_and_counted(bench):
    figures = bench.measure([synthetic_plot(bench, invert_forward=True)])
    assert figures["forward_eye_mv"] == pytest.approx(-100, rel=0.05)
    assert figures["forward_eye_ui"] == 0
    assert figures["forward_errors"] > figures["forward_bits"] / 3


def test_inverted_slicer_output_fails_every_bit(bench):
    figures = bench.measure([synthetic_plot(bench, invert_slicer_output=True)])
    assert figures["back_errors"] == figures["back_bits"]
    assert figures["back_eye_mv"] == pytest.approx(90, rel=0.02)


def test_inverted_slicer_input_gives_closed_back_eye(bench):
    figures = bench.measure([synthetic_plot(bench, invert_slicer_input=True)])
    assert figures["back_eye_mv"] == pytest.approx(-90, rel=0.05)
    assert figures["back_eye_ui"] == 0
    assert figures["back_sample_mv"] < -60


def test_common_mode_leaves_the_back_channel_alone(bench):
    clean = bench.measure([synthetic_plot(bench)])
    disturbed = bench.measure([synthetic_plot(bench, common_mode=0.06)])
    for name in ("back_eye_mv", "back_eye_ui", "back_sample_mv", "back_errors"):
        assert disturbed[name] == pytest.approx(clean[name], abs=1e-9)


def test_bounce_is_each_rail_against_board_ground(bench):
    # 40 mVpp on vss carries both rails, and vdd_drv adds 8 mVpp of ripple that the window
    # sees at an unknown phase, so its own swing lies between 32 and 48 mVpp
    figures = bench.measure([synthetic_plot(bench, vss_swing=0.04)])
    assert figures["ripple_mvpp"] == pytest.approx(8, rel=0.02)
    assert figures["bounce_vss_mvpp"] == pytest.approx(40, rel=0.02)
    assert 32 * 0.98 < figures["bounce_drv_mvpp"] < 48 * 1.02
    assert figures["bounce_mvpp"] == max(figures["bounce_vss_mvpp"], figures["bounce_drv_mvpp"])


@pytest.mark.parametrize("vss_swing, tracking", [(0.04, 0.25), (0.01, 3.0)])
def test_bounce_takes_the_larger_rail_either_way(bench, vss_swing, tracking):
    # vdd_drv moves by tracking times the swing of vss, in phase
    figures = bench.measure([synthetic_plot(bench, vss_swing=vss_swing, rail_swing=0.0, rail_tracking=tracking)])
    drv_swing = tracking * vss_swing
    assert figures["bounce_vss_mvpp"] == pytest.approx(vss_swing * 1e3, rel=0.02)
    assert figures["bounce_drv_mvpp"] == pytest.approx(drv_swing * 1e3, rel=0.02)
    # the start-up droop of 80 mV lies before the window and must not count
    assert figures["bounce_mvpp"] == pytest.approx(max(vss_swing, drv_swing) * 1e3, rel=0.02)
    assert figures["ripple_mvpp"] == pytest.approx(abs(drv_swing - vss_swing) * 1e3, rel=0.02)


def test_neighbour_current_leaves_energy_unchanged(bench):
    light = bench.measure([synthetic_plot(bench, neighbour_current=0.005)])
    heavy = bench.measure([synthetic_plot(bench, neighbour_current=0.05)])
    assert heavy["energy_pj"] == light["energy_pj"]
    assert heavy["energy_pj"] == pytest.approx(SLICE_PJ + TERMINATION_PJ, rel=0.002)


def test_farend_driver_is_stated_apart(bench):
    # half of the driver's current passes the far-end termination
    normal = bench.measure([synthetic_plot(bench)])
    doubled = bench.measure([synthetic_plot(bench, farend_drive=2.0)])
    assert doubled["energy_pj"] == pytest.approx(normal["energy_pj"], rel=1e-6)
    assert doubled["energy_farend_driver_pj"] == pytest.approx(2 * normal["energy_farend_driver_pj"], rel=1e-6)


@pytest.mark.parametrize("vector", ["v(bc_dec)", "v(xslice.ck_slicer)", "v(fe_drive)", "v(vss)"])
def test_missing_vector_fails(bench, vector):
    plot = synthetic_plot(bench)
    plot.names[plot.names.index(vector)] = "v(other)"
    with pytest.raises(rawfile.RawError):
        bench.measure([plot])


def test_stopped_slicer_clock_fails(bench):
    with pytest.raises(measure.MeasureError):
        bench.measure([synthetic_plot(bench, slicer_clock=False)])


def test_short_transient_fails(bench):
    plot = synthetic_plot(bench)
    cut = rawfile.Plot(plot.name, plot.names, plot.data[: plot.data.shape[0] // 2])
    with pytest.raises(measure.MeasureError):
        bench.measure([cut])


def test_no_transient_plot_fails(bench):
    plot = synthetic_plot(bench)
    names = ["frequency" if name == "time" else name for name in plot.names]
    with pytest.raises(measure.MeasureError):
        bench.measure([rawfile.Plot("ac", names, plot.data)])
