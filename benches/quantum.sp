* jestr quantum, charge per reset at 0.5 nA fine and 2 nA coarse
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* default gmin: at 1e-15 the operating point fails at slow_cold with the extracted preamp, and the
* default's pA at AIN are small against the smallest input current
vdd vdd 0 {vdd}
* power-on reset until 5 us, since A1 takes up to 3.7 us to settle from the start (ff, 1.9 V, -40 C, passives high);
* again from 27 us to 29 us
vrstb rstb 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 27u 0 27.001u {vdd} 29u {vdd} 29.001u 0)
* fine until 26 us, then coarse
vrngb rngb 0 pwl(0 {vdd} 26u {vdd} 26.001u 0)
idet pixi vdd pwl(0 0 6u 0 6.001u 0.5n 25u 0.5n 25.001u 0 31u 0 31.001u 2n 51u 2n 51.001u 0)
.tran 2n 52u 0 10n
.control
set num_threads=1
save v(pulse) i(vsense) v(xch.trip) v(xch.resetbar) v(xch.reset) v(xch.xfront.gout) v(xch.xfront.vcm) v(xch.xfront.vth)
run
let trip = v(xch.trip)
let resetbar = v(xch.resetbar)
let reset = v(xch.reset)
let gout = v(xch.xfront.gout)
let vcm = v(xch.xfront.vcm)
let vth = v(xch.xfront.vth)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pulse) i(vsense) trip resetbar reset gout vcm vth
.endc
.end
