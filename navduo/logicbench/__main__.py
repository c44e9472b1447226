"""Runs every case of the logic's testbench and the reset test, and prints failures, cases and reset_unknowns."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

from navduo.logicbench.sim import BenchError, build, run_cases
from navduo.spicerun import ROOT

# name, corner, and the cost in thousands of words, with about six for the model's tap figures
CASES = [
    ("bringup_tt", "tt", 16),
    ("bringup_ss", "ss", 16),
    ("bringup_ff", "ff", 16),
    ("hybrid_range", "tt", 1),
    ("offset_range", "tt", 1),
    ("r1_silent_then_talking", "tt", 10),
    ("r2_residual_echo", "tt", 10),
    ("r3_restart_after_fail", "tt", 13),
    ("s1_equal_payload", "tt", 12),
    ("s2_forward_payload", "tt", 3),
    ("s3_idle", "ss", 11),
    ("s4_stuck_at_0", "tt", 9),
    ("s4_stuck_at_1", "tt", 9),
    ("v3_capture_slots", "tt", 1),
    ("v6_trained_phase", "tt", 2),
    ("v8_offset_timeout", "tt", 1),
    ("v8_hybrid_timeout", "tt", 1),
    ("v8_train_timeout", "tt", 1),
    ("v8_taps_timeout", "tt", 1),
    ("a4_line_6mm", "tt", 16),
    ("a4_line_18mm", "tt", 16),
    ("a3_no_reports", "tt", 3),
    ("adapt_off", "tt", 4),
    ("a2_flipped_frames", "tt", 2),
    ("a2_zero_bit_error", "tt", 2),
    ("a2_zero_bit_seed", "tt", 2),
    ("a1_short_prbs7", "tt", 2),
]
# cases on the same line at another length, in mm
LINE_LENGTHS = {"a4_line_6mm": 6.0, "a4_line_18mm": 18.0}
WORKERS = 2


def reset_unknowns(directory):
    result = subprocess.run([sys.executable, "-m", "navduo.resettest", "--work", os.path.join(directory, "resettest")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr, end="", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"the reset test failed with exit code {result.returncode}: {result.stderr.strip()}")
    found = re.findall(r"^reset_unknowns\s*=\s*(\d+)\s*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns figure")
    return int(found[0])


def link(name, corner):
    if name in LINE_LENGTHS:
        return {"corner": corner, "length_mm": LINE_LENGTHS[name]}
    return {"corner": corner}


def line(name, corner):
    return f"{corner} at {LINE_LENGTHS[name]:g} mm" if name in LINE_LENGTHS else corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "run/logicbench"),
                        help="run folder")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("NAVDUO_LOGIC_WORKERS", WORKERS)),
                        help=f"simulators run at once (default {WORKERS}, or $NAVDUO_LOGIC_WORKERS)")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")

    seeds = {name: seed for seed, (name, _, _) in enumerate(CASES, start=1)}
    cases = [case for case in CASES if not args.case or case[0] in args.case]
    if not cases:
        parser.error("no such case")
    directory = os.path.abspath(args.dir)
    try:
        build_dir = os.path.join(directory, "build")
        build(build_dir)
    except BenchError as error:
        sys.exit(f"error: {error}")

    # the costliest case goes to the simulator with the least work so far
    groups = [[] for _ in range(args.workers)]
    loads = [0] * args.workers
    for name, corner, cost in sorted(cases, key=lambda case: -case[2]):
        worker = loads.index(min(loads))
        groups[worker].append((name, link(name, corner), seeds[name]))
        loads[worker] += cost
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        futures = [pool.submit(run_cases, group, build_dir, os.path.join(directory, f"sim{index}"))
                   for index, group in enumerate(groups) if group]
        results = {}
        errors = []
        for future in futures:
            try:
                results.update(future.result())
            except BenchError as error:
                errors.append(str(error))

    failed = []
    lags = {}
    for name, corner, _ in cases:
        result = results.get(name)
        if result is None:
            failed.append(name)
            print(f"FAIL {name}: no result")
            continue
        print(f"{'PASS' if result['passed'] else 'FAIL'} {name}: {result['text']}")
        if not result["passed"]:
            failed.append(name)
        if "echo_lag" in result:
            key = tuple(result["echo_lag"][field] for field in ("reset", "used", "model"))
            lags.setdefault(key, set()).add(line(name, corner))

    for (reset, used, model), corners in sorted(lags.items()):
        action = "kept at" if reset == used else f"written over its reset value {reset} as"
        print(f"ECHO_LAG {action} {used} UI at {', '.join(sorted(corners))}: the model's echo lag of {model} UI "
              f"and one word of bench latency")
    if failed:
        print("failed cases: " + ", ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"cases = {len(cases)}")
    try:
        print(f"reset_unknowns = {reset_unknowns(directory)}")
    except BenchError as error:
        sys.exit(f"error: {error}")
    missing = [name for name, _, _ in cases if name not in results]
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if missing:
        sys.exit(f"error: no result from {', '.join(missing)}")


if __name__ == "__main__":
    main()
