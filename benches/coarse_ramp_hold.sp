* jestr coarse_ramp_hold, the coarse ramp after a 10 us power-on hold: 2 nA quantum segment, then 1/2/3/4 nA and 6 nA
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
vdd vdd 0 {vdd}
* RST_N low for the 10 us that A1 needs after the supply at slow_cold; coarse range from the start
vrstb rstb 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
vrngb rngb 0 0
idet pixi vdd pwl(0 0 12u 0 12.001u 2n 28u 2n 28.001u 1n 44u 1n 44.001u 2n 60u 2n 60.001u 3n
+ 76u 3n 76.001u 4n 92u 4n 92.001u 6n 108u 6n 108.001u 0)
.tran 2n 109u 0 10n
.control
set num_threads=1
save v(pulse) i(vsense) v(xch.trip)
run
let trip = v(xch.trip)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pulse) i(vsense) trip
.endc
.end
