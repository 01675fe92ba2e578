* jestr rst2_step_drawn, GOUT's step when the drawn RST2 opens with no input, A2 as a schematic
* jestr_gain, jestr_bias and jestr_schmitt are no cells of this configuration, so their schematic netlists are included
.include $ROOT/build/netlist/jestr_gain.spice
.include $ROOT/build/netlist/jestr_bias.spice
.include $ROOT/build/netlist/jestr_schmitt.spice
.option gmin=1e-15
vdd vdd 0 {vdd}

* sequencer stand-in: power-on, its first cycle, then one cycle as a trip starts it (fine range, no input)
vrst reset_s 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0 4.05u 0 4.051u {vdd} 4.25u {vdd} 4.251u 0)
rrst reset_s reset 1k
vrb resetbar_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 2.3u 0 2.301u {vdd} 4u {vdd} 4.001u 0 4.35u 0 4.351u {vdd})
rrb resetbar_s resetbar 1k

* A2 with its comparator, A1 replaced by a source with its output resistance (1/gm of its NMOS follower at
* 1.66 uA); ISO and RST1 switch between equal sources, so GOUT sees RST2 alone
xbias ib_pre ib_gain ib_sch vcm vth vdd 0 jestr_bias
vpre ib_pre 0 0.6
va ain 0 {0.55*vdd}
va1 aout_s 0 {0.55*vdd}
raout aout_s aout 20k
xsw ain ain aout gsum gout gmid reset resetbar vdd 0 jestr_switches
xgain aout gsum gout gout gmid vcm 0 ib_gain vdd 0 jestr_gain
xsch gout vth resetbar trip ib_sch vdd 0 jestr_schmitt
ctrip trip 0 5f

.tran 1n 5.6u 0 2n
.control
set num_threads=1
save v(gout) v(vcm) v(vth)
run
let dv = v(vcm) - v(vth)
let threshold = 0
meas tran threshold avg dv from=1.5u to=1.9u
if threshold < 0.02
  echo "no figure: VCM - VTH is $&threshold V"
  quit 1
end

* GOUT 60..10 ns before RESETBAR rises against GOUT 0.8..1.2 us after, when A2 and its phase advance have settled
let before = -1
let after = -1
meas tran before avg v(gout) from=2.2405u to=2.2905u
meas tran after avg v(gout) from=3.1005u to=3.5005u
if before < 0
  quit 1
end
if after < 0
  quit 1
end
let pct = 100*(before - after)/threshold
echo "pedestal_pct = $&pct"

let before = -1
let after = -1
meas tran before avg v(gout) from=4.2905u to=4.3405u
meas tran after avg v(gout) from=5.1505u to=5.5505u
if before < 0
  quit 1
end
if after < 0
  quit 1
end
let pct = 100*(before - after)/threshold
echo "pedestal_pct = $&pct"
.endc
.end
