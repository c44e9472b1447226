#!/usr/bin/env python3
"""Supply ripple on vdd_drv passed by the hybrid to the filter input (R5)."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402

sys.path.insert(0, str(ROOT / "bench" / "review"))
from r7_hybrid import network  # noqa: E402

FREQUENCIES = [100e6, 200e6, 460e6, 700e6, 1e9]
RIPPLE_VPP = 10e-3
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4
MAX_STEP = 2e-12
# a zero on both drivers, held
PAD_CURRENT = 8e-3
REP_CURRENT = 2e-3
HYB_CODE = 16


def ripple(corner, directory, freq):
    period = 1 / freq
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    codes = [f"vh{bit} h{bit} 0 {corner.vdd if (HYB_CODE >> bit) & 1 else 0}" for bit in range(5)]
    quiet = network(corner)
    if "vdd vdd 0 {vdd}" not in quiet:
        raise spicerun.SimulationError("the hybrid network has no vdd source to modulate")
    supply = f"vdd vdd 0 sin({{vdd}} {RIPPLE_VPP / 2:g} {freq:g})"
    deck = [
        "r5 supply injection",
        quiet.replace("vdd vdd 0 {vdd}", supply),
        f"ipad pad 0 {PAD_CURRENT:g}",
        f"irep rep 0 {REP_CURRENT:g}",
        *codes,
        ".save v(outp) v(outn)",
        f".tran 1p {stop:g} 0 {min(MAX_STEP, period / 200):g}",
        ".end",
    ]
    name = f"r5_{freq / 1e6:.0f}m"
    plot = spicerun.run("\n".join(deck) + "\n", name, directory, required=["v(outp)", "v(outn)"])[-1]
    time = plot["time"].real
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"transient stopped at {time[-1]:.3e} s")
    window = time >= SETTLE_PERIODS * period
    difference = (plot["v(outp)"] - plot["v(outn)"]).real[window]
    return difference.max() - difference.min()


def main():
    corner = spicerun.Corner()
    directory = corner.dir / "r5_supply"
    try:
        swings = [ripple(corner, directory, freq) for freq in FREQUENCIES]
    except spicerun.SimulationError as error:
        print(f"r5_supply: {error}", file=sys.stderr)
        return 1
    print(f"r5_ripple_in_mvpp = {max(swings) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
