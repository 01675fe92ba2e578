"""Jestr measurements: counts per window, quantum from reset intervals, signed dark rate, interval error."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass

FINE_Q_FC = 1.32  # nominal fine quantum, fC (specification)
COARSE_Q_FC = 5.28  # nominal coarse quantum, fC (specification)


class MeasureError(Exception):
    """A waveform file is missing, garbled or does not hold what the measurement needs."""


def read_wrdata(path: str) -> dict[str, list[float]]:
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file (did the simulation run?)")
    with open(path, encoding="ascii", errors="replace") as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines ({len(lines)}) for a waveform")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line must name the vectors, starting with 'time'")
    cols: dict[str, list[float]] = {n: [] for n in names}
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(names):
            raise MeasureError(f"{path}:{k}: {len(parts)} fields where {len(names)} were named")
        try:
            vals = [float(p) for p in parts]
        except ValueError as e:
            raise MeasureError(f"{path}:{k}: not a number ({e})") from None
        if any(math.isnan(v) or math.isinf(v) for v in vals):
            raise MeasureError(f"{path}:{k}: nan or inf in the waveform")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return cols


def column(data: dict[str, list[float]], *names: str) -> list[float]:
    """The first of `names` present in `data` (ngspice spells vectors in more than one way)."""
    for n in names:
        if n in data:
            return data[n]
    raise MeasureError(f"waveform has none of {', '.join(names)}; it has {', '.join(sorted(data))}")


def rising_edges(t: list[float], v: list[float], low: float, high: float) -> list[float]:
    """Times at which v rises through `high` after having been below `low` (linear interpolation)."""
    if not low < high:
        raise MeasureError("rising_edges: the low threshold must lie below the high one")
    edges = []
    armed = bool(v) and v[0] < low
    for k in range(1, len(v)):
        if v[k - 1] < low or v[k] < low:
            armed = True
        if armed and v[k - 1] < high <= v[k]:
            frac = (high - v[k - 1]) / (v[k] - v[k - 1])
            edges.append(t[k - 1] + frac * (t[k] - t[k - 1]))
            armed = False
    return edges


def falling_edges(t: list[float], v: list[float], low: float, high: float) -> list[float]:
    """Times at which v falls through `low` after having been above `high`."""
    return rising_edges(t, [-x for x in v], -high, -low)


@dataclass
class Excursion:
    start: float  # s, rising through the level
    end: float | None  # s, falling through it again; None if the run ends first
    peak: float  # V


def excursions(t: list[float], v: list[float], level: float, rearm: float) -> list[Excursion]:
    """Each stretch of v above `level`, entered after v was below `rearm`, with its peak. A runt that never
    reaches a logic high still counts once it passes `level`."""
    if not rearm < level:
        raise MeasureError("excursions: the re-arm level must lie below the level")
    found: list[Excursion] = []
    armed = bool(v) and v[0] < rearm
    current: Excursion | None = None
    for k in range(1, len(v)):
        if current is None:
            if v[k] < rearm:
                armed = True
            if armed and v[k - 1] < level <= v[k]:
                frac = (level - v[k - 1]) / (v[k] - v[k - 1])
                current = Excursion(t[k - 1] + frac * (t[k] - t[k - 1]), None, v[k])
                armed = False
        else:
            current.peak = max(current.peak, v[k])
            if v[k] < level <= v[k - 1]:
                frac = (v[k - 1] - level) / (v[k - 1] - v[k])
                current.end = t[k - 1] + frac * (t[k] - t[k - 1])
                found.append(current)
                current = None
                armed = v[k] < rearm
    if current is not None:
        found.append(current)
    return found


@dataclass
class Segment:
    t0: float  # s
    t1: float  # s
    amps: float  # A, the level held in [t0, t1)


def segments(t: list[float], i: list[float], min_len: float, tol: float = 0.02) -> list[Segment]:
    """Intervals at least `min_len` long in which the current holds one level within `tol` of it (relative, or
    of 1 pA absolute for levels near zero)."""
    segs: list[Segment] = []
    start = 0
    for k in range(1, len(t) + 1):
        end_here = k == len(t)
        if not end_here:
            ref = i[start]
            band = max(abs(ref) * tol, 1e-12)
            end_here = abs(i[k] - ref) > band
        if end_here:
            if t[k - 1] - t[start] >= min_len:
                # level: time-weighted mean over the interval
                area = sum((t[j + 1] - t[j]) * (i[j] + i[j + 1]) / 2 for j in range(start, k - 1))
                dur = t[k - 1] - t[start]
                segs.append(Segment(t[start], t[k - 1], area / dur if dur > 0 else i[start]))
            start = k
    return segs


def latency(trips: list[float], pulses: list[float]) -> float:
    """Median delay from each TRIP rise to the first PULSE rise after it."""
    delays = []
    pulses = sorted(pulses)
    for tr in trips:
        later = [p for p in pulses if p >= tr]
        if later:
            delays.append(later[0] - tr)
    if not delays:
        raise MeasureError("no TRIP rise is followed by a PULSE: the channel did not reset")
    delays.sort()
    mid = len(delays) // 2
    return delays[mid] if len(delays) % 2 else 0.5 * (delays[mid - 1] + delays[mid])


def worst_abs(values: list[float]) -> float:
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(values, key=abs)


def pulses_in(pulses: list[float], t0: float, t1: float) -> list[float]:
    return [p for p in pulses if t0 <= p < t1]


def quantum(pulses: list[float], seg: Segment, shift: float = 0.0) -> float:
    """Charge per reset (C): the segment's current times the mean interval between its pulses, from the second
    reset of the segment on."""
    ps = pulses_in(pulses, seg.t0 + shift, seg.t1 + shift)
    if len(ps) < 3:
        raise MeasureError(
            f"segment {seg.t0 * 1e6:.2f}..{seg.t1 * 1e6:.2f} us holds {len(ps)} resets; "
            "the quantum needs at least 3 (two intervals from the second reset on)")
    ps = ps[1:]
    mean_interval = (ps[-1] - ps[0]) / (len(ps) - 1)
    return abs(seg.amps) * mean_interval


def count_error(pulses: list[float], seg: Segment, q: float, shift: float) -> tuple[int, float, float]:
    """(count, expected, |count - expected|) for one step: pulses in the step's window shifted by the latency,
    against the step's charge over the quantum."""
    if q <= 0:
        raise MeasureError("quantum must be positive")
    n = len(pulses_in(pulses, seg.t0 + shift, seg.t1 + shift))
    expected = abs(seg.amps) * (seg.t1 - seg.t0) / q
    return n, expected, abs(n - expected)


def interval_error_pct(pulses: list[float], seg: Segment, q: float, shift: float) -> float:
    """Phase-free interval error of a step: its own quantum (from its intervals) against the reference, in %."""
    return 100.0 * (quantum(pulses, seg, shift) / q - 1.0)


def slope(t: list[float], v: list[float], t0: float, t1: float) -> float:
    """Least-squares slope of v over [t0, t1] (V/s)."""
    pts = [(a, b) for a, b in zip(t, v) if t0 <= a <= t1]
    if len(pts) < 3:
        raise MeasureError(f"fewer than 3 samples in {t0 * 1e6:.2f}..{t1 * 1e6:.2f} us")
    n = len(pts)
    mt = sum(a for a, _ in pts) / n
    mv = sum(b for _, b in pts) / n
    stt = sum((a - mt) ** 2 for a, _ in pts)
    if stt == 0:
        raise MeasureError("no time span to fit a slope over")
    return sum((a - mt) * (b - mv) for a, b in pts) / stt


def mean_over(t: list[float], v: list[float], t0: float, t1: float) -> float:
    pts = [b for a, b in zip(t, v) if t0 <= a <= t1]
    if not pts:
        raise MeasureError(f"no samples in {t0 * 1e6:.3f}..{t1 * 1e6:.3f} us")
    return sum(pts) / len(pts)


def _vdd() -> float:
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def _edges(data, name, vdd):
    return rising_edges(data["time"], column(data, f"v({name})", name), 0.3 * vdd, 0.7 * vdd)


def _trip_pulses(data, vdd):
    return excursions(data["time"], column(data, "v(trip)", "trip"), 0.5 * vdd, 0.25 * vdd)


def _trips(data, vdd):
    # every trip counts, runts too: one that the logic misses still stopped the integration
    return [x.start for x in _trip_pulses(data, vdd)]


def ramp(data: dict[str, list[float]], vdd: float, steps: int, extra: int = 0) -> list[str]:
    """A ramp bench: one quantum segment, then `steps` counted steps, then `extra` further steps whose count
    errors are printed under count_error_<n>na."""
    t = data["time"]
    i = column(data, "i(vsense)", "vsense#branch")
    pulses = _edges(data, "pulse", vdd)
    trips = _trips(data, vdd)
    segs = [s for s in segments(t, i, min_len=5e-6) if abs(s.amps) > 1e-12]
    if len(segs) != 1 + steps + extra:
        raise MeasureError(f"found {len(segs)} constant-current segments, expected {1 + steps + extra}")
    shift = latency(trips, pulses)
    # the quantum and the interval errors from the TRIP edges (asynchronous: PULSE is on the clock's 100 ns grid)
    q = quantum(trips, segs[0])
    out = [f"quantum_fc = {q * 1e15:.4f}", f"latency_ns = {shift * 1e9:.1f}"]
    for s in segs[1:1 + steps]:
        n, exp, err = count_error(pulses, s, q, shift)
        out.append(f"count = {n}")
        out.append(f"count_error = {err:.3f}")
        # the interval error needs two intervals from the step's second reset on; a step with fewer resets
        # prints none (its count_error above still stands)
        if len(pulses_in(trips, s.t0, s.t1)) >= 3:
            out.append(f"rtd_error_pct = {interval_error_pct(trips, s, q, 0.0):.2f}")
    for s in segs[1 + steps:]:
        n, exp, err = count_error(pulses, s, q, shift)
        na = round(abs(s.amps) * 1e9)
        out.append(f"count_{na}na = {n}")
        out.append(f"count_error_{na}na = {err:.3f}")
    return out


def quantum_bench(data: dict[str, list[float]], vdd: float) -> list[str]:
    """One run: a fine segment, then (after a reset through RST_N and a change of RANGE) a coarse segment."""
    t = data["time"]
    i = column(data, "i(vsense)", "vsense#branch")
    pulses = _edges(data, "pulse", vdd)
    trip_pulses = _trip_pulses(data, vdd)
    trips = [x.start for x in trip_pulses]
    segs = [s for s in segments(t, i, min_len=5e-6) if abs(s.amps) > 1e-12]
    if len(segs) != 2:
        raise MeasureError(f"found {len(segs)} constant-current segments, expected 2 (fine, then coarse)")
    latency(trips, pulses)  # fails if no TRIP is followed by a PULSE: the channel did not reset
    out = []
    for name, seg in (("fine", segs[0]), ("coarse", segs[1])):
        q = quantum(trips, seg)  # from the TRIP edges (PULSE is on the clock's grid)
        out.append(f"{name}_fc = {q * 1e15:.4f}")
        if name == "fine":
            out += reset_figures(data, vdd, seg)
    out += trip_shape(trip_pulses, vdd, segs[0].t0, segs[-1].t1)
    return out


def trip_shape(trip_pulses: list[Excursion], vdd: float, t0: float, t1: float) -> list[str]:
    """Each TRIP's peak as a share of VDD and its width at half VDD, for the trips in [t0, t1]."""
    inside = [x for x in trip_pulses if t0 <= x.start < t1]
    if not inside:
        raise MeasureError("no TRIP inside the counted segments")
    out = [f"trip_peak_vdd = {x.peak / vdd:.3f}" for x in inside]
    out += [f"trip_width_ns = {(x.end - x.start) * 1e9:.1f}" for x in inside if x.end is not None]
    return out


def reset_figures(data, vdd: float, seg: Segment) -> list[str]:
    """VCM's worst movement around the trips (vcm_step_mv) and the threshold VCM - VTH (threshold_mv)."""
    t = data["time"]
    vcm = column(data, "v(vcm)", "vcm")
    vth = column(data, "v(vth)", "vth")
    rb = column(data, "v(resetbar)", "resetbar")
    rb_fall = falling_edges(t, rb, 0.3 * vdd, 0.7 * vdd)
    rb_rise = rising_edges(t, rb, 0.3 * vdd, 0.7 * vdd)
    cycles = []
    for f in rb_fall:
        later = [r for r in rb_rise if r > f]
        if later and seg.t0 <= f and later[0] + 500e-9 <= seg.t1:
            cycles.append((f, later[0]))
    if len(cycles) < 2:
        raise MeasureError(f"only {len(cycles)} complete reset cycles inside the segment")
    cycles = cycles[1:]

    # VCM over the 1 us before each cycle against its extremes through the cycle
    step = 0.0
    for f, r in cycles:
        base = mean_over(t, vcm, f - 1.0e-6, f - 0.05e-6)
        vals = [b for a, b in zip(t, vcm) if f <= a <= r + 0.3e-6]
        step = max(step, abs(worst_abs([x - base for x in vals])))
    dv = mean_over(t, vcm, seg.t0, seg.t1) - mean_over(t, vth, seg.t0, seg.t1)
    if dv <= 0:
        raise MeasureError("VCM is not above VTH")
    return [f"vcm_step_mv = {step * 1e3:.3f}", f"threshold_mv = {dv * 1e3:.1f}"]


def three_ways(data: dict[str, list[float]], vdd: float) -> list[str]:
    """Counts of 40 fC delivered three ways in one run (the channel is reset through RST_N between the cases),
    each counted from its start until 5 us after it ends."""
    t = data["time"]
    i = column(data, "i(vsense)", "vsense#branch")
    pulses = _edges(data, "pulse", vdd)
    segs = [s for s in segments(t, i, min_len=5e-6) if abs(s.amps) > 1e-12]
    if len(segs) != 3:
        raise MeasureError(f"found {len(segs)} constant-current segments, expected 3")
    counts = []
    for k, s in enumerate(segs):
        end = s.t1 + 5e-6
        if t[-1] < end or (k + 1 < len(segs) and segs[k + 1].t0 < end):
            raise MeasureError(f"case {k + 1}: less than 5 us follows the input before the next case or the end")
        counts.append(len(pulses_in(pulses, s.t0, end)))
    out = [f"count = {c}" for c in counts]
    for a in range(len(counts)):
        for b in range(a + 1, len(counts)):
            out.append(f"count_spread = {abs(counts[a] - counts[b])}")
    return out


def dark(data: dict[str, list[float]], vdd: float, t0: float, t1: float) -> list[str]:
    """Signed leakage referred to AIN and the dark count rate from the drift of VCM - GOUT over [t0, t1]."""
    t = data["time"]
    if t[-1] < t1:
        raise MeasureError(f"the run ends at {t[-1] * 1e6:.2f} us, before the window's end at {t1 * 1e6:.2f} us")
    gout = column(data, "v(gout)", "gout")
    vcm = column(data, "v(vcm)", "vcm")
    vth = column(data, "v(vth)", "vth")
    if pulses_in(_edges(data, "pulse", vdd), t0, t1):
        raise MeasureError("the channel reset during the dark window")
    sig = [c - g for c, g in zip(vcm, gout)]  # rises in the counting direction
    dv = mean_over(t, vcm, t0, t1) - mean_over(t, vth, t0, t1)
    if dv <= 0:
        raise MeasureError("VCM is not above VTH")
    rate = slope(t, sig, t0, t1) / dv  # quanta per second, positive in the counting direction
    leak_pa = rate * FINE_Q_FC * 1e-15 * 1e12
    return [f"leak_pa = {leak_pa:.4f}", f"rate_khz = {abs(rate) / 1e3:.4f}"]


def vdd_step(data: dict[str, list[float]], vdd: float, t_step: float, t_edge: float) -> list[str]:
    """Signal moved by a supply step, in quanta, and resets with no input."""
    t = data["time"]
    gout = column(data, "v(gout)", "gout")
    vcm = column(data, "v(vcm)", "vcm")
    vth = column(data, "v(vth)", "vth")
    sig = [c - g for c, g in zip(vcm, gout)]
    dv = mean_over(t, vcm, t_step - 3e-6, t_step) - mean_over(t, vth, t_step - 3e-6, t_step)
    before = mean_over(t, sig, t_step - 1e-6, t_step - 0.1e-6)
    k = slope(t, sig, t_step - 4e-6, t_step - 0.1e-6)  # the leakage drift, taken out
    t_after = t_step + t_edge + 3e-6
    after = mean_over(t, sig, t_after, t_after + 0.9e-6) - k * (t_after + 0.45e-6 - (t_step - 0.55e-6))
    false = len(pulses_in(_edges(data, "pulse", vdd), t_step - 4e-6, t[-1] + 1))
    return [f"step_quanta = {abs(after - before) / dv:.4f}", f"false_counts = {false}"]


def range_change(data: dict[str, list[float]], vdd: float) -> list[str]:
    """Count error of each stretch in which one range is applied, bounded by RANGE_Q's edges, RST_N's fall and
    the end of the power-on cycle that follows RST_N's rise; each range's quantum comes from its longest stretch.
    RST_N clears a PULSE still in flight when it falls, so the stretch that ends there counts the charge up to a
    latency before RST_N's fall against the pulses up to the fall."""
    t = data["time"]
    i = column(data, "i(vsense)", "vsense#branch")
    pulses = _edges(data, "pulse", vdd)
    trips = _trips(data, vdd)
    range_q = column(data, "v(range_q)", "range_q")
    rst_n = column(data, "v(rst_n)", "rst_n")
    resetbar = column(data, "v(resetbar)", "resetbar")
    segs = [s for s in segments(t, i, min_len=5e-6) if abs(s.amps) > 1e-12]
    if len(segs) != 1:
        raise MeasureError(f"found {len(segs)} constant-current segments, expected 1")
    seg = segs[0]
    amps = abs(seg.amps)
    shift = latency(trips, pulses)

    rst_fall = [x for x in falling_edges(t, rst_n, 0.3 * vdd, 0.7 * vdd) if seg.t0 < x < seg.t1]
    if len(rst_fall) != 1:
        raise MeasureError(f"{len(rst_fall)} falls of RST_N inside the segment, expected 1")
    rst_rise = [x for x in rising_edges(t, rst_n, 0.3 * vdd, 0.7 * vdd) if x > rst_fall[0]]
    if not rst_rise:
        raise MeasureError("RST_N never rose after its fall")
    restart = [x for x in rising_edges(t, resetbar, 0.3 * vdd, 0.7 * vdd) if x > rst_rise[0]]
    if not restart:
        raise MeasureError("RESETBAR never rose after RST_N: the channel locked up")
    range_edges = [x for x in rising_edges(t, range_q, 0.3 * vdd, 0.7 * vdd)
                   + falling_edges(t, range_q, 0.3 * vdd, 0.7 * vdd) if seg.t0 < x < seg.t1]
    if len(range_edges) < 2:
        raise MeasureError(f"RANGE_Q changed {len(range_edges)} times inside the segment, expected at least 2")
    bounds = sorted([seg.t0, seg.t1, rst_fall[0], restart[0]] + range_edges)
    stretches = [(a, b) for a, b in zip(bounds, bounds[1:]) if (a, b) != (rst_fall[0], restart[0])]
    if len(stretches) != len(bounds) - 2:
        raise MeasureError("RANGE_Q changed between RST_N's fall and the end of the power-on cycle")

    def coarse_at(x):
        return mean_over(t, range_q, x, x + 0.2e-6) > 0.5 * vdd

    quanta = {}
    for a, b in sorted(stretches, key=lambda ab: ab[0] - ab[1]):
        quanta.setdefault(coarse_at(a), quantum(trips, Segment(a, b, amps)))
    if len(quanta) != 2:
        raise MeasureError("the run holds only one range")
    out = [f"fine_fc = {quanta[False] * 1e15:.4f}", f"coarse_fc = {quanta[True] * 1e15:.4f}"]
    for a, b in stretches:
        charged = Segment(a, b - shift if b == rst_fall[0] else b, amps)
        n, _, err = count_error(pulses, charged, quanta[coarse_at(a)], shift)
        out.append(f"count = {n}")
        out.append(f"count_error = {err:.3f}")
    return out


def seq_transistor(data: dict[str, list[float]], vdd: float) -> list[str]:
    """Pulses of the channel with the d_cosim sequencer and of the one with kit cells, over the current segment
    and the 1.2 us after it, in which the charge still in flight when the current stops gives its last reset."""
    t = data["time"]
    i = column(data, "i(vsense)", "vsense#branch")
    segs = [s for s in segments(t, i, min_len=3e-6) if abs(s.amps) > 1e-12]
    if len(segs) != 1:
        raise MeasureError(f"found {len(segs)} constant-current segments, expected 1")
    t0, t1 = segs[0].t0, segs[0].t1 + 1.2e-6
    if t[-1] < t1:
        raise MeasureError("the run ends less than 1.2 us after the segment")
    cosim = len(pulses_in(_edges(data, "pulse", vdd), t0, t1))
    cells = len(pulses_in(_edges(data, "pulse_cells", vdd), t0, t1))
    if cosim == 0:
        raise MeasureError("the d_cosim channel gave no PULSE")
    return [f"count_cosim = {cosim}", f"count_cells = {cells}", f"count_difference = {abs(cosim - cells)}"]


def main(argv: list[str]) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python3 -m jestr.measure", description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["fine_ramp", "coarse_ramp", "quantum", "three_ways", "dark", "vdd_step",
                                       "range_change", "seq_transistor"])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    d = args.dir
    try:
        vdd = _vdd()
        if args.bench == "fine_ramp":
            out = ramp(read_wrdata(os.path.join(d, "wave.txt")), vdd, steps=4)
        elif args.bench == "coarse_ramp":
            out = ramp(read_wrdata(os.path.join(d, "wave.txt")), vdd, steps=4, extra=1)
        elif args.bench == "quantum":
            out = quantum_bench(read_wrdata(os.path.join(d, "wave.txt")), vdd)
        elif args.bench == "three_ways":
            out = three_ways(read_wrdata(os.path.join(d, "wave.txt")), vdd)
        elif args.bench == "dark":
            out = dark(read_wrdata(os.path.join(d, "wave.txt")), vdd, 10e-6, 30e-6)
        elif args.bench == "range_change":
            out = range_change(read_wrdata(os.path.join(d, "wave.txt")), vdd)
        elif args.bench == "seq_transistor":
            out = seq_transistor(read_wrdata(os.path.join(d, "wave.txt")), vdd)
        else:
            out = vdd_step(read_wrdata(os.path.join(d, "wave.txt")), vdd, 15e-6, 1e-6)
    except MeasureError as e:
        print(f"jestr.measure {args.bench}: {e}", file=sys.stderr)
        return 2
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
