"""Building navduo_logic with Icarus and running one testbench case under cocotb."""

import json
import logging
import pathlib
import shutil
import sys

from navduo.spicerun import ROOT

BENCH = ROOT / "bench" / "logic"
RTL = ROOT / "rtl"
TOP = "navduo_tb"


class BenchError(Exception):
    pass


def sources(rtl=RTL):
    # packages first, since Icarus needs them before their users
    files = sorted(pathlib.Path(rtl).glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(path.stem == "navduo_logic" for path in files):
        raise BenchError(f"{rtl}/navduo_logic.sv is missing")
    return files + [BENCH / "navduo_tb.sv"]


def runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    logging.getLogger("cocotb").setLevel(logging.ERROR)

    # the simulator's Python imports the test module and navduo by these paths
    for path in (str(BENCH), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    simulator = get_runner("icarus")
    simulator.log.setLevel(logging.ERROR)
    return simulator


def build(directory, always=True):
    """A runner holding the build; only the first build of a folder compiles."""
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    log = directory / ("build.log" if always else "reuse.log")
    simulator = runner()
    try:
        simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=directory, always=always,
                        timescale=("1ps", "1ps"), log_file=log)
    except (SystemExit, Exception) as error:
        raise BenchError(f"Icarus build failed ({error}), see {log}") from error
    if not (directory / "sim.vvp").is_file():
        raise BenchError(f"Icarus wrote no sim.vvp, see {log}")
    return simulator


def run_cases(cases, build_dir, directory, traces=None):
    """Runs cases one after another in one simulator, each a (name, link, seed) with link
    {"corner": NAME} or {"params": DICT}; returns the results of those that finished.

    traces maps a case's name to a file for the ports of every word that the case ran.
    """
    directory = pathlib.Path(directory).resolve()
    directory.mkdir(parents=True, exist_ok=True)
    traces = traces or {}
    plan = []
    for name, link, seed in cases:
        result = directory / f"{name}.json"
        result.unlink(missing_ok=True)
        entry = {"name": name, "link": link, "seed": seed, "result": str(result)}
        if name in traces:
            trace = pathlib.Path(traces[name]).resolve()
            trace.unlink(missing_ok=True)
            entry["trace"] = str(trace)
        plan.append(entry)
    plan_file = directory / "cases.json"
    plan_file.write_text(json.dumps(plan))

    # one BLAS thread, since several threads spin for minutes of CPU while the model is built
    env = {"NAVDUO_CASES": str(plan_file), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    simulator = build(build_dir, always=False)
    log = directory / "sim.log"
    try:
        simulator.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=build_dir, test_dir=directory,
                       extra_env=env, log_file=log, results_xml=str(directory / "results.xml"))
    except (SystemExit, Exception) as error:
        raise BenchError(f"the simulation failed ({error}), see {log}") from error

    results = {}
    for entry in plan:
        path = pathlib.Path(entry["result"])
        if path.is_file():
            results[entry["name"]] = json.loads(path.read_text())
    return results
