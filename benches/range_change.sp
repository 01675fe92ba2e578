* jestr range_change, RANGE toggled mid-quantum and RST_N pulsed with current flowing
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* default gmin: at 1e-15 the operating point fails at slow_cold with the extracted preamp, and the
* default's pA at AIN are small against the smallest input current
vdd vdd 0 {vdd}

* power-on reset until 3 us, RST_N low again from 47.3 to 47.8 us
vrstb rstb 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 47.3u 0 47.301u {vdd} 47.8u {vdd} 47.801u 0)

* fine, coarse from 14.3 us, fine again from 36.1 us
vrngb rngb 0 pwl(0 {vdd} 14.3u {vdd} 14.301u 0 36.1u 0 36.101u {vdd})

* 1.5 nA from 4 us to the end
idet pixi vdd pwl(0 0 4u 0 4.001u 1.5n 62u 1.5n)
.tran 2n 62u 0 10n
.control
set num_threads=1
save v(pulse) i(vsense) v(xch.trip) v(xch.range_q) v(rst_n) v(xch.resetbar)
run
let trip = v(xch.trip)
let range_q = v(xch.range_q)
let resetbar = v(xch.resetbar)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pulse) i(vsense) trip range_q v(rst_n) resetbar
.endc
.end
