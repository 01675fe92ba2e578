v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -1180 0 0 {name=p2 lab=VTH}
C {ipin.sym} -400 -1160 0 0 {name=p3 lab=INTEG}
C {opin.sym} -400 -1140 0 0 {name=p4 lab=TRIP}
C {iopin.sym} -400 -1120 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -400 -1100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -1080 0 0 {name=p7 lab=VSS}
T {Pair with diode and cross-coupled loads, a mirror output stage onto Z and an output inverter. TRIP is high while VIN < VREF.} -200 -1200 0 0 0.25 0.25 {}
T {Both halves are identical, so the DC threshold is the pair balance at every corner.} -200 -1170 0 0 0.25 0.25 {}
T {Hysteresis comes from R1 (VTH to VREF) and R2 (TRH to VREF), and R1 is shorted while INTEG is high.} -200 -1140 0 0 0.25 0.25 {}
T {The output branches carry current only near the threshold and below it: at VIN = VCM, Z sits at VDD and MN1, MN2 are off.} -200 -1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M0 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=VSS}
T {M0: IBIAS diode, long for a stable tail ratio} 270 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MT W=9 L=2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 880 -700 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 920 -670 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 920 -700 0 1 {name=l8 lab=VSS}
T {MT: tail, 9 x M0} 970 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=MA W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l9 lab=YA}
C {lab_pin.sym} 1580 -700 0 0 {name=l10 lab=VIN}
C {lab_pin.sym} 1620 -670 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1620 -700 0 1 {name=l12 lab=VSS}
T {MA: pair, W/L = 8 keeps it in weak inversion and the tail out of triode at slow_cold} 1670 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=MB W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l13 lab=YB}
C {lab_pin.sym} 2280 -700 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 2320 -670 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 2320 -700 0 1 {name=l16 lab=VSS}
T {MB: pair, VREF side} 2370 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MDA W=1 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 1 {name=l17 lab=YA}
C {lab_pin.sym} 2980 -700 0 0 {name=l18 lab=YA}
C {lab_pin.sym} 3020 -730 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 3020 -700 0 1 {name=l20 lab=VDD}
T {MDA: diode load} 3070 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MDB W=1 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l21 lab=YB}
C {lab_pin.sym} 180 -480 0 0 {name=l22 lab=YB}
C {lab_pin.sym} 220 -510 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -480 0 1 {name=l24 lab=VDD}
T {MDB: diode load} 270 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 0 {name=MXA W=0.42 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l25 lab=YA}
C {lab_pin.sym} 880 -480 0 0 {name=l26 lab=YB}
C {lab_pin.sym} 920 -510 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -480 0 1 {name=l28 lab=VDD}
T {MXA: cross-coupled load, 0.3 of the diode gm, because more feedback lets the off side swing further and trip later} 970 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=MXB W=0.42 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l29 lab=YB}
C {lab_pin.sym} 1580 -480 0 0 {name=l30 lab=YA}
C {lab_pin.sym} 1620 -510 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1620 -480 0 1 {name=l32 lab=VDD}
T {MXB: cross-coupled load} 1670 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -480 0 0 {name=MPO W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -450 0 1 {name=l33 lab=Z}
C {lab_pin.sym} 2280 -480 0 0 {name=l34 lab=YA}
C {lab_pin.sym} 2320 -510 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2320 -480 0 1 {name=l36 lab=VDD}
T {MPO: output source, short, so it mirrors YA with a gain of several} 2370 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -480 0 0 {name=MPN W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -450 0 1 {name=l37 lab=N1}
C {lab_pin.sym} 2980 -480 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 3020 -510 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 3020 -480 0 1 {name=l40 lab=VDD}
T {MPN: mirrors YB into MN1} 3070 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MN1 W=2.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 180 -260 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 220 -230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 -260 0 1 {name=l44 lab=VSS}
T {MN1: mirror diode} 270 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MN2 W=2.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l45 lab=Z}
C {lab_pin.sym} 880 -260 0 0 {name=l46 lab=N1}
C {lab_pin.sym} 920 -230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 -260 0 1 {name=l48 lab=VSS}
T {MN2: mirror output, pulls Z down once VIN < VREF} 970 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=MP9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l49 lab=TRIP}
C {lab_pin.sym} 1580 -260 0 0 {name=l50 lab=Z}
C {lab_pin.sym} 1620 -290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 -260 0 1 {name=l52 lab=VDD}
T {MP9: output inverter, PMOS twice the NMOS, because Z falls from VDD and a higher switching point trips sooner} 1670 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -260 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=l53 lab=TRIP}
C {lab_pin.sym} 2280 -260 0 0 {name=l54 lab=Z}
C {lab_pin.sym} 2320 -230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2320 -260 0 1 {name=l56 lab=VSS}
T {MN9: output inverter} 2370 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -260 0 0 {name=R1 W=0.35 L=220 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3000 -290 0 0 {name=l57 lab=VTH}
C {lab_pin.sym} 3000 -230 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 2980 -260 0 0 {name=l59 lab=VSS}
T {R1: about 200 kohm} 3070 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l60 lab=TRH}
C {lab_pin.sym} 180 -40 0 0 {name=l61 lab=TRIPB}
C {lab_pin.sym} 220 -70 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l63 lab=VDD}
T {MP10: TRH inverter, driven from TRIPB, so that R2 never loads TRIP} 270 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l64 lab=TRH}
C {lab_pin.sym} 880 -40 0 0 {name=l65 lab=TRIPB}
C {lab_pin.sym} 920 -10 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 920 -40 0 1 {name=l67 lab=VSS}
T {MN10: TRH inverter} 970 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -40 0 0 {name=R2 W=0.35 L=6400 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 -70 0 0 {name=l68 lab=TRH}
C {lab_pin.sym} 1600 -10 0 0 {name=l69 lab=VREF}
C {lab_pin.sym} 1580 -40 0 0 {name=l70 lab=VSS}
T {R2: about 5.8 Mohm, hysteresis VDD x R1/(R1 + R2) near 60 mV, VTH load about 0.13 uA} 1670 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -40 0 0 {name=MTN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 1 {name=l71 lab=VREF}
C {lab_pin.sym} 2280 -40 0 0 {name=l72 lab=INP}
C {lab_pin.sym} 2320 -10 0 1 {name=l73 lab=VTH}
C {lab_pin.sym} 2320 -40 0 1 {name=l74 lab=VSS}
T {MTN: R1 short} 2370 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -40 0 0 {name=MTP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -10 0 1 {name=l75 lab=VREF}
C {lab_pin.sym} 2980 -40 0 0 {name=l76 lab=INB}
C {lab_pin.sym} 3020 -70 0 1 {name=l77 lab=VTH}
C {lab_pin.sym} 3020 -40 0 1 {name=l78 lab=VDD}
T {MTP: R1 short} 3070 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MDN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l79 lab=VREF}
C {lab_pin.sym} 180 180 0 0 {name=l80 lab=INB}
C {lab_pin.sym} 220 210 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 220 180 0 1 {name=l82 lab=VSS}
T {MDN: half-size dummy on VREF} 270 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 180 0 0 {name=MDP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l83 lab=VREF}
C {lab_pin.sym} 880 180 0 0 {name=l84 lab=INP}
C {lab_pin.sym} 920 150 0 1 {name=l85 lab=VREF}
C {lab_pin.sym} 920 180 0 1 {name=l86 lab=VDD}
T {MDP: half-size dummy on VREF} 970 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 180 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l87 lab=INB}
C {lab_pin.sym} 1580 180 0 0 {name=l88 lab=INTEG}
C {lab_pin.sym} 1620 150 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1620 180 0 1 {name=l90 lab=VDD}
T {MI1P: INTEG to INB} 1670 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 180 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l91 lab=INB}
C {lab_pin.sym} 2280 180 0 0 {name=l92 lab=INTEG}
C {lab_pin.sym} 2320 210 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2320 180 0 1 {name=l94 lab=VSS}
T {MI1N: INTEG to INB} 2370 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 180 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 210 0 1 {name=l95 lab=INP}
C {lab_pin.sym} 2980 180 0 0 {name=l96 lab=INB}
C {lab_pin.sym} 3020 150 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3020 180 0 1 {name=l98 lab=VDD}
T {MI2P: INB to INP} 3070 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l99 lab=INP}
C {lab_pin.sym} 180 400 0 0 {name=l100 lab=INB}
C {lab_pin.sym} 220 430 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l102 lab=VSS}
T {MI2N: INB to INP} 270 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1280 0 0 {name=MP11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l131 lab=TRIPB}
C {lab_pin.sym} 180 1280 0 0 {name=l132 lab=TRIP}
C {lab_pin.sym} 220 1250 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 220 1280 0 1 {name=l134 lab=VDD}
T {MP11: TRIPB inverter} 270 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l135 lab=TRIPB}
C {lab_pin.sym} 880 1280 0 0 {name=l136 lab=TRIP}
C {lab_pin.sym} 920 1310 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 920 1280 0 1 {name=l138 lab=VSS}
T {MN11: TRIPB inverter} 970 1220 0 0 0.15 0.15 {}
