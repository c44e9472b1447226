#!/usr/bin/env python3
"""Back-channel decision against the logic's capture edge at every slicer phase, on transistors."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from navduo import liberty, measure
from navduo.spicerun import ROOT, Corner, SimulationError, run_plain

DECK = ROOT / "bench" / "blocks" / "capture.sp"
SIZES = {"a": 30e-3, "b": 1e-3}
# the deck turns the crossbar before cycle 1, so cycles 1 and 2 carry one decision of each sign
TIMED_CYCLES = (1, 2)
SAVES = ["v(ck_dig_{0})", "v(ck_slicer_{0})", "v(dec_{0})", "v(sl_{0}_p)", "v(sl_{0}_n)"]


def deck_params(phase, clock_pin, decision_pin):
    return {"phase": phase, "sel0": phase & 1, "sel1": (phase >> 1) & 1, "sel2": (phase >> 2) & 1,
            "amp_a": f"{SIZES['a']:.6g}", "amp_b": f"{SIZES['b']:.6g}",
            "cpin_dig": f"{clock_pin:.6g}f", "cpin_dec": f"{decision_pin:.6g}f"}


def chain_cases(plot, chain, size, vdd, phase, setup):
    """Margin of each timed decision of one chain, keyed by its signed input in mV."""
    t = np.real(plot["time"])
    vector = {name.format(chain): np.real(plot[name.format(chain)]) for name in SAVES}
    slicer_input = vector[f"v(sl_{chain}_p)"] - vector[f"v(sl_{chain}_n)"]
    edges = measure.crossings(t, vector[f"v(ck_slicer_{chain})"], vdd / 2, +1)
    if edges.size <= max(TIMED_CYCLES):
        raise SimulationError(f"chain {chain} at phase {phase}: {edges.size} slicer clock edges")
    edges = edges[list(TIMED_CYCLES)]
    timing = measure.capture_timing(t, vector[f"v(dec_{chain})"], vector[f"v(ck_dig_{chain})"], vdd,
                                     edges, phase, setup)
    cases = {}
    for index, cycle in enumerate(TIMED_CYCLES):
        sign = +1 if cycle % 2 == 0 else -1
        seen = float(np.interp(edges[index], t, slicer_input))
        if abs(seen - sign * size) > 0.1 * size:
            raise SimulationError(f"chain {chain} at phase {phase}: slicer input {seen * 1e3:.3f} mV "
                                  f"instead of {sign * size * 1e3:g} mV")
        if timing.high[index] != (sign > 0) or not timing.flipped[index]:
            raise SimulationError(f"chain {chain} at phase {phase}: cycle {cycle} decided wrong or did not change")
        cases[sign * size * 1e3] = {
            "margin": timing.margins[index],
            "valid": timing.valid[index] - edges[index],
            "to_capture": timing.to_capture[index],
            "setup": timing.setup[index],
        }
    return cases


def run_phase(corner, phase, setup, pins):
    plots = run_plain(DECK, f"capture_p{phase}", corner.dir, corner, params=deck_params(phase, *pins),
                      required=[name.format(chain) for chain in SIZES for name in SAVES])
    plot = plots[-1]
    if np.real(plot["time"])[-1] < 2.5e-9:
        raise SimulationError(f"phase {phase}: the transient stopped early")
    cases = {}
    for chain, size in SIZES.items():
        cases.update(chain_cases(plot, chain, size, corner.vdd, phase, setup))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--phases", default="0-7", help="phases to run, for example 1,5 (default 0-7)")
    args = parser.parse_args(argv)
    if "-" in args.phases:
        first, last = (int(value) for value in args.phases.split("-"))
        phases = list(range(first, last + 1))
    else:
        phases = [int(value) for value in args.phases.split(",")]
    try:
        corner = Corner()
        setup = liberty.capture_setup(corner.name)
        pins = liberty.logic_pins(corner.name)
        results = {phase: run_phase(corner, phase, setup, pins) for phase in phases}
    except (SimulationError, measure.MeasureError, liberty.LibertyError) as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1

    figures = {}
    every = {}
    for phase, cases in results.items():
        name, margin = measure.worst({size: case["margin"] for size, case in cases.items()})
        figures[f"capture_margin_ps_phase{phase}"] = margin * 1e12
        figures[f"capture_input_mv_phase{phase}"] = name
        figures[f"capture_clock_to_edge_ps_phase{phase}"] = min(case["to_capture"] for case in cases.values()) * 1e12
        figures[f"capture_clock_to_valid_ps_phase{phase}"] = max(case["valid"] for case in cases.values()) * 1e12
        every.update({(phase, size): case["margin"] for size, case in cases.items()})
    (phase, size), margin = measure.worst(every)
    worst_case = results[phase][size]
    figures["capture_margin_ps"] = margin * 1e12
    figures["capture_worst_phase"] = phase
    figures["capture_worst_input_mv"] = size
    figures["capture_worst_setup_ps"] = worst_case["setup"] * 1e12
    figures["capture_worst_clock_to_valid_ps"] = worst_case["valid"] * 1e12
    figures["capture_clock_to_edge_ps"] = min(value for name, value in figures.items()
                                              if name.startswith("capture_clock_to_edge_ps_phase"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
