"""Lays out a corner's header, cell netlist and .spiceinit as signoff would, for work outside it.

    eval $(python3 -m navduo.devenv tt run/mine)

It also writes corner.inc, which every deck of bench/blocks includes, so that a deck runs by hand:

    cd run/mine && ngspice -b -r lpf.raw ../../bench/blocks/lpf.sp
"""

import os
import pathlib
import sys
import tomllib

from navduo.spicerun import ROOT, UPPER_LEVELS, corner_include

KIT = "asap7"


# an OSError, so that the wire-load and idle scripts report it with their other run failures
class KitError(OSError):
    pass


def kit_paths(process):
    """The kit's model card for a process corner and its BSIM-CMG OSDI file, under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is unset, so the kit's models cannot be found")
    models = pathlib.Path(root).absolute() / KIT / "models"
    card = models / "ngspice" / f"7nm_{process}.pm"
    osdi = models / "osdi" / "bsimcmg.osdi"
    for path in (card, osdi):
        if not path.is_file():
            raise KitError(f"{path} is missing (PDK_ROOT={root})")
    return card, osdi


def layout(corner_name, directory):
    """Write the corner's files into directory and return the environment signoff would set."""
    directory = pathlib.Path(directory).resolve()
    limits = tomllib.loads((ROOT / "signoff" / "navduo.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    if corner_name not in corners:
        raise KeyError(f"no corner {corner_name}")
    corner = corners[corner_name]
    card, osdi = kit_paths(corner["process"].upper())
    directory.mkdir(parents=True, exist_ok=True)
    header = [
        f"* {corner_name}",
        f".include {card}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        header.append(f".param {key}={value}")
    (directory / "header.spice").write_text("\n".join(header) + "\n")
    cells = []
    for path in sorted((ROOT / "spice").glob("*.sp")):
        if path.stem not in UPPER_LEVELS:
            cells.append(path.read_text())
    (directory / "cells.spice").write_text("* cells\n" + "\n".join(cells))
    (directory / "corner.inc").write_text(
        corner_include(directory / "header.spice", directory / "cells.spice", benches=True) + "\n")
    (directory / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"osdi {osdi}\n"
    )
    params = corner.get("params", {})
    return {
        "SIGNOFF_HEADER": f"{directory}/header.spice",
        "SIGNOFF_NETLIST": f"{directory}/cells.spice",
        "SIGNOFF_DIR": str(directory),
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_RSCALE": str(params.get("rscale", 1)),
        "SIGNOFF_CSCALE": str(params.get("cscale", 1)),
        "SPICE_USERINIT_DIR": str(directory),
    }


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m navduo.devenv CORNER DIR")
    try:
        exports = layout(argv[1], argv[2])
    except KeyError as error:
        sys.exit(error.args[0])
    except KitError as error:
        sys.exit(f"devenv: {error}")
    print("export " + " ".join(f"{name}={value}" for name, value in exports.items()))


if __name__ == "__main__":
    main(sys.argv)
