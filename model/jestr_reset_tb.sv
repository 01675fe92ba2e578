`timescale 1ns / 1fs

// The loop alone under the reset deck's periodic cycles (model/decks/reset.sp): prints GOUT every +step after
// the last RESETBAR rise, up to +phase, so that the reset level and its tail can be set against the transistors'.
module jestr_reset_tb;
  real i_pix = 0.0, amps = 0.5e-9, period = 2.4e-6, phase = 1.8e-6, step = 50e-9;
  logic reset = 1'b1, resetbar = 1'b1, range_q = 1'b0;
  int cycles = 5;
  wire trip;

  jestr_loop loop (.i_pix(i_pix), .reset(reset), .resetbar(resetbar), .range_q(range_q), .trip(trip));

  task automatic show(real after);
    $display("gout %.1f = %.6f", after * 1e9, loop.gout_after(($realtime - loop.t_state) * 1e-9));
  endtask
  int k;

  initial begin
    void'($value$plusargs("amps=%f", amps));
    void'($value$plusargs("period=%f", period));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("cycles=%d", cycles));
    if ($test$plusargs("coarse")) range_q = 1'b1;
    // edges at the middle of the deck's 1 ns ones
    fork
      #2200.5 reset = 1'b0;
      #2500.5 i_pix = amps;
      begin
        #5000.5;
        repeat (cycles) begin
          resetbar = 1'b0;
          #250 reset = 1'b1;
          #200 reset = 1'b0;
          #100 resetbar = 1'b1;
          cycles = cycles - 1;
          if (cycles == 0)
            for (k = 1; k * step <= phase * (1 + 1e-9); k++) begin
              #(step * 1e9);
              show(k * step);
            end
          else #(period * 1e9 - 550);
        end
      end
    join
    $finish;
  end
endmodule
