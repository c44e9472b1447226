#!/usr/bin/env python3
"""Pad against shaped replica: AC mismatch over hyb_code and the residual forward echo (R7)."""

import pathlib
import sys

import numpy as np
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import rawfile, spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402

CHANNEL = ROOT / "bench" / "channel.sp"
FAREND = ROOT / "bench" / "farend.sp"

BAND = (50e6, 1e9)
CODES = range(32)

BIT_TIME = 62.5e-12
EDGE = 15e-12
PAD_STEP = 8e-3
REP_STEP = 2e-3
PRBS_SEED = 0x55
# 4096 compared UI after 128 for the ac coupling to settle
SETTLE_BITS = 128
COMPARED_BITS = 4096
ECHO_CORNER = 1e9
MAX_STEP = 1e-12


def network(corner):
    return "\n".join([
        corner.includes(),
        f".include {CHANNEL}",
        f".include {FAREND}",
        "vdd vdd 0 {vdd}",
        "vdig vdig 0 {vdd}",
        "vquiet quiet 0 0.7",
        "vdrive drive 0 1",
        "rterm pad vdd {50*rscale}",
        "xpad pad vdd 0 pad",
        "xchannel pad nb1 nb2 ck f_dq f_nb1 f_nb2 f_ck 0 channel",
        "xfar f_dq f_ck fhyb drive quiet 0 farend",
        "rnb1 nb1 quiet 50",
        "rnb2 nb2 quiet 50",
        "rfnb1 f_nb1 quiet 50",
        "rfnb2 f_nb2 quiet 50",
        "rck ck quiet 50",
        "xhybrid pad rep h4 h3 h2 h1 h0 vdd vref outp outn 0 hybrid",
        "vref vref 0 0.35",
        "xbias vref 0 0 0 0 vdd vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb vb_mux vb_ckbuf vdd 0 bias",
        "xlpf outp outn vb lpfp lpfn vdig 0 lpf",
        "nloadp lpfp_d lpfp lpf_s 0 nmos_lvt l=20n nfin=4",
        "nloadn lpfn_d lpfn lpf_s 0 nmos_lvt l=20n nfin=4",
        "vloadd lpfp_d 0 0.7",
        "vloadd2 lpfn_d 0 0.7",
        "vloads lpf_s 0 0.1",
    ])


def code_sources(code, corner):
    return [f"vh{bit} h{bit} 0 {corner.vdd if (code >> bit) & 1 else 0}" for bit in range(5)]


def mismatch(corner, directory):
    # ngspice -b rewrites its own raw file after the control block, so the sweep goes to a second file
    raw = directory / "r7_codes.raw"
    if raw.exists():
        raw.unlink()
    control = [".control", "set appendwrite"]
    for code in CODES:
        for bit in range(5):
            control.append(f"alter vh{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}")
        control += ["ac dec 50 10meg 2g", f"write {raw} v(outp) v(outn) v(pad)"]
    control += [".endc"]
    deck = [
        "r7 hybrid ac",
        network(corner),
        *code_sources(16, corner),
        "ipad pad 0 dc 4m ac 1",
        "irep rep 0 dc 1m ac 0.25",
        ".op",
        *control,
        ".end",
    ]
    spicerun.run("\n".join(deck) + "\n", "r7_ac", directory)
    if not raw.is_file():
        raise spicerun.SimulationError(f"ngspice wrote no {raw}")
    plots = [plot for plot in rawfile.read(raw) if "frequency" in plot]
    for plot in plots:
        for vector in ("v(outp)", "v(outn)", "v(pad)"):
            if vector not in plot:
                raise spicerun.SimulationError(f"vector {vector} is missing from {raw}")
    if len(plots) != len(CODES):
        raise spicerun.SimulationError(f"{len(plots)} ac plots for {len(CODES)} codes")
    worst = []
    for plot in plots:
        freq = plot["frequency"].real
        band = (freq >= BAND[0]) & (freq <= BAND[1])
        error = abs(plot["v(outp)"] - plot["v(outn)"]) / abs(plot["v(outp)"])
        worst.append(error[band].max())
    code = int(np.argmin(worst))
    plot = plots[code]
    freq = plot["frequency"].real
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    pad_gain = np.mean(abs(plot["v(outp)"] / plot["v(pad)"])[band])
    return 100 * worst[code], code, pad_gain


def current_source(name, node, step, bits, stop):
    """A zero pulls the step from the node; it starts at the mean so the ac coupling does not step."""
    levels = np.where(bits == 1, 0.0, step)
    start = 1e-9
    times = [0.0, start - EDGE, start]
    values = [levels.mean(), levels.mean(), levels[0]]
    for index in range(1, len(levels)):
        edge = start + index * BIT_TIME
        if levels[index] != levels[index - 1]:
            times += [edge, edge + EDGE]
            values += [levels[index - 1], levels[index]]
    times.append(stop)
    values.append(values[-1])
    pairs = [f"{t:.6e} {i:.5e}" for t, i in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    return lines, start


def echo(corner, directory, code, pad_gain):
    count = SETTLE_BITS + COMPARED_BITS
    bits = prbs(7, count, PRBS_SEED)
    stop = 1e-9 + count * BIT_TIME
    pad_lines, start = current_source("ipad", "pad", PAD_STEP, bits, stop)
    rep_lines, _ = current_source("irep", "rep", REP_STEP, bits, stop)
    deck = [
        "r7 hybrid echo",
        network(corner),
        *code_sources(code, corner),
        *pad_lines,
        *rep_lines,
        ".save v(outp) v(outn) v(pad)",
        f".tran 1p {stop:g} 0 {MAX_STEP:g}",
        ".end",
    ]
    plot = spicerun.run("\n".join(deck) + "\n", "r7_echo", directory, required=["v(outp)", "v(outn)"])[-1]
    time = plot["time"].real
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"transient stopped at {time[-1]:.3e} s")
    step = 1e-12
    grid = np.arange(start, stop, step)
    residual = np.interp(grid, time, (plot["v(outp)"] - plot["v(outn)"]).real) / pad_gain
    b, a = signal.butter(2, ECHO_CORNER, fs=1 / step)
    filtered = signal.lfilter(b, a, residual - residual[0]) + residual[0]
    window = filtered[grid >= start + SETTLE_BITS * BIT_TIME]
    return window.max() - window.min()


def main():
    corner = spicerun.Corner()
    directory = corner.dir / "r7_hybrid"
    try:
        worst, code, pad_gain = mismatch(corner, directory)
        swing = echo(corner, directory, code, pad_gain)
    except spicerun.SimulationError as error:
        print(f"r7_hybrid: {error}", file=sys.stderr)
        return 1
    print(f"r7_mismatch_pct = {worst:.2f}")
    print(f"r7_code = {code}")
    print(f"r7_echo_mvpp = {swing * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
