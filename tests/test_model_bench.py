import os
import subprocess
import sys

from navduo.spicerun import ROOT


def run(module, *args, env=None):
    return subprocess.run([sys.executable, "-m", module, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = run("navduo.model", env=env)
    assert result.returncode != 0
    assert "not run under signoff" in result.stderr
    assert " = " not in result.stdout


def test_bench_with_a_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25")
    result = run("navduo.model", env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_generator_needs_its_output():
    assert run("navduo.model.generate").returncode != 0
