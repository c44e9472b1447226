#!/usr/bin/env python3
"""Writes the PWL stimulus files included by the decks of bench/blocks.

    python3 bench/blocks/stimulus.py
"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import neighbours  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

BLOCKS = ROOT / "bench" / "blocks"
BIT_TIME = 62.5e-12

# hybrid echo: PRBS7, 128 bits to settle the ac coupling and 4096 compared
ECHO_SETTLE_BITS = 128
ECHO_BITS = ECHO_SETTLE_BITS + 4096
ECHO_SEED = 0x55
ECHO_START = 1e-9
ECHO_EDGE = 15e-12
PAD_STEP = 8e-3
REP_STEP = 2e-3

# supply draw: PRBS31 for 1 us
DRAW_STOP = 1e-6
DRAW_SEED = 0x5A5A5A5
DRAW_EDGE = 15e-12
DRIVER_LOW = 4e-3
DRIVER_HIGH = 8e-3
# the rest of the slice's vdd_drv current, as in the block budgets
REST_DRV = 11e-3


def pwl_lines(name, plus, minus, times, values, time_format):
    pairs = [f"{t:{time_format}} {v:.5e}" for t, v in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    return lines


def echo_source(name, node, step, bits, stop):
    """A zero pulls the step from the node; it starts at the mean so the ac coupling does not step."""
    levels = np.where(bits == 1, 0.0, step)
    times = [0.0, ECHO_START - ECHO_EDGE, ECHO_START]
    values = [levels.mean(), levels.mean(), levels[0]]
    for index in range(1, len(levels)):
        edge = ECHO_START + index * BIT_TIME
        if levels[index] != levels[index - 1]:
            times += [edge, edge + ECHO_EDGE]
            values += [levels[index - 1], levels[index]]
    times.append(stop)
    values.append(values[-1])
    return pwl_lines(name, node, "0", times, values, ".6e")


def echo_text():
    bits = prbs(7, ECHO_BITS, ECHO_SEED)
    stop = ECHO_START + ECHO_BITS * BIT_TIME
    return [
        "* pad and replica drive for bench/blocks/hybrid_echo.sp, written by bench/blocks/stimulus.py",
        *echo_source("ipad", "pad", PAD_STEP, bits, stop),
        *echo_source("irep", "rep", REP_STEP, bits, stop),
    ]


def driver_source(stop):
    """The driver's own draw: 8 mA while a one steers to the dummy, 4 mA while a zero drives the pad."""
    count = int(np.ceil(stop / BIT_TIME)) + 1
    current = np.where(prbs(31, count, DRAW_SEED) == 1, DRIVER_HIGH, DRIVER_LOW) + REST_DRV
    times = [0.0]
    values = [current[0]]
    for index in range(1, count):
        start = index * BIT_TIME
        if current[index] != current[index - 1]:
            times += [start, start + DRAW_EDGE]
            values += [current[index - 1], current[index]]
    times.append(stop)
    values.append(values[-1])
    return pwl_lines("idriver", "vdd_drv", "vss", times, values, ".5e")


def neighbour_data_source(neighbour, stop):
    """A neighbour's 2 Gb/s data component; its dc and clock spikes are sources of the deck."""
    count = int(np.ceil(stop * neighbours.DATA_RATE)) + 1
    swing = neighbours.DATA_SWING / 2
    levels = np.where(prbs(neighbours.PRBS_ORDER, count, neighbours.SEEDS[neighbour]) == 1, swing, -swing)
    times = [0.0]
    values = [levels[0]]
    for index in range(1, count):
        start = index / neighbours.DATA_RATE
        if levels[index] != levels[index - 1]:
            times += [start, start + neighbours.DATA_EDGE]
            values += [levels[index - 1], levels[index]]
    times.append(stop)
    values.append(values[-1])
    return pwl_lines(f"inb{neighbour}_data", f"nb{neighbour}_vdd", f"nb{neighbour}_vss", times, values, ".5e")


def draw_text():
    return [
        "* supply draw for bench/blocks/pdn.sp, written by bench/blocks/stimulus.py",
        *driver_source(DRAW_STOP),
        *neighbour_data_source(1, DRAW_STOP),
        *neighbour_data_source(2, DRAW_STOP),
    ]


def main():
    (BLOCKS / "hybrid_prbs7.inc").write_text("\n".join(echo_text()) + "\n")
    (BLOCKS / "pdn_draw.inc").write_text("\n".join(draw_text()) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
