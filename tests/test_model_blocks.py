import types

import numpy as np
import pytest

from navduo import spicerun
from navduo.model import blocks

CELLS = spicerun.ROOT / "tests" / "cases" / "model_cells.spice"


@pytest.fixture
def corner():
    return types.SimpleNamespace(netlist=CELLS, vdd=0.7)


def test_ports_are_read_across_continuation_lines(corner):
    assert blocks.subckt_ports(corner, "wide") == ["in0", "in1", "out", "vb_x", "vb_y", "vdd", "vss"]
    assert blocks.subckt_ports(corner, "tiny") == ["a", "b", "vdd", "vss"]
    with pytest.raises(spicerun.SimulationError):
        blocks.subckt_ports(corner, "nokit")


def test_instance_follows_the_port_order(corner):
    nets = {"vss": "0", "vdd": "vdd", "b": "y", "a": "x"}
    assert blocks.instance("xt", "tiny", nets, corner) == "xt x y vdd 0 tiny"
    del nets["b"]
    with pytest.raises(spicerun.SimulationError):
        blocks.instance("xt", "tiny", nets, corner)


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 0.0, 1.0, 0.0, 1.0])
    assert list(blocks._crossings(time, values, 0.25)) == pytest.approx([1.25, 3.25])
    assert list(blocks._crossings(time, -values, -0.25)) == pytest.approx([2.75])


def trapezoid(times, height, width, edge):
    return height * (np.clip(times / edge, 0, 1) - np.clip((times - width) / edge, 0, 1))


def linear_response(time, origin, symbols, shapes, level):
    values = np.full(time.shape, level)
    for stream, shape in zip(symbols, shapes):
        for window, symbol in enumerate(stream):
            values += symbol * shape(time - origin - window * blocks.UI)
    return values


@pytest.mark.parametrize("heights", [(2e-3, -0.5e-3), (-0.5e-3, 2e-3)])
def test_fit_recovers_two_pulses_and_the_level(heights):
    symbols = blocks.driver_symbols()
    origin = 1e-9
    time = np.arange(0, origin + (len(symbols[0]) + 2) * blocks.UI, 0.5e-12)
    shapes = [lambda t, h=h, w=w: trapezoid(t, h, w, 20e-12) for h, w in zip(heights, (62.5e-12, 180e-12))]
    values = linear_response(time, origin, symbols, shapes, 5e-3)
    times, (main, post), levels, residual = blocks.fit_pulses(time, values, origin, symbols, (-1, 6))
    assert residual < 1e-9
    assert levels == pytest.approx(5e-3, abs=1e-9)
    for pulse, shape in zip((main, post), shapes):
        assert np.max(abs(pulse - shape(times))) < 1e-3 * max(abs(h) for h in heights)
    # one bit of one against zeros is twice the symbol's pulse, per cell
    against = blocks._one_against_zeros(times, main, 300e-12, 4)
    assert against[int(round((blocks.PULSE_LEAD + 40e-12) / blocks.PULSE_STEP))] == pytest.approx(heights[0] / 2)


def test_fit_fails_on_equal_streams_or_too_few_windows():
    main, _ = blocks.driver_symbols()
    time = np.arange(0, 6e-9, 1e-12)
    values = np.zeros(time.shape)
    with pytest.raises(spicerun.SimulationError):
        blocks.fit_pulses(time, values, 1e-9, [main, main], (-1, 6))
    with pytest.raises(spicerun.SimulationError):
        blocks.fit_pulses(time, values, 1e-9, [main[:20], main[:20] * -1], (-1, 12))


def test_lines_hold_each_bit_from_1_5_ui_before_its_window():
    symbols = np.array([1.0, -1.0, -1.0, 1.0, -1.0, 1.0, 1.0, 1.0])
    for prefix, offset in (("md", 0), ("pd", 1)):
        lines = blocks._data_lines(prefix, symbols, 0.7, offset=offset)
        for window, symbol in enumerate(symbols):
            line = (window + blocks.PRBS_START - offset) % 4
            source = next(text for text in lines if text.startswith(f"v{prefix}{line} "))
            words = source[source.index("(") + 1:source.index(")")].split()
            times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
            opening = (blocks.CLOCK_START + blocks.PRBS_START + window) * blocks.UI
            assert np.interp(opening - 1.5 * blocks.UI + blocks.DATA_EDGE, times, levels) == pytest.approx(
                0.7 if symbol > 0 else 0.0)
            assert np.interp(opening + 2.4 * blocks.UI, times, levels) == pytest.approx(0.7 if symbol > 0 else 0.0)


def test_trim_code_is_sign_and_magnitude():
    assert blocks._slicer_code(5) == [0, 0, 0, 1, 0, 1]
    assert blocks._slicer_code(-5) == [1, 0, 0, 1, 0, 1]
    assert blocks._slicer_code(-31) == [1, 1, 1, 1, 1, 1]


def test_staircase_changes_inside_the_precharge_half():
    positive, negative = blocks._staircase([0.0, 0.004], 0.5)
    times = [float(word) for word in positive.split()[0::2]]
    values = [float(word) for word in positive.split()[1::2]]
    assert values[-1] == pytest.approx(0.502)
    assert blocks.CYCLE < times[-1] < 1.5 * blocks.CYCLE
    assert float(negative.split()[-1]) == pytest.approx(0.498)


def test_a_stalled_transient_is_run_once_more_at_a_shorter_step(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck, name, directory, required=()):
        calls.append(deck)
        if deck == "5e-12" or (deck == "1e-12" and "stall twice" in str(directory)):
            (directory / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise spicerun.SimulationError("ngspice exited 1")
        if deck == "crash":
            (directory / f"{name}.log").write_text("Error: unknown subckt\n")
            raise spicerun.SimulationError("ngspice exited 1")
        return ["plots"]

    monkeypatch.setattr(blocks.spicerun, "run", fake_run)
    assert blocks._run_stepped(lambda step: f"{step:.0e}", "run", tmp_path, [], [5e-12, 1e-12]) == ["plots"]
    assert calls == ["5e-12", "1e-12"]

    twice = tmp_path / "stall twice"
    twice.mkdir()
    with pytest.raises(spicerun.SimulationError):
        blocks._run_stepped(lambda step: f"{step:.0e}", "run", twice, [], [5e-12, 1e-12])

    calls.clear()
    with pytest.raises(spicerun.SimulationError):
        blocks._run_stepped(lambda step: "crash", "run", tmp_path, [], [5e-12, 1e-12])
    assert calls == ["crash"]
