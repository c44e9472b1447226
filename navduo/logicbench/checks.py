"""Figures that the logic's testbench computes from its traces."""

import numpy as np


def bits_of(values):
    bits = np.asarray(values)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a flat sequence of 0 and 1")
    return bits.astype(np.uint8)


def prbs7_errors(bits):
    """Bits past the first seven that break x^7 + x^6 + 1."""
    bits = bits_of(bits)
    if len(bits) < 8:
        raise ValueError("at least eight bits are needed to check PRBS7")
    return int(np.count_nonzero(bits[7:] != (bits[:-7] ^ bits[1:-6])))


def best_alignment(received, sent, first, delays):
    """Delay in bits, and its mismatches, at which received[n] best equals sent[first + n - delay].

    Delays that would reach outside sent are not tried; None when none fits.
    """
    received, sent = bits_of(received), bits_of(sent)
    best = None
    for delay in delays:
        start = first - delay
        if start < 0 or start + len(received) > len(sent):
            continue
        mismatches = int(np.count_nonzero(sent[start:start + len(received)] != received))
        if best is None or mismatches < best[1]:
            best = (delay, mismatches)
    return best


def restage(groups):
    """Words until every tail group is on, and whether at most one group came on in each word."""
    counts = [bin(value & 0xF).count("1") for value in groups]
    single = all(0 <= later - earlier <= 1 for earlier, later in zip(counts, counts[1:]))
    for index, count in enumerate(counts):
        if count == 4:
            return index, single
    return None, single


def repeats(stream, pattern):
    """Mismatched bits of stream against the pattern repeated at its best rotation, and that rotation."""
    stream, pattern = bits_of(stream), bits_of(pattern)
    if len(pattern) == 0 or len(stream) < len(pattern):
        raise ValueError("the stream must hold at least one whole pattern")
    best = None
    for shift in range(len(pattern)):
        expected = np.roll(pattern, -shift)[np.arange(len(stream)) % len(pattern)]
        mismatches = int(np.count_nonzero(stream != expected))
        if best is None or mismatches < best[0]:
            best = (mismatches, shift)
    return best


def run_centre(mask):
    """Phase at the centre of the longest circular run of passing phases in an 8-bit mask.

    The lower middle phase is taken for an even run, and the run with the lowest start for a tie.
    """
    if not isinstance(mask, int) or not 0 < mask < 256:
        raise ValueError(f"a pass mask must have at least one of eight bits set, not {mask!r}")
    passing = [(mask >> phase) & 1 for phase in range(8)]
    best_length, best_start = 0, 0
    for start in range(8):
        length = 0
        while length < 8 and passing[(start + length) % 8]:
            length += 1
        if length > best_length:
            best_length, best_start = length, start
    return (best_start + (best_length - 1) // 2) % 8


def payload_mismatches(received, first_sent, sent):
    """Bits of received that differ from the payload from its first bit on.

    The far end's log must start at the payload's first bit and hold at least as many bits as were received.
    """
    received, sent = bits_of(received), bits_of(sent)
    if first_sent != 0:
        raise ValueError(f"the far end's log starts at payload bit {first_sent}, not at its first bit")
    if len(sent) < len(received):
        raise ValueError(f"{len(received)} bits received against {len(sent)} sent")
    return int(np.count_nonzero(received != sent[:len(received)]))


def runs(values):
    """(value, count) of every run of equal values, in order."""
    found = []
    for value in values:
        if found and found[-1][0] == value:
            found[-1][1] += 1
        else:
            found.append([value, 1])
    return [tuple(run) for run in found]
