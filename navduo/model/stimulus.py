"""Writes bench/blocks/driver_data.inc, the PRBS data lines of the driver pulse bench.

    python3 -m navduo.model.stimulus
"""

import sys

from navduo.model import blocks

COMMAND = "python3 -m navduo.model.stimulus"


def driver_data():
    main, post = blocks.driver_symbols()
    lines = [f"* driver data lines, written by {COMMAND}; do not edit"]
    lines += blocks._data_lines("md", main)
    lines += blocks._data_lines("pd", post, offset=1)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        sys.exit(f"usage: {COMMAND}")
    blocks.DRIVER_DATA.write_text(driver_data())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
