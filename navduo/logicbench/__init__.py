"""Self-checking testbench of navduo_logic against the statistical link model, and the training run."""

import pathlib

from navduo.logicbench.sim import BenchError, build, run_cases

def train(params, directory, seed=1, trace=None):
    """Codes that the logic finds from reset to RUN against the link model of these block parameters.

    The bring-up adapts the post tap, and post is the tap in use as CODES reads it, not the POST_TAPS
    register. trace, when given, is a file for the states and codes of every word of the bring-up.
    """
    directory = pathlib.Path(directory)
    build_dir = directory / "logic_build"
    build(build_dir)
    traces = {"train": trace} if trace else None
    result = run_cases([("train", {"params": params}, seed)], build_dir, directory / "logic_train",
                       traces).get("train")
    if result is None:
        raise BenchError(f"training gave no result, see {directory / 'logic_train' / 'sim.log'}")
    if not result["passed"]:
        raise BenchError(f"training did not reach RUN: {result['text']}")
    return {name: int(result["codes"][name]) for name in ("hyb", "ofs", "sel", "post")}
