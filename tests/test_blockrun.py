import pytest

from navduo import blockrun, spicerun

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 3201

  Measurements for Transient Analysis

phi0_rise           =   1.07535e-09
phi0_width_ps       =  5.94547e+01
ck_current          =  -1.770625e-04 from=  1.050000e-09 to=  1.300250e-09
phi_spread_ps       =  4.15305e+00


Total analysis time (seconds) = 25.2753
"""


def test_measurements_are_read_with_sign_and_exponent():
    figures = blockrun.measures(LOG)
    assert figures == {"phi0_rise": pytest.approx(1.07535e-9), "phi0_width_ps": pytest.approx(59.4547),
                       "ck_current": pytest.approx(-1.770625e-4), "phi_spread_ps": pytest.approx(4.15305)}


def test_a_failed_measurement_fails():
    with pytest.raises(spicerun.SimulationError):
        blockrun.measures(LOG.replace("4.15305e+00", "failed"))


def test_a_log_without_measurements_fails():
    with pytest.raises(spicerun.SimulationError):
        blockrun.measures(LOG.split("  Measurements")[0])
    with pytest.raises(spicerun.SimulationError):
        blockrun.measures("  Measurements for Transient Analysis\n\nTotal analysis time (seconds) = 1\n")


def small_corner(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=0.7 rscale=1 cscale=1\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    class Corner:
        header = tmp_path / "header.spice"
        netlist = tmp_path / "cells.spice"
    return Corner()


DECK = """rc step
.include corner.inc
.param res=1k
v1 a 0 pulse(0 {vdd} 10p 1p 1p 1n 2n)
r1 a b {res}
c1 b 0 10f
.tran 0.1p 100p
.meas tran half when v(b)={vdd/2} rise=1
.meas tran delay_ps param='(half-10.5p)*1e12'
.end
"""


def test_a_deck_gives_its_measurements_and_raw_file(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    figures, plots = blockrun.run(deck, tmp_path / "run", small_corner(tmp_path), params={"res": "2k"},
                                  raw=True, required=["v(b)"])
    # 0.693 RC of 2 kohm and 10 fF
    assert figures["delay_ps"] == pytest.approx(13.9, abs=0.3)
    assert "v(b)" in plots[0]


def test_a_deck_whose_measurement_fails_does_not_run(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK.replace("rise=1", "rise=5"))
    with pytest.raises(spicerun.SimulationError):
        blockrun.run(deck, tmp_path / "run", small_corner(tmp_path))
