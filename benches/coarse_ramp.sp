* jestr coarse_ramp, 2 nA quantum segment, then 1/2/3/4 nA and 6 nA for 16 us each
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* default gmin: at 1e-15 the operating point fails at slow_cold with the extracted preamp, and the
* default's pA at AIN are small against the smallest input current
vdd vdd 0 {vdd}
* power-on reset until 3 us; coarse range (RANGE high) from the start, registered during the power-on reset cycle
vrstb rstb 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vrngb rngb 0 0
idet pixi vdd pwl(0 0 5u 0 5.001u 2n 17u 2n 17.001u 1n 33u 1n 33.001u 2n 49u 2n 49.001u 3n
+ 65u 3n 65.001u 4n 81u 4n 81.001u 6n 97u 6n 97.001u 0)
.tran 2n 98u 0 10n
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
