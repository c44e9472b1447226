#!/usr/bin/env python3
"""Back-channel filter AC response and supply current (R8), biased from the bias block's vb_bc line."""

import pathlib
import sys

import numpy as np
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import spicerun  # noqa: E402
from navduo.model import blocks  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "lpf.sp"
INPUT_CM = 0.5
FIT_SWEEP_STOP = 20e9
STOP_FREQ = 8e9


def response(corner, directory):
    """The deck's review branch: the filter from a 100 ohm source, at a fixed input common mode."""
    plots = spicerun.run_plain(DECK, "r8_ac", directory, corner, params={"input_cm": INPUT_CM},
                               required=["v(r_outp)", "v(r_outn)", "i(vr_lpf)"])
    op = [plot for plot in plots if "operating point" in plot.name.lower()]
    if not op:
        raise spicerun.SimulationError("no operating point in the filter run")
    ac = blocks.sweep_plots(plots, [FIT_SWEEP_STOP], "the filter run")[0]
    return ac["frequency"].real, ac["v(r_outp)"] - ac["v(r_outn)"], op[0]["i(vr_lpf)"].real[0]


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
