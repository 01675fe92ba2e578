* jestr_channel, the analog front end with the sequencer in d_cosim
.subckt jestr_channel PIX RANGE CLK RST_N PULSE VDD VSS
xfront PIX range_q reset resetbar trip VDD VSS jestr_front
xseq CLK RST_N trip RANGE reset resetbar PULSE range_q jestr_seq_cosim
.ends jestr_channel
