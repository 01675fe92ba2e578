* jestr three_ways, 40 fC as 1 nA x 40 us, 2 nA x 20 us and 4 nA x 10 us on the coarse range
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* default gmin: at 1e-15 the operating point fails at slow_cold with the extracted preamp, and the
* default's pA at AIN are small against the smallest input current
vdd vdd 0 {vdd}
* RST_N low until 3 us, 51-53 us, 79-81 us
vrstb rstb 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 51u 0 51.001u {vdd} 53u {vdd} 53.001u 0
+ 79u 0 79.001u {vdd} 81u {vdd} 81.001u 0)
vrngb rngb 0 0
* case 1: 5-45 us; case 2: 56-76 us; case 3: 84-94 us; each followed by >= 5 us before the next reset / the end
idet pixi vdd pwl(0 0 5u 0 5.001u 1n 45u 1n 45.001u 0 56u 0 56.001u 2n 76u 2n 76.001u 0
+ 84u 0 84.001u 4n 94u 4n 94.001u 0)
.tran 2n 100u 0 10n
.control
set num_threads=1
save v(pulse) i(vsense) v(xch.xfront.gout) v(xch.xfront.vth)
run
let gout = v(xch.xfront.gout)
let vth = v(xch.xfront.vth)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pulse) i(vsense) gout vth
.endc
.end
