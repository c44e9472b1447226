import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench" / "review"))

import r12_ser8to4 as r12  # noqa: E402


def ramps(rise, fall, period=250e-12, vdd=0.7, cycles=4, step=0.1e-12):
    """Rail-to-rail wave with linear rises and falls, high for half of each period."""
    t = np.arange(0, cycles * period, step)
    phase = t % period
    up = np.clip((phase - 20e-12) / rise, 0, 1)
    down = np.clip((phase - 20e-12 - period / 2) / fall, 0, 1)
    return t, vdd * np.where(phase < 20e-12 + period / 2, up, 1 - down)


def test_edge_times_of_unequal_edges_in_both_orders():
    for rise, fall in ((30e-12, 80e-12), (80e-12, 30e-12)):
        t, wave = ramps(rise, fall)
        edges = r12.edge_times(t, wave, 0.07, 0.63)
        assert edges.max() == pytest.approx(0.8 * max(rise, fall), rel=0.01)
        assert edges.min() == pytest.approx(0.8 * min(rise, fall), rel=0.01)


def test_edge_longer_than_one_unit_interval_is_measured():
    t, wave = ramps(100e-12, 100e-12)
    assert r12.edge_times(t, wave, 0.07, 0.63).max() == pytest.approx(80e-12, rel=0.01)


def test_a_kick_that_turns_back_is_no_edge():
    t = np.arange(0, 200e-12, 0.1e-12)
    wave = np.where((t > 50e-12) & (t < 60e-12), 0.3, 0.0)
    assert r12.edge_times(t, wave, 0.07, 0.63).size == 0


def test_rising_and_falling_crossings_are_told_apart():
    t, wave = ramps(30e-12, 30e-12, cycles=2)
    assert r12.crossings(t, wave, 0.35, 1) == pytest.approx([35e-12, 285e-12], abs=0.2e-12)
    assert r12.crossings(t, wave, 0.35, -1) == pytest.approx([160e-12, 410e-12], abs=0.2e-12)


def test_edge_times_fail_on_garbled_input():
    t, wave = ramps(30e-12, 30e-12)
    wave[10] = np.nan
    with pytest.raises(ValueError):
        r12.edge_times(t, wave, 0.07, 0.63)
    with pytest.raises(ValueError):
        r12.edge_times(t[:-1], wave[1:-1], 0.07, 0.63)


def synthetic_run(delay=50e-12, ramp=20e-12, vdd=0.7):
    """Clock pins and outputs that follow them after delay, as ser8to4 should."""
    words = r12.make_words()
    t = np.arange(0, r12.STOP, 1e-12)
    waves = {}
    for m in range(4):
        rises = r12.FIRST_EDGE + (m + 2) * r12.UI + np.arange(r12.WORDS + 2) * r12.CYCLE
        falls = rises + r12.CYCLE / 2
        clock = np.zeros_like(t)
        for rise, fall in zip(rises, falls):
            clock[(t >= rise) & (t < fall)] = vdd
        waves[f"ck{m + 2}"] = clock

        # bit m of word w after the fall in its cycle, bit m+4 after the next rise
        points, level = [(0.0, 0.0)], 0.0
        for word in range(r12.WORDS):
            for edge, bit in ((falls[word], m), (rises[word + 1], m + 4)):
                new = vdd * words[word, bit]
                points += [(edge + delay, level), (edge + delay + ramp, new)]
                level = new
        times, levels = zip(*points)
        waves[f"s{m}"] = np.interp(t, times, levels)
        waves[f"sb{m}"] = vdd - waves[f"s{m}"]
    return t, waves, words


def test_synthetic_serializer_reads_its_delay_and_no_error():
    t, waves, words = synthetic_run()
    figures = r12.analyse(t, waves, words, 0.7)
    assert figures["r12_errors"] == 0 and figures["r12_glitches"] == 0
    assert figures["r12_bits"] == 184
    assert figures["ser_delay_max_ps"] == pytest.approx(60, abs=1)
    assert figures["ser_edge_max_ps"] == pytest.approx(16, abs=0.5)


def test_a_wrong_bit_is_counted():
    t, waves, words = synthetic_run()
    wrong = words.copy()
    wrong[5, 2] ^= 1
    assert r12.analyse(t, waves, wrong, 0.7)["r12_errors"] == 1


def test_a_short_or_garbled_run_fails():
    t, waves, words = synthetic_run()
    with pytest.raises(ValueError):
        r12.analyse(t[: t.size // 2], {k: v[: t.size // 2] for k, v in waves.items()}, words, 0.7)
    with pytest.raises(ValueError):
        r12.analyse(t[::-1], waves, words, 0.7)


def test_stimulus_names_its_generator_and_alternates_bit_7():
    text = r12.stimulus_text(r12.make_words())
    assert text.startswith("* written by python3 bench/review/r12_ser8to4.py --write-stimulus")
    bit7 = [line for line in text.splitlines() if line.startswith("vd7 ds7 0 pwl(")]
    assert len(bit7) == 1 and bit7[0].count("{1*vdd}") == r12.WORDS - 1
    assert (r12.STIMULUS).read_text() == text
