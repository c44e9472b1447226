#!/usr/bin/env python3
"""Tail currents of mux4cml, predrv, drvcell and fwdclk against their design currents, the pad swing, and the
filter's output common mode and the replica's switch headroom on the operating point."""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from navduo import rawfile, spicerun  # noqa: E402

DECK = ROOT / "bench" / "blocks" / "tails.sp"
NOMINAL_VREF = 0.35
# the clocks of tails.sp run as if started 0.2 ns before the run
UI = 62.5e-12
CLOCK_PERIOD = 4 * UI
START = 0.2e-9
SETTLE_CYCLES = 4
MEASURED_CYCLES = 8
TIME_STEP = 1e-12

# device, current at tt with vref at 0.35 V; cells 0 to 2 carry the post tap in the op deck
TAILS = {
    "mux_main": ("xmain.ntail", 0.75e-3),
    "mux_post": ("xpost.ntail", 0.75e-3),
    "predrv_main": ("xpremain.ntail", 2.0e-3),
    "predrv_post": ("xprepost.ntail", 2.0e-3),
    "drvcell_main": ("xdriver.xcell3.ntail", 0.5e-3),
    "drvcell_post": ("xdriver.xcell0.ntail", 0.5e-3),
    "drvcell_group1": ("xdriver.xcell7.ntail", 0.5e-3),
    "drvcell_group2": ("xdriver.xcell11.ntail", 0.5e-3),
    "drvcell_group3": ("xdriver.xcell15.ntail", 0.5e-3),
    "replica_main": ("xreplica.xcell3.ntail", 0.125e-3),
    "replica_post": ("xreplica.xcell0.ntail", 0.125e-3),
    "fwdclk_buffer": ("xfwdclk.nbuftail", 0.5625e-3),
    "fwdclk_cell": ("xfwdclk.xcell.ntail", 4.0e-3),
    "ckbuf4g_dummy": ("xckbuf4g.ndtail", 0.5625e-3),
}
PULSED = ("mux_main", "mux_post", "predrv_main", "drvcell_main", "fwdclk_buffer", "fwdclk_cell")
# line pmos of the bias block and the line it feeds
LINE_MIRRORS = {
    "nmfc0": "vb_fc0", "nmfc1": "vb_fc1", "nmfc2": "vb_fc2", "nmfc3": "vb_fc3", "nmck": "vb_ck",
    "nmlpre": "vb_pre", "nmmux": "vb_mux", "nmckbuf": "vb_ckbuf",
}
# forward groups wake one word apart, as the logic restages them after idle and as tails.sp steps them
WAKE_START = 2e-9
WAKE_STEP = 2e-9
WAKE_STOP = 50e-9
WAKE_TOLERANCE = 0.02
WAKE_TAILS = {"mux_main": 0, "predrv_main": 0, "drvcell_main": 0, "drvcell_group1": 1,
              "drvcell_group2": 2, "drvcell_group3": 3}
BIAS_BUDGET = 0.2e-3
# the filter's second common-mode amplifier and the replica's rep-side switch of a main cell
FILTER_VECTORS = ["v(lpf_p)", "v(lpf_n)", "v(xlpf.ref)", "v(xlpf.x2)", "v(xlpf.tc2)", "v(@n.xlpf.nc2b[vdssat])"]
REPLICA_SWITCH = "xreplica.xcell3.nmn"
REPLICA_VECTORS = ["v(rep)", "v(xreplica.xcell3.srcm)", f"v(@n.{REPLICA_SWITCH}[vdssat])",
                   f"i(@n.{REPLICA_SWITCH}[ids])"]


class MeasureError(Exception):
    pass


def ammeter(trace):
    return f"@n.{trace}[ids]"


def raw_name(saved):
    if saved.endswith("[ids]"):
        return f"i({saved})"
    if saved.startswith("@"):
        return f"v({saved})"
    return saved


def design_current(nominal, vref, rscale):
    return nominal * vref / NOMINAL_VREF / rscale


def cycle_mean(time, wave, start, period, cycles):
    """Mean of a waveform over whole cycles from start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise MeasureError("waveform and time differ in length or are empty")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("waveform holds a value that is not finite")
    end = start + cycles * period
    if cycles < 1 or start < time[0] or end > time[-1] * (1 + 1e-9):
        raise MeasureError("the measured cycles are not inside the run")
    grid = np.linspace(start, end, 200 * cycles + 1)
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (end - start))


def swing(time, wave, start, period, cycles):
    """Settled peak-to-peak level of a waveform with long plateaus, averaged over whole cycles."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise MeasureError("waveform and time differ in length or are empty")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("waveform holds a value that is not finite")
    if cycles < 1 or start < time[0] or start + cycles * period > time[-1] * (1 + 1e-9):
        raise MeasureError("the measured cycles are not inside the run")
    heights = []
    for cycle in range(cycles):
        grid = np.linspace(start + cycle * period, start + (cycle + 1) * period, 400, endpoint=False)
        samples = np.interp(grid, time, wave)
        heights.append(np.percentile(samples, 90) - np.percentile(samples, 10))
    return float(np.mean(heights))


def settling_time(time, wave, final, tolerance, start):
    """Time from start after which a waveform stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise MeasureError("waveform is empty, garbled or differs in length from its time")
    if not final > 0 or start < time[0] or start >= time[-1]:
        raise MeasureError("no valid final value or start")
    outside = np.nonzero(np.abs(wave - final) > tolerance * final)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError("the waveform never settles inside the run")
    if not outside.size or time[outside[-1]] < start:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def worst_error_pct(measured, design):
    """Largest relative error of any tail, in percent, and the tail that has it."""
    if not measured or set(measured) != set(design):
        raise MeasureError("measured and design tails differ")
    worst_name, worst = None, -1.0
    for name in sorted(measured):
        if not np.isfinite(measured[name]) or design[name] <= 0:
            raise MeasureError(f"tail {name} has no valid figure")
        error = abs(measured[name] / design[name] - 1) * 100
        if error > worst:
            worst_name, worst = name, error
    return worst, worst_name


def headroom(drain, source, saturation):
    """Drain-source voltage of an nmos less its saturation voltage; negative in triode."""
    values = np.array([drain, source, saturation], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a headroom input is not finite")
    return float(drain - source - abs(saturation))


def common_mode_error(positive, negative, reference):
    """Output common mode of a differential pair of nodes less its reference."""
    values = np.array([positive, negative, reference], dtype=float)
    if not np.all(np.isfinite(values)) or reference <= 0:
        raise MeasureError("no valid common mode or reference")
    return float((positive + negative) / 2 - reference)


def op_value(plot, vector):
    if vector not in plot:
        raise MeasureError(f"the operating point has no {vector}")
    return float(np.real(plot[vector][0]))


def mirror_margin(plot, device, line, vdd):
    """Drain-source voltage of a line pmos less its saturation voltage."""
    drain = float(np.real(plot[f"v({line})"][0]))
    saturation = abs(float(np.real(plot[f"v(@n.xbias.{device}[vdssat])"][0])))
    return vdd - drain - saturation


def run_deck(corner, name, directory, params, required):
    return spicerun.run_plain(DECK, name, directory, corner, params=params, required=required)


def plot_with(plots, vector, kind):
    for plot in plots:
        if vector in plot and ("time" in plot) == (kind == "time"):
            return plot
    raise MeasureError(f"no {kind} plot holds {vector}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vref", type=float, default=NOMINAL_VREF, help="reference voltage in V")
    args = parser.parse_args(argv)
    tail_vectors = [raw_name(ammeter(device)) for device, _ in TAILS.values()]
    bias_vectors = ["i(vbiassupply)", "i(@n.xbias.ndbc[ids])", "v(@n.xbias.nmbc[vdssat])", "v(vb_bc)"]
    bias_vectors += [f"v(@n.xbias.{device}[vdssat])" for device in LINE_MIRRORS]
    bias_vectors += [f"v({line})" for line in LINE_MIRRORS.values()]
    window = START + SETTLE_CYCLES * CLOCK_PERIOD
    stop = START + (SETTLE_CYCLES + MEASURED_CYCLES + 1) * CLOCK_PERIOD
    common = {"vref": args.vref, "tstop": f"{stop:.6g}"}
    try:
        corner = spicerun.Corner()
        directory = corner.dir / "tails"
        # the operating point with the post taps on; the deck's transient is cut to one step
        op = run_deck(corner, "tails_op", directory, dict(common, post=3, clocked=0, tstep="50p", tstop="50p",
                                                          tmax="50p"),
                      tail_vectors + bias_vectors + FILTER_VECTORS)
        # a held zero steers every main cell of the replica into rep
        zero = run_deck(corner, "tails_zero", directory, dict(common, post=3, clocked=0, zero=1, tstep="50p",
                                                              tstop="50p", tmax="50p"), REPLICA_VECTORS)
        tran = run_deck(corner, "tails_tran", directory,
                        dict(common, post=0, tstep=f"{TIME_STEP:g}", tmax=f"{TIME_STEP:g}"),
                        [tail_vectors[list(TAILS).index(name)] for name in PULSED] + ["v(pad_dq)", "v(pad_ck)"])
        wake = run_deck(corner, "tails_wake", directory,
                        dict(common, post=0, clocked=0, wake=1, tstep="10p", tstop=f"{WAKE_STOP:.4e}", tmax="50p"),
                        [tail_vectors[list(TAILS).index(name)] for name in WAKE_TAILS])
    except (spicerun.SimulationError, rawfile.RawError, OSError) as error:
        print(f"tails: {error}", file=sys.stderr)
        return 1

    try:
        plot = plot_with(op, raw_name(ammeter(TAILS["mux_main"][0])), "op")
        measured, design = {}, {}
        for name, (device, nominal) in TAILS.items():
            measured[name] = abs(float(np.real(plot[raw_name(ammeter(device))][0])))
            design[name] = design_current(nominal, args.vref, corner.rscale)
        worst, worst_name = worst_error_pct(measured, design)
        bias_current = abs(float(np.real(plot["i(vbiassupply)"][0])))
        bc_line = abs(float(np.real(plot["i(@n.xbias.ndbc[ids])"][0])))
        margins = [mirror_margin(plot, device, line, corner.vdd) for device, line in LINE_MIRRORS.items()]
        bc_margin = mirror_margin(plot, "nmbc", "vb_bc", corner.vdd)

        lpf_p, lpf_n = op_value(plot, "v(lpf_p)"), op_value(plot, "v(lpf_n)")
        lpf_ref = op_value(plot, "v(xlpf.ref)")
        lpf_cm_error = common_mode_error(lpf_p, lpf_n, lpf_ref)
        nc2b_headroom = headroom(op_value(plot, "v(xlpf.x2)"), op_value(plot, "v(xlpf.tc2)"),
                                 op_value(plot, "v(@n.xlpf.nc2b[vdssat])"))

        plot_zero = plot_with(zero, "v(rep)", "op")
        switch_current = abs(op_value(plot_zero, f"i(@n.{REPLICA_SWITCH}[ids])"))
        if switch_current < 0.5 * design["replica_main"]:
            raise MeasureError(f"the replica's rep-side switch carries {switch_current * 1e6:.1f} uA in a held zero")
        rep_zero = op_value(plot_zero, "v(rep)")
        replica_headroom = headroom(rep_zero, op_value(plot_zero, "v(xreplica.xcell3.srcm)"),
                                    op_value(plot_zero, f"v(@n.{REPLICA_SWITCH}[vdssat])"))

        wave = plot_with(tran, "v(pad_dq)", "time")
        time = np.real(wave["time"])
        if time[-1] < stop * 0.999:
            raise MeasureError(f"transient stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
        pulsed = {}
        for name in PULSED:
            current = np.abs(np.real(wave[raw_name(ammeter(TAILS[name][0]))]))
            pulsed[name] = cycle_mean(time, current, window, CLOCK_PERIOD, MEASURED_CYCLES)
        pulsed_worst, pulsed_worst_name = worst_error_pct(pulsed, {name: design[name] for name in PULSED})
        pad_swing = swing(time, np.real(wave["v(pad_dq)"]), window, CLOCK_PERIOD, MEASURED_CYCLES)
        clock_swing = swing(time, np.real(wave["v(pad_ck)"]), window, CLOCK_PERIOD, MEASURED_CYCLES)
        wave_wake = plot_with(wake, raw_name(ammeter(TAILS["mux_main"][0])), "time")
        time_wake = np.real(wave_wake["time"])
        if time_wake[-1] < WAKE_STOP * 0.999:
            raise MeasureError("the wake run stopped early")
        wake_times = {}
        for name, group in WAKE_TAILS.items():
            current = np.abs(np.real(wave_wake[raw_name(ammeter(TAILS[name][0]))]))
            wake_times[name] = settling_time(time_wake, current, measured[name], WAKE_TOLERANCE,
                                             WAKE_START + group * WAKE_STEP)
        mux_line = np.real(wave["v(vb_mux)"])
        settled = time > window
        mux_line_ripple = float(np.ptp(mux_line[settled]))
    except (MeasureError, rawfile.RawError) as error:
        print(f"tails: {error}", file=sys.stderr)
        return 1
    print(f"tails: worst tail {worst_name}, worst pulsed tail {pulsed_worst_name}", file=sys.stderr)
    for name in TAILS:
        print(f"{name}_ua = {measured[name] * 1e6:.2f}")
        print(f"{name}_design_ua = {design[name] * 1e6:.2f}")
    for name in PULSED:
        print(f"{name}_pulsed_ua = {pulsed[name] * 1e6:.2f}")
    print(f"tail_error_max_pct = {worst:.2f}")
    print(f"pulsed_error_max_pct = {pulsed_worst:.2f}")
    print(f"bias_current_ua = {bias_current * 1e6:.2f}")
    print(f"bias_budget_ua = {BIAS_BUDGET * 1e6:.0f}")
    print(f"bc_line_ua = {bc_line * 1e6:.3f}")
    print(f"line_mirror_margin_mv = {min(margins) * 1e3:.1f}")
    print(f"bc_mirror_margin_mv = {bc_margin * 1e3:.1f}")
    print(f"lpf_cm_mv = {(lpf_p + lpf_n) / 2 * 1e3:.1f}")
    print(f"lpf_ref_mv = {lpf_ref * 1e3:.1f}")
    print(f"lpf_cm_error_mv = {abs(lpf_cm_error) * 1e3:.2f}")
    print(f"nc2b_headroom_mv = {nc2b_headroom * 1e3:.1f}")
    print(f"rep_zero_mv = {rep_zero * 1e3:.1f}")
    print(f"replica_zero_headroom_mv = {replica_headroom * 1e3:.1f}")
    print(f"pad_swing_mvpp = {pad_swing * 1e3:.2f}")
    print(f"pad_ck_swing_mvpp = {clock_swing * 1e3:.2f}")
    print(f"mux_line_ripple_mv = {mux_line_ripple * 1e3:.3f}")
    for name, value in wake_times.items():
        print(f"wake_{name}_ns = {value * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
