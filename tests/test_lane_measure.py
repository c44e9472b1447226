import types

import numpy as np
import pytest

from navduo import lane as lane_module
from navduo import measure, rawfile

UI = lane_module.UI
START = lane_module.START


def nrz(t, bits, first, period, high, low, edge):
    """Level of bit k from first + k * period, with linear edges of the given length."""
    position = (t - first) / period
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[index] > 0, high, low)
    previous = np.where(np.asarray(bits)[np.clip(index - 1, 0, len(bits) - 1)] > 0, high, low)
    ramp = np.clip((position - np.floor(position)) * period / edge, 0, 1)
    return previous + (level - previous) * ramp


def synthetic_plot(bench, forward_flips=(), back_flips=(), swap_back_sign=False):
    t = np.arange(0, bench.stop + 5e-12, 0.5e-12)
    delay = 4.3 * UI
    forward_first = START + lane_module.WORD_UI * UI + delay
    sent = bench.forward.copy()
    for bit in forward_flips:
        sent[bit] ^= 1
    forward = nrz(t, sent, forward_first, UI, 0.05, -0.05, 15e-12)
    # forwarded clock edges fall on data edges, every two ui
    clock = nrz(t, np.arange(4000) % 2, forward_first, 2 * UI, 0.05, -0.05, 15e-12)
    back_first = START + lane_module.BACK_OFFSET + 150e-12
    back = nrz(t, bench.back, back_first, lane_module.BACK_UI, 0.045, -0.045, 100e-12)
    if swap_back_sign:
        back = -back
    sel_edges = START + bench.codes["sel"] * UI + lane_module.CLOCK_PERIOD * np.arange(200)
    decisions = []
    for edge in sel_edges:
        level = np.interp(edge, t, back) > 0
        decisions.append(1 if level else 0)
    decisions = np.array(decisions)
    for index in back_flips:
        decisions[index] ^= 1
    bc_dec = 0.7 * nrz(t, decisions, sel_edges[0] + 30e-12, lane_module.CLOCK_PERIOD, 1.0, 0.0, 10e-12)
    rail = 0.69 + 0.004 * np.sin(2 * np.pi * 460e6 * t)
    vectors = {
        "time": t,
        "v(fe_hyb)": forward,
        "v(fe_ck)": clock,
        "v(fe_quiet)": np.full(t.shape, 0.7),
        "v(bc_dec)": bc_dec,
        "v(xslice.lpf_p)": 0.5 + back / 2,
        "v(xslice.lpf_n)": 0.5 - back / 2,
        "v(vdd_drv)": rail,
        "v(vdd_dig)": np.full(t.shape, 0.7),
        "v(vss)": np.zeros(t.shape),
        "i(vsense_drv)": np.full(t.shape, 0.02),
        "i(vsense_dig)": np.full(t.shape, 0.01),
        "i(vquiet)": np.full(t.shape, -0.01),
    }
    names = list(vectors)
    return rawfile.Plot("transient", names, np.column_stack([vectors[name] for name in names]))


@pytest.fixture
def bench():
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    return lane_module.Lane(corner, dict(lane_module.CODES, sel=4), forward_sent=480)


def test_clean_lane_has_no_errors_and_known_eyes(bench):
    figures = bench.measure([synthetic_plot(bench)])
    assert figures["forward_errors"] == 0
    assert figures["forward_bits"] == 480 - lane_module.FORWARD_LEAD
    assert figures["forward_eye_mv"] == pytest.approx(100, rel=0.03)
    assert figures["back_errors"] == 0
    assert figures["back_bits"] >= 38
    assert figures["back_eye_mv"] == pytest.approx(90, rel=0.03)
    assert figures["ripple_mvpp"] == pytest.approx(8, rel=0.05)
    # 0.69 V x 20 mA + 0.7 V x 10 mA into the slice, 0.7 V x 10 mA at the far end, 16 Gb/s
    slice_pj = (0.69 * 0.02 + 0.7 * 0.01) / 16e9 * 1e12
    assert figures["energy_slice_pj"] == pytest.approx(slice_pj, rel=0.02)
    assert figures["energy_pj"] == pytest.approx(slice_pj + 0.7 * 0.01 / 16e9 * 1e12, rel=0.02)


def test_planted_errors_are_counted_exactly(bench):
    forward_flips = [200, 230, 231, 400]
    figures = bench.measure([synthetic_plot(bench, forward_flips=forward_flips, back_flips=[30, 35])])
    assert figures["forward_errors"] == 4
    assert figures["back_errors"] == 2


def test_inverted_back_channel_fails_every_bit(bench):
    figures = bench.measure([synthetic_plot(bench, swap_back_sign=True)])
    assert figures["back_eye_mv"] < 0


def test_missing_vector_fails(bench):
    plot = synthetic_plot(bench)
    index = plot.names.index("v(bc_dec)")
    plot.names[index] = "v(other)"
    with pytest.raises(rawfile.RawError):
        bench.measure([plot])


def test_short_transient_fails(bench):
    plot = synthetic_plot(bench)
    cut = rawfile.Plot(plot.name, plot.names, plot.data[: plot.data.shape[0] // 2])
    with pytest.raises(measure.MeasureError):
        bench.measure([cut])


def test_codes_reach_their_pins_least_significant_first(monkeypatch):
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    monkeypatch.setattr(lane_module.neighbours, "source_lines", lambda *args: [])
    bench = lane_module.Lane(corner, dict(post=0, hyb=13, ofs=33, sel=6), forward_sent=200)
    levels = {}
    for line in bench.sources().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[1].endswith("_src") and parts[2] == "0":
            levels[parts[1][:-4]] = float(parts[3])
    assert [levels[f"hyb{bit}"] for bit in range(5)] == [0.7, 0.0, 0.7, 0.7, 0.0]
    assert [levels[f"ofs{bit}"] for bit in range(6)] == [0.7, 0.0, 0.0, 0.0, 0.0, 0.7]
    assert [levels[f"sel{bit}"] for bit in range(3)] == [0.0, 0.7, 0.7]
    assert levels["en_bc"] == 0.7


def test_word_bits_follow_the_forward_stream():
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    bench = lane_module.Lane(corner, lane_module.CODES, forward_sent=200)
    # bit k of word n is forward bit 8n + k, launched after phase 0 of cycle n
    times, values = lane_module.stepped(bench.forward[3::8], lane_module.START + lane_module.LAUNCH,
                                        lane_module.CLOCK_PERIOD, lane_module.DATA_EDGE, 0.0, 0.7)
    for word in range(10):
        at = lane_module.START + lane_module.LAUNCH + word * lane_module.CLOCK_PERIOD + 0.3e-9
        assert np.interp(at, times, values) == pytest.approx(0.7 * bench.forward[8 * word + 3])
