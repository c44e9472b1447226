"""Bench model: the block benches at the corner, then the statistical eye and the wake."""

import argparse
import sys

from navduo import spicerun
from navduo.model import run
from navduo.model.link import DEFAULT_POST_TAPS
from navduo.model.pulses import ParameterError
from navduo.model.stateye import EyeError
from navduo.model.wake import WakeError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--post-taps", type=int, default=DEFAULT_POST_TAPS)
    parser.add_argument("--wireload", type=float, default=1.0, help="factor on the block benches' wire capacitors")
    parser.add_argument("--wireload-block", metavar="GROUP",
                        help="apply --wireload to this group of block benches alone")
    args = parser.parse_args(argv)
    wireload = {args.wireload_block: args.wireload} if args.wireload_block else args.wireload
    try:
        corner = spicerun.Corner()
        _, figures = run(corner, corner.dir / "model", post_taps=args.post_taps, wireload=wireload,
                         other_lengths=True)
    except (spicerun.SimulationError, ParameterError, EyeError, WakeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if not figures["wake_settled"]:
        print(f"model: word {figures['wake_words'] - 1}, the last simulated, is not error-free or its "
              "current has not settled, so wake_words is a lower bound", file=sys.stderr)
    for name, value in figures.items():
        # rounding to 0.1 uV keeps a fitted zero from printing as 1e-16
        print(f"{name} = {round(float(value), 4) + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
