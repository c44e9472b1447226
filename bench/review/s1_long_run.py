#!/usr/bin/env python3
"""Back-channel level at the slicer input through a long run of equal bits.

With --stimulus it writes bench/blocks/s1_drive.inc, the far-end drive that s1_long_run.sp includes.
"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "s1_long_run.sp"
STIMULUS = ROOT / "bench" / "blocks" / "s1_drive.inc"
BACK_UI = 500e-12
EDGE = 60e-12
START = 1e-9
LEAD_BITS = 64
RUN_BITS = 128


def drive_lines(bits, stop):
    """Far-end drive at 1 V per mA: 0 mA for a one, 2 mA for a zero, mid level before START."""
    levels = np.where(bits == 1, 0.0, 2.0)
    times, values = [0.0, START], [1.0, 1.0]
    for index, level in enumerate(levels):
        at = START + index * BACK_UI
        times += [at + EDGE, at + BACK_UI]
        values += [level, level]
    times.append(stop)
    values.append(values[-1])
    pairs = " ".join(f"{t:.6e} {v:.4g}" for t, v in zip(times, values))
    return [f"vdrive2 drive 0 pwl({pairs})"]


def bit_pattern():
    return np.concatenate([prbs(7, LEAD_BITS), np.zeros(RUN_BITS, dtype=np.uint8)])


def stop_time(bits):
    return START + len(bits) * BACK_UI


def stimulus():
    """Text of s1_drive.inc."""
    bits = bit_pattern()
    source = drive_lines(bits, stop_time(bits))[0]
    head, _, pairs = source.partition("pwl(")
    words = pairs.rstrip(")").split()
    lines = ["* far-end drive of s1_long_run.sp, written by bench/review/s1_long_run.py --stimulus",
             head + "pwl("]
    for first in range(0, len(words), 12):
        lines.append("+ " + " ".join(words[first:first + 12]))
    return "\n".join(lines + ["+ )"]) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--stimulus"]:
        STIMULUS.write_text(stimulus())
        return 0
    if argv:
        print("usage: s1_long_run.py [--stimulus]", file=sys.stderr)
        return 2
    bits = bit_pattern()
    stop = stop_time(bits)
    try:
        corner = spicerun.Corner()
        # the deck's include is looked up in the run directory, so the committed file goes there once
        # it is known to match this pattern
        if not STIMULUS.is_file() or STIMULUS.read_text() != stimulus():
            raise spicerun.SimulationError(f"{STIMULUS} is missing or stale; rerun with --stimulus")
        directory = corner.dir / "s1_long_run"
        directory.mkdir(parents=True, exist_ok=True)
        (directory / STIMULUS.name).write_text(STIMULUS.read_text())
        plot = spicerun.run_plain(DECK, "s1", directory, corner, params={"stop": f"{stop:g}"},
                                  required=["v(lpfp)", "v(lpfn)"])[-1]
    except spicerun.SimulationError as error:
        print(f"s1_long_run: {error}", file=sys.stderr)
        return 1
    time = plot["time"].real
    if time[-1] < stop * 0.999:
        print("s1_long_run: transient stopped early", file=sys.stderr)
        return 1
    level = (plot["v(lpfp)"] - plot["v(lpfn)"]).real
    # the filter and channel delay the level by most of a bit, so each bit is read at its end
    lead_zeros = [START + (index + 0.95) * BACK_UI for index in range(8, LEAD_BITS) if bits[index] == 0]
    lead_ones = [START + (index + 0.95) * BACK_UI for index in range(8, LEAD_BITS) if bits[index] == 1]
    zero_level = np.interp(lead_zeros, time, level).mean()
    one_level = np.interp(lead_ones, time, level).mean()
    end_level = np.interp(stop - 0.5 * BACK_UI, time, level)
    print(f"s1_one_mv = {one_level * 1e3:.2f}")
    print(f"s1_zero_mv = {zero_level * 1e3:.2f}")
    print(f"s1_zero_after_run_mv = {end_level * 1e3:.2f}")
    print(f"s1_run_bits = {RUN_BITS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
