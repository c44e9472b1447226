"""Writes the block parameters of the corner set in the environment, for the logic's testbench.

    eval $(python3 -m navduo.devenv ss run/model/params/ss)
    python3 -m navduo.model.generate navduo/model/params/ss.json
"""

import json
import pathlib
import sys

from navduo import spicerun
from navduo.model import blocks, supply

CIRCUITS = ["bias", "mux4cml", "predrv", "drvcell", "driver", "pad", "hybrid", "lpf", "slicer", "ckbuf2g",
            "phmux", "ckbuf4g", "fwdclk"]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m navduo.model.generate OUT.json")
    try:
        corner = spicerun.Corner()
        params = blocks.measure(corner, corner.dir / "blocks")
        params.update(supply.network(corner, corner.dir / "supply"))
    except spicerun.SimulationError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    header = {
        "generated": "by make model-params (python3 -m navduo.model.generate), do not edit",
        "circuits": "the block benches of navduo.model.blocks at corner " + corner.name + " on the transistors of "
                    + ", ".join(CIRCUITS) + " in spice/, with bench/channel.sp and bench/farend.sp; the supply "
                    "network of navduo.model.supply on bench/package.sp and spice/decap.sp",
    }
    pathlib.Path(argv[1]).write_text(json.dumps({**header, **params}, indent=0) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
