#!/usr/bin/env python3
"""Supply impedance and ripple at the slice's vdd_drv, with the package and both neighbours (R6)."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import neighbours, spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

PACKAGE = ROOT / "bench" / "package.sp"

BAND = (0.1e9, 2e9)
STOP = 1e-6
WINDOW_START = 100e-9
MAX_STEP = 2e-12

BIT_TIME = 62.5e-12
DRIVER_EDGE = 15e-12
DRIVER_LOW = 4e-3
DRIVER_HIGH = 8e-3
DRIVER_SEED = 0x5A5A5A5
# the rest of the slice's 16 mA, split by domain as in the block budgets
REST_DRV = 11e-3
REST_DIG = 5e-3


def network(corner):
    return "\n".join([
        corner.includes(),
        f".include {PACKAGE}",
        "xpackage vdd_drv vdd_dig vss nb1_vdd nb1_vss nb2_vdd nb2_vss package",
        "xdecap_drv vdd_drv vss decap c=324p",
        "xdecap_dig vdd_dig vss decap c=54p",
    ])


def impedance(corner, directory):
    deck = [
        "r6 supply impedance",
        network(corner),
        "iprobe vss vdd_drv dc 0 ac 1",
        ".save v(vdd_drv) v(vss)",
        f".ac dec 200 {BAND[0]:g} {BAND[1]:g}",
        ".end",
    ]
    plot = spicerun.run("\n".join(deck) + "\n", "r6_ac", directory, required=["v(vdd_drv)", "v(vss)"])[-1]
    freq = plot["frequency"].real
    magnitude = abs(plot["v(vdd_drv)"] - plot["v(vss)"])
    if freq[0] > BAND[0] * 1.001 or freq[-1] < BAND[1] * 0.999:
        raise spicerun.SimulationError("ac sweep did not cover the band")
    index = int(np.argmax(magnitude))
    return magnitude[index], freq[index]


def driver_source(stop):
    """The driver's own draw: 8 mA while a one steers to the dummy, 4 mA while a zero drives the pad."""
    count = int(np.ceil(stop / BIT_TIME)) + 1
    current = np.where(prbs(31, count, DRIVER_SEED) == 1, DRIVER_HIGH, DRIVER_LOW) + REST_DRV
    times = [0.0]
    values = [current[0]]
    for index in range(1, count):
        start = index * BIT_TIME
        if current[index] != current[index - 1]:
            times += [start, start + DRIVER_EDGE]
            values += [current[index - 1], current[index]]
    times.append(stop)
    values.append(values[-1])
    pairs = [f"{t:.5e} {i:.5e}" for t, i in zip(times, values)]
    lines = ["idriver vdd_drv vss pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return lines


def ripple(corner, directory):
    deck = [
        "r6 supply ripple",
        network(corner),
        *driver_source(STOP),
        f"irest vdd_dig vss dc {REST_DIG:g}",
        *neighbours.source_lines("inb1", "nb1_vdd", "nb1_vss", STOP, 1),
        *neighbours.source_lines("inb2", "nb2_vdd", "nb2_vss", STOP, 2),
        ".save v(vdd_drv) v(vss)",
        f".tran 1p {STOP:g} 0 {MAX_STEP:g}",
        ".end",
    ]
    plot = spicerun.run("\n".join(deck) + "\n", "r6_tran", directory, required=["v(vdd_drv)", "v(vss)"])[-1]
    time = plot["time"].real
    if time[-1] < STOP * 0.999:
        raise spicerun.SimulationError(f"transient stopped at {time[-1]:.3e} s")
    local = (plot["v(vdd_drv)"] - plot["v(vss)"]).real[time >= WINDOW_START]
    return local.max() - local.min()


def main():
    corner = spicerun.Corner()
    directory = corner.dir / "r6_supply"
    try:
        z_max, z_freq = impedance(corner, directory)
        swing = ripple(corner, directory)
    except spicerun.SimulationError as error:
        print(f"r6_supply: {error}", file=sys.stderr)
        return 1
    print(f"r6_zmax_ohm = {z_max:.3f}")
    print(f"r6_zmax_freq_ghz = {z_freq / 1e9:.3f}")
    print(f"r6_ripple_mvpp = {swing * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
