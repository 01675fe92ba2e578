* jestr noise, ENC of the fine range from .noise at GOUT
* an estimate: ngspice has no periodic noise analysis, so the output noise at GOUT (the comparator input) is
* integrated from 10 kHz to 100 MHz over the charge gain; reset kT/C noise is not in it
* the integrators are held by bench pseudo-resistors of tens of Gohm, so .op, .ac and .noise see them integrating
.include $ROOT/spice/jestr_front.spice
.include $ROOT/benches/include/stimulus.spice
* the default gmin would push pA through the pseudo-resistors
.option gmin=1e-15
vdd vdd 0 {vdd}
vrst reset 0 0
vrstb resetbar 0 {vdd}
vrange range_q 0 0
cdet pix vdd 0.5p
idet pix vdd dc 0 ac 1
xf pix range_q reset resetbar trip vdd 0 jestr_front
ctrip trip 0 5f
* pseudo-resistors (bench devices): kit nfets AOUT-AIN and GOUT-GSUM, gates set by bisection to 20 Gohm
xps1 xf.aout g1 xf.ain 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
vg1 g1 0 dc 1.0
xps2 xf.gout g2 xf.gsum 0 sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
vg2 g2 0 dc 1.0
.control
set num_threads=1
* bisection on each gate toward 20 Gohm (16 steps each, twice round)
repeat 2
  set lo = 0.3
  set hi = 2.4
  repeat 16
    let mid = ($lo + $hi)/2
    set mid_s = "$&mid"
    alter vg1 dc = $mid_s
    op
    let r1 = 1/@m.xps1.msky130_fd_pr__nfet_01v8[gds]
    if r1 > 20e9
      set lo = $mid_s
    else
      set hi = $mid_s
    end
  end
  set lo = 0.3
  set hi = 2.4
  repeat 16
    let mid = ($lo + $hi)/2
    set mid_s = "$&mid"
    alter vg2 dc = $mid_s
    op
    let r2 = 1/@m.xps2.msky130_fd_pr__nfet_01v8[gds]
    if r2 > 20e9
      set lo = $mid_s
    else
      set hi = $mid_s
    end
  end
end
op
let r1g = 1e-9/@m.xps1.msky130_fd_pr__nfet_01v8[gds]
let r2g = 1e-9/@m.xps2.msky130_fd_pr__nfet_01v8[gds]
echo "pseudo_a1_gohm = $&r1g"
echo "pseudo_a2_gohm = $&r2g"
let ain = v(xf.ain)
let aout = v(xf.aout)
let gout = v(xf.gout)
let vcm = v(xf.vcm)
let vth = v(xf.vth)
echo "ain_v = $&ain"
echo "aout_v = $&aout"
echo "gout_v = $&gout"
let vddv = v(vdd)
if (r1g < 10) or (r2g < 10) or (abs(gout - vcm) > 0.1) or (aout < 0.3) or (aout > vddv - 0.3)
  echo "operating point out of range: no ENC"
  quit
end
ac lin 1 50k 50k
let cg = abs(v(xf.gout)) * 2 * 3.14159265 * 50e3
let cg_mv_fc = cg * 1e-15 * 1e3
echo "charge_gain_mv_per_fc = $&cg_mv_fc"
set cg_s = "$&cg"
noise v(xf.gout) idet dec 20 10k 100meg
* the current plot is now the integrated noise
let vn = onoise_total
let enc = vn / $cg_s / 1.602e-19
let vn_uv = vn * 1e6
echo "vn_gout_uv = $&vn_uv"
echo "enc_e = $&enc"
.endc
.end
