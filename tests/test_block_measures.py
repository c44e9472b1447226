import pathlib
import sys

import numpy as np
import pytest

from navduo import spicerun

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench" / "review"))

import r7_hybrid  # noqa: E402

LOG = """Circuit: slice supply network

 Measurements for AC Analysis

zmax                =  9.379734e-01 at=  3.349654e+08
zmax_freq           =  3.349654e+08

 Measurements for Transient Analysis

ripple              =  1.445312e-02 from=  1.000000e-07 to=  1.000000e-06
"""


def test_measures_read_known_values(tmp_path):
    log = tmp_path / "pdn.log"
    log.write_text(LOG)
    values = spicerun.measures(log, ["zmax", "zmax_freq", "ripple"])
    assert values["zmax"] == pytest.approx(0.9379734)
    assert values["zmax_freq"] == pytest.approx(3.349654e8)
    assert values["ripple"] == pytest.approx(1.445312e-2)


def test_missing_failed_or_absent_measure_fails(tmp_path):
    log = tmp_path / "pdn.log"
    log.write_text(LOG.replace("ripple              =  1.445312e-02", "ripple              =  failed"))
    with pytest.raises(spicerun.SimulationError):
        spicerun.measures(log, ["ripple"])
    with pytest.raises(spicerun.SimulationError):
        spicerun.measures(log, ["ripple_in"])
    with pytest.raises(spicerun.SimulationError):
        spicerun.measures(tmp_path / "none.log", ["zmax"])


def ac_plot(error, gain=0.8):
    freq = np.logspace(7, 9.3, 200)
    pad = np.ones_like(freq) + 0j
    outp = gain * pad
    # the error grows with frequency and peaks at 1 GHz inside the band
    shape = np.where(freq <= 1e9, freq / 1e9, 0.0)
    outn = outp * (1 - error * shape)
    return {"frequency": freq + 0j, "v(outp)": outp, "v(outn)": outn, "v(pad)": pad}


def test_best_code_has_the_smallest_worst_error_in_both_orders():
    for errors, best in (([0.03, 0.012, 0.05], 1), ([0.05, 0.03, 0.012], 2)):
        worst, code, gain = r7_hybrid.worst_mismatch([ac_plot(e) for e in errors])
        assert code == best
        assert worst == pytest.approx(1.2, rel=0.01)
        assert gain == pytest.approx(0.8)


def test_mismatch_without_a_vector_fails():
    plot = ac_plot(0.01)
    del plot["v(pad)"]
    with pytest.raises(spicerun.SimulationError):
        r7_hybrid.worst_mismatch([plot])


def test_echo_swing_of_a_slow_sine():
    stop = r7_hybrid.ECHO_START + r7_hybrid.ECHO_BITS * r7_hybrid.BIT_TIME
    time = np.linspace(0, stop, 300001)
    # 3 mVpp at 20 MHz passes the 1 GHz low pass, and a pad-to-output gain of 0.5 doubles it
    wave = 1.5e-3 * np.sin(2 * np.pi * 20e6 * time)
    assert r7_hybrid.echo_swing(time, wave, 0.5) == pytest.approx(6e-3, rel=0.02)
    assert r7_hybrid.echo_swing(time, -wave, 1.0) == pytest.approx(3e-3, rel=0.02)


def test_echo_of_a_short_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(spicerun.SimulationError):
        r7_hybrid.echo_swing(time, np.zeros_like(time), 1.0)


def test_committed_stimulus_matches_its_generator():
    sys.path.insert(0, str(r7_hybrid.BLOCKS))
    import stimulus

    assert (r7_hybrid.BLOCKS / "hybrid_prbs7.inc").read_text() == "\n".join(stimulus.echo_text()) + "\n"
    assert (r7_hybrid.BLOCKS / "pdn_draw.inc").read_text() == "\n".join(stimulus.draw_text()) + "\n"
    assert "stimulus.py" in stimulus.echo_text()[0]
