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

PACKAGE = spicerun.ROOT / "bench" / "package.sp"
DECAP = spicerun.ROOT / "spice" / "decap.sp"
SLICE = spicerun.ROOT / "spice" / "slice.sp"
PAD_FARAD = 150e-15
LINE_OHM = 50.0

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
IDEAL_RAILS = {"vdd_drv": "{vdd}", "vdd_dig": "{vdd}", "vss": "0", "nb1_vdd": "{vdd}", "nb1_vss": "0",
               "nb2_vdd": "{vdd}", "nb2_vss": "0"}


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


def source_name(name, index):
    return f"i{name}{index}"


def deck(corner, raw, package=True):
    vdd = corner.vdd
    lines = [
        f"model supply network, {'package' if package else 'ideal rails'}",
        f".include {corner.header}",
        ".param cwire={0.15f*cscale}",
        f".include {DECAP}",
        f".include {PACKAGE}",
        f".include {blocks.CHANNEL}",
        f".include {blocks.FAREND}",
    ]
    if package:
        lines.append("xpackage vdd_drv vdd_dig vss nb1_vdd nb1_vss nb2_vdd nb2_vss package")
    else:
        lines += [f"vrail_{node} {node} 0 {level}" for node, level in IDEAL_RAILS.items()]
    lines += slice_decaps()
    lines += [
        f"rterm_dq pad_dq vdd_drv {{{LINE_OHM}*rscale}}",
        f"cpad_dq pad_dq vss {{{PAD_FARAD}*cscale}}",
        f"rterm_ck pad_ck vdd_drv {{{LINE_OHM}*rscale}}",
        f"cpad_ck pad_ck vss {{{PAD_FARAD}*cscale}}",
        "xchannel pad_dq nb1_near nb2_near pad_ck fe_dq nb1_far nb2_far fe_ck 0 channel",
        "xfarend fe_dq fe_ck fe_hyb drive fe_quiet 0 farend",
        "vquiet fe_quiet 0 {vdd}",
        "vdrive drive 0 1",
        "vnbquiet nb_quiet 0 {vdd}",
    ]
    for neighbour in (1, 2):
        lines += [f"rnbterm{neighbour} nb{neighbour}_near nb{neighbour}_vdd {LINE_OHM}",
                  f"cnbpad{neighbour} nb{neighbour}_near 0 {PAD_FARAD}",
                  f"rnbfar{neighbour} nb{neighbour}_far nb_quiet {LINE_OHM}",
                  f"cnbfarpad{neighbour} nb{neighbour}_far 0 {PAD_FARAD}"]
    for name, pairs in SOURCES.items():
        for index, (plus, minus) in enumerate(pairs):
            lines.append(f"{source_name(name, index)} {plus} {minus} dc 0 ac 0")

    # the operating point gives the batch run its own raw file
    control = [".op", ".control", "set appendwrite"]
    for name, pairs in SOURCES.items():
        for other, other_pairs in SOURCES.items():
            for index in range(len(other_pairs)):
                control.append(f"alter {source_name(other, index)} acmag = {1 if other == name else 0}")
        for sweep in (blocks.LOW_SWEEP, blocks.HIGH_SWEEP):
            control += [f"ac {sweep}", f"write {raw} {' '.join(OUTPUTS)}"]
    control.append(".endc")
    return "\n".join(lines + control + [".end"]) + "\n"


def _sweeps(corner, directory, package):
    label = "supply_package" if package else "supply_ideal"
    raw = directory / f"{label}_ac.raw"
    if raw.exists():
        raw.unlink()
    spicerun.run(deck(corner, raw, package), label, directory)
    if not raw.is_file():
        raise spicerun.SimulationError(f"ngspice wrote no {raw}")
    plots = [plot for plot in rawfile.read(raw) if "frequency" in plot]
    if len(plots) != 2 * len(SOURCES):
        raise spicerun.SimulationError(f"{len(plots)} ac plots in {label}, expected {2 * len(SOURCES)}")
    result = {}
    for index, name in enumerate(SOURCES):
        result[name] = blocks._merged(plots[2 * index:2 * index + 2], OUTPUTS, label)
    return result


def network(corner, directory):
    """Transfers in ohms from each lane current to the far end and to both rails."""
    directory.mkdir(parents=True, exist_ok=True)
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
