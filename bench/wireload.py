#!/usr/bin/env python3
"""The lane and the model with every wire load doubled, at tt, ss and ff.

Each corner runs two lanes at the doubled load: one on the codes that the logic finds again at
that load, one on the codes that it finds at the normal load. The normal load's own lanes are the
signoff run's, and --normal runs them here as well. The model then doubles one group of block
benches at a time, and sweeps the wire load of all of them.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from navduo import devenv, figures  # noqa: E402
from navduo import model, spicerun  # noqa: E402
from navduo.model import blocks, supply  # noqa: E402
from navduo.model.blocks import WIRELOAD_GROUPS  # noqa: E402

CORNERS = ("tt", "ss", "ff")

# label: wire load of the lane, wire load that the codes were trained at
LANES = {
    "doubled": (2.0, 2.0),
    "doubled_old_codes": (2.0, 1.0),
}
NORMAL_LANE = {"normal": (1.0, 1.0)}

# model-only wire loads, beside the lanes' 1 and 2
SWEEP = (0.5, 1.5, 3.0)

LANE_FIGURES = ["forward_eye_mv", "forward_eye_ui", "back_eye_mv", "back_eye_ui", "back_sample_mv",
                "model_forward_margin_mv", "ripple_mvpp", "bounce_mvpp", "energy_pj", "forward_errors",
                "forward_bits", "back_errors", "back_bits", "code_hyb", "code_ofs", "code_sel", "code_post"]
MODEL_FIGURES = ["forward_margin_mv", "model_forward_eye_mv", "model_back_eye_mv"]

def jobs(corners, directory, normal=False):
    """(key, arguments, required figures, run folder) of every run, the lanes first."""
    found = []
    lanes = dict(NORMAL_LANE, **LANES) if normal else LANES
    for corner in corners:
        for label, (wireload, codes_wireload) in lanes.items():
            arguments = ["-m", "navduo.lane", "--wireload", f"{wireload:g}", "--codes-wireload", f"{codes_wireload:g}"]
            found.append(((corner, "lane", label), arguments, LANE_FIGURES, directory / corner / f"lane_{label}"))
    for corner in corners:
        found.append(((corner, "blocks", "study"), [str(pathlib.Path(__file__).resolve()), "--study"],
                      [f"{group}_{figure}" for group in ("normal", *WIRELOAD_GROUPS)
                       for figure in ("margin_mv", "back_eye_mv")],
                      directory / corner / "blocks"))
        for wireload in SWEEP:
            arguments = ["-m", "navduo.model", "--wireload", f"{wireload:g}"]
            found.append(((corner, "sweep", f"{wireload:g}"), arguments, MODEL_FIGURES,
                          directory / corner / f"sweep_{wireload:g}"))
    return found


class RunError(Exception):
    pass


def run(job):
    key, arguments, required, folder = job
    environment = dict(os.environ, **devenv.layout(key[0], folder))
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{' '.join(key)}: exit {result.returncode}, see {folder / 'run.log'}")
    try:
        return figures.read(result.stdout, required)
    except figures.FigureError as error:
        raise RunError(f"{' '.join(key)}: {error}") from error


def lane_table(results, corners):
    """Both doubled-load lanes, the normal load's where it ran, and what retraining buys."""
    lines = ["lanes, transistors",
             f"{'corner':6s} {'run':18s} " + " ".join(f"{name:>10s}" for name in LANE_FIGURES)]
    for corner in corners:
        labels = [label for label in (*NORMAL_LANE, *LANES) if (corner, "lane", label) in results]
        for label in labels:
            found = results[(corner, "lane", label)]
            lines.append(f"{corner:6s} {label:18s} " + " ".join(f"{found[name]:10.4g}" for name in LANE_FIGURES))
        retrained, kept = results[(corner, "lane", "doubled")], results[(corner, "lane", "doubled_old_codes")]
        lines.append(f"{corner:6s} {'retraining buys':18s} "
                     + " ".join(f"{retrained[name] - kept[name]:10.4g}" for name in LANE_FIGURES))
    return lines


def study():
    """Under a corner's environment: the block benches once, then each group alone at twice its wire load."""
    corner = spicerun.Corner()
    directory = corner.dir / "study"
    params = blocks.measure(corner, directory / "normal")
    params.update(supply.network(corner, directory / "supply"))
    figures = model.figures(params)
    print(f"normal_margin_mv = {figures['forward_margin_mv']:.4f}")
    print(f"normal_back_eye_mv = {figures['model_back_eye_mv']:.4f}")
    for group in WIRELOAD_GROUPS:
        figures = model.figures(dict(params, **blocks.measure_group(group, corner, directory / group, 2.0)))
        print(f"{group}_margin_mv = {figures['forward_margin_mv']:.4f}")
        print(f"{group}_back_eye_mv = {figures['model_back_eye_mv']:.4f}", flush=True)


def block_table(results, corners):
    """Model figures with one group's wires doubled, against the normal load; the largest loss per corner."""
    lines = []
    for figure, title in (("margin_mv", "model forward margin at 1e-12 (mV)"),
                          ("back_eye_mv", "model back-channel eye (mV)")):
        lines += [f"{title}, one group of block benches at twice its wire load",
                  f"{'corner':6s} {'normal':>8s} " + " ".join(f"{group:>9s}" for group in WIRELOAD_GROUPS) + "  worst"]
        for corner in corners:
            found = results[(corner, "blocks", "study")]
            normal = found[f"normal_{figure}"]
            losses = {group: normal - found[f"{group}_{figure}"] for group in WIRELOAD_GROUPS}
            worst = max(losses, key=losses.get)
            lines.append(f"{corner:6s} {normal:8.2f} " + " ".join(f"{-losses[group]:9.2f}" for group in WIRELOAD_GROUPS)
                         + f"  {worst}")
    return lines


def margin_curves(results, corners):
    """Model margin against the wire load of every block bench: the sweep, the study's normal run and the
    doubled lane's own model."""
    curves = {}
    for corner in corners:
        points = {1.0: results[(corner, "blocks", "study")]["normal_margin_mv"],
                  2.0: results[(corner, "lane", "doubled")]["model_forward_margin_mv"]}
        for wireload in SWEEP:
            points[wireload] = results[(corner, "sweep", f"{wireload:g}")]["forward_margin_mv"]
        curves[corner] = sorted(points.items())
    return curves


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    for corner, points in curves.items():
        axes.plot([load for load, _ in points], [margin for _, margin in points], marker="o", label=corner)
    axes.axhline(15, color="grey", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("wire load (times nominal)")
    axes.set_ylabel("forward margin at 1e-12 (mV)")
    axes.set_title("model, block benches on the transistors", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    parser.add_argument("--jobs", type=int, default=2, help="runs side by side, one ngspice each")
    parser.add_argument("--dir", default=str(ROOT / "build" / "wireload"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "img" / "wire_load_margin.png"))
    parser.add_argument("--normal", action="store_true", help="also run the lanes at the normal load")
    parser.add_argument("--study", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.study:
        try:
            study()
        except (spicerun.SimulationError, ValueError, KeyError) as error:
            print(f"wireload: {error}", file=sys.stderr)
            return 1
        return 0
    corners = args.corner or list(CORNERS)
    directory = pathlib.Path(args.dir).resolve()

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, job): job[0] for job in jobs(corners, directory, args.normal)}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
                print(f"done {' '.join(key)}", flush=True)
            except (RunError, OSError, KeyError) as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"wireload: {failure}", file=sys.stderr)
        return 1

    (directory / "figures.json").write_text(json.dumps({" ".join(key): value for key, value in results.items()},
                                                       indent=1) + "\n")
    curves = margin_curves(results, corners)
    plot(curves, args.plot)
    print("\n".join(lane_table(results, corners)))
    print()
    print("\n".join(block_table(results, corners)))
    print()
    print("model forward margin at 1e-12 (mV) against the wire load of every block bench")
    for corner, points in curves.items():
        print(f"{corner:6s} " + "  ".join(f"{load:g}: {margin:.2f}" for load, margin in points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
