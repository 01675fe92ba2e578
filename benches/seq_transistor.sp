* jestr seq_transistor, the sequencer's kit-cell netlist against its d_cosim view on one fine segment
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/jestr_seq_hd.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* default gmin: at 1e-15 the operating point fails at slow_cold with the extracted preamp, and the
* default's pA at AIN are small against the smallest input current
vdd vdd 0 {vdd}
vrstb rstb 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vrngb rngb 0 {vdd}
idet pixi vdd pwl(0 0 2.5u 0 2.501u 1.5n 5.9u 1.5n 5.901u 0)

* the same channel with the synthesised sequencer on transistors
cdet2 pix2 vdd 0.5p
vsense2 pix2 pixi2 0
idet2 pixi2 vdd pwl(0 0 2.5u 0 2.501u 1.5n 5.9u 1.5n 5.901u 0)
xfront2 pix2 range_q2 reset2 resetbar2 trip2 vdd 0 jestr_front
xseq2 clk rst_n trip2 range reset2 resetbar2 pulse2 range_q2 vdd 0 jestr_seq_hd
cpulse2 pulse2 0 5f

* steps of 1 ns at most: with 10 ns, one step at fast_hot went over a TRIP pulse that the solution never showed,
* and the kit-cell latch was set inside it; the run ends 1.3 us after the segment, so that the charge in flight
* when the current stops gives its reset in both channels
.tran 1n 7.2u 0 1n
.control
set num_threads=1
save v(pulse) v(pulse2) i(vsense) v(trip2)
run
let pulse_cells = v(pulse2)
let trip_cells = v(trip2)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pulse) pulse_cells i(vsense) trip_cells
.endc
.end
