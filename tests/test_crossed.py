import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

import crossed  # noqa: E402


def test_layout_rewrites_the_header(tmp_path):
    environment, vref = crossed.layout("ff_hot", tmp_path / "ff_hot")
    header = pathlib.Path(environment["SIGNOFF_HEADER"]).read_text().splitlines()
    assert "7nm_FF.pm" in header[1]
    assert ".temp 105" in header
    assert ".param vdd=0.665" in header
    assert ".param rscale=0.85" in header
    assert environment["SIGNOFF_VDD"] == "0.665"
    assert environment["SIGNOFF_TEMP"] == "105"
    assert environment["SIGNOFF_CORNER"] == "ff_hot"
    assert vref == crossed.NOMINAL_VREF


def test_layout_keeps_the_base_corner_for_vref(tmp_path):
    environment, vref = crossed.layout("tt_vref_low", tmp_path / "low")
    header = pathlib.Path(environment["SIGNOFF_HEADER"]).read_text().splitlines()
    assert ".temp 25" in header and ".param vdd=0.7" in header
    assert vref == pytest.approx(0.3395)


def test_layout_fails_on_a_header_without_the_line(tmp_path, monkeypatch):
    def short_header(argv):
        directory = pathlib.Path(argv[2])
        directory.mkdir(parents=True, exist_ok=True)
        (directory / "header.spice").write_text("* nokit\n.param vdd=0.7\n")
        print(f"export SIGNOFF_HEADER={directory}/header.spice SIGNOFF_VDD=0.7")

    monkeypatch.setattr(crossed.devenv, "main", short_header)
    with pytest.raises(crossed.CornerError):
        crossed.layout("ss_cold", tmp_path / "cold")


def test_tail_verdict_at_the_limit_and_beyond():
    figures = {"tail_error_max_pct": 5.0, "line_mirror_margin_mv": 10.0, "bias_current_ua": 150.0,
               "lpf_cm_error_mv": 5.0, "nc2b_headroom_mv": 20.0}
    assert crossed.verdict_tails(figures)
    assert not crossed.verdict_tails(dict(figures, tail_error_max_pct=5.01))
    assert not crossed.verdict_tails(dict(figures, line_mirror_margin_mv=-1.0))


def test_filter_verdict_in_both_directions():
    figures = {"lpf_gain_db": 6.0, "lpf_f0_ghz": 1.2, "lpf_atten_8g_db": 30.0}
    assert crossed.verdict_lpf(figures)
    assert not crossed.verdict_lpf(dict(figures, lpf_gain_db=4.9))
    assert not crossed.verdict_lpf(dict(figures, lpf_gain_db=7.1))
    assert not crossed.verdict_lpf(dict(figures, lpf_f0_ghz=0.95))
    assert not crossed.verdict_lpf(dict(figures, lpf_f0_ghz=1.45))
    assert not crossed.verdict_lpf(dict(figures, lpf_atten_8g_db=27.9))


def test_a_bench_that_prints_too_little_does_not_work(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "r8_lpf: some note\nlpf_gain_db = 6.1\n"
        stderr = ""

    monkeypatch.setattr(crossed.subprocess, "run", lambda *args, **kwargs: Result())
    result, figures, working = crossed.run_bench("r8_lpf", {}, 0.35, tmp_path / "log")
    assert not working and result.startswith("no figure")


def test_a_bench_that_crashes_does_not_work(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = "lpf_gain_db = 6.0\nlpf_f0_ghz = 1.2\nlpf_atten_8g_db = 30\n"
        stderr = "r8_lpf: simulation failed"

    monkeypatch.setattr(crossed.subprocess, "run", lambda *args, **kwargs: Result())
    result, figures, working = crossed.run_bench("r8_lpf", {}, 0.35, tmp_path / "log")
    assert not working and result == "fails to run"


def test_tail_verdict_checks_the_filter_common_mode_and_its_amplifier():
    figures = {"tail_error_max_pct": 1.0, "line_mirror_margin_mv": 10.0, "bias_current_ua": 150.0,
               "lpf_cm_error_mv": 4.9, "nc2b_headroom_mv": 0.1}
    assert crossed.verdict_tails(figures)
    assert not crossed.verdict_tails(dict(figures, lpf_cm_error_mv=5.1))
    assert not crossed.verdict_tails(dict(figures, nc2b_headroom_mv=-0.1))


def test_model_verdict_at_its_limits():
    figures = {"forward_margin_mv": 15.0, "wake_words": 32}
    assert crossed.verdict_model(figures)
    assert not crossed.verdict_model(dict(figures, forward_margin_mv=14.9))
    assert not crossed.verdict_model(dict(figures, wake_words=33))
    assert not crossed.verdict_model(dict(figures, wake_words=0))


def test_model_bench_runs_the_model_module_in_the_corner_environment(tmp_path, monkeypatch):
    seen = {}

    class Result:
        returncode = 0
        stdout = ("forward_margin_mv = 24.1\nwake_words = 6\nmodel_forward_eye_mv = 70.2\n"
                  "model_back_eye_mv = 39.0\nhyb_code = 12\nslicer_step_mv = -2.4\n")
        stderr = ""

    def fake_run(arguments, cwd, env, capture_output, text):
        seen["arguments"], seen["env"] = arguments, env
        return Result()

    monkeypatch.setattr(crossed.subprocess, "run", fake_run)
    result, figures, working = crossed.run_bench("model", {"SIGNOFF_CORNER": "ss_cold"}, 0.35, tmp_path / "log")
    assert working and result == "works"
    assert seen["arguments"][1:] == ["-m", "navduo.model"]
    assert seen["env"]["SIGNOFF_CORNER"] == "ss_cold"
    assert figures["forward_margin_mv"] == 24.1


def test_model_bench_that_stops_does_not_work(tmp_path, monkeypatch):
    class Result:
        returncode = 1
        stdout = ""
        stderr = "model: ngspice reported 'timestep too small'"

    monkeypatch.setattr(crossed.subprocess, "run", lambda *args, **kwargs: Result())
    result, figures, working = crossed.run_bench("model", {}, 0.35, tmp_path / "log")
    assert not working and result == "fails to run"
