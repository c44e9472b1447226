import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("bias_bench", ROOT / "bench" / "bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def tree_cells():
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in ("bias", "lpf"))


def draw_of(lines, device):
    for line in lines:
        if line.split() and line.split()[0] == device:
            match = re.search(r"delvtrand=(\S+)", line)
            return None if match is None else float(match.group(1))
    raise AssertionError(f"no device {device}")


# start-up share

def test_startup_share_of_a_known_case():
    assert bench.startup_share(10e-9, 2e-6, 2e-6, "known") == pytest.approx(0.5)
    assert bench.startup_share(-10e-9, -2e-6, 2e-6, "signs") == pytest.approx(0.5)
    assert bench.startup_share(20e-9, 2e-6, 2e-6, "double") == pytest.approx(1.0)


def test_startup_share_of_a_reference_that_never_started_fails():
    with pytest.raises(bench.MeasurementError, match="not started"):
        bench.startup_share(1e-9, 0.4e-6, 2e-6, "stuck")


@pytest.mark.parametrize("values", [(float("nan"), 2e-6, 2e-6), (1e-9, float("inf"), 2e-6), (1e-9, 2e-6, 0.0),
                                    (None, 2e-6, 2e-6)])
def test_startup_share_of_garbled_currents_fails(values):
    with pytest.raises(bench.MeasurementError):
        bench.startup_share(*values, "garbled")


def test_worst_share_in_either_order():
    assert bench.worst_share({"a": 0.1, "b": 0.7}) == (0.7, "b")
    assert bench.worst_share({"b": 0.7, "a": 0.1}) == (0.7, "b")
    assert bench.worst_share({"a": 0.7, "b": 0.1}) == (0.7, "a")


def test_worst_share_of_nothing_or_garbage_fails():
    with pytest.raises(bench.MeasurementError):
        bench.worst_share({})
    with pytest.raises(bench.MeasurementError):
        bench.worst_share({"a": 0.1, "b": float("nan")})


# settled currents and spread

def test_settled_value_reads_the_last_point():
    time = np.linspace(0, 60e-9, 601)
    wave = 3e-6 * (1 - np.exp(-time / 2e-9))
    assert bench.settled_value(time, wave, 60e-9, "settled") == pytest.approx(3e-6)


def test_unsettled_or_short_or_garbled_run_fails():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(bench.MeasurementError, match="not settled"):
        bench.settled_value(time, 3e-6 * time / time[-1], 60e-9, "ramping")
    with pytest.raises(bench.MeasurementError, match="stopped"):
        bench.settled_value(time[:300], np.full(300, 3e-6), 60e-9, "short")
    wave = np.full(601, 3e-6)
    wave[10] = np.nan
    with pytest.raises(bench.MeasurementError, match="garbled"):
        bench.settled_value(time, wave, 60e-9, "garbled")


def test_spread_of_a_known_set():
    sigma, low, high = bench.spread([90e-6, 110e-6])
    assert sigma == pytest.approx(np.sqrt(2) * 10 / 100 * 100)
    assert (low, high) == (90e-6, 110e-6)
    assert bench.spread([110e-6, 90e-6]) == pytest.approx((sigma, low, high))
    with pytest.raises(bench.MeasurementError):
        bench.spread([90e-6])
    with pytest.raises(bench.MeasurementError):
        bench.spread([90e-6, float("nan")])


# seeded netlist

def test_seed_draws_reach_the_reference_and_the_tails_only():
    lines = bench.seeded_cells(tree_cells(), 4)
    for device in bench.REFERENCE_DEVICES + bench.TAIL_DEVICES:
        assert draw_of(lines, device) is not None
    for device in ("nrcmltail", "nswpass", "n1a", "nl1a"):
        assert draw_of(lines, device) is None
    assert sum(line.startswith(".subckt bias_seed4 ") for line in lines) == 1
    assert ".ends lpf_seed4" in lines
    assert bench.seeded_cells(tree_cells(), 4) == lines
    assert bench.seeded_cells(tree_cells(), 5) != lines


def test_seed_zero_is_the_nominal_block():
    assert not any("delvtrand" in line for line in bench.seeded_cells(tree_cells(), 0))


def test_seeded_cells_fail_on_a_missing_device():
    with pytest.raises(bench.MeasurementError, match="ndbc"):
        bench.seeded_cells(tree_cells().replace("ndbc vb_bc", "ndiode vb_bc"), 1)
    with pytest.raises(bench.MeasurementError, match="nfin"):
        bench.seeded_cells(re.sub(r"(ngma gma gma vss vss nmos_slvt l=20n) nfin=\d+", r"\1", tree_cells()), 1)


def test_include_sets_the_zero_state_only_when_asked():
    held = bench.seed_include(tree_cells(), 3, True, 0.7)
    ramped = bench.seed_include(tree_cells(), 3, False, 0.7)
    assert ".ic v(xbias.gmp)=0.7 v(xbias.gbc)=0.7 v(xbias.gma)=0 v(xbias.gms)=0 v(xbias.gmsu)=0" in held
    assert ".ic" not in ramped
    for saved in bench.SAVED.values():
        assert saved in held and saved in ramped
