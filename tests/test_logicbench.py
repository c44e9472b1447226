import numpy as np
import pytest

from navduo.logicbench import checks, registers, sim, train
from navduo.logicbench.farend import (FarEnd, PREAMBLE_BITS, RESET_WORDS, SCRAMBLER_PERIOD, SILENT_WORDS,
                                      TRAINING_BITS, scrambler)
from navduo.prbs import prbs


def run_words(farend, count, clock=True, forward=True):
    return [farend.word(clock, forward) for _ in range(count)]


def talking_far_end(payload=None):
    farend = FarEnd(payload)
    run_words(farend, SILENT_WORDS)
    return farend


# scrambler

def test_scrambler_from_all_ones():
    # x^15 + x^14 + 1 from all ones gives fourteen zeros before its first one
    assert list(scrambler(0, 16)) == [0] * 14 + [1, 0]


def test_scrambler_recurrence_and_period():
    bits = scrambler(0, SCRAMBLER_PERIOD + 100)
    assert np.array_equal(bits[15:], bits[:-15] ^ bits[1:-14])
    assert np.array_equal(bits[SCRAMBLER_PERIOD:], bits[:100])
    assert int(bits[:SCRAMBLER_PERIOD].sum()) == 16384
    assert np.array_equal(scrambler(1000, 50), bits[1000:1050])


def test_scrambler_is_not_prbs7():
    bits = scrambler(0, 200)
    assert checks.prbs7_errors(bits) > 50


# far end: silence and reset

def test_silent_until_8192_words_with_clock_and_tails():
    farend = FarEnd()
    assert all(bits is None for bits in run_words(farend, 100, forward=False))
    assert all(bits is None for bits in run_words(farend, SILENT_WORDS - 1))
    assert not farend.talking
    assert farend.word(True, True) is None
    assert farend.talking
    assert farend.word(True, True) is not None


def test_tails_off_do_not_count():
    farend = FarEnd()
    run_words(farend, SILENT_WORDS - 1)
    run_words(farend, 500, forward=False)
    assert not farend.talking
    run_words(farend, 1)
    assert farend.talking


def test_clock_stop_of_32_words_resets():
    farend = talking_far_end()
    run_words(farend, 10)
    run_words(farend, RESET_WORDS - 1, clock=False)
    assert farend.talking and farend.resets == 0
    run_words(farend, 1)
    run_words(farend, RESET_WORDS, clock=False)
    assert not farend.talking and farend.resets == 1

    # a long stop is one reset, and the count starts again
    run_words(farend, 200, clock=False)
    assert farend.resets == 1
    run_words(farend, SILENT_WORDS - 1)
    assert not farend.talking
    run_words(farend, 1)
    assert farend.talking


def test_short_stops_do_not_add_up():
    farend = talking_far_end()
    for _ in range(4):
        run_words(farend, RESET_WORDS - 1, clock=False)
        run_words(farend, 1)
    assert farend.talking and farend.resets == 0


def test_clock_stop_before_talking_restarts_count():
    farend = FarEnd()
    run_words(farend, SILENT_WORDS - 10)
    run_words(farend, RESET_WORDS, clock=False)
    run_words(farend, 100)
    assert not farend.talking and farend.resets == 1


# far end: training and payload

def test_training_is_prbs7_then_scrambled_payload():
    payload = np.random.default_rng(7).integers(0, 2, 4000).astype(np.uint8)
    farend = talking_far_end(payload)
    words = run_words(farend, TRAINING_BITS // 4 + 800)
    bits = np.concatenate(words).astype(np.uint8)
    assert np.array_equal(bits[:TRAINING_BITS], prbs(7, TRAINING_BITS))
    assert checks.prbs7_errors(bits[:TRAINING_BITS]) == 0

    sent = bits[TRAINING_BITS:] ^ scrambler(0, len(bits) - TRAINING_BITS)
    assert not sent[:PREAMBLE_BITS].any()
    assert np.array_equal(sent[PREAMBLE_BITS:], payload[:len(sent) - PREAMBLE_BITS])
    first, logged = farend.payload_sent()
    assert first == 0 and np.array_equal(logged, sent)


def test_preamble_seeds_a_descrambler():
    # 15 received bits of scrambled zeros seed x^15 + x^14 + 1, which then predicts the rest
    payload = np.tile(np.array([1, 1, 0, 1, 0, 0, 0, 1], np.uint8), 40)
    farend = talking_far_end(payload)
    bits = np.concatenate(run_words(farend, TRAINING_BITS // 4 + 100))[TRAINING_BITS:]
    state = list(bits[:15])
    recovered = []
    for bit in bits[15:]:
        predicted = state[-15] ^ state[-14]
        state.append(predicted)
        recovered.append(bit ^ predicted)
    assert not any(recovered[:PREAMBLE_BITS - 15])
    data = recovered[PREAMBLE_BITS - 15:]
    assert data == list(np.resize(payload, len(data)))


def test_payload_repeats():
    farend = FarEnd([1, 0, 0])
    assert list(farend.payload_bits(PREAMBLE_BITS - 2, 8)) == [0, 0, 1, 0, 0, 1, 0, 0]


def test_talk_starts_training_at_once():
    farend = FarEnd()
    farend.talk()
    bits = np.concatenate(run_words(farend, 4))
    assert np.array_equal(bits, prbs(7, 16))


@pytest.mark.parametrize("payload", [[0, 2, 1], [], [[0, 1], [1, 0]], [-1]])
def test_garbled_payload_fails(payload):
    with pytest.raises(ValueError):
        FarEnd(payload)


# checks

def test_prbs7_errors_counts_a_flipped_bit_three_times():
    bits = prbs(7, 300)
    assert checks.prbs7_errors(bits) == 0
    flipped = bits.copy()
    flipped[100] ^= 1
    assert checks.prbs7_errors(flipped) == 3
    # an inverted stream breaks the recurrence at every bit
    assert checks.prbs7_errors(1 - bits) == 293


@pytest.mark.parametrize("bits", [[0, 1, 2, 1, 0, 1, 1, 0, 1], [1, 0, 1], [[0, 1]] * 8, [0.5] * 9])
def test_prbs7_errors_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        checks.prbs7_errors(bits)


def test_best_alignment_finds_delay():
    sent = np.random.default_rng(3).integers(0, 2, 400).astype(np.uint8)
    received = sent[90:190]
    assert checks.best_alignment(received, sent, 100, range(30)) == (10, 0)
    received = received.copy()
    received[5] ^= 1
    assert checks.best_alignment(received, sent, 100, range(30)) == (10, 1)
    assert checks.best_alignment(received, sent, 100, range(11, 30)) is None or \
        checks.best_alignment(received, sent, 100, range(11, 30))[1] > 1


def test_best_alignment_takes_the_least_in_either_order():
    sent = np.array([0, 0, 1, 1, 0, 1, 0, 0], np.uint8)
    received = np.array([1, 1, 0, 1], np.uint8)
    # delay 0 gives 2 mismatches, delay 1 gives 3, delay 2 none
    assert checks.best_alignment(received, sent, 4, [0, 1, 2]) == (2, 0)
    assert checks.best_alignment(received, sent, 4, [2, 1, 0]) == (2, 0)
    assert checks.best_alignment(received, sent, 4, [0, 1]) == (0, 2)
    assert checks.best_alignment(received, sent, 4, [1, 0]) == (0, 2)


def test_best_alignment_outside_sent_is_none():
    assert checks.best_alignment([1, 0], [1, 0, 1], 0, [1, 2]) is None


def test_repeats():
    pattern = [1] * 16 + [0] * 16
    stream = (pattern[8:] + pattern[:8]) * 5
    assert checks.repeats(stream, pattern) == (0, 8)
    stream[70] ^= 1
    assert checks.repeats(stream, pattern) == (1, 8)
    assert checks.repeats([0] * 64, pattern)[0] == 32
    with pytest.raises(ValueError):
        checks.repeats(pattern[:10], pattern)


def test_restage():
    assert checks.restage([0, 1, 3, 7, 15, 15]) == (4, True)
    assert checks.restage([0, 0, 1, 3, 7, 15]) == (5, True)
    assert checks.restage([0, 3, 15]) == (2, False)
    assert checks.restage([0, 1, 1, 3]) == (None, True)
    assert checks.restage([15, 0, 15]) == (0, False)


# registers and build

def test_cause_names():
    assert registers.cause_name(2) == "hybrid_range"
    assert registers.cause_name(3) == "no_back_channel"
    assert registers.cause_name(12).startswith("unknown")


def test_missing_logic_fails(tmp_path):
    (tmp_path / "other.sv").write_text("module other; endmodule\n")
    with pytest.raises(sim.BenchError):
        sim.sources(tmp_path)


def test_sources_put_packages_first(tmp_path):
    for name in ("navduo_a.sv", "navduo_logic.sv", "navduo_pkg.sv"):
        (tmp_path / name).write_text("")
    names = [path.name for path in sim.sources(tmp_path)]
    assert names[0] == "navduo_pkg.sv"
    assert names[-1] == "navduo_tb.sv"


def test_training_with_garbled_params_fails(tmp_path):
    with pytest.raises(sim.BenchError, match="pulse_step_ps is missing"):
        train({"corner": "nokit"}, tmp_path)


# trained phase and register values

@pytest.mark.parametrize("mask, centre", [
    (0xFF, 3),
    (0b01111010, 4),
    (0b11000011, 7),
    (0b10000011, 0),
    (0b00100000, 5),
    (0b00001100, 2),
    (0b01100110, 1),
])
def test_run_centre(mask, centre):
    assert checks.run_centre(mask) == centre


def test_run_centre_takes_the_longer_run_in_either_order():
    assert checks.run_centre(0b00111011) == 4
    assert checks.run_centre(0b01100111) == 1


@pytest.mark.parametrize("mask", [0, 256, -1, "7", 3.0, None])
def test_run_centre_rejects_garbled_masks(mask):
    with pytest.raises(ValueError):
        checks.run_centre(mask)


def test_override_value():
    assert registers.override() == 0
    assert registers.override(hyb=13, ofs=0x23) == 13 | 1 << 7 | 0x23 << 8 | 1 << 15
    assert registers.override(sel=4) == 4 << 16 | 1 << 23
    assert registers.override(hyb=0) == 1 << 7
    for codes in ({"hyb": 32}, {"ofs": 64}, {"sel": 8}, {"sel": -1}):
        with pytest.raises(ValueError):
            registers.override(**codes)


def test_timeouts_match_the_reset_values():
    reset = registers.TIMEOUT_RESET
    assert registers.timeouts(reset["offset"], reset["hybrid"]) == 0x1000_0800
    assert registers.timeouts(reset["wait_back"], reset["train"]) == 0x0800_2000
    assert registers.timeouts(64, 4096) == 0x1000_0040
    with pytest.raises(ValueError):
        registers.timeouts(1 << 16, 0)
    with pytest.raises(ValueError):
        registers.timeouts(0, -1)


def test_codes_fields():
    value = 13 | 0x23 << 8 | 4 << 16 | 2 << 20 | 1 << 23
    assert registers.fields(value, registers.CODES_FIELDS) == {"hyb": 13, "ofs": 0x23, "sel": 4, "post": 2}
