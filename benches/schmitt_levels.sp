* jestr schmitt levels, trip delay, threshold error and hysteresis
.param vth0 = {0.414*vdd}
.param v0 = {0.5*vdd}
* GOUT's fall at 1 nA on the fine range (and at 4 nA on the coarse range)
.param s = 0.178e6

vdd vdd 0 {vdd}
vdds vdd vdds 0

* threshold at the channel's loaded level, decoupled as the bias string is
vvth vths 0 {vth0}
rvth vths vth 50k
cvth vth 0 10p
vvthm vth vthp 0

ib vdd ib 0.25u

* VIN: five segments, each one trip, levels taken against v(vth) where they are used
vin vins 0 pwl(0 {v0} 1u {v0} {1u+(v0-vth0+0.04)/s} {vth0-0.04} 3.2u {vth0-0.04} 3.201u {vth0+0.03}
+ 4.7u {vth0+0.03} {4.7u+0.06/(s/8)} {vth0-0.03} 8.7u {vth0-0.03} 8.701u {v0}
+ 10u {v0} 10.001u {vth0+0.03} 10.2u {vth0+0.03} {10.2u+0.11/(s/4)} {vth0-0.08} 13.8u {vth0-0.08}
+ {13.8u+0.17/(s/4)} {vth0+0.09} 20u {vth0+0.09} 21u {vth0+0.03} {21u+0.07/s} {vth0-0.04} 22.5u {vth0-0.04}
+ 22.501u {vth0+0.03} 23u {vth0+0.03} {23u+0.06/(s/4)} {vth0-0.03} 25.5u {vth0-0.03})
rin vins vin 1k

* INTEG low from 9 us to 20 us, so segment 3 alone has hysteresis
vinteg integs 0 pwl(0 {vdd} 9u {vdd} 9.001u 0 20u 0 20.001u {vdd})
rinteg integs integ 1k

xdut vin vthp integ trip ib vdds 0 jestr_schmitt
* a logic input
ctrip trip 0 5f

.tran 1n 25.5u
.control
set num_threads=1
save v(vdd) v(vin) v(vth) v(trip) i(vdds) i(vvthm)
run
let half = vdd/2

* a failed measure keeps the value it had
let idd = -1
let ivth = -1
let tc1 = -1
let tt1 = -1
let tt2 = -1
let tt3 = -1
let tf3 = -1
let tt4 = -1
let tt5 = -1
let tc5 = -1

meas tran idd avg i(vdds) from=0.5u to=0.9u
meas tran ivth avg i(vvthm) from=0.5u to=0.9u
meas tran vth1 find v(vth) at=1u
meas tran tc1 when v(vin)=vth1 fall=1 from=1u
meas tran tt1 when v(trip)=half rise=1 from=1u
meas tran tt2 when v(trip)=half rise=1 from=4.7u
meas tran vin2 find v(vin) when v(trip)=half rise=1 from=4.7u
meas tran vth2 find v(vth) when v(trip)=half rise=1 from=4.7u
meas tran tt3 when v(trip)=half rise=1 from=10.2u
meas tran vin3 find v(vin) when v(trip)=half rise=1 from=10.2u
meas tran vth3 find v(vth) when v(trip)=half rise=1 from=10.2u
meas tran tf3 when v(trip)=half fall=1 from=13.8u
meas tran vin3r find v(vin) when v(trip)=half fall=1 from=13.8u
meas tran vth3r find v(vth) when v(trip)=half fall=1 from=13.8u
meas tran tt4 when v(trip)=half rise=1 from=21u
meas tran vin4 find v(vin) when v(trip)=half rise=1 from=21u
meas tran vth4 find v(vth) when v(trip)=half rise=1 from=21u
meas tran tc5 when v(vin)=v(vth) fall=1 from=23u
meas tran tt5 when v(trip)=half rise=1 from=23u
meas tran vin5 find v(vin) when v(trip)=half rise=1 from=23u
meas tran vth5 find v(vth) when v(trip)=half rise=1 from=23u

* idle, with the IBIAS branch
if idd > 0
  let idd_ua = 1e6*idd + 0.25
  echo "idd_ua = $&idd_ua"
end
if ivth > -1
  let ivth_na = 1e9*ivth
  echo "ivth_na = $&ivth_na"
end

* 1: fall at s, against VTH before the fall, since the pair's kickback dips v(vth)
if tc1 > 1u
  if tt1 > tc1
    if tt1 < 3.2u
      let tdelay_ns = 1e9*(tt1 - tc1)
      echo "tdelay_ns = $&tdelay_ns"
    end
  end
end

* 2: fall at s/8
if tt2 > 4.7u
  if tt2 < 8.7u
    let vth_err_mv = 1e3*(vin2 - vth2)
    echo "vth_err_mv = $&vth_err_mv"
  end
end

* 3: hysteresis, fall and rise at s/4
if tt3 > 10.2u
  if tt3 < 13.8u
    if tf3 > 13.8u
      if tf3 < 20u
        let trip_low_mv = 1e3*(vin3 - vth3)
        let release_mv = 1e3*(vin3r - vth3r)
        let hyst_mv = release_mv - trip_low_mv
        echo "trip_low_mv = $&trip_low_mv"
        echo "release_mv = $&release_mv"
        echo "hyst_mv = $&hyst_mv"
      end
    end
  end
end

* 4: fall at s, level includes s times the delay
if tt4 > 21u
  if tt4 < 22.5u
    let vth_err_s1_mv = 1e3*(vin4 - vth4)
    echo "vth_err_s1_mv = $&vth_err_s1_mv"
  end
end

* 5: fall at s/4
if tt5 > 23u
  let vth_err_s4_mv = 1e3*(vin5 - vth5)
  echo "vth_err_s4_mv = $&vth_err_s4_mv"
  if tc5 > 23u
    if tt5 > tc5
      let tdelay_s4_ns = 1e9*(tt5 - tc5)
      echo "tdelay_s4_ns = $&tdelay_s4_ns"
    end
  end
end
.endc
.end
