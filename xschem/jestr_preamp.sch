v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 130 0 0 {name=p1 lab=AIN}
C {opin.sym} -300 160 0 0 {name=p2 lab=AOUT}
C {iopin.sym} -300 190 0 0 {name=p3 lab=CFB}
C {ipin.sym} -300 220 0 0 {name=p4 lab=RANGE_Q}
C {ipin.sym} -300 250 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -300 280 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 310 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MB1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=NBM}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {MB1: W=1 L=8 nf=1: IBIAS diode (0.5 uA), bottom half of a self-cascode composite: W/L 1/8, strong inversion; NBM sits at its Vdsat (0.2..0.24 V)} 260 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MB2 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 740 230 0 1 {name=l7 lab=NBM}
C {lab_pin.sym} 740 200 0 1 {name=l8 lab=VSS}
T {MB2: W=40 L=1 nf=4: IBIAS composite, top half: W/L 320x the bottom, weak inversion, four 10 um fingers to match the row height; the same gate drives every sink bottom and cascode (no extra bias branch)} 780 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M2B W=2.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1260 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l12 lab=VSS}
T {M2B: W=2.5 L=8 nf=1: input-stage sink, bottom: 2.5x MB1 (1.46 uA tt, the composite runs about 15% over ratio)} 1300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=M2C W=100 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l13 lab=X}
C {lab_pin.sym} 1740 200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1780 230 0 1 {name=l15 lab=XN}
C {lab_pin.sym} 1780 200 0 1 {name=l16 lab=VSS}
T {M2C: W=100 L=1 nf=8: input-stage sink cascode: 2.5x MB2 in 12.5 um fingers, L=1 for output resistance (loop gain >= 66 dB at slow_cold); X needs NBM + 0.05 V only} 1820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=M3B W=2.8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l17 lab=ON}
C {lab_pin.sym} 2260 200 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 2300 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2300 200 0 1 {name=l20 lab=VSS}
T {M3B: W=2.8 L=8 nf=1: output follower sink, bottom: 2.8x MB1 (1.66 uA tt): gm of M3F sets the AOUT pole against Cc = 1.3 pF} 2340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M3C W=112 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l21 lab=AOUT}
C {lab_pin.sym} 2780 200 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 2820 230 0 1 {name=l23 lab=ON}
C {lab_pin.sym} 2820 200 0 1 {name=l24 lab=VSS}
T {M3C: W=112 L=1 nf=8: output follower sink cascode: 2.8x MB2 in 14 um fingers} 2860 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M4B W=0.42 L=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=PN}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 220 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l28 lab=VSS}
T {M4B: W=0.42 L=11.2 nf=1: MPD leg, bottom: 0.3x MB1 (0.16 uA tt)} 260 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=M4C W=12 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l29 lab=VPC}
C {lab_pin.sym} 700 460 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 740 490 0 1 {name=l31 lab=PN}
C {lab_pin.sym} 740 460 0 1 {name=l32 lab=VSS}
T {M4C: W=12 L=1 nf=1: MPD leg cascode: 0.3x MB2} 780 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 460 0 0 {name=MPD W=0.42 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l33 lab=VPC}
C {lab_pin.sym} 1220 460 0 0 {name=l34 lab=VPC}
C {lab_pin.sym} 1260 430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1260 460 0 1 {name=l36 lab=VDD}
T {MPD: W=0.42 L=12 nf=1: PMOS diode, W/L 1/29, strong inversion: its VSG exceeds the wide MC1 VSG by 0.15..0.22 V, which becomes the VSD of M1} 1300 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 460 0 0 {name=M5B W=0.5 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 430 0 1 {name=l37 lab=PM}
C {lab_pin.sym} 1740 460 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 1780 490 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1780 460 0 1 {name=l40 lab=VSS}
T {M5B: W=0.5 L=10 nf=1: MPD1 leg, bottom: 0.4x MB1 (0.2 uA tt)} 1820 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 460 0 0 {name=M5C W=16 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 430 0 1 {name=l41 lab=VP1}
C {lab_pin.sym} 2260 460 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 2300 490 0 1 {name=l43 lab=PM}
C {lab_pin.sym} 2300 460 0 1 {name=l44 lab=VSS}
T {M5C: W=16 L=1 nf=1: MPD1 leg cascode: 0.4x MB2} 2340 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 460 0 0 {name=MPD1 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l45 lab=VP1}
C {lab_pin.sym} 2780 460 0 0 {name=l46 lab=VP1}
C {lab_pin.sym} 2820 430 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2820 460 0 1 {name=l48 lab=VDD}
T {MPD1: W=8 L=4 nf=1: PMOS diode in weak inversion, L=4 against DIBL: MPS mirrors it and stays saturated with 0.3 V across it} 2860 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MPS W=28 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 180 720 0 0 {name=l50 lab=VP1}
C {lab_pin.sym} 220 690 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 220 720 0 1 {name=l52 lab=VDD}
T {MPS: W=28 L=4 nf=2: PMOS follower current source, 3.5x MPD1 (0.64 uA tt) in two 14 um fingers, weak inversion: Vdsat 0.05..0.07 V against VDD-Y = 0.3..0.43 V} 260 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M1 W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l53 lab=XP}
C {lab_pin.sym} 700 720 0 0 {name=l54 lab=AIN}
C {lab_pin.sym} 740 690 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l56 lab=VDD}
T {M1: W=60 L=0.5 nf=6: input device: wide, weak inversion (gm/I near 20 at 1.46 uA), L=0.5 (the minimum allowed) keeps its gate capacitance small against Cf1 = 0.2 pF} 780 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 720 0 0 {name=MC1 W=40 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l57 lab=X}
C {lab_pin.sym} 1220 720 0 0 {name=l58 lab=VPC}
C {lab_pin.sym} 1260 690 0 1 {name=l59 lab=XP}
C {lab_pin.sym} 1260 720 0 1 {name=l60 lab=VDD}
T {MC1: W=40 L=1 nf=4: input cascode: wide (weak inversion) so its VSG sits under MPD by the VSD of M1; raises the output resistance at X for 66 dB} 1300 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 720 0 0 {name=M2F W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1740 720 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1780 690 0 1 {name=l63 lab=Y}
C {lab_pin.sym} 1780 720 0 1 {name=l64 lab=Y}
T {M2F: W=80 L=0.5 nf=8: PMOS follower, body to source (own n-well): no body effect, wide for a small VSG, keeps X at 0.3 V or more at slow_cold} 1820 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 720 0 0 {name=M3F W=40 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 690 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2260 720 0 0 {name=l66 lab=Y}
C {lab_pin.sym} 2300 750 0 1 {name=l67 lab=AOUT}
C {lab_pin.sym} 2300 720 0 1 {name=l68 lab=AOUT}
T {M3F: W=40 L=0.5 nf=4: NMOS follower driving AOUT (Cc 1.3 pF + RST1), body to source (isolated p-well in a deep n-well): without body effect VDD-Y = VSG1-VGS3 keeps 0.3 V at fast_hot} 2340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 720 0 0 {name=CX model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 690 0 0 {name=l69 lab=XZ}
C {lab_pin.sym} 2800 750 0 0 {name=l70 lab=VSS}
T {CX: W=30 L=30: compensation at the high-impedance node X (dominant pole), about 1.8 pF: reset-mode margin with the zero of RZ} 2860 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 980 0 0 {name=RZ W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 950 0 0 {name=l71 lab=X}
C {lab_pin.sym} 200 1010 0 0 {name=l72 lab=XZ}
C {lab_pin.sym} 180 980 0 0 {name=l73 lab=VSS}
T {RZ: W=0.35 L=48: zero resistor in series with CX, about 45 kohm: zero near 2 MHz cancels the AOUT pole; reset-mode margin 75 deg at slow_cold} 260 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 980 0 0 {name=CF0 model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 950 0 0 {name=l74 lab=AIN}
C {lab_pin.sym} 720 1010 0 0 {name=l75 lab=CFB}
T {CF0: W=8.8 L=8.8: Cf1 unit, always in: about 162 fF tt; sized on the extracted block, whose wiring adds about 19 fF to Cf1 and about 110 fF from AIN to ground} 780 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=MRI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 950 0 1 {name=l76 lab=RQB}
C {lab_pin.sym} 1220 980 0 0 {name=l77 lab=RANGE_Q}
C {lab_pin.sym} 1260 1010 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1260 980 0 1 {name=l79 lab=VSS}
T {MRI1: W=0.42 L=0.15 nf=1: RANGE_Q inverter (local): minimum, static current 0} 1300 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 980 0 0 {name=MRI2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 1 {name=l80 lab=RQB}
C {lab_pin.sym} 1740 980 0 0 {name=l81 lab=RANGE_Q}
C {lab_pin.sym} 1780 950 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1780 980 0 1 {name=l83 lab=VDD}
T {MRI2: W=0.84 L=0.15 nf=1: RANGE_Q inverter (local)} 1820 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 980 0 0 {name=MRI3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 950 0 1 {name=l84 lab=RQ}
C {lab_pin.sym} 2260 980 0 0 {name=l85 lab=RQB}
C {lab_pin.sym} 2300 1010 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2300 980 0 1 {name=l87 lab=VSS}
T {MRI3: W=0.42 L=0.15 nf=1: second inverter: buffered RANGE_Q for the gates} 2340 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=MRI4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l88 lab=RQ}
C {lab_pin.sym} 2780 980 0 0 {name=l89 lab=RQB}
C {lab_pin.sym} 2820 950 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2820 980 0 1 {name=l91 lab=VDD}
T {MRI4: W=0.84 L=0.15 nf=1: second inverter} 2860 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1240 0 0 {name=CF1 model=cap_mim_m3_1 W=10.34 L=10.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1210 0 0 {name=l92 lab=AIN}
C {lab_pin.sym} 200 1270 0 0 {name=l93 lab=F1}
T {CF1: W=10.34 L=10.34: Cf1 coarse unit 1: larger than CF0, since neither the charge lost at each reset (about 0.3 fC) nor the wiring's share of Cf1 scales with the range: coarse/fine quanta about 3.9 on the extracted block} 260 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1240 0 0 {name=MNSEL1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=l94 lab=F1}
C {lab_pin.sym} 700 1240 0 0 {name=l95 lab=RQ}
C {lab_pin.sym} 740 1270 0 1 {name=l96 lab=CFB}
C {lab_pin.sym} 740 1240 0 1 {name=l97 lab=VSS}
T {MNSEL1: W=1 L=0.5 nf=1: TG main NMOS: Ron is not critical (Cf unit pole > 10 MHz)} 780 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1240 0 0 {name=MPSEL1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l98 lab=F1}
C {lab_pin.sym} 1220 1240 0 0 {name=l99 lab=RQB}
C {lab_pin.sym} 1260 1210 0 1 {name=l100 lab=CFB}
C {lab_pin.sym} 1260 1240 0 1 {name=l101 lab=VDD}
T {MPSEL1: W=1 L=0.5 nf=1: TG main PMOS, same W (either type alone fails a corner)} 1300 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1240 0 0 {name=MDNSEL1A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1210 0 1 {name=l102 lab=F1}
C {lab_pin.sym} 1740 1240 0 0 {name=l103 lab=RQB}
C {lab_pin.sym} 1780 1270 0 1 {name=l104 lab=F1}
C {lab_pin.sym} 1780 1240 0 1 {name=l105 lab=VSS}
T {MDNSEL1A: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 1820 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1240 0 0 {name=MDPSEL1A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1270 0 1 {name=l106 lab=F1}
C {lab_pin.sym} 2260 1240 0 0 {name=l107 lab=RQ}
C {lab_pin.sym} 2300 1210 0 1 {name=l108 lab=F1}
C {lab_pin.sym} 2300 1240 0 1 {name=l109 lab=VDD}
T {MDPSEL1A: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 2340 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1240 0 0 {name=MDNSEL1B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1210 0 1 {name=l110 lab=CFB}
C {lab_pin.sym} 2780 1240 0 0 {name=l111 lab=RQB}
C {lab_pin.sym} 2820 1270 0 1 {name=l112 lab=CFB}
C {lab_pin.sym} 2820 1240 0 1 {name=l113 lab=VSS}
T {MDNSEL1B: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 2860 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MDPSEL1B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l114 lab=CFB}
C {lab_pin.sym} 180 1500 0 0 {name=l115 lab=RQ}
C {lab_pin.sym} 220 1470 0 1 {name=l116 lab=CFB}
C {lab_pin.sym} 220 1500 0 1 {name=l117 lab=VDD}
T {MDPSEL1B: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 260 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=MNDES1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l118 lab=F1}
C {lab_pin.sym} 700 1500 0 0 {name=l119 lab=RQB}
C {lab_pin.sym} 740 1530 0 1 {name=l120 lab=AIN}
C {lab_pin.sym} 740 1500 0 1 {name=l121 lab=VSS}
T {MNDES1: W=1 L=0.5 nf=1: TG main NMOS: Ron is not critical (Cf unit pole > 10 MHz)} 780 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1500 0 0 {name=MPDES1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l122 lab=F1}
C {lab_pin.sym} 1220 1500 0 0 {name=l123 lab=RQ}
C {lab_pin.sym} 1260 1470 0 1 {name=l124 lab=AIN}
C {lab_pin.sym} 1260 1500 0 1 {name=l125 lab=VDD}
T {MPDES1: W=1 L=0.5 nf=1: TG main PMOS, same W (either type alone fails a corner)} 1300 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1500 0 0 {name=MDNDES1A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1470 0 1 {name=l126 lab=F1}
C {lab_pin.sym} 1740 1500 0 0 {name=l127 lab=RQ}
C {lab_pin.sym} 1780 1530 0 1 {name=l128 lab=F1}
C {lab_pin.sym} 1780 1500 0 1 {name=l129 lab=VSS}
T {MDNDES1A: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 1820 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1500 0 0 {name=MDPDES1A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1530 0 1 {name=l130 lab=F1}
C {lab_pin.sym} 2260 1500 0 0 {name=l131 lab=RQB}
C {lab_pin.sym} 2300 1470 0 1 {name=l132 lab=F1}
C {lab_pin.sym} 2300 1500 0 1 {name=l133 lab=VDD}
T {MDPDES1A: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 2340 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=MDNDES1B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l134 lab=AIN}
C {lab_pin.sym} 2780 1500 0 0 {name=l135 lab=RQ}
C {lab_pin.sym} 2820 1530 0 1 {name=l136 lab=AIN}
C {lab_pin.sym} 2820 1500 0 1 {name=l137 lab=VSS}
T {MDNDES1B: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 2860 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1760 0 0 {name=MDPDES1B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1790 0 1 {name=l138 lab=AIN}
C {lab_pin.sym} 180 1760 0 0 {name=l139 lab=RQB}
C {lab_pin.sym} 220 1730 0 1 {name=l140 lab=AIN}
C {lab_pin.sym} 220 1760 0 1 {name=l141 lab=VDD}
T {MDPDES1B: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 260 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1760 0 0 {name=CF2 model=cap_mim_m3_1 W=10.34 L=10.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l142 lab=AIN}
C {lab_pin.sym} 720 1790 0 0 {name=l143 lab=F2}
T {CF2: W=10.34 L=10.34: Cf1 coarse unit 2: larger than CF0, since neither the charge lost at each reset (about 0.3 fC) nor the wiring's share of Cf1 scales with the range: coarse/fine quanta about 3.9 on the extracted block} 780 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1760 0 0 {name=MNSEL2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 1 {name=l144 lab=F2}
C {lab_pin.sym} 1220 1760 0 0 {name=l145 lab=RQ}
C {lab_pin.sym} 1260 1790 0 1 {name=l146 lab=CFB}
C {lab_pin.sym} 1260 1760 0 1 {name=l147 lab=VSS}
T {MNSEL2: W=1 L=0.5 nf=1: TG main NMOS: Ron is not critical (Cf unit pole > 10 MHz)} 1300 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1760 0 0 {name=MPSEL2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1790 0 1 {name=l148 lab=F2}
C {lab_pin.sym} 1740 1760 0 0 {name=l149 lab=RQB}
C {lab_pin.sym} 1780 1730 0 1 {name=l150 lab=CFB}
C {lab_pin.sym} 1780 1760 0 1 {name=l151 lab=VDD}
T {MPSEL2: W=1 L=0.5 nf=1: TG main PMOS, same W (either type alone fails a corner)} 1820 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1760 0 0 {name=MDNSEL2A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1730 0 1 {name=l152 lab=F2}
C {lab_pin.sym} 2260 1760 0 0 {name=l153 lab=RQB}
C {lab_pin.sym} 2300 1790 0 1 {name=l154 lab=F2}
C {lab_pin.sym} 2300 1760 0 1 {name=l155 lab=VSS}
T {MDNSEL2A: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 2340 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1760 0 0 {name=MDPSEL2A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 1 {name=l156 lab=F2}
C {lab_pin.sym} 2780 1760 0 0 {name=l157 lab=RQ}
C {lab_pin.sym} 2820 1730 0 1 {name=l158 lab=F2}
C {lab_pin.sym} 2820 1760 0 1 {name=l159 lab=VDD}
T {MDPSEL2A: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 2860 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2020 0 0 {name=MDNSEL2B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1990 0 1 {name=l160 lab=CFB}
C {lab_pin.sym} 180 2020 0 0 {name=l161 lab=RQB}
C {lab_pin.sym} 220 2050 0 1 {name=l162 lab=CFB}
C {lab_pin.sym} 220 2020 0 1 {name=l163 lab=VSS}
T {MDNSEL2B: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 260 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2020 0 0 {name=MDPSEL2B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l164 lab=CFB}
C {lab_pin.sym} 700 2020 0 0 {name=l165 lab=RQ}
C {lab_pin.sym} 740 1990 0 1 {name=l166 lab=CFB}
C {lab_pin.sym} 740 2020 0 1 {name=l167 lab=VDD}
T {MDPSEL2B: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 780 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2020 0 0 {name=MNDES2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1990 0 1 {name=l168 lab=F2}
C {lab_pin.sym} 1220 2020 0 0 {name=l169 lab=RQB}
C {lab_pin.sym} 1260 2050 0 1 {name=l170 lab=AIN}
C {lab_pin.sym} 1260 2020 0 1 {name=l171 lab=VSS}
T {MNDES2: W=1 L=0.5 nf=1: TG main NMOS: Ron is not critical (Cf unit pole > 10 MHz)} 1300 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2020 0 0 {name=MPDES2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2050 0 1 {name=l172 lab=F2}
C {lab_pin.sym} 1740 2020 0 0 {name=l173 lab=RQ}
C {lab_pin.sym} 1780 1990 0 1 {name=l174 lab=AIN}
C {lab_pin.sym} 1780 2020 0 1 {name=l175 lab=VDD}
T {MPDES2: W=1 L=0.5 nf=1: TG main PMOS, same W (either type alone fails a corner)} 1820 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2020 0 0 {name=MDNDES2A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1990 0 1 {name=l176 lab=F2}
C {lab_pin.sym} 2260 2020 0 0 {name=l177 lab=RQ}
C {lab_pin.sym} 2300 2050 0 1 {name=l178 lab=F2}
C {lab_pin.sym} 2300 2020 0 1 {name=l179 lab=VSS}
T {MDNDES2A: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 2340 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2020 0 0 {name=MDPDES2A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2050 0 1 {name=l180 lab=F2}
C {lab_pin.sym} 2780 2020 0 0 {name=l181 lab=RQB}
C {lab_pin.sym} 2820 1990 0 1 {name=l182 lab=F2}
C {lab_pin.sym} 2820 2020 0 1 {name=l183 lab=VDD}
T {MDPDES2A: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 2860 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=MDNDES2B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 1 {name=l184 lab=AIN}
C {lab_pin.sym} 180 2280 0 0 {name=l185 lab=RQ}
C {lab_pin.sym} 220 2310 0 1 {name=l186 lab=AIN}
C {lab_pin.sym} 220 2280 0 1 {name=l187 lab=VSS}
T {MDNDES2B: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 260 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2280 0 0 {name=MDPDES2B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2310 0 1 {name=l188 lab=AIN}
C {lab_pin.sym} 700 2280 0 0 {name=l189 lab=RQB}
C {lab_pin.sym} 740 2250 0 1 {name=l190 lab=AIN}
C {lab_pin.sym} 740 2280 0 1 {name=l191 lab=VDD}
T {MDPDES2B: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 780 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2280 0 0 {name=CF3 model=cap_mim_m3_1 W=10.34 L=10.34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 2250 0 0 {name=l192 lab=AIN}
C {lab_pin.sym} 1240 2310 0 0 {name=l193 lab=F3}
T {CF3: W=10.34 L=10.34: Cf1 coarse unit 3: larger than CF0, since neither the charge lost at each reset (about 0.3 fC) nor the wiring's share of Cf1 scales with the range: coarse/fine quanta about 3.9 on the extracted block} 1300 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2280 0 0 {name=MNSEL3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2250 0 1 {name=l194 lab=F3}
C {lab_pin.sym} 1740 2280 0 0 {name=l195 lab=RQ}
C {lab_pin.sym} 1780 2310 0 1 {name=l196 lab=CFB}
C {lab_pin.sym} 1780 2280 0 1 {name=l197 lab=VSS}
T {MNSEL3: W=1 L=0.5 nf=1: TG main NMOS: Ron is not critical (Cf unit pole > 10 MHz)} 1820 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2280 0 0 {name=MPSEL3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2310 0 1 {name=l198 lab=F3}
C {lab_pin.sym} 2260 2280 0 0 {name=l199 lab=RQB}
C {lab_pin.sym} 2300 2250 0 1 {name=l200 lab=CFB}
C {lab_pin.sym} 2300 2280 0 1 {name=l201 lab=VDD}
T {MPSEL3: W=1 L=0.5 nf=1: TG main PMOS, same W (either type alone fails a corner)} 2340 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2280 0 0 {name=MDNSEL3A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2250 0 1 {name=l202 lab=F3}
C {lab_pin.sym} 2780 2280 0 0 {name=l203 lab=RQB}
C {lab_pin.sym} 2820 2310 0 1 {name=l204 lab=F3}
C {lab_pin.sym} 2820 2280 0 1 {name=l205 lab=VSS}
T {MDNSEL3A: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 2860 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2540 0 0 {name=MDPSEL3A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l206 lab=F3}
C {lab_pin.sym} 180 2540 0 0 {name=l207 lab=RQ}
C {lab_pin.sym} 220 2510 0 1 {name=l208 lab=F3}
C {lab_pin.sym} 220 2540 0 1 {name=l209 lab=VDD}
T {MDPSEL3A: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 260 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2540 0 0 {name=MDNSEL3B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2510 0 1 {name=l210 lab=CFB}
C {lab_pin.sym} 700 2540 0 0 {name=l211 lab=RQB}
C {lab_pin.sym} 740 2570 0 1 {name=l212 lab=CFB}
C {lab_pin.sym} 740 2540 0 1 {name=l213 lab=VSS}
T {MDNSEL3B: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 780 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2540 0 0 {name=MDPSEL3B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l214 lab=CFB}
C {lab_pin.sym} 1220 2540 0 0 {name=l215 lab=RQ}
C {lab_pin.sym} 1260 2510 0 1 {name=l216 lab=CFB}
C {lab_pin.sym} 1260 2540 0 1 {name=l217 lab=VDD}
T {MDPSEL3B: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 1300 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2540 0 0 {name=MNDES3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2510 0 1 {name=l218 lab=F3}
C {lab_pin.sym} 1740 2540 0 0 {name=l219 lab=RQB}
C {lab_pin.sym} 1780 2570 0 1 {name=l220 lab=AIN}
C {lab_pin.sym} 1780 2540 0 1 {name=l221 lab=VSS}
T {MNDES3: W=1 L=0.5 nf=1: TG main NMOS: Ron is not critical (Cf unit pole > 10 MHz)} 1820 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2540 0 0 {name=MPDES3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2570 0 1 {name=l222 lab=F3}
C {lab_pin.sym} 2260 2540 0 0 {name=l223 lab=RQ}
C {lab_pin.sym} 2300 2510 0 1 {name=l224 lab=AIN}
C {lab_pin.sym} 2300 2540 0 1 {name=l225 lab=VDD}
T {MPDES3: W=1 L=0.5 nf=1: TG main PMOS, same W (either type alone fails a corner)} 2340 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2540 0 0 {name=MDNDES3A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2510 0 1 {name=l226 lab=F3}
C {lab_pin.sym} 2780 2540 0 0 {name=l227 lab=RQ}
C {lab_pin.sym} 2820 2570 0 1 {name=l228 lab=F3}
C {lab_pin.sym} 2820 2540 0 1 {name=l229 lab=VSS}
T {MDNDES3A: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 2860 2480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2800 0 0 {name=MDPDES3A W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=l230 lab=F3}
C {lab_pin.sym} 180 2800 0 0 {name=l231 lab=RQB}
C {lab_pin.sym} 220 2770 0 1 {name=l232 lab=F3}
C {lab_pin.sym} 220 2800 0 1 {name=l233 lab=VDD}
T {MDPDES3A: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 260 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2800 0 0 {name=MDNDES3B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2770 0 1 {name=l234 lab=AIN}
C {lab_pin.sym} 700 2800 0 0 {name=l235 lab=RQ}
C {lab_pin.sym} 740 2830 0 1 {name=l236 lab=AIN}
C {lab_pin.sym} 740 2800 0 1 {name=l237 lab=VSS}
T {MDNDES3B: W=0.5 L=0.5 nf=1: half-size NMOS dummy, opposite phase} 780 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2800 0 0 {name=MDPDES3B W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l238 lab=AIN}
C {lab_pin.sym} 1220 2800 0 0 {name=l239 lab=RQB}
C {lab_pin.sym} 1260 2770 0 1 {name=l240 lab=AIN}
C {lab_pin.sym} 1260 2800 0 1 {name=l241 lab=VDD}
T {MDPDES3B: W=0.5 L=0.5 nf=1: half-size PMOS dummy, opposite phase} 1300 2740 0 0 0.15 0.15 {}
T {jestr_preamp (A1): weak-inversion PMOS common source M1 with PMOS cascode MC1, high-impedance node X loaded by a self-cascode NMOS sink,} -300 -700 0 0 0.25 0.25 {}
T {compensated at X (CX + RZ), then PMOS follower M2F (X to Y) and NMOS follower M3F (Y to AOUT). Cf1 = CF0 always, CF1..CF3 on T-switches for coarse.} -300 -675 0 0 0.25 0.25 {}
T {Layout: the Cf1 units sit in a 5 x 5 array of one pitch with CF0 in the centre; the other 21 places hold 10.5 x 10.5 um dummy units with both plates at VSS (drawn only).} -300 -625 0 0 0.25 0.25 {}
T {Loop figures: benches/preamp_loop.sp (double injection, real switches and Cc load).} -300 -650 0 0 0.25 0.25 {}
T {DC-level table, from benches/preamp_loop.sp, integration mode, fine range, pseudo-resistor 20 Gohm:} -300 -600 0 0 0.25 0.25 {}
T {node / margin        slow_cold (ss 1.7 V -40 C)   tt (1.8 V 27 C)   fast_hot (ff 1.9 V 60 C)} -300 -575 0 0 0.25 0.25 {}
T {AIN                  0.677                        0.950             1.143} -300 -550 0 0 0.25 0.25 {}
T {AOUT                 0.677                        0.952             1.159} -300 -525 0 0 0.25 0.25 {}
T {X (input sink VDS)   0.304                        0.671             0.917} -300 -500 0 0 0.25 0.25 {}
T {Y                    1.258                        1.451             1.608} -300 -475 0 0 0.25 0.25 {}
T {VDD - Y (MPS VSD)    0.442                        0.349             0.292} -300 -450 0 0 0.25 0.25 {}
T {XP (M1 VSD = VDD-XP) 0.171                        0.251             0.282} -300 -425 0 0 0.25 0.25 {}
T {XN / NBM             0.191 / 0.200                0.224 / 0.229     0.238 / 0.240} -300 -400 0 0 0.25 0.25 {}
T {VPC / VP1 / IBIAS    0.392 / 0.542 / 0.784        0.537 / 0.768 / 0.737   0.676 / 0.934 / 0.702} -300 -375 0 0 0.25 0.25 {}
T {smallest VDS across a current source (vds_min_mv)   304 / 349 / 292 mV  (>= 150 mV)} -300 -350 0 0 0.25 0.25 {}
T {supply current incl. the 0.5 uA IBIAS branch: 4.76 / 4.62 / 4.55 uA} -300 -300 0 0 0.25 0.25 {}
