* jestr dark, drift of VCM - GOUT with no input
.include $ROOT/spice/jestr_front.spice
.include $ROOT/spice/jestr_seq_cosim.spice
.include $ROOT/spice/jestr_channel.spice
.include $ROOT/benches/include/stimulus.spice
.include $ROOT/benches/include/channel_harness.spice
* ngspice's default gmin adds pA of false leakage at AIN
.option gmin=1e-15
vdd vdd 0 {vdd}
vrstb rstb 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
vrngb rngb 0 {vdd}
idet pixi vdd 0
.tran 2n 31u 0 10n
.control
set num_threads=1
save v(pulse) v(xch.xfront.gout) v(xch.xfront.vcm) v(xch.xfront.vth)
run
let gout = v(xch.xfront.gout)
let vcm = v(xch.xfront.vcm)
let vth = v(xch.xfront.vth)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(pulse) gout vcm vth
.endc
.end
