"""Rail bounce of the slice against board ground, and the part of it that reaches the far end.

The lane's supply network is linear once the transistors are taken out: the package shared by
three slices, the neighbours' decoupling, the slice's own decoupling, both pads with their
back terminations, the committed ladder and the far end. Every current that the lane draws
through the package is swept alone, once with the package and once with ideal rails. The
difference at the far-end hybrid output is what the rails put on the line through the back
terminations (to vdd_drv) and the pad capacitors (to vss).
"""

import numpy as np

from navduo import rawfile, spicerun
from navduo.model import blocks

DECK = spicerun.ROOT / "bench" / "blocks" / "supply.sp"
SLICE = spicerun.ROOT / "spice" / "slice.sp"

# each current enters its first node and leaves by its second; a driver's current into its pad
# is taken from its dummy, which draws it from vdd_drv instead
SOURCES = {
    "dq": [("vss", "pad_dq"), ("vdd_drv", "vss")],
    "ck": [("vss", "pad_ck"), ("vdd_drv", "vss")],
    "nb1": [("nb1_vss", "nb1_near")],
    "nb2": [("nb2_vss", "nb2_near")],
    "supply1": [("nb1_vdd", "nb1_vss")],
    "supply2": [("nb2_vdd", "nb2_vss")],
}
OUTPUTS = ["v(fe_hyb)", "v(vdd_drv)", "v(vss)"]

def slice_decaps():
    """The slice's own decap instances, as spice/slice.sp places them."""
    lines = [line.split("$")[0].strip() for line in SLICE.read_text().splitlines()]
    found = [line for line in lines if line.lower().startswith("xdecap")]
    if not found:
        raise spicerun.SimulationError(f"no decap instance in {SLICE}")
    for line in found:
        nets = line.split()[1:3]
        if not set(nets) <= {"vdd_drv", "vdd_dig", "vss"}:
            raise spicerun.SimulationError(f"decap instance on unexpected nets: {line}")
    return found


def _sweeps(corner, directory, package):
    label = "supply_package" if package else "supply_ideal"
    folder = directory / label
    raw = folder / "supply_ac.raw"
    if raw.exists():
        raw.unlink()
    spicerun.run_plain(DECK, label, folder, corner, params={"ideal_rails": int(not package)})
    if not raw.is_file():
        raise spicerun.SimulationError(f"ngspice wrote no {raw}")
    plots = [plot for plot in rawfile.read(raw) if "frequency" in plot]
    if len(plots) != 2 * len(SOURCES):
        raise spicerun.SimulationError(f"{len(plots)} ac plots in {label}, expected {2 * len(SOURCES)}")
    result = {}
    for index, name in enumerate(SOURCES):
        result[name] = blocks._merged(plots[2 * index:2 * index + 2], OUTPUTS, label)
    return result


def deck_decaps():
    """The decap instances of the committed deck, which must be the slice's own."""
    lines = [line.split("$")[0].strip() for line in DECK.read_text().splitlines()]
    found = [line for line in lines if line.lower().startswith("xdecap")]
    if found != slice_decaps():
        raise spicerun.SimulationError(f"the decaps of {DECK} are not those of {SLICE}")
    return found


def network(corner, directory):
    """Transfers in ohms from each lane current to the far end and to both rails."""
    directory.mkdir(parents=True, exist_ok=True)
    deck_decaps()
    package = _sweeps(corner, directory, True)
    ideal = _sweeps(corner, directory, False)
    freq = package["dq"][0]
    result = {"supply_freq_hz": blocks._rounded(freq), "supply_sources": list(SOURCES)}

    def store(key, values):
        result[key + "_re"], result[key + "_im"] = blocks._complex_list(values)

    for name in SOURCES:
        if not np.allclose(package[name][0], freq) or not np.allclose(ideal[name][0], freq):
            raise spicerun.SimulationError("the supply sweeps differ in frequency")
        values, reference = package[name][1], ideal[name][1]
        store(f"bounce_{name}_ohm", values["v(fe_hyb)"] - reference["v(fe_hyb)"])
        store(f"rail_drv_{name}_ohm", values["v(vdd_drv)"])
        store(f"rail_vss_{name}_ohm", values["v(vss)"])
    return result
