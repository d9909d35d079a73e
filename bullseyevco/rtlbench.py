"""Run an Icarus testbench of the band search and print its counts as figures."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(Exception):
    """A table, a testbench or a simulation that cannot give its figures."""


def summary(text):
    """(passed, failed) from the bench's closing line."""
    found = [SUMMARY.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"expected one 'N passed, N failed' line, found {len(found)}")
    return int(found[0].group(1)), int(found[0].group(2))


def compile_bench(sources, image):
    """Compile a testbench and its sources into one Icarus image."""
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", str(image)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")


def run(bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench}.vvp"
    compile_bench([ROOT / "rtl" / "band_search.sv", ROOT / "tests" / "rtl" / "vco_model.sv",
                   ROOT / "tests" / "rtl" / f"{bench}.sv"], image)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    passed, failed = summary(result.stdout)
    if result.returncode != 0 and failed == 0:
        raise BenchError(f"vvp exited {result.returncode} with no failed check")
    return passed, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a band-search testbench")
    parser.add_argument("bench")
    parser.add_argument("--folder", default=str(ROOT / "build" / "rtl"))
    args = parser.parse_args(argv)
    print(f"rtlbench: running {args.bench}", file=sys.stderr, flush=True)
    try:
        passed, failed = run(args.bench, Path(args.folder))
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"rtlbench: error: {error}", file=sys.stderr)
        return 1
    print(f"checks = {passed + failed}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
