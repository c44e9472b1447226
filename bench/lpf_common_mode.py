#!/usr/bin/env python3
"""Forward signal as common mode at the back-channel filter input, nominal devices (L12)."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "review"))

from navduo import spicerun  # noqa: E402
from navduo.prbs import prbs  # noqa: E402
import lpf_response  # noqa: E402
from r8_lpf import PERIOD, VREF, VREF_OHM, bias_instance, clock, code_sources  # noqa: E402

FORWARD_UI = 62.5e-12
BACK_UI = 500e-12
FORWARD_EDGE = 20e-12
BACK_EDGE = 60e-12
# 200 mV steps at the pad with a post-edge overshoot of 28 %, which the hybrid's pad path
# brings to a 164 mV step and 256 mVpp at the filter input
FORWARD_STEP = 0.2
FORWARD_OVERSHOOT = 0.28
BACK_SWING = 0.045
FORWARD_START = 20e-9
COMPARE_START = 24e-9
COMPARE_BITS = 32
SEED = 0x2B


def levels_pwl(name, node, levels, unit, edge, start, stop):
    """Voltage source stepping through levels, one per unit, from its mean before start."""
    times = [0.0, start]
    values = [float(np.mean(levels))] * 2
    for index, level in enumerate(levels):
        at = start + index * unit
        times += [at + edge, at + unit]
        values += [level, level]
    times.append(stop)
    values.append(values[-1])
    pairs = [f"{t:.6e} {v:.5f}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[first:first + 8]))
    lines.append("+ )")
    return lines


def pad_path(side, source):
    # the hybrid's pad path, ac coupling and bias divider, the same on both inputs
    return [
        f"rs{side} {source} s{side} {{5.02k*rscale}}",
        f"cs{side} {source} s{side} {{84.7f*cscale}}",
        f"ca{side} s{side} in{side} {{1p*cscale}}",
        f"rt{side} vdrv in{side} {{84k*rscale}}",
        f"rb{side} in{side} 0 {{210k*rscale}}",
    ]


def deck(corner, forward_on):
    stop = COMPARE_START + (COMPARE_BITS + 1) * BACK_UI
    count = int(np.ceil((stop - FORWARD_START) / FORWARD_UI)) + 1
    bits = prbs(31, count + 1, SEED).astype(float) * 2 - 1
    shaped = FORWARD_STEP / 2 * ((1 + FORWARD_OVERSHOOT) * bits[1:] - FORWARD_OVERSHOOT * bits[:-1])
    if not forward_on:
        shaped = np.zeros_like(shaped)
    back_count = int(np.ceil(stop / BACK_UI)) + 1
    back = BACK_SWING * (prbs(7, back_count, SEED).astype(float) - 0.5)
    lines = [
        f"r8 lpf common mode, forward {'on' if forward_on else 'off'}",
        corner.includes(),
        "vfilter vdd 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "vslicer vslicer 0 {vdd}",
        "vclk vclk 0 {vdd}",
        f"vrefs vref_s 0 {VREF}",
        f"rref vref_s vref {VREF_OHM}",
        "venon en_on_s 0 {vdd}",
        "renon en_on_s en_on 1k",
        "venoff en_off_s 0 0",
        "renoff en_off_s en_off 1k",
        bias_instance(corner.netlist),
        *levels_pwl("vforward", "forward", shaped, FORWARD_UI, FORWARD_EDGE, FORWARD_START, stop),
        *levels_pwl("vback", "back", back, BACK_UI, BACK_EDGE, 0.5 * BACK_UI, stop),
        # the pad carries both directions, the replica only the forward signal
        "epad pad forward back 0 1",
        *pad_path("p", "pad"),
        *pad_path("n", "forward"),
        *clock("ckf", "ck", 0.0),
        *clock("cks", "sck", 0.25 * PERIOD),
        "xlpf inp inn vb ck outp outn vdd 0 lpf",
        *code_sources(0),
        "xslicer outp outn sck o5 o4 o3 o2 o1 o0 sout vslicer 0 slicer",
        "nloadp soutb sout vslicer vslicer pmos_lvt l=20n nfin=2",
        "nloadn soutb sout 0 0 nmos_lvt l=20n nfin=2",
        ".save v(inp) v(inn) v(outp) v(outn) v(sout) v(sck) v(xlpf.t1) v(xlpf.ap) v(xlpf.an) i(vfilter)",
        ".options method=gear",
        f".tran 1p {stop:.6e} 0 1p",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def main():
    try:
        corner = spicerun.Corner()
        runs = {}
        for forward_on in (False, True):
            text, stop = deck(corner, forward_on)
            name = "cm_forward" if forward_on else "cm_quiet"
            plot = spicerun.run(text, name, corner.dir / "lpf_common_mode",
                                required=["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(sout)", "v(sck)"])[-1]
            if plot["time"].real[-1] < stop * 0.999:
                raise spicerun.SimulationError(f"{name} stopped early")
            runs[forward_on] = plot
        quiet, loud = runs[False], runs[True]
        window = (COMPARE_START, COMPARE_START + COMPARE_BITS * BACK_UI)
        out_quiet = (quiet["v(outp)"] - quiet["v(outn)"]).real
        out_loud = (loud["v(outp)"] - loud["v(outn)"]).real
        leak_peak, leak_rms = lpf_response.difference(quiet["time"].real, out_quiet, loud["time"].real, out_loud,
                                                      *window)
        in_quiet = (quiet["v(inp)"] - quiet["v(inn)"]).real
        in_loud = (loud["v(inp)"] - loud["v(inn)"]).real
        input_peak, _ = lpf_response.difference(quiet["time"].real, in_quiet, loud["time"].real, in_loud, *window)
        time = loud["time"].real
        inside = (time >= window[0]) & (time <= window[1])
        common_in = 0.5 * (loud["v(inp)"] + loud["v(inn)"]).real[inside]
        common_first = 0.5 * (loud["v(xlpf.ap)"] + loud["v(xlpf.an)"]).real[inside]
        common_out = 0.5 * (loud["v(outp)"] + loud["v(outn)"]).real[inside]
        tail = loud["v(xlpf.t1)"].real[inside]
        quiet_time = quiet["time"].real
        back_out = out_quiet[(quiet_time >= window[0]) & (quiet_time <= window[1])]
        bits_quiet = lpf_response.decisions(quiet_time, quiet["v(sout)"].real, quiet["v(sck)"].real,
                                            corner.vdd / 2, *window)
        bits_loud = lpf_response.decisions(time, loud["v(sout)"].real, loud["v(sck)"].real, corner.vdd / 2, *window)
        if bits_quiet.size != bits_loud.size or bits_quiet.size < COMPARE_BITS - 1:
            raise spicerun.SimulationError("the two runs hold different numbers of slicer decisions")
    except (spicerun.SimulationError, lpf_response.ResponseError) as error:
        print(f"lpf_common_mode: {error}", file=sys.stderr)
        return 1
    figures = {
        "cm_input_pp_mv": np.ptp(common_in) * 1e3,
        "cm_input_diff_leak_mv": input_peak * 1e3,
        "cm_tail_min_v": tail.min(),
        "cm_tail_max_v": tail.max(),
        "cm_first_stage_pp_mv": np.ptp(common_first) * 1e3,
        "cm_output_pp_mv": np.ptp(common_out) * 1e3,
        "cm_output_min_v": common_out.min(),
        "cm_back_output_pp_mv": np.ptp(back_out) * 1e3,
        "cm_diff_leak_peak_mv": leak_peak * 1e3,
        "cm_diff_leak_rms_mv": leak_rms * 1e3,
        "cm_decisions_changed": int(np.count_nonzero(bits_quiet != bits_loud)),
        "cm_decisions": int(bits_quiet.size),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
