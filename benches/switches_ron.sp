* jestr_switches on-resistance, each switch closed through its own gate drivers
.option gmin=1e-15
vsup vdd 0 dc {vdd}
vrst rst_s 0 dc {vdd}
rrst rst_s rst 1k
vrb rb_s 0 dc {vdd}
rrb rb_s rb 1k

* both terminals of each switch at the swept level, 1 mV apart
vsw sw 0 dc 1.0
epix pix_s 0 sw 0 1
vpix pix pix_s dc 1m
eain ain 0 sw 0 1
eaout aout_s 0 sw 0 1
vaout aout_s aout dc 1m
egs gsum_s 0 sw 0 1
vgs gsum gsum_s dc 1m
ego gout 0 sw 0 1
xsw pix ain aout gsum gout gout rst rb vdd 0 jestr_switches

.control
set num_threads=1

* ISO and RST1 closed by RESETBAR and RESET high, RST2 by RESET
dc vsw 0.5 1.4 0.005
let r_iso = 1e-3/abs(i(vpix))/1e3
let r_rst1 = 1e-3/abs(i(vaout))/1e3
let r_rst2 = 1e-3/abs(i(vgs))/1e3
let m1 = vecmax(r_iso)
let m2 = vecmax(r_rst1)
echo "ron_iso_kohm = $&m1"
echo "ron_rst1_kohm = $&m2"

* RST2 over GOUT's reset level, VCM +-30 mV
let vcm = v(vdd)[0]/2
let n = length(r_rst2)
let k = 0
let worst = 0
while k < n
  if abs(v(sw)[k] - vcm) <= 0.0301
    if r_rst2[k] > worst
      let worst = r_rst2[k]
    end
  end
  let k = k + 1
end
if worst <= 0
  quit 1
end
echo "ron_rst2_kohm = $&worst"
.endc
.end
