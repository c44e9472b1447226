#!/usr/bin/env python3
"""Back-channel filter AC response and supply current (R8), biased from the bias block's vb_bc line."""

import pathlib
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402

INPUT_CM = 0.5
SOURCE_OHM = 100
STOP_FREQ = 8e9


def response(corner, directory):
    deck = [
        "r8 lpf ac",
        corner.includes(),
        "vdd vdd 0 {vdd}",
        "vvref vref_src 0 0.35",
        "rvref vref_src vref 1k",
        "xbias vref 0 0 0 0 vdd vdd vb_fc0 vb_fc1 vb_fc2 vb_fc3 vb_pre vb_ck vb vb_mux vb_ckbuf vdd 0 bias",
        f"vcm cm 0 {INPUT_CM}",
        "vin in 0 dc 0 ac 1",
        "einp inp_s cm in 0 0.5",
        "einn inn_s cm in 0 -0.5",
        f"rinp inp_s inp {SOURCE_OHM}",
        f"rinn inn_s inn {SOURCE_OHM}",
        "vlpf vdd vdd_lpf 0",
        "xlpf inp inn vb outp outn vdd_lpf 0 lpf",
        "nslicerp slicer_d outp slicer_s 0 nmos_lvt l=20n nfin=4",
        "nslicern slicer_d outn slicer_s 0 nmos_lvt l=20n nfin=4",
        "vslicerd slicer_d 0 {vdd}",
        "vslicers slicer_s 0 0.1",
        ".op",
        ".ac dec 50 10meg 20g",
        ".end",
    ]
    plots = spicerun.run("\n".join(deck) + "\n", "r8_ac", directory, required=["v(outp)", "v(outn)", "i(vlpf)"])
    op = [plot for plot in plots if "frequency" not in plot and "time" not in plot][0]
    ac = [plot for plot in plots if "frequency" in plot][0]
    return ac["frequency"].real, ac["v(outp)"] - ac["v(outn)"], op["i(vlpf)"].real[0]


def biquad_fit(freq, gain):
    """Two poles and a far third pole, fitted up to 2.5 times the -90 degree frequency."""
    phase = np.unwrap(np.angle(gain))
    crossing = np.where(phase < -np.pi / 2)[0][0]
    f90 = np.interp(np.pi / 2, -phase[crossing - 1:crossing + 1], freq[crossing - 1:crossing + 1])
    keep = freq < 2.5 * f90
    s = 2j * np.pi * freq[keep]

    def model(x):
        dc, w0, q, wp = x
        return dc / (1 + s / (q * w0) + (s / w0) ** 2) / (1 + s / wp)

    def residual(x):
        error = model(x) - gain[keep]
        return np.concatenate([error.real, error.imag])

    start = [abs(gain[0]), 2 * np.pi * f90, 0.7, 2 * np.pi * 5 * f90]
    fit = optimize.least_squares(residual, start, x_scale=[1, 1e9, 1, 1e10])
    return fit.x[1] / (2 * np.pi), fit.x[2]


def main():
    corner = spicerun.Corner()
    directory = corner.dir / "r8_lpf"
    try:
        freq, gain, current = response(corner, directory)
    except spicerun.SimulationError as error:
        print(f"r8_lpf: {error}", file=sys.stderr)
        return 1
    if freq[-1] < STOP_FREQ:
        print("r8_lpf: ac sweep stopped short of 8 GHz", file=sys.stderr)
        return 1
    dc = abs(gain[0])
    atten = 20 * np.log10(dc / abs(np.interp(STOP_FREQ, freq, abs(gain))))
    f0, q = biquad_fit(freq, gain)
    print(f"lpf_gain_db = {20 * np.log10(dc):.2f}")
    print(f"lpf_f0_ghz = {f0 / 1e9:.3f}")
    print(f"lpf_q = {q:.2f}")
    print(f"lpf_atten_8g_db = {atten:.1f}")
    print(f"lpf_current_ma = {current * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
