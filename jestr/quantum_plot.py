"""Plot the fine and coarse quantum at the crossings (doc/crossings.md), the locked corners and the mismatch
samples (a signoff values.csv) to a PNG.

    python3 -m jestr.quantum_plot VALUES.csv OUT.png [--crossings doc/crossings.md]
"""

from __future__ import annotations

import argparse
import csv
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


def row_values(path: str, row: str) -> dict[str, list[float]]:
    """{where: [values]} of one row of a signoff values.csv."""
    out: dict[str, list[float]] = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            if r["row"] == row:
                out.setdefault(r["where"], []).append(float(r["value"]))
    if not out:
        raise PlotError(f"{path}: no values of row {row}")
    return out


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jestr.quantum_plot")
    ap.add_argument("values")
    ap.add_argument("png")
    ap.add_argument("--crossings", default="doc/crossings.md")
    a = ap.parse_args(argv)
    try:
        cross = crossing_quanta(a.crossings)
        corners = {"fine": row_values(a.values, "quantum_fine"), "coarse": row_values(a.values, "quantum_coarse")}
        samples = {"fine": row_values(a.values, "quantum_fine_mismatch"),
                   "coarse": row_values(a.values, "quantum_coarse_mismatch")}
    except (OSError, PlotError, KeyError) as e:
        print(f"jestr.quantum_plot: {e}", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = sorted(cross)
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80)
    for ax, rng, nominal, k in zip(axes, ("fine", "coarse"), (FINE_Q_FC, COARSE_Q_FC), (0, 1)):
        ax.axhspan(0.85 * nominal, 1.15 * nominal, color="0.9", label="within 15%")
        ax.axhline(nominal, color="0.5", lw=0.8)
        ax.plot(range(len(names)), [cross[n][k] for n in names], "o", ms=4, label="crossings")
        base = len(names) + 1
        for j, (where, vals) in enumerate(sorted(corners[rng].items())):
            ax.plot([base + j], vals[:1], "s", ms=5, color="C1", label="corners" if j == 0 else None)
        pos = base + len(corners[rng]) + 1
        for where, vals in samples[rng].items():
            ax.plot([pos] * len(vals), vals, "_", ms=8, color="C2", label=f"mismatch, {where}")
        ax.set_xticks(list(range(len(names))) + [base + j for j in range(len(corners[rng]))] + [pos])
        ax.set_xticklabels(names + sorted(corners[rng]) + ["30 seeds"], rotation=90, fontsize=6)
        ax.set_ylabel(f"{rng} quantum (fC)")
        ax.legend(fontsize=6, loc="upper left")
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
