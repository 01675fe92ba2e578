* Jestr noise: equivalent noise charge of the fine range at typical, A1 + A2 with the real switches, bias and
* comparator load. An estimate from .noise (ngspice has no periodic noise analysis and its devices are silent in
* transient): the output noise at GOUT, the comparator's input, integrated from 10 kHz (a fine quantum at 0.25 nA
* takes 5.3 us) to 100 MHz (beyond the comparator input's bandwidth), divided by the charge gain at GOUT from an .ac
* run at 50 kHz. Reset kT/C noise is not in this figure (the reset switches are open here).
* Operating point (R8): RST1 and RST2 open (RESET low, RESETBAR high); the integrators' DC paths are held by bench
* pseudo-resistors of tens of Gohm (printed), so .op, .ac and .noise see an integrating channel.
.include $ROOT/spice/jestr_front.spice
.include $ROOT/benches/include/stimulus.spice
vdd vdd 0 {vdd}
vrst reset 0 0
vrstb resetbar 0 {vdd}
vrange range_q 0 0
cdet pix vdd 0.5p
idet pix vdd dc 0 ac 1
xf pix range_q reset resetbar trip vdd 0 jestr_front
ctrip trip 0 5f
xpr1 xf.aout xf.ain bench_pseudo
xpr2 xf.gout xf.gsum bench_pseudo
* a copy of the pseudo-resistor with 10 mV across it, for its value
vpr prt 0 0.01
xprc prt 0 bench_pseudo
.control
set num_threads=1
op
let ain = v(xf.ain)
let aout = v(xf.aout)
let gout = v(xf.gout)
let vcm = v(xf.vcm)
let vth = v(xf.vth)
let rps = 0.01 / abs(i(vpr))
echo "ain_v = $&ain"
echo "aout_v = $&aout"
echo "gout_v = $&gout"
echo "pseudo_r_gohm = $&rps" 
let vddv = v(vdd)
if (abs(gout - vcm) > 0.1) or (aout < 0.3) or (aout > vddv - 0.3)
  echo "operating point out of range: no ENC"
  quit
end
ac lin 1 50k 50k
let cg = abs(v(xf.gout)) * 2 * 3.14159265 * 50e3
let cg_mv_fc = cg * 1e-15 * 1e3
echo "charge_gain_mv_per_fc = $&cg_mv_fc"
noise v(xf.gout) idet dec 20 10k 100meg
setplot noise2
let vn = onoise_total
let enc = vn / cg[0] / 1.602e-19
let vn_uv = vn * 1e6
echo "vn_gout_uv = $&vn_uv"
echo "enc_e = $&enc"
.endc
.end
