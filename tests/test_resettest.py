import subprocess
import sys

import pytest

from navduo import resettest
from navduo.spicerun import ROOT

CASES = ROOT / "tests" / "cases"


def test_rtl_has_no_unknown_output(tmp_path):
    count, unknown = resettest.run(resettest.rtl_sources(), tmp_path)
    assert count == 0
    assert unknown == []


def test_undriven_output_counts_every_bit(tmp_path):
    count, unknown = resettest.run([CASES / "reset_undriven.sv"], tmp_path)
    assert count == 5
    assert unknown == [f"unknown output hyb_code[{index}]" for index in range(5)]


def test_flops_without_reset_count_as_unknown(tmp_path):
    count, unknown = resettest.run([CASES / "reset_unreset.sv"], tmp_path)
    assert count == 4
    assert all(line.startswith("unknown output state[") for line in unknown)


def test_module_that_does_not_compile_fails(tmp_path):
    with pytest.raises(resettest.ResetTestError, match="iverilog failed"):
        resettest.run([CASES / "reset_syntax.sv"], tmp_path)


def test_missing_count_fails(tmp_path):
    with pytest.raises(resettest.ResetTestError, match="found 0"):
        resettest.run([CASES / "reset_early_finish.sv"], tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(resettest.ResetTestError, match="missing"):
        resettest.run([CASES / "reset_absent.sv"], tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "reset_unknowns = 0\nreset_unknowns = 0\n",
    "reset_unknowns = x\n",
    "reset_unknowns = -1\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(resettest.ResetTestError):
        resettest.parse(text)


def test_parse_reads_the_count():
    assert resettest.parse("unknown output state[0]\nreset_unknowns = 1\n") == 1


def test_command_prints_figure_and_exit_status():
    passed = subprocess.run([sys.executable, "-m", "navduo.resettest", str(CASES / "reset_undriven.sv")],
                            capture_output=True, text=True, cwd=ROOT)
    assert passed.returncode == 0
    assert passed.stdout.splitlines() == ["reset_unknowns = 5"]

    failed = subprocess.run([sys.executable, "-m", "navduo.resettest", str(CASES / "reset_syntax.sv")],
                            capture_output=True, text=True, cwd=ROOT)
    assert failed.returncode != 0
    assert "reset_unknowns" not in failed.stdout
