#!/usr/bin/env python3
"""Supply ripple on vdd_drv passed by the hybrid to the filter input (R5)."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402

CHANNEL = ROOT / "bench" / "channel.sp"
FAREND = ROOT / "bench" / "farend.sp"

FREQUENCIES = [100e6, 200e6, 460e6, 700e6, 1e9]
RIPPLE_VPP = 10e-3
SETTLE_PERIODS = 2
MEASURED_PERIODS = 4
MAX_STEP = 2e-12
# a zero on both drivers, held
PAD_CURRENT = 8e-3
REP_CURRENT = 2e-3
HYB_CODE = 16


def ripple(corner, directory, freq):
    period = 1 / freq
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period
    codes = [f"vh{bit} h{bit} 0 {corner.vdd if (HYB_CODE >> bit) & 1 else 0}" for bit in range(5)]
    deck = [
        "r5 supply injection",
        corner.includes(),
        f".include {CHANNEL}",
        f".include {FAREND}",
        f"vdd vdd 0 sin({{vdd}} {RIPPLE_VPP / 2:g} {freq:g})",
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
        f"ipad pad 0 {PAD_CURRENT:g}",
        f"irep rep 0 {REP_CURRENT:g}",
        *codes,
        "vref vref 0 0.35",
        "xhybrid pad rep h4 h3 h2 h1 h0 vdd vref outp outn 0 hybrid",
        "ibias 0 vb 25u",
        "nbias vb vb 0 0 nmos_lvt l=20n nfin=1",
        ".nodeset v(vb)=0.5",
        "xlpf outp outn vb lpfp lpfn vdig 0 lpf",
        ".save v(outp) v(outn)",
        f".tran 1p {stop:g} 0 {min(MAX_STEP, period / 200):g}",
        ".end",
    ]
    name = f"r5_{freq / 1e6:.0f}m"
    plot = spicerun.run("\n".join(deck) + "\n", name, directory, required=["v(outp)", "v(outn)"])[-1]
    time = plot["time"].real
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"transient stopped at {time[-1]:.3e} s")
    window = time >= SETTLE_PERIODS * period
    difference = (plot["v(outp)"] - plot["v(outn)"]).real[window]
    return difference.max() - difference.min()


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
