"""Plot the fine and coarse quantum at the crossings (doc/crossings.md), the locked corners and the mismatch
samples (the quantum bench's run folders of a signoff run) to a PNG.

    python3 -m jestr.quantum_plot build/signoff/jestr/spec/quantum OUT.png [--crossings doc/crossings.md]
"""

from __future__ import annotations

import argparse
import os
import re
import sys

from jestr.measure import COARSE_Q_FC, FINE_Q_FC


class PlotError(Exception):
    pass


def crossing_quanta(path: str) -> dict[str, tuple[float, float]]:
    """{crossing: (fine_fc, coarse_fc)} from the quantum rows of the crossings record."""
    out = {}
    for line in open(path).read().splitlines():
        m = re.match(r"\| quantum \| (\S+) \| (.*) \|$", line)
        if not m:
            continue
        fine = re.search(r"fine_fc=([0-9.]+)", m.group(2))
        coarse = re.search(r"coarse_fc=([0-9.]+)", m.group(2))
        if not fine or not coarse:
            raise PlotError(f"{path}: the quantum row of {m.group(1)} holds no fine_fc and coarse_fc")
        out[m.group(1)] = (float(fine.group(1)), float(coarse.group(1)))
    if not out:
        raise PlotError(f"{path}: no quantum rows")
    return out


def run_quanta(folder: str) -> dict[str, tuple[float, float]]:
    """{run: (fine_fc, coarse_fc)} from the post.log of each run folder of the quantum bench."""
    out = {}
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such folder")
    for run in sorted(os.listdir(folder)):
        log = os.path.join(folder, run, "post.log")
        if not os.path.isfile(log):
            raise PlotError(f"{log}: no such file")
        text = open(log).read()
        fine = re.search(r"^fine_fc = ([0-9.]+)$", text, re.M)
        coarse = re.search(r"^coarse_fc = ([0-9.]+)$", text, re.M)
        if not fine or not coarse:
            raise PlotError(f"{log}: no fine_fc and coarse_fc")
        out[run] = (float(fine.group(1)), float(coarse.group(1)))
    if not out:
        raise PlotError(f"{folder}: no runs")
    return out


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jestr.quantum_plot")
    ap.add_argument("runs", help="the quantum bench's folder of a signoff run (one folder for each corner and sample)")
    ap.add_argument("png")
    ap.add_argument("--crossings", default="doc/crossings.md")
    a = ap.parse_args(argv)
    try:
        cross = crossing_quanta(a.crossings)
        runs = run_quanta(a.runs)
    except (OSError, PlotError) as e:
        print(f"jestr.quantum_plot: {e}", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = sorted(cross)
    corners = [r for r in ("tt", "slow_cold", "fast_hot") if r in runs]
    samples = [r for r in runs if "_sample_" in r]
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=80)
    for ax, rng, nominal, k in zip(axes, ("fine", "coarse"), (FINE_Q_FC, COARSE_Q_FC), (0, 1)):
        ax.axhspan(0.85 * nominal, 1.15 * nominal, color="0.9", label="within 15%")
        ax.axhline(nominal, color="0.5", lw=0.8)
        ax.plot(range(len(names)), [cross[n][k] for n in names], "o", ms=4, label="crossings")
        base = len(names) + 1
        ax.plot([base + j for j in range(len(corners))], [runs[c][k] for c in corners], "s", ms=5, color="C1",
                label="corners")
        pos = base + len(corners) + 1
        ax.plot([pos] * len(samples), [runs[r][k] for r in samples], "_", ms=8, color="C2",
                label=f"{len(samples)} mismatch samples, tt")
        ax.set_xticks(list(range(len(names))) + [base + j for j in range(len(corners))] + [pos])
        ax.set_xticklabels(names + corners + ["mismatch"], rotation=90, fontsize=6)
        ax.set_ylabel(f"{rng} quantum (fC)")
        ax.legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
