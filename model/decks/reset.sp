* jestr model, GOUT's restored level under periodic resets at a quantum's rate
.include $ROOT/spice/jestr_front.spice
vdd vdd 0 {vdd}
vrng range_q 0 {coarse*vdd}

* sequencer stand-in: power-on until 2.2 us, then a cycle every {period} from 5 us, as a trip starts it: RESETBAR
* falls, RESET rises 250 ns later for two clock cycles, RESETBAR rises one cycle after RESET falls
vrst reset_s 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0 5u 0 5.25u 0 5.251u {vdd} 5.45u {vdd} 5.451u 0 {5u + period} 0) r=5u
rrst reset_s reset 1k
vrb resetbar_s 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 5.55u 0 5.551u {vdd} {5u + period} {vdd}) r=5u
rrb resetbar_s resetbar 1k

* the detector, from 2.5 us on
cdet pix vdd 0.5p
vsense pix pixi 0
idet pixi vdd pwl(0 0 2.5u 0 2.501u {amps})
xfront pix range_q reset resetbar trip vdd 0 jestr_front
ctrip trip 0 5f

.tran 1n {5.2u + 5*period} 0 2n
.control
set num_threads=1
save v(xfront.gout) v(resetbar)
run
let gout = v(xfront.gout)
let resetbar = v(resetbar)
set wr_singlescale
set wr_vecnames
wrdata reset.txt gout resetbar
.endc
.end
