import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("slicer_offset", ROOT / "bench" / "slicer_offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


so = load_bench()


def linear(offset, slope):
    return lambda code: offset + slope * code


@pytest.mark.parametrize("slope, sign", [(2e-3, 1), (-2e-3, -1)])
def test_trim_prints_magnitudes_and_its_sign(slope, sign):
    threshold = linear(5e-3, slope)
    trim = so.trim_summary(threshold(0), threshold(31), threshold(-31))
    assert trim["step"] == pytest.approx(2e-3)
    assert trim["sign"] == sign
    assert trim["range"] == pytest.approx(62e-3)


def test_trim_range_is_the_shorter_side_in_either_order():
    assert so.trim_summary(5e-3, 60e-3, -40e-3)["range"] == pytest.approx(45e-3)
    assert so.trim_summary(-5e-3, 40e-3, -60e-3)["range"] == pytest.approx(45e-3)
    assert so.trim_summary(5e-3, -40e-3, 60e-3)["range"] == pytest.approx(45e-3)
    assert so.trim_summary(-5e-3, -60e-3, 40e-3)["range"] == pytest.approx(45e-3)


@pytest.mark.parametrize("untrimmed, top, bottom", [
    (1e-3, 1e-3, 1e-3),
    (70e-3, 60e-3, -60e-3),
    (-70e-3, -60e-3, 60e-3),
    (float("nan"), 60e-3, -60e-3),
])
def test_trim_that_cannot_reach_zero_fails(untrimmed, top, bottom):
    with pytest.raises(so.SimulationError):
        so.trim_summary(untrimmed, top, bottom)


@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_best_code_lands_on_the_threshold_nearest_zero_for_either_sign(slope):
    # the step shrinks towards the ends, so the linear guess falls short
    def threshold(code):
        return 13.3e-3 + slope * code * (1 - abs(code) / 80)

    trim = so.trim_summary(threshold(0), threshold(31), threshold(-31))
    best = so.best_code(threshold, threshold(0), trim["step"], trim["sign"])
    expected = min(range(-31, 32), key=lambda code: abs(threshold(code)))
    assert best == expected
    assert best * slope < 0


def test_deck_params_describe_the_staircase():
    levels = -6e-3 + 1e-3 * np.arange(13)
    params = so.deck_params(-5, levels, 0.5)
    assert params["code"] == -5
    assert float(params["lo"]) == pytest.approx(-6e-3)
    assert float(params["step"]) == pytest.approx(1e-3)
    assert params["levels"] == 13
    assert params["warmup"] == so.WARMUP_CYCLES
    deck = so.blocks.SLICER_OFFSET_DECK.read_text()
    for name in list(params) + ["maxstep"]:
        assert f"\n.param {name}=" in deck


@pytest.mark.parametrize("levels", [[0.0], [1e-3, 0.0], [0.0, 1e-3, 3e-3], list(np.arange(30) * 1e-3)])
def test_deck_params_reject_a_staircase_the_deck_cannot_hold(levels):
    with pytest.raises(so.SimulationError):
        so.deck_params(0, levels, 0.5)


class FlakyDeck:
    """Stands in for spicerun.run_plain: the first failures stall, with ngspice's message in the log."""

    def __init__(self, failures, message="doAnalyses: TRAN:  Timestep too small"):
        self.failures = failures
        self.message = message
        self.calls = []

    def __call__(self, path, name, directory, corner, wireload=1.0, params=None, required=()):
        self.calls.append(dict(params))
        if len(self.calls) <= self.failures:
            (directory / f"{name}.log").write_text(f"Note: Starting dynamic gmin stepping\n{self.message}\n")
            raise so.SimulationError(f"ngspice reported a failure on {name}")
        (directory / f"{name}.log").write_text("done\n")
        return ["plots"]


STAIRCASE = {"code": 24, "lo": "-0.008", "step": "0.001", "levels": 17, "warmup": 2}


def test_a_failed_operating_point_is_retried_off_its_staircase(tmp_path, monkeypatch):
    deck = FlakyDeck(failures=3)
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", deck)
    plots = so.blocks.run_staircase(None, STAIRCASE, "slicer_code+24_fine", tmp_path)
    assert plots == ["plots"]
    # every step at the committed levels first, then the first nudge at the longest step
    assert len(deck.calls) == len(so.blocks.SLICER_STEPS) + 1
    assert all(float(call["lo"]) == -0.008 for call in deck.calls[:-1])
    assert float(deck.calls[-1]["lo"]) == pytest.approx(-0.008 + 10e-9, abs=1e-12)
    assert deck.calls[-1]["maxstep"] == f"{so.blocks.SLICER_STEPS[0]:.1e}"
    assert (tmp_path / "slicer_code+24_fine_stalled0.log").is_file()


def test_a_staircase_that_fails_every_retry_fails(tmp_path, monkeypatch):
    deck = FlakyDeck(failures=100)
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", deck)
    with pytest.raises(so.SimulationError):
        so.blocks.run_staircase(None, STAIRCASE, "slicer_code+24_fine", tmp_path)
    assert len(deck.calls) == len(so.blocks.SLICER_STEPS) * len(so.blocks.STAIRCASE_NUDGES)
    assert {round(float(call["lo"]) + 0.008, 12) for call in deck.calls} == {0.0, 1e-8, -1e-8}


def test_a_failure_other_than_a_stall_is_not_retried(tmp_path, monkeypatch):
    deck = FlakyDeck(failures=1, message="Error: unknown subckt: slicer")
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", deck)
    with pytest.raises(so.SimulationError):
        so.blocks.run_staircase(None, STAIRCASE, "slicer_code0", tmp_path)
    assert len(deck.calls) == 1


def test_the_trim_bench_retries_at_its_own_step(tmp_path, monkeypatch):
    deck = FlakyDeck(failures=1)
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", deck)
    params = so.deck_params(24, -8e-3 + 1e-3 * np.arange(17), 0.44)
    so.blocks.run_staircase(None, params, "slicer_cp24_pass1", tmp_path, steps=[so.TIME_STEP])
    assert [call["maxstep"] for call in deck.calls] == ["1.0e-12", "1.0e-12"]
    assert [call["vcm"] for call in deck.calls] == ["0.44", "0.44"]
    assert float(deck.calls[1]["lo"]) - float(deck.calls[0]["lo"]) == pytest.approx(10e-9, abs=1e-12)


class OperatingPoint(dict):
    name = "Operating Point"


@pytest.mark.parametrize("outp, outn, expected", [(0.45, 0.43, 0.44), (0.43, 0.45, 0.44)])
def test_filter_common_mode_is_the_mean_of_both_outputs(tmp_path, monkeypatch, outp, outn, expected):
    plot = OperatingPoint({"v(outp)": np.array([outp]), "v(outn)": np.array([outn])})
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", lambda *args, **kwargs: [plot])
    corner = type("Corner", (), {"vdd": 0.665})()
    assert so.blocks.filter_common_mode(corner, tmp_path) == pytest.approx(expected)


def test_filter_common_mode_outside_the_supply_fails(tmp_path, monkeypatch):
    plot = OperatingPoint({"v(outp)": np.array([0.9]), "v(outn)": np.array([0.9])})
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", lambda *args, **kwargs: [plot])
    corner = type("Corner", (), {"vdd": 0.665})()
    with pytest.raises(so.SimulationError):
        so.blocks.filter_common_mode(corner, tmp_path)


def test_filter_common_mode_without_an_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(so.blocks.spicerun, "run_plain", lambda *args, **kwargs: [])
    corner = type("Corner", (), {"vdd": 0.665})()
    with pytest.raises(so.SimulationError):
        so.blocks.filter_common_mode(corner, tmp_path)
