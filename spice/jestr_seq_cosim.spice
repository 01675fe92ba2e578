* jestr_seq_cosim: the reset sequencer (rtl/jestr_seq.sv) in d_cosim, compiled by Verilator
* (make -f rtl/seq.mk seq-cosim -> build/seq/jestr_seq_cosim.so).
* Ports: CLK RST_N TRIP RANGE (analog inputs) RESET RESETBAR PULSE RANGE_Q (analog outputs, 0/{vdd}).
* Bridges follow each corner's supply (review R14): adc_bridge thresholds at {vdd/2}; dac_bridge levels 0 and
* {vdd} with 1 ns rise and fall; the d_cosim output delay is 1 ns, so TRIP to RESETBAR takes about 2.5 ns
* (input bridge 0.5 ns, model 1 ns, output edge 1 ns). The digital-to-analog bridges are ideal drivers: the
* switches' own kit-inverter gate drivers follow them, and the power bench uses the transistor netlist instead.
* The library is found from $ROOT, the project's root, which signoff sets for each run; a deck outside signoff
* must define it the same way.
.subckt jestr_seq_cosim CLK RST_N TRIP RANGE RESET RESETBAR PULSE RANGE_Q
aadc [CLK RST_N TRIP RANGE] [d_clk d_rst_n d_trip d_range] seq_adc
adut [d_clk d_rst_n d_trip d_range] [d_reset d_resetbar d_pulse d_range_q] seq_cosim
adac [d_reset d_resetbar d_pulse d_range_q] [RESET RESETBAR PULSE RANGE_Q] seq_dac
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=1n t_fall=1n
.model seq_cosim d_cosim simulation="$ROOT/build/seq/jestr_seq_cosim.so" delay=1n
.ends jestr_seq_cosim
