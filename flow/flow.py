"""The logic through the kit's stock OpenROAD flow on asap7, then its slack, route violations and derate.

    python3 flow/flow.py [--dir DIR] [--cores N] [--report-only]
    python3 flow/flow.py --derate-only [--dir DIR]
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
CONFIG = HERE / "config.mk"
NICKNAME = "navduo"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)")
VIOLATIONS = re.compile(r"Number of violations = (\d+)", re.IGNORECASE)
ARRIVALS = [f"arrival_{edge}_{kind}_s" for edge in ("late", "early") for kind in ("derated", "plain")]
DERATE_PCT = 5.0


class FlowError(Exception):
    pass


def folders(work):
    return {name: pathlib.Path(work) / name / "asap7" / NICKNAME / "base" for name in ("results", "reports", "logs")}


def run_flow(work, cores, targets=(), log_name="flow.log"):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")
    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}",
               f"POST_FINAL_REPORT_TCL={HERE / 'report.tcl'}", *targets]
    log = pathlib.Path(work) / log_name
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit {done.returncode}; see {log}")


def read_figures(path, names):
    """name = number lines of a report, every name exactly once and no other line."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line.strip())
        if match is None or match.group(1) not in names or match.group(1) in figures:
            raise FlowError(f"{path.name}: unreadable line {line!r}")
        figures[match.group(1)] = float(match.group(2))
    missing = set(names) - set(figures)
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(sorted(missing))}")
    return figures


def derate(raw):
    """The smaller of the late and early derates in percent, from the arrivals with and without them."""
    shares = []
    for edge, sign in (("late", 1), ("early", -1)):
        plain = raw[f"arrival_{edge}_plain_s"]
        if plain <= 0:
            raise FlowError(f"the {edge} path has no positive arrival without derate")
        shares.append(sign * (raw[f"arrival_{edge}_derated_s"] / plain - 1))
    # rounded to 0.001 %, since the two arrivals carry float round-off
    return round(min(shares) * 100, 3)


def timing(reports):
    """Worst slack of each check and corner in ns, and the derate in percent, from report.tcl's file."""
    names = [f"{check}_slack_{corner}_s" for corner in CORNERS for check in ("setup", "hold")]
    raw = read_figures(reports / "navduo_timing.rpt", names + ARRIVALS)
    figures = {f"{check}_slack_{corner}_ns": raw[f"{check}_slack_{corner}_s"] * 1e9
               for corner in CORNERS for check in ("setup", "hold")}
    figures["derate_pct"] = derate(raw)
    return figures


def synthesised_derate(work, cores):
    """Synthesis only, then the derate read back from the netlist by synth_derate.tcl."""
    reports = folders(work)["reports"]
    (reports / "navduo_derate.rpt").unlink(missing_ok=True)
    run_flow(work, cores, ["synth"], "synth.log")
    run_flow(work, cores, ["run", f"RUN_SCRIPT={HERE / 'synth_derate.tcl'}"], "derate.log")
    return derate(read_figures(reports / "navduo_derate.rpt", ARRIVALS))


def route_violations(reports, logs):
    """Violations left by the detailed router, from its log; its DRC report must agree."""
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    counts = [int(match) for match in VIOLATIONS.findall(log.read_text())]
    if not counts:
        raise FlowError(f"{log.name} gives no violation count")
    count = counts[-1]
    drc = reports / "5_route_drc.rpt"
    if drc.is_file():
        listed = drc.read_text().count("violation type")
        if listed != count:
            raise FlowError(f"{drc.name} lists {listed} violations against {count} in the router's log")
    elif count:
        raise FlowError(f"{drc.name} is missing while the router reports {count} violations")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2, help="threads of the flow's tools")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--report-only", action="store_true", help="read the reports of an earlier run")
    mode.add_argument("--derate-only", action="store_true",
                      help=f"synthesise, read the derate back and fail unless it is {DERATE_PCT:g} %%")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.dir or os.environ.get("SIGNOFF_DIR") or HERE.parent / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    paths = folders(work)
    try:
        if args.derate_only:
            figures = {"derate_pct": synthesised_derate(work, args.cores)}
        else:
            if not args.report_only:
                run_flow(work, args.cores)
            figures = timing(paths["reports"])
            figures["route_violations"] = route_violations(paths["reports"], paths["logs"])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.derate_only and abs(figures["derate_pct"] - DERATE_PCT) > 0.01:
        print(f"flow: the synthesised logic is timed with a derate of {figures['derate_pct']:g} %, "
              f"not {DERATE_PCT:g} %")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
