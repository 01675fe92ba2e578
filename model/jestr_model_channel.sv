`timescale 1ns / 1fs

// The channel as the model sees it: the loop and the same sequencer RTL, joined with the delays of the channel
// benches' d_cosim bridges (input bridge 0.5 ns; sequencer 1 ns plus half of the 1 ns output edge).
module jestr_model_channel #(
    parameter int  WD_CYCLES = 65536,
    parameter real BRIDGE_IN_NS = 0.5,
    parameter real BRIDGE_OUT_NS = 1.5
) (
    input  real  i_pix,
    input  logic RANGE,
    input  logic CLK,
    input  logic RST_N,
    output logic PULSE,
    output logic TRIP,
    output logic RESETBAR,
    output logic RANGE_Q
);
  logic clk_d, rst_n_d, trip_d, range_d;
  logic reset_s, resetbar_s, pulse_s, range_q_s;
  logic reset_a, resetbar_a;

  assign #(BRIDGE_IN_NS) clk_d = CLK;
  assign #(BRIDGE_IN_NS) rst_n_d = RST_N;
  assign #(BRIDGE_IN_NS) trip_d = TRIP;
  assign #(BRIDGE_IN_NS) range_d = RANGE;

  jestr_seq #(.WD_CYCLES(WD_CYCLES)) seq (
      .CLK(clk_d), .RST_N(rst_n_d), .TRIP(trip_d), .RANGE(range_d),
      .RESET(reset_s), .RESETBAR(resetbar_s), .PULSE(pulse_s), .RANGE_Q(range_q_s));

  assign #(BRIDGE_OUT_NS) reset_a = reset_s;
  assign #(BRIDGE_OUT_NS) resetbar_a = resetbar_s;
  assign #(BRIDGE_OUT_NS) PULSE = pulse_s;
  assign #(BRIDGE_OUT_NS) RANGE_Q = range_q_s;
  assign RESETBAR = resetbar_a;

  jestr_loop loop (.i_pix(i_pix), .reset(reset_a), .resetbar(resetbar_a), .range_q(RANGE_Q), .trip(TRIP));
endmodule
