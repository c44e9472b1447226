import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

TIMING = {
    "setup_slack_slow_s": 12e-12,
    "hold_slack_slow_s": 30e-12,
    "setup_slack_fast_s": 400e-12,
    "hold_slack_fast_s": 8e-12,
    "arrival_late_derated_s": 1.05e-9,
    "arrival_late_plain_s": 1.0e-9,
    "arrival_early_derated_s": 0.19e-9,
    "arrival_early_plain_s": 0.2e-9,
}


def write(folder, values, name="navduo_timing.rpt"):
    (folder / name).write_text("".join(f"{key} = {value!r}\n" for key, value in values.items()))
    return folder


def test_slack_in_ns_and_derate_from_the_arrivals(tmp_path):
    figures = flow.timing(write(tmp_path, TIMING))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.012)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.008)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.4)
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_derate_takes_the_smaller_edge_in_either_order(tmp_path):
    early_small = dict(TIMING, arrival_early_derated_s=0.196e-9)
    assert flow.timing(write(tmp_path, early_small))["derate_pct"] == pytest.approx(2.0)
    late_small = dict(TIMING, arrival_late_derated_s=1.02e-9)
    assert flow.timing(write(tmp_path, late_small))["derate_pct"] == pytest.approx(2.0)


def test_no_derate_reads_zero(tmp_path):
    plain = dict(TIMING, arrival_late_derated_s=1.0e-9, arrival_early_derated_s=0.2e-9)
    assert flow.timing(write(tmp_path, plain))["derate_pct"] == pytest.approx(0.0)


def test_a_negative_slack_keeps_its_sign(tmp_path):
    late = dict(TIMING, setup_slack_slow_s=-63.8e-12)
    assert flow.timing(write(tmp_path, late))["setup_slack_slow_ns"] == pytest.approx(-0.0638)


@pytest.mark.parametrize("text", [
    "",
    "setup_slack_slow_s = 1e-12\n",
    "".join(f"{key} = {value!r}\n" for key, value in TIMING.items()) + "garbage\n",
    "".join(f"{key} = {value!r}\n" for key, value in TIMING.items()).replace("1.05e-09", "1.05e-09x"),
    "".join(f"{key} = {value!r}\n" for key, value in TIMING.items()) + "hold_slack_fast_s = 1e-12\n",
])
def test_a_missing_or_garbled_report_fails(tmp_path, text):
    (tmp_path / "navduo_timing.rpt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.timing(tmp_path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.timing(tmp_path)


def route_log(folder, counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {count}." for count in counts]
    (folder / "5_2_route.log").write_text("\n".join(lines) + "\n")


def test_route_violations_are_the_last_count(tmp_path):
    route_log(tmp_path, [1266, 103, 0])
    (tmp_path / "5_route_drc.rpt").write_text("")
    assert flow.route_violations(tmp_path, tmp_path) == 0
    route_log(tmp_path, [0, 3])
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n" * 3)
    assert flow.route_violations(tmp_path, tmp_path) == 3


def test_route_count_and_report_must_agree(tmp_path):
    route_log(tmp_path, [5, 2])
    (tmp_path / "5_route_drc.rpt").write_text("violation type: Short\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def test_a_route_log_without_a_count_fails(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text("")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
    (tmp_path / "5_2_route.log").write_text("detailed route stopped\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def synthesis_writing(arrivals):
    """A stand-in for the flow's make runs that leaves report.tcl's arrivals from the netlist."""
    def run(work, cores, targets=(), log_name="flow.log"):
        if targets and targets[0] == "run" and arrivals is not None:
            reports = flow.folders(work)["reports"]
            reports.mkdir(parents=True, exist_ok=True)
            write(reports, arrivals, "navduo_derate.rpt")
    return run


ARRIVALS = {name: TIMING[name] for name in flow.ARRIVALS}


def test_derate_only_passes_at_five_percent(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", synthesis_writing(ARRIVALS))
    assert flow.main(["--derate-only", "--dir", str(tmp_path)]) == 0
    assert "derate_pct = 5\n" in capsys.readouterr().out


@pytest.mark.parametrize("changed", [
    {"arrival_late_derated_s": 1.0e-9, "arrival_early_derated_s": 0.2e-9},
    {"arrival_early_derated_s": 0.196e-9},
    {"arrival_late_derated_s": 1.1e-9, "arrival_early_derated_s": 0.18e-9},
])
def test_derate_only_fails_off_five_percent(tmp_path, monkeypatch, capsys, changed):
    monkeypatch.setattr(flow, "run_flow", synthesis_writing(dict(ARRIVALS, **changed)))
    assert flow.main(["--derate-only", "--dir", str(tmp_path)]) == 1
    assert "not 5 %" in capsys.readouterr().out


def test_derate_only_without_its_report_fails(tmp_path, monkeypatch, capsys):
    stale = flow.folders(tmp_path)["reports"]
    stale.mkdir(parents=True)
    write(stale, ARRIVALS, "navduo_derate.rpt")
    monkeypatch.setattr(flow, "run_flow", synthesis_writing(None))
    assert flow.main(["--derate-only", "--dir", str(tmp_path)]) == 1
    assert "derate_pct" not in capsys.readouterr().out
