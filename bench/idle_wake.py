#!/usr/bin/env python3
"""Idle power of the slice at tt, ss and ff, and a wake from idle at tt, on the transistor lane.

The idle lane holds every forward group off with the clock and back channel on. The wake lane
starts in idle and restages en_fc one group per word clock, as the sequencer does when it leaves
IDLE, and compares the far end's forward decisions word by word.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from navduo import devenv, figures, lane, measure, rawfile, spicerun  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DEFAULT_JOBS = ("tt:idle", "ss:idle", "ff:idle", "tt:wake")
CODE_RANGES = {"hyb": (0, 31), "ofs": (-31, 31), "sel": (0, 7), "post": (0, 7)}

UI = lane.UI
START = lane.START
WORD_BITS = 32
WORD_TIME = WORD_BITS * UI

# idle: the lane's own lead, then 64 back-channel bits
IDLE_LEAD = lane.FORWARD_LEAD
IDLE_BACK_BITS = 64

# wake: idle for three word clocks after the clocks start, then 18 words compared
WAKE_IDLE_WORDS = 3
WAKE_WORDS = 18
SETTLED_WORDS = 4
# forward UI searched either side of the expected latency, as the lane does
SEARCH = 16


class RunError(Exception):
    pass


# codes


def parse_codes(text):
    """CORNER:hyb=16,ofs=+0,sel=1,post=2 as the corner and the lane's codes, ofs in sign and magnitude."""
    corner, _, items = text.partition(":")
    if corner not in CORNERS:
        raise ValueError(f"no corner '{corner}' in '{text}'")
    codes = {}
    for item in items.split(","):
        name, _, value = item.partition("=")
        if name not in CODE_RANGES or name in codes:
            raise ValueError(f"bad or repeated code '{item}' in '{text}'")
        try:
            number = int(value)
        except ValueError as error:
            raise ValueError(f"code '{item}' is not a whole number") from error
        low, high = CODE_RANGES[name]
        if not low <= number <= high:
            raise ValueError(f"code {name}={number} lies outside {low} to {high}")
        codes[name] = offset_code(number) if name == "ofs" else number
    missing = sorted(set(CODE_RANGES) - set(codes))
    if missing:
        raise ValueError(f"'{text}' gives no " + ", ".join(missing))
    return corner, codes


def format_codes(corner, codes):
    values = dict(codes, ofs=f"{lane.signed(codes['ofs']):+d}")
    return f"{corner}:" + ",".join(f"{name}={values[name]}" for name in CODE_RANGES)


def offset_code(number):
    """A signed offset as the slicer's trim code, bit 5 the sign."""
    return (32 | -number) if number < 0 else number


def code_figures(codes):
    return {f"code_{name}": lane.signed(codes[name]) if name == "ofs" else codes[name] for name in CODE_RANGES}


# lanes


def idle_lane(corner, codes):
    forward_sent = IDLE_LEAD + IDLE_BACK_BITS * lane.WORD_UI
    return lane.Lane(corner, codes, forward_sent=forward_sent, en_fc_on=(None,) * 4)


def leave_time():
    """en_fc leaves 0000 at a word edge, LAUNCH after it like the lane's other logic outputs."""
    return START + WAKE_IDLE_WORDS * WORD_TIME + lane.LAUNCH


def first_wake_bit():
    """The word sampled at the edge that leaves idle reaches d2g one 2 GHz cycle later."""
    return WAKE_IDLE_WORDS * WORD_BITS + lane.WORD_UI


def wake_lane(corner, codes):
    on = tuple(leave_time() + group * WORD_TIME for group in range(4))
    return lane.Lane(corner, codes, forward_sent=first_wake_bit() + WAKE_WORDS * WORD_BITS, en_fc_on=on)


# measurements


def transient(plots, bench):
    plot = next((p for p in plots if "time" in p), None)
    if plot is None:
        raise measure.MeasureError("no transient plot in the raw file")
    if plot["time"][-1] < bench.stop * 0.999:
        raise measure.MeasureError(f"transient stopped at {plot['time'][-1]:.3e} s of {bench.stop:.3e} s")
    return plot


def average_power(t, power, start, stop, origin, period):
    """Mean power over the whole periods from origin inside [start, stop], and how many periods."""
    begin, end, count = measure.whole_periods(start, stop, origin, period)
    return measure.energy(t, power, begin, end) / (end - begin), count


def check_words(sent, received, word_bits):
    """Bits sent and what was received of them, both whole words of 0 and 1 or of finite samples."""
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.shape != sent.shape:
        raise measure.MeasureError("what was received differs in length from the bits sent")
    if sent.size == 0 or sent.size % word_bits:
        raise measure.MeasureError(f"{sent.size} bits are no whole number of {word_bits}-bit words")
    if not np.isin(sent, (0, 1)).all() or not np.all(np.isfinite(received)):
        raise measure.MeasureError("bits sent must be 0 or 1 and samples finite")
    return sent, received


def word_errors(decisions, sent, word_bits=WORD_BITS):
    """Errors in each word of decisions against the bits sent, decisions[i] against sent[i]."""
    sent, decisions = check_words(sent, decisions, word_bits)
    if not np.isin(decisions, (0, 1)).all():
        raise measure.MeasureError("decisions must be 0 or 1")
    return np.count_nonzero((decisions != sent).reshape(-1, word_bits), axis=1)


def word_margins(values, sent, threshold, word_bits=WORD_BITS):
    """Least distance of each word's samples from the threshold on the side of the bit sent, negative
    when a bit reads wrong."""
    sent, values = check_words(sent, np.asarray(values, dtype=float), word_bits)
    return np.where(sent == 1, values - threshold, threshold - values).reshape(-1, word_bits).min(axis=1)


def words_to_error_free(errors, settled_words=SETTLED_WORDS):
    """Words from leaving idle until every later word is error-free, and whether the count is known.

    The count is known when the last settled_words words are error-free; otherwise it is the number
    of words compared, a lower bound.
    """
    errors = np.asarray(errors)
    if errors.ndim != 1 or errors.size < settled_words or settled_words < 1:
        raise measure.MeasureError(f"{errors.size} words cannot show {settled_words} settled words")
    if np.any(errors < 0):
        raise measure.MeasureError("a negative error count")
    if np.any(errors[-settled_words:]):
        return errors.size, False
    failing = np.flatnonzero(errors)
    return (int(failing[-1]) + 1 if failing.size else 0), True


def slots(t, clock, start):
    """Forward bit slots from the forwarded clock's crossings after start, every one checked for spacing."""
    level = float(np.mean(clock[t > START]))
    edges = measure.crossings(t, clock, level)
    edges = edges[edges > start]
    grid = np.sort(np.concatenate([edges, edges + UI]))
    grid = grid[grid + UI <= t[-1]]
    if grid.size < 2:
        raise measure.MeasureError("the forwarded clock gave no slots")
    spacing = np.diff(grid)
    if spacing.min() < 0.5 * UI or spacing.max() > 1.5 * UI:
        raise measure.MeasureError(f"the forwarded clock's slots run from {spacing.min() * 1e12:.1f} to "
                                   f"{spacing.max() * 1e12:.1f} ps")
    return grid


def measure_idle(bench, plot):
    """Back channel at the slicer and the mean power over one window of IDLE_BACK_BITS back-channel bits."""
    figures = {}
    start = START + IDLE_LEAD * UI
    stop = start + IDLE_BACK_BITS * lane.BACK_UI
    bench.measure_back(plot, (start, stop), figures)

    t = plot["time"]
    slice_power, termination_power, driver_power = bench.powers(plot)
    slice_watts, cycles = average_power(t, slice_power, start, stop, START, lane.CLOCK_PERIOD)
    driver_rail = (plot["v(vdd_drv)"] - plot["v(vss)"]) * plot["i(vsense_drv)"]
    driver_rail_watts, _ = average_power(t, driver_rail, start, stop, START, lane.CLOCK_PERIOD)
    termination_watts, _ = average_power(t, termination_power - driver_power, start, stop, START, lane.CLOCK_PERIOD)
    driver_watts, _ = average_power(t, driver_power, start, stop, START, lane.CLOCK_PERIOD)
    figures["slice_mw"] = slice_watts * 1e3
    figures["slice_drv_mw"] = driver_rail_watts * 1e3
    figures["slice_dig_mw"] = (slice_watts - driver_rail_watts) * 1e3
    figures["termination_mw"] = termination_watts * 1e3
    figures["farend_driver_mw"] = driver_watts * 1e3
    figures["power_cycles"] = cycles
    return figures


def measure_wake(bench, plot, first_bit, words, settled_words=SETTLED_WORDS):
    """Forward errors and margins word by word from first_bit, at the threshold and phase of the eye
    over the last settled_words words; also the span of the compared slots."""
    t = plot["time"]
    hybrid = plot["v(fe_hyb)"]
    last_bit = first_bit + words * WORD_BITS
    if last_bit + SEARCH > bench.forward.size:
        raise measure.MeasureError(f"bit {last_bit} lies beyond the {bench.forward.size} bits sent")

    # slot k carries about bit first_bit - SEARCH + k, the lane's latency of WORD_UI give or take SEARCH
    grid = slots(t, plot["v(fe_ck)"], START + (first_bit - SEARCH + lane.WORD_UI) * UI)
    settled_first = last_bit - settled_words * WORD_BITS
    guess = settled_first - (first_bit - SEARCH)
    settled_grid = grid[guess:guess + settled_words * WORD_BITS]
    if settled_grid.size < settled_words * WORD_BITS:
        raise measure.MeasureError("the forwarded clock gave too few slots for the settled words")
    settled = measure.eye(t, hybrid, settled_grid, bench.forward, UI,
                          range(settled_first - SEARCH, settled_first + SEARCH + 1))

    # slot of each bit from the settled eye's latency
    chosen = np.arange(first_bit, last_bit) - settled.centre_shift + guess
    if chosen.min() < 0 or chosen.max() >= grid.size:
        raise measure.MeasureError("the compared words reach outside the forwarded clock's slots")
    values = measure.sample(t, hybrid, grid[chosen] + settled.centre_phase)
    sent = bench.forward[first_bit:last_bit]
    errors = word_errors((values > settled.threshold).astype(np.int8), sent)
    margins = word_margins(values, sent, settled.threshold)
    count, known = words_to_error_free(errors, settled_words)

    figures = {"wake_words": count, "wake_settled": int(known), "wake_bits": values.size,
               "wake_errors": int(errors.sum()), "settled_eye_mv": settled.height * 1e3,
               "settled_eye_ui": settled.width_ui, "settled_threshold_mv": settled.threshold * 1e3,
               "settled_phase_ui": settled.centre_phase / UI, "settled_bits": settled_grid.size}
    for index, value in enumerate(errors):
        figures[f"word_errors_{index:02d}"] = int(value)
    for index, value in enumerate(margins):
        figures[f"word_margin_mv_{index:02d}"] = value * 1e3
    return figures, (grid[chosen[0]], grid[chosen[-1]] + UI)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_here(kind, codes, raw=None):
    """One run under the corner's environment; trains on the model first when no codes are given."""
    corner = spicerun.Corner()
    if codes is None:
        from navduo.model.link import DEFAULT_POST_TAPS
        codes, _ = lane.trained_codes(corner, DEFAULT_POST_TAPS)
    if kind == "train":
        return code_figures(codes)
    bench = idle_lane(corner, codes) if kind == "idle" else wake_lane(corner, codes)
    if raw:
        plots = spicerun.plots_of(pathlib.Path(raw), lane.SAVES)
    else:
        plots = spicerun.run(bench.deck(), "lane", corner.dir, required=lane.SAVES)
    plot = transient(plots, bench)
    if kind == "idle":
        found = measure_idle(bench, plot)
    else:
        found, window = measure_wake(bench, plot, first_wake_bit(), WAKE_WORDS)
        # the back channel over the same span, while the forward current settles
        bench.measure_back(plot, (leave_time(), window[1]), found)
    found.update(code_figures(codes))
    return found


# runs side by side


def job_list(texts):
    jobs = []
    for text in texts:
        corner, _, kind = text.partition(":")
        if corner not in CORNERS or kind not in ("idle", "wake") or (corner, kind) in jobs:
            raise ValueError(f"bad or repeated run '{text}', CORNER:idle or CORNER:wake expected")
        jobs.append((corner, kind))
    return jobs


def launch(corner, kind, folder, codes=None):
    """Run this script for one corner and kind in its own folder, and read back its figures."""
    arguments = [sys.executable, str(pathlib.Path(__file__).resolve()), "--run", kind]
    if codes is not None:
        arguments += ["--codes", format_codes(corner, codes)]
    environment = dict(os.environ, **devenv.layout(corner, folder))
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{corner} {kind}: exit {result.returncode}, see {folder / 'run.log'}")
    try:
        return figures.read(result.stdout, ["cpu_s", *(f"code_{name}" for name in CODE_RANGES)])
    except figures.FigureError as error:
        raise RunError(f"{corner} {kind}: {error}") from error


def side_by_side(tasks, jobs):
    """Run (key, function, arguments) tasks, jobs at a time; the results and the failures by key."""
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in tasks}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
                print(f"done {' '.join(key)}", file=sys.stderr, flush=True)
            except (RunError, OSError, KeyError) as error:
                failures.append(str(error))
    return results, failures


def codes_of(found):
    codes = {name: int(found[f"code_{name}"]) for name in CODE_RANGES}
    return dict(codes, ofs=offset_code(codes["ofs"]))


def table(results):
    def codes(found):
        return (f"{found['code_hyb']:.0f}, {found['code_ofs']:+.0f}, {found['code_sel']:.0f}, "
                f"{found['code_post']:.0f}")

    lines = ["idle, transistors",
             f"{'corner':6s} {'slice mW':>9s} {'term mW':>8s} {'back errors':>12s} {'cpu s':>7s}  "
             "codes hyb, ofs, sel, post"]
    for (corner, kind), found in results.items():
        if kind == "idle":
            lines.append(f"{corner:6s} {found['slice_mw']:9.3f} {found['termination_mw']:8.3f} "
                         f"{found['back_errors']:5.0f} / {found['back_bits']:<4.0f} {found['cpu_s']:7.0f}  "
                         + codes(found))
    lines += ["wake, transistors",
              f"{'corner':6s} {'words':>6s} {'errors':>7s} {'bits':>5s} {'cpu s':>7s}  codes hyb, ofs, sel, post; "
              "errors per word"]
    for (corner, kind), found in results.items():
        if kind == "wake":
            words = sorted(name for name in found if name.startswith("word_errors_"))
            lines.append(f"{corner:6s} {found['wake_words']:6.0f} {found['wake_errors']:7.0f} "
                         f"{found['wake_bits']:5.0f} {found['cpu_s']:7.0f}  {codes(found)}; "
                         + " ".join(f"{found[name]:.0f}" for name in words))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--job", action="append", metavar="CORNER:KIND",
                        help="run only these, idle or wake (default: " + " ".join(DEFAULT_JOBS) + ")")
    parser.add_argument("--codes", action="append", default=[], metavar="CORNER:hyb=H,ofs=O,sel=S,post=P",
                        help="the lane's codes at a corner, ofs signed; a corner without them trains on the model")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side, one ngspice each")
    parser.add_argument("--dir", default=str(ROOT / "run" / "idle_wake"))
    parser.add_argument("--run", choices=("idle", "wake", "train"),
                        help="one run under a corner's environment (python3 -m navduo.devenv)")
    parser.add_argument("--raw", metavar="PATH", help="with --run, measure the raw file of an earlier run instead")
    args = parser.parse_args(argv)
    try:
        given = dict(parse_codes(text) for text in args.codes)
        jobs = job_list(args.job or DEFAULT_JOBS)
    except ValueError as error:
        parser.error(str(error))

    if args.run:
        from navduo.logicbench import BenchError
        try:
            found = run_here(args.run, given.get(os.environ.get("SIGNOFF_CORNER")), args.raw)
        except (spicerun.SimulationError, measure.MeasureError, rawfile.RawError, BenchError, KeyError) as error:
            print(f"idle_wake: {error}", file=sys.stderr)
            return 1
        found["cpu_s"] = cpu_seconds()
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        if args.run == "wake" and not found["wake_settled"]:
            print(f"idle_wake: the last {SETTLED_WORDS} words are not error-free, so wake_words is a lower bound",
                  file=sys.stderr)
            return 1
        return 0

    directory = pathlib.Path(args.dir).resolve()
    untrained = sorted({corner for corner, _ in jobs} - set(given))
    trained, failures = side_by_side(
        [((corner, "train"), launch, (corner, "train", directory / f"{corner}_train")) for corner in untrained],
        args.jobs)
    codes = dict(given, **{corner: codes_of(found) for (corner, _), found in trained.items()})
    tasks = [((corner, kind), launch, (corner, kind, directory / f"{corner}_{kind}", codes[corner]))
             for corner, kind in jobs if corner in codes]
    results, more = side_by_side(tasks, args.jobs)
    failures += more
    for (corner, _), found in trained.items():
        print(f"{corner}_train_cpu_s = {found['cpu_s']:.6g}")
    ordered = {job: results[job] for job in jobs if job in results}
    for (corner, kind), found in ordered.items():
        for name, value in found.items():
            print(f"{corner}_{kind}_{name} = {value:.6g}")
    if ordered:
        (directory / "figures.json").write_text(
            json.dumps({f"{corner} {kind}": found for (corner, kind), found in ordered.items()}, indent=1) + "\n")
        print("\n".join(table(ordered)))
    for failure in failures:
        print(f"idle_wake: {failure}", file=sys.stderr)
    return 1 if failures or len(ordered) < len(jobs) else 0


if __name__ == "__main__":
    sys.exit(main())
