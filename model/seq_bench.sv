`timescale 1ns / 1fs

package seq_bench_events;
  localparam int TRIP_RISE = 0, MODEL_TRIP = 1, CROSSING = 2, RESETBAR_FALL = 3, RESETBAR_RISE = 4,
                 RESET_RISE = 5, RESET_FALL = 6, PULSE_RISE = 7, PULSE_FALL = 8, RANGE_Q_MOVE = 9,
                 RST_N_FALL = 10, RST_N_RISE = 11;
  localparam real PERIOD = 100.0;
  localparam real FIRST_EDGE = 50.0;
  localparam real TOLERANCE = 1e-3;

  // d_cosim bridge delays: 0.5 ns in, 1 ns plus half of the 1 ns output edge out
  localparam real BRIDGE_IN = 0.5;
  localparam real BRIDGE_OUT = 1.5;
  localparam real BRIDGES = BRIDGE_IN + BRIDGE_OUT;
endpackage

// one channel: loop model, sequencer, bridge delays, event log
module seq_bench_channel
  import seq_bench_events::*;
#(
    parameter int WD_CYCLES = 65536
) (
    input logic CLK,
    input int   cycle
);
  // stimulus
  real  i_pix = 0.0;
  logic RST_N = 1'b0, RANGE = 1'b0, forced_trip = 1'b0;

  // TRIP: the model's, ORed with one forced by the bench for TRIPs of a chosen shape
  wire loop_trip;
  wire trip = loop_trip | forced_trip;

  // bridges
  wire clk_in, rst_n_in, trip_in, range_in;
  assign #(BRIDGE_IN) clk_in = CLK;
  assign #(BRIDGE_IN) rst_n_in = RST_N;
  assign #(BRIDGE_IN) trip_in = trip;
  assign #(BRIDGE_IN) range_in = RANGE;

  wire reset_out, resetbar_out, pulse_out, range_q_out;
  wire RESET, RESETBAR, PULSE, RANGE_Q;
  assign #(BRIDGE_OUT) RESET = reset_out;
  assign #(BRIDGE_OUT) RESETBAR = resetbar_out;
  assign #(BRIDGE_OUT) PULSE = pulse_out;
  assign #(BRIDGE_OUT) RANGE_Q = range_q_out;

  jestr_seq #(.WD_CYCLES(WD_CYCLES)) seq (
      .CLK(clk_in), .RST_N(rst_n_in), .TRIP(trip_in), .RANGE(range_in),
      .RESET(reset_out), .RESETBAR(resetbar_out), .PULSE(pulse_out), .RANGE_Q(range_q_out));

  jestr_loop loop (.i_pix(i_pix), .reset(RESET), .resetbar(RESETBAR), .range_q(RANGE_Q), .trip(loop_trip));

  // event log
  realtime event_time[$];
  int event_kind[$], event_cycle[$];
  event logged;

  task automatic note(input int kind);
    event_time.push_back($realtime);
    event_kind.push_back(kind);
    event_cycle.push_back(cycle);
    ->logged;
  endtask

  always @(posedge trip) note(TRIP_RISE);
  always @(posedge loop_trip) note(MODEL_TRIP);
  always @(posedge loop.below) note(CROSSING);
  always @(negedge RST_N) note(RST_N_FALL);
  always @(posedge RST_N) note(RST_N_RISE);

  // edges at the switches, first known levels included
  logic reset_was = 1'bx, resetbar_was = 1'bx, pulse_was = 1'bx, range_q_was = 1'bx;
  always @(RESET) begin
    if (RESET === 1'b1 && reset_was !== 1'b1) note(RESET_RISE);
    if (RESET === 1'b0 && reset_was !== 1'b0) note(RESET_FALL);
    reset_was = RESET;
  end
  always @(RESETBAR) begin
    if (RESETBAR === 1'b1 && resetbar_was !== 1'b1) note(RESETBAR_RISE);
    if (RESETBAR === 1'b0 && resetbar_was !== 1'b0) note(RESETBAR_FALL);
    resetbar_was = RESETBAR;
  end
  always @(PULSE) begin
    if (PULSE === 1'b1 && pulse_was !== 1'b1) note(PULSE_RISE);
    if (PULSE === 1'b0 && pulse_was !== 1'b0) note(PULSE_FALL);
    pulse_was = PULSE;
  end
  always @(RANGE_Q) begin
    if ((RANGE_Q === 1'b0 || RANGE_Q === 1'b1) && (range_q_was === 1'b0 || range_q_was === 1'b1)
        && RANGE_Q !== range_q_was)
      note(RANGE_Q_MOVE);
    range_q_was = RANGE_Q;
  end

  // Unknown outputs are taken at the sequencer, XOR-reduced, because Icarus's $isunknown misreads a concatenation
  // of wires.
  realtime first_known = -1.0;
  int unknown_events = 0;
  always @(reset_out or resetbar_out or pulse_out or range_q_out)
    if ((^{reset_out, resetbar_out, pulse_out, range_q_out}) === 1'bx) begin
      if (first_known >= 0) begin
        unknown_events++;
        if (unknown_events <= 3)
          $display("  unknown output at %0.3f ns: RESET %b RESETBAR %b PULSE %b RANGE_Q %b", $realtime, reset_out,
                   resetbar_out, pulse_out, range_q_out);
      end
    end else if (first_known < 0) first_known = $realtime;

  // power-on levels while RST_N is low
  int level_samples = 0, level_misses = 0;
  task automatic sample_levels();
    level_samples++;
    if (!(RESET === 1'b1 && RESETBAR === 1'b1 && PULSE === 1'b0)) begin
      level_misses++;
      if (level_misses <= 3)
        $display("  RST_N low at %0.3f ns: RESET %b RESETBAR %b PULSE %b", $realtime, RESET, RESETBAR, PULSE);
    end
  endtask
  always @(posedge CLK) if (RST_N === 1'b0 && $realtime > 3 * PERIOD) sample_levels();
  always @(negedge RST_N) begin
    #(BRIDGES + 1.0);
    if (RST_N === 1'b0) sample_levels();
  end

  // log reading
  function automatic int count(input int kind, input realtime t0, input realtime t1);
    int n = 0;
    for (int i = 0; i < event_time.size(); i++)
      if (event_kind[i] == kind && event_time[i] >= t0 && event_time[i] <= t1) n++;
    return n;
  endfunction

  function automatic realtime first(input int kind, input realtime t);
    for (int i = 0; i < event_time.size(); i++) if (event_kind[i] == kind && event_time[i] >= t) return event_time[i];
    return -1.0;
  endfunction

  function automatic realtime last(input int kind, input realtime t);
    for (int i = event_time.size() - 1; i >= 0; i--)
      if (event_kind[i] == kind && event_time[i] <= t) return event_time[i];
    return -1.0;
  endfunction

  function automatic int cycle_at(input int kind, input realtime t);
    for (int i = 0; i < event_time.size(); i++)
      if (event_kind[i] == kind && event_time[i] >= t - TOLERANCE && event_time[i] <= t + TOLERANCE)
        return event_cycle[i];
    return -1;
  endfunction

  function automatic bit rst_n_low(input realtime t);
    realtime fall, rise;
    fall = last(RST_N_FALL, t);
    rise = last(RST_N_RISE, t);
    return rise < 0 || fall > rise;
  endfunction

  function automatic bit reset_high(input realtime t);
    return last(RESET_RISE, t + TOLERANCE) > last(RESET_FALL, t + TOLERANCE);
  endfunction

  // clock edges in (t0, t1], time since the last edge
  function automatic int edges(input realtime t0, input realtime t1);
    return $rtoi($floor((t1 - FIRST_EDGE + 1e-6) / PERIOD)) - $rtoi($floor((t0 - FIRST_EDGE + 1e-6) / PERIOD));
  endfunction

  function automatic real phase(input realtime t);
    return t - FIRST_EDGE - PERIOD * $floor((t - FIRST_EDGE + 1e-6) / PERIOD);
  endfunction

  // a change on a clock edge, through both bridges
  function automatic bit on_edge(input realtime t);
    real p;
    p = phase(t);
    return p > BRIDGES - TOLERANCE && p < BRIDGES + TOLERANCE;
  endfunction

  function automatic bit near(input real a, input real b);
    return a > b - TOLERANCE && a < b + TOLERANCE;
  endfunction

  // waits bounded by clock cycles
  task automatic wait_for(input int kind, input int cycles, output realtime t);
    int start, deadline;
    start = event_time.size();
    deadline = cycle + cycles;
    t = -1.0;
    while (t < 0 && cycle < deadline) begin
      @(logged or posedge CLK);
      for (int i = start; i < event_time.size() && t < 0; i++) if (event_kind[i] == kind) t = event_time[i];
    end
  endtask

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
  endtask

  // model trip figures
  function automatic real mean_interval(input realtime t0, input realtime t1);
    realtime a, b;
    int n;
    a = first(MODEL_TRIP, t0);
    b = last(MODEL_TRIP, t1);
    n = count(MODEL_TRIP, t0, t1);
    return n >= 2 ? (b - a) / (n - 1) : -1.0;
  endfunction

  function automatic real mean_rise_to_trip(input realtime t0, input realtime t1);
    real sum = 0.0;
    int n = 0;
    realtime rise, next;
    for (int i = 0; i < event_time.size(); i++)
      if (event_kind[i] == RESETBAR_RISE && event_time[i] >= t0 && event_time[i] <= t1) begin
        rise = event_time[i];
        next = first(MODEL_TRIP, rise);
        if (next > 0 && next <= t1) begin
          sum += next - rise;
          n++;
        end
      end
    return n > 0 ? sum / n : -1.0;
  endfunction

  // cycle statistics over a window
  int cycles_seen, trip_cycles, trips_seen, pulses_seen, late_resetbar, bad_reset, bad_restore, bad_pulse;
  real latency_min, latency_max, phase_min, phase_max;
  int edges_min, edges_max;

  task automatic clear_statistics();
    cycles_seen = 0;
    trip_cycles = 0;
    trips_seen = 0;
    pulses_seen = 0;
    late_resetbar = 0;
    bad_reset = 0;
    bad_restore = 0;
    bad_pulse = 0;
    latency_min = 1e9;
    latency_max = -1e9;
    phase_min = 1e9;
    phase_max = -1e9;
    edges_min = 1000;
    edges_max = -1;
  endtask

  task automatic analyse(input string label, input realtime t0, input realtime t1);
    realtime fall, rise, last_rise, trip_at, reset_rise, reset_fall, pulse_rise, pulse_fall;
    int resets, pulses, wanted, shown;
    bit ok_reset, ok_restore, ok_pulse;
    real latency;
    shown = 0;
    for (int i = 0; i < event_time.size(); i++) begin
      if (event_kind[i] != RESETBAR_FALL || event_time[i] < t0 || event_time[i] > t1) continue;
      fall = event_time[i];
      rise = first(RESETBAR_RISE, fall);
      if (rst_n_low(fall) || (rise >= 0 && count(RST_N_FALL, fall, rise) > 0)) continue;
      cycles_seen++;
      if (rise < 0) begin
        bad_restore++;
        $display("  %s: RESETBAR fell at %0.3f ns and never rose", label, fall);
        continue;
      end
      last_rise = last(RESETBAR_RISE, fall - TOLERANCE);
      trip_at = first(TRIP_RISE, last_rise + TOLERANCE);
      if (trip_at > fall + TOLERANCE) trip_at = -1.0;
      resets = count(RESET_RISE, fall - TOLERANCE, rise + TOLERANCE);
      reset_rise = first(RESET_RISE, fall - TOLERANCE);
      reset_fall = first(RESET_FALL, reset_rise);
      pulses = count(PULSE_RISE, fall - TOLERANCE, rise + TOLERANCE);
      pulses_seen += pulses;
      trips_seen += count(MODEL_TRIP, last_rise + TOLERANCE, rise);
      wanted = (count(TRIP_RISE, last_rise + TOLERANCE, rise) > 0) ? 1 : 0;
      ok_reset = resets == 1 && on_edge(reset_rise) && near(reset_fall - reset_rise, 2 * PERIOD);
      if (trip_at >= 0) begin
        trip_cycles++;
        latency = fall - trip_at;
        if (latency < latency_min) latency_min = latency;
        if (latency > latency_max) latency_max = latency;
        if (phase(trip_at) < phase_min) phase_min = phase(trip_at);
        if (phase(trip_at) > phase_max) phase_max = phase(trip_at);
        if (edges(trip_at, reset_rise - BRIDGES) < edges_min) edges_min = edges(trip_at, reset_rise - BRIDGES);
        if (edges(trip_at, reset_rise - BRIDGES) > edges_max) edges_max = edges(trip_at, reset_rise - BRIDGES);
        if (latency > BRIDGES + 1.0) begin
          late_resetbar++;
          if (shown++ < 5)
            $display("  %s: RESETBAR fell %0.3f ns after the TRIP at %0.3f ns", label, latency, trip_at);
        end
        ok_reset = ok_reset && edges(trip_at, reset_rise - BRIDGES) <= 3;
      end else ok_reset = ok_reset && near(reset_rise, fall) && on_edge(fall);
      ok_restore = reset_fall > 0 && near(rise - reset_fall, PERIOD);
      ok_pulse = pulses == wanted;
      if (pulses == 1) begin
        pulse_rise = first(PULSE_RISE, fall - TOLERANCE);
        pulse_fall = first(PULSE_FALL, pulse_rise);
        ok_pulse = ok_pulse && on_edge(pulse_rise) && near(pulse_fall - pulse_rise, PERIOD);
      end
      if (!ok_reset) begin
        bad_reset++;
        if (shown++ < 5)
          $display("  %s: cycle from %0.3f ns: %0d RESET rises, RESET %0.3f to %0.3f ns", label, fall, resets,
                   reset_rise, reset_fall);
      end
      if (!ok_restore) begin
        bad_restore++;
        if (shown++ < 5)
          $display("  %s: cycle from %0.3f ns: RESETBAR rose %0.3f ns after RESET fell", label, fall,
                   rise - reset_fall);
      end
      if (!ok_pulse) begin
        bad_pulse++;
        if (shown++ < 5)
          $display("  %s: cycle from %0.3f ns: %0d PULSEs where %0d are due", label, fall, pulses, wanted);
      end
    end
  endtask

  // one cycle from a TRIP at t
  task automatic single_cycle(input realtime t, output bit ok, output string detail);
    realtime fall, rise, reset_rise, reset_fall, next_fall;
    int falls, resets, pulses;
    bit further;
    fall = first(RESETBAR_FALL, t);
    rise = first(RESETBAR_RISE, fall);
    falls = count(RESETBAR_FALL, t, rise);
    resets = count(RESET_RISE, t, rise);
    reset_rise = first(RESET_RISE, t);
    reset_fall = first(RESET_FALL, reset_rise);
    pulses = count(PULSE_RISE, t, rise);
    next_fall = first(RESETBAR_FALL, rise);
    further = next_fall > 0 && next_fall < rise + 10 * PERIOD && count(TRIP_RISE, rise, next_fall) == 0;
    ok = fall >= 0 && rise > fall && fall - t <= BRIDGES + 1.0 && falls == 1 && resets == 1 && on_edge(reset_rise)
         && near(reset_fall - reset_rise, 2 * PERIOD) && near(rise - reset_fall, PERIOD) && pulses == 1 && !further;
    detail = $sformatf(
        "RESETBAR fell %0.3f ns after TRIP, %0d falls, %0d RESET of %0.1f ns, back %0.1f ns after, %0d PULSE",
        fall - t, falls, resets, reset_fall - reset_rise, rise - reset_fall, pulses);
    if (further) detail = {detail, ", a further cycle with no TRIP"};
  endtask

  // the uncounted cycle after RST_N rises at t
  task automatic uncounted_after(input realtime t, output bit ok, output string detail, output realtime rise);
    realtime fall, reset_fall, next_fall;
    int pulses, to_fall;
    bit further;
    fall = first(RESETBAR_FALL, t);
    rise = first(RESETBAR_RISE, fall);
    reset_fall = first(RESET_FALL, t);
    pulses = count(PULSE_RISE, t, rise);
    to_fall = edges(t, fall - BRIDGES);
    next_fall = first(RESETBAR_FALL, rise);
    further = next_fall > 0 && next_fall < rise + 10 * PERIOD && count(TRIP_RISE, rise, next_fall) == 0;
    ok = fall >= 0 && rise > fall && on_edge(fall) && to_fall <= 4 && reset_high(fall)
         && count(RESET_RISE, t, rise) == 0 && near(reset_fall - fall, 2 * PERIOD) && near(rise - reset_fall, PERIOD)
         && pulses == 0 && !further;
    detail = $sformatf(
        "RESETBAR fell on edge %0d after RST_N rose, RESET fell %0.1f ns later, RESETBAR back %0.1f ns after, %0d PULSE",
        to_fall, reset_fall - fall, rise - reset_fall, pulses);
    if (further) detail = {detail, ", a further cycle with no TRIP"};
  endtask

  // whole-run rules
  int reset_pulses, reset_misses;
  task automatic reset_widths();
    realtime rise, fall;
    reset_pulses = 0;
    reset_misses = 0;
    for (int i = 0; i < event_time.size(); i++) begin
      if (event_kind[i] != RESET_RISE) continue;
      rise = event_time[i];
      fall = first(RESET_FALL, rise);
      if (rst_n_low(rise) || (fall >= 0 && count(RST_N_FALL, rise, fall) > 0)) continue;
      if (fall < 0) begin
        if ($realtime - rise <= 2 * PERIOD + TOLERANCE) continue;
        fall = $realtime;
      end
      reset_pulses++;
      if (!(on_edge(rise) && near(fall - rise, 2 * PERIOD))) begin
        reset_misses++;
        if (reset_misses <= 3) $display("  RESET high from %0.3f ns for %0.3f ns", rise, fall - rise);
      end
    end
  endtask

  int pulse_count, pulse_misses, unfounded_pulses, doubled_pulses, range_moves, range_misses;
  task automatic pulse_rules();
    realtime rise, fall, since, trip_at, reset_rise, reset_fall;
    bit founded;
    pulse_count = 0;
    pulse_misses = 0;
    unfounded_pulses = 0;
    doubled_pulses = 0;
    for (int i = 0; i < event_time.size(); i++) begin
      if (event_kind[i] != PULSE_RISE) continue;
      rise = event_time[i];
      fall = first(PULSE_FALL, rise);
      if (fall < 0) fall = $realtime;
      pulse_count++;
      if (!(on_edge(rise) && near(fall - rise, PERIOD))) begin
        pulse_misses++;
        if (pulse_misses <= 3) $display("  PULSE high from %0.3f ns for %0.3f ns", rise, fall - rise);
      end

      // founded on a TRIP
      since = last(PULSE_RISE, rise - TOLERANCE);
      if (last(RST_N_FALL, rise) > since) since = last(RST_N_FALL, rise);
      founded = 0;
      trip_at = first(TRIP_RISE, since + TOLERANCE);
      while (trip_at >= 0 && trip_at <= rise && !founded) begin
        if (!rst_n_low(trip_at)) founded = 1;
        trip_at = first(TRIP_RISE, trip_at + TOLERANCE);
      end
      if (!founded) begin
        unfounded_pulses++;
        if (unfounded_pulses <= 3) $display("  PULSE at %0.3f ns with no TRIP since %0.3f ns", rise, since);
      end

      // one PULSE per reset cycle, from RESET's rise until RESETBAR rises again (a trip that the latch took just
      // after a watchdog cycle's starting edge is counted in the release state)
      reset_rise = last(RESET_RISE, rise + TOLERANCE);
      reset_fall = first(RESETBAR_RISE, reset_rise);
      if (reset_fall < 0) reset_fall = $realtime;
      if (reset_rise < 0 || rise > reset_fall + TOLERANCE
          || count(PULSE_RISE, reset_rise - TOLERANCE, rise - TOLERANCE) > 0) begin
        doubled_pulses++;
        if (doubled_pulses <= 3)
          $display("  PULSE at %0.3f ns is not the only one in a reset cycle (RESET %0.3f ns, RESETBAR %0.3f ns)",
                   rise, reset_rise, reset_fall);
      end
    end

    range_moves = 0;
    range_misses = 0;
    for (int i = 0; i < event_time.size(); i++) begin
      if (event_kind[i] != RANGE_Q_MOVE) continue;
      range_moves++;
      if (!reset_high(event_time[i]) || count(RESET_FALL, event_time[i] - TOLERANCE, event_time[i] + TOLERANCE) > 0)
      begin
        range_misses++;
        if (range_misses <= 3) $display("  RANGE_Q moved at %0.3f ns with RESET low", event_time[i]);
      end
    end
  endtask
endmodule

module seq_bench;
  import seq_bench_events::*;

  localparam int WATCHDOG_SHORT = 200;
  localparam int WATCHDOG_PRODUCT = 65536;
  localparam real WINDOW = 16000.0;
  localparam real RELEASE = 1030.0;

  logic CLK = 1'b0;
  int cycle = 0;
  initial begin
    #(FIRST_EDGE);
    forever begin
      CLK = 1'b1;
      #(PERIOD / 2) CLK = 1'b0;
      #(PERIOD / 2);
    end
  end
  always @(posedge CLK) cycle++;

  seq_bench_channel #(.WD_CYCLES(WATCHDOG_SHORT)) channel (.CLK(CLK), .cycle(cycle));
  seq_bench_channel #(.WD_CYCLES(WATCHDOG_PRODUCT)) product (.CLK(CLK), .cycle(cycle));

  // The product watchdog serves the cold corner, whose leak is a few fA, so that channel's model has none and only
  // the watchdog can start a cycle in its 6.5 ms.
  initial product.loop.i_leak = 0.0;

  // checks
  int failures = 0;
  task automatic check(input string name, input bit ok, input string detail);
    $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
    if (!ok) failures++;
  endtask

  task automatic finish();
    $display("FAILURES = %0d", failures);
    $finish;
  endtask

  int cycle_limit = 70000;
  initial begin
    void'($value$plusargs("cycle_limit=%d", cycle_limit));
    wait (cycle >= cycle_limit);
    check("cycle_limit", 0, $sformatf("the bench ran past %0d clock cycles", cycle_limit));
    finish();
  end

  initial
    $display({"PLAN reset_outputs_known poweron_levels poweron_cycle trip_resetbar_at_once trip_reset_two_periods ",
              "trip_restore_one_period trip_one_pulse count_fine_1na count_coarse_1na count_coarse_4na ",
              "count_fine_025na range_to_coarse range_to_fine range_through_rst_n rstn_in_reset rstn_in_hold ",
              "glitch_trip_after_model hold_trip_inside hold_trip_over_clear glitch_trip_quiet held_trip_waits ",
              "watchdog_period watchdog_uncounted watchdog_trip_latched_before watchdog_trip_in_flight ",
              "watchdog_product outputs_never_unknown reset_always_two_periods pulse_always_one_period ",
              "no_pulse_without_trip range_q_only_in_reset one_pulse_per_reset cycle_limit"});

  // figures that later cases compare with
  real fine_interval = -1.0, coarse_interval = -1.0, fine_rise_to_trip = -1.0, coarse_rise_to_trip = -1.0;

  function automatic bit close_to(input real value, input real reference, input real share);
    return reference > 0 && value > reference * (1.0 - share) && value < reference * (1.0 + share);
  endfunction

  // steady current: PULSEs in 16 us against the charge over the model's own quantum
  task automatic steady(input string name, input real amps, output real interval, output real rise_to_trip,
                        output realtime t_begin, output realtime t_end);
    realtime t_first, t_second, t0, t1, t;
    real expected;
    int counted;
    channel.i_pix = amps;
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t_first);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t_second);
    interval = -1.0;
    rise_to_trip = -1.0;
    t_begin = t_second;
    t_end = $realtime;
    if (t_first < 0 || t_second < 0) begin
      check({"count_", name}, 0, $sformatf("fewer than two trips at %0.2f nA", amps * 1e9));
      return;
    end
    t0 = t_second + 0.37 * (t_second - t_first);
    t1 = t0 + WINDOW;
    channel.wait_until(t1 + 1.5 * (t_second - t_first));
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    channel.wait_for(RESETBAR_RISE, 20, t_end);
    if (t_end < 0) t_end = $realtime;
    interval = channel.mean_interval(t_second, t_end);
    rise_to_trip = channel.mean_rise_to_trip(t_second, t_end);
    expected = WINDOW / interval;
    counted = channel.count(PULSE_RISE, t0, t1);
    check({"count_", name}, interval > 0 && counted >= expected - 1.0 && counted <= expected + 1.0,
          $sformatf("%0d PULSEs in %0.0f us at %0.2f nA, charge over quantum %0.3f (quantum %0.4f fC from %0d trips)",
                    counted, WINDOW / 1000.0, amps * 1e9, expected, amps * interval * 1e6,
                    channel.count(MODEL_TRIP, t_second, t_end)));
  endtask

  // RANGE changed half-way through a quantum
  task automatic range_change(input bit coarse, input real rise_to_trip, output realtime t_change);
    realtime rise;
    channel.wait_for(RESETBAR_RISE, 2 * WATCHDOG_SHORT, rise);
    channel.wait_until($realtime + 0.5 * rise_to_trip);
    channel.RANGE = coarse;
    t_change = $realtime;
  endtask

  // The first quantum on a new range differs from the steady one by the charge that A1 still held at the trip
  // (15% on the fine range in the model), so it is held to 25%. The ranges differ fourfold.
  task automatic range_result(input string name, input realtime t_change, input real old_interval,
                              input real new_interval);
    realtime last_trip, first_trip, second_trip, move, reset_rise, reset_fall;
    int moves;
    last_trip = channel.last(MODEL_TRIP, t_change);
    first_trip = channel.first(MODEL_TRIP, t_change);
    second_trip = channel.first(MODEL_TRIP, first_trip + TOLERANCE);
    moves = channel.count(RANGE_Q_MOVE, t_change, second_trip);
    move = channel.first(RANGE_Q_MOVE, t_change);
    reset_rise = channel.first(RESET_RISE, first_trip);
    reset_fall = channel.first(RESET_FALL, reset_rise);
    check(name, last_trip > 0 && second_trip > 0 && moves == 1 && move > reset_rise && move < reset_fall
          && close_to(first_trip - last_trip, old_interval, 0.1) && close_to(second_trip - first_trip, new_interval, 0.25),
          $sformatf({"RANGE_Q moved %0d time(s), %0.1f ns after RESET rose (RESET high %0.1f ns); quantum in ",
                     "progress %0.1f ns (old range %0.1f ns), next %0.1f ns (new range %0.1f ns)"},
                    moves, move - reset_rise, reset_fall - reset_rise, first_trip - last_trip, old_interval,
                    second_trip - first_trip, new_interval));
  endtask

  // RST_N low for three periods
  task automatic rst_n_pulse(input string name, input realtime trip_at);
    realtime asserted, released, rise, next_trip, next_pulse;
    int samples, misses, completed, between;
    bit ok;
    string detail;
    samples = channel.level_samples;
    misses = channel.level_misses;
    asserted = $realtime;
    channel.RST_N = 1'b0;
    #(3 * PERIOD);
    channel.RST_N = 1'b1;
    released = $realtime;
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, next_trip);
    channel.wait_for(PULSE_RISE, 5, next_pulse);
    channel.uncounted_after(released, ok, detail, rise);
    completed = channel.count(PULSE_RISE, trip_at, asserted);
    between = channel.count(PULSE_RISE, asserted, next_trip);
    check(name, ok && channel.level_samples - samples >= 3 && channel.level_misses == misses && completed == 1
          && between == 0 && next_trip > rise && next_pulse > 0,
          $sformatf({"RST_N low %0.1f ns after the trip: power-on levels missed %0d of %0d samples; PULSEs for ",
                     "the completed quantum %0d, from RST_N to the next trip %0d; %s; next trip counted %0d"},
                    asserted - trip_at, channel.level_misses - misses, channel.level_samples - samples, completed,
                    between, detail, next_pulse > 0));
  endtask

  // forced TRIP pulse
  task automatic force_trip(input real width);
    channel.forced_trip = 1'b1;
    #(width);
    channel.forced_trip = 1'b0;
  endtask

  // five 3 ns glitches, 20 ns apart
  task automatic glitches();
    repeat (5) begin
      force_trip(3.0);
      #17;
    end
  endtask

  task automatic main_sequence();
    realtime t, t_begin, t_end, t_change, rise, fall, trip_at, reset_fall, glitch_at;
    realtime first_begin, first_end, coarse_begin, coarse_end;
    real interval, rise_to_trip;
    bit ok;
    string detail;

    // fine, 1 nA
    steady("fine_1na", 1e-9, fine_interval, fine_rise_to_trip, first_begin, first_end);

    // to coarse mid-quantum, coarse at 1 nA
    range_change(1'b1, fine_rise_to_trip, t_change);
    steady("coarse_1na", 1e-9, coarse_interval, coarse_rise_to_trip, coarse_begin, coarse_end);
    range_result("range_to_coarse", t_change, fine_interval, coarse_interval);

    // and back to fine
    range_change(1'b0, coarse_rise_to_trip, t_change);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    range_result("range_to_fine", t_change, coarse_interval, fine_interval);

    // RANGE held through an RST_N pulse
    channel.wait_for(RESETBAR_RISE, 2 * WATCHDOG_SHORT, rise);
    channel.wait_until($realtime + 0.5 * fine_rise_to_trip);
    channel.RANGE = 1'b1;
    #50;
    channel.RST_N = 1'b0;
    #(3 * PERIOD);
    channel.RST_N = 1'b1;
    t = $realtime;
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, trip_at);
    channel.uncounted_after(t, ok, detail, rise);
    check("range_through_rst_n", ok && channel.RANGE_Q === 1'b1 && trip_at > rise
          && channel.count(RANGE_Q_MOVE, rise, trip_at) == 0 && close_to(trip_at - rise, coarse_rise_to_trip, 0.15),
          $sformatf("%s; RANGE_Q %b after it; first quantum %0.1f ns from RESETBAR rising (coarse %0.1f, fine %0.1f)",
                    detail, channel.RANGE_Q, trip_at - rise, coarse_rise_to_trip, fine_rise_to_trip));

    // coarse, 4 nA
    steady("coarse_4na", 4e-9, interval, rise_to_trip, t_begin, t_end);
    channel.clear_statistics();
    channel.analyse("fine 1 nA", first_begin, first_end);
    channel.analyse("coarse 1 nA", coarse_begin, coarse_end);
    channel.analyse("coarse 4 nA", t_begin, t_end);

    // fine, 0.25 nA
    channel.RANGE = 1'b0;
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    steady("fine_025na", 0.25e-9, interval, rise_to_trip, t_begin, t_end);
    channel.analyse("fine 0.25 nA", t_begin, t_end);

    check("trip_resetbar_at_once", channel.trip_cycles >= 20 && channel.late_resetbar == 0,
          $sformatf("%0d model trips at phases %0.1f to %0.1f ns after a clock edge: RESETBAR fell %0.3f to %0.3f ns later",
                    channel.trip_cycles, channel.phase_min, channel.phase_max, channel.latency_min,
                    channel.latency_max));
    check("trip_reset_two_periods", channel.trip_cycles >= 20 && channel.bad_reset == 0,
          $sformatf("%0d of %0d cycles with other than one RESET of two periods from a clock edge; RESET rose on edge %0d to %0d after TRIP",
                    channel.bad_reset, channel.cycles_seen, channel.edges_min, channel.edges_max));
    check("trip_restore_one_period", channel.trip_cycles >= 20 && channel.bad_restore == 0,
          $sformatf("%0d of %0d cycles with RESETBAR back other than one period after RESET fell",
                    channel.bad_restore, channel.cycles_seen));
    check("trip_one_pulse", channel.trip_cycles >= 20 && channel.bad_pulse == 0
          && channel.pulses_seen == channel.trips_seen,
          $sformatf("%0d of %0d cycles with other than one PULSE of one period; %0d PULSEs for %0d model trips",
                    channel.bad_pulse, channel.cycles_seen, channel.pulses_seen, channel.trips_seen));

    // RST_N in the second RESET period and in the hold
    channel.i_pix = 1e-9;
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, trip_at);
    channel.wait_for(PULSE_FALL, 10, t);
    #48;
    rst_n_pulse("rstn_in_reset", trip_at);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, trip_at);
    channel.wait_for(RESET_FALL, 10, t);
    #48;
    rst_n_pulse("rstn_in_hold", trip_at);

    // glitches after a model trip
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, trip_at);
    #10;
    glitches();
    channel.wait_for(RESETBAR_RISE, 20, rise);
    channel.single_cycle(trip_at, ok, detail);
    check("glitch_trip_after_model", ok, detail);

    // A TRIP in the hold cycle finds the latch still set, and one that has fallen by the clearing edge joins the
    // cycle in progress. It carries no charge, because RST2 holds GOUT at VCM in the hold, and the charge arriving
    // meanwhile waits on PIX for the next quantum.
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, trip_at);
    channel.wait_for(RESET_FALL, 10, reset_fall);
    #48;
    force_trip(6.0);
    channel.wait_for(RESETBAR_RISE, 10, rise);
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, t);
    channel.wait_until(t + 5 * PERIOD);
    channel.single_cycle(trip_at, ok, detail);
    check("hold_trip_inside", ok && channel.near(rise - reset_fall, PERIOD) && close_to(t - trip_at, fine_interval, 0.1)
          && channel.count(PULSE_RISE, rise, t) == 0 && channel.count(PULSE_RISE, t, t + 5 * PERIOD) == 1,
          $sformatf("%s; next quantum %0.1f ns (steady %0.1f ns) with %0d PULSE",
                    detail, t - trip_at, fine_interval, channel.count(PULSE_RISE, t, t + 5 * PERIOD)));

    // A TRIP still high at the clearing edge keeps the latch set, so RESETBAR stays low and one more counted cycle
    // follows.
    channel.wait_for(MODEL_TRIP, 2 * WATCHDOG_SHORT, trip_at);
    channel.wait_for(RESET_FALL, 10, reset_fall);
    #48;
    force_trip(PERIOD - 48 + 30);
    channel.wait_for(RESETBAR_RISE, 20, rise);
    check("hold_trip_over_clear", rise > 0 && channel.count(RESETBAR_RISE, trip_at, reset_fall + PERIOD + 1.0) == 0
          && channel.count(RESET_RISE, trip_at, rise) == 2 && channel.count(PULSE_RISE, trip_at, rise) == 2
          && channel.near(rise - channel.last(RESET_FALL, rise), PERIOD),
          $sformatf("RESETBAR low for %0.1f ns with %0d RESET pulses and %0d PULSEs, back %0.1f ns after RESET fell",
                    rise - trip_at, channel.count(RESET_RISE, trip_at, rise), channel.count(PULSE_RISE, trip_at, rise),
                    rise - channel.last(RESET_FALL, rise)));

    // no current from here on
    channel.i_pix = 0.0;
    repeat (20) @(posedge CLK);

    // glitches on a quiet channel, across an edge
    @(posedge CLK);
    #70;
    glitch_at = $realtime;
    glitches();
    channel.wait_for(RESETBAR_RISE, 20, rise);
    channel.single_cycle(glitch_at, ok, detail);
    check("glitch_trip_quiet", ok, detail);

    // TRIP held high for ten periods
    repeat (20) @(posedge CLK);
    #30;
    t = $realtime;
    force_trip(10 * PERIOD);
    channel.wait_for(RESETBAR_RISE, 20, rise);
    channel.wait_until(rise + 11 * PERIOD);
    fall = channel.first(RESETBAR_FALL, t);
    check("held_trip_waits", fall >= 0 && fall - t <= BRIDGES + 1.0 && channel.count(RESETBAR_RISE, t, t + 10 * PERIOD) == 0
          && rise > 0 && channel.on_edge(rise) && channel.edges(t + 10 * PERIOD, rise - BRIDGES) == 3
          && channel.count(RESET_RISE, t, rise) == 1 && channel.count(PULSE_RISE, t, rise) == 1
          && channel.count(RESETBAR_FALL, rise, rise + 10 * PERIOD) == 0,
          $sformatf("RESETBAR fell %0.3f ns after TRIP, rose on edge %0d after TRIP fell; %0d RESET, %0d PULSE, %0d further cycles",
                    fall - t, channel.edges(t + 10 * PERIOD, rise - BRIDGES), channel.count(RESET_RISE, t, rise),
                    channel.count(PULSE_RISE, t, rise), channel.count(RESETBAR_FALL, rise, rise + 10 * PERIOD)));

    // watchdog
    watchdog_cases(rise);
  endtask

  // delay from a 1 nA step to the model's TRIP
  task automatic step_delay(input real idle, inout realtime rise, output real delay);
    realtime step, trip_at;
    channel.wait_until(rise + idle);
    step = $realtime;
    channel.i_pix = 1e-9;
    channel.wait_for(MODEL_TRIP, 100, trip_at);
    channel.i_pix = 0.0;
    delay = trip_at > 0 ? trip_at - step : -1.0;
    channel.wait_for(RESETBAR_RISE, 20, rise);
    channel.wait_for(RESETBAR_RISE, WATCHDOG_SHORT + 20, rise);
  endtask

  task automatic watchdog_cases(input realtime rise);
    realtime first_fall, first_rise, second_fall, second_rise, trip_at, start_edge, step, case_rise, crossing, fall;
    real delay_near, delay_far, idle_far, slope, idle;
    int idle_first, idle_second, pulses, resets;
    int latched_total, latched_good, flight_total, flight_good;
    real offsets[6];
    string latched_detail, flight_detail;
    bit made, ok;

    channel.wait_for(RESETBAR_FALL, WATCHDOG_SHORT + 10, first_fall);
    channel.wait_for(RESETBAR_RISE, 10, first_rise);
    channel.wait_for(RESETBAR_FALL, WATCHDOG_SHORT + 10, second_fall);
    channel.wait_for(RESETBAR_RISE, 10, second_rise);
    idle_first = channel.cycle_at(RESETBAR_FALL, first_fall) - channel.cycle_at(RESETBAR_RISE, rise);
    idle_second = channel.cycle_at(RESETBAR_FALL, second_fall) - channel.cycle_at(RESETBAR_RISE, first_rise);
    check("watchdog_period", second_rise > 0 && idle_first == WATCHDOG_SHORT && idle_second == WATCHDOG_SHORT
          && channel.near(first_fall - rise, WATCHDOG_SHORT * PERIOD)
          && channel.count(TRIP_RISE, rise, second_rise) == 0,
          $sformatf("WD_CYCLES %0d: cycles after %0d and %0d clock periods of idle, %0d TRIPs",
                    WATCHDOG_SHORT, idle_first, idle_second, channel.count(TRIP_RISE, rise, second_rise)));
    channel.clear_statistics();
    channel.analyse("watchdog", first_fall, second_fall);
    check("watchdog_uncounted", channel.cycles_seen == 2 && channel.trip_cycles == 0 && channel.bad_reset == 0
          && channel.bad_restore == 0 && channel.bad_pulse == 0 && channel.pulses_seen == 0,
          $sformatf("%0d cycles: %0d with other than one RESET of two periods from RESETBAR's fall, %0d not back one period after, %0d PULSEs",
                    channel.cycles_seen, channel.bad_reset, channel.bad_restore, channel.pulses_seen));

    // The model makes each trip with a 1 nA step timed to a chosen offset from the watchdog's starting edge. The
    // step's delay is taken at two idle times, the second 600 ns short of that edge, because the leak brings the trip
    // forward with idle time (0.1 ns a us at the model's typical leak). At the positive offsets GOUT crosses the threshold before RESETBAR
    // falls, and TRIP reaches the sequencer after the edge only through the comparator's delay.
    step_delay(2000.0, rise, delay_near);
    idle_far = WATCHDOG_SHORT * PERIOD - BRIDGES - 600.0 - delay_near;
    step_delay(idle_far, rise, delay_far);
    slope = (delay_far - delay_near) / (idle_far - 2000.0);

    offsets = '{-240.0, -140.0, -40.0, -5.0, 3.0, 8.0};
    latched_total = 0;
    latched_good = 0;
    flight_total = 0;
    flight_good = 0;
    latched_detail = "";
    flight_detail = "";
    foreach (offsets[k]) begin
      start_edge = rise - BRIDGES + WATCHDOG_SHORT * PERIOD;
      idle = (start_edge + offsets[k] - rise - delay_far + idle_far * slope) / (1.0 + slope);
      step = rise + idle;
      channel.wait_until(step);
      channel.i_pix = 1e-9;
      channel.wait_for(MODEL_TRIP, 100, trip_at);
      channel.i_pix = 0.0;
      channel.wait_for(RESETBAR_RISE, 20, case_rise);
      crossing = channel.last(CROSSING, trip_at);
      fall = channel.first(RESETBAR_FALL, step);
      pulses = channel.count(PULSE_RISE, step, case_rise);
      resets = channel.count(RESET_RISE, step, case_rise);
      made = trip_at > 0 && trip_at - start_edge > offsets[k] - 0.5 && trip_at - start_edge < offsets[k] + 0.5
             && crossing < fall && channel.near(channel.first(RESET_RISE, step), start_edge + BRIDGES);
      ok = made && case_rise > 0 && pulses == 1 && resets == 1 && channel.count(RESETBAR_FALL, step, case_rise) == 1;
      if (offsets[k] < 0) begin
        latched_total++;
        if (ok) latched_good++;
        if (latched_detail != "") latched_detail = {latched_detail, ","};
        latched_detail = {latched_detail, $sformatf(" %0.1f ns: %0d PULSE %0d RESET", trip_at - start_edge, pulses,
                                                    resets)};
        if (!made) latched_detail = {latched_detail, " (case not made)"};
      end else begin
        flight_total++;
        if (ok) flight_good++;
        if (flight_detail != "") flight_detail = {flight_detail, "; "};
        flight_detail = {flight_detail, $sformatf(
                         "TRIP %0.1f ns after the edge, GOUT crossed %0.1f ns before RESETBAR fell: %0d PULSE %0d RESET",
                         trip_at - start_edge, fall - crossing, pulses, resets)};
        if (!made) flight_detail = {flight_detail, " (case not made)"};
      end
      if (!made)
        $display("  watchdog case at %0.0f ns not made: TRIP %0.3f ns and RESET %0.3f ns from the predicted edge",
                 offsets[k], trip_at - start_edge, channel.first(RESET_RISE, step) - start_edge);

      // a clean watchdog cycle before the next case
      channel.wait_for(RESETBAR_RISE, WATCHDOG_SHORT + 20, rise);
    end
    check("watchdog_trip_latched_before", latched_good == latched_total,
          $sformatf("TRIP before the watchdog's starting edge by%s", latched_detail));
    check("watchdog_trip_in_flight", flight_good == flight_total, flight_detail);
  endtask

  // product watchdog period, by clock cycles
  task automatic product_sequence(input realtime rise);
    realtime fall, second_rise, reset_fall;
    int idle;
    product.wait_for(RESETBAR_FALL, WATCHDOG_PRODUCT + 100, fall);
    product.wait_for(RESETBAR_RISE, 10, second_rise);
    idle = product.cycle_at(RESETBAR_FALL, fall) - product.cycle_at(RESETBAR_RISE, rise);
    reset_fall = product.first(RESET_FALL, fall);
    check("watchdog_product", second_rise > 0 && idle == WATCHDOG_PRODUCT && product.near(fall - rise, idle * PERIOD)
          && product.near(product.first(RESET_RISE, fall), fall) && product.near(reset_fall - fall, 2 * PERIOD)
          && product.near(second_rise - reset_fall, PERIOD) && product.count(PULSE_RISE, rise, second_rise) == 0
          && product.count(TRIP_RISE, rise, second_rise) == 0,
          $sformatf("WD_CYCLES %0d: cycle after %0d clock periods of idle, RESET %0.1f ns, RESETBAR back %0.1f ns after, %0d PULSE, %0d TRIP",
                    WATCHDOG_PRODUCT, idle, reset_fall - fall, second_rise - reset_fall,
                    product.count(PULSE_RISE, rise, second_rise), product.count(TRIP_RISE, rise, second_rise)));
  endtask

  initial begin
    realtime rise, product_rise;
    bit ok, product_ok;
    string detail, product_detail;

    // power-on, every register unknown
    #(RELEASE);
    check("reset_outputs_known", channel.first_known >= 0 && channel.first_known <= 3 * PERIOD
          && product.first_known >= 0 && product.first_known <= 3 * PERIOD,
          $sformatf("outputs known from %0.3f ns and %0.3f ns with RST_N low", channel.first_known,
                    product.first_known));
    check("poweron_levels", channel.level_samples >= 5 && channel.level_misses == 0 && product.level_misses == 0,
          $sformatf("RESET and RESETBAR high and PULSE low at %0d of %0d clock edges with RST_N low",
                    channel.level_samples - channel.level_misses, channel.level_samples));
    channel.RST_N = 1'b1;
    product.RST_N = 1'b1;
    repeat (20) @(posedge CLK);
    channel.uncounted_after(RELEASE, ok, detail, rise);
    product.uncounted_after(RELEASE, product_ok, product_detail, product_rise);
    check("poweron_cycle", ok && product_ok, {detail, "; ", product_detail});

    fork
      main_sequence();
      product_sequence(product_rise);
    join

    // whole run, both channels
    channel.reset_widths();
    product.reset_widths();
    channel.pulse_rules();
    product.pulse_rules();
    check("outputs_never_unknown", channel.unknown_events == 0 && product.unknown_events == 0,
          $sformatf("%0d and %0d unknown output events after the outputs were first known", channel.unknown_events,
                    product.unknown_events));
    check("reset_always_two_periods", channel.reset_misses == 0 && product.reset_misses == 0
          && channel.reset_pulses > 50,
          $sformatf("%0d of %0d RESET pulses other than two periods from a clock edge",
                    channel.reset_misses + product.reset_misses, channel.reset_pulses + product.reset_pulses));
    check("pulse_always_one_period", channel.pulse_misses == 0 && product.pulse_misses == 0,
          $sformatf("%0d of %0d PULSEs other than one period from a clock edge",
                    channel.pulse_misses + product.pulse_misses, channel.pulse_count + product.pulse_count));
    check("no_pulse_without_trip", channel.unfounded_pulses == 0 && product.unfounded_pulses == 0,
          $sformatf("%0d of %0d PULSEs with no TRIP since the last PULSE",
                    channel.unfounded_pulses + product.unfounded_pulses, channel.pulse_count + product.pulse_count));
    check("range_q_only_in_reset", channel.range_misses == 0 && product.range_misses == 0 && channel.range_moves >= 4,
          $sformatf("%0d of %0d RANGE_Q moves with RESET low", channel.range_misses + product.range_misses,
                    channel.range_moves + product.range_moves));
    check("one_pulse_per_reset", channel.doubled_pulses == 0 && product.doubled_pulses == 0,
          $sformatf("%0d PULSEs outside a reset cycle or second in one", channel.doubled_pulses + product.doubled_pulses));
    check("cycle_limit", 1, $sformatf("ended after %0d of %0d clock cycles", cycle, cycle_limit));
    finish();
  end
endmodule
