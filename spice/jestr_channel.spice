* jestr_channel: the analog front end and the reset sequencer (SystemVerilog in d_cosim, spice/jestr_seq_cosim.spice).
* Ports: PIX, RANGE (1 = coarse; registered by the sequencer and applied only during RESET), CLK (10 MHz),
* RST_N (power-on reset, active low), PULSE (one pulse per reset), VDD, VSS.
* Needs spice/jestr_front.spice and spice/jestr_seq_cosim.spice included before it.
.subckt jestr_channel PIX RANGE CLK RST_N PULSE VDD VSS
xfront PIX range_q reset resetbar trip VDD VSS jestr_front
xseq CLK RST_N trip RANGE reset resetbar PULSE range_q jestr_seq_cosim
.ends jestr_channel
