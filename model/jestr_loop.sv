`timescale 1ns / 1fs

// Real-number model of the channel's analog loop, from PIX to TRIP. Every parameter can be set by a plusarg of
// its own name (SI units: F, V, V/C, A, s); the defaults are the typical corner's block figures.
module jestr_loop (
    input  real  i_pix,     // detector current out of PIX, A (positive counts)
    input  logic reset,     // RST1 closed while high
    input  logic resetbar,  // ISO closed while high; RST2 closed while low or while RESET is high
    input  logic range_q,   // coarse Cf1 while high
    output logic trip
);
  // pixel and input node
  real c_pix = 500e-15;  // detector capacitance, on PIX
  real c_ain = 351e-15;  // AIN's own capacitance: input device, switches, wiring

  // A1: Cf1 and the rate at which it takes the input node's charge, per range
  real cf1_fine = 186e-15, cf1_coarse = 867e-15;
  real tau_a1_fine = 403e-9, tau_a1_coarse = 156e-9;  // lag of AOUT on a ramp, with PIX on AIN

  // A2: charge gain Cc/Cf2 and its phase advance (lead of GOUT over AOUT on a ramp), per range
  real a2_gain_fine = 31.8, a2_gain_coarse = 31.1;
  real lead_a2_fine = 184e-9, lead_a2_coarse = 39.5e-9;

  // GOUT's level once RST2 has opened, per range: after a cycle's two-clock reset, and after a long one (power-on),
  // in which A1 has settled completely
  real v_start_fine = 0.946, v_start_coarse = 0.924;
  real v_rest_fine = 0.894, v_rest_coarse = 0.903;
  real long_reset = 1e-6;
  // after a short reset GOUT starts off its level by tail and settles with tau_tail: A1's unfinished reset, and
  // what a first-order A1 leaves out of its answer to the charge that waited on PIX
  real tail_fine = 3.8e-3, tail_coarse = 8.9e-3, tau_tail_fine = 264e-9, tau_tail_coarse = 174e-9;

  // comparator: threshold with its offset, delay at three GOUT slopes, release once RST2 restores GOUT
  real v_trip = 0.738;
  real slope_1 = 22e3, slope_2 = 88e3, slope_3 = 350e3;  // V/s
  real delay_1 = 15.4e-9, delay_2 = 12.3e-9, delay_3 = 10.9e-9;
  real release_delay = 11.7e-9;

  // net leakage into the input node in the counting direction
  real i_leak = 100e-15;

  // switch drivers: RESETBAR and RESET edges to the switches' gates
  real iso_open = 387e-12, iso_close = 262e-12, rst2_close = 353e-12, rst2_open = 440e-12, rst1_close = 176e-12,
       rst1_open = 313e-12;

  initial begin
    void'($value$plusargs("c_pix=%f", c_pix));
    void'($value$plusargs("c_ain=%f", c_ain));
    void'($value$plusargs("cf1_fine=%f", cf1_fine));
    void'($value$plusargs("cf1_coarse=%f", cf1_coarse));
    void'($value$plusargs("tau_a1_fine=%f", tau_a1_fine));
    void'($value$plusargs("tau_a1_coarse=%f", tau_a1_coarse));
    void'($value$plusargs("a2_gain_fine=%f", a2_gain_fine));
    void'($value$plusargs("a2_gain_coarse=%f", a2_gain_coarse));
    void'($value$plusargs("lead_a2_fine=%f", lead_a2_fine));
    void'($value$plusargs("lead_a2_coarse=%f", lead_a2_coarse));
    void'($value$plusargs("v_rest_fine=%f", v_rest_fine));
    void'($value$plusargs("v_rest_coarse=%f", v_rest_coarse));
    void'($value$plusargs("v_start_fine=%f", v_start_fine));
    void'($value$plusargs("v_start_coarse=%f", v_start_coarse));
    void'($value$plusargs("tail_fine=%f", tail_fine));
    void'($value$plusargs("tail_coarse=%f", tail_coarse));
    void'($value$plusargs("tau_tail_fine=%f", tau_tail_fine));
    void'($value$plusargs("tau_tail_coarse=%f", tau_tail_coarse));
    void'($value$plusargs("v_trip=%f", v_trip));
    void'($value$plusargs("slope_1=%f", slope_1));
    void'($value$plusargs("slope_2=%f", slope_2));
    void'($value$plusargs("slope_3=%f", slope_3));
    void'($value$plusargs("delay_1=%f", delay_1));
    void'($value$plusargs("delay_2=%f", delay_2));
    void'($value$plusargs("delay_3=%f", delay_3));
    void'($value$plusargs("release_delay=%f", release_delay));
    void'($value$plusargs("i_leak=%f", i_leak));
    void'($value$plusargs("iso_open=%f", iso_open));
    void'($value$plusargs("iso_close=%f", iso_close));
    void'($value$plusargs("rst2_close=%f", rst2_close));
    void'($value$plusargs("rst2_open=%f", rst2_open));
    void'($value$plusargs("rst1_close=%f", rst1_close));
    void'($value$plusargs("rst1_open=%f", rst1_open));
  end

  // switches, each a driver delay behind its control
  logic iso = 1'b1, rst1 = 1'b1, rst2 = 1'b1;
  always @(resetbar) iso <= #((resetbar ? iso_close : iso_open) * 1e9) resetbar;
  always @(reset) rst1 <= #((reset ? rst1_close : rst1_open) * 1e9) reset;
  always @(resetbar or reset) begin
    if (!resetbar || reset) rst2 <= #(rst2_close * 1e9) 1'b1;
    else rst2 <= #(rst2_open * 1e9) 1'b0;
  end

  // state: charge on Cf1 since RST2 opened, the input node's charge not yet on Cf1, the charge held on PIX while
  // ISO is open; all as taken at t_state, with the inputs that hold since then
  real q_cf1 = 0.0, q_node = 0.0, q_pix = 0.0;
  realtime t_state = 0;
  realtime t_rst1 = 0;  // when RST1 last closed
  realtime t_rst2_open = 0;  // when RST2 last opened
  logic settled = 1'b1;  // the last reset was long enough for A1 to settle
  logic iso_now = 1'b1, rst1_now = 1'b1, rst2_now = 1'b1, range_now = 1'b0;
  real i_now = 0.0;

  // range-dependent figures
  function automatic real cf1();
    return range_now ? cf1_coarse : cf1_fine;
  endfunction
  function automatic real a2_gain();
    return range_now ? a2_gain_coarse : a2_gain_fine;
  endfunction
  function automatic real lead_a2();
    return range_now ? lead_a2_coarse : lead_a2_fine;
  endfunction
  // GOUT's level dt after t_state, with no charge on Cf1
  function automatic real v_start(real dt);
    real since;
    if (settled) return range_now ? v_rest_coarse : v_rest_fine;
    since = ($realtime - t_rst2_open) * 1e-9 + dt;
    if (range_now) return v_start_coarse + tail_coarse * $exp(-since / tau_tail_coarse);
    return v_start_fine + tail_fine * $exp(-since / tau_tail_fine);
  endfunction

  // A1 takes the input node's charge q_node at the rate q_node / tau, where tau scales with the node's capacitance
  function automatic real rate();
    real tau;
    tau = range_now ? tau_a1_coarse : tau_a1_fine;
    return iso_now ? 1.0 / tau : (c_pix + c_ain) / (c_ain * tau);
  endfunction

  // charge into the input node: the detector while ISO is closed, and the leak
  function automatic real node_current();
    return (iso_now ? i_now : 0.0) + i_leak;
  endfunction

  // the node's charge dt after t_state, under constant inputs
  function automatic real node_after(real dt);
    real k, j;
    k = rate();
    j = node_current();
    return j / k + (q_node - j / k) * $exp(-k * dt);
  endfunction

  // the charge that GOUT shows dt after t_state: Cf1's charge plus A2's lead times Cf1's charging rate
  function automatic real shown_after(real dt);
    real qn;
    if (rst1_now || rst2_now) return 0.0;
    qn = node_after(dt);
    return q_cf1 + (q_node - qn) + node_current() * dt + lead_a2() * rate() * qn;
  endfunction

  // GOUT = v_start - (Cc / Cf2) (q_cf1 + lead dq_cf1/dt) / Cf1 while RST2 is open
  function automatic real gout_after(real dt);
    if (rst2_now) return v_start(0.0);
    return v_start(dt - ($realtime - t_state) * 1e-9) - a2_gain() * shown_after(dt) / cf1();
  endfunction

  // bring the state to now with the inputs that held since t_state
  task automatic advance();
    real dt, qn;
    dt = ($realtime - t_state) * 1e-9;
    if (dt > 0) begin
      if (rst1_now) begin
        q_cf1 = 0.0;
        q_node = 0.0;
      end else begin
        qn = node_after(dt);
        q_cf1 = q_cf1 + (q_node - qn) + node_current() * dt;
        q_node = qn;
      end
      if (!iso_now) q_pix = q_pix + i_now * dt;
    end
    t_state = $realtime;
  endtask

  // comparator
  event changed;
  logic below = 1'b0;  // GOUT has crossed v_trip since RST2 opened
  realtime t_rise = 0;

  function automatic real comparator_delay(real slope);
    real x;
    if (slope <= slope_1) return delay_1;
    if (slope >= slope_3) return delay_3;
    if (slope <= slope_2) begin
      x = $ln(slope / slope_1) / $ln(slope_2 / slope_1);
      return delay_1 + x * (delay_2 - delay_1);
    end
    x = $ln(slope / slope_2) / $ln(slope_3 / slope_2);
    return delay_2 + x * (delay_3 - delay_2);
  endfunction

  // inputs and switches: bring the state to now, then apply what changed
  always @(i_pix or iso or rst1 or rst2 or range_q) begin
    advance();
    if (iso && !iso_now) begin
      // ISO closes: PIX and AIN share their charge, which A1 then takes onto Cf1
      q_node = q_node + q_pix;
      q_pix = 0.0;
    end else if (!iso && iso_now) begin
      // ISO opens: PIX keeps its share of the node's charge, and the detector's current from now on
      q_pix = q_node * c_pix / (c_pix + c_ain);
      q_node = q_node - q_pix;
    end
    if (rst1 && !rst1_now) t_rst1 = $realtime;
    if (!rst1 && rst1_now) settled = ($realtime - t_rst1) * 1e-9 >= long_reset;
    if (rst1) begin
      q_cf1 = 0.0;
      q_node = 0.0;
      if (iso) q_pix = 0.0;
    end
    if (rst2 && !rst2_now) begin
      below = 1'b0;
      if (trip) begin
        trip <= #(release_delay * 1e9) 1'b0;
      end
    end
    if (!rst2 && rst2_now) begin
      q_cf1 = 0.0;  // A2 held GOUT at its level while RST2 was closed
      t_rst2_open = $realtime;
    end
    iso_now = iso;
    rst1_now = rst1;
    rst2_now = rst2;
    range_now = range_q;
    i_now = i_pix;
    ->changed;
  end

  function automatic real magnitude(real x);
    return x < 0 ? -x : x;
  endfunction

  // the first time after t_state at which GOUT reaches v_trip, or -1 if it does not under the present inputs
  function automatic real crossing();
    real limit, step, lo, hi, mid;
    real q_needed;
    int n;
    if (rst1_now || rst2_now || below) return -1.0;
    if (gout_after(0.0) <= v_trip) return 0.0;
    q_needed = (v_start(0.0) - v_trip) * cf1() / a2_gain();
    // search window: long enough for the node current to bring the needed charge, and at least 20 node time
    // constants, since the node's own charge can reach the threshold with no current at all
    limit = 20.0 / rate();
    if (node_current() > 0) limit = limit + 2.0 * (q_needed + magnitude(q_node) + magnitude(q_cf1)) / node_current();
    step = limit / 256.0;
    lo = 0.0;
    hi = -1.0;
    for (n = 1; n <= 256; n++) begin
      if (gout_after(n * step) <= v_trip) begin
        hi = n * step;
        break;
      end
      lo = n * step;
    end
    if (hi < 0) return -1.0;
    repeat (60) begin
      mid = 0.5 * (lo + hi);
      if (gout_after(mid) <= v_trip) hi = mid;
      else lo = mid;
    end
    return hi;
  endfunction

  initial trip = 1'b0;

  always begin : comparator
    real dt, slope;
    dt = crossing();
    if (dt < 0) @(changed);
    else begin
      fork : wait_crossing
        begin
          #(dt * 1e9);
          advance();
          below = 1'b1;
          slope = (gout_after(0.0) - gout_after(1e-9)) / 1e-9;
          t_rise = $realtime + comparator_delay(slope) * 1e9;
          trip <= #(comparator_delay(slope) * 1e9) 1'b1;
        end
        @(changed);
      join_any
      disable wait_crossing;
    end
  end

  // RST2 restores GOUT: TRIP falls, but never before it has risen
  always @(posedge trip) if (rst2_now) trip <= #(release_delay * 1e9) 1'b0;
endmodule
