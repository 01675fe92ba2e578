* jestr power, idle supply power of the channel with the kit-cell sequencer
.include $ROOT/spice/jestr_front.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/jestr_seq_hd.spice
.include $ROOT/benches/include/stimulus.spice
vdd vdd 0 {vdd}
* the bench drivers have their own supply, so only the channel is counted
vddb vddb 0 {vdd}
vclkb clkb 0 pulse({vdd} 0 25n 1n 1n 49n 100n)
xiclk clkb clk vddb 0 bench_inv
vrstb rstb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xirst rstb rst_n vddb 0 bench_inv
vrngb rngb 0 {vdd}
xirng rngb range vddb 0 bench_inv
cdet pix vdd 0.5p
xf pix range_q reset resetbar trip vdd 0 jestr_front
xseq clk rst_n trip range reset resetbar pulse range_q vdd 0 jestr_seq_hd
cpulse pulse 0 5f
.tran 1n 8u 0 5n
.control
set num_threads=1
save i(vdd) v(pulse) v(vdd)
run
meas tran iavg avg i(vdd) from=4u to=8u
meas tran npulse_max max v(pulse) from=2u to=8u
meas tran vddv avg v(vdd) from=4u to=8u
let p_uw = -iavg * vddv * 1e6
echo "idle_uw = $&p_uw"
echo "pulse_max_v = $&npulse_max"
.endc
.end
