`timescale 1ns / 1ps
module seq_tb;
  localparam real TCK = 100.0;  // 10 MHz
  localparam int WD = 64;

  logic CLK = 1'b0, RST_N = 1'b1, TRIP = 1'b0, RANGE = 1'b0;
  wire RESET, RESETBAR, PULSE, RANGE_Q;

  jestr_seq #(.WD_CYCLES(WD)) dut (
      .CLK(CLK), .RST_N(RST_N), .TRIP(TRIP), .RANGE(RANGE),
      .RESET(RESET), .RESETBAR(RESETBAR), .PULSE(PULSE), .RANGE_Q(RANGE_Q));

  always #(TCK / 2) CLK = ~CLK;

  // bookkeeping
  int failures = 0;
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) $display("CHECK %s PASS %s", name, detail);
    else begin
      $display("CHECK %s FAIL %s", name, detail);
      failures++;
    end
  endtask

  // counters of events, cleared by each scenario
  int n_reset_rise = 0, n_pulse_cyc = 0, n_rb_fall = 0, n_rb_rise = 0;
  realtime t_reset_rise = 0, t_reset_fall = 0, t_rb_fall = 0, t_rb_rise = 0;
  bit reset_rise_in_por = 0;  // the RESET rise caused by RST_N itself (the power-on level)
  always @(posedge RESET) begin n_reset_rise++; t_reset_rise = $realtime; reset_rise_in_por = !RST_N; end
  always @(negedge RESET) t_reset_fall = $realtime;
  always @(negedge RESETBAR) begin n_rb_fall++; t_rb_fall = $realtime; end
  always @(posedge RESETBAR) begin n_rb_rise++; t_rb_rise = $realtime; end
  always @(posedge CLK) if (PULSE === 1'b1) n_pulse_cyc++;
  task automatic clear_counts();
    n_reset_rise = 0; n_pulse_cyc = 0; n_rb_fall = 0; n_rb_rise = 0;
  endtask

  // monitors
  bit armed = 0;          // X/Z monitor armed once RST_N has fallen
  int n_xz = 0, n_range_bad = 0, n_reset_width_bad = 0, n_pulse_width_bad = 0;
  always @(CLK or RESET or RESETBAR or PULSE or RANGE_Q)
    if (armed && ((^{RESET, RESETBAR, PULSE, RANGE_Q}) === 1'bx)) begin
      if (n_xz == 0) $display("  X/Z on an output at %0t: RESET=%b RESETBAR=%b PULSE=%b RANGE_Q=%b", $realtime, RESET,
                              RESETBAR, PULSE, RANGE_Q);
      n_xz++;
    end
  always @(RANGE_Q) if (armed && RESET !== 1'b1) begin
    n_range_bad++;
    $display("  RANGE_Q moved while RESET low at %0t", $realtime);
  end
  // RESET width: exactly two clock periods (pulses that start while RST_N is low are the power-on one, skipped)
  always @(negedge RESET) if (armed && !reset_rise_in_por && t_reset_rise > 0) begin
    if ($realtime - t_reset_rise < 2 * TCK - 1 || $realtime - t_reset_rise > 2 * TCK + 1) begin
      n_reset_width_bad++;
      $display("  RESET high for %0.1f ns at %0t", $realtime - t_reset_rise, $realtime);
    end
  end
  realtime t_pulse_rise = 0;
  always @(posedge PULSE) t_pulse_rise = $realtime;
  always @(negedge PULSE) if (armed && t_pulse_rise > 0)
    if ($realtime - t_pulse_rise < TCK - 1 || $realtime - t_pulse_rise > TCK + 1) begin
      n_pulse_width_bad++;
      $display("  PULSE high for %0.1f ns at %0t", $realtime - t_pulse_rise, $realtime);
    end

  // a cycle that neither TRIP nor RST_N started is the watchdog's: exactly WD idle cycles after the last one
  bit trip_since_rise = 0, rst_since_fall = 1;
  int n_watchdog_bad = 0, n_watchdog_seen = 0;
  realtime t_last_rise = 0;
  always @(posedge TRIP) trip_since_rise = 1;
  always @(negedge RST_N) rst_since_fall = 1;
  always @(posedge RESETBAR) begin
    trip_since_rise = 0;
    t_last_rise = $realtime;
  end
  always @(negedge RESETBAR) if (armed && RST_N === 1'b1) begin
    if (!trip_since_rise && !rst_since_fall) begin
      n_watchdog_seen++;
      if ($realtime - t_last_rise < WD * TCK - 1 || $realtime - t_last_rise > WD * TCK + 1) begin
        n_watchdog_bad++;
        $display("  watchdog cycle %0.1f clock periods after the last one at %0t", ($realtime - t_last_rise) / TCK,
                 $realtime);
      end
    end
    rst_since_fall = 0;
  end

  // wait until a given phase after the next rising clock edge
  task automatic after_edge(input realtime dt);
    @(posedge CLK);
    #(dt);
  endtask

  // scenarios
  realtime t0;
  bit ok;
  initial begin

    // power-on
    #13 RST_N = 1'b0;
    #1 armed = 1;
    #486;
    check("poweron_levels", RESET === 1'b1 && RESETBAR === 1'b1 && PULSE === 1'b0,
          $sformatf("RESET=%b RESETBAR=%b PULSE=%b while RST_N low", RESET, RESETBAR, PULSE));
    clear_counts();
    t0 = $realtime;
    RST_N = 1'b1;  // released between edges
    #(20 * TCK);
    check("poweron_cycle", n_rb_fall == 1 && n_rb_rise == 1 && t_reset_fall - t_rb_fall > 2 * TCK - 1
          && t_reset_fall - t_rb_fall < 2 * TCK + 1 && t_rb_rise - t_reset_fall > TCK - 1
          && t_rb_rise - t_reset_fall < TCK + 1 && RESET === 1'b0 && RESETBAR === 1'b1,
          $sformatf("RESETBAR falls %0d rises %0d, RESET high %0.1f ns after RESETBAR fell, RESETBAR back %0.1f ns after RESET fell",
                    n_rb_fall, n_rb_rise, t_reset_fall - t_rb_fall, t_rb_rise - t_reset_fall));
    check("poweron_no_pulse", n_pulse_cyc == 0, $sformatf("%0d PULSE cycles", n_pulse_cyc));

    // short TRIP that rises and falls between two clock edges
    clear_counts();
    after_edge(20);
    TRIP = 1'b1;
    #1 ok = (RESETBAR === 1'b0);
    #29 TRIP = 1'b0;  // 30 ns wide, falls 50 ns after the edge, before the next one
    #(15 * TCK);
    check("short_trip_resetbar_at_once", ok, "RESETBAR low 1 ns after TRIP rose");
    check("short_trip_one_cycle", n_reset_rise == 1 && n_pulse_cyc == 1 && n_rb_fall == 1 && n_rb_rise == 1,
          $sformatf("%0d RESET pulses, %0d PULSE cycles, RESETBAR fell %0d rose %0d", n_reset_rise, n_pulse_cyc,
                    n_rb_fall, n_rb_rise));
    check("short_trip_reset_2cyc", t_reset_fall - t_reset_rise > 2 * TCK - 1 && t_reset_fall - t_reset_rise < 2 * TCK + 1,
          $sformatf("RESET high %0.1f ns", t_reset_fall - t_reset_rise));
    check("short_trip_restore_1cyc", t_rb_rise - t_reset_fall > TCK - 1 && t_rb_rise - t_reset_fall < TCK + 1,
          $sformatf("RESETBAR rose %0.1f ns after RESET fell", t_rb_rise - t_reset_fall));

    // glitching TRIP: five 15 ns pulses 40 ns apart, then low
    clear_counts();
    after_edge(5);
    repeat (5) begin
      TRIP = 1'b1;
      #15 TRIP = 1'b0;
      #25;
    end
    #(20 * TCK);
    check("glitch_trip_one_cycle", n_reset_rise == 1 && n_pulse_cyc == 1 && n_rb_fall == 1 && n_rb_rise == 1,
          $sformatf("%0d RESET pulses, %0d PULSE cycles, RESETBAR fell %0d rose %0d", n_reset_rise, n_pulse_cyc,
                    n_rb_fall, n_rb_rise));

    // TRIP held high past the reset: RESETBAR stays low until the synchronised TRIP reads low
    clear_counts();
    after_edge(30);
    TRIP = 1'b1;
    #(9 * TCK);  // RESET has long fallen
    ok = (RESETBAR === 1'b0);
    TRIP = 1'b0;
    t0 = $realtime;
    #(8 * TCK);
    check("held_trip_waits", ok && n_rb_rise == 1 && t_rb_rise - t0 > TCK && t_rb_rise - t0 < 4 * TCK
          && n_reset_rise == 1 && n_pulse_cyc == 1,
          $sformatf("RESETBAR low while TRIP high: %0d; rose %0.1f ns after TRIP fell; %0d RESET, %0d PULSE",
                    ok, t_rb_rise - t0, n_reset_rise, n_pulse_cyc));

    // RANGE: a change waits for RESET high
    clear_counts();
    after_edge(40);
    RANGE = ~RANGE_Q;
    #(10 * TCK);
    ok = (RANGE_Q !== RANGE);  // not yet applied
    after_edge(35);
    TRIP = 1'b1;
    #40 TRIP = 1'b0;
    #(10 * TCK);
    check("range_applied_in_reset", ok && RANGE_Q === RANGE && n_reset_rise == 1,
          $sformatf("held while idle: %0d; RANGE_Q=%b RANGE=%b after the cycle", ok, RANGE_Q, RANGE));
    // and back, across a second cycle
    RANGE = ~RANGE;
    #(3 * TCK);
    after_edge(35);
    TRIP = 1'b1;
    #40 TRIP = 1'b0;
    #(10 * TCK);
    check("range_applied_again", RANGE_Q === RANGE, $sformatf("RANGE_Q=%b RANGE=%b", RANGE_Q, RANGE));

    // watchdog: no trip for more than WD cycles
    clear_counts();
    t0 = $realtime;
    #((WD + 12) * TCK);
    check("watchdog_cycle", n_reset_rise == 1 && n_rb_fall == 1 && n_rb_rise == 1 && t_rb_fall - t0 > (WD - 12) * TCK,
          $sformatf("%0d RESET pulses, first RESETBAR fall %0.1f cycles after the last cycle", n_reset_rise,
                    (t_rb_fall - t0) / TCK));
    check("watchdog_no_pulse", n_pulse_cyc == 0, $sformatf("%0d PULSE cycles", n_pulse_cyc));

    // a trip 60 ns before a watchdog edge is counted once
    @(negedge RESETBAR);
    t0 = $realtime;
    @(negedge RESETBAR);
    t0 = $realtime - t0;
    // WD idle edges, then the three edges of the cycle itself
    check("watchdog_period", t0 > (WD + 3) * TCK - 1 && t0 < (WD + 3) * TCK + 1,
          $sformatf("watchdog cycles %0.1f clock periods apart", t0 / TCK));
    #(t0 - 60);
    clear_counts();
    TRIP = 1'b1;
    #20 TRIP = 1'b0;
    #(10 * TCK);
    check("trip_at_watchdog_counted", n_pulse_cyc == 1 && n_reset_rise == 1,
          $sformatf("%0d PULSE cycles, %0d RESET pulses", n_pulse_cyc, n_reset_rise));

    // RANGE held through RST_N: the first quantum after it counts on RANGE
    RANGE = ~RANGE_Q;
    #(3 * TCK);
    after_edge(30);
    RST_N = 1'b0;
    #(3 * TCK);
    RST_N = 1'b1;
    @(posedge RESETBAR);
    ok = (RANGE_Q === RANGE);
    #(5 * TCK);
    check("range_through_rst_n", ok && RANGE_Q === RANGE,
          $sformatf("RANGE=%b, RANGE_Q=%b when RESETBAR rose after RST_N, %b later", RANGE, RANGE_Q, RANGE_Q));

    // monitors
    check("no_x_on_outputs", n_xz == 0, $sformatf("%0d X/Z events", n_xz));
    check("range_only_in_reset", n_range_bad == 0, $sformatf("%0d RANGE_Q moves with RESET low", n_range_bad));
    check("reset_width_always_2cyc", n_reset_width_bad == 0, $sformatf("%0d bad RESET widths", n_reset_width_bad));
    check("pulse_width_always_1cyc", n_pulse_width_bad == 0, $sformatf("%0d bad PULSE widths", n_pulse_width_bad));
    check("watchdog_idle_cycles", n_watchdog_bad == 0 && n_watchdog_seen >= 2,
          $sformatf("%0d of %0d watchdog cycles off WD idle cycles", n_watchdog_bad, n_watchdog_seen));

    $display("FAILURES = %0d", failures);
    $finish;
  end

  // a bench that hangs fails: hard time limit by count of clock cycles
  initial begin
    repeat (2000) @(posedge CLK);
    $display("CHECK timeout FAIL bench ran past 2000 cycles");
    $display("FAILURES = %0d", failures + 1);
    $finish;
  end
endmodule
