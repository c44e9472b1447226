import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("wireload", ROOT / "bench" / "wireload.py")
wireload = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wireload)


def lane(**changes):
    figures = {name: 1.0 for name in wireload.LANE_FIGURES}
    figures.update(changes)
    return figures


def results_with(losses, normal=30.0, back_losses=None):
    found = {"normal_margin_mv": normal, "normal_back_eye_mv": 40.0}
    for group in wireload.WIRELOAD_GROUPS:
        found[f"{group}_margin_mv"] = normal - losses.get(group, 0.0)
        found[f"{group}_back_eye_mv"] = 40.0 - (back_losses or {}).get(group, 0.0)
    return {("tt", "blocks", "study"): found}


def worst_of(table, title):
    index = next(number for number, line in enumerate(table) if line.startswith(title))
    return table[index + 2].split()[-1]


def test_the_block_losing_most_margin_is_named_whatever_its_order():
    first, second = wireload.WIRELOAD_GROUPS[0], wireload.WIRELOAD_GROUPS[-1]
    for worst, other in ((first, second), (second, first)):
        table = wireload.block_table(results_with({worst: 4.0, other: 1.5}, back_losses={other: 2.0}), ["tt"])
        assert worst_of(table, "model forward margin") == worst
        assert worst_of(table, "model back-channel eye") == other


def test_a_margin_gained_is_not_a_loss():
    first, second = wireload.WIRELOAD_GROUPS[0], wireload.WIRELOAD_GROUPS[-1]
    table = wireload.block_table(results_with({first: -3.0, second: 0.5}), ["tt"])
    assert worst_of(table, "model forward margin") == second


def test_retraining_is_retrained_minus_kept_codes():
    results = {("tt", "lane", "doubled"): lane(forward_eye_mv=60.2),
               ("tt", "lane", "doubled_old_codes"): lane(forward_eye_mv=58.0)}
    table = wireload.lane_table(results, ["tt"])
    column = 3 + wireload.LANE_FIGURES.index("forward_eye_mv")
    assert float(table[-1].split()[column]) == pytest.approx(2.2)
    swapped = {("tt", "lane", "doubled"): lane(forward_eye_mv=58.0),
               ("tt", "lane", "doubled_old_codes"): lane(forward_eye_mv=60.2)}
    assert float(wireload.lane_table(swapped, ["tt"])[-1].split()[column]) == pytest.approx(-2.2)


def test_the_normal_lane_is_shown_when_it_ran():
    results = {("tt", "lane", "normal"): lane(forward_eye_mv=71.7),
               ("tt", "lane", "doubled"): lane(), ("tt", "lane", "doubled_old_codes"): lane()}
    assert any(line.split()[1] == "normal" for line in wireload.lane_table(results, ["tt"]))
    assert len(wireload.jobs(["tt"], pathlib.Path("x"), normal=True)) == len(wireload.jobs(["tt"], pathlib.Path("x"))) + 1


def test_curves_put_the_study_and_the_lane_among_the_sweep():
    results = {("tt", "blocks", "study"): {"normal_margin_mv": 31.0},
               ("tt", "lane", "doubled"): lane(model_forward_margin_mv=25.0)}
    for load, margin in zip(wireload.SWEEP, (33.0, 28.0, 18.0)):
        results[("tt", "sweep", f"{load:g}")] = {"forward_margin_mv": margin}
    curve = wireload.margin_curves(results, ["tt"])["tt"]
    assert [load for load, _ in curve] == sorted([1.0, 2.0, *wireload.SWEEP])
    assert dict(curve)[2.0] == 25.0 and dict(curve)[0.5] == 33.0 and dict(curve)[1.0] == 31.0


def test_a_missing_run_fails():
    with pytest.raises(KeyError):
        wireload.block_table({}, ["tt"])


def test_a_failed_run_is_reported(tmp_path):
    job = (("tt", "lane"), ["-c", "import sys; sys.exit(3)"], [], tmp_path)
    with pytest.raises(wireload.RunError):
        wireload.run(job)
