"""Run the loop's model for count against charge at each corner, and record it in doc/linearity.md and
doc/linearity.png."""

from __future__ import annotations

import datetime
import os
import re
import subprocess
import sys

CONFIG = "model/linearity.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
OUT = "build/linearity"
RECORD = "doc/linearity.md"
PLOT = "doc/linearity.png"


class RecordError(Exception):
    pass


def read_table(path: str) -> list[dict[str, str]]:
    """The rows of a linearity.csv that the model bench writes (space-separated, one header line)."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file (did the bench run?)")
    lines = [ln.split() for ln in open(path).read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no rows")
    head = lines[0]
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(head):
            raise RecordError(f"{path}:{k}: {len(ln)} fields where {len(head)} were named")
        rows.append(dict(zip(head, ln)))
    return rows


def figures(text: str) -> dict[str, float]:
    """`name = number` lines of a bench's output."""
    out = {}
    for m in re.finditer(r"^([\w.]+) = ([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def main() -> int:
    jobs = os.environ.get("LINEARITY_JOBS", "3")
    r = subprocess.run(["signoff", "sim", CONFIG, "linearity", "--corner", ",".join(CORNERS), "--samples", "0",
                        "-j", jobs, "--out", OUT], capture_output=True, text=True)
    print(r.stdout + r.stderr)
    return record() or (1 if r.returncode != 0 else 0)


def record() -> int:
    """Write the record from the run in OUT; 1 if a corner gave no record."""
    results = {}
    failed = []
    for c in CORNERS:
        folder = os.path.join(OUT, "spec", "linearity", c)
        try:
            log = open(os.path.join(folder, "command.log")).read()
            fig = figures(log)
            rows = read_table(os.path.join(folder, "linearity.csv"))
            keys = ["knee_fine_na", "knee_coarse_na"]
            keys += [f"{kind}_error_{row['range']}_{float(row['current_na']):g}na" for row in rows
                     for kind in ("count", "window")]
            missing = [k for k in keys if k not in fig]
            if missing:
                raise RecordError(f"{c}: the bench printed no {missing[0]}")
            results[c] = (fig, rows)
        except (OSError, RecordError) as e:
            failed.append(f"{c}: {e}")
    write(results, failed)
    print(open(RECORD).read())
    return 1 if failed else 0


def write(results, failed) -> None:
    currents = sorted({float(row["current_na"]) for _, rows in results.values() for row in rows})
    with open(RECORD, "w") as f:
        f.write("# Linearity record\n\n")
        f.write(f"Written by `make linearity` (jestr/linearity.py) on {datetime.date.today()} from `signoff sim "
                f"{CONFIG} linearity --corner {','.join(CORNERS)} --samples 0`. These figures come from the model "
                "(model/jestr_loop.sv with rtl/jestr_seq.sv), whose parameters the same command takes from block "
                "simulations at each corner, with jestr_preamp, jestr_schmitt and jestr_switches extracted and "
                "jestr_gain and jestr_bias as schematics. Nothing here is judged.\n\n")
        f.write("Each current runs after a reference segment (0.5 nA fine, 2 nA coarse) for a window of 300 us "
                "(or twelve quanta where that is longer), at eight start phases. The count error is what the current's own quantum (its mean reset interval "
                "times the current) costs a 16 us window, as in the ramp rows, against the reference quantum; the "
                "knee is the highest current up to which it stays within 1 count. The window error is the literal "
                "count in the window against its charge over the reference quantum, worst over the phases; "
                "it carries the one-count ambiguity of a window's edges.\n\n")
        if failed:
            f.write("Corners that gave no record: " + "; ".join(failed) + ".\n\n")
        f.write("| corner | knee, fine | knee, coarse |\n|---|---|---|\n")
        for c, (fig, _) in results.items():
            f.write(f"| {c} | {fig['knee_fine_na']:g} nA | {fig['knee_coarse_na']:g} nA |\n")
        for rng in ("fine", "coarse"):
            f.write(f"\n## {rng.capitalize()} range\n\n| current (nA) | "
                    + " | ".join(f"{c} count error / window error" for c in results) + " |\n")
            f.write("|---|" + "---|" * len(results) + "\n")
            for a in currents:
                cells = []
                for c, (fig, _) in results.items():
                    key = f"{a:g}na"
                    cells.append(f"{fig[f'count_error_{rng}_{key}']:.3f} / {fig[f'window_error_{rng}_{key}']:.3f}")
                f.write(f"| {a:g} | " + " | ".join(cells) + " |\n")
    plot(results)


def plot(results) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for ax, rng in zip(axes, ("fine", "coarse")):
        for c, (_, rows) in results.items():
            mine = [r for r in rows if r["range"] == rng and r["phase"] == "0"]
            charge = [float(r["charge_fc"]) for r in mine]
            count = [int(r["count"]) for r in mine]
            ax.loglog(charge, count, "o-", ms=3, label=c)
        ref = 1.32 if rng == "fine" else 5.28
        xs = [min(float(r["charge_fc"]) for _, rows in results.values() for r in rows if r["range"] == rng),
              max(float(r["charge_fc"]) for _, rows in results.values() for r in rows if r["range"] == rng)]
        ax.loglog(xs, [x / ref for x in xs], "k:", lw=1, label=f"charge / {ref} fC")
        ax.set_xlabel("charge in the window (fC)")
        ax.set_ylabel("PULSEs counted")
        ax.set_title(f"{rng} range, model")
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(PLOT, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
