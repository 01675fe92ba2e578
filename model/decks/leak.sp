* jestr model, net leakage at AIN with no input
.include $ROOT/spice/jestr_front.spice
* ngspice's default gmin adds pA of false leakage at AIN
.option gmin=1e-15
vdd vdd 0 {vdd}
vrng range_q 0 0

* sequencer stand-in: power-on until 2.2 us with one uncounted cycle at its end, then integration
vrst reset_s 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0)
rrst reset_s reset 1k
vrb resetbar_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.3u 0 2.301u {vdd})
rrb resetbar_s resetbar 1k

cdet pix vdd 0.5p
xfront pix range_q reset resetbar trip vdd 0 jestr_front
ctrip trip 0 5f

.tran 2n 25u 0 10n
.control
set num_threads=1
save v(xfront.gout)
run
let gout = v(xfront.gout)
set wr_singlescale
set wr_vecnames
wrdata leak.txt gout
.endc
.end
