* jestr_seq_cosim, the reset sequencer in d_cosim
.subckt jestr_seq_cosim CLK RST_N TRIP RANGE RESET RESETBAR PULSE RANGE_Q
* bridge levels follow each corner's supply; $ROOT is the project's root, which signoff sets
aadc [CLK RST_N TRIP RANGE] [d_clk d_rst_n d_trip d_range] seq_adc
adut [d_clk d_rst_n d_trip d_range] [d_reset d_resetbar d_pulse d_range_q] seq_cosim
adac [d_reset d_resetbar d_pulse d_range_q] [RESET RESETBAR PULSE RANGE_Q] seq_dac
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=1n t_fall=1n
.model seq_cosim d_cosim simulation="$ROOT/build/seq/jestr_seq_cosim.so" delay=1n
.ends jestr_seq_cosim
