"""The sequencer's self-checking Icarus bench around the loop model: builds and runs it, and reads its verdicts."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "jestr_seq.sv")
MODEL = os.path.join(ROOT, "model", "jestr_loop.sv")
BENCH = os.path.join(ROOT, "model", "seq_bench.sv")
TOP = "seq_bench"
CYCLE_LIMIT = 70000  # the run needs about 65 600 cycles, most of them the product's watchdog period

CHECK_LINE = re.compile(r"CHECK (\S+) (PASS|FAIL)(?: .*)?")
FAILURES_LINE = re.compile(r"FAILURES = (\d+)")
PLAN_LINE = re.compile(r"PLAN(?: \S+)+")


class BenchError(Exception):
    """The bench could not be built or run, or its log does not read as a complete run."""


def read_log(text: str) -> tuple[int, dict[str, bool]]:
    """The bench's failures and each named check's verdict (True for PASS), from what it printed.

    The log must hold one PLAN line naming the checks, a well-formed CHECK line for each of them (a check printed
    twice must give the same verdict both times) and one FAILURES line that agrees with the failed checks."""
    plan: list[str] | None = None
    verdicts: dict[str, bool] = {}
    failures: int | None = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("PLAN"):
            if not PLAN_LINE.fullmatch(line):
                raise BenchError(f"line {number}: garbled PLAN line: {line!r}")
            if plan is not None:
                raise BenchError(f"line {number}: a second PLAN line")
            plan = line.split()[1:]
            if len(set(plan)) != len(plan):
                raise BenchError(f"line {number}: the PLAN names a check twice")
        elif line.startswith("CHECK"):
            m = CHECK_LINE.fullmatch(line)
            if not m:
                raise BenchError(f"line {number}: garbled CHECK line: {line!r}")
            if plan is None:
                raise BenchError(f"line {number}: a CHECK line before the PLAN line")
            if failures is not None:
                raise BenchError(f"line {number}: a CHECK line after the FAILURES line")
            name, passed = m.group(1), m.group(2) == "PASS"
            if name not in plan:
                raise BenchError(f"line {number}: check {name} is not in the PLAN")
            if verdicts.get(name, passed) != passed:
                raise BenchError(f"line {number}: check {name} printed both PASS and FAIL")
            verdicts[name] = passed
        elif line.startswith("FAILURES"):
            m = FAILURES_LINE.fullmatch(line)
            if not m:
                raise BenchError(f"line {number}: garbled FAILURES line: {line!r}")
            if failures is not None:
                raise BenchError(f"line {number}: a second FAILURES line")
            failures = int(m.group(1))
    if plan is None:
        raise BenchError("the bench printed no PLAN line")
    if failures is None:
        raise BenchError("the bench printed no FAILURES line")
    missing = [name for name in plan if name not in verdicts]
    if missing:
        raise BenchError(f"{len(missing)} of the {len(plan)} checks named were not reported: {' '.join(missing)}")
    failed = sum(1 for passed in verdicts.values() if not passed)
    if failed != failures:
        raise BenchError(f"FAILURES = {failures}, but {failed} checks failed")
    return failures, verdicts


def tail(text: str, lines: int = 20) -> str:
    return "\n".join(text.splitlines()[-lines:])


def run(workdir: str, rtl: str = RTL, cycle_limit: int = CYCLE_LIMIT) -> tuple[int, dict[str, bool], str]:
    """Compile and run the bench in workdir: (failures, verdicts, log). Its log is kept as seq_bench.log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    workdir = os.path.abspath(workdir)
    sources = [rtl, MODEL, BENCH]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} not found")
    vvp = os.path.join(workdir, "seq_bench.vvp")
    if os.path.exists(vvp):
        os.remove(vvp)
    r = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", vvp] + sources, capture_output=True, text=True)
    with open(os.path.join(workdir, "seq_bench.iverilog.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(vvp):
        raise BenchError(f"iverilog failed (exit {r.returncode}):\n{tail(r.stdout + r.stderr)}")

    r = subprocess.run(["vvp", "-n", vvp, f"+cycle_limit={cycle_limit}"], capture_output=True, text=True,
                       cwd=workdir)
    log = r.stdout + r.stderr
    with open(os.path.join(workdir, "seq_bench.log"), "w") as f:
        f.write(log)
    if r.returncode != 0:
        raise BenchError(f"vvp failed (exit {r.returncode}):\n{tail(log)}")
    try:
        failures, verdicts = read_log(r.stdout)
    except BenchError as e:
        raise BenchError(f"{e}\n{tail(log)}") from None
    return failures, verdicts, log


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jestr.seq_bench", description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=RTL, help="the sequencer's RTL (default: rtl/jestr_seq.sv)")
    args = ap.parse_args(argv)
    try:
        workdir = os.environ.get("SIGNOFF_DIR")
        if workdir:
            os.makedirs(workdir, exist_ok=True)
            failures, verdicts, log = run(workdir, os.path.abspath(args.rtl))
        else:
            with tempfile.TemporaryDirectory(prefix="seq_bench_") as scratch:
                failures, verdicts, log = run(scratch, os.path.abspath(args.rtl))
    except BenchError as e:
        print(f"jestr.seq_bench: {e}", file=sys.stderr)
        return 2
    for line in log.splitlines():
        m = CHECK_LINE.fullmatch(line.rstrip())
        if m and m.group(2) == "FAIL":
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {len(verdicts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
