// d_cosim top of the reset sequencer for Verilator (built by `ngspice vlnggen`, rules in rtl/seq.mk).
// vlnggen reorders ports, so the top has one input vector and one output vector. d_cosim maps its port
// lists most significant bit first:
//   inputs  [CLK RST_N TRIP RANGE]          -> din[3:0]
//   outputs [RESET RESETBAR PULSE RANGE_Q]  -> dout[3:0]
module jestr_seq_cosim (
    input  wire [3:0] din,
    output wire [3:0] dout
);
  jestr_seq u_seq (
      .CLK(din[3]), .RST_N(din[2]), .TRIP(din[1]), .RANGE(din[0]),
      .RESET(dout[3]), .RESETBAR(dout[2]), .PULSE(dout[1]), .RANGE_Q(dout[0]));
endmodule
