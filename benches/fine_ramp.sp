* jestr fine_ramp, 0.5 nA quantum segment, then 0.25/0.5/0.75/1 nA for 16 us each
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* default gmin: at 1e-15 the operating point fails at slow_cold with the extracted preamp, and the
* default's pA at AIN are small against the smallest input current
vdd vdd 0 {vdd}
* power-on reset until 3 us; fine range throughout
vrstb rstb 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vrngb rngb 0 {vdd}
* 1 ns edges
idet pixi vdd pwl(0 0 5u 0 5.001u 0.5n 17u 0.5n 17.001u 0.25n 33u 0.25n 33.001u 0.5n 49u 0.5n 49.001u 0.75n
+ 65u 0.75n 65.001u 1n 81u 1n 81.001u 0)
.tran 2n 82u 0 10n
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
