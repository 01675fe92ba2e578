"""Plot one reset cycle of a quantum bench waveform (TRIP, RESETBAR, RESET, PULSE and GOUT against VTH) to a PNG.

    python3 -m jestr.cycle_plot WAVE.txt OUT.png --trip N [--title TEXT]
"""

from __future__ import annotations

import argparse
import sys

from jestr.measure import MeasureError, column, excursions, read_wrdata


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jestr.cycle_plot")
    ap.add_argument("wave")
    ap.add_argument("png")
    ap.add_argument("--trip", type=int, default=3, help="which TRIP to centre on, from 1")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    try:
        d = read_wrdata(a.wave)
        t = d["time"]
        trips = excursions(t, column(d, "trip", "v(trip)"), 0.5 * a.vdd, 0.25 * a.vdd)
        if len(trips) < a.trip or a.trip < 1:
            raise MeasureError(f"the waveform holds {len(trips)} trips, not trip {a.trip}")
        t0 = trips[a.trip - 1].start - 0.2e-6
        t1 = t0 + 1.2e-6
        keep = [k for k, x in enumerate(t) if t0 <= x <= t1]
        if len(keep) < 10:
            raise MeasureError("too few samples in the cycle's window")
        x = [(t[k] - trips[a.trip - 1].start) * 1e9 for k in keep]
        series = {n: [column(d, n, f"v({n})")[k] for k in keep] for n in ("trip", "resetbar", "reset", "gout", "vth")}
        series["pulse"] = [column(d, "v(pulse)", "pulse")[k] for k in keep]
    except MeasureError as e:
        print(f"jestr.cycle_plot: {e}", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(5, 1, sharex=True, figsize=(7, 6), dpi=80)
    ax[0].plot(x, series["gout"], lw=0.8, label="GOUT")
    ax[0].plot(x, series["vth"], lw=0.8, ls="--", label="VTH")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="lower right", fontsize=7)
    for k, n in enumerate(("trip", "resetbar", "reset", "pulse"), start=1):
        ax[k].plot(x, series[n], lw=0.8)
        ax[k].set_ylabel(n.upper() + " (V)", fontsize=8)
    ax[-1].set_xlabel("time from TRIP's rise (ns)")
    if a.title:
        ax[0].set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
