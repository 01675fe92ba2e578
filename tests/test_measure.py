"""Tests of jestr.measure on signals with known answers, both orders of unequal values, and missing or garbled
input."""

import os
import subprocess
import sys

import pytest

from jestr import measure as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def synth_channel(steps, q, lat=250e-9, dt=10e-9, t_end=None, gap=1e-6, clear=False):
    """steps: list of (amps, seconds) with `gap` of zero current between them; `clear` empties the integrator
    at each step's start (as the channel's RST_N does between cases). Returns wrdata columns."""
    plan = []
    t = 1e-6
    for amps, dur in steps:
        plan.append((t, t + dur, amps))
        t += dur + gap
    t_end = t_end or t + 2e-6
    # trip times: charge integrates, one trip per quantum
    trips = []
    acc = 0.0
    for t0, t1, amps in plan:
        tt = t0
        if clear:
            acc = 0.0
        while True:
            need = (q - acc) / amps
            if tt + need > t1:
                acc += amps * (t1 - tt)
                break
            tt += need
            trips.append(tt)
            acc = 0.0
    n = int(round(t_end / dt))
    time = [k * dt for k in range(n + 1)]
    cur, pulse, trip = [], [], []
    for tk in time:
        a = 0.0
        for t0, t1, amps in plan:
            if t0 <= tk < t1:
                a = amps
        cur.append(a)
        pulse.append(VDD if any(tr + lat <= tk < tr + lat + 100e-9 for tr in trips) else 0.0)
        trip.append(VDD if any(tr <= tk < tr + 40e-9 for tr in trips) else 0.0)
    return {"time": time, "i(vsense)": cur, "v(pulse)": pulse, "v(trip)": trip}, trips


def write_wrdata(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*(cols[n] for n in names)):
            f.write(" ".join(f"{v:.10e}" for v in row) + "\n")


# primitives


def test_rising_edges_known_times_and_not_falling():
    t = [k * 1e-9 for k in range(100)]
    v = [VDD if 20 <= k < 50 else 0.0 for k in range(100)]
    r = m.rising_edges(t, v, 0.3 * VDD, 0.7 * VDD)
    f = m.falling_edges(t, v, 0.3 * VDD, 0.7 * VDD)
    assert len(r) == 1 and abs(r[0] - 19.7e-9) < 0.05e-9
    assert len(f) == 1 and abs(f[0] - 49.7e-9) < 0.05e-9


def test_rising_edges_needs_a_dip_below_low():
    # a wobble between 0.5 and 1.8 V crosses 70% twice but never re-arms below 30%: one edge
    t = [k * 1e-9 for k in range(6)]
    v = [0.0, 1.8, 0.9, 1.8, 0.9, 1.8]
    assert len(m.rising_edges(t, v, 0.54, 1.26)) == 1


def test_segments_levels_and_lengths():
    t = [k * 1e-7 for k in range(301)]
    i = [0.5e-9 if k < 100 else (1e-9 if k < 250 else 0.0) for k in range(301)]
    segs = m.segments(t, i, min_len=5e-6)
    assert [round(s.amps * 1e10) for s in segs] == [5, 10]
    assert abs((segs[0].t1 - segs[0].t0) - 9.9e-6) < 1e-9


def test_quantum_known_answer_and_factor_two():
    q = 1.32e-15
    data, _ = synth_channel([(0.5e-9, 20e-6)], q)
    pulses = m.rising_edges(data["time"], data["v(pulse)"], 0.54, 1.26)
    seg = m.segments(data["time"], data["i(vsense)"], 5e-6)[0]
    got = m.quantum(pulses, seg, shift=250e-9)
    assert abs(got / q - 1) < 0.01
    data2, _ = synth_channel([(0.5e-9, 20e-6)], 2 * q)
    pulses2 = m.rising_edges(data2["time"], data2["v(pulse)"], 0.54, 1.26)
    assert abs(m.quantum(pulses2, seg, shift=250e-9) / q - 2) < 0.02


def test_quantum_needs_three_resets():
    seg = m.Segment(0.0, 10e-6, 1e-9)
    with pytest.raises(m.MeasureError):
        m.quantum([1e-6, 5e-6], seg)


def test_count_error_known():
    seg = m.Segment(0.0, 16e-6, 1e-9)  # 16 fC over a 1.32 fC quantum: 12.12 expected
    pulses = [k * 1.32e-6 + 0.1e-6 for k in range(12)]
    n, exp, err = m.count_error(pulses, seg, 1.32e-15, 0.0)
    assert n == 12 and abs(exp - 12.1212) < 1e-3 and abs(err - 0.1212) < 1e-3
    # a quantum off by 2 shows as a large error
    assert m.count_error(pulses, seg, 2.64e-15, 0.0)[2] > 5


def test_latency_median_and_order():
    assert abs(m.latency([1.0, 2.0, 3.0], [1.2, 2.3, 3.25]) - 0.25) < 1e-12
    assert abs(m.latency([3.0, 2.0, 1.0], [3.25, 2.3, 1.2]) - 0.25) < 1e-12
    with pytest.raises(m.MeasureError):
        m.latency([5.0], [1.0])


def test_worst_abs_both_orders_and_sign():
    assert m.worst_abs([0.5, -2.0]) == -2.0
    assert m.worst_abs([-2.0, 0.5]) == -2.0
    assert m.worst_abs([3.0, -1.0]) == 3.0
    assert m.worst_abs([-1.0, 3.0]) == 3.0
    with pytest.raises(m.MeasureError):
        m.worst_abs([])


def test_slope_known_and_sign():
    t = [k * 1e-6 for k in range(31)]
    assert abs(m.slope(t, [1.0 - 1e3 * x for x in t], 0, 30e-6) + 1e3) < 1e-6
    assert abs(m.slope(t, [1.0 + 1e3 * x for x in t], 0, 30e-6) - 1e3) < 1e-6


# benches on synthetic channels


def test_ramp_counts_match_charge():
    q = 1.32e-15
    steps = [(0.5e-9, 10e-6), (0.25e-9, 16e-6), (0.5e-9, 16e-6), (0.75e-9, 16e-6), (1e-9, 16e-6)]
    data, _ = synth_channel(steps, q, gap=0.0)
    out = dict_lines(m.ramp(data, VDD, steps=4))
    assert abs(out["quantum_fc"][0] - 1.32) < 0.02
    assert all(e < 1.0 for e in out["count_error"])
    assert len(out["count_error"]) == 4 and len(out["rtd_error_pct"]) == 4
    assert all(abs(e) < 2.0 for e in out["rtd_error_pct"])


def test_ramp_sees_a_quantum_that_moves_with_current():
    # a channel whose quantum grows 30% at the top step: the last step's interval error shows it
    q = 1.32e-15
    d1, _ = synth_channel([(0.5e-9, 10e-6), (0.25e-9, 16e-6), (0.5e-9, 16e-6), (0.75e-9, 16e-6)], q, gap=0.0)
    d2, _ = synth_channel([(1e-9, 16e-6)], 1.3 * q, gap=0.0)
    off = d1["time"][-1] + 10e-9
    data = {k: d1[k] + [x + off if k == "time" else x for x in d2[k]] for k in d1}
    out = dict_lines(m.ramp(data, VDD, steps=4))
    assert out["rtd_error_pct"][-1] > 20
    assert out["count_error"][-1] > 2


def test_dark_sign_both_ways_rate_positive():
    t = [k * 0.1e-6 for k in range(400)]
    dv = 0.16
    for direction in (+1, -1):
        # 0.1 quantum per 10 us: 10 kHz; GOUT falls (counting direction) for +1, rises for -1
        gout = [0.9 - direction * dv * 0.1 * x / 10e-6 for x in t]
        data = {"time": t, "v(gout)": gout, "v(vcm)": [0.9] * len(t), "v(vth)": [0.9 - dv] * len(t),
                "v(pulse)": [0.0] * len(t)}
        out = dict_lines(m.dark(data, VDD, 10e-6, 30e-6))
        assert abs(out["rate_khz"][0] - 10.0) < 0.05
        assert abs(out["leak_pa"][0] - direction * 10e3 * 1.32e-3) < 1e-3


def test_three_ways_spread():
    q = 5.28e-15
    data, _ = synth_channel([(1e-9, 40e-6), (2e-9, 20e-6), (4e-9, 10e-6)], q, gap=8e-6, clear=True)
    out = dict_lines(m.three_ways(data, VDD))
    assert out["count"] == [7, 7, 7]
    assert out["count_spread"] == [0, 0, 0]


def test_three_ways_rejects_short_gap():
    data, _ = synth_channel([(1e-9, 40e-6), (2e-9, 20e-6), (4e-9, 10e-6)], 5.28e-15, gap=2e-6)
    with pytest.raises(m.MeasureError):
        m.three_ways(data, VDD)


# files and the command line


def test_read_wrdata_case_file():
    d = m.read_wrdata(os.path.join(CASES, "wrdata_small.txt"))
    assert d["time"] == [0.0, 1e-9, 2e-9] and d["v(pulse)"][2] == 1.8


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt"])
def test_read_wrdata_garbled_fails(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(os.path.join(CASES, name))


def run_cli(bench, d, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_VDD=vdd, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "jestr.measure", bench, "--dir", str(d)],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_cli_missing_file_fails(tmp_path):
    r = run_cli("fine_ramp", tmp_path)
    assert r.returncode == 2 and "no such waveform file" in r.stderr and r.stdout == ""


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "wave.txt").write_text("time v(gout)\n0 0.9\n1e-6 abc\n2e-6 0.9\n")
    r = run_cli("dark", tmp_path)
    assert r.returncode == 2 and "not a number" in r.stderr


def test_cli_fine_ramp_prints_figures(tmp_path):
    steps = [(0.5e-9, 10e-6), (0.25e-9, 16e-6), (0.5e-9, 16e-6), (0.75e-9, 16e-6), (1e-9, 16e-6)]
    data, _ = synth_channel(steps, 1.32e-15, gap=0.0)
    write_wrdata(tmp_path / "wave.txt", data)
    r = run_cli("fine_ramp", tmp_path)
    assert r.returncode == 0, r.stderr
    out = dict_lines(r.stdout.splitlines())
    assert len(out["count_error"]) == 4 and abs(out["quantum_fc"][0] - 1.32) < 0.02


def test_cli_without_vdd_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    env["PYTHONPATH"] = ROOT
    r = subprocess.run([sys.executable, "-m", "jestr.measure", "dark", "--dir", str(tmp_path)],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode == 2 and "SIGNOFF_VDD" in r.stderr


def dict_lines(lines):
    out = {}
    for ln in lines:
        k, v = (x.strip() for x in ln.split("="))
        out.setdefault(k, []).append(float(v))
    return out


def synth_reset_waves(q, amps, dv=0.16, pedestal=0.0, t_low=600e-9, dt=5e-9, t_end=30e-6, vcm_kick=0.0):
    """A channel integrating `amps` from 5 us: GOUT falls dv per quantum from VCM, trips at VTH, RESETBAR is low
    for t_low (GOUT held at VCM), and when RESETBAR rises GOUT steps by the parked charge plus `pedestal`
    (volts, positive = GOUT down). VCM moves by `vcm_kick` while RESETBAR is low."""
    vcm0, vth0 = 0.9, 0.9 - dv
    n = int(t_end / dt)
    t, g, rb, vcm, trip, pulse, cur = [], [], [], [], [], [], []
    sig = 0.0  # VCM - GOUT, volts
    low_until = -1.0
    trip_at = []
    for k in range(n):
        tk = k * dt
        a = amps if tk >= 5e-6 else 0.0
        if tk < low_until:
            g.append(vcm0)
            rb.append(0.0)
            vcm.append(vcm0 + vcm_kick)
        else:
            if low_until > 0 and tk - dt < low_until:
                sig += a * t_low / q * dv + pedestal
                low_until = -1.0
            sig += a * dt / q * dv
            if sig >= dv:
                trip_at.append(tk)
                low_until = tk + t_low
                sig = 0.0
            g.append(vcm0 - sig)
            rb.append(VDD)
            vcm.append(vcm0)
        t.append(tk)
        cur.append(a)
        trip.append(VDD if any(x <= tk < x + 30e-9 for x in trip_at[-1:]) else 0.0)
        pulse.append(VDD if any(x + 250e-9 <= tk < x + 350e-9 for x in trip_at[-2:]) else 0.0)
    return {"time": t, "i(vsense)": cur, "v(pulse)": pulse, "trip": trip, "resetbar": rb, "gout": g,
            "vcm": vcm, "vth": [vth0] * n}


def test_reset_figures_threshold_and_vcm_step():
    q = 1.32e-15
    seg = m.Segment(5e-6, 30e-6, 0.5e-9)
    clean = dict_lines(m.reset_figures(synth_reset_waves(q, 0.5e-9), VDD, seg))
    assert clean["vcm_step_mv"][0] < 0.01
    assert abs(clean["threshold_mv"][0] - 160) < 1
    kick = dict_lines(m.reset_figures(synth_reset_waves(q, 0.5e-9, vcm_kick=0.002), VDD, seg))
    assert abs(kick["vcm_step_mv"][0] - 2.0) < 0.05
    down = dict_lines(m.reset_figures(synth_reset_waves(q, 0.5e-9, vcm_kick=-0.003), VDD, seg))
    assert abs(down["vcm_step_mv"][0] - 3.0) < 0.05


def test_trip_runt_case_counts_every_trip():
    # four trips 2.64 us apart at 0.5 nA; the third is a 5 ns runt that peaks at 0.7 VDD
    data = m.read_wrdata(os.path.join(CASES, "trip_runt.txt"))
    seg = m.segments(data["time"], data["i(vsense)"], min_len=5e-6)[0]
    trips = m._trips(data, VDD)
    assert len(trips) == 4
    assert abs(m.quantum(trips, seg) - 1.32e-15) < 0.01e-15
    assert m.quantum(trips[:2] + trips[3:], seg) > 1.9e-15  # a missed runt doubles an interval
    shape = dict_lines(m.trip_shape(m._trip_pulses(data, VDD), VDD, seg.t0, seg.t1))
    assert shape["trip_peak_vdd"] == [1.0, 1.0, 0.7, 1.0]
    assert abs(shape["trip_width_ns"][2] - 1.43) < 0.1 and abs(shape["trip_width_ns"][0] - 40.0) < 0.5


def test_excursions_level_rearm_and_unfinished():
    t = [k * 1e-9 for k in range(12)]
    v = [0.0, 1.0, 0.6, 0.8, 0.6, 0.95, 0.3, 0.0, 1.8, 1.8, 1.8, 1.8]
    found = m.excursions(t, v, 0.9, 0.45)
    # 0.8 never passes the level; 0.95 after 0.6 is not re-armed; the last one never ends
    assert [round(x.start * 1e9, 3) for x in found] == [0.9, 7.5]
    assert found[0].peak == 1.0 and abs(found[0].end - 1.25e-9) < 1e-12
    assert found[1].end is None and found[1].peak == 1.8
    with pytest.raises(m.MeasureError):
        m.excursions(t, v, 0.45, 0.9)


def test_trip_shape_without_trips_fails():
    with pytest.raises(m.MeasureError):
        m.trip_shape([m.Excursion(1e-6, 1.1e-6, 1.8)], VDD, 2e-6, 3e-6)


def test_ramp_step_with_two_resets_keeps_its_count_error():
    # a 2.2 fC quantum: the 0.25 nA step holds 1..2 resets: its count error is printed, its interval error is not
    q = 2.2e-15
    steps = [(0.5e-9, 20e-6), (0.25e-9, 16e-6), (0.5e-9, 16e-6), (0.75e-9, 16e-6), (1e-9, 16e-6)]
    data, _ = synth_channel(steps, q, gap=0.0)
    out = dict_lines(m.ramp(data, VDD, steps=4))
    assert len(out["count_error"]) == 4 and len(out["rtd_error_pct"]) == 3


def synth_range_change(amps=1.5e-9, qf=1.32e-15, qc=5.28e-15, dt=10e-9, lat=250e-9, lock_up=False,
                       swap_range=False, acc0=0.0):
    """One 1.5 nA segment from 2 to 40 us, with `acc0` on the feedback capacitor at its start: fine, coarse from the
    first trip after 12 us, fine again from the first trip after 22 us, RST_N low from 30 to 30.5 us and a power-on
    cycle whose RESETBAR rises at 31 us. RST_N's fall clears a PULSE in flight and ends a reset in progress 20 ns
    later."""
    t0, t1 = 2e-6, 40e-6
    rst_fall, rst_rise, restart = 30e-6, 30.5e-6, 31e-6
    trips, range_edges = [], []
    coarse, acc, t, q = False, acc0, t0, qf
    while True:
        t_next = t + (q - acc) / amps
        if t < rst_fall <= t_next:
            t, acc = restart, 0.0
            continue
        if t_next > t1:
            break
        trips.append(t_next)
        t, acc = t_next, 0.0
        want = 12e-6 <= t < 22e-6
        if want != coarse:
            coarse = want
            range_edges.append(t + 150e-9)
            q = qc if coarse else qf
    n = int(round(42e-6 / dt))
    time = [k * dt for k in range(n + 1)]
    cols = {"time": time, "i(vsense)": [], "v(pulse)": [], "v(trip)": [], "v(range_q)": [], "v(rst_n)": [],
            "v(resetbar)": []}
    for tk in time:
        cols["i(vsense)"].append(amps if t0 <= tk < t1 else 0.0)
        cols["v(pulse)"].append(VDD if any(tr + lat <= tk < tr + lat + 100e-9 and not tr < rst_fall < tr + lat
                                           for tr in trips) else 0.0)
        cols["v(trip)"].append(VDD if any(tr <= tk < tr + 40e-9 for tr in trips) else 0.0)
        applied = sum(1 for e in range_edges if e <= tk) % 2 == 1
        cols["v(range_q)"].append(VDD if applied != swap_range else 0.0)
        cols["v(rst_n)"].append(0.0 if rst_fall <= tk < rst_rise else VDD)
        low = any(tr + 20e-9 <= tk < tr + 400e-9 and not tr < rst_fall + 20e-9 <= tk for tr in trips)
        low = low or (not lock_up and restart - 400e-9 <= tk < restart) or (lock_up and tk >= restart - 400e-9)
        cols["v(resetbar)"].append(0.0 if low else VDD)
    return cols


def test_range_change_known_quanta_and_counts():
    out = dict_lines(m.range_change(synth_range_change(), VDD))
    assert out["fine_fc"][0] == pytest.approx(1.32, rel=0.02)
    assert out["coarse_fc"][0] == pytest.approx(5.28, rel=0.02)
    assert len(out["count"]) == 4
    assert max(out["count_error"]) < 1.0


def in_flight_acc0(qf=1.32e-15):
    """An initial charge that puts a trip 100 ns before RST_N's fall, so that its PULSE is cleared."""
    for k in range(100):
        cols = synth_range_change(acc0=k * qf / 100)
        t = cols["time"]
        trips = m.rising_edges(t, cols["v(trip)"], 0.3 * VDD, 0.7 * VDD)
        if any(29.85e-6 < x < 29.95e-6 for x in trips):
            return k * qf / 100
    raise AssertionError("no initial charge puts a trip 100 ns before RST_N's fall")


def test_range_change_pulse_in_flight_at_rst_n():
    # the trip's PULSE is cleared and RESETBAR rises at RST_N's fall, 0.5 us before RST_N rises: the stretch
    # before RST_N ends a latency early, and the one after starts at the power-on cycle's end, 31 us
    out = dict_lines(m.range_change(synth_range_change(acc0=in_flight_acc0()), VDD))
    assert len(out["count"]) == 4
    assert max(out["count_error"]) < 1.0
    # the fine stretch up to 30 us: 7 PULSEs against its charge up to 29.75 us, 7.6 quanta (8.17 up to 30.25 us)
    assert out["count"][2] == 7
    assert out["count_error"][2] == pytest.approx(0.600, abs=0.01)
    # the stretch from 31 to 40 us holds 9 us x 1.5 nA / 1.32 fC = 10.2 quanta; from RESETBAR's rise at 30 us it
    # would hold 11.4
    assert out["count"][3] == 10
    assert out["count_error"][3] == pytest.approx(0.227, abs=0.01)


def test_range_change_rst_n_held_low_fails():
    cols = synth_range_change()
    cols["v(rst_n)"] = [0.0 if x >= 30e-6 else VDD for x in cols["time"]]
    with pytest.raises(m.MeasureError, match="RST_N never rose"):
        m.range_change(cols, VDD)


def test_range_change_range_edge_inside_the_power_on_cycle_fails():
    cols = synth_range_change()
    cols["v(range_q)"] = [VDD if 30.5e-6 <= x < 30.8e-6 else v for x, v in zip(cols["time"], cols["v(range_q)"])]
    with pytest.raises(m.MeasureError, match="between RST_N's fall"):
        m.range_change(cols, VDD)


def test_range_change_swapped_range_reads_swapped_quanta():
    out = dict_lines(m.range_change(synth_range_change(swap_range=True), VDD))
    assert out["fine_fc"][0] == pytest.approx(5.28, rel=0.02)
    assert out["coarse_fc"][0] == pytest.approx(1.32, rel=0.02)


def test_range_change_lock_up_fails():
    with pytest.raises(m.MeasureError, match="locked up"):
        m.range_change(synth_range_change(lock_up=True), VDD)


def test_range_change_missing_column_fails():
    cols = synth_range_change()
    del cols["v(range_q)"]
    with pytest.raises(m.MeasureError):
        m.range_change(cols, VDD)


def test_seq_transistor_counts_both_orders():
    cols, trips = synth_channel([(1.5e-9, 3.4e-6)], 1.32e-15)
    late = {tr + 250e-9 for tr in trips[1:]}
    cols["v(pulse_cells)"] = [VDD if any(p <= tk < p + 100e-9 for p in late) else 0.0 for tk in cols["time"]]
    out = dict_lines(m.seq_transistor(cols, VDD))
    assert out["count_cosim"] == [len(trips)]
    assert out["count_cells"] == [len(trips) - 1]
    assert out["count_difference"] == [1]
    cols["v(pulse)"], cols["v(pulse_cells)"] = cols["v(pulse_cells)"], cols["v(pulse)"]
    out = dict_lines(m.seq_transistor(cols, VDD))
    assert out["count_difference"] == [1]


def test_seq_transistor_needs_the_time_after_the_segment():
    cols, _ = synth_channel([(1.5e-9, 3.4e-6)], 1.32e-15, t_end=4.8e-6)
    cols["v(pulse_cells)"] = cols["v(pulse)"]
    with pytest.raises(m.MeasureError, match="1.2 us"):
        m.seq_transistor(cols, VDD)


def test_seq_transistor_counts_a_reset_after_the_current_stops():
    # the segment is 1.0 to 4.4 us; one more PULSE 0.9 us after it, from charge still in flight, counts
    cols, trips = synth_channel([(1.5e-9, 3.4e-6)], 1.32e-15)
    cols["v(pulse_cells)"] = [VDD if (5.3e-6 <= tk < 5.4e-6) else v for tk, v in zip(cols["time"], cols["v(pulse)"])]
    out = dict_lines(m.seq_transistor(cols, VDD))
    assert out["count_cells"] == [out["count_cosim"][0] + 1]
    assert out["count_difference"] == [1]
    # and one 1.3 us after it does not
    cols["v(pulse_cells)"] = [VDD if (5.7e-6 <= tk < 5.8e-6) else v for tk, v in zip(cols["time"], cols["v(pulse)"])]
    out = dict_lines(m.seq_transistor(cols, VDD))
    assert out["count_difference"] == [0]
