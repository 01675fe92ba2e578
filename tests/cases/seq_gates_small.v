module jestr_seq (CLK,
    PULSE,
    RANGE,
    RANGE_Q,
    RESET,
    RESETBAR,
    RST_N,
    TRIP);
 input CLK;
 output PULSE;
 input RANGE;
 output RANGE_Q;
 output RESET;
 output RESETBAR;
 input RST_N;
 input TRIP;

 wire \count[2] ;
 wire net1;

 sky130_fd_sc_hd__dfrtp_1 \count[2]$_DFF_PN0_  (.CLK(CLK),
    .D(TRIP),
    .RESET_B(RST_N),
    .Q(\count[2] ));
 sky130_fd_sc_hd__inv_1 u1 (.A(\count[2] ),
    .Y(RESET));
 sky130_fd_sc_hd__inv_1 u2 (.A(net1),
    .Y(RESETBAR));
 sky130_fd_sc_hd__buf_1 u3 (.A(RANGE),
    .X(RANGE_Q));
 sky130_fd_sc_hd__buf_1 u4 (.A(\count[2] ),
    .X(PULSE));
 sky130_fd_sc_hd__buf_1 u5 (.A(RESET),
    .X(net1));
endmodule
