* jestr model, charge gain and phase advance of the front in integration
.include $ROOT/spice/jestr_front.spice
vdd vdd 0 {vdd}
vrng range_q 0 {coarse*vdd}

* sequencer stand-in: power-on until 2.2 us with one uncounted cycle at its end, then integration
vrst reset_s 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
rrst reset_s reset 1k
vrb resetbar_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.3u 0 2.301u {vdd})
rrb resetbar_s resetbar 1k

* the detector: a quantum's worth of charge less about a sixth, so that GOUT stays above VTH
.param iin = {coarse ? 2n : 0.5n}
cdet pix vdd 0.5p
vsense pix pixi 0
idet pixi vdd pwl(0 0 4u 0 4.001u {iin} 6.2u {iin} 6.201u 0)
xfront pix range_q reset resetbar trip vdd 0 jestr_front
ctrip trip 0 5f

.tran 1n 6.4u 0 2n
.control
set num_threads=1
save v(xfront.gout) v(xfront.aout) v(xfront.ain)
run
let gout = v(xfront.gout)
let aout = v(xfront.aout)
let ain = v(xfront.ain)
set wr_singlescale
set wr_vecnames
wrdata gain.txt gout aout ain
.endc
.end
