* jestr switch on-resistance on the drawn block, at each switch's own node level
* jestr_preamp is no cell of this configuration, so its schematic netlist is included for AIN's level
.include $ROOT/build/netlist/jestr_preamp.spice
.option gmin=1e-15
vsup vdd 0 dc {vdd}

* gate controls through 1 kohm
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

* AIN's level: the preamp in reset, AOUT tied to AIN through 20 kohm
xpre ain3 aout3 aout3 0 ibias3 vdd 0 jestr_preamp
r3 aout3 ain3 20k
ib3 vdd ibias3 dc 0.5u

.control
set num_threads=1

op
let level = v(ain3)
let vcm = v(vdd)/2
if level < 0.3
  echo "no figure: AIN's level is $&level V"
  quit 1
end
echo "ain_op_v = $&level"
set level = "$&level"
set vcm = "$&vcm"

* ISO and RST1 closed by RESETBAR and RESET high, RST2 by RESET
dc vsw 0.5 1.4 0.005
let r_iso = 1e-3/abs(i(vpix))/1e3
let r_rst1 = 1e-3/abs(i(vaout))/1e3
let r_rst2 = 1e-3/abs(i(vgs))/1e3

* worst over AIN's level +-0.1 V and over VCM +-30 mV (GOUT's reset level)
let n = length(r_iso)
let k = 0
let iso = 0
let rst1 = 0
let rst2 = 0
while k < n
  let x = v(sw)[k]
  if abs(x - $level) <= 0.1
    if r_iso[k] > iso
      let iso = r_iso[k]
    end
    if r_rst1[k] > rst1
      let rst1 = r_rst1[k]
    end
  end
  if abs(x - $vcm) <= 0.0301
    if r_rst2[k] > rst2
      let rst2 = r_rst2[k]
    end
  end
  let k = k + 1
end
if iso <= 0
  quit 1
end
if rst2 <= 0
  quit 1
end
echo "ron_iso_op_kohm = $&iso"
echo "ron_rst1_op_kohm = $&rst1"
echo "ron_rst2_op_kohm = $&rst2"
.endc
.end
