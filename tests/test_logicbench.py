import numpy as np
import pytest

from navduo.logicbench import checks, registers, sim, train
from navduo.logicbench import farend as farend_module
from navduo.logicbench.farend import (FRAME_BITS, FRAMES, MARKER, RESET_WORDS, SCRAMBLER_PERIOD, SILENT_WORDS,
                                      TRAINING_BITS, ZERO_BITS, FarEnd, crc24, frame, read_frame, scrambler)
from navduo.prbs import prbs

def run_words(farend, count, clock=True, forward=True):
    return [farend.word(clock, forward) for _ in range(count)]


def talking_far_end(payload=None, **options):
    farend = FarEnd(payload, **options)
    run_words(farend, SILENT_WORDS)
    return farend


# scrambler

def test_scrambler_from_all_ones():
    # x^15 + x^14 + 1 from all ones gives fourteen zeros before its first one
    assert list(scrambler(0, 16)) == [0] * 14 + [1, 0]
    assert np.array_equal(scrambler(0, 100), prbs(15, 100))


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


def test_reset_starts_the_stream_again():
    farend = talking_far_end(training_bits=64)
    first = np.concatenate(run_words(farend, 40))
    run_words(farend, RESET_WORDS, clock=False)
    run_words(farend, SILENT_WORDS)
    again = np.concatenate(run_words(farend, 40))
    assert np.array_equal(first, again)
    assert len(farend.sent_stream()) == 160


# check and frames

def test_crc24_catalogue_check_value():
    assert crc24(farend_module.byte_bits(b"123456789")) == 0x21CF02


def textbook_crc24(data):
    # byte-wise form of the same CRC, as RFC 4880 gives it
    crc = 0xB704CE
    for byte in data:
        crc ^= byte << 16
        for _ in range(8):
            crc <<= 1
            if crc & 0x1000000:
                crc ^= 0x1864CFB
    return crc & 0xFFFFFF


def test_frame_field_by_field():
    bits = frame(37, 0x9A)
    assert len(bits) == FRAME_BITS
    assert list(bits[:16]) == [1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 0, 0, 0]
    assert list(bits[16:24]) == [0, 0, 1, 0, 0, 1, 0, 1]
    assert list(bits[24:32]) == [1, 0, 0, 1, 1, 0, 1, 0]
    assert not bits[32:40].any()
    check = textbook_crc24(bytes([0xF6, 0x28, 37, 0x9A, 0]))
    assert farend_module.field_value(bits[40:]) == check
    assert read_frame(bits) == {"marker": MARKER, "sequence": 37, "figure": 0x9A, "spare": 0, "check": check,
                                "good": True}


def test_every_flipped_bit_spoils_the_frame():
    bits = frame(5, 27)
    for position in range(FRAME_BITS):
        flipped = bits.copy()
        flipped[position] ^= 1
        assert not read_frame(flipped)["good"], position
    # a flipped figure changes the check that goes with it
    assert farend_module.field_value(frame(5, 26)[40:]) != farend_module.field_value(bits[40:])


@pytest.mark.parametrize("bits", [[0] * 63, [0] * 65, [2] + [0] * 63, [[0, 1]] * 32])
def test_garbled_frame_fails(bits):
    with pytest.raises(ValueError):
        read_frame(bits)


@pytest.mark.parametrize("sequence, figure", [(256, 0), (-1, 0), (0, 256), (0, -1)])
def test_frame_fields_out_of_range_fail(sequence, figure):
    with pytest.raises(ValueError):
        frame(sequence, figure)


def test_crc24_rejects_garbled_bits():
    with pytest.raises(ValueError):
        crc24([0, 1, 2])


# far end: stream

SHORT_PRBS7 = 64


def window_level_mv(word, first):
    """Eye level of a far-end word: low in the PRBS7, then high and low by turns, one window each."""
    if word < first:
        return 5
    window = (word - first) // 16
    return 40 if window % 2 == 0 else 20 + window % 7


def feed(farend, words, first):
    """Words of the far end, each followed by samples whose eye is window_level_mv of its word."""
    sent = []
    pattern = np.tile([1, 0, 0, 1], 8).astype(np.uint8)
    for _ in range(words):
        sent.append(farend.word(True, True))
        level = 1e-3 * window_level_mv(len(farend.received), first)
        farend.receive((pattern, np.where(pattern == 1, level, -level)))
    return np.concatenate([bits for bits in sent if bits is not None])


def descramble(bits, training_bits):
    return bits[training_bits:] ^ scrambler(0, len(bits) - training_bits)


def test_stream_layout_with_reports():
    payload = np.random.default_rng(7).integers(0, 2, 1000).astype(np.uint8)
    farend = talking_far_end(payload, training_bits=SHORT_PRBS7)
    words = (SHORT_PRBS7 + ZERO_BITS + FRAMES * FRAME_BITS + 1200) // 4
    bits = feed(farend, words, SHORT_PRBS7 // 4)
    assert len(bits) == 4 * words
    assert np.array_equal(bits[:SHORT_PRBS7], prbs(7, SHORT_PRBS7))
    plain = descramble(bits, SHORT_PRBS7)
    assert not plain[:ZERO_BITS].any()

    for sequence in range(FRAMES):
        start = ZERO_BITS + FRAME_BITS * sequence
        fields = read_frame(plain[start:start + FRAME_BITS])
        assert fields["good"] and fields["sequence"] == sequence and fields["spare"] == 0
        # the window that ended at the frame's start, at one figure step for each 2 mV of eye
        assert fields["figure"] == window_level_mv(SHORT_PRBS7 // 4 + 16 * sequence, SHORT_PRBS7 // 4)
    assert read_frame(plain[ZERO_BITS:ZERO_BITS + FRAME_BITS])["figure"] == 40
    assert read_frame(plain[ZERO_BITS + FRAME_BITS:ZERO_BITS + 2 * FRAME_BITS])["figure"] == 21

    data = plain[ZERO_BITS + FRAMES * FRAME_BITS:]
    assert np.array_equal(data, np.resize(payload, len(data)))
    first, logged = farend.payload_sent()
    assert first == 0 and np.array_equal(logged, data)
    assert farend.unmeasured == []
    assert farend.payload_start == SHORT_PRBS7 + ZERO_BITS + FRAMES * FRAME_BITS
    assert farend.frame_start(3) == SHORT_PRBS7 + ZERO_BITS + 3 * FRAME_BITS


def test_stream_without_reports():
    payload = np.tile(np.array([1, 1, 0, 1, 0, 0, 0, 1], np.uint8), 40)
    farend = talking_far_end(payload, reports=False)
    words = (TRAINING_BITS + ZERO_BITS + 400) // 4
    bits = np.concatenate(run_words(farend, words))
    assert np.array_equal(bits[:TRAINING_BITS], prbs(7, TRAINING_BITS))
    plain = descramble(bits, TRAINING_BITS)
    assert not plain[:ZERO_BITS].any()
    assert np.array_equal(plain[ZERO_BITS:], np.resize(payload, len(plain) - ZERO_BITS))
    first, logged = farend.payload_sent()
    assert first == 0 and np.array_equal(logged, plain[ZERO_BITS:])
    assert farend.payload_start == TRAINING_BITS + ZERO_BITS
    with pytest.raises(ValueError):
        farend.frame_start(0)


def test_zeros_seed_a_descrambler():
    # 15 received bits of scrambled zeros seed x^15 + x^14 + 1, which then predicts the rest
    farend = talking_far_end(reports=False, payload=[1, 0, 0])
    bits = np.concatenate(run_words(farend, TRAINING_BITS // 4 + 100))[TRAINING_BITS:]
    state = list(bits[:15])
    recovered = []
    for bit in bits[15:]:
        predicted = state[-15] ^ state[-14]
        state.append(predicted)
        recovered.append(bit ^ predicted)
    assert not any(recovered[:ZERO_BITS - 15])
    data = recovered[ZERO_BITS - 15:]
    assert data == list(np.resize([1, 0, 0], len(data)))


def test_flips_after_scrambling():
    frame_two = SHORT_PRBS7 + ZERO_BITS + 2 * FRAME_BITS
    flips = [5, SHORT_PRBS7 + 10, frame_two + 3]
    clean = talking_far_end(training_bits=SHORT_PRBS7)
    flipped = talking_far_end(training_bits=SHORT_PRBS7, flips=flips)
    words = (frame_two + FRAME_BITS) // 4
    first = SHORT_PRBS7 // 4
    difference = np.flatnonzero(feed(clean, words, first) != feed(flipped, words, first))
    assert list(difference) == flips
    plain = descramble(flipped.sent_stream(), SHORT_PRBS7)
    assert not read_frame(plain[ZERO_BITS + 2 * FRAME_BITS:ZERO_BITS + 3 * FRAME_BITS])["good"]
    assert read_frame(plain[ZERO_BITS + FRAME_BITS:ZERO_BITS + 2 * FRAME_BITS])["good"]


def test_window_without_samples_sends_figure_zero():
    farend = talking_far_end(training_bits=SHORT_PRBS7)
    bits = np.concatenate(run_words(farend, (SHORT_PRBS7 + ZERO_BITS + 2 * FRAME_BITS) // 4))
    plain = descramble(bits, SHORT_PRBS7)
    fields = read_frame(plain[ZERO_BITS:ZERO_BITS + FRAME_BITS])
    assert fields["good"] and fields["figure"] == 0
    assert farend.unmeasured == [0, 1]


def test_garbled_samples_fail():
    farend = talking_far_end(training_bits=SHORT_PRBS7)
    for _ in range(SHORT_PRBS7 // 4 + 16):
        farend.word(True, True)
        farend.receive((np.tile([1, 0], 16).astype(np.uint8), np.full(32, np.nan)))
    with pytest.raises(ValueError):
        farend.word(True, True)


def test_listening_until_the_payload():
    farend = talking_far_end(training_bits=SHORT_PRBS7)
    assert farend.listening
    run_words(farend, (farend.payload_start - 4) // 4)
    assert farend.listening
    run_words(farend, 1)
    assert not farend.listening
    assert not talking_far_end(reports=False).listening
    assert not FarEnd().listening
    with pytest.raises(ValueError):
        farend.frame_start(FRAMES)


def test_payload_repeats():
    farend = FarEnd([1, 0, 0])
    assert list(farend.payload_bits(1, 8)) == [0, 0, 1, 0, 0, 1, 0, 0]


def test_talk_starts_training_at_once():
    farend = FarEnd()
    farend.talk()
    bits = np.concatenate(run_words(farend, 4))
    assert np.array_equal(bits, prbs(7, 16))


@pytest.mark.parametrize("payload", [[0, 2, 1], [], [[0, 1], [1, 0]], [-1]])
def test_garbled_payload_fails(payload):
    with pytest.raises(ValueError):
        FarEnd(payload)


@pytest.mark.parametrize("training_bits", [0, -4, 4098])
def test_training_length_in_whole_words(training_bits):
    with pytest.raises(ValueError):
        FarEnd(training_bits=training_bits)


def test_prbs7_lasts_4096_bits():
    assert TRAINING_BITS == 4096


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


def test_codes_read_the_tap_in_use():
    assert registers.CODE_FIELDS["post"] == (registers.CODES, 20, 3)
    assert registers.CODE_FIELDS["post_register"] == (registers.POST_TAPS, 0, 3)
    assert registers.CODES_FIELDS["post"] == (20, 3)


def test_adaptation_registers():
    assert registers.ADAPT == 0x10 and registers.START | registers.ADAPT == 0x11
    assert registers.TIMEOUT_TAPS == 0x24 and registers.TIMEOUT_RESET["taps"] == 2048
    assert registers.ADAPT_FAILED_SHIFT == 14
    assert registers.TAPS == 11 and registers.state_name(11) == "TAPS"
    assert registers.state_name(12).startswith("unknown")


# payload and runs

def test_payload_mismatches():
    sent = np.random.default_rng(5).integers(0, 2, 400).astype(np.uint8)
    assert checks.payload_mismatches(sent[:300], 0, sent) == 0
    late = checks.payload_mismatches(sent[1:301], 0, sent)
    early = checks.payload_mismatches(np.concatenate([[0], sent[:299]]), 0, sent)
    assert late > 100 and early > 100
    flipped = sent[:300].copy()
    flipped[[3, 200]] ^= 1
    assert checks.payload_mismatches(flipped, 0, sent) == 2


@pytest.mark.parametrize("received, first, sent", [
    ([0, 1, 0], 1, [0, 1, 0, 1]),
    ([0, 1, 0, 1, 1], 0, [0, 1, 0, 1]),
    ([0, 2], 0, [0, 1]),
    ([0, 1], 0, [[0, 1]]),
])
def test_payload_mismatches_rejects_what_cannot_be_compared(received, first, sent):
    with pytest.raises(ValueError):
        checks.payload_mismatches(received, first, sent)


def test_runs():
    assert checks.runs([0, 0, 0, 1, 1, 2, 0]) == [(0, 3), (1, 2), (2, 1), (0, 1)]
    assert checks.runs([]) == []


# testbench cases

@pytest.fixture(scope="module")
def bench_module():
    import importlib
    import sys

    path = str(sim.BENCH)
    if path not in sys.path:
        sys.path.insert(0, path)
    return importlib.import_module("test_logic")


def test_every_case_has_its_code(bench_module):
    from navduo.logicbench.__main__ import CASES, LINE_LENGTHS

    names = [name for name, _, _ in CASES]
    assert len(names) == len(set(names))
    assert set(bench_module.CASES) == set(names) | {"train"}
    assert set(bench_module.SETUPS) <= set(names)
    assert set(LINE_LENGTHS) <= set(names)


def test_flipped_frames_hit_the_fields_they_name(bench_module):
    flips = bench_module.SETUPS["a2_flipped_frames"]["flips"]
    starts = [TRAINING_BITS + ZERO_BITS + FRAME_BITS * sequence for sequence in range(FRAMES)]
    placed = []
    for flip in flips:
        sequence = max(index for index, start in enumerate(starts) if start <= flip)
        offset = flip - starts[sequence]
        field = [name for name, (first, width) in farend_module.FIELDS.items() if first <= offset < first + width]
        placed.append((sequence, field[0]))
    assert [field for _, field in placed] == ["marker", "check", "figure"]
    assert len({sequence for sequence, _ in placed}) == 3
    assert bench_module.frame_bit(2, "marker", 5) == TRAINING_BITS + ZERO_BITS + 2 * FRAME_BITS + 5


def test_zero_bit_errors_fall_in_the_zeros(bench_module):
    for name in ("a2_zero_bit_error", "a2_zero_bit_seed"):
        (flip,) = bench_module.SETUPS[name]["flips"]
        assert TRAINING_BITS <= flip < TRAINING_BITS + ZERO_BITS


def test_short_prbs7_covers_search_training_and_relock(bench_module):
    assert bench_module.SHORT_PRBS7_WORDS == 8 * 32 + 289 + 16 + 15
    setup = bench_module.SETUPS["a1_short_prbs7"]
    assert setup["training_bits"] == 4 * bench_module.SHORT_PRBS7_WORDS
    # one clean phase below 7, so that WAIT_BACK searches and TAPS restarts the checker
    assert set(range(8)) - set(setup["noisy_phases"]) == {bench_module.SEARCH_PHASE}
    assert bench_module.SEARCH_PHASE < 7
