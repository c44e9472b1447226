#!/usr/bin/env python3
"""Back-channel filter response, bias and supply current at one corner (R8, L1)."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from navduo import spicerun  # noqa: E402
import lpf_response  # noqa: E402

PERIOD = 500e-12
SETTLE = 120e-9
RESOLUTION = 50e6
WINDOW = 1 / RESOLUTION
# no clock harmonic folds one tone onto another; 7.95 and 8.15 GHz bracket 8 GHz
TONES = [0.1e9, 0.3e9, 0.5e9, 0.7e9, 0.9e9, 1.2e9, 1.4e9, 1.6e9, 1.8e9, 2.25e9, 2.65e9, 3.05e9, 7.95e9, 8.15e9]
TONE_AMPLITUDE = 1.5e-3
PHASE_SEED = 8
SOURCE_OHM = 100
VREF = 0.35
VREF_OHM = 10e3
STOP_FREQ = 8e9
# the slicer is trimmed to one end so that its decision, and with it its kickback, stays
# the same through the tones, which never reach its threshold
SLICER_CODE = -31
CTL_DRIFT_LIMIT = 0.5e-3


def bias_instance(netlist):
    """The bias block with en_bc high and every other enable low, whatever its other lines."""
    text = netlist.read_text()
    match = re.search(r"^\.subckt\s+bias\s+(.*?)\n(?!\+)", text, flags=re.S | re.M | re.I)
    if not match:
        raise spicerun.SimulationError(f"no bias subcircuit in {netlist}")
    ports = match.group(1).replace("\n+", " ").split()
    nodes = []
    for port in ports:
        if port == "vref":
            nodes.append("vref")
        elif port == "en_bc":
            nodes.append("en_on")
        elif port.startswith("en_"):
            nodes.append("en_off")
        elif port == "vdd":
            nodes.append("vbias")
        elif port == "vss":
            nodes.append("0")
        elif port == "vb_bc":
            nodes.append("vb")
        else:
            nodes.append(f"bias_{port}")
    if "vb" not in nodes or "vref" not in nodes:
        raise spicerun.SimulationError("the bias block has no vb_bc or vref port")
    return "xbias " + " ".join(nodes) + " bias"


def code_sources(code):
    magnitude = min(abs(code), 31)
    levels = [1 if code < 0 else 0] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]
    return [f"vo{5 - index} o{5 - index}s 0 {{{level}*vdd}}\nro{5 - index} o{5 - index}s o{5 - index} 1k"
            for index, level in enumerate(levels)]


def clock(name, node, delay):
    # a cmos buffer behind a source resistance, as the clock buffers drive it in the slice
    return [
        f"v{name} {name}_raw 0 pulse(0 {{vdd}} {delay:.4e} 25p 25p {PERIOD / 2 - 25e-12:.4e} {PERIOD:.4e})",
        f"r{name} {name}_raw {name}_in 200",
        f"n{name}1p {name}_mid {name}_in vclk vclk pmos_lvt l=20n nfin=2",
        f"n{name}1n {name}_mid {name}_in 0 0 nmos_lvt l=20n nfin=2",
        f"n{name}2p {node} {name}_mid vclk vclk pmos_lvt l=20n nfin=4",
        f"n{name}2n {node} {name}_mid 0 0 nmos_lvt l=20n nfin=4",
    ]


def tone_expression():
    phases = np.random.default_rng(PHASE_SEED).uniform(0, 2 * np.pi, len(TONES))
    terms = [f"{TONE_AMPLITUDE / 2:.4e}*sin({2 * np.pi * f:.6e}*time+{p:.4f})" for f, p in zip(TONES, phases)]
    return "+".join(terms)


def deck(corner, vref):
    stop = SETTLE + WINDOW
    tones = tone_expression()
    return "\n".join([
        "r8 lpf tones",
        corner.includes(),
        "vfilter vdd 0 {vdd}",
        "vbias vbias 0 {vdd}",
        "vslicer vslicer 0 {vdd}",
        "vclk vclk 0 {vdd}",
        f"vrefs vref_s 0 {vref}",
        f"rref vref_s vref {VREF_OHM}",
        "venon en_on_s 0 {vdd}",
        "renon en_on_s en_on 1k",
        "venoff en_off 0 0",
        bias_instance(corner.netlist),
        # input common mode as the hybrid's bias divider sets it
        "vcm cm 0 {vdd*210/294}",
        f"btonep inp_s cm v={tones}",
        f"btonen cm inn_s v={tones}",
        f"rinp inp_s inp {SOURCE_OHM}",
        f"rinn inn_s inn {SOURCE_OHM}",
        *clock("ckf", "ck", 0.0),
        *clock("cks", "sck", 0.25 * PERIOD),
        "xlpf inp inn vb ck outp outn vdd 0 lpf",
        *code_sources(SLICER_CODE),
        "xslicer outp outn sck o5 o4 o3 o2 o1 o0 sout vslicer 0 slicer",
        "nloadp soutb sout vslicer vslicer pmos_lvt l=20n nfin=2",
        "nloadn soutb sout 0 0 nmos_lvt l=20n nfin=2",
        ".save v(inp) v(inn) v(outp) v(outn) v(sout) v(vb) i(vfilter) v(xlpf.ctl)",
        ".options method=gear klu",
        f".tran 1p {stop:.6e} 0 2p",
        ".end",
    ]) + "\n"


def measure(corner, directory, vref):
    lpf_response.check_tones(TONES, 1 / PERIOD, RESOLUTION)
    plots = spicerun.run(deck(corner, vref), "r8_tones", directory,
                         required=["v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vfilter)", "v(sout)"])
    plot = plots[-1]
    time = plot["time"].real
    stop = SETTLE + WINDOW
    if time[-1] < stop * 0.999:
        raise spicerun.SimulationError("transient stopped early")
    window = time >= SETTLE
    control = plot["v(xlpf.ctl)"].real
    drift = abs(np.interp(stop, time, control) - np.interp(SETTLE, time, control))
    if drift > CTL_DRIFT_LIMIT:
        raise spicerun.SimulationError(f"the filter's bias moved {drift * 1e3:.2f} mV during the tones")
    decisions = plot["v(sout)"].real[window]
    if decisions.max() - decisions.min() > 0.5 * corner.vdd:
        raise spicerun.SimulationError("the slicer's decision changed during the tones")
    out = (plot["v(outp)"] - plot["v(outn)"]).real
    into = (plot["v(inp)"] - plot["v(inn)"]).real
    gains = lpf_response.tone_gains(time, out, into, TONES, SETTLE, WINDOW)
    dc, f0, q = lpf_response.biquad_fit(TONES, gains)
    low = abs(gains[0])
    atten = 20 * np.log10(low / lpf_response.gain_between(TONES, gains, STOP_FREQ))
    current = -np.trapezoid(plot["i(vfilter)"].real[window], time[window]) / (time[window][-1] - time[window][0])
    common = 0.5 * (plot["v(outp)"] + plot["v(outn)"]).real[window].mean()
    return {
        "lpf_gain_db": 20 * np.log10(low),
        "lpf_f0_ghz": f0 / 1e9,
        "lpf_q": q,
        "lpf_atten_8g_db": atten,
        "lpf_current_ma": current * 1e3,
        "lpf_out_cm_v": common,
        "lpf_vb_v": plot["v(vb)"].real[window].mean(),
        "lpf_fit_gain_db": 20 * np.log10(dc),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vref", type=float, default=VREF, help="reference voltage of the bias block")
    args = parser.parse_args()
    try:
        corner = spicerun.Corner()
        figures = measure(corner, corner.dir / "r8_lpf", args.vref)
    except (spicerun.SimulationError, lpf_response.ResponseError) as error:
        print(f"r8_lpf: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
