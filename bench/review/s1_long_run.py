#!/usr/bin/env python3
"""Back-channel level at the slicer input through a long run of equal bits."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

sys.path.insert(0, str(ROOT / "bench" / "review"))
from r7_hybrid import network  # noqa: E402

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


def main():
    corner = spicerun.Corner()
    bits = np.concatenate([prbs(7, LEAD_BITS), np.zeros(RUN_BITS, dtype=np.uint8)])
    stop = START + len(bits) * BACK_UI
    net = network(corner).replace("vdrive drive 0 1\n", "")
    deck = [
        "s1 long run",
        net,
        *[f"vh{bit} h{bit} 0 {corner.vdd if (15 >> bit) & 1 else 0}" for bit in range(5)],
        "ipad pad 0 4m",
        "irep rep 0 1m",
        *drive_lines(bits, stop),
        ".save v(lpfp) v(lpfn)",
        f".tran 2p {stop:g} 0 5p",
        ".end",
    ]
    try:
        plot = spicerun.run("\n".join(deck) + "\n", "s1", corner.dir / "s1_long_run",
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
