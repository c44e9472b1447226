#!/usr/bin/env python3
"""Pad against shaped replica: AC mismatch over hyb_code and the residual forward echo (R7)."""

import pathlib
import shutil
import sys

import numpy as np
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from navduo import rawfile, spicerun  # noqa: E402

BLOCKS = ROOT / "bench" / "blocks"
sys.path.insert(0, str(BLOCKS))
from stimulus import BIT_TIME, ECHO_BITS, ECHO_SETTLE_BITS, ECHO_START  # noqa: E402

MATCH_DECK = BLOCKS / "hybrid.sp"
ECHO_DECK = BLOCKS / "hybrid_echo.sp"
ECHO_DRIVE = BLOCKS / "hybrid_prbs7.inc"

BAND = (50e6, 1e9)
CODES = 32

ECHO_CORNER = 1e9


def worst_mismatch(plots):
    """Worst |outp - outn| / |outp| in the band of each plot, the best plot, and its pad-to-outp gain."""
    worst = []
    for plot in plots:
        for vector in ("v(outp)", "v(outn)", "v(pad)"):
            if vector not in plot:
                raise spicerun.SimulationError(f"vector {vector} is missing from an ac plot")
        freq = plot["frequency"].real
        band = (freq >= BAND[0]) & (freq <= BAND[1])
        if not band.any():
            raise spicerun.SimulationError("an ac plot does not reach the band")
        error = abs(plot["v(outp)"] - plot["v(outn)"]) / abs(plot["v(outp)"])
        worst.append(error[band].max())
    code = int(np.argmin(worst))
    plot = plots[code]
    freq = plot["frequency"].real
    band = (freq >= BAND[0]) & (freq <= BAND[1])
    pad_gain = np.mean(abs(plot["v(outp)"] / plot["v(pad)"])[band])
    return 100 * worst[code], code, pad_gain


def mismatch(corner, directory):
    raw = directory / "hybrid_codes.raw"
    if raw.exists():
        raw.unlink()
    spicerun.run_plain(MATCH_DECK, "r7_ac", directory, corner, params={"codes": CODES})
    if not raw.is_file():
        raise spicerun.SimulationError(f"ngspice wrote no {raw}")
    plots = [plot for plot in rawfile.read(raw) if "frequency" in plot]
    if len(plots) != CODES:
        raise spicerun.SimulationError(f"{len(plots)} ac plots for {CODES} codes")
    return worst_mismatch(plots)


def echo_swing(time, difference, pad_gain):
    """Peak-to-peak residual in pad volts after a 1 GHz second-order low pass, past the settling bits."""
    start = ECHO_START
    stop = start + ECHO_BITS * BIT_TIME
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError(f"transient stopped at {time[-1]:.3e} s")
    step = 1e-12
    grid = np.arange(start, stop, step)
    residual = np.interp(grid, time, difference) / pad_gain
    b, a = signal.butter(2, ECHO_CORNER, fs=1 / step)
    filtered = signal.lfilter(b, a, residual - residual[0]) + residual[0]
    window = filtered[grid >= start + ECHO_SETTLE_BITS * BIT_TIME]
    return window.max() - window.min()


def echo(corner, directory, code, pad_gain):
    directory.mkdir(parents=True, exist_ok=True)
    if not ECHO_DRIVE.is_file():
        raise spicerun.SimulationError(f"{ECHO_DRIVE} is missing")
    shutil.copy(ECHO_DRIVE, directory)
    plot = spicerun.run_plain(ECHO_DECK, "r7_echo", directory, corner, params={"code": code},
                              required=["v(outp)", "v(outn)"])[-1]
    time = plot["time"].real
    return echo_swing(time, (plot["v(outp)"] - plot["v(outn)"]).real, pad_gain)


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
