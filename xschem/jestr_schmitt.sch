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
T {jestr_schmitt: symmetric NMOS pair with diode || cross-coupled PMOS loads (YA, YB), mirror output stage onto Z, output inverter. TRIP high when VIN < VREF.} -200 -1200 0 0 0.25 0.25 {}
T {Both halves are identical, so the DC threshold is the pair's balance at every corner: no replica ratio or skew sets it. Z is a high-gain node (PMOS out of YB side mirrored against YA side).} -200 -1170 0 0 0.25 0.25 {}
T {VREF = VTH through R1, R2 from TRH back to VREF (positive hysteresis). R1 shorted by a transmission gate while INTEG is high. Static current at tt: 0.25 uA IBIAS + 2.1 uA tail = 2.34 uA (budget 2.5 uA).} -200 -1140 0 0 0.25 0.25 {}
T {The output branches (MPO/MPN/MN1/MN2) carry current only while VIN is within ~50 mV of VREF or below it (during the reset): at VIN = VCM Z sits at VDD and MN1/MN2 are off. CW*: estimated wire loads (ideal, lvs_ignore=open).} -200 -1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=VSS}
T {M0: W=1 L=1: IBIAS diode (0.25 uA), mirror reference} 270 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MT W=9 L=1 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 880 -700 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 920 -670 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 920 -700 0 1 {name=l8 lab=VSS}
T {MT: W=9 L=1 nf=9: pair tail, 9 x M0 = 2.1 uA at tt; the pair gm sets the speed, the 2.5 uA budget the size} 970 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=MA W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l9 lab=YA}
C {lab_pin.sym} 1580 -700 0 0 {name=l10 lab=VIN}
C {lab_pin.sym} 1620 -670 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1620 -700 0 1 {name=l12 lab=VSS}
T {MA: W=8 L=1 nf=4: pair, VIN side: W/L = 8 keeps it in weak inversion and the tail out of triode at slow_cold; 8 um2 for matching} 1670 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=MB W=8 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l13 lab=YB}
C {lab_pin.sym} 2280 -700 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 2320 -670 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 2320 -700 0 1 {name=l16 lab=VSS}
T {MB: W=8 L=1 nf=4: pair, VREF side, matched to MA} 2370 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -700 0 0 {name=MDA W=1 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -670 0 1 {name=l17 lab=YA}
C {lab_pin.sym} 2980 -700 0 0 {name=l18 lab=YA}
C {lab_pin.sym} 3020 -730 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 3020 -700 0 1 {name=l20 lab=VDD}
T {MDA: W=1 L=1.25: diode load of YA: long, so its gm and its mismatch referred to the pair stay low; wider or longer slows YA} 3070 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MDB W=1 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l21 lab=YB}
C {lab_pin.sym} 180 -480 0 0 {name=l22 lab=YB}
C {lab_pin.sym} 220 -510 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -480 0 1 {name=l24 lab=VDD}
T {MDB: W=1 L=1.25: diode load of YB, matched to MDA} 270 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -480 0 0 {name=MXA W=0.42 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -450 0 1 {name=l25 lab=YA}
C {lab_pin.sym} 880 -480 0 0 {name=l26 lab=YB}
C {lab_pin.sym} 920 -510 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -480 0 1 {name=l28 lab=VDD}
T {MXA: W=0.42 L=1.25: cross-coupled load (gate YB), 0.42 of MDA: modest positive feedback, no latch, threshold at the balance} 970 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=MXB W=0.42 L=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l29 lab=YB}
C {lab_pin.sym} 1580 -480 0 0 {name=l30 lab=YA}
C {lab_pin.sym} 1620 -510 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1620 -480 0 1 {name=l32 lab=VDD}
T {MXB: W=0.42 L=1.25: cross-coupled load (gate YA), matched to MXA} 1670 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -480 0 0 {name=MPO W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -450 0 1 {name=l33 lab=Z}
C {lab_pin.sym} 2280 -480 0 0 {name=l34 lab=YA}
C {lab_pin.sym} 2320 -510 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2320 -480 0 1 {name=l36 lab=VDD}
T {MPO: W=1.5 L=0.3: output source, short against the long diode, so it mirrors the YA current with a gain of several: pulls Z up while VIN > VREF} 2370 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -480 0 0 {name=MPN W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -450 0 1 {name=l37 lab=N1}
C {lab_pin.sym} 2980 -480 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 3020 -510 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 3020 -480 0 1 {name=l40 lab=VDD}
T {MPN: W=1.5 L=0.3: mirrors the YB side into MN1, matched to MPO} 3070 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MN1 W=2.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 180 -260 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 220 -230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 220 -260 0 1 {name=l44 lab=VSS}
T {MN1: W=2.5 L=1: NMOS mirror diode} 270 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=MN2 W=2.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l45 lab=Z}
C {lab_pin.sym} 880 -260 0 0 {name=l46 lab=N1}
C {lab_pin.sym} 920 -230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 -260 0 1 {name=l48 lab=VSS}
T {MN2: W=2.5 L=1: NMOS mirror output: pulls Z down once VIN < VREF} 970 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -260 0 0 {name=MP9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=l49 lab=TRIP}
C {lab_pin.sym} 1580 -260 0 0 {name=l50 lab=Z}
C {lab_pin.sym} 1620 -290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 -260 0 1 {name=l52 lab=VDD}
T {MP9: W=0.84 L=0.15 nf=1: output inverter (PMOS 2x NMOS: Z falls from VDD, so a higher switching point trips sooner; 0.42 was 1 to 2 ns slower, 1.68 no faster)} 1670 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -260 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=l53 lab=TRIP}
C {lab_pin.sym} 2280 -260 0 0 {name=l54 lab=Z}
C {lab_pin.sym} 2320 -230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2320 -260 0 1 {name=l56 lab=VSS}
T {MN9: W=0.42 L=0.15 nf=1: output inverter, minimum: small load on Z} 2370 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -260 0 0 {name=R1 W=0.35 L=220 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3000 -290 0 0 {name=l57 lab=VTH}
C {lab_pin.sym} 3000 -230 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} 2980 -260 0 0 {name=l59 lab=VSS}
T {R1: hysteresis R1 ~200 kohm (VTH to VREF); shorted by MTN/MTP while INTEG is high} 3070 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -40 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -10 0 1 {name=l60 lab=TRH}
C {lab_pin.sym} 180 -40 0 0 {name=l61 lab=TRIPB}
C {lab_pin.sym} 220 -70 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l63 lab=VDD}
T {MP10: TRH inverter, driven from TRIPB, so that Z carries only the TRIP inverter and R2 never loads TRIP} 270 -100 0 0 0.15 0.15 {}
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
T {R2: hysteresis R2 ~5.8 Mohm (TRIP to VREF): hysteresis = VDD x R1/(R1+R2) ~ 60 mV; VTH load VTH/R2 ~ 0.13 uA} 1670 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -40 0 0 {name=MTN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 1 {name=l71 lab=VREF}
C {lab_pin.sym} 2280 -40 0 0 {name=l72 lab=INP}
C {lab_pin.sym} 2320 -10 0 1 {name=l73 lab=VTH}
C {lab_pin.sym} 2320 -40 0 1 {name=l74 lab=VSS}
T {MTN: R1 short, NMOS of the transmission gate (does the work at VREF ~0.74 V)} 2370 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -40 0 0 {name=MTP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -10 0 1 {name=l75 lab=VREF}
C {lab_pin.sym} 2980 -40 0 0 {name=l76 lab=INB}
C {lab_pin.sym} 3020 -70 0 1 {name=l77 lab=VTH}
C {lab_pin.sym} 3020 -40 0 1 {name=l78 lab=VDD}
T {MTP: R1 short, PMOS of the transmission gate} 3070 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MDN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l79 lab=VREF}
C {lab_pin.sym} 180 180 0 0 {name=l80 lab=INB}
C {lab_pin.sym} 220 210 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 220 180 0 1 {name=l82 lab=VSS}
T {MDN: half-size NMOS dummy on VREF, opposite phase} 270 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 180 0 0 {name=MDP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 210 0 1 {name=l83 lab=VREF}
C {lab_pin.sym} 880 180 0 0 {name=l84 lab=INP}
C {lab_pin.sym} 920 150 0 1 {name=l85 lab=VREF}
C {lab_pin.sym} 920 180 0 1 {name=l86 lab=VDD}
T {MDP: half-size PMOS dummy on VREF, opposite phase} 970 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 180 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l87 lab=INB}
C {lab_pin.sym} 1580 180 0 0 {name=l88 lab=INTEG}
C {lab_pin.sym} 1620 150 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1620 180 0 1 {name=l90 lab=VDD}
T {MI1P: local gate driver: INTEG -> INB} 1670 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 180 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 150 0 1 {name=l91 lab=INB}
C {lab_pin.sym} 2280 180 0 0 {name=l92 lab=INTEG}
C {lab_pin.sym} 2320 210 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2320 180 0 1 {name=l94 lab=VSS}
T {MI1N: local gate driver} 2370 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 180 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 210 0 1 {name=l95 lab=INP}
C {lab_pin.sym} 2980 180 0 0 {name=l96 lab=INB}
C {lab_pin.sym} 3020 150 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3020 180 0 1 {name=l98 lab=VDD}
T {MI2P: local gate driver: INB -> INP} 3070 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l99 lab=INP}
C {lab_pin.sym} 180 400 0 0 {name=l100 lab=INB}
C {lab_pin.sym} 220 430 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l102 lab=VSS}
T {MI2N: local gate driver} 270 340 0 0 0.15 0.15 {}
C {capa.sym} 900 400 0 0 {name=CW1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 370 0 0 {name=l103 lab=VIN}
C {lab_pin.sym} 900 430 0 0 {name=l104 lab=VSS}
T {CW1: estimated wire load on VIN, lvs_ignore=open} 970 340 0 0 0.15 0.15 {}
C {capa.sym} 1600 400 0 0 {name=CW2 value=5f lvs_ignore=open}
C {lab_pin.sym} 1600 370 0 0 {name=l105 lab=VTH}
C {lab_pin.sym} 1600 430 0 0 {name=l106 lab=VSS}
T {CW2: estimated wire load on VTH, lvs_ignore=open} 1670 340 0 0 0.15 0.15 {}
C {capa.sym} 2300 400 0 0 {name=CW3 value=5f lvs_ignore=open}
C {lab_pin.sym} 2300 370 0 0 {name=l107 lab=TRIP}
C {lab_pin.sym} 2300 430 0 0 {name=l108 lab=VSS}
T {CW3: estimated wire load on TRIP, lvs_ignore=open} 2370 340 0 0 0.15 0.15 {}
C {capa.sym} 3000 400 0 0 {name=CW4 value=5f lvs_ignore=open}
C {lab_pin.sym} 3000 370 0 0 {name=l109 lab=IBIAS}
C {lab_pin.sym} 3000 430 0 0 {name=l110 lab=VSS}
T {CW4: estimated wire load on IBIAS, lvs_ignore=open} 3070 340 0 0 0.15 0.15 {}
C {capa.sym} 200 620 0 0 {name=CW5 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 590 0 0 {name=l111 lab=TAIL}
C {lab_pin.sym} 200 650 0 0 {name=l112 lab=VSS}
T {CW5: estimated wire load on TAIL, lvs_ignore=open} 270 560 0 0 0.15 0.15 {}
C {capa.sym} 900 620 0 0 {name=CW6 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 590 0 0 {name=l113 lab=YA}
C {lab_pin.sym} 900 650 0 0 {name=l114 lab=VSS}
T {CW6: estimated wire load on YA, lvs_ignore=open} 970 560 0 0 0.15 0.15 {}
C {capa.sym} 1600 620 0 0 {name=CW7 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 590 0 0 {name=l115 lab=YB}
C {lab_pin.sym} 1600 650 0 0 {name=l116 lab=VSS}
T {CW7: estimated wire load on YB, lvs_ignore=open} 1670 560 0 0 0.15 0.15 {}
C {capa.sym} 2300 620 0 0 {name=CW8 value=2f lvs_ignore=open}
C {lab_pin.sym} 2300 590 0 0 {name=l117 lab=Z}
C {lab_pin.sym} 2300 650 0 0 {name=l118 lab=VSS}
T {CW8: estimated wire load on Z, lvs_ignore=open} 2370 560 0 0 0.15 0.15 {}
C {capa.sym} 3000 620 0 0 {name=CW9 value=2f lvs_ignore=open}
C {lab_pin.sym} 3000 590 0 0 {name=l119 lab=N1}
C {lab_pin.sym} 3000 650 0 0 {name=l120 lab=VSS}
T {CW9: estimated wire load on N1, lvs_ignore=open} 3070 560 0 0 0.15 0.15 {}
C {capa.sym} 200 840 0 0 {name=CW10 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 810 0 0 {name=l121 lab=VREF}
C {lab_pin.sym} 200 870 0 0 {name=l122 lab=VSS}
T {CW10: estimated wire load on VREF, lvs_ignore=open} 270 780 0 0 0.15 0.15 {}
C {capa.sym} 900 840 0 0 {name=CW14 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 810 0 0 {name=l123 lab=TRH}
C {lab_pin.sym} 900 870 0 0 {name=l124 lab=VSS}
T {CW14: estimated wire load on TRH, lvs_ignore=open} 970 780 0 0 0.15 0.15 {}
C {capa.sym} 1600 840 0 0 {name=CW11 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 810 0 0 {name=l125 lab=INB}
C {lab_pin.sym} 1600 870 0 0 {name=l126 lab=VSS}
T {CW11: estimated wire load on INB, lvs_ignore=open} 1670 780 0 0 0.15 0.15 {}
C {capa.sym} 2300 840 0 0 {name=CW12 value=2f lvs_ignore=open}
C {lab_pin.sym} 2300 810 0 0 {name=l127 lab=INP}
C {lab_pin.sym} 2300 870 0 0 {name=l128 lab=VSS}
T {CW12: estimated wire load on INP, lvs_ignore=open} 2370 780 0 0 0.15 0.15 {}
C {capa.sym} 3000 840 0 0 {name=CW13 value=2f lvs_ignore=open}
C {lab_pin.sym} 3000 810 0 0 {name=l129 lab=INTEG}
C {lab_pin.sym} 3000 870 0 0 {name=l130 lab=VSS}
T {CW13: estimated wire load on INTEG, lvs_ignore=open} 3070 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1280 0 0 {name=MP11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l131 lab=TRIPB}
C {lab_pin.sym} 180 1280 0 0 {name=l132 lab=TRIP}
C {lab_pin.sym} 220 1250 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 220 1280 0 1 {name=l134 lab=VDD}
T {MP11: TRIPB inverter, minimum: TRIP's copy for the TRH inverter} 270 1220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l135 lab=TRIPB}
C {lab_pin.sym} 880 1280 0 0 {name=l136 lab=TRIP}
C {lab_pin.sym} 920 1310 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 920 1280 0 1 {name=l138 lab=VSS}
T {MN11: TRIPB inverter} 970 1220 0 0 0.15 0.15 {}
C {capa.sym} 1600 1280 0 0 {name=CW15 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 1250 0 0 {name=l139 lab=TRIPB}
C {lab_pin.sym} 1600 1310 0 0 {name=l140 lab=VSS}
T {CW15: estimated wire load on TRIPB, lvs_ignore=open} 1670 1220 0 0 0.15 0.15 {}
