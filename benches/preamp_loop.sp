* jestr preamp_loop, loop gain of A1 by double injection between AOUT and CFB
* RST1 is held open by a kit nfet pseudo-resistor (gate bisected to 20 Gohm), so the loop has an operating point
* headroom_mv covers the sources' output devices only; the lower halves of the self-cascode sinks sit at the edge
* of saturation by design, and vds_min_mv is the smallest voltage across a whole source
* the default gmin would push pA through the pseudo-resistor and move the operating point by tens of mV
.param coarse=0
.option gmin=1e-15
vsup vdd 0 dc {vdd}
ib vdd ibias dc 0.5u
* RANGE_Q, RESET, RESETBAR: bench DC levels through 1 kohm
vrq rq_s 0 dc {coarse*vdd}
rrq rq_s rq 1k
vrst rst_s 0 dc 0
rrst rst_s rst 1k
vrb rb_s 0 dc {vdd}
rrb rb_s rb 1k
vcm vcm 0 dc {vdd/2}
xdut ain aout cfb rq ibias vdd 0 jestr_preamp
xsw pix ain cfb vcm vcm vcm rst rb vdd 0 jestr_switches
cdet pix vdd 0.5p
* break: Vz from AOUT (driver) to CFB (load), Iz injected into AOUT
vz cfb aout dc 0 ac 0
iz 0 aout dc 0 ac 0
* pseudo-resistor (bench device): kit nfet, CFB to AIN, gate from vps
xps cfb gps ain 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
vps gps 0 dc 1.0
* Cc of the next stage: 25 x cap_mim_m3_1 W=5 L=5 into a node held at VCM
xcc1 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc2 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc3 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc4 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc5 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc6 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc7 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc8 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc9 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc10 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc11 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc12 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc13 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc14 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc15 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc16 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc17 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc18 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc19 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc20 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc21 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc22 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc23 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc24 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
xcc25 aout vcm sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.control
set num_threads=1
* operating point, integration mode; pseudo-resistor gate by bisection on log(R) toward 20 Gohm
set lo = 0.3
set hi = 2.4
repeat 16
  let mid = ($lo + $hi)/2
  set mid_s = "$&mid"
  alter vps dc = $mid_s
  op
  let rps = 1/@m.xps.msky130_fd_pr__nfet_01v8[gds]
  if rps > 20e9
    set lo = $mid_s
  else
    set hi = $mid_s
  end
end
op
let rps_gohm = 1e-9/@m.xps.msky130_fd_pr__nfet_01v8[gds]
let ain_v = v(ain)
let aout_v = v(aout)
let idd_ua = -1e6*i(vsup)
* headroom over the current sources' output devices and the input transistors
let hn2 = abs(@m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm2c.msky130_fd_pr__nfet_01v8[vdsat])
let hn3 = abs(@m.xdut.xm3c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3c.msky130_fd_pr__nfet_01v8[vdsat])
let hn4 = abs(@m.xdut.xm4c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm4c.msky130_fd_pr__nfet_01v8[vdsat])
let hn5 = abs(@m.xdut.xm5c.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5c.msky130_fd_pr__nfet_01v8[vdsat])
let hps = abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let hm1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let hc1 = abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmc1.msky130_fd_pr__pfet_01v8[vdsat])
let hv = vector(7)
let hv[0] = hn2
let hv[1] = hn3
let hv[2] = hn4
let hv[3] = hn5
let hv[4] = hps
let hv[5] = hm1
let hv[6] = hc1
let headroom_mv = 1e3*vecmin(hv)
let dv = vector(3)
let dv[0] = v(xdut.x)
let dv[1] = v(vdd) - v(xdut.y)
let dv[2] = v(aout)
let vds_min_mv = 1e3*vecmin(dv)
echo "aout_v = $&aout_v"
echo "ain_v = $&ain_v"
echo "rps_gohm = $&rps_gohm"
echo "idd_ua = $&idd_ua"
echo "headroom_mv = $&headroom_mv"
echo "vds_min_mv = $&vds_min_mv"
echo "dc_levels: x = $&v(xdut.x) y = $&v(xdut.y) xp = $&v(xdut.xp) xn = $&v(xdut.xn) nbm = $&v(xdut.nbm) vpc = $&v(xdut.vpc) vp1 = $&v(xdut.vp1) ibias = $&v(ibias)"
* operating point in range: AIN within 0.45..1.45 V, AOUT within 50 mV of AIN (the AIN leakage, up to 1 pA at
* fast_hot, flows through the 20 Gohm pseudo-resistor), every headroom > 0, Rps >= 10 Gohm
let ok = 1
if ain_v < 0.45
  let ok = 0
end
if ain_v > 1.45
  let ok = 0
end
if abs(aout_v - ain_v) > 0.05
  let ok = 0
end
if headroom_mv <= 0
  let ok = 0
end
if rps_gohm < 10
  let ok = 0
end
set ok_s = "$&ok"
* integration mode: double injection
alter vz acmag = 1
alter iz acmag = 0
ac dec 20 0.1 1g
let tv = -v(aout)/v(cfb)
set pv = $curplot
alter vz acmag = 0
alter iz acmag = 1
ac dec 20 0.1 1g
let ifw = -i(vz)
let ti = -(ifw - 1)/ifw
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac g01 find tdb at=0.1
meas ac f180 when tph=-180 fall=1
meas ac gm180 find tdb at=f180
meas ac g1k find tdb at=1e3
set pm_s = ""
set ugf_s = ""
if $ok_s > 0
  if ugf > 0
    let pm_deg = 180 + phu
    let ugf_khz = ugf/1e3
    set pm_s = "$&pm_deg"
    set ugf_s = "$&ugf_khz"
  end
end
set g01_s = "$&g01"
set gmg_s = ""
if f180 > 0
  let gain_margin_db = -gm180
  set gmg_s = "$&gain_margin_db"
end
set g1k_s = "$&g1k"
* reset mode: RESET high, RESETBAR low
alter vrst dc = 0
alter vrb dc = 0
op
let vhi = v(vdd)
set vhi_s = "$&vhi"
alter vrst dc = $vhi_s
op
alter vz acmag = 1
alter iz acmag = 0
ac dec 20 0.1 1g
let tv = -v(aout)/v(cfb)
set pv = $curplot
alter vz acmag = 0
alter iz acmag = 1
ac dec 20 0.1 1g
let ifw = -i(vz)
let ti = -(ifw - 1)/ifw
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugfr when tdb=0 fall=1
meas ac phr find tph at=ugfr
meas ac f180r when tph=-180 fall=1
meas ac gm180r find tdb at=f180r
set gmr_s = ""
if f180r > 0
  let gain_margin_reset_db = -gm180r
  set gmr_s = "$&gain_margin_reset_db"
end
set pmr_s = ""
set ugfr_s = ""
if $ok_s > 0
  if ugfr > 0
    let pm_reset_deg = 180 + phr
    let ugf_reset_khz = ugfr/1e3
    set pmr_s = "$&pm_reset_deg"
    set ugfr_s = "$&ugf_reset_khz"
  end
end
if $ok_s > 0
  echo "loop_gain_db = $g01_s"
  echo "loop_gain_1k_db = $g1k_s"
end
echo "pm_deg = $pm_s"
echo "ugf_khz = $ugf_s"
echo "pm_reset_deg = $pmr_s"
echo "ugf_reset_khz = $ugfr_s"
if $ok_s > 0
  echo "gain_margin_db = $gmg_s"
  echo "gain_margin_reset_db = $gmr_s"
end
.endc
.end
