* switch_ron: on-resistance of ISO, RST1 and RST2 (jestr_switches) over 0.5..1.4 V of node voltage,
* and the net leakage of the AIN node (switches + preamp) at the integration operating point.
* signoff supplies .param vdd, .temp, the kit models and the cells' netlists.
* Ron: each switch closed through its own gate drivers; both terminals at the swept level, 1 mV apart;
* Ron = 1 mV / current (.dc sweep, 10 mV steps). Figures: ron_max_kohm (once per switch: ISO, RST1, RST2),
* the same as ron_iso_max_kohm, ron_rst1_max_kohm, ron_rst2_max_kohm, and the worst Ron over each node's own range
* at this corner (AIN at the preamp's operating level +-0.1 V; GSUM/GOUT from vdd/2 - 0.1 V to vdd/2 + 0.2 V, so that
* VCM may move by some tens of mV).
* Leak: AIN held by a source at the preamp's own reset operating level (found first with RST1 closed);
* ain_leak_pa > 0 means current out of AIN (the counting direction). .option gmin=1e-15 keeps ngspice's default
* 1e-12 S junction shunt (1 pA per junction per volt) out of this pA figure.
.option gmin=1e-15
* gate controls: bench sources through 1 kohm (a real source impedance), DC levels
vrst rst_s 0 dc {vdd}
rrst rst_s rst 1k
vrb rb_s 0 dc {vdd}
rrb rb_s rb 1k
vsup vdd 0 dc {vdd}
* Ron sweep: node level vsw
vsw sw 0 dc 1.0
epix pix_s 0 sw 0 1
vpix pix pix_s dc 1m
eain ain_s 0 sw 0 1
vain ain ain_s dc 0
eaout aout_s 0 sw 0 1
vaout aout_s aout dc 1m
egs gsum_s 0 sw 0 1
vgs gsum gsum_s dc 1m
ego gout_s 0 sw 0 1
vgo gout_s gout dc 0
* GMID is tied to GOUT: the second RST2 gate (GMID-GOUT) carries no current and RST2 is measured GSUM-GOUT
xsw pix ain aout gsum gout gout rst rb vdd 0 jestr_switches
* Leak: a second switches instance with the preamp on its AIN; the level comes from a third, closed-loop preamp
xsw2 pix2 ain2 aout2 gsum2 gout2 gout2 rst2 rb2 vdd 0 jestr_switches
vrst2 rst2 0 dc 0
vrb2 rb2 0 dc {vdd}
cdet2 pix2 vdd 0.5p
vl ain2 0 dc 1.0
vlo aout2 0 dc 1.0
vlg gsum2 0 dc {vdd/2}
vlgo gout2 0 dc {vdd/2}
xpre2 ain2 aoutp2 cfb2 0 ibias2 vdd 0 jestr_preamp
vlc cfb2 0 dc 1.0
ib2 vdd ibias2 dc 0.5u
* level finder: preamp with AIN tied to AOUT through a 20 kohm resistor (reset mode), IBIAS 0.5 uA
xpre3 ain3 aout3 aout3 0 ibias3 vdd 0 jestr_preamp
r3 aout3 ain3 20k
ib3 vdd ibias3 dc 0.5u
.control
set num_threads=1
* ---- Ron of ISO and RST1: RESET high, RESETBAR high ----
dc vsw 0.5 1.4 0.01
let r_iso = 1e-3/abs(i(vpix))/1e3
let r_rst1 = 1e-3/abs(i(vaout))/1e3
let vv = v(sw)
* ---- Ron of RST2: RESETBAR low ----
alter vrb dc = 0
dc vsw 0.5 1.4 0.01
let r_rst2 = 1e-3/abs(i(vgs))/1e3
let m1 = vecmax(dc1.r_iso)
let m2 = vecmax(dc1.r_rst1)
let m3 = vecmax(r_rst2)
set riso_max = "$&m1"
set rrst1_max = "$&m2"
set rrst2_max = "$&m3"
* ---- AIN level (closed-loop preamp) and AIN leakage at that level ----
op
set vddv = "$&v(vdd)"
set lev = "$&v(ain3)"
alter vl dc = $lev
alter vlo dc = $lev
alter vlc dc = $lev
op
let lk = -1e12*i(vl)
set leak = "$&lk"
* ---- worst Ron over each node's own range at this corner ----
setplot dc2
let lo = $lev - 0.1
let hi = $lev + 0.1
let glo = $vddv/2 - 0.1
let ghi = $vddv/2 + 0.2
let n = length(dc1.vv)
let k = 0
let riso_op = 0
let rrst1_op = 0
let rrst2_op = 0
while k < n
  if dc1.vv[k] >= lo
    if dc1.vv[k] <= hi
      if dc1.r_iso[k] > riso_op
        let riso_op = dc1.r_iso[k]
      end
      if dc1.r_rst1[k] > rrst1_op
        let rrst1_op = dc1.r_rst1[k]
      end
    end
  end
  if dc1.vv[k] >= glo
    if dc1.vv[k] <= ghi
      if r_rst2[k] > rrst2_op
        let rrst2_op = r_rst2[k]
      end
    end
  end
  let k = k + 1
end
echo "ron_max_kohm = $riso_max"
echo "ron_max_kohm = $rrst1_max"
echo "ron_max_kohm = $rrst2_max"
echo "ron_iso_max_kohm = $riso_max"
echo "ron_rst1_max_kohm = $rrst1_max"
echo "ron_rst2_max_kohm = $rrst2_max"
echo "ron_iso_op_kohm = $&riso_op"
echo "ron_rst1_op_kohm = $&rrst1_op"
echo "ron_rst2_op_kohm = $&rrst2_op"
echo "ain_op_v = $lev"
echo "ain_leak_pa = $leak"
.endc
.end
