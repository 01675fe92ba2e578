`timescale 1ns / 1fs

// The model on a piecewise-constant detector current read from +stimulus=FILE (lines: time_s current_a range,
// the current held from that time on), with the channel benches' clock and power-on reset; writes the events in
// ngspice's wrdata form to +wave=FILE.
module jestr_ramp_tb;
  real i_pix = 0.0;
  logic RANGE = 1'b0, CLK = 1'b0, RST_N = 1'b0;
  wire PULSE, TRIP, RESETBAR, RANGE_Q;
  real vdd = 1.8;
  real t_end_s = 0.0, t_rst_n_s = 3e-6;
  string stimulus, wave;
  int fd_in, fd_out, n;
  real t_s, amps, rng;

  jestr_model_channel dut (.i_pix(i_pix), .RANGE(RANGE), .CLK(CLK), .RST_N(RST_N), .PULSE(PULSE), .TRIP(TRIP),
                           .RESETBAR(RESETBAR), .RANGE_Q(RANGE_Q));

  // the benches' clock: its first rising edge at 25.5 ns, 10 MHz
  initial begin
    #25.5;
    forever begin
      CLK = 1'b1;
      #50 CLK = 1'b0;
      #50;
    end
  end

  // one row for each change, with the values just before and just after it
  task automatic row();
    $fdisplay(fd_out, " %.15e %.6e %.6e %.6e %.6e", $realtime * 1e-9, PULSE ? vdd : 0.0, i_pix,
              TRIP ? vdd : 0.0, RESETBAR ? vdd : 0.0);
  endtask
  real i_before;
  logic pulse_before = 1'b0, trip_before = 1'b0, resetbar_before = 1'b1;
  always @(PULSE or TRIP or RESETBAR) begin
    $fdisplay(fd_out, " %.15e %.6e %.6e %.6e %.6e", $realtime * 1e-9, pulse_before ? vdd : 0.0, i_pix,
              trip_before ? vdd : 0.0, resetbar_before ? vdd : 0.0);
    row();
    pulse_before = PULSE;
    trip_before = TRIP;
    resetbar_before = RESETBAR;
  end

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("wave=%s", wave)) begin
      $display("jestr_ramp_tb: +stimulus=FILE and +wave=FILE are required");
      $fatal(1);
    end
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("t_end=%f", t_end_s));
    void'($value$plusargs("t_rst_n=%f", t_rst_n_s));
    fd_in = $fopen(stimulus, "r");
    if (fd_in == 0) begin
      $display("jestr_ramp_tb: cannot read %s", stimulus);
      $fatal(1);
    end
    fd_out = $fopen(wave, "w");
    $fdisplay(fd_out, " time v(pulse) i(vsense) trip resetbar");
    row();
    fork
      begin
        #(t_rst_n_s * 1e9);
        RST_N = 1'b1;
      end
      begin
        while (!$feof(fd_in)) begin
          n = $fscanf(fd_in, "%f %f %f\n", t_s, amps, rng);
          if (n != 3) begin
            $display("jestr_ramp_tb: %s: a line that is not 'time current range'", stimulus);
            $fatal(1);
          end
          if (t_s * 1e9 < $realtime) begin
            $display("jestr_ramp_tb: %s: time runs backwards at %g s", stimulus, t_s);
            $fatal(1);
          end
          #(t_s * 1e9 - $realtime);
          i_before = i_pix;
          $fdisplay(fd_out, " %.15e %.6e %.6e %.6e %.6e", $realtime * 1e-9, PULSE ? vdd : 0.0, i_before,
                    TRIP ? vdd : 0.0, RESETBAR ? vdd : 0.0);
          i_pix = amps;
          RANGE = (rng > 0.5);
          row();
        end
      end
    join
    if (t_end_s * 1e9 > $realtime) #(t_end_s * 1e9 - $realtime);
    row();
    $fclose(fd_out);
    $finish;
  end
endmodule
