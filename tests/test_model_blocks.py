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


def test_pulse_is_the_change_per_cell_from_its_lead():
    time = np.arange(0, 3e-9, 1e-12)
    window = 10
    start = (window + blocks.CLOCK_START) * blocks.UI
    current = 5e-3 + np.where((time >= start) & (time < start + blocks.UI), 2e-3, 0.0)
    pulse = blocks._pulse(time, current, window, 4)
    lead = int(round(blocks.PULSE_LEAD / blocks.PULSE_STEP))
    assert pulse[0] == pytest.approx(0.0)
    assert pulse[lead + 30] == pytest.approx(0.5e-3)
    assert pulse.sum() * blocks.PULSE_STEP == pytest.approx(0.5e-3 * blocks.UI, rel=0.03)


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
