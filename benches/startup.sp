* jestr startup, reference start-up from a supply ramp
.param ramp=1u
.param t0=1u
.param tsim={t0 + ramp + 60u}

vsup vsrc 0 pwl(0 0 {t0} 0 {t0 + ramp} {vdd})
rsup vsrc vdd 10
vss vss 0 0

xdut ib_pre ib_gain ib_sch vcm vth vdd vss jestr_bias

* reference current: IB_PRE through a 0 V meter into its load diode
vmeas ib_pre ib_pre_d 0
xd1 ib_pre_d ib_pre_d vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
vmeas2 ib_gain ib_gain_d 0
vmeas3 ib_sch ib_sch_d 0
xd2 ib_gain_d ib_gain_d vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xd3 ib_sch_d ib_sch_d vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
* next-stage gate loads on VCM and VTH (input devices of the gain stage and the Schmitt)
xgcm vss vcm vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xgth vss vth vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

.tran 10n {tsim} 0 20n
* the ramp's parameters as node voltages, for the .control block (which reads no .param)
vpt0 p_t0 0 {t0}
vpramp p_ramp 0 {ramp}
.save i(vmeas) i(vmeas2) i(vmeas3) i(vsup) v(vdd) v(vcm) v(vth) v(p_t0) v(p_ramp)

.control
set num_threads=1
run
let iref = i(vmeas)
let tend = time[length(time) - 1]
let tfrom = tend - 2e-6
let t90 = v(p_t0)[0] + 0.9 * v(p_ramp)[0]
* final value: mean over the last 2 us
meas tran ifin avg i(vmeas) from=$&tfrom to=$&tend
meas tran ifin2 avg i(vmeas2) from=$&tfrom to=$&tend
meas tran ifin3 avg i(vmeas3) from=$&tfrom to=$&tend
meas tran ivdd avg i(vsup) from=$&tfrom to=$&tend
meas tran vcmf avg v(vcm) from=$&tfrom to=$&tend
meas tran vthf avg v(vth) from=$&tfrom to=$&tend
if length(ifin) > 0
  let iref_ua = ifin * 1e6
  echo "iref_ua = $&iref_ua"
  if ifin >= 0.1e-6
    * last sample outside +-5 % of the final value; settle time counted from the supply at 90 %
    let outb = abs(iref - ifin) gt (0.05 * ifin)
    let tout = time * outb
    let tlast = vecmax(tout)
    let settle_us = (tlast - t90) * 1e6
    if settle_us < 0
      let settle_us = 0
    end
    echo "settle_us = $&settle_us"
  else
    echo "no settle_us: final reference current below 0.1 uA"
  end
end
if length(vcmf) > 0
  echo "vcm_v = $&vcmf"
end
if length(vthf) > 0
  echo "vth_v = $&vthf"
end
if length(ivdd) > 0
  let idd_ua = -ivdd * 1e6
  echo "idd_ua = $&idd_ua"
  if length(ifin) > 0 and length(ifin2) > 0 and length(ifin3) > 0
    let idd_own_ua = idd_ua - (ifin + ifin2 + ifin3) * 1e6
    echo "idd_own_ua = $&idd_own_ua"
  end
end
.endc
.end
