"""Tests of the model bench's block measurements (jestr/model.py) on signals with known answers."""
import math
import os
import subprocess
import sys

import pytest

from jestr import model as M
from jestr.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def grid(t0, t1, dt):
    n = int(round((t1 - t0) / dt))
    return [t0 + k * dt for k in range(n + 1)]


# crossings and lines

def test_crossing_rising_and_falling():
    t = grid(0, 1e-6, 1e-9)
    v = [x * 1e6 for x in t]  # 0 to 1 V over 1 us
    assert M.crossing(t, v, 0.25, 0.0, rising=True) == pytest.approx(0.25e-6, abs=1e-12)
    w = [1 - x for x in v]
    assert M.crossing(t, w, 0.25, 0.0, rising=False) == pytest.approx(0.75e-6, abs=1e-12)
    with pytest.raises(MeasureError):
        M.crossing(t, v, 0.25, 0.0, rising=False)
    with pytest.raises(MeasureError):
        M.crossing(t, v, 0.25, 0.5e-6, rising=True)


def test_line_fit():
    t = grid(0, 1e-6, 1e-9)
    a, b = M.line_fit(t, [0.3 - 2e5 * x for x in t], 0.1e-6, 0.9e-6)
    assert a == pytest.approx(0.3)
    assert b == pytest.approx(-2e5)


# charge gain

def front_step(cf1=190e-15, a2=32.0, lag=300e-9, lead=100e-9, c_ain=200e-15, amps=0.5e-9, ts=4e-6):
    """AOUT ramps with a lag, GOUT follows it inverted with a lead, AIN drops by the node's charge over C_in."""
    t = grid(3e-6, 6.4e-6, 2e-9)
    c_in = 0.5e-12 + c_ain
    aout, gout, ain = [], [], []
    for x in t:
        ra = max(0.0, x - ts - lag)
        rg = max(0.0, x - ts - lag + lead)
        aout.append(0.9 + amps / cf1 * ra)
        gout.append(0.89 - a2 * amps / cf1 * rg)
        ain.append(0.95 - (amps * lag / c_in if x > ts + 1e-6 else 0.0))
    return {"time": t, "aout": aout, "gout": gout, "ain": ain}


def test_gain_figures_known_answer():
    g = M.gain_figures(front_step(), 0.5e-9, 4e-6)
    assert g["cf1"] == pytest.approx(190e-15, rel=1e-3)
    assert g["a2_gain"] == pytest.approx(32.0, rel=1e-3)
    assert g["tau_a1"] == pytest.approx(300e-9, rel=1e-3)
    assert g["lead_a2"] == pytest.approx(100e-9, rel=1e-2)
    assert g["c_ain"] == pytest.approx(200e-15, rel=1e-2)
    assert g["v_rest"] == pytest.approx(0.89)


def test_gain_figures_scale_with_the_circuit():
    g = M.gain_figures(front_step(cf1=380e-15, a2=16.0, lag=150e-9, lead=-50e-9), 0.5e-9, 4e-6)
    assert g["cf1"] == pytest.approx(380e-15, rel=1e-3)
    assert g["a2_gain"] == pytest.approx(16.0, rel=1e-3)
    assert g["tau_a1"] == pytest.approx(150e-9, rel=1e-3)
    assert g["lead_a2"] == pytest.approx(-50e-9, rel=2e-2)


def test_gain_figures_wrong_sign_and_missing_input_fail():
    d = front_step()
    d["gout"] = [1.8 - v for v in d["gout"]]  # GOUT rising: a swapped polarity
    with pytest.raises(MeasureError):
        M.gain_figures(d, 0.5e-9, 4e-6)
    d = front_step()
    del d["ain"]
    with pytest.raises(MeasureError):
        M.gain_figures(d, 0.5e-9, 4e-6)
    with pytest.raises(MeasureError):
        M.gain_figures(front_step(), 0.0, 4e-6)
    short = {k: v[:800] for k, v in front_step().items()}
    with pytest.raises(MeasureError):
        M.gain_figures(short, 0.5e-9, 4e-6)


# reset level

def test_restored_profile_takes_the_last_restore():
    t = grid(0, 6e-6, 1e-9)
    rb = [0.0 if (1e-6 <= x < 1.5e-6 or 3e-6 <= x < 3.5e-6) else 1.8 for x in t]
    gout = [0.95 if x < 3.5e-6 else 0.93 - 1e4 * (x - 3.5e-6) for x in t]
    data = {"time": t, "gout": gout, "resetbar": rb}
    prof = M.restored_profile(data, 1.8, 0.5e-6, 2e-6)
    assert len(prof) == 4
    assert prof == pytest.approx([0.93 - 1e4 * k * 0.5e-6 for k in range(1, 5)], abs=1e-5)
    with pytest.raises(MeasureError):
        M.restored_profile(data, 1.8, 0.5e-6, 3e-6)
    with pytest.raises(MeasureError):
        M.restored_profile({"time": t, "gout": gout, "resetbar": [1.8] * len(t)}, 1.8, 0.5e-6, 1e-6)


def linear_reset_run(p_fix=2.737e-6, after=0.568e-6, slope=0.47, miss_above=None):
    """A reset deck whose crossing moves by `slope` of the period, so that crossing + after = period at p_fix;
    below p_fix + miss_above its last cycle misses the threshold."""
    calls = []

    def run(period):
        calls.append(period)
        if miss_above is not None and period < p_fix + miss_above:
            raise MeasureError("no fall through the threshold")
        return {"period": period}, p_fix - after + slope * (period - p_fix)
    return run, calls


def test_settle_period_known_fixed_point():
    run, calls = linear_reset_run()
    period, data, crossing = M.settle_period(run, 3.3e-6, 0.568e-6, "fine")
    # within 10 ns a step, so within 10 ns / (1 - slope) = 19 ns of the fixed point
    assert period == pytest.approx(2.737e-6, abs=19e-9)
    assert data["period"] == period
    assert crossing + 0.568e-6 == pytest.approx(period, abs=10e-9)
    assert len(calls) > 2


def test_settle_period_brackets_a_period_that_missed():
    # the cycle misses up to 25 ns above the settled period: the search lengthens it and stops above
    run, calls = linear_reset_run(miss_above=25e-9)
    period, _, crossing = M.settle_period(run, 3.3e-6, 0.568e-6, "fine")
    assert 2.737e-6 + 25e-9 <= period <= 2.737e-6 + 35e-9
    assert any(c < 2.737e-6 + 25e-9 for c in calls)


def test_settle_period_that_never_settles_fails():
    run, _ = linear_reset_run(slope=1.5)
    with pytest.raises(M.ModelError, match="does not settle"):
        M.settle_period(run, 3.3e-6, 0.568e-6, "fine")
    run, _ = linear_reset_run(miss_above=1.0)
    with pytest.raises(M.ModelError, match="does not settle"):
        M.settle_period(run, 3.3e-6, 0.568e-6, "coarse")


def test_tail_fit_known_answer():
    x = [k * 50e-9 for k in range(1, 37)]
    c0, c1, tau, rms = M.tail_fit(x, [0.004 - 0.02 * math.exp(-v / 300e-9) for v in x])
    assert c0 == pytest.approx(0.004, abs=2e-4)
    assert c1 == pytest.approx(-0.02, rel=0.05)
    assert tau == pytest.approx(300e-9, rel=0.05)
    assert rms < 1e-4
    c0, c1, tau, rms = M.tail_fit(x, [-0.002 + 0.01 * math.exp(-v / 1e-6) for v in x])
    assert c0 == pytest.approx(-0.002, abs=5e-4)
    assert c1 > 0
    with pytest.raises(MeasureError):
        M.tail_fit(x[:3], [0.0, 0.0, 0.0])


# comparator

def comparator_run(offset=1e-3, delays=(20e-9, 15e-9, 10e-9), slow_delay=None, releases=(8e-9, 8e-9, 8e-9, 8e-9)):
    """VIN falls at 5e3, 2.2e4, 8.8e4 and 3.5e5 V/s through VTH + offset; TRIP rises a delay later and falls a
    release after VIN has risen back through the threshold."""
    vdd, vth, dt = 1.8, 0.74, 0.5e-9
    slopes = (5e3, 2.2e4, 8.8e4, 3.5e5)
    dl = (slow_delay if slow_delay is not None else delays[0],) + tuple(delays)
    t, vin, trip = [], [], []
    now = 0.0
    level = vth + offset
    for s, d, r in zip(slopes, dl, releases):
        start = now + 1e-6
        t_cross = start + (0.9 - level) / s
        t_low = t_cross + 0.01 / s + 0.1e-6  # 10 mV under the threshold, then a hold
        t_back = t_low + 0.1e-6  # 20 ns rise back to 0.9 V after the hold
        end = t_back + 1e-6
        for x in grid(now, end, dt)[1:]:
            if x < start:
                v = 0.9
            elif x < t_cross + 0.01 / s:
                v = 0.9 - s * (x - start)
            elif x < t_low:
                v = level - 0.01
            elif x < t_low + 20e-9:
                v = level - 0.01 + (0.9 - level + 0.01) * (x - t_low) / 20e-9
            else:
                v = 0.9
            t_up = t_low + (0.01 / (0.9 - level + 0.01)) * 20e-9
            trip.append(vdd if t_cross + d <= x < t_up + r else 0.0)
            t.append(x)
            vin.append(v)
        now = end
    return {"time": t, "vin": vin, "vth": [vth] * len(t), "trip": trip}


def test_comparator_known_answer():
    c = M.comparator_figures(comparator_run(), 1.8)
    assert c["offset"] == pytest.approx(1e-3, abs=2e-5)
    assert c["v_trip"] == pytest.approx(0.741, abs=2e-5)
    assert c["delay_1"] == pytest.approx(20e-9, abs=1e-9)
    assert c["delay_2"] == pytest.approx(15e-9, abs=1e-9)
    assert c["delay_3"] == pytest.approx(10e-9, abs=1e-9)
    assert c["slope_1"] == pytest.approx(2.2e4, rel=1e-3)
    assert c["release"] == pytest.approx(8e-9, abs=1e-9)


def test_comparator_release_is_the_slowest_in_either_order():
    a = M.comparator_figures(comparator_run(releases=(5e-9, 12e-9, 5e-9, 5e-9)), 1.8)
    b = M.comparator_figures(comparator_run(releases=(5e-9, 5e-9, 5e-9, 12e-9)), 1.8)
    assert a["release"] == pytest.approx(12e-9, abs=1e-9)
    assert b["release"] == pytest.approx(12e-9, abs=1e-9)


def test_comparator_negative_offset():
    c = M.comparator_figures(comparator_run(offset=-2e-3), 1.8)
    assert c["offset"] == pytest.approx(-2e-3, abs=2e-5)


def test_comparator_missing_trip_fails():
    d = comparator_run()
    n = len(d["time"]) // 4 * 3
    d = {k: v[:n] for k, v in d.items()}
    with pytest.raises(MeasureError):
        M.comparator_figures(d, 1.8)


# leakage

def test_leak_current_sign_and_size():
    t = grid(0, 30e-6, 10e-9)
    gain = 0.17e15  # V/C
    falling = {"time": t, "gout": [0.9 - gain * 1e-12 * x for x in t]}  # 1 pA in the counting direction
    rising = {"time": t, "gout": [0.9 + gain * 2e-12 * x for x in t]}
    assert M.leak_current(falling, gain, 5e-6, 25e-6) == pytest.approx(1e-12, rel=1e-6)
    assert M.leak_current(rising, gain, 5e-6, 25e-6) == pytest.approx(-2e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        M.leak_current(falling, gain, 5e-6, 35e-6)
    with pytest.raises(MeasureError):
        M.leak_current(falling, -gain, 5e-6, 25e-6)


# switch drivers

def edge_wave(t, t_edge, rising):
    return [(1.8 if x >= t_edge else 0.0) if rising else (0.0 if x >= t_edge else 1.8) for x in t]


def switches_run(n_close, p_close, n_open, p_open):
    """RESETBAR falls at 100 ns and rises at 650 ns; ISO's NMOS and PMOS gates follow at the given delays."""
    t = grid(0, 800e-9, 0.05e-9)
    rb = [0.0 if 100e-9 <= x < 650e-9 else 1.8 for x in t]
    rs = [1.8 if 350e-9 <= x < 550e-9 else 0.0 for x in t]
    iso_n = [0.0 if 100e-9 + n_open <= x < 650e-9 + n_close else 1.8 for x in t]
    iso_p = [1.8 if 100e-9 + p_open <= x < 650e-9 + p_close else 0.0 for x in t]
    rst2_n = [1.8 if 101e-9 <= x < 651.5e-9 else 0.0 for x in t]
    rst2_p = [0.0 if 101e-9 <= x < 651.5e-9 else 1.8 for x in t]
    rst1_n = [1.8 if 351e-9 <= x < 551e-9 else 0.0 for x in t]
    rst1_p = [0.0 if 351e-9 <= x < 551e-9 else 1.8 for x in t]
    return {"time": t, "resetbar": rb, "reset": rs, "iso_n": iso_n, "iso_p": iso_p, "rst2_n": rst2_n,
            "rst2_p": rst2_p, "rst1_n": rst1_n, "rst1_p": rst1_p}


def test_switch_delays_in_both_orders():
    a = M.switch_delays(switches_run(1e-9, 3e-9, 2e-9, 4e-9), 1.8)
    b = M.switch_delays(switches_run(3e-9, 1e-9, 4e-9, 2e-9), 1.8)
    for d in (a, b):
        assert d["iso_close"] == pytest.approx(1e-9, abs=0.1e-9)  # closed once either device conducts
        assert d["iso_open"] == pytest.approx(4e-9, abs=0.1e-9)  # open once both are off
        assert d["rst2_close"] == pytest.approx(1e-9, abs=0.1e-9)
        assert d["rst2_open"] == pytest.approx(1.5e-9, abs=0.1e-9)
        assert d["rst1_close"] == pytest.approx(1e-9, abs=0.1e-9)
        assert d["rst1_open"] == pytest.approx(1e-9, abs=0.1e-9)


def test_switch_delays_missing_edge_fails():
    d = switches_run(1e-9, 3e-9, 2e-9, 4e-9)
    d["iso_n"] = [1.8] * len(d["time"])
    with pytest.raises(MeasureError):
        M.switch_delays(d, 1.8)


# stimulus

DECK = """* a bench
idet pixi vdd pwl(0 0 5u 0 5.001u 0.5n 17u 0.5n
+ 17.001u 0.25n 33u 0.25n 33.001u 0)
vrstb rstb 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vbad bad 0 pwl(0 0 1u 0 2u 1)
"""


def test_pwl_steps():
    pts = M.pwl_source(DECK, "idet", {})
    assert M.steps(pts) == [(0.0, 0.0), (pytest.approx(5.0005e-6), 0.5e-9), (pytest.approx(17.0005e-6), 0.25e-9),
                            (pytest.approx(33.0005e-6), 0.0)]
    rst = M.steps(M.pwl_source(DECK, "vrstb", {"vdd": 1.8}))
    assert rst == [(0.0, 1.8), (pytest.approx(3.0005e-6), 0.0)]


def test_pwl_errors():
    with pytest.raises(M.ModelError):
        M.pwl_source(DECK, "vrstb", {})  # {vdd} unknown
    with pytest.raises(M.ModelError):
        M.pwl_source(DECK, "vnone", {})
    with pytest.raises(M.ModelError):
        M.steps(M.pwl_source(DECK, "vbad", {}))  # a 1 us ramp is no step
    with pytest.raises(M.ModelError):
        M.number("1.2.3u", {})


def test_numbers():
    assert M.number("5.001u", {}) == pytest.approx(5.001e-6)
    assert M.number("2meg", {}) == pytest.approx(2e6)
    assert M.number("0.5n", {}) == pytest.approx(0.5e-9)
    assert M.number("{x}", {"x": 3.0}) == 3.0


def test_printed_units():
    assert M.printed("cf1_fine", 190e-15) == "cf1_fine_ff = 190"
    assert M.printed("i_leak", 1.5e-12) == "i_leak_pa = 1.5"
    assert M.printed("delay_2", 12e-9) == "delay_2_ns = 12"
    with pytest.raises(M.ModelError):
        M.printed("unknown", 1.0)


def test_command_without_its_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, "-m", "jestr.model", "fine_ramp"], capture_output=True, text=True, cwd=ROOT,
                       env=env)
    assert r.returncode != 0
    assert "count_error" not in r.stdout


# linearity

def test_window_error():
    # a quantum 2% high at 1 nA: 16 us holds 16 fC, 12.12 counts of 1.32 fC against 12.36 of the reference
    assert M.window_error(1e-9, 1.3464e-15, 1.32e-15) == pytest.approx(16e-15 / 1.32e-15 - 16e-15 / 1.3464e-15)
    assert M.window_error(2e-9, 1.32e-15, 1.32e-15) == 0.0
    assert M.window_error(1e-9, 1.2e-15, 1.32e-15) == pytest.approx(16e-15 / 1.2e-15 - 16e-15 / 1.32e-15)
    with pytest.raises(MeasureError):
        M.window_error(1e-9, 0.0, 1.32e-15)


def test_knee_in_either_order():
    currents = [0.5e-9, 1e-9, 2e-9, 3e-9, 4e-9]
    errors = [0.1, 0.3, 0.9, 1.4, 0.5]  # the 4 nA point is back under 1, but the knee stays at 2 nA
    assert M.knee(currents, errors) == 2e-9
    assert M.knee(currents[::-1], errors[::-1]) == 2e-9
    assert M.knee([1e-9, 2e-9], [1.2, 0.1]) == 0.0
    with pytest.raises(MeasureError):
        M.knee([1e-9], [0.1, 0.2])
