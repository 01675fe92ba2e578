* jestr model, comparator threshold, delay at three slopes and release
vdd vdd 0 {vdd}
xbias ib_pre ib_gain ib_sch vcm vth vdd 0 jestr_bias
vpre ib_pre 0 0.6
vgain ib_gain 0 0.6
vinteg integ 0 {vdd}

* GOUT stand-in: a slow fall through VTH for the threshold, then falls at the GOUT slopes of the fine 0.25, 1 and
* 4 nA steps; each ends 0.01 VDD under VTH and rises back to VCM in 20 ns, as RST2 restores GOUT. TRIP held high
* draws the hysteresis current into VTH, so each fall waits until VTH has recovered from the one before.
.param v0 = {0.5*vdd}
.param va = {0.42*vdd}
.param vb = {0.40*vdd}
.param s0 = 5e3
.param s1 = 2.2e4
.param s2 = 8.8e4
.param s3 = 3.5e5
.param t0 = 4u
.param t1 = {t0 + 1u + (va - vb)/s0 + 15u}
.param t2 = {t1 + (v0 - vb)/s1 + 12u}
.param t3 = {t2 + (v0 - vb)/s2 + 8u}
.param tend = {t3 + (v0 - vb)/s3 + 4u}
vin vins 0 pwl(0 {v0} {t0} {v0} {t0 + 1n} {va} {t0 + 1u} {va} {t0 + 1u + (va - vb)/s0} {vb}
+ {t0 + 1.02u + (va - vb)/s0} {v0}
+ {t1} {v0} {t1 + (v0 - vb)/s1} {vb} {t1 + 0.02u + (v0 - vb)/s1} {v0}
+ {t2} {v0} {t2 + (v0 - vb)/s2} {vb} {t2 + 0.02u + (v0 - vb)/s2} {v0}
+ {t3} {v0} {t3 + (v0 - vb)/s3} {vb} {t3 + 0.02u + (v0 - vb)/s3} {v0})
rin vins vin 1k
xdut vin vth integ trip ib_sch vdd 0 jestr_schmitt
* a logic input
ctrip trip 0 5f

.tran 0.5n {tend} 0 1n
.control
set num_threads=1
save v(vin) v(vth) v(vcm) v(trip)
run
let vin = v(vin)
let vth = v(vth)
let vcm = v(vcm)
let trip = v(trip)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt vin vth vcm trip
.endc
.end
