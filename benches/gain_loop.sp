* jestr gain_loop, A2 loop gain by double injection in integration and reset modes
* Each copy has its own sources, so that one copy's 1 A injection cannot reach another through a shared net.
* In integration the DC path is a kit nfet from GOUT to GSUM biased by a 1 pA replica (10 Gohm or more); the
* loop figures are printed only with GOUT within 30 mV of VCM and that pseudo-resistor at 10 Gohm or more.
* the default gmin (1 pS per junction) would swamp the 1 pA pseudo-resistor
.option gmin=1e-15

vdd vdd 0 {vdd}
* RANGE_Q, fine (coarse = 0) or coarse (coarse = 1)
.param coarse=0
* each copy's IBIAS is jestr_bias's IB_GAIN, and its comparator's IB_SCH
.param ib_gain=0.75u ib_sch=0.25u
vrq rq 0 {coarse*vdd}

* integration mode, copy a (voltage injection)
vvina vinsa 0 1.0
rvina vinsa vina 1k
xrvaa vdd vcma 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
xrvba vcma 0 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
vvtha vthsa 0 {0.411*vdd}
rvtha vthsa vtha 50k
vdda vdd vdda 0
iba vdd iba {ib_gain}
xga vina gsuma gouta gfba gmida vcma rq iba vdda 0 jestr_gain
xtnma gouta 0 gmida 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xtpma gouta vdd gmida vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vinja gfba gouta dc 0 ac 1
vrepa vrsa 0 {vdd/2}
irepa vdd vgpa 1p
xrepa vgpa vgpa vrsa 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xrpa gouta vgpa gsuma 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtna gouta 0 gsuma 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtpa gouta vdd gsuma vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsa gouta vtha vdd tripa ibsa vdd 0 jestr_schmitt
ibsa vdd ibsa {ib_sch}
ctra tripa 0 5f

* integration mode, copy b (current injection)
vvinb vinsb 0 1.0
rvinb vinsb vinb 1k
xrvab vdd vcmb 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
xrvbb vcmb 0 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
vvthb vthsb 0 {0.411*vdd}
rvthb vthsb vthb 50k
vddb vdd vddb 0
ibb vdd ibb {ib_gain}
xgb vinb gsumb goutb gfbb gmidb vcmb rq ibb vddb 0 jestr_gain
xtnmb goutb 0 gmidb 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xtpmb goutb vdd gmidb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vinjb gfbb goutb dc 0 ac 0
iinjb 0 goutb dc 0 ac 1
vrepb vrsb 0 {vdd/2}
irepb vdd vgpb 1p
xrepb vgpb vgpb vrsb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xrpb goutb vgpb gsumb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xtnb goutb 0 gsumb 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtpb goutb vdd gsumb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsb goutb vthb vdd tripb ibsb vdd 0 jestr_schmitt
ibsb vdd ibsb {ib_sch}
ctrb tripb 0 5f

* reset mode, copy c (voltage injection)
vvinc vinsc 0 1.0
rvinc vinsc vinc 1k
xrvac vdd vcmc 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
xrvbc vcmc 0 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
vvthc vthsc 0 {0.411*vdd}
rvthc vthsc vthc 50k
vddc vdd vddc 0
ibc vdd ibc {ib_gain}
xgc vinc gsumc goac gxc gmidc vcmc rq ibc vddc 0 jestr_gain
xtnmc gxc vdd gmidc 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xtpmc gxc 0 gmidc vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vinjc gxc goac dc 0 ac 1
xtnc gxc vdd gsumc 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtpc gxc 0 gsumc vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsc gxc vthc vdd tripc ibsc vdd 0 jestr_schmitt
ibsc vdd ibsc {ib_sch}
ctrc tripc 0 5f

* reset mode, copy d (current injection)
vvind vinsd 0 1.0
rvind vinsd vind 1k
xrvad vdd vcmd 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
xrvbd vcmd 0 0 sky130_fd_pr__res_high_po W=0.35 L=1103 mult=1 m=1
vvthd vthsd 0 {0.411*vdd}
rvthd vthsd vthd 50k
vddd vdd vddd 0
ibd vdd ibd {ib_gain}
xgd vind gsumd goad gxd gmidd vcmd rq ibd vddd 0 jestr_gain
xtnmd gxd vdd gmidd 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xtpmd gxd 0 gmidd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vinjd gxd goad dc 0 ac 0
iinjd 0 goad dc 0 ac 1
xtnd gxd vdd gsumd 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xtpd gxd 0 gsumd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsd gxd vthd vdd tripd ibsd vdd 0 jestr_schmitt
ibsd vdd ibsd {ib_sch}
ctrd tripd 0 5f

.control
set num_threads=1
op
let gout_v = v(gouta)
let vcm_v = v(vcma)
let gout_reset_v = v(gxc)
let idd_ua = 1e6*i(vdda) + 0.5
let rpseudo_gohm = 1e-9/@m.xrpa.msky130_fd_pr__nfet_01v8[gds]
echo "gout_v = $&gout_v"
echo "vcm_v = $&vcm_v"
echo "gout_reset_v = $&gout_reset_v"
echo "rpseudo_gohm = $&rpseudo_gohm"
echo "idd_ua = $&idd_ua"
let opok = (abs(gout_v - vcm_v) le 0.03) and (abs(gout_reset_v - vcm_v) le 0.03) and (rpseudo_gohm ge 10)
* keep the verdict in a shell variable: the .ac run below starts a new plot
if opok
  set opgood = 1
else
  set opgood = 0
end
ac dec 20 0.1 1g
* integration mode
let tv_i = -v(gouta)/v(gfba)
let ti_i = (1 + i(vinjb))/(-i(vinjb))
let t_i = (tv_i*ti_i - 1)/(tv_i + ti_i + 2)
let tdb_i = db(t_i)
let tph_i = 180/pi*cph(t_i)
* reset mode
let tv_r = -v(goac)/v(gxc)
let ti_r = (1 + i(vinjd))/(-i(vinjd))
let t_r = (tv_r*ti_r - 1)/(tv_r + ti_r + 2)
let tdb_r = db(t_r)
let tph_r = 180/pi*cph(t_r)
* sentinels: a failed measure keeps the value it had
let f_i = -1
let ph_i = -1000
let f_r = -1
let ph_r = -1000
let lg_i = -1000
let a0_r = -1000
meas ac f_i when tdb_i=0 fall=last
meas ac ph_i find tph_i when tdb_i=0 fall=last
meas ac f_r when tdb_r=0 fall=last
meas ac ph_r find tph_r when tdb_r=0 fall=last
meas ac lg_i max tdb_i
meas ac a0_r find tdb_r at=1
if $opgood = 1
  if lg_i > -999
    echo "loop_gain_db = $&lg_i"
  end
  if a0_r > -999
    echo "a2_gain_db = $&a0_r"
  end
  if f_i > 0
    if ph_i > -999
      let pm_deg = 180 + ph_i
      let ugf_mhz = f_i/1e6
      echo "pm_deg = $&pm_deg"
      echo "ugf_mhz = $&ugf_mhz"
    end
  end
  if f_r > 0
    if ph_r > -999
      let pm_reset_deg = 180 + ph_r
      let ugf_reset_mhz = f_r/1e6
      echo "pm_reset_deg = $&pm_reset_deg"
      echo "ugf_reset_mhz = $&ugf_reset_mhz"
    end
  end
else
  echo "operating point out of range: no loop figures printed"
end
set wr_singlescale
wrdata gain_loop_ac.txt tdb_i tph_i tdb_r tph_r
.endc
.end
