"""The loop's real-number model: its parameters from block simulations, and its counts against the transistors'."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys

from jestr import measure
from jestr.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
MODEL = os.path.join(ROOT, "model")
CHANNEL_SOURCES = [os.path.join(MODEL, f) for f in ("jestr_loop.sv", "jestr_model_channel.sv", "jestr_ramp_tb.sv")]
CHANNEL_SOURCES.append(os.path.join(ROOT, "rtl", "jestr_seq.sv"))
RESET_SOURCES = [os.path.join(MODEL, f) for f in ("jestr_loop.sv", "jestr_reset_tb.sv")]
C_PIX = 0.5e-12  # the detector's capacitance in every bench
FINE_AMPS = 0.5e-9  # the currents of the gain and reset decks, as in the quantum bench
COARSE_AMPS = 2e-9
RESET_STEP = 50e-9  # the reset deck's GOUT is compared every 50 ns after a restore


class ModelError(Exception):
    """A block simulation, the model or the transistor run failed, or gave no figure."""


# waveforms

def crossing(t: list[float], v: list[float], level: float, t0: float, rising: bool) -> float:
    """The first time at or after t0 at which v crosses `level` in the given direction (linear interpolation)."""
    for k in range(1, len(t)):
        if t[k] < t0:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
    raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:.4g} after {t0 * 1e6:.3f} us")


def line_fit(t: list[float], v: list[float], t0: float, t1: float) -> tuple[float, float]:
    """Least-squares line v = a + b t over [t0, t1]: (a, b)."""
    b = measure.slope(t, v, t0, t1)
    pts = [(x, y) for x, y in zip(t, v) if t0 <= x <= t1]
    mt = sum(x for x, _ in pts) / len(pts)
    mv = sum(y for _, y in pts) / len(pts)
    return mv - b * mt, b


# block figures

def gain_figures(data: dict[str, list[float]], amps: float, t_step: float, c_pix: float = C_PIX) -> dict[str, float]:
    """A1 and A2 from a current step into the front in integration: Cf1 (amps over AOUT's slope), A2's charge gain
    (GOUT's slope over AOUT's), A1's lag (AOUT's ramp line against its level before the step), A2's lead (GOUT's
    line ahead of AOUT's), and AIN's own capacitance (the input node's charge on a ramp over AIN's drop, less PIX)."""
    t = data["time"]
    aout = measure.column(data, "aout", "v(xfront.aout)")
    gout = measure.column(data, "gout", "v(xfront.gout)")
    ain = measure.column(data, "ain", "v(xfront.ain)")
    if amps <= 0:
        raise MeasureError("the step's current must be positive")
    end = t[-1]
    t_fit0, t_fit1 = t_step + 1.2e-6, t_step + 2.1e-6
    if end < t_fit1:
        raise MeasureError(f"the run ends at {end * 1e6:.2f} us, before the fit window's end")
    aout0 = measure.mean_over(t, aout, t_step - 0.5e-6, t_step - 0.01e-6)
    gout0 = measure.mean_over(t, gout, t_step - 0.5e-6, t_step - 0.01e-6)
    ain0 = measure.mean_over(t, ain, t_step - 0.5e-6, t_step - 0.01e-6)
    a_a, b_a = line_fit(t, aout, t_fit0, t_fit1)
    a_g, b_g = line_fit(t, gout, t_fit0, t_fit1)
    if b_a <= 0 or b_g >= 0:
        raise MeasureError(f"AOUT must rise and GOUT fall on the step (slopes {b_a:.4g}, {b_g:.4g} V/s)")
    t_aout = (aout0 - a_a) / b_a  # where AOUT's ramp line leaves its level before the step
    t_gout = (gout0 - a_g) / b_g
    lag = t_aout - t_step
    ain_drop = ain0 - measure.mean_over(t, ain, t_fit1 - 0.3e-6, t_fit1)
    if lag <= 0 or ain_drop <= 0:
        raise MeasureError(f"AOUT must lag the charge and AIN fall under it (lag {lag * 1e9:.1f} ns, "
                           f"drop {ain_drop * 1e3:.4f} mV)")
    c_in = amps * lag / ain_drop
    return {"cf1": amps / b_a, "a2_gain": -b_g / b_a, "tau_a1": lag, "lead_a2": t_aout - t_gout,
            "c_ain": c_in - c_pix, "v_rest": gout0}


def restored_profile(data: dict[str, list[float]], vdd: float, step: float, phase: float) -> list[float]:
    """GOUT every `step` after RESETBAR's last rise, up to `phase` (linear interpolation)."""
    t = data["time"]
    gout = measure.column(data, "gout", "v(xfront.gout)")
    resetbar = measure.column(data, "resetbar", "v(resetbar)")
    rises = measure.rising_edges(t, resetbar, 0.3 * vdd, 0.7 * vdd)
    if not rises:
        raise MeasureError("RESETBAR never rose")
    times = [rises[-1] + k * step for k in range(1, int(round(phase / step)) + 1)]
    if t[-1] < times[-1]:
        raise MeasureError(f"the run ends before {phase * 1e6:.2f} us after RESETBAR's last rise")
    out, j = [], 0
    for x in times:
        while t[j + 1] < x:
            j += 1
        out.append(gout[j] + (gout[j + 1] - gout[j]) * (x - t[j]) / (t[j + 1] - t[j]))
    return out


def trip_phase(data: dict[str, list[float]], vdd: float, level: float) -> float:
    """Time from RESETBAR's last rise to GOUT's first fall through `level` after it."""
    t = data["time"]
    resetbar = measure.column(data, "resetbar", "v(resetbar)")
    rises = measure.rising_edges(t, resetbar, 0.3 * vdd, 0.7 * vdd)
    if not rises:
        raise MeasureError("RESETBAR never rose")
    return crossing(t, measure.column(data, "gout", "v(xfront.gout)"), level, rises[-1], rising=False) - rises[-1]


def settle_period(run, period: float, after: float, name: str, attempts: int = 10):
    """The period at which the reset deck's cycle ends `after` its threshold crossing, within 10 ns.

    run(period) gives (data, crossing), the crossing's time after the last restore, or raises MeasureError when
    the last cycle misses the threshold. At the settled period GOUT reaches the threshold a comparator delay
    before the next cycle, a margin that GOUT's few mV from cycle to cycle can take: a period whose cycle misses
    is too short and is lengthened by 10 ns, and a period that settles at or below one that missed has bracketed
    the settled one. Returns (period, data, crossing)."""
    too_short = 0.0
    for _ in range(attempts):
        try:
            data, crossing_at = run(period)
        except MeasureError:
            too_short = max(too_short, period)
            period += 10e-9
            continue
        settled = crossing_at + after
        if abs(settled - period) < 10e-9 or settled <= too_short:
            return period, data, crossing_at
        period = settled
    raise ModelError(f"the {name} reset deck's period does not settle ({period * 1e6:.3f} us last)")


def tail_fit(phases: list[float], residual: list[float]) -> tuple[float, float, float, float]:
    """residual ~ c0 + c1 exp(-phase / tau), least squares, tau from 20 ns to 1 us: (c0, c1, tau, rms)."""
    if len(phases) != len(residual) or len(phases) < 4:
        raise MeasureError("the tail fit needs at least four points, one residual each")
    best = None
    for k in range(86):
        tau = 20e-9 * 10 ** (k / 50)
        e = [math.exp(-x / tau) for x in phases]
        n = len(e)
        se, see = sum(e), sum(x * x for x in e)
        sr, ser = sum(residual), sum(a * b for a, b in zip(e, residual))
        det = n * see - se * se
        if det <= 0:
            continue
        c1 = (n * ser - se * sr) / det
        c0 = (sr - c1 * se) / n
        rms = math.sqrt(sum((r - c0 - c1 * x) ** 2 for r, x in zip(residual, e)) / n)
        if best is None or rms < best[3]:
            best = (c0, c1, tau, rms)
    if best is None:
        raise MeasureError("no tail fits")
    return best


def comparator_figures(data: dict[str, list[float]], vdd: float) -> dict[str, float]:
    """From a slow fall of VIN through VTH and three faster ones: the static threshold, VIN less VTH at it (the
    offset), the delay at each fall's slope from VIN crossing the threshold to TRIP at VDD/2, and the release from
    VIN rising back through the threshold to TRIP falling (the slowest of the four)."""
    t = data["time"]
    vin = measure.column(data, "vin", "v(vin)")
    vth = measure.column(data, "vth", "v(vth)")
    trip = measure.column(data, "trip", "v(trip)")
    rises = measure.rising_edges(t, trip, 0.3 * vdd, 0.5 * vdd)
    if len(rises) != 4:
        raise MeasureError(f"TRIP rose {len(rises)} times, expected 4 (one slow fall, three timed ones)")
    falls = [crossing(t, trip, 0.5 * vdd, r, rising=False) for r in rises]

    def at(v, x):
        k = min(range(len(t)), key=lambda j: abs(t[j] - x))
        return v[k]

    def vin_slope(r):
        return -measure.slope(t, vin, r - 0.15e-6, r - 0.01e-6)

    slopes = [vin_slope(r) for r in rises]
    if any(s <= 0 for s in slopes):
        raise MeasureError("VIN must fall into each trip")
    if not slopes[0] < slopes[1] < slopes[2] < slopes[3]:
        raise MeasureError("the falls must come slowest first")
    # the slow fall's own delay, taken as the first timed fall's, is added back to its level
    over = [at(vin, r) - at(vth, r) for r in rises]
    d1 = (over[0] - over[1]) / (slopes[1] - slopes[0]) if slopes[1] > slopes[0] else 0.0
    offset = over[0] + slopes[0] * d1
    delays, releases = [], []
    for r, f in zip(rises, falls):
        level = [a + offset for a in vth]
        diff = [a - b for a, b in zip(vin, level)]
        t_cross = crossing(t, diff, 0.0, r - 2e-6, rising=False)
        if t_cross > r:
            raise MeasureError("TRIP rose before VIN reached the threshold")
        delays.append(r - t_cross)
        releases.append(f - crossing(t, diff, 0.0, r, rising=True))
    out = {"v_trip": at(vth, rises[0]) + offset, "offset": offset, "vth": at(vth, rises[0]),
           "release": max(releases)}
    try:
        out["vcm"] = at(measure.column(data, "vcm", "v(vcm)"), rises[0])
    except MeasureError:
        pass
    for k in range(3):
        out[f"slope_{k + 1}"] = slopes[k + 1]
        out[f"delay_{k + 1}"] = delays[k + 1]
    return out


def leak_current(data: dict[str, list[float]], gain: float, t0: float, t1: float) -> float:
    """Net current into AIN in the counting direction, from GOUT's drift over [t0, t1] and the charge gain (V/C)."""
    if gain <= 0:
        raise MeasureError("the charge gain must be positive")
    t = data["time"]
    if t[-1] < t1:
        raise MeasureError(f"the run ends at {t[-1] * 1e6:.2f} us, before the window's end")
    gout = measure.column(data, "gout", "v(xfront.gout)")
    return -measure.slope(t, gout, t0, t1) / gain


def switch_delays(data: dict[str, list[float]], vdd: float) -> dict[str, float]:
    """Each switch's opening and closing after its control's edge: a transmission gate is closed once either gate is
    past VDD/2, and open once both are."""
    t = data["time"]
    half = 0.5 * vdd

    def col(n):
        return measure.column(data, n)

    rb, rs = col("resetbar"), col("reset")
    rb_fall = crossing(t, rb, half, 0.0, rising=False)
    rb_rise = crossing(t, rb, half, rb_fall, rising=True)
    rs_rise = crossing(t, rs, half, 0.0, rising=True)
    rs_fall = crossing(t, rs, half, rs_rise, rising=False)

    def edge(name_n, name_p, t0, closing):
        # the NMOS gate rises and the PMOS gate falls as the gate closes
        tn = crossing(t, col(name_n), half, t0, rising=closing)
        tp = crossing(t, col(name_p), half, t0, rising=not closing)
        return min(tn, tp) if closing else max(tn, tp)

    out = {
        "iso_open": edge("iso_n", "iso_p", rb_fall, closing=False) - rb_fall,
        "iso_close": edge("iso_n", "iso_p", rb_rise, closing=True) - rb_rise,
        "rst2_close": edge("rst2_n", "rst2_p", rb_fall, closing=True) - rb_fall,
        "rst2_open": edge("rst2_n", "rst2_p", rb_rise, closing=False) - rb_rise,
        "rst1_close": edge("rst1_n", "rst1_p", rs_rise, closing=True) - rs_rise,
        "rst1_open": edge("rst1_n", "rst1_p", rs_fall, closing=False) - rs_fall,
    }
    if any(v < 0 or v > 50e-9 for v in out.values()):
        raise MeasureError(f"a switch delay outside 0..50 ns: {out}")
    return out


# decks

def expand(text: str) -> str:
    """The deck with $ROOT and $PDK_ROOT set and the project's own .include files inlined (they name $ROOT too)."""
    pdk = os.environ.get("PDK_ROOT", "")
    out = []
    for line in text.splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.I)
        if m:
            path = os.path.join(ROOT, m.group(1))
            if not os.path.isfile(path):
                raise ModelError(f"{path}: included file not found")
            out.append(expand(open(path).read()))
            continue
        out.append(line.replace("$ROOT", ROOT).replace("$PDK_ROOT", pdk))
    return "\n".join(out)


def deck(source: str, params: dict[str, float], header: str, netlist: str) -> str:
    """A block deck with the kit's header, the cells' netlist and the given .params after its title line."""
    lines = open(source).read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError(f"{source}: a deck starts with its title line")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".param {k} = {v}" for k, v in params.items()]
    return "\n".join(head) + "\n" + expand("\n".join(lines[1:])) + "\n"


def simulate(name: str, text: str, workdir: str, output: str) -> dict[str, list[float]]:
    """Run one deck in ngspice and read what it wrote; any failure is an error."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(text)
    out = os.path.join(workdir, output)
    if os.path.exists(out):
        os.remove(out)
    log = os.path.join(workdir, f"{name}.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise ModelError(f"ngspice failed on {name} (exit {r.returncode}), see {log}")
    text_log = open(log, errors="replace").read()
    if re.search(r"^\s*error\b|fatal", text_log, re.M | re.I):
        raise ModelError(f"ngspice reported an error on {name}, see {log}")
    return measure.read_wrdata(out)


# stimulus

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(token: str, params: dict[str, float]) -> float:
    """A SPICE number with its suffix, or a {name} of params."""
    m = re.fullmatch(r"\{(\w+)\}", token)
    if m:
        if m.group(1) not in params:
            raise ModelError(f"unknown parameter in {token}")
        return params[m.group(1)]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", token.lower())
    if not m:
        raise ModelError(f"not a SPICE number: {token}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def pwl_source(deck_text: str, name: str, params: dict[str, float]) -> list[tuple[float, float]]:
    """The PWL points of source `name` in a deck (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", deck_text)
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", joined, re.M | re.I)
    if not m:
        raise ModelError(f"no PWL source {name} in the deck")
    vals = [number(x, params) for x in m.group(1).split()]
    if len(vals) % 2 or len(vals) < 2:
        raise ModelError(f"PWL of {name} has an odd number of values")
    pts = list(zip(vals[0::2], vals[1::2]))
    if any(b[0] < a[0] for a, b in zip(pts, pts[1:])):
        raise ModelError(f"PWL of {name}: time runs backwards")
    return pts


def steps(points: list[tuple[float, float]], edge: float = 2e-9) -> list[tuple[float, float]]:
    """A PWL of holds and short edges as steps: (time, level from then on), each edge at its middle."""
    out = [(0.0, points[0][1])]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 == v0:
            continue
        if t1 - t0 > edge:
            raise ModelError(f"a ramp of {(t1 - t0) * 1e9:.1f} ns at {t0 * 1e6:.3f} us is no step")
        out.append((0.5 * (t0 + t1), v1))
    return out


# model

def model_args(p: dict[str, float]) -> list[str]:
    return [f"+{k}={v:.9e}" for k, v in p.items()]


def compile_model(workdir: str, sources: list[str] = CHANNEL_SOURCES, name: str = "model") -> str:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} not found")
    vvp = os.path.join(workdir, f"{name}.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelError("iverilog failed on the model:\n" + r.stdout + r.stderr)
    return vvp


def run_model(vvp: str, params: dict[str, float], stimulus: list[tuple[float, float, int]], workdir: str,
              tag: str, t_end: float, t_rst_n: float, vdd: float) -> dict[str, list[float]]:
    """The model channel on a stimulus of (time, current, range) steps; returns its events as a waveform."""
    stim = os.path.join(workdir, f"{tag}.stim")
    with open(stim, "w") as f:
        for t, amps, rng in stimulus:
            f.write(f"{t:.12e} {amps:.6e} {rng}\n")
    wave = os.path.join(workdir, f"{tag}.txt")
    r = subprocess.run(["vvp", "-n", vvp, f"+stimulus={stim}", f"+wave={wave}", f"+t_end={t_end:.9e}",
                        f"+t_rst_n={t_rst_n:.9e}", f"+vdd={vdd}"] + model_args(params),
                       capture_output=True, text=True, cwd=workdir)
    if r.returncode != 0 or "$finish called" not in r.stdout + r.stderr:
        raise ModelError(f"the model did not finish on {tag}:\n" + r.stdout + r.stderr)
    return measure.read_wrdata(wave)


def model_reset_profile(vvp: str, params: dict[str, float], rng: str, amps: float, period: float, phase: float,
                        workdir: str) -> list[float]:
    """GOUT of the loop alone every RESET_STEP after the last restore of the reset deck's cycles."""
    args = ["vvp", "-n", vvp, f"+amps={amps:.6e}", f"+period={period:.6e}", f"+phase={phase:.6e}",
            f"+step={RESET_STEP:.6e}", "+cycles=5"] + model_args(params) + (["+coarse"] if rng == "coarse" else [])
    r = subprocess.run(args, capture_output=True, text=True, cwd=workdir)
    values = [float(v) for v in re.findall(r"^gout \S+ = (\S+)$", r.stdout, re.M)]
    if r.returncode != 0 or len(values) != int(round(phase / RESET_STEP)):
        raise ModelError("the loop's reset bench did not finish:\n" + r.stdout + r.stderr)
    return values


# the command

def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise ModelError(f"{name} is not set")
    return v


def parameters(workdir: str, header: str, netlist: str, vdd: float) -> dict[str, float]:
    """The model's parameters from the block decks at this corner."""
    p: dict[str, float] = {"c_pix": C_PIX}
    for rng, amps in (("fine", FINE_AMPS), ("coarse", COARSE_AMPS)):
        coarse = 1 if rng == "coarse" else 0
        g = gain_figures(simulate(f"gain_{rng}", deck(os.path.join(DECKS, "gain.sp"), {"coarse": coarse}, header,
                                                         netlist), workdir, "gain.txt"), amps, 4.0005e-6)
        p[f"cf1_{rng}"] = g["cf1"]
        p[f"a2_gain_{rng}"] = g["a2_gain"]
        p[f"tau_a1_{rng}"] = g["tau_a1"]
        p[f"lead_a2_{rng}"] = g["lead_a2"]
        if rng == "fine":
            p["c_ain"] = g["c_ain"]
        p[f"v_rest_{rng}"] = g["v_rest"]
    c = comparator_figures(simulate("comparator", deck(os.path.join(DECKS, "comparator.sp"), {}, header, netlist),
                                    workdir, "comparator.txt"), vdd)
    p["v_trip"] = c["v_trip"]
    for k in (1, 2, 3):
        p[f"slope_{k}"] = c[f"slope_{k}"]
        p[f"delay_{k}"] = c[f"delay_{k}"]
    p["release_delay"] = c["release"]
    p["i_leak"] = leak_current(simulate("leak", deck(os.path.join(DECKS, "leak.sp"), {}, header, netlist), workdir,
                                        "leak.txt"), p["a2_gain_fine"] / p["cf1_fine"], 5e-6, 25e-6)
    p.update(switch_delays(simulate("switches", deck(os.path.join(DECKS, "switches.sp"), {}, header, netlist),
                                    workdir, "switches.txt"), vdd))

    # the reset level and A1's reset tail: the loop's own GOUT under the reset deck's cycles is set against the
    # transistors'. Both enter GOUT as sums, so one fit is exact, and a second run shows it.
    # Each cycle ends as a trip would end it: RESETBAR falls a comparator delay after GOUT reaches the threshold,
    # since the charge on Cf1 at the reset sets A1's reset tail. The period is found by repeating the deck until
    # it holds within 10 ns. GOUT is compared from the restore to that crossing, and the fit is pinned there.
    vvp = compile_model(workdir, RESET_SOURCES, "reset_model")
    for rng, amps in (("fine", FINE_AMPS), ("coarse", COARSE_AMPS)):
        p[f"v_start_{rng}"], p[f"tail_{rng}"], p[f"tau_tail_{rng}"] = p[f"v_rest_{rng}"], 0.0, 1e-6

        def reset_run(period):
            params = {"coarse": 1 if rng == "coarse" else 0, "amps": amps, "period": period}
            data = simulate(f"reset_{rng}", deck(os.path.join(DECKS, "reset.sp"), params, header, netlist),
                            workdir, "reset.txt")
            return data, trip_phase(data, vdd, p["v_trip"])

        period, data, crossing_at = settle_period(reset_run, 1.3 * quantum_of(p, rng) / amps + 0.55e-6,
                                                  p["delay_2"] + 0.55e-6, rng)
        phase = RESET_STEP * math.floor(crossing_at / RESET_STEP)
        if phase < 4 * RESET_STEP:
            raise ModelError(f"the {rng} reset deck's GOUT reaches the threshold {crossing_at * 1e6:.2f} us after "
                             "the restore")
        phases = [k * RESET_STEP for k in range(1, int(round(phase / RESET_STEP)) + 1)]
        level = restored_profile(data, vdd, RESET_STEP, phase)
        before = model_reset_profile(vvp, p, rng, amps, period, phase, workdir)
        residual = [a - b for a, b in zip(level, before)]
        c0, c1, tau, rms = tail_fit(phases, residual)
        c0 = residual[-1] - c1 * math.exp(-phases[-1] / tau)
        p[f"v_start_{rng}"] += c0
        p[f"tail_{rng}"] = c1
        p[f"tau_tail_{rng}"] = tau
        after = model_reset_profile(vvp, p, rng, amps, period, phase, workdir)
        left = math.sqrt(sum((a - b) ** 2 for a, b in zip(level, after)) / len(level))
        if abs(level[-1] - after[-1]) > 1e-5:
            raise ModelError(f"the {rng} reset fit does not close at the threshold: "
                             f"{(level[-1] - after[-1]) * 1e3:.3f} mV left")
        p[f"reset_rms_{rng}"] = left
    return p


# printed names and units of the parameters
UNITS = {"c_pix": ("ff", 1e15), "c_ain": ("ff", 1e15), "cf1": ("ff", 1e15), "a2_gain": ("", 1.0),
         "tau_a1": ("ns", 1e9), "lead_a2": ("ns", 1e9), "v_rest": ("v", 1.0),
         "v_start": ("v", 1.0), "tail": ("mv", 1e3), "tau_tail": ("ns", 1e9), "reset_rms": ("mv", 1e3),
         "v_trip": ("v", 1.0),
         "slope": ("v_per_us", 1e-6), "delay": ("ns", 1e9), "release_delay": ("ns", 1e9), "i_leak": ("pa", 1e12),
         "iso": ("ns", 1e9), "rst1": ("ns", 1e9), "rst2": ("ns", 1e9)}


def printed(name: str, value: float) -> str:
    for key, (unit, scale) in UNITS.items():
        if name.startswith(key):
            return f"{name}{'_' + unit if unit else ''} = {value * scale:.6g}"
    raise ModelError(f"no unit for parameter {name}")


def quantum_of(p: dict[str, float], rng: str) -> float:
    """The charge that takes GOUT from its restored level to the threshold, C (the quantum less its rate terms)."""
    return (p[f"v_start_{rng}"] - p["v_trip"]) * p[f"cf1_{rng}"] / p[f"a2_gain_{rng}"]


def fine_ramp(workdir: str, header: str, netlist: str, vdd: float, p: dict[str, float]) -> list[str]:
    """The model and the transistors on the fine_ramp bench's stimulus; the count difference of each step."""
    source = os.path.join(ROOT, "benches", "fine_ramp.sp")
    text = open(source).read()
    current = steps(pwl_source(text, "idet", {"vdd": vdd}))
    rst = steps(pwl_source(text, "vrstb", {"vdd": vdd}))
    if len(rst) != 2 or rst[1][1] != 0:
        raise ModelError("the fine_ramp bench's RST_N is expected to rise once")
    t_end = number(re.search(r"^\.tran\s+\S+\s+(\S+)", text, re.M).group(1), {})
    vvp = compile_model(workdir)
    model = measure.ramp(run_model(vvp, p, [(t, a, 0) for t, a in current], workdir, "model_fine_ramp", t_end,
                                   rst[1][0], vdd), vdd, steps=4)

    transistor_deck = (text.splitlines()[0] + "\n" + f".include {header}\n.include {netlist}\n"
                       + expand("\n".join(text.splitlines()[1:])) + "\n")
    transistors = measure.ramp(simulate("fine_ramp", transistor_deck, workdir, "wave.txt"), vdd, steps=4)
    counts_m = [int(x.split("=")[1]) for x in model if x.startswith("count =")]
    counts_t = [int(x.split("=")[1]) for x in transistors if x.startswith("count =")]
    if len(counts_m) != 4 or len(counts_t) != 4:
        raise ModelError("a run gave other than four counted steps")
    out = [x.replace("quantum_fc", "model_quantum_fc").replace("latency_ns", "model_latency_ns")
           for x in model if x.split()[0] in ("quantum_fc", "latency_ns")]
    out += [x.replace("quantum_fc", "transistor_quantum_fc").replace("latency_ns", "transistor_latency_ns")
            for x in transistors if x.split()[0] in ("quantum_fc", "latency_ns")]
    for m, t in zip(counts_m, counts_t):
        out += [f"count_model = {m}", f"count_transistors = {t}", f"count_error = {abs(m - t)}"]
    return out


LINEARITY_AMPS = [0.05e-9, 0.1e-9, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 6e-9, 8e-9]
LINEARITY_PHASES = 8


def linearity_stimulus(rng: str, amps: float, q_ref: float, phase: int) -> tuple[list[tuple[float, float, int]],
                                                                                 float, float]:
    """A reference segment at the quantum bench's current, a 2 us pause, then `amps` for a window of 300 us, or of
    twelve quanta where that is longer; `phase` delays the window by eighths of a quantum. Returns (steps, window,
    t_end)."""
    coarse = 1 if rng == "coarse" else 0
    ref = COARSE_AMPS if coarse else FINE_AMPS
    window = max(300e-6, 12 * q_ref / amps)
    t1 = 17e-6 + phase / LINEARITY_PHASES * q_ref / ref
    t2 = t1 + 2e-6
    stim = [(0.0, 0.0, coarse), (5e-6, ref, coarse), (t1, 0.0, coarse), (t2, amps, coarse),
            (t2 + window, 0.0, coarse)]
    return stim, window, t2 + window + 3e-6


def window_error(amps: float, q: float, q_ref: float, window: float = 16e-6) -> float:
    """What a quantum q at this current costs a window against the reference quantum, in counts."""
    if q <= 0 or q_ref <= 0 or amps < 0:
        raise MeasureError("quanta must be positive and the current not negative")
    return window * amps * abs(1 / q - 1 / q_ref)


def knee(currents: list[float], errors: list[float]) -> float:
    """The highest current up to which every error, taken in order of current, stays within 1 count (0 if the
    lowest current misses)."""
    if len(currents) != len(errors) or not currents:
        raise MeasureError("one error for each current")
    highest = 0.0
    for a, e in sorted(zip(currents, errors)):
        if e > 1.0:
            break
        highest = a
    return highest


def linearity(workdir: str, vdd: float, p: dict[str, float]) -> list[str]:
    """Count against charge on both ranges from 0.05 to 8 nA. Each current's quantum comes from its own reset
    intervals; its count error is what that quantum costs a 16 us window against the reference quantum, and the
    knee is the highest current up to which it stays within 1. Each window is also counted at several start
    phases (the ramp rows' literal count, for the record)."""
    vvp = compile_model(workdir)
    rows = ["range current_na phase charge_fc expected count quantum_fc reference_fc"]
    out = []
    for rng in ("fine", "coarse"):
        q_guess = quantum_of(p, rng)
        drifts = []
        for amps in LINEARITY_AMPS:
            drift, literal = 0.0, 0.0
            for ph in range(LINEARITY_PHASES):
                stim, window, t_end = linearity_stimulus(rng, amps, q_guess, ph)
                wave = run_model(vvp, p, stim, workdir, "linearity", t_end, 3.0005e-6, vdd)
                trips = [x.start for x in measure.excursions(wave["time"], wave["trip"], 0.5 * vdd, 0.25 * vdd)]
                segs = [x for x in measure.segments(wave["time"], wave["i(vsense)"], 5e-6) if x.amps > 1e-12]
                if len(segs) != 2:
                    raise ModelError(f"{len(segs)} current segments in the {rng} {amps * 1e9:g} nA run, expected 2")
                q_ref = measure.quantum(trips, segs[0])
                q = measure.quantum(trips, segs[1])
                figures = dict(x.split(" = ") for x in measure.ramp(wave, vdd, steps=1))
                n = int(figures["count"])
                expected = amps * window / q_ref
                literal = max(literal, abs(n - expected))
                drift = max(drift, window_error(amps, q, q_ref))
                rows.append(f"{rng} {amps * 1e9:g} {ph} {amps * window * 1e15:.4f} {expected:.3f} {n} "
                            f"{q * 1e15:.4f} {q_ref * 1e15:.4f}")
            drifts.append(drift)
            out.append(f"count_error_{rng}_{amps * 1e9:g}na = {drift:.3f}")
            out.append(f"window_error_{rng}_{amps * 1e9:g}na = {literal:.3f}")
        out.append(f"knee_{rng}_na = {knee(LINEARITY_AMPS, drifts) * 1e9:g}")
    with open(os.path.join(workdir, "linearity.csv"), "w") as f:
        f.write("\n".join(rows) + "\n")
    return out


def main(argv: list[str]) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python3 -m jestr.model", description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["fine_ramp", "linearity"],
                    help="fine_ramp: the model against the transistors; linearity: the model's count against charge")
    args = ap.parse_args(argv)
    try:
        workdir = env("SIGNOFF_DIR")
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        try:
            vdd = float(env("SIGNOFF_VDD"))
        except ValueError:
            raise ModelError("SIGNOFF_VDD is not a number") from None
        p = parameters(workdir, header, netlist, vdd)
        lines = [printed(k, v) for k, v in p.items()]
        lines += [f"threshold_charge_fine_fc = {quantum_of(p, 'fine') * 1e15:.4f}",
                  f"threshold_charge_coarse_fc = {quantum_of(p, 'coarse') * 1e15:.4f}"]
        print("\n".join(lines), flush=True)
        if args.what == "fine_ramp":
            print("\n".join(fine_ramp(workdir, header, netlist, vdd, p)))
        else:
            print("\n".join(linearity(workdir, vdd, p)))
    except (ModelError, MeasureError) as e:
        print(f"jestr.model: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
