#!/usr/bin/env python3
"""Supply impedance and ripple at the slice's vdd_drv, with the package and both neighbours (R6)."""

import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402

BLOCKS = ROOT / "bench" / "blocks"
DECK = BLOCKS / "pdn.sp"
DRAW = BLOCKS / "pdn_draw.inc"


def main():
    corner = spicerun.Corner()
    directory = corner.dir / "r6_supply"
    try:
        directory.mkdir(parents=True, exist_ok=True)
        if not DRAW.is_file():
            raise spicerun.SimulationError(f"{DRAW} is missing")
        shutil.copy(DRAW, directory)
        spicerun.run_plain(DECK, "pdn", directory, corner, raw=False)
        figures = spicerun.measures(directory / "pdn.log", ["zmax", "zmax_freq", "ripple"])
    except spicerun.SimulationError as error:
        print(f"r6_supply: {error}", file=sys.stderr)
        return 1
    print(f"r6_zmax_ohm = {figures['zmax']:.3f}")
    print(f"r6_zmax_freq_ghz = {figures['zmax_freq'] / 1e9:.3f}")
    print(f"r6_ripple_mvpp = {figures['ripple'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
