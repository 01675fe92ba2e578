Jestr Schmitt trigger (jestr_schmitt): threshold error, hysteresis and trip delay
* Signoff supplies .param vdd, .temp, the kit models and the cells' netlists.
*
* VIN: a PWL triangle around VTH with 1 ns corners, through 1 kohm (stands in for A2's output).
* VTH: ideal 0.43*vdd (the channel's loaded level) through 50 kohm with 10 pF (bench stand-in for the MIM-decoupled
*      bias string); every level below is taken against the VTH node itself at the moment it is used.
* INTEG: PWL 0/vdd with 1 ns edges through 1 kohm (stands in for the d_cosim bridge output). High until 9 us,
*        low from 9 us to 20 us, high again from 20 us.
* IBIAS: 0.25 uA bench current source from vdd. TRIP: 5 fF (a d_cosim adc_bridge input is a digital load).
* Segments (slope s = 0.123 V/us = 0.16 V per 1.3 us, the A2 output slope at 1 nA on the fine range):
*  1. INTEG high, VIN falls from VCM at s through VTH: tdelay_ns = TRIP rising through vdd/2 minus VIN crossing VTH.
*  2. INTEG high, VIN falls at s/8 through VTH: vth_err_mv = VIN at the TRIP rise minus VTH (no hysteresis).
*  3. INTEG low, VIN falls at s/4 below VTH, then rises at s/4: hyst_mv = release level minus trip level.
*  4. INTEG high, VIN falls at s through VTH (the 4 nA coarse slope, equal to the 1 nA fine one):
*     vth_err_s1_mv = VIN at the TRIP rise minus VTH (includes s x delay).
*  5. INTEG high, VIN falls at s/4 through VTH (the 0.25 nA fine slope): vth_err_s4_mv, and tdelay_s4_ns.
* Also printed: idd_ua (static supply current with VIN at VCM, INTEG high, including the 0.25 uA IBIAS branch),
* ivth_na (current the block draws from VTH in that state), trip_low_mv and release_mv (segment 3 levels against VTH).
* Each figure is printed only if its measure succeeded and lies in a plausible window; otherwise nothing is printed.
.param vth0 = {0.43*vdd}
.param v0 = {0.5*vdd}
.param s = 0.1231e6

vdd vdd 0 {vdd}
vdds vdd vdds 0
vvth vths 0 {vth0}
rvth vths vth 50k
cvth vth 0 10p
vvthm vth vthp 0
ib vdd ib 0.25u
vin vins 0 pwl(0 {v0} 1u {v0} {1u+(v0-vth0+0.04)/s} {vth0-0.04} 3.2u {vth0-0.04} 3.201u {vth0+0.03}
+ 4.7u {vth0+0.03} {4.7u+0.04/(s/8)} {vth0-0.01} 7.6u {vth0-0.01} 7.601u {v0}
+ 10u {v0} 10.001u {vth0+0.01} 10.5u {vth0+0.01} {10.5u+0.08/(s/4)} {vth0-0.07} 13.4u {vth0-0.07}
+ {13.4u+0.16/(s/4)} {vth0+0.09} 20u {vth0+0.09} 21u {vth0+0.03} {21u+0.07/s} {vth0-0.04} 22.5u {vth0-0.04}
+ 22.501u {vth0+0.03} 23u {vth0+0.03} {23u+0.04/(s/4)} {vth0-0.01} 25u {vth0-0.01})
rin vins vin 1k
vinteg integs 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 20u 0 20.001u {vdd})
rinteg integs integ 1k
xdut vin vthp integ trip ib vdds 0 jestr_schmitt
ctrip trip 0 5f

.tran 1n 25u
.control
set num_threads=1
run
let half = vdd/2
* sentinels: a failed measure keeps the value it had
let idd = -1
let ivth = -1
let tc1 = -1
let tt1 = -1
let vin2 = -1
let vth2 = -1
let vin3 = -1
let vth3 = -1
let vin4 = -1
let vth4 = -1
let tt2 = -1
let tt3 = -1
let tt4 = -1
let tt5 = -1
let tt6 = -1
let vin5 = -1
let vth5 = -1
let vin6 = -1
let vth6 = -1
let tc6 = -1
meas tran idd avg i(vdds) from=0.5u to=0.9u
meas tran ivth avg i(vvthm) from=0.5u to=0.9u
meas tran vth1 find v(vth) at=1u
meas tran tc1 when v(vin)=vth1 fall=1
meas tran tt1 when v(trip)=half rise=1
meas tran tt2 when v(trip)=half rise=2
meas tran vin2 find v(vin) when v(trip)=half rise=2
meas tran vth2 find v(vth) when v(trip)=half rise=2
meas tran tt3 when v(trip)=half rise=3
meas tran vin3 find v(vin) when v(trip)=half rise=3
meas tran vth3 find v(vth) when v(trip)=half rise=3
meas tran tt4 when v(trip)=half fall=3
meas tran vin4 find v(vin) when v(trip)=half fall=3
meas tran vth4 find v(vth) when v(trip)=half fall=3
meas tran tt5 when v(trip)=half rise=4
meas tran vin5 find v(vin) when v(trip)=half rise=4
meas tran vth5 find v(vth) when v(trip)=half rise=4
meas tran tt6 when v(trip)=half rise=5
meas tran vin6 find v(vin) when v(trip)=half rise=5
meas tran vth6 find v(vth) when v(trip)=half rise=5
meas tran tc6 when v(vin)=v(vth) fall=1 from=23u
if idd > 0
  let idd_ua = 1e6*idd + 0.25
  echo "idd_ua = $&idd_ua"
end
if ivth > -1
  let ivth_na = 1e9*ivth
  echo "ivth_na = $&ivth_na"
end
* segment 1: trip between 1 us and 3.2 us, after the crossing
if tc1 > 1u
  if tt1 > tc1
    if tt1 < 3.2u
      let tdelay_ns = 1e9*(tt1 - tc1)
      echo "tdelay_ns = $&tdelay_ns"
    end
  end
end
* segment 2: second trip inside the slow fall (4.7 us .. 7.6 us)
if tt2 > 4.7u
  if tt2 < 7.6u
    let vth_err_mv = 1e3*(vin2 - vth2)
    echo "vth_err_mv = $&vth_err_mv"
  end
end
* segment 3: trip in the slow fall (10.5 .. 13.4 us), release in the slow rise (13.4 .. 20 us)
if tt3 > 10.5u
  if tt3 < 13.4u
    if tt4 > 13.4u
      if tt4 < 20u
        let trip_low_mv = 1e3*(vin3 - vth3)
        let release_mv = 1e3*(vin4 - vth4)
        let hyst_mv = release_mv - trip_low_mv
        echo "trip_low_mv = $&trip_low_mv"
        echo "release_mv = $&release_mv"
        echo "hyst_mv = $&hyst_mv"
      end
    end
  end
end
* segment 4: trip inside the fall at s (21 .. 22.5 us)
if tt5 > 21u
  if tt5 < 22.5u
    let vth_err_s1_mv = 1e3*(vin5 - vth5)
    echo "vth_err_s1_mv = $&vth_err_s1_mv"
  end
end
* segment 5: trip inside the fall at s/4 (23 .. 25 us), after the crossing
if tt6 > 23u
  if tt6 < 25u
    let vth_err_s4_mv = 1e3*(vin6 - vth6)
    echo "vth_err_s4_mv = $&vth_err_s4_mv"
    if tc6 > 23u
      if tt6 > tc6
        let tdelay_s4_ns = 1e9*(tt6 - tc6)
        echo "tdelay_s4_ns = $&tdelay_s4_ns"
      end
    end
  end
end
.endc
.end
