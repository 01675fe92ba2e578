"""Plot a channel bench's waveform file (ngspice wrdata, as the channel benches write it) to a PNG.

    python3 -m jestr.plot WAVE.txt OUT.png [--title TEXT]

Panels: the detector current, GOUT against VTH where the file holds them, and PULSE.
"""

from __future__ import annotations

import argparse
import sys

from jestr.measure import MeasureError, column, read_wrdata


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jestr.plot")
    ap.add_argument("wave")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    try:
        d = read_wrdata(a.wave)
        t = [x * 1e6 for x in d["time"]]
        cur = [x * 1e9 for x in column(d, "i(vsense)", "vsense#branch")]
        pulse = column(d, "v(pulse)", "pulse")
    except MeasureError as e:
        print(f"jestr.plot: {e}", file=sys.stderr)
        return 2
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    has_gout = "gout" in d
    n = 3 if has_gout else 2
    fig, ax = plt.subplots(n, 1, sharex=True, figsize=(8, 1.8 * n + 0.6), dpi=80)
    ax[0].plot(t, cur, lw=0.8)
    ax[0].set_ylabel("I det (nA)")
    if has_gout:
        ax[1].plot(t, d["gout"], lw=0.6, label="GOUT")
        if "vth" in d:
            ax[1].plot(t, d["vth"], lw=0.6, ls="--", label="VTH")
        ax[1].set_ylabel("V")
        ax[1].legend(loc="upper right", fontsize=7)
    ax[-1].plot(t, pulse, lw=0.6)
    ax[-1].set_ylabel("PULSE (V)")
    ax[-1].set_xlabel("time (us)")
    if a.title:
        ax[0].set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
