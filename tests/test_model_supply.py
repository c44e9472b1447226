import types

import numpy as np
import pytest

from navduo import spicerun
from navduo.model import supply

# package and grid of bench/package.sp at rscale 1, and the line's 6 ohm of DC resistance
PACKAGE_OHM = 0.05
GRID_OHM = 0.2
LINE_DC_OHM = 6.0
LOW = 0


@pytest.fixture(scope="module")
def network(tmp_path_factory):
    directory = tmp_path_factory.mktemp("supply")
    init = directory / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    header = directory / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1\n.param cscale=1\n")
    corner = types.SimpleNamespace(header=header, netlist=spicerun.ROOT / "spice" / "decap.sp", vdd=0.7)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(init))
        return supply.network(corner, directory / "runs")


def value(network, key, index=LOW):
    return complex(network[key + "_re"][index], network[key + "_im"][index])


def test_sweep_starts_low_enough_for_the_resistive_answers(network):
    assert network["supply_freq_hz"][LOW] == pytest.approx(10e6)
    assert network["supply_sources"] == list(supply.SOURCES)


def test_neighbour_supply_current_splits_the_rails(network):
    # 1 A drawn from nb1_vdd into nb1_vss crosses both package halves of 50 mohm and 200 ph; at 10 mhz
    # the decaps return a little of it, which shows in the inductive part alone
    drv, vss = value(network, "rail_drv_supply1_ohm"), value(network, "rail_vss_supply1_ohm")
    assert drv.real == pytest.approx(-PACKAGE_OHM, rel=0.02)
    assert vss.real == pytest.approx(PACKAGE_OHM, rel=0.02)
    assert -drv.imag == pytest.approx(2 * np.pi * 10e6 * 200e-12, rel=0.15)
    # the pad follows vdd_drv through 50 ohm against the line's 56 ohm to the quiet far end
    share = 50 / (50 + LINE_DC_OHM + 50)
    assert value(network, "bounce_supply1_ohm") == pytest.approx(drv * share, rel=0.03)


def test_driver_current_comes_from_vdd_through_the_line(network):
    # 1 A more into the pad is 1 A less from the dummy; the line takes 50/106 of it from the far end,
    # which the package's vdd half and the grid supply in place of the dummy
    share = 50 / (50 + LINE_DC_OHM + 50)
    drop = share * (PACKAGE_OHM + GRID_OHM)
    assert value(network, "rail_drv_dq_ohm").real == pytest.approx(-drop, rel=0.03)
    assert abs(value(network, "rail_vss_dq_ohm")) < 0.05 * drop
    assert value(network, "bounce_dq_ohm").real == pytest.approx(-drop * share, rel=0.03)


def test_both_neighbours_see_the_same_network(network):
    for kind in ("bounce", "rail_drv"):
        first = np.array(network[f"{kind}_nb1_ohm_re"]) + 1j * np.array(network[f"{kind}_nb1_ohm_im"])
        second = np.array(network[f"{kind}_nb2_ohm_re"]) + 1j * np.array(network[f"{kind}_nb2_ohm_im"])
        assert np.max(abs(first - second)) < 1e-3 * np.max(abs(first))


def test_rails_reach_the_far_end_at_high_frequency(network):
    freq = np.array(network["supply_freq_hz"])
    index = int(np.argmin(abs(freq - 8e9)))
    # the line's return through the shared package inductance is the largest term there
    assert abs(value(network, "rail_vss_nb1_ohm", index)) > 1.0
    assert abs(value(network, "bounce_nb1_ohm", index)) > 0.3


def test_slice_without_decap_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.sp"
    netlist.write_text(".subckt slice vdd_drv vss\nrload vdd_drv vss 1k\n.ends slice\n")
    monkeypatch.setattr(supply, "SLICE", netlist)
    with pytest.raises(spicerun.SimulationError):
        supply.slice_decaps()


def test_decap_on_a_foreign_net_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.sp"
    netlist.write_text("xdecap_drv vdd_drv pad_dq decap c=324p\n")
    monkeypatch.setattr(supply, "SLICE", netlist)
    with pytest.raises(spicerun.SimulationError):
        supply.slice_decaps()


def test_deck_with_other_decaps_than_the_slice_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "slice.sp"
    netlist.write_text("xdecap_drv vdd_drv vss decap c=300p\nxdecap_dig vdd_dig vss decap c=54p\n")
    monkeypatch.setattr(supply, "SLICE", netlist)
    with pytest.raises(spicerun.SimulationError):
        supply.deck_decaps()


def test_missing_header_fails(tmp_path):
    corner = types.SimpleNamespace(header=tmp_path / "none.spice", netlist=spicerun.ROOT / "spice" / "decap.sp",
                                   vdd=0.7)
    with pytest.raises(spicerun.SimulationError):
        supply.network(corner, tmp_path / "runs")
