#!/usr/bin/env python3
"""Supply ripple on vdd_drv passed by the hybrid to the filter input (R5)."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "r5_supply.sp"
FREQUENCIES = [100e6, 200e6, 460e6, 700e6, 1e9]


def ripple(corner, directory, freq):
    name = f"r5_{freq / 1e6:.0f}m"
    spicerun.run_plain(DECK, name, directory, corner, params={"freq": f"{freq:g}"}, raw=False)
    return spicerun.measures(directory / f"{name}.log", ["ripple_in"])["ripple_in"]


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
