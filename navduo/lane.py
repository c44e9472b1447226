"""The whole lane at one corner: block benches, model and the logic's training, then slice,
package, channel and far end in one transient on the codes that the training found."""

import argparse
import math
import sys

import numpy as np

from navduo import liberty, measure, neighbours, rawfile, spicerun
from navduo.prbs import prbs

UI = 62.5e-12
WORD_UI = 8
CLOCK_PERIOD = WORD_UI * UI
BACK_UI = CLOCK_PERIOD
FORWARD_SENT = 1184
FORWARD_LEAD = 160
START = 1e-9
LAUNCH = 65e-12
CLOCK_EDGE = 15e-12
DATA_EDGE = 20e-12
BACK_EDGE = 60e-12
FORWARD_SEED = 0x2A6B3C1D
NEIGHBOUR_SEEDS = (0x13579BDF, 0x2468ACE1)

SAVES = ["v(fe_hyb)", "v(fe_ck)", "v(fe_quiet)", "v(fe_drive)", "v(bc_dec)",
         "v(xslice.lpf_p)", "v(xslice.lpf_n)", "v(xslice.ck_slicer)",
         "v(vdd_drv)", "v(vdd_dig)", "v(vss)", "v(pad_dq)", "v(ck2g_in0)", "v(ck2g_dig)",
         "i(vsense_drv)", "i(vsense_dig)", "i(vquiet)", "i(vnbquiet)"]

# codes for --fixed-codes and --raw, from the block sweeps at tt
CODES = {
    "post": 0,
    "hyb": 15,
    "ofs": 0,
    "sel": 1,
}

# far-end back-channel launch, against the near end's phase 0
BACK_OFFSET = 0.0

# gdrive in bench/farend.sp, amperes per volt of its drive node
FAREND_DRIVE_GAIN = 1e-3


def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pwl(name, plus, minus, times, values, kind="v"):
    points = " ".join(f"{time:.6e} {value:.6g}" for time, value in zip(times, values))
    return f"{kind}{name} {plus} {minus} pwl({points})"


def stepped(levels, start, period, edge, low, high):
    """Corner points of a waveform that takes levels[n] from start + n * period, with linear edges."""
    times, values = [0.0], [low + (high - low) * levels[0]]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        at = start + index * period
        times += [at, at + edge]
        values += [low + (high - low) * levels[index - 1], low + (high - low) * levels[index]]
    return times, values


class Lane:
    def __init__(self, corner, codes, wireload=1.0, forward_sent=FORWARD_SENT, standin=False, en_fc_on=None):
        """en_fc_on holds the time at which each forward group turns on, None for a group kept off and
        0 for one on from the start; without it every group is on throughout."""
        if en_fc_on is not None and len(en_fc_on) != 4:
            raise ValueError(f"en_fc_on needs four times, one per forward group, not {len(en_fc_on)}")
        self.en_fc_on = en_fc_on
        self.standin = standin
        self.corner = corner
        self.codes = codes
        self.wireload = wireload
        self.forward_sent = forward_sent
        self.compared = forward_sent - FORWARD_LEAD
        self.words = math.ceil(forward_sent / WORD_UI) + 4
        self.forward = prbs(31, self.words * WORD_UI, seed=FORWARD_SEED)
        self.stop = START + (forward_sent + 24) * UI
        self.back = prbs(7, int(self.stop / BACK_UI) + 4)

    def sources(self):
        vdd = self.corner.vdd
        lines = []

        # clocks through 50 ohm
        for phase in range(8):
            delay = START + phase * UI
            lines.append(f"vck2g{phase} ck2g_src{phase} 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} "
                         f"{CLOCK_PERIOD / 2 - CLOCK_EDGE:.6e} {CLOCK_PERIOD:.6e})")
            lines.append(f"rck2g{phase} ck2g_src{phase} ck2g_in{phase} 50")
        for phase in range(4):
            delay = START + phase * UI
            lines.append(f"vck4g{phase} ck4g_src{phase} 0 pulse(0 {vdd} {delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} "
                         f"{CLOCK_PERIOD / 4 - CLOCK_EDGE:.6e} {CLOCK_PERIOD / 2:.6e})")
            lines.append(f"rck4g{phase} ck4g_src{phase} ck4g_in{phase} 50")

        # word bits through 200 ohm, launched by the logic after phase 0
        for bit in range(WORD_UI):
            levels = self.forward[bit::WORD_UI]
            times, values = stepped(levels, START + LAUNCH, CLOCK_PERIOD, DATA_EDGE, 0.0, vdd)
            lines.append(pwl(f"d2g{bit}", f"d2g_src{bit}", "0", times, values))
            lines.append(f"rd2g{bit} d2g_src{bit} d2g{bit} 200")

        # static codes and enables through 1 kohm
        statics = {f"en_fc{group}": 1 for group in range(4)}
        statics.update(en_ck=1, en_bc=1)
        for name, width in (("post", 3), ("hyb", 5), ("ofs", 6), ("sel", 3)):
            for index, level in enumerate(bits_of(self.codes[name], width)):
                statics[f"{name}{index}"] = level
        for name, level in statics.items():
            lines.append(self.enable_source(name) if self.en_fc_on is not None and name.startswith("en_fc")
                         else f"v{name} {name}_src 0 {vdd * level}")
            lines.append(f"r{name} {name}_src {name} 1k")
        lines.append("vvref vref_src 0 0.35")
        lines.append("rvref vref_src vref 1k")
        lines.append("cck2g_dig ck2g_dig 0 5f")

        # far-end back channel, 1 V per mA of steered current, silent at mid level until START
        # a one steers the current away from the line, so its pad goes high as the slice's does
        times, values = stepped(self.back, START + BACK_OFFSET, BACK_UI, BACK_EDGE, 2.0, 0.0)
        times = [0.0, START + BACK_OFFSET, START + BACK_OFFSET + BACK_EDGE] + times[1:]
        values = [1.0, 1.0, values[0]] + values[1:]
        lines.append(pwl("bcdrive", "fe_drive", "0", times, values))

        # neighbour lines, current-mode like the slice
        # Their line and supply currents are B sources, because every PWL corner is a breakpoint
        # at which ngspice restarts at first order with a tenth of the step.
        for index, seed in enumerate(NEIGHBOUR_SEEDS, start=1):
            data = prbs(31, int(self.stop / UI) + 4, seed=seed)
            times, values = stepped(data, START + 0.3 * UI, UI, 15e-12, 8e-3, 0.0)
            lines.extend(neighbours.timed_lines(f"bnbline{index}", f"nb{index}_near", f"nb{index}_vss", times, values))
            lines.append(f"rnbterm{index} nb{index}_near nb{index}_vdd 50")
            lines.append(f"cnbpad{index} nb{index}_near 0 150f")
            lines.append(f"rnbfar{index} nb{index}_far nb_quiet 50")
            lines.append(f"cnbfarpad{index} nb{index}_far 0 150f")
            lines.extend(neighbours.source_lines(f"inbsupply{index}", f"nb{index}_vdd", f"nb{index}_vss",
                                                 self.stop, index, breakpoints=False))
        return "\n".join(lines)

    def enable_source(self, name):
        """A forward group's enable, low until its time in en_fc_on and raised with a data edge."""
        vdd = self.corner.vdd
        on = self.en_fc_on[int(name.removeprefix("en_fc"))]
        if on is None:
            return f"v{name} {name}_src 0 0"
        if on <= 0:
            return f"v{name} {name}_src 0 {vdd}"
        return pwl(name, f"{name}_src", "0", [0.0, on, on + DATA_EDGE], [0.0, 0.0, vdd])

    def deck(self):
        slice_ports = (
            "vdd_drv vdd_dig vss vref "
            + " ".join(f"ck2g_in{k}" for k in range(8)) + " "
            + " ".join(f"ck4g_in{k}" for k in range(4)) + " "
            + " ".join(f"d2g{k}" for k in range(8)) + " "
            + "en_fc0 en_fc1 en_fc2 en_fc3 en_ck en_bc "
            + "post2 post1 post0 hyb4 hyb3 hyb2 hyb1 hyb0 "
            + "ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 sel2 sel1 sel0 "
            + "ck2g_dig bc_dec pad_dq pad_ck"
        )
        if self.standin:
            slice_lines = (f".include {self.corner.header}\n.param wireload={self.wireload}\n"
                           ".param cwire={0.15f*cscale*wireload}\n"
                           f".include {spicerun.ROOT / 'bench' / 'standins' / 'slice.sp'}\n"
                           f".include {spicerun.ROOT / 'spice' / 'decap.sp'}")
        else:
            slice_lines = self.corner.includes(self.wireload)
        return f"""navduo lane {self.corner.name}
{slice_lines}
.include {spicerun.ROOT / 'bench' / 'channel.sp'}
.include {spicerun.ROOT / 'bench' / 'package.sp'}
.include {spicerun.ROOT / 'bench' / 'farend.sp'}

xslice {slice_ports} slice

xpackage pkg_drv pkg_dig vss nb1_vdd nb1_vss nb2_vdd nb2_vss package
vsense_drv pkg_drv vdd_drv 0
vsense_dig pkg_dig vdd_dig 0

xchannel pad_dq nb1_near nb2_near pad_ck fe_dq nb1_far nb2_far fe_ck 0 channel
xfarend fe_dq fe_ck fe_hyb fe_drive fe_quiet 0 farend
vquiet fe_quiet 0 {{vdd}}
* the neighbours' far ends have their own supply, left out of the energy
vnbquiet nb_quiet 0 {{vdd}}

{self.sources()}

.options method=gear klu
.tran 0.5p {self.stop:.6e} 0 2p
.save {' '.join(SAVES)}
.end
"""

    def measure(self, plots):
        plot = next((p for p in plots if "time" in p), None)
        if plot is None:
            raise measure.MeasureError("no transient plot in the raw file")
        t = plot["time"]
        if t[-1] < self.stop * 0.999:
            raise measure.MeasureError(f"transient stopped at {t[-1]:.3e} s of {self.stop:.3e} s")
        figures = {}
        window = self.measure_forward(plot, figures)
        self.measure_back(plot, window, figures)
        self.measure_supply(plot, window, figures)
        return figures

    def measure_forward(self, plot, figures):
        """Forward eye and errors on slots from the forwarded clock's crossings at the far end."""
        t = plot["time"]
        clock = plot["v(fe_ck)"]
        window_start = START + (self.forward_sent - self.compared + WORD_UI) * UI
        level = float(np.mean(clock[t > START]))
        edges = measure.crossings(t, clock, level)
        edges = edges[edges > window_start]
        grid = np.sort(np.concatenate([edges, edges + UI]))[:self.compared]
        if grid.size < self.compared or grid[-1] + UI > t[-1]:
            raise measure.MeasureError("the forwarded clock gave too few slots in the window")
        expected = self.forward_sent - self.compared
        shifts = range(max(0, expected - 16), expected + 16)
        forward_eye = measure.eye(t, plot["v(fe_hyb)"], grid, self.forward, UI, shifts)
        decisions = measure.decide(t, plot["v(fe_hyb)"], grid + forward_eye.centre_phase, forward_eye.threshold)
        _, errors = measure.align(decisions, self.forward, [forward_eye.centre_shift])
        figures["forward_errors"] = errors
        figures["forward_bits"] = decisions.size
        figures["forward_eye_mv"] = forward_eye.height * 1e3
        figures["forward_eye_ui"] = forward_eye.width_ui
        return grid[0], grid[-1] + UI

    def measure_back(self, plot, window, figures):
        """Back-channel errors and openings at the slicer, inside the forward compare window."""
        t = plot["time"]
        compare_start, compare_stop = window
        slicer_input = plot["v(xslice.lpf_p)"] - plot["v(xslice.lpf_n)"]
        first = int((compare_start - START - BACK_OFFSET) / BACK_UI)
        back_shifts = range(max(0, first - 3), first + 3)

        # sampling instants: the slicer clock's rising edges, against the slice's own ground
        vss = plot["v(vss)"]
        edges = measure.crossings(t, plot["v(xslice.ck_slicer)"] - vss, self.corner.vdd / 2, +1)
        edges = edges[(edges >= compare_start) & (edges < compare_stop)]
        edges = edges[edges + 1.1 * CLOCK_PERIOD < t[-1]]
        expected = int((compare_stop - compare_start) / CLOCK_PERIOD) - 1
        if edges.size < max(expected, 16) or np.any(np.abs(np.diff(edges) - CLOCK_PERIOD) > 0.1 * CLOCK_PERIOD):
            raise measure.MeasureError(f"the slicer clock gave {edges.size} regular rising edges, "
                                       f"{expected} expected")

        # the latency comes from the slicer input, so an inverted slicer output counts every bit
        samples = measure.sample(t, slicer_input, edges)
        shift, _ = measure.align((samples > 0).astype(np.int8), self.back, back_shifts)

        # decisions as the logic takes them, on the ck2g_dig edge that the trained phase captures on
        timing = measure.capture_timing(t, plot["v(bc_dec)"] - vss, plot["v(ck2g_dig)"] - vss, self.corner.vdd,
                                        edges, self.codes["sel"], self.capture_setup())
        decisions = measure.decide(t, plot["v(bc_dec)"] - vss, timing.capture, self.corner.vdd / 2)
        figures["back_capture_margin_ps"] = timing.margin * 1e12
        _, errors = measure.align(decisions, self.back, [shift])
        figures["back_errors"] = errors
        figures["back_bits"] = decisions.size

        # eye over a grid of phases, at the slicer's 0 V threshold
        back_grid = START + CLOCK_PERIOD * np.arange(int(self.stop / CLOCK_PERIOD) + 1)
        back_grid = back_grid[(back_grid >= compare_start) & (back_grid + BACK_UI <= compare_stop)]
        back_eye = measure.eye(t, slicer_input, back_grid, self.back, BACK_UI, back_shifts,
                               steps=100, threshold=0.0)
        figures["back_eye_mv"] = back_eye.height * 1e3
        figures["back_eye_ui"] = back_eye.width_ui
        bits = self.back[shift:shift + samples.size]
        figures["back_sample_mv"] = measure.opening(samples, bits) * 1e3

    def capture_setup(self):
        return liberty.capture_setup(self.corner.name)

    def measure_supply(self, plot, window, figures):
        """Ripple and bounce of the driver's rail, and energy per forward bit over whole word clocks."""
        t = plot["time"]
        compare_start, compare_stop = window
        vss = plot["v(vss)"]
        rail = plot["v(vdd_drv)"] - vss
        figures["ripple_mvpp"] = measure.peak_to_peak(t, rail, compare_start, compare_stop) * 1e3

        # bounce of each rail against board ground, which the line and the far end are referenced to
        bounce = {name: measure.peak_to_peak(t, plot[f"v({name})"], compare_start, compare_stop) * 1e3
                  for name in ("vss", "vdd_drv")}
        figures["bounce_mvpp"] = max(bounce.values())
        figures["bounce_vss_mvpp"] = bounce["vss"]
        figures["bounce_drv_mvpp"] = bounce["vdd_drv"]

        start, stop, words = measure.whole_periods(compare_start, compare_stop, START, CLOCK_PERIOD)
        bits = words * WORD_UI
        slice_power, termination_power, driver_power = self.powers(plot)
        slice_energy = measure.energy(t, slice_power, start, stop)
        termination_energy = measure.energy(t, termination_power, start, stop)
        driver_energy = measure.energy(t, driver_power, start, stop)

        figures["energy_pj"] = (slice_energy + termination_energy - driver_energy) / bits * 1e12
        figures["energy_slice_pj"] = slice_energy / bits * 1e12
        figures["energy_farend_driver_pj"] = driver_energy / bits * 1e12
        figures["energy_bits"] = bits

    @staticmethod
    def powers(plot):
        """Power into the slice's supplies, into the far end's termination, and the termination's
        part that the far end's own driver causes."""
        vss = plot["v(vss)"]
        slice_power = ((plot["v(vdd_drv)"] - vss) * plot["i(vsense_drv)"]
                       + (plot["v(vdd_dig)"] - vss) * plot["i(vsense_dig)"])
        termination_power = -plot["v(fe_quiet)"] * plot["i(vquiet)"]

        # The far end's back-channel driver sinks 0 to 2 mA from the line, and its hybrid takes half
        # of that as flowing through the 50 ohm termination. That half is stated apart and left out
        # of energy_pj; the other half passes the slice's back termination and stays in its supplies.
        driver_power = 0.5 * plot["v(fe_quiet)"] * FAREND_DRIVE_GAIN * plot["v(fe_drive)"]
        return slice_power, termination_power, driver_power


def trained_codes(corner, post_taps, wireload=1.0):
    """Block benches and model at the corner and wire load, then the logic's bring-up against that model.

    post_taps is the POST_TAPS register value. The logic adapts the tap over the back channel, and the
    model's figures are taken again at the tap that it chose where that differs.
    """
    from navduo import logicbench, model

    params, figures = model.run(corner, corner.dir / "model", post_taps=post_taps, wireload=wireload)
    codes = logicbench.train(params, corner.dir / "train")
    if codes["post"] != post_taps:
        figures = dict(model.figures(params, codes["post"]), post_taps_adapted=figures["post_taps_adapted"])
    return codes, figures


def signed(code):
    return -(code & 31) if code & 32 else code & 31


def error_pct(model_value, lane_value):
    """Distance of a model figure from the lane's, as a share of the lane's."""
    if not lane_value > 0:
        raise measure.MeasureError(f"the lane's figure {lane_value} cannot take a model's error")
    return abs(model_value - lane_value) / lane_value * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wireload", type=float, default=1.0,
                        help="factor on every wire capacitor, in the lane and in the block benches")
    parser.add_argument("--codes-wireload", type=float, metavar="FACTOR",
                        help="train on block benches at this wire load instead (default: --wireload)")
    parser.add_argument("--ui", type=int, default=FORWARD_SENT, help="forward UI sent")
    parser.add_argument("--standin", action="store_true", help="behavioural slice for bench bring-up")
    parser.add_argument("--fixed-codes", action="store_true",
                        help="skip the block benches, model and training, and use the fixed codes")
    parser.add_argument("--code", action="append", default=[], metavar="NAME=VALUE",
                        help="override a lane code (post, hyb, ofs, sel) for a diagnostic run")
    parser.add_argument("--raw", metavar="PATH", help="measure the raw file of an earlier run instead of simulating")
    args = parser.parse_args(argv)
    overrides = {}
    for item in args.code:
        name, _, value = item.partition("=")
        if name not in CODES or not value.isdigit():
            parser.error(f"bad code {item}")
        overrides[name] = int(value)
    from navduo.logicbench import BenchError
    from navduo.model.link import DEFAULT_POST_TAPS

    try:
        corner = spicerun.Corner()
        model_figures = {}
        if args.raw or args.fixed_codes:
            codes = dict(CODES)
        else:
            codes_wireload = args.wireload if args.codes_wireload is None else args.codes_wireload
            codes, model_figures = trained_codes(corner, DEFAULT_POST_TAPS, codes_wireload)
        codes.update(overrides)
        lane = Lane(corner, codes, args.wireload, args.ui, args.standin)
        if args.raw:
            plots = rawfile.read(args.raw)
        else:
            plots = spicerun.run(lane.deck(), "lane", corner.dir / "lane", required=SAVES)
        figures = lane.measure(plots)
    except (spicerun.SimulationError, measure.MeasureError, rawfile.RawError, BenchError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    for name in ("hyb", "ofs", "sel", "post"):
        figures[f"code_{name}"] = signed(codes[name]) if name == "ofs" else codes[name]
    if model_figures:
        figures["model_post_taps_adapted"] = model_figures["post_taps_adapted"]
        model_eye = model_figures["model_forward_eye_mv"]
        figures["model_forward_eye_mv"] = model_eye
        figures["model_forward_eye_worst_mv"] = model_figures["model_forward_eye_worst_mv"]
        figures["model_forward_margin_mv"] = model_figures["forward_margin_mv"]
        figures["model_back_eye_mv"] = model_figures["model_back_eye_mv"]
        figures["model_back_eye_error_pct"] = error_pct(model_figures["model_back_eye_mv"], figures["back_eye_mv"])
        figures["model_eye_error_pct"] = abs(model_eye - figures["forward_eye_mv"]) / figures["forward_eye_mv"] * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
