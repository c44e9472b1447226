#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners, one table line per corner and bench."""

import argparse
import concurrent.futures
import contextlib
import io
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from navduo import devenv  # noqa: E402
from navduo.figures import FigureError, read as read_figures  # noqa: E402

NOMINAL_VREF = 0.35

# name: base corner, then what is changed against it
CORNERS = {
    "ss_cold": ("ss", {"temp": 0}),
    "ff_hot": ("ff", {"temp": 105, "vdd": 0.665}),
    "ss_rlow": ("ss", {"rscale": 0.85, "cscale": 0.90}),
    "ff_rhigh": ("ff", {"rscale": 1.15, "cscale": 1.10}),
    "tt_vref_low": ("tt", {"vref": 0.3395}),
    "tt_vref_high": ("tt", {"vref": 0.3605}),
}


def verdict_tails(figures):
    return (figures["tail_error_max_pct"] <= 5.0 and figures["line_mirror_margin_mv"] > 0
            and figures["bias_current_ua"] > 0 and figures["lpf_cm_error_mv"] <= 5.0
            and figures["nc2b_headroom_mv"] > 0)


def verdict_r12(figures):
    # the delay must stay inside 1.5 UI and the rank clock must reach its low rail
    return (figures["r12_errors"] == 0 and figures["r12_glitches"] == 0 and figures["r12_bits"] > 0
            and figures["ser_delay_max_ps"] <= 93.75 and figures["rank_clock_low_mv"] <= 50.0)


def verdict_ckbuf4g(figures):
    widths = [figures[f"phi{phase}_width_ps"] for phase in range(4)]
    return min(widths) > 0 and figures["phi_spread_ps"] <= 1.0


def verdict_lpf(figures):
    return (abs(figures["lpf_gain_db"] - 6.0) <= 1.0 and abs(figures["lpf_f0_ghz"] / 1.2 - 1) <= 0.2
            and figures["lpf_atten_8g_db"] >= 28.0)


def verdict_slicer(figures):
    # nominal slicer: trimmed to within one step, and the range within 10 % of its 62 mV
    return (figures["offset_trimmed_mv"] <= figures["trim_step_mv"]
            and figures["trim_range_mv"] >= 0.9 * 62.0)


def verdict_hybrid(figures):
    return figures["r7_mismatch_pct"] <= 2.0 and 0 < figures["r7_code"] < 31


def verdict_supply(figures):
    return figures["r6_zmax_ohm"] < 1.0 and figures["r6_ripple_mvpp"] <= 25.0


def verdict_model(figures):
    # the rows' own limits, forward margin and wake
    return figures["forward_margin_mv"] >= 15.0 and 0 < figures["wake_words"] <= 32


# name: python arguments from the project's root, figures shown in the table, test that the block works,
# whether vref reaches the deck
BENCHES = {
    "tails": ("bench/tails.py", ["tail_error_max_pct", "pulsed_error_max_pct", "pad_swing_mvpp",
                                 "line_mirror_margin_mv", "bias_current_ua", "lpf_cm_error_mv", "nc2b_headroom_mv",
                                 "replica_zero_headroom_mv"], verdict_tails, True),
    "r12_ser8to4": ("bench/review/r12_ser8to4.py", ["r12_errors", "r12_bits", "ser_delay_min_ps",
                                                    "ser_delay_max_ps", "rank_clock_low_mv", "ser_out_high_mv",
                                                    "ser_out_low_mv"], verdict_r12, False),
    "ckbuf4g": ("-m navduo.blockrun bench/blocks/ckbuf4g.sp", ["phi0_width_ps", "phi1_width_ps", "phi2_width_ps",
                                                             "phi3_width_ps", "phi_spread_ps"], verdict_ckbuf4g, False),
    "r8_lpf": ("bench/review/r8_lpf.py", ["lpf_gain_db", "lpf_f0_ghz", "lpf_atten_8g_db"], verdict_lpf, False),
    "slicer_trim": ("bench/slicer_offset.py", ["slicer_input_cm_mv", "offset_untrimmed_mv", "trim_step_mv",
                                               "trim_range_mv", "offset_trimmed_mv"],
                    verdict_slicer, False),
    "r7_hybrid": ("bench/review/r7_hybrid.py", ["r7_mismatch_pct", "r7_code", "r7_echo_mvpp"],
                  verdict_hybrid, False),
    "r6_supply": ("bench/review/r6_supply.py", ["r6_zmax_ohm", "r6_ripple_mvpp"], verdict_supply, False),
    "model": ("-m navduo.model", ["forward_margin_mv", "wake_words", "model_forward_eye_mv", "model_back_eye_mv",
                                  "hyb_code", "slicer_step_mv"], verdict_model, False),
}

class CornerError(Exception):
    pass


def layout(name, directory):
    """Write a crossed corner's header, netlist and .spiceinit, and return its environment and vref."""
    base, changes = CORNERS[name]
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        devenv.main(["devenv", base, str(directory)])
    exports = dict(item.split("=", 1) for item in output.getvalue().split()[1:])
    header = pathlib.Path(exports["SIGNOFF_HEADER"])
    lines = header.read_text().splitlines()
    replaced = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".temp"] and "temp" in changes:
            lines[index] = f".temp {changes['temp']}"
            replaced.add("temp")
        for key in ("vdd", "rscale", "cscale"):
            if words[:1] == [".param"] and words[1].startswith(f"{key}=") and key in changes:
                lines[index] = f".param {key}={changes[key]}"
                replaced.add(key)
    missing = set(changes) - {"vref"} - replaced
    if missing:
        raise CornerError(f"{name}: the header of {base} has no line for {', '.join(sorted(missing))}")
    lines[0] = f"* {name}, crossed from {base}"
    header.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, **exports)
    environment["SIGNOFF_CORNER"] = name
    for key, variable in (("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP"),
                          ("rscale", "SIGNOFF_RSCALE"), ("cscale", "SIGNOFF_CSCALE")):
        if key in changes:
            environment[variable] = str(changes[key])
    return environment, changes.get("vref", NOMINAL_VREF)


def run_bench(bench, environment, vref, log):
    command, shown, works, takes_vref = BENCHES[bench]
    arguments = [sys.executable, *command.split()]
    if takes_vref:
        arguments += ["--vref", f"{vref}"]
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return "fails to run", {}, False
    try:
        figures = read_figures(result.stdout)
    except FigureError as error:
        return str(error), {}, False
    missing = [name for name in shown if name not in figures]
    if missing:
        return "no figure " + ", ".join(missing), figures, False
    try:
        working = bool(works(figures))
    except KeyError as error:
        return f"no figure {error}", figures, False
    return "works" if working else "FAILS", figures, working


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="only these corners")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossed"), help="folder for the corner layouts")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="benches run side by side")
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    benches = args.bench or list(BENCHES)
    status = 0
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name in corners:
            directory = pathlib.Path(args.dir) / name
            try:
                environment, vref = layout(name, directory)
            except (CornerError, KeyError, OSError, SystemExit) as error:
                rows.append((name, "layout", None, f"fails to run: {error}"))
                continue
            for bench in benches:
                if vref != NOMINAL_VREF and not BENCHES[bench][3]:
                    rows.append((name, bench, None, "not run: vref does not reach this bench, so tt stands for it"))
                    continue
                future = pool.submit(run_bench, bench, environment, vref, directory / f"{bench}.log")
                rows.append((name, bench, future, None))
        for name, bench, future, note in rows:
            if future is None:
                print(f"{name:13s} {bench:12s} {note}", flush=True)
                status = status or int(note.startswith("fails"))
                continue
            result, figures, working = future.result()
            shown = "  ".join(f"{key} {figures[key]:g}" for key in BENCHES[bench][1] if key in figures)
            print(f"{name:13s} {bench:12s} {result:12s} {shown}", flush=True)
            if not working:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
