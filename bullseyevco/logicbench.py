"""Run the band search's logic bench on per-corner frequency tables and print its figures."""

import argparse
import math
import re
import subprocess
import sys
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

from .rtlbench import BenchError, compile_bench, summary

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "band_search.sv"
BENCHES = ROOT / "tests" / "rtl"

CODES = 16
VTUNE_V = [round(0.2 + 0.1 * point, 1) for point in range(9)]
CENTRE_V = 0.6
TARGETS_MHZ = {0: 905.0, 1: 925.0}
COUNT_MHZ = 2.5
REACH_MHZ = 10.0
CODE_START = 8

RECORD = re.compile(r"^record kind=(search|failure) range=([01]) code=(\S+) done=(\S) fail=(\S) mhz=([^|]*)\|\s*(.*)$")
SEARCHES = re.compile(r"^logic: (\d+) searches$")
RESET_UNKNOWNS = re.compile(r"^reset: (\d+) unknown outputs$")


@dataclass
class Record:
    kind: str
    high_side: int
    code: str
    done: str
    fail: str
    mhz: list
    label: str


def progress(text):
    print(f"logicbench: {text}", file=sys.stderr, flush=True)


# frequency tables
def read_table(path):
    """16 rows of f_mhz at vtune 0.2 to 1.0 V from lines of 'code vtune_v f_mhz'."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no table at {path}")
    table = [[None] * len(VTUNE_V) for _ in range(CODES)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise BenchError(f"{path}:{number}: expected 'code vtune_v f_mhz', found {text!r}")
        try:
            code, vtune, mhz = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {text!r}") from None
        points = [index for index, value in enumerate(VTUNE_V) if abs(value - vtune) < 1e-6]
        if not 0 <= code < CODES or not points:
            raise BenchError(f"{path}:{number}: code {code} or vtune {vtune} V is off the grid")
        if not math.isfinite(mhz) or mhz <= 0.0:
            raise BenchError(f"{path}:{number}: frequency {mhz} is not a positive number")
        if table[code][points[0]] is not None:
            raise BenchError(f"{path}:{number}: code {code} at {vtune} V given twice")
        table[code][points[0]] = mhz
    missing = sum(value is None for row in table for value in row)
    if missing:
        raise BenchError(f"{path}: {missing} of {CODES * len(VTUNE_V)} entries missing")
    for point, vtune in enumerate(VTUNE_V):
        for code in range(1, CODES):
            if table[code][point] >= table[code - 1][point]:
                raise BenchError(f"{path}: code {code} is not below code {code - 1} at {vtune} V")
    return table


def write_table(table, path):
    """The bench's own form of a table: one row of frequencies a code."""
    path.write_text("".join(" ".join(f"{value:.6f}" for value in row) + "\n" for row in table))


def centre_mhz(table):
    index = VTUNE_V.index(CENTRE_V)
    return [row[index] for row in table]


# judging
def fail_flags(mhz, high_side, code):
    """Values cal_fail may take after a search that ended on this code."""
    target = TARGETS_MHZ[high_side]
    if code == CODES - 1:
        off = mhz[code] - target
    elif code == 0:
        off = target - mhz[code]
    else:
        return {0}
    if off >= REACH_MHZ + COUNT_MHZ:
        return {1}
    if off <= REACH_MHZ:
        return {0}
    return {0, 1}


def allowed_endings(mhz, high_side):
    """(code, cal_fail) pairs a correct search may end on, with mhz taken at 0.6 V."""
    target = TARGETS_MHZ[high_side]
    above = [code for code in range(CODES) if mhz[code] >= target]
    highest = max(above) if above else 0
    codes = [highest]
    # The asynchronous window can read a code less than a count below the target as on it
    if above and highest < CODES - 1 and mhz[highest + 1] > target - COUNT_MHZ:
        codes.append(highest + 1)
    return {(code, fail) for code in codes for fail in fail_flags(mhz, high_side, code)}


def judge(record):
    """None for a correct ending, or what is wrong with it."""
    if record.done != "1":
        return f"cal_done is {record.done}"
    if not record.code.isdigit() or record.fail not in ("0", "1"):
        return f"code {record.code}, cal_fail {record.fail}"
    ending = (int(record.code), int(record.fail))
    if record.kind == "failure":
        allowed = {(CODE_START, 1)}
    else:
        allowed = allowed_endings(record.mhz, record.high_side)
    if ending in allowed:
        return None
    expected = " or ".join(f"code {code} with cal_fail {fail}" for code, fail in sorted(allowed))
    return f"ended on code {ending[0]} with cal_fail {ending[1]}, expected {expected}"


# bench output
def parse_records(text):
    """Every search record, checked against the bench's closing count."""
    records = []
    total = None
    for line in text.splitlines():
        line = line.strip()
        found = RECORD.match(line)
        if found:
            kind, side, code, done, fail, mhz, label = found.groups()
            try:
                values = [float(value) for value in mhz.split()]
            except ValueError:
                raise BenchError(f"unreadable frequencies in {line!r}") from None
            if len(values) != CODES:
                raise BenchError(f"{len(values)} frequencies in {line!r}")
            records.append(Record(kind, int(side), code, done, fail, values, label))
            continue
        found = SEARCHES.match(line)
        if found:
            if total is not None:
                raise BenchError("two 'logic: N searches' lines")
            total = int(found.group(1))
    if total is None:
        raise BenchError("no 'logic: N searches' line")
    if total != len(records):
        raise BenchError(f"the bench ran {total} searches but printed {len(records)}")
    return records


def parse_reset(text):
    """(unknown output bits, passed checks, failed checks) from the reset bench."""
    unknowns = [RESET_UNKNOWNS.match(line.strip()) for line in text.splitlines()]
    unknowns = [found for found in unknowns if found]
    if len(unknowns) != 1:
        raise BenchError(f"expected one 'reset: N unknown outputs' line, found {len(unknowns)}")
    passed, failed = summary(text)
    return int(unknowns[0].group(1)), passed, failed


# simulation
def simulate(image, arguments, log):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    return result


def corner_seed(name):
    return zlib.crc32(name.encode()) % 100000 + 1


def run(folder, tables):
    """Run every corner's searches and the reset bench, and return the three figures.

    tables maps a corner name to its table file."""
    if not tables:
        raise BenchError("no table given")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    read = {name: read_table(path) for name, path in tables.items()}
    for name, table in read.items():
        mhz = centre_mhz(table)
        progress(f"{name}: table {tables[name]}, {mhz[0]:.1f} to {mhz[-1]:.1f} MHz at {CENTRE_V} V")

    # compile both benches
    progress("compiling")
    logic_image = folder / "band_search_logic_tb.vvp"
    reset_image = folder / "band_search_reset_tb.vvp"
    compile_bench([RTL, BENCHES / "vco_table_model.sv", BENCHES / "band_search_logic_tb.sv"], logic_image)
    compile_bench([RTL, BENCHES / "vco_model.sv", BENCHES / "band_search_reset_tb.sv"], reset_image)

    # run and judge each corner
    failures = 0
    cases = 0
    for name, table in read.items():
        table_path = folder / f"table_{name}.txt"
        write_table(table, table_path)
        log = folder / f"logic_{name}.log"
        result = simulate(logic_image, [f"+table={table_path}", f"+corner={name}", f"+seed={corner_seed(name)}"],
                          log)
        if result.returncode != 0:
            raise BenchError(f"vvp exited {result.returncode} on {name}, see {log}")
        records = parse_records(result.stdout)
        wrong = 0
        for record in records:
            verdict = judge(record)
            if verdict:
                wrong += 1
                progress(f"{name}: WRONG {record.label} (range {record.high_side}): {verdict}")
        failures += wrong
        cases += len(records)
        progress(f"{name}: {len(records)} searches, {wrong} wrong")

    # count unknown outputs after reset
    log = folder / "reset.log"
    result = simulate(reset_image, [], log)
    unknowns, passed, failed = parse_reset(result.stdout)
    if result.returncode != 0 and failed == 0:
        raise BenchError(f"vvp exited {result.returncode} on the reset bench with no failed check, see {log}")
    failures += failed
    progress(f"reset: {passed} checks passed, {failed} failed, {unknowns} unknown output bits")
    return {"failures": failures, "cases": cases, "reset_unknowns": unknowns}


def table_option(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, found {text!r}")
    return name, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="judge band searches on per-corner frequency tables")
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--table", type=table_option, action="append", default=[], metavar="CORNER=PATH")
    args = parser.parse_args(argv)
    names = [name for name, _ in args.table]
    if len(set(names)) != len(names):
        parser.error("a corner is given twice")
    started = time.monotonic()
    try:
        figures = run(Path(args.folder), dict(args.table))
    except (BenchError, subprocess.TimeoutExpired) as error:
        progress(f"error: {error}")
        return 1
    progress(f"done in {time.monotonic() - started:.1f} s")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
