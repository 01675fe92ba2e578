"""Run each block's shortest bench and the quantum bench at the crossings (crossings/jestr_crossings.toml) and
record what they print in docs/crossings.md. Outside CI: `make crossings`. A bench that prints nothing or fails is
recorded as such, never skipped.
"""

from __future__ import annotations

import datetime
import re
import subprocess
import sys

CONFIG = "crossings/jestr_crossings.toml"
BENCHES = ["preamp_loop", "gain_loop", "startup", "switch_ron", "schmitt_levels", "quantum"]
CORNERS = ["ss_cold_pass_low", "ff_hot_1v7", "ff_hot_pass_high"]


def run(bench: str, corner: str) -> str:
    r = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                       capture_output=True, text=True)
    lines = [ln for ln in r.stdout.splitlines() if re.match(rf"{bench} {corner}[ :]", ln)]
    if r.returncode != 0 or not lines:
        tail = (r.stdout + r.stderr).strip().splitlines()[-3:]
        return "FAILED: " + " / ".join(tail)
    return " ".join(ln.split(":", 1)[1].strip() for ln in lines)


def main() -> int:
    rows = [(b, c, run(b, c)) for b in BENCHES for c in CORNERS]
    with open("docs/crossings.md", "w") as f:
        f.write("# Crossings record\n\n")
        f.write(f"Written by `make crossings` (jestr/crossings.py) on {datetime.date.today()}: schematic netlists, "
                f"`signoff sim {CONFIG} BENCH --corner CORNER --samples 0`.\n\n")
        f.write("| bench | corner | figures printed |\n|---|---|---|\n")
        for b, c, s in rows:
            f.write(f"| {b} | {c} | {s} |\n")
    print(open("docs/crossings.md").read())
    return 0


if __name__ == "__main__":
    sys.exit(main())
