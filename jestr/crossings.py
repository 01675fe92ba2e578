"""Run the quantum bench at every crossing, each block's shortest bench at the named ones and the ramps where the
passives follow the transistors, and record what they print in doc/crossings.md."""

from __future__ import annotations

import datetime
import os
import re
import subprocess
import sys

CONFIG = "crossings/jestr_crossings.toml"
BLOCK_BENCHES = ["preamp_loop", "gain_loop", "startup", "switch_ron", "schmitt_levels"]
NAMED = ["ss_1v7_m40c_low", "ff_1v7_60c_low", "ff_1v9_60c_high"]
ALL = [f"{p}_{v}_{t}_{x}" for p in ("ss", "ff") for v in ("1v7", "1v9") for t in ("m40c", "60c")
       for x in ("low", "high")]
# the passives follow the transistors: typical with tt, high with ss, low with ff
FOLLOWING = [f"{p}_{v}_{t}{x}" for p, x in (("tt", ""), ("ss", "_high"), ("ff", "_low")) for v in ("1v7", "1v9")
             for t in ("m40c", "60c")]
RAMPS = ["fine_ramp", "coarse_ramp"]
RECORD = "doc/crossings.md"


def run(bench: str, corners: list[str], jobs: str) -> dict[str, str]:
    """The figures that one bench printed at each corner; a corner with none is recorded as failed."""
    r = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
                        "-j", jobs, "--out", f"build/crossings/{bench}"], capture_output=True, text=True)
    found = {}
    for line in r.stdout.splitlines():
        m = re.match(rf"{bench} (\S+?):\s*(.*)$", line)
        if m and m.group(1) in corners:
            found[m.group(1)] = m.group(2).strip()
    tail = " / ".join((r.stdout + r.stderr).strip().splitlines()[-2:])
    return {c: found.get(c) or f"FAILED (exit {r.returncode}): {tail}" for c in corners}


def main() -> int:
    jobs = os.environ.get("CROSSINGS_JOBS", "4")
    rows = [("quantum", c, s) for c, s in run("quantum", ALL, jobs).items()]
    for bench in BLOCK_BENCHES:
        rows += [(bench, c, s) for c, s in run(bench, NAMED, jobs).items()]
    for bench in RAMPS:
        rows += [(bench, c, s) for c, s in run(bench, FOLLOWING, jobs).items()]
    with open(RECORD, "w") as f:
        f.write("# Crossings record\n\n")
        f.write(f"Written by `make crossings` (jestr/crossings.py) on {datetime.date.today()} with `signoff sim "
                f"{CONFIG} BENCH --corner ... --samples 0`, jestr_preamp, jestr_schmitt and jestr_switches from their "
                "extracted layouts (capacitance only), jestr_gain and jestr_bias from their schematics. Corner names "
                "give the process, the supply, the temperature and the passives' corner (res and cap together). The "
                "quantum bench runs at every crossing, the block benches at the three that the specification "
                "names, and the fine and coarse ramps at the twelve where the passives follow the transistors "
                "(typical with tt). Nothing here is judged.\n\n")
        f.write("| bench | corner | figures printed |\n|---|---|---|\n")
        for b, c, s in rows:
            f.write(f"| {b} | {c} | {s} |\n")
    print(open(RECORD).read())
    return 0 if not any(s.startswith("FAILED") for _, _, s in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
