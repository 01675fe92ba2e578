"""Plot a channel bench's waveform file (ngspice wrdata, as the channel benches write it) to a PNG.

    python3 -m jestr.plot WAVE.txt OUT.png [--title TEXT] [--cycle N]

Panels: the detector current, GOUT against VTH where the file holds them, and PULSE; with --cycle, the 1.2 us
around the Nth TRIP: GOUT against VTH, TRIP, RESETBAR, RESET and PULSE.
"""

from __future__ import annotations

import argparse
import sys

from jestr.measure import MeasureError, column, excursions, read_wrdata


def whole_run(d):
    """(x in us, [(label, series, ...)]) for the whole run."""
    t = [x * 1e6 for x in d["time"]]
    panels = [("I det (nA)", [("", [x * 1e9 for x in column(d, "i(vsense)", "vsense#branch")], "-")])]
    if "gout" in d:
        panels.append(("V", [("GOUT", d["gout"], "-")] + ([("VTH", d["vth"], "--")] if "vth" in d else [])))
    panels.append(("PULSE (V)", [("", column(d, "v(pulse)", "pulse"), "-")]))
    return t, "time (us)", panels


def one_cycle(d, n, vdd):
    """(x in ns from the Nth TRIP's rise, panels) for the 1.2 us around it."""
    t = d["time"]
    trips = excursions(t, column(d, "trip", "v(trip)"), 0.5 * vdd, 0.25 * vdd)
    if not 1 <= n <= len(trips):
        raise MeasureError(f"the waveform holds {len(trips)} trips, not trip {n}")
    t0 = trips[n - 1].start
    keep = [k for k, x in enumerate(t) if t0 - 0.2e-6 <= x <= t0 + 1.0e-6]
    if len(keep) < 10:
        raise MeasureError("too few samples in the cycle's window")

    def cut(*names):
        v = column(d, *names)
        return [v[k] for k in keep]

    panels = [("V", [("GOUT", cut("gout", "v(gout)"), "-"), ("VTH", cut("vth", "v(vth)"), "--")])]
    for name in ("trip", "resetbar", "reset", "pulse"):
        panels.append((f"{name.upper()} (V)", [("", cut(name, f"v({name})"), "-")]))
    return [(t[k] - t0) * 1e9 for k in keep], "time from TRIP's rise (ns)", panels


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jestr.plot")
    ap.add_argument("wave")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    ap.add_argument("--cycle", type=int, default=0, help="plot the reset cycle of this TRIP, from 1")
    ap.add_argument("--vdd", type=float, default=1.8)
    a = ap.parse_args(argv)
    try:
        d = read_wrdata(a.wave)
        x, xlabel, panels = one_cycle(d, a.cycle, a.vdd) if a.cycle else whole_run(d)
    except MeasureError as e:
        print(f"jestr.plot: {e}", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(len(panels), 1, sharex=True, figsize=(8, 1.3 * len(panels) + 1.0), dpi=80)
    for axis, (ylabel, lines) in zip(ax, panels):
        for label, series, style in lines:
            axis.plot(x, series, lw=0.7, ls=style, label=label or None)
        axis.set_ylabel(ylabel, fontsize=8)
        if any(label for label, _, _ in lines):
            axis.legend(loc="upper right", fontsize=7)
    ax[-1].set_xlabel(xlabel)
    if a.title:
        ax[0].set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
