"""Reset test of navduo_logic in Icarus: output bits that are x or z after reset."""

import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

from navduo.spicerun import ROOT

RTL = ROOT / "rtl"
TESTBENCH = ROOT / "tests" / "logic" / "reset_tb.sv"
FIGURE = re.compile(r"reset_unknowns = (\d+)")


class ResetTestError(Exception):
    pass


def rtl_sources(rtl=RTL):
    files = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not files:
        raise ResetTestError(f"no SystemVerilog sources in {rtl}")
    packages = [path for path in files if path.stem.endswith("_pkg")]
    return packages + [path for path in files if path not in packages]


def parse(stdout):
    """The count from the testbench's output, which must hold it exactly once."""
    counts = []
    for line in stdout.splitlines():
        if line.startswith("reset_unknowns"):
            match = FIGURE.fullmatch(line.strip())
            if match is None:
                raise ResetTestError(f"unreadable figure line: {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise ResetTestError(f"expected one reset_unknowns line, found {len(counts)}")
    return counts[0]


def run(sources, work):
    """Compiles the testbench with the sources and returns (count, unknown output lines)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the PATH")
    sources = [pathlib.Path(path) for path in sources]
    for path in [TESTBENCH, *sources]:
        if not path.is_file():
            raise ResetTestError(f"{path} is missing")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", str(TESTBENCH), *map(str, sources)],
        capture_output=True, text=True)
    (work / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stderr.strip()}")

    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "sim.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise ResetTestError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stderr.strip()}")
    count = parse(simulated.stdout)
    unknown = [line for line in simulated.stdout.splitlines() if line.startswith("unknown output")]
    if len(unknown) != count:
        raise ResetTestError(f"{len(unknown)} unknown outputs listed against a count of {count}")
    return count, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sources", nargs="*", help="SystemVerilog sources of navduo_logic (default: rtl/)")
    parser.add_argument("--work", help="folder for the build and logs (default: a temporary folder)")
    args = parser.parse_args(argv)
    try:
        sources = args.sources or rtl_sources()
        if args.work:
            count, unknown = run(sources, args.work)
        else:
            with tempfile.TemporaryDirectory(prefix="resettest.") as work:
                count, unknown = run(sources, work)
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for line in unknown:
        print(line, file=sys.stderr)
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
