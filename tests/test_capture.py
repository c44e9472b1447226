import gzip
import sys
import types

import numpy as np
import pytest

from navduo import lane as lane_module
from navduo import liberty, measure, rawfile
from test_lane_measure import synthetic_plot

VDD = 0.7


class FlatSetup:
    """Setup of rise ps for a rising data edge and fall ps for a falling one, at any slew."""

    def __init__(self, rise, fall=None):
        self.rise = rise
        self.fall = rise if fall is None else fall
        self.calls = []

    def lookup(self, data_slew, clock_slew, rising):
        self.calls.append((data_slew, clock_slew, rising))
        return self.rise if rising else self.fall


def square(t, first, period, edge):
    """0 to VDD clock, rising through mid level at first + n * period, with linear edges."""
    phase = np.mod(t - first + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * np.where(phase < period / 2, rise, 1 - fall)


def decision_wave(t, times, levels, edge):
    """bc_dec taking levels[k] through mid level at times[k]."""
    wave = np.full(t.shape, VDD * levels[0] if len(levels) else 0.0)
    previous = levels[0]
    for at, level in zip(times, levels):
        if level != previous:
            ramp = np.clip((t - at) / edge + 0.5, 0, 1)
            wave = np.where(t >= at - edge / 2, VDD * (previous + (level - previous) * ramp), wave)
        previous = level
    return wave


@pytest.fixture
def waves():
    # slicer clock at phase 3 (187.5 ps after ck2g_dig), decisions through mid level 140 ps after it
    t = np.arange(0, 4e-9, 0.25e-12)
    clock = square(t, 0.5e-9, 500e-12, 10e-12)
    slicer_edges = 0.5e-9 + 187.5e-12 + 500e-12 * np.arange(1, 6)
    levels = [0, 1, 0, 1, 1, 0]
    times = np.concatenate([[0.3e-9], slicer_edges + 140e-12])
    decision = decision_wave(t, times, levels, 10e-12)
    return t, clock, slicer_edges, decision


def test_settled_gives_last_crossing():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.2e-9, 0.0, VDD)
    v = np.where((t > 0.4e-9) & (t < 0.5e-9), 0.0, v)
    at, high = measure.settled(t, v, VDD / 2, 0.1e-9, 0.9e-9)
    assert at == pytest.approx(0.5e-9, abs=1.5e-12)
    assert high


def test_settled_without_crossing_is_the_start():
    t = np.linspace(0, 1e-9, 101)
    at, high = measure.settled(t, np.zeros(t.shape), VDD / 2, 0.2e-9, 0.8e-9)
    assert at == 0.2e-9
    assert not high


def test_transition_is_ten_to_ninety_percent():
    t = np.arange(0, 200e-12, 0.1e-12)
    v = VDD * np.clip((t - 50e-12) / 40e-12, 0, 1)
    assert measure.transition(t, v, 0.0, VDD, 70e-12, 60e-12) == pytest.approx(32e-12, rel=0.01)
    assert measure.transition(t, VDD - v, 0.0, VDD, 70e-12, 60e-12) == pytest.approx(32e-12, rel=0.01)


@pytest.mark.parametrize("phase, polarity", [(0, +1), (3, +1), (4, -1), (7, -1)])
def test_capture_polarity(phase, polarity):
    assert measure.capture_polarity(phase) == polarity


@pytest.mark.parametrize("phase", [-1, 8])
def test_capture_polarity_rejects_bad_phase(phase):
    with pytest.raises(measure.MeasureError):
        measure.capture_polarity(phase)


def test_capture_margin_on_the_rising_edge(waves):
    t, clock, slicer_edges, decision = waves
    setup = FlatSetup(20e-12 * 1e12, 5e-12 * 1e12)
    timing = measure.capture_timing(t, decision, clock, VDD, slicer_edges, 3, setup)
    # next rising edge at 312.5 ps, decision at 140 ps, 20 ps setup on a rising decision
    assert timing.to_capture == pytest.approx(312.5e-12, abs=0.5e-12)
    assert timing.margin == pytest.approx(152.5e-12, abs=0.5e-12)
    assert list(timing.flipped) == [True, True, True, False, True]
    assert list(timing.high) == [True, False, True, True, False]
    assert np.isnan(timing.margins[3])
    # 10 ps edges are 8 ps from 10 to 90 %
    data_slew, clock_slew, _ = setup.calls[0]
    assert data_slew == pytest.approx(8, abs=0.2)
    assert clock_slew == pytest.approx(8, abs=0.2)


def test_capture_margin_on_the_falling_edge(waves):
    t, clock, slicer_edges, decision = waves
    # the same decisions as phase 7 would be taken on the falling edge 62.5 ps after the slicer clock
    timing = measure.capture_timing(t, decision, clock, VDD, slicer_edges, 7, FlatSetup(0.0))
    assert timing.to_capture == pytest.approx(62.5e-12, abs=0.5e-12)
    assert timing.margin == pytest.approx(-77.5e-12, abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(30.0, 5.0), (5.0, 30.0)])
def test_capture_worst_follows_the_setup(waves, rise, fall):
    t, clock, slicer_edges, decision = waves
    timing = measure.capture_timing(t, decision, clock, VDD, slicer_edges, 3, FlatSetup(rise, fall))
    assert timing.high[timing.worst] == (rise > fall)
    assert timing.margin == pytest.approx(172.5e-12 - max(rise, fall) * 1e-12, abs=0.5e-12)


def test_capture_without_a_change_fails(waves):
    t, clock, slicer_edges, _ = waves
    with pytest.raises(measure.MeasureError):
        measure.capture_timing(t, np.zeros(t.shape), clock, VDD, slicer_edges, 3, FlatSetup(0.0))


def test_capture_without_a_clock_fails(waves):
    t, _, slicer_edges, decision = waves
    with pytest.raises(measure.MeasureError):
        measure.capture_timing(t, decision, np.zeros(t.shape), VDD, slicer_edges, 3, FlatSetup(0.0))


def test_capture_past_the_end_fails(waves):
    t, clock, slicer_edges, decision = waves
    with pytest.raises(measure.MeasureError):
        measure.capture_timing(t, decision, clock, VDD, np.append(slicer_edges, 3.9e-9), 3, FlatSetup(0.0))


def test_capture_garbled_wave_fails(waves):
    t, clock, slicer_edges, decision = waves
    decision = decision.copy()
    decision[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.capture_timing(t, decision, clock, VDD, slicer_edges, 3, FlatSetup(0.0))


@pytest.mark.parametrize("figures, name, value", [
    ({"a": 3.0, "b": 1.0}, "b", 1.0),
    ({"b": 1.0, "a": 3.0}, "b", 1.0),
    ({(1, 30.0): -2.0, (5, -1.0): 4.0}, (1, 30.0), -2.0),
])
def test_worst_in_either_order(figures, name, value):
    assert measure.worst(figures) == (name, value)


@pytest.mark.parametrize("figures", [{}, {"a": 1.0, "b": float("nan")}])
def test_worst_of_nothing_fails(figures):
    with pytest.raises(measure.MeasureError):
        measure.worst(figures)


LIBRARY = """library (demo) {
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10");
    index_2 ("5, 10");
  }
  cell (BUFx2_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    pin (D) {
      capacitance : 0.56;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("-1, -1", "-1, -1");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("-1, -1", "-1, -1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "(RESETN * SETN)";
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("99, 99", "99, 99");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("99, 99", "99, 99");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("10, 20", "30, 40");
        }
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
"""


def test_setup_table_reads_the_unconditional_arc():
    table = liberty.setup_table(LIBRARY)
    # rows are the data slew and columns the clock slew
    assert table.lookup(5, 10, True) == pytest.approx(20)
    assert table.lookup(10, 5, True) == pytest.approx(30)
    assert table.lookup(7.5, 7.5, True) == pytest.approx(25)
    assert table.lookup(10, 10, False) == pytest.approx(4)


def test_setup_below_the_fastest_slew_continues_the_first_segment():
    table = liberty.setup_table(LIBRARY)
    assert table.lookup(2.5, 5, True) == pytest.approx(0)
    assert table.lookup(5, 2.5, True) == pytest.approx(5)


@pytest.mark.parametrize("data_slew, clock_slew", [(20, 5), (5, 20), (0, 5), (5, float("nan"))])
def test_setup_outside_the_table_fails(data_slew, clock_slew):
    table = liberty.setup_table(LIBRARY)
    with pytest.raises(liberty.LibertyError):
        table.lookup(data_slew, clock_slew, True)


def test_pin_capacitance():
    assert liberty.pin_capacitance(LIBRARY, "BUFx2_ASAP7_75t_R", "A") == pytest.approx(0.5)


@pytest.mark.parametrize("text", [LIBRARY.replace("setup_rising", "setup_falling"),
                                  LIBRARY.replace("DFFASRHQNx1", "DFFHQNx1"),
                                  LIBRARY[:len(LIBRARY) // 2]])
def test_garbled_library_fails(text):
    with pytest.raises(liberty.LibertyError):
        liberty.setup_table(text)


def test_library_files_by_corner(tmp_path):
    (tmp_path / "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib").write_text(LIBRARY)
    with gzip.open(tmp_path / "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz", "wt") as handle:
        handle.write(LIBRARY.replace("BUFx2", "BUFx8") + LIBRARY)
    assert liberty.capture_setup("ss", tmp_path).lookup(5, 5, True) == pytest.approx(10)
    assert liberty.logic_pins("ss", tmp_path) == (pytest.approx(0.5), pytest.approx(0.5))
    with pytest.raises(liberty.LibertyError):
        liberty.capture_setup("tt", tmp_path)
    with pytest.raises(liberty.LibertyError):
        liberty.capture_setup("nokit", tmp_path)


def test_library_needs_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(liberty.LibertyError):
        liberty.capture_setup("tt")


def lane_at(phase, setup):
    corner = types.SimpleNamespace(name="tt", vdd=VDD)
    bench = lane_module.Lane(corner, dict(lane_module.CODES, sel=phase), forward_sent=480)
    bench.capture_setup = lambda: setup
    return bench


def delayed(plot, vector, delay):
    data = plot.data.copy()
    t = data[:, plot.names.index("time")]
    column = plot.names.index(vector)
    data[:, column] = np.interp(t - delay, t, data[:, column])
    return rawfile.Plot(plot.name, plot.names, data)


# the synthetic slice: slicer clock 25 ps after its phase, bc_dec through mid level 35 ps after
# that, ck2g_dig through mid level 20 ps after phase 0. Its vss sits 30 mV up, which moves each
# 10 ps edge by about 0.4 ps against the slice's ground.
@pytest.mark.parametrize("phase, to_capture", [(3, 500 - 187.5 - 5), (4, 500 - 5)])
def test_lane_captures_on_the_rule_edge(phase, to_capture):
    bench = lane_at(phase, FlatSetup(20.0))
    figures = bench.measure([synthetic_plot(bench)])
    assert figures["back_capture_margin_ps"] == pytest.approx(to_capture - 35 - 20, abs=1.5)
    assert figures["back_errors"] == 0


def test_lane_late_decision_is_counted():
    bench = lane_at(3, FlatSetup(20.0))
    plot = delayed(synthetic_plot(bench), "v(bc_dec)", 300e-12)
    figures = bench.measure([plot])
    assert figures["back_capture_margin_ps"] == pytest.approx(307.5 - 335 - 20, abs=1.5)
    assert figures["back_errors"] > figures["back_bits"] / 4


def test_lane_without_the_logic_clock_fails():
    bench = lane_at(3, FlatSetup(20.0))
    plot = synthetic_plot(bench)
    plot.names[plot.names.index("v(ck2g_dig)")] = "v(other)"
    with pytest.raises(rawfile.RawError):
        bench.measure([plot])


def test_capture_bench_parameters():
    capture = load_capture_bench()
    params = capture.deck_params(6, 0.85, 0.53)
    assert (params["sel2"], params["sel1"], params["sel0"]) == (1, 1, 0)
    assert params["phase"] == 6
    assert params["cpin_dig"] == "0.85f"


def chain_plot(size, invert=False):
    """One chain of the capture deck at phase 1: slicer edges 100 ps after ck2g_dig rises, input
    sign flipping 250 ps after each edge, bc_dec through mid level 120 ps after each edge."""
    t = np.arange(0, 3.2e-9, 0.25e-12)
    edges = 0.6e-9 + 500e-12 * np.arange(5)
    levels = [0] + [1 - (cycle % 2) for cycle in range(5)]
    if invert:
        levels = [0] + [cycle % 2 for cycle in range(5)]
    sign = np.where(np.mod(np.floor((t - 0.85e-9) / 500e-12), 2) == 0, -1.0, 1.0)
    vectors = {
        "time": t,
        "v(ck_dig_a)": square(t, 0.5e-9, 500e-12, 10e-12),
        "v(ck_slicer_a)": np.where(t < 0.59e-9, 0.0, square(t, 0.6e-9, 500e-12, 10e-12)),
        "v(dec_a)": decision_wave(t, np.concatenate([[0.3e-9], edges + 120e-12]), levels, 10e-12),
        "v(sl_a_p)": 0.46 + sign * size / 2,
        "v(sl_a_n)": 0.46 - sign * size / 2,
    }
    names = list(vectors)
    return rawfile.Plot("transient", names, np.column_stack([vectors[name] for name in names]))


def load_capture_bench():
    sys.path.insert(0, str(lane_module.spicerun.ROOT / "bench"))
    import capture
    return capture


def test_capture_bench_times_both_signs():
    capture = load_capture_bench()
    cases = capture.chain_cases(chain_plot(30e-3), "a", 30e-3, VDD, 1, FlatSetup(20.0))
    assert sorted(cases) == [-30.0, 30.0]
    for case in cases.values():
        assert case["margin"] == pytest.approx(260e-12, abs=0.5e-12)
        assert case["to_capture"] == pytest.approx(400e-12, abs=0.5e-12)
        assert case["valid"] == pytest.approx(120e-12, abs=0.5e-12)


@pytest.mark.parametrize("plot", [chain_plot(30e-3, invert=True), chain_plot(20e-3)])
def test_capture_bench_rejects_a_wrong_decision_or_input(plot):
    capture = load_capture_bench()
    with pytest.raises(capture.SimulationError):
        capture.chain_cases(plot, "a", 30e-3, VDD, 1, FlatSetup(20.0))
