import re
import types

import numpy as np
import pytest

from navduo import blockrun, rawfile, spicerun
from navduo.model import blocks, stimulus

BENCHES = ["driver_pulses", "networks", "filter_response", "bias_settling", "slicer_offsets", "slicer_clock",
           "slicer_noise", "phi_delay"]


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
        lines = [line.replace("{vdd}", "0.7") for line in blocks._data_lines(prefix, symbols, offset=offset)]
        for window, symbol in enumerate(symbols):
            line = (window + blocks.PRBS_START - offset) % 4
            source = next(text for text in lines if text.startswith(f"v{prefix}{line} "))
            words = source[source.index("(") + 1:source.index(")")].split()
            times, levels = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
            opening = (blocks.CLOCK_START + blocks.PRBS_START + window) * blocks.UI
            assert np.interp(opening - 1.5 * blocks.UI + blocks.DATA_EDGE, times, levels) == pytest.approx(
                0.7 if symbol > 0 else 0.0)
            assert np.interp(opening + 2.4 * blocks.UI, times, levels) == pytest.approx(0.7 if symbol > 0 else 0.0)


def test_staircase_params_follow_the_levels():
    params = blocks._staircase_params(-24, -8e-3 + 1e-3 * np.arange(17))
    assert params["code"] == -24
    assert float(params["lo"]) == pytest.approx(-8e-3)
    assert float(params["step"]) == pytest.approx(1e-3)
    assert params["levels"] == 17 and params["warmup"] == blocks.WARMUP_CYCLES
    deck = blocks.SLICER_OFFSET_DECK.read_text()
    for name in [*params, "maxstep"]:
        assert f"\n.param {name}=" in deck


@pytest.mark.parametrize("levels", [[0.0], [2e-3, 1e-3, 0.0], [0.0, 1e-3, 3e-3], list(np.arange(25) * 1e-3)])
def test_staircase_params_reject_what_the_deck_cannot_hold(levels):
    with pytest.raises(spicerun.SimulationError):
        blocks._staircase_params(0, levels)


def test_a_stalled_transient_is_run_once_more_at_a_shorter_step(tmp_path):
    calls = []

    def fake_run(deck, name, directory):
        calls.append(deck)
        if deck == "5e-12" or (deck == "1e-12" and "stall twice" in str(directory)):
            (directory / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
            raise spicerun.SimulationError("ngspice exited 1")
        if deck == "crash":
            (directory / f"{name}.log").write_text("Error: unknown subckt\n")
            raise spicerun.SimulationError("ngspice exited 1")
        return ["plots"]

    def stepped(build, directory):
        return blocks._stepped(lambda step: fake_run(build(step), "run", directory), "run", directory,
                               [5e-12, 1e-12])

    assert stepped(lambda step: f"{step:.0e}", tmp_path) == ["plots"]
    assert calls == ["5e-12", "1e-12"]

    twice = tmp_path / "stall twice"
    twice.mkdir()
    with pytest.raises(spicerun.SimulationError):
        stepped(lambda step: f"{step:.0e}", twice)

    calls.clear()
    with pytest.raises(spicerun.SimulationError):
        stepped(lambda step: "crash", tmp_path)
    assert calls == ["crash"]


def test_committed_driver_data_is_what_the_generator_writes():
    text = blocks.DRIVER_DATA.read_text()
    assert text.splitlines()[0].endswith(stimulus.COMMAND + "; do not edit")
    assert text == stimulus.driver_data()


def ac_plot(stop, values):
    freq = np.linspace(stop / 10, stop, 5)
    return rawfile.Plot("AC Analysis", ["frequency", "v(out)"], np.column_stack([freq, np.full(5, values)]))


def test_sweeps_are_picked_by_their_stop_frequency():
    plots = [ac_plot(20e9, 3), ac_plot(200e6, 1), rawfile.Plot("Operating Point", ["v(out)"], np.ones((1, 1))),
             ac_plot(40e9, 2)]
    low, high = blocks.sweep_plots(plots, (200e6, 40e9), "test")
    assert low["v(out)"][0] == 1 and high["v(out)"][0] == 2
    with pytest.raises(spicerun.SimulationError):
        blocks.sweep_plots(plots[1:], (200e6, 10e9), "test")
    with pytest.raises(spicerun.SimulationError):
        blocks.sweep_plots(plots + [ac_plot(200e6, 4)], (200e6, 40e9), "test")


class Reached(Exception):
    pass


def deck_wireloads(monkeypatch, tmp_path, wireload):
    """Wire load of the first deck of every bench, each bench run alone through measure()."""
    seen = {}

    def fake_run(deck, name, directory, required=()):
        seen[name] = float(re.search(r"^\.param wireload=(\S+)$", deck, re.MULTILINE).group(1))
        raise Reached

    def fake_run_plain(path, name, directory, corner, wireload=1.0, params=None, required=()):
        seen[name] = wireload
        raise Reached

    def fake_block_run(path, directory, corner, params=None, raw=False, required=(), wireload=1.0):
        seen[path.stem] = wireload
        raise Reached

    corner = types.SimpleNamespace(name="tt", vdd=0.7, temp=25.0, rscale=1.0, cscale=1.0,
                                   includes=lambda wireload=1.0: spicerun.corner_include(
                                       tmp_path / "header.spice", tmp_path / "cells.spice", wireload))
    monkeypatch.setattr(spicerun, "run", fake_run)
    monkeypatch.setattr(spicerun, "run_plain", fake_run_plain)
    monkeypatch.setattr(blockrun, "run", fake_block_run)
    monkeypatch.setattr(blocks, "filter_common_mode", lambda *args, **kwargs: 0.46)
    for bench in BENCHES:
        with monkeypatch.context() as patch:
            for other in BENCHES:
                if other != bench:
                    patch.setattr(blocks, other, lambda *args, **kwargs: {"slicer_integration_ps": 20.0})
            with pytest.raises(Reached):
                blocks.measure(corner, tmp_path, wireload)
    return seen


def test_one_wire_load_reaches_every_bench(monkeypatch, tmp_path):
    seen = deck_wireloads(monkeypatch, tmp_path, 1.5)
    assert seen == {name: 1.5 for name in
                    ["driver", "pads", "filter", "settled", "slicer_code0", "slicer_clock", "slicer_bias",
                     "ckbuf4g"]}


def test_wire_load_by_group(monkeypatch, tmp_path):
    seen = deck_wireloads(monkeypatch, tmp_path, {"filter": 2.0, "slicer": 3.0, "clock": 0.5})
    assert seen == {"driver": 1.0, "pads": 1.0, "filter": 2.0, "settled": 1.0, "slicer_code0": 3.0,
                    "slicer_clock": 0.5, "slicer_bias": 3.0, "ckbuf4g": 0.5}


def test_unknown_group_or_bad_factor_fails():
    with pytest.raises(ValueError, match="filters"):
        blocks.wireloads({"filters": 2.0})
    with pytest.raises(ValueError):
        blocks.wireloads({"driver": 0})
    with pytest.raises(ValueError):
        blocks.wireloads(-1)
    assert blocks.wireloads({"bias": 2})["bias"] == 2.0
    assert blocks.wireloads({"bias": 2})["driver"] == 1.0
