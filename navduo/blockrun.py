"""Runs a deck of bench/blocks at the signoff corner and prints its .meas results as figures.

    python3 -m navduo.blockrun bench/blocks/ckbuf4g.sp
"""

import pathlib
import re
import sys

from navduo import spicerun

HEADING = re.compile(r"^\s*measurements for .* analysis\s*$", re.IGNORECASE)
RESULT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def measures(text):
    """Name and value of every .meas result in an ngspice log; a failed or garbled one raises."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if HEADING.match(line)]
    if not starts:
        raise spicerun.SimulationError("the log holds no measurements")
    figures = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            continue
        match = RESULT.match(line)
        if not match:
            break
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError as error:
            raise spicerun.SimulationError(f"measurement '{line.strip()}' failed") from error
    if not figures:
        raise spicerun.SimulationError("the log holds no measurements")
    return figures


def run(path, directory, corner, params=None, raw=False, required=(), wireload=1.0):
    """Run a block deck in directory; return its measurements and, with raw, its plots."""
    path = pathlib.Path(path)
    directory = pathlib.Path(directory)
    spicerun.write_corner(directory, corner, wireload)
    raw_file = directory / f"{path.stem}.raw" if raw else None
    text = spicerun.ngspice(spicerun.plain_deck(path, **(params or {})), path.stem, directory, raw_file,
                            interactive=True)
    figures = measures(text)
    if not raw:
        return figures, None
    return figures, spicerun.plots_of(raw_file, required)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m navduo.blockrun bench/blocks/NAME.sp", file=sys.stderr)
        return 2
    path = pathlib.Path(argv[1])
    try:
        corner = spicerun.Corner()
        figures, _ = run(path, corner.dir / path.stem, corner)
    except spicerun.SimulationError as error:
        print(f"{path.stem}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
