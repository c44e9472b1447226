import importlib.util
import pathlib
import types

import numpy as np
import pytest

from navduo import lane, measure, rawfile
from test_lane_measure import synthetic_plot

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("idle_wake", ROOT / "bench" / "idle_wake.py")
idle_wake = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(idle_wake)

UI = lane.UI
START = lane.START
CODES = dict(hyb=16, ofs=0, sel=1, post=2)
CORNER = types.SimpleNamespace(name="tt", vdd=0.7, includes=lambda wireload: "* slice cells")


def source_line(deck, name):
    lines = [line for line in deck.splitlines() if line.lower().startswith(f"v{name} ")]
    assert len(lines) == 1, f"{len(lines)} sources v{name}"
    return lines[0]


# lane decks


def test_default_deck_is_unchanged_by_an_all_on_schedule():
    for forward_sent in (200, lane.FORWARD_SENT):
        default = lane.Lane(CORNER, CODES, forward_sent=forward_sent).deck()
        assert lane.Lane(CORNER, CODES, forward_sent=forward_sent, en_fc_on=(0, 0, 0, 0)).deck() == default


def test_a_schedule_changes_only_the_forward_enables():
    default = lane.Lane(CORNER, CODES, forward_sent=200).deck().splitlines()
    staged = lane.Lane(CORNER, CODES, forward_sent=200, en_fc_on=(2e-9, None, 0, 5e-9)).deck().splitlines()
    assert len(staged) == len(default)
    changed = [new.split()[0] for old, new in zip(default, staged) if old != new]
    assert changed == ["ven_fc0", "ven_fc1", "ven_fc3"]
    with pytest.raises(ValueError):
        lane.Lane(CORNER, CODES, en_fc_on=(0, 0, 0))


def test_idle_lane_holds_every_forward_group_off():
    deck = idle_wake.idle_lane(CORNER, CODES).deck()
    for group in range(4):
        assert source_line(deck, f"en_fc{group}").split()[3:] == ["0"]
    assert source_line(deck, "en_ck").split()[3:] == ["0.7"]
    assert source_line(deck, "en_bc").split()[3:] == ["0.7"]


def test_wake_lane_raises_one_group_per_word_clock():
    deck = idle_wake.wake_lane(CORNER, CODES).deck()
    leave = START + 3 * 2e-9 + lane.LAUNCH
    for group in range(4):
        fields = source_line(deck, f"en_fc{group}").removesuffix(")").split("pwl(")[1].split()
        points = np.array(fields, dtype=float).reshape(-1, 2)
        assert points[:, 1].tolist() == [0.0, 0.0, 0.7]
        assert points[1, 0] == pytest.approx(leave + group * 2e-9, abs=1e-15)
        assert points[2, 0] - points[1, 0] == pytest.approx(lane.DATA_EDGE)


def test_first_wake_word_is_the_one_sampled_at_the_edge_that_leaves_idle():
    # it reaches d2g in the 2 GHz cycle after that edge, and the run ends with the last word
    first = idle_wake.first_wake_bit()
    assert first % 32 == lane.WORD_UI
    assert START + lane.LAUNCH + first // lane.WORD_UI * lane.CLOCK_PERIOD == pytest.approx(
        idle_wake.leave_time() + lane.CLOCK_PERIOD)
    assert idle_wake.wake_lane(CORNER, CODES).forward_sent == first + idle_wake.WAKE_WORDS * 32


# codes


def test_codes_parse_with_a_signed_offset():
    corner, codes = idle_wake.parse_codes("ss:hyb=12,ofs=-3,sel=2,post=2")
    assert corner == "ss" and codes == dict(hyb=12, ofs=35, sel=2, post=2)
    assert idle_wake.parse_codes("tt:post=2,sel=1,ofs=+0,hyb=16")[1] == CODES
    assert idle_wake.parse_codes("tt:hyb=16,ofs=+3,sel=1,post=2")[1]["ofs"] == 3
    assert idle_wake.format_codes("ss", codes) == "ss:hyb=12,ofs=-3,sel=2,post=2"
    assert idle_wake.codes_of(idle_wake.code_figures(codes)) == codes
    assert idle_wake.code_figures(codes)["code_ofs"] == -3


@pytest.mark.parametrize("text", ["tt:hyb=16,ofs=0,sel=1", "tt:hyb=16,ofs=0,sel=1,post=2,hyb=3",
                                  "nokit:hyb=16,ofs=0,sel=1,post=2", "tt:hyb=32,ofs=0,sel=1,post=2",
                                  "tt:hyb=16,ofs=-32,sel=1,post=2", "tt:hyb=1.5,ofs=0,sel=1,post=2",
                                  "tt:hyb=16,offset=0,sel=1,post=2", "tt"])
def test_garbled_codes_fail(text):
    with pytest.raises(ValueError):
        idle_wake.parse_codes(text)


def test_runs_are_corner_and_kind():
    assert idle_wake.job_list(["ff:idle", "tt:wake"]) == [("ff", "idle"), ("tt", "wake")]
    for bad in (["tt:sleep"], ["nokit:idle"], ["tt:idle", "tt:idle"], ["tt"]):
        with pytest.raises(ValueError):
            idle_wake.job_list(bad)


# per-word errors and words to error-free


def test_word_errors_count_each_word():
    sent = np.zeros(128, dtype=np.int8)
    decisions = sent.copy()
    decisions[[0, 31, 32, 127]] = 1
    assert idle_wake.word_errors(decisions, sent).tolist() == [2, 1, 0, 1]
    assert idle_wake.word_errors(decisions, sent, word_bits=64).tolist() == [3, 1]


@pytest.mark.parametrize("decisions, sent", [(np.zeros(64), np.zeros(63)), (np.zeros(60), np.zeros(60)),
                                             (np.zeros(0), np.zeros(0)), (np.full(32, 2), np.zeros(32)),
                                             (np.zeros((2, 32)), np.zeros((2, 32)))])
def test_word_errors_fail_on_garbled_input(decisions, sent):
    with pytest.raises(measure.MeasureError):
        idle_wake.word_errors(decisions, sent)


@pytest.mark.parametrize("errors, words", [([4, 0, 1, 0, 0, 0, 0, 0], 3), ([1, 0, 4, 0, 0, 0, 0, 0], 3),
                                           ([0, 0, 0, 0, 2, 0, 0, 0, 0], 5), ([0] * 6, 0), ([7, 0, 0, 0, 0], 1)])
def test_words_to_error_free_counts_to_the_last_failing_word(errors, words):
    assert idle_wake.words_to_error_free(errors, settled_words=4) == (words, True)


def test_an_error_among_the_settled_words_is_a_lower_bound():
    assert idle_wake.words_to_error_free([3, 0, 0, 0, 0, 1, 0, 0], settled_words=4) == (8, False)
    assert idle_wake.words_to_error_free([0, 0, 0, 0, 0, 0, 0, 9], settled_words=4) == (8, False)


@pytest.mark.parametrize("errors", [[0, 0, 0], [], [0, -1, 0, 0, 0], [[0, 0], [0, 0]]])
def test_words_to_error_free_fails_on_garbled_input(errors):
    with pytest.raises(measure.MeasureError):
        idle_wake.words_to_error_free(errors, settled_words=4)


# average power


def test_average_power_over_whole_cycles():
    period = lane.CLOCK_PERIOD
    t = np.arange(0, 40e-9, 0.5e-12)
    phase = np.mod(t - START, period)
    # 10 mW, and 40 mW more for 100 ps of every 500 ps cycle, with 10 ps ramps
    power = 0.01 + 0.04 * np.clip(np.minimum(phase, 110e-12 - phase) / 10e-12, 0, 1)
    watts, cycles = idle_wake.average_power(t, power, START + 10e-9, START + 30e-9, START, period)
    assert watts == pytest.approx(0.01 + 0.04 * 100e-12 / period, rel=1e-4)
    assert cycles == 40
    # a window that starts inside the pulse loses that part-cycle, which must not count
    watts, cycles = idle_wake.average_power(t, power, START + 10.05e-9, START + 30.3e-9, START, period)
    assert cycles == 39
    assert watts == pytest.approx(0.018, rel=1e-4)
    assert idle_wake.average_power(t, -power, START, START + 5e-9, START, period)[0] == pytest.approx(-0.018, rel=1e-4)


def test_average_power_fails_outside_the_run():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        idle_wake.average_power(t, np.ones(t.size), 5e-9, 12e-9, START, lane.CLOCK_PERIOD)
    with pytest.raises(measure.MeasureError):
        idle_wake.average_power(t, np.ones(t.size), 5e-9, 5.2e-9, START, lane.CLOCK_PERIOD)
    power = np.ones(t.size)
    power[100] = np.nan
    with pytest.raises(measure.MeasureError):
        idle_wake.average_power(t, power, 2e-9, 8e-9, START, lane.CLOCK_PERIOD)


# idle run


@pytest.fixture
def idle_bench():
    return idle_wake.idle_lane(types.SimpleNamespace(name="tt", vdd=0.7), dict(CODES, sel=4))


def test_idle_figures_on_known_supplies(idle_bench):
    # 0.69 V x 20 mA and 0.7 V x (10 mA + 40 mA for 100 ps of every 500 ps) into the slice,
    # 0.7 V x 10 mA at the far end besides the back-channel driver
    found = idle_wake.measure_idle(idle_bench, synthetic_plot(idle_bench))
    assert found["slice_mw"] == pytest.approx(0.69 * 20 + 0.7 * 18, rel=0.002)
    assert found["slice_drv_mw"] == pytest.approx(0.69 * 20, rel=0.002)
    assert found["slice_dig_mw"] == pytest.approx(0.7 * 18, rel=0.002)
    assert found["termination_mw"] == pytest.approx(7.0, rel=0.002)
    assert found["power_cycles"] == 64
    assert found["back_errors"] == 0 and found["back_bits"] == 64

    # the driver's half share follows its drive, 0.35 mW per volt of fe_drive
    doubled = idle_wake.measure_idle(idle_bench, synthetic_plot(idle_bench, farend_drive=2.0))
    assert doubled["farend_driver_mw"] == pytest.approx(2 * found["farend_driver_mw"], rel=1e-6)
    assert 0.2 < found["farend_driver_mw"] < 0.5
    assert doubled["termination_mw"] == pytest.approx(found["termination_mw"], rel=1e-6)


def test_idle_back_errors_are_counted(idle_bench):
    found = idle_wake.measure_idle(idle_bench, synthetic_plot(idle_bench, back_flips=[40, 50, 51]))
    assert found["back_errors"] == 3
    inverted = idle_wake.measure_idle(idle_bench, synthetic_plot(idle_bench, invert_slicer_output=True))
    assert inverted["back_errors"] == inverted["back_bits"] == 64


@pytest.mark.parametrize("vector", ["v(vdd_dig)", "i(vsense_drv)", "i(vquiet)", "v(bc_dec)"])
def test_idle_fails_on_a_missing_vector(idle_bench, vector):
    plot = synthetic_plot(idle_bench)
    plot.names[plot.names.index(vector)] = "v(other)"
    with pytest.raises(rawfile.RawError):
        idle_wake.measure_idle(idle_bench, plot)


# wake run


@pytest.fixture
def wake_bench():
    return idle_wake.wake_lane(types.SimpleNamespace(name="tt", vdd=0.7), CODES)


def wake_plot(bench, offsets=(), flips=(), delay=4.3 * UI, clock_stop=None):
    """Far-end hybrid output at +-50 mV with 20 ps edges; offsets maps a word after leaving idle to
    the volts added to its bits, and flips lists forward bits sent wrong."""
    t = np.arange(0, bench.stop + 5e-12, 0.5e-12)
    first = START + lane.WORD_UI * UI + delay
    sent = bench.forward.astype(float)
    sent[list(flips)] = 1 - sent[list(flips)]
    levels = np.where(sent > 0, 0.05, -0.05)
    for word, volts in dict(offsets).items():
        start = idle_wake.first_wake_bit() + 32 * word
        levels[start:start + 32] += volts
    position = (t - first) / UI
    index = np.clip(np.floor(position).astype(int), 0, levels.size - 1)
    ramp = np.clip((position - np.floor(position)) * UI / 20e-12, 0, 1)
    hybrid = levels[np.clip(index - 1, 0, None)] + (levels[index] - levels[np.clip(index - 1, 0, None)]) * ramp

    # forwarded clock crossing at data edges, every two ui
    clock = np.where(np.mod(np.floor((t - first) / (2 * UI)), 2) > 0, 0.05, -0.05)
    if clock_stop is not None:
        clock[t > clock_stop] = 0.05
    names = ["time", "v(fe_hyb)", "v(fe_ck)"]
    return rawfile.Plot("transient", names, np.column_stack([t, hybrid, clock]))


def run_wake(bench, plot):
    return idle_wake.measure_wake(bench, plot, idle_wake.first_wake_bit(), idle_wake.WAKE_WORDS)[0]


def word_bits(bench, word):
    start = idle_wake.first_wake_bit() + 32 * word
    return bench.forward[start:start + 32]


def settled_threshold(bench):
    """Mean level of the last four words, 50 mV times the excess of ones."""
    last = idle_wake.first_wake_bit() + 32 * 18
    return 0.05 * (2 * bench.forward[last - 128:last].mean() - 1)


@pytest.mark.parametrize("delay", [4.3 * UI, 11.3 * UI])
def test_settled_wake_has_no_errors(wake_bench, delay):
    found = run_wake(wake_bench, wake_plot(wake_bench, delay=delay))
    assert found["wake_words"] == 0 and found["wake_settled"] == 1
    assert found["wake_bits"] == 18 * 32 and found["wake_errors"] == 0
    assert found["settled_bits"] == 128
    assert found["settled_eye_mv"] == pytest.approx(100, rel=0.02)
    threshold = settled_threshold(wake_bench)
    assert found["settled_threshold_mv"] == pytest.approx(threshold * 1e3, abs=1.0)
    # the 20 ps edges cross a threshold off mid level at different times rising and falling
    assert found["settled_eye_ui"] == pytest.approx(1 - 2 * abs(threshold) / 0.1 * 20e-12 / UI, abs=2 / 64)


def test_planted_errors_land_in_their_words(wake_bench):
    first = idle_wake.first_wake_bit()
    flips = [first + 3, first + 31, first + 32 * 4 + 7, first + 32 * 9]
    found = run_wake(wake_bench, wake_plot(wake_bench, flips=flips))
    errors = [found[f"word_errors_{word:02d}"] for word in range(18)]
    assert errors == [2, 0, 0, 0, 1, 0, 0, 0, 0, 1] + [0] * 8
    assert found["wake_words"] == 10 and found["wake_errors"] == 4
    # a flipped bit reads 50 mV on the wrong side of mid level, measured from the threshold
    threshold = settled_threshold(wake_bench) * 1e3
    wrong = -50 - threshold if wake_bench.forward[first + 32 * 4 + 7] else threshold - 50
    assert found["word_margin_mv_04"] == pytest.approx(wrong, abs=1.5)
    assert found["word_margin_mv_05"] == pytest.approx(50 - abs(threshold), abs=1.5)


@pytest.mark.parametrize("volts, reads_wrong", [(0.08, 0), (-0.08, 1)])
def test_early_words_are_decided_at_the_settled_threshold(wake_bench, volts, reads_wrong):
    # Ten words moved by 80 mV would move a threshold taken over the whole run by over 40 mV and
    # keep them error-free. At the settled threshold every zero (or every one) of them reads wrong.
    found = run_wake(wake_bench, wake_plot(wake_bench, offsets={word: volts for word in range(10)}))
    for word in range(10):
        expected = int(np.count_nonzero(word_bits(wake_bench, word) == reads_wrong))
        assert found[f"word_errors_{word:02d}"] == expected
    assert [found[f"word_errors_{word:02d}"] for word in range(10, 18)] == [0] * 8
    assert found["wake_words"] == 10
    assert found["settled_threshold_mv"] == pytest.approx(settled_threshold(wake_bench) * 1e3, abs=1.0)


def test_errors_in_the_last_words_leave_the_count_unknown(wake_bench):
    last = idle_wake.first_wake_bit() + 32 * 17
    found = run_wake(wake_bench, wake_plot(wake_bench, flips=[last + 5]))
    assert found["wake_settled"] == 0 and found["wake_words"] == 18


def test_a_stopped_forwarded_clock_fails(wake_bench):
    with pytest.raises(measure.MeasureError):
        run_wake(wake_bench, wake_plot(wake_bench, clock_stop=START + 400 * UI))


@pytest.mark.parametrize("vector", ["v(fe_hyb)", "v(fe_ck)"])
def test_wake_fails_on_a_missing_vector(wake_bench, vector):
    plot = wake_plot(wake_bench)
    plot.names[plot.names.index(vector)] = "v(other)"
    with pytest.raises(rawfile.RawError):
        run_wake(wake_bench, plot)


def test_wake_fails_on_a_short_run(wake_bench):
    plot = wake_plot(wake_bench)
    cut = rawfile.Plot(plot.name, plot.names, plot.data[: plot.data.shape[0] * 3 // 4])
    with pytest.raises(measure.MeasureError):
        idle_wake.transient([cut], wake_bench)
    with pytest.raises(measure.MeasureError):
        run_wake(wake_bench, cut)


def test_table_lists_every_run():
    codes = idle_wake.code_figures(dict(CODES, ofs=35))
    results = {("ss", "idle"): dict(codes, slice_mw=6.25, termination_mw=0.5, back_errors=0, back_bits=64, cpu_s=1500),
               ("tt", "wake"): dict(codes, wake_words=5, wake_errors=40, wake_bits=576, back_errors=1, back_bits=70,
                                    cpu_s=1700, word_errors_00=32, word_errors_01=8)}
    lines = idle_wake.table(results)
    idle = next(line for line in lines if line.startswith("ss "))
    assert idle.split()[1:3] == ["6.250", "0.500"] and "16, -3, 1, 2" in idle
    wake = next(line for line in lines if line.startswith("tt "))
    assert wake.split()[1:4] == ["5", "40", "576"] and wake.endswith("32 8")
    with pytest.raises(KeyError):
        idle_wake.table({("tt", "idle"): codes})


def test_word_margins_take_the_side_of_the_bit_sent():
    sent = np.tile([1, 0], 32)
    values = np.where(sent > 0, 0.05, -0.05)
    values[2] = -0.02
    values[41] = 0.01
    assert idle_wake.word_margins(values, sent, threshold=-0.01) == pytest.approx([-0.01, -0.02])
    assert idle_wake.word_margins(values, sent, threshold=0.02) == pytest.approx([-0.04, 0.01])
    assert idle_wake.word_margins(values[::-1], sent[::-1], threshold=-0.01) == pytest.approx([-0.02, -0.01])
    for bad_values, bad_sent in ((values[:-1], sent), (np.where(sent > 0, np.nan, 0.0), sent), (values, sent * 2)):
        with pytest.raises(measure.MeasureError):
            idle_wake.word_margins(bad_values, bad_sent, 0.0)
