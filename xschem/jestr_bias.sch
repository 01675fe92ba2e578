v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -600 0 0 {name=p1 lab=IB_PRE}
C {opin.sym} -400 -580 0 0 {name=p2 lab=IB_GAIN}
C {opin.sym} -400 -560 0 0 {name=p3 lab=IB_SCH}
C {opin.sym} -400 -540 0 0 {name=p4 lab=VCM}
C {opin.sym} -400 -520 0 0 {name=p5 lab=VTH}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=VSS}
T {jestr_bias: weak-inversion beta-multiplier reference (PTAT/res_high_po), capacitive start-up with no} -400 -760 0 0 0.2 0.2 {}
T {static current, PMOS outputs of 0.5 uA (IB_PRE), 0.75 uA (IB_GAIN) and 0.25 uA (IB_SCH), VCM = VDD/2 and VTH = 0.4243 VDD unloaded (less its load) from separate res_high_po strings.} -400 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=NB}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=PG}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {MP1: W=1 L=4 nf=1: core mirror unit, 0.125 uA; L=4 for output resistance and match} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=PG}
C {lab_pin.sym} 20 -180 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=PG}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
T {MP2: W=1 L=4 nf=1: diode side of the core mirror, same unit as MP1} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {MN1: W=2 L=2 nf=1: diode, 0.06 uA/sq: weak inversion, K=1} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2 W=16 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 20 180 0 1 {name=l14 lab=NR1}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {MN2: W=16 L=2 nf=8: 8 fingers of MN1's unit: K=8, dVGS = n.UT.ln8 ~ 75 mV} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=0.35 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=NR1}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=NR2}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=VSS}
T {R1: W=0.35 L=94.5: core resistor unit (one of six in series, R1..R6); sum ~570 kohm sets Iref = n.UT.ln8/R ~ 0.125 uA} 20 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=R2 W=0.35 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 350 0 0 {name=l20 lab=NR2}
C {lab_pin.sym} 0 410 0 0 {name=l21 lab=NR3}
C {lab_pin.sym} -20 380 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 460 0 0 {name=R3 W=0.35 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 0 {name=l23 lab=NR3}
C {lab_pin.sym} 0 490 0 0 {name=l24 lab=NR4}
C {lab_pin.sym} -20 460 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 540 0 0 {name=R4 W=0.35 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 510 0 0 {name=l26 lab=NR4}
C {lab_pin.sym} 0 570 0 0 {name=l27 lab=NR5}
C {lab_pin.sym} -20 540 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=R5 W=0.35 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 590 0 0 {name=l29 lab=NR5}
C {lab_pin.sym} 0 650 0 0 {name=l30 lab=NR6}
C {lab_pin.sym} -20 620 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R6 W=0.35 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l32 lab=NR6}
C {lab_pin.sym} 0 730 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MO1 W=4 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l35 lab=IB_PRE}
C {lab_pin.sym} 920 -330 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l37 lab=PG}
C {lab_pin.sym} 920 -300 0 1 {name=l38 lab=VDD}
T {MO1: W=4 L=4 nf=4: 4 fingers of the core unit: 4 x 0.125 = 0.5 uA out} 960 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MO2 W=6 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l39 lab=IB_GAIN}
C {lab_pin.sym} 920 -180 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l41 lab=PG}
C {lab_pin.sym} 920 -150 0 1 {name=l42 lab=VDD}
T {MO2: W=6 L=4 nf=6: 6 fingers of the core unit: 6 x 0.125 = 0.75 uA out, so that A2 settles within a quantum at the fine range's top current} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MO3 W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=IB_SCH}
C {lab_pin.sym} 920 -30 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l45 lab=PG}
C {lab_pin.sym} 920 0 0 1 {name=l46 lab=VDD}
T {MO3: W=2 L=4 nf=2: 2 fingers of the core unit: 0.25 uA out, the comparator's mirror reference} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CSU model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 900 230 0 0 {name=l48 lab=SU}
T {CSU: W=10 L=10: couples SU up with the supply ramp (~200 fF >> SU's ~15 fF), so MS kicks the core} 920 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l49 lab=PG}
C {lab_pin.sym} 920 380 0 1 {name=l50 lab=NB}
C {lab_pin.sym} 880 350 0 0 {name=l51 lab=SU}
C {lab_pin.sym} 920 350 0 1 {name=l52 lab=VSS}
T {MS: W=1 L=1 nf=1: start-up kick PG->NB while SU is high; off (VGS ~ -0.45 V) once SU = 0} 960 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MN3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l53 lab=SU}
C {lab_pin.sym} 920 530 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 880 500 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 920 500 0 1 {name=l56 lab=VSS}
T {MN3: W=4 L=1 nf=1: mirror of MN1 x4: discharges SU once the core runs; no pull-up, so no static current} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=RC1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -330 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1800 -270 0 0 {name=l58 lab=CM1}
C {lab_pin.sym} 1780 -300 0 0 {name=l59 lab=VSS}
T {RC1: W=0.35 L=500: VCM string unit (RC1..RC14 equal): 2x7 equal units ~7 Mohm, 0.26 uA, exact VDD/2} 1820 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -220 0 0 {name=RC2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -250 0 0 {name=l60 lab=CM1}
C {lab_pin.sym} 1800 -190 0 0 {name=l61 lab=CM2}
C {lab_pin.sym} 1780 -220 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -140 0 0 {name=RC3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -170 0 0 {name=l63 lab=CM2}
C {lab_pin.sym} 1800 -110 0 0 {name=l64 lab=CM3}
C {lab_pin.sym} 1780 -140 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 -60 0 0 {name=RC4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -90 0 0 {name=l66 lab=CM3}
C {lab_pin.sym} 1800 -30 0 0 {name=l67 lab=CM4}
C {lab_pin.sym} 1780 -60 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 20 0 0 {name=RC5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -10 0 0 {name=l69 lab=CM4}
C {lab_pin.sym} 1800 50 0 0 {name=l70 lab=CM5}
C {lab_pin.sym} 1780 20 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=RC6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 70 0 0 {name=l72 lab=CM5}
C {lab_pin.sym} 1800 130 0 0 {name=l73 lab=CM6}
C {lab_pin.sym} 1780 100 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 180 0 0 {name=RC7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 150 0 0 {name=l75 lab=CM6}
C {lab_pin.sym} 1800 210 0 0 {name=l76 lab=VCM}
C {lab_pin.sym} 1780 180 0 0 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -300 0 0 {name=RC8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l78 lab=VCM}
C {lab_pin.sym} 2000 -270 0 0 {name=l79 lab=CM8}
C {lab_pin.sym} 1980 -300 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -220 0 0 {name=RC9 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -250 0 0 {name=l81 lab=CM8}
C {lab_pin.sym} 2000 -190 0 0 {name=l82 lab=CM9}
C {lab_pin.sym} 1980 -220 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -140 0 0 {name=RC10 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -170 0 0 {name=l84 lab=CM9}
C {lab_pin.sym} 2000 -110 0 0 {name=l85 lab=CM10}
C {lab_pin.sym} 1980 -140 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 -60 0 0 {name=RC11 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -90 0 0 {name=l87 lab=CM10}
C {lab_pin.sym} 2000 -30 0 0 {name=l88 lab=CM11}
C {lab_pin.sym} 1980 -60 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 20 0 0 {name=RC12 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -10 0 0 {name=l90 lab=CM11}
C {lab_pin.sym} 2000 50 0 0 {name=l91 lab=CM12}
C {lab_pin.sym} 1980 20 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 100 0 0 {name=RC13 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 70 0 0 {name=l93 lab=CM12}
C {lab_pin.sym} 2000 130 0 0 {name=l94 lab=CM13}
C {lab_pin.sym} 1980 100 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 180 0 0 {name=RC14 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 150 0 0 {name=l96 lab=CM13}
C {lab_pin.sym} 2000 210 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1980 180 0 0 {name=l98 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CCA1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1800 430 0 0 {name=l100 lab=VCM}
T {CCA1: W=30 L=30: VCM decoupling to VDD; equal to the one to VSS: VDD/2 at all frequencies} 1820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 550 0 0 {name=CCB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 520 0 0 {name=l101 lab=VCM}
C {lab_pin.sym} 1800 580 0 0 {name=l102 lab=VSS}
T {CCB1: W=30 L=30: VCM decoupling to VSS (~1.8 pF each; CCA2, CCB2 are the second pair)} 1820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CCA2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 2000 430 0 0 {name=l104 lab=VCM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 550 0 0 {name=CCB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 520 0 0 {name=l105 lab=VCM}
C {lab_pin.sym} 2000 580 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=CCT model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 2200 430 0 0 {name=l108 lab=VCM}
T {CCT: W=9 L=9: trim: balances the string's poly-to-substrate and wire capacitance on VCM (~170 fF)} 2220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=RT1 W=0.35 L=114.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 2800 -270 0 0 {name=l110 lab=TH1}
C {lab_pin.sym} 2780 -300 0 0 {name=l111 lab=VSS}
T {RT1: W=0.35 L=114.48: VTH string top unit (RT1..RT5), 0.4243 VDD unloaded, which centres the fine and coarse quanta over the three corners: a threshold of about 160 mV keeps the offsets share of the quantum small} 2820 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 -220 0 0 {name=RT2 W=0.35 L=114.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -250 0 0 {name=l112 lab=TH1}
C {lab_pin.sym} 2800 -190 0 0 {name=l113 lab=TH2}
C {lab_pin.sym} 2780 -220 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 -140 0 0 {name=RT3 W=0.35 L=114.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -170 0 0 {name=l115 lab=TH2}
C {lab_pin.sym} 2800 -110 0 0 {name=l116 lab=TH3}
C {lab_pin.sym} 2780 -140 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 -60 0 0 {name=RT4 W=0.35 L=114.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -90 0 0 {name=l118 lab=TH3}
C {lab_pin.sym} 2800 -30 0 0 {name=l119 lab=TH4}
C {lab_pin.sym} 2780 -60 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 20 0 0 {name=RT5 W=0.35 L=114.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -10 0 0 {name=l121 lab=TH4}
C {lab_pin.sym} 2800 50 0 0 {name=l122 lab=VTH}
C {lab_pin.sym} 2780 20 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 -300 0 0 {name=RT6 W=0.35 L=84.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -330 0 0 {name=l124 lab=VTH}
C {lab_pin.sym} 3000 -270 0 0 {name=l125 lab=TH6}
C {lab_pin.sym} 2980 -300 0 0 {name=l126 lab=VSS}
T {RT6: W=0.35 L=84.38: VTH string bottom unit (RT6..RT10 equal; RT1..RT5 the top units)} 3020 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -220 0 0 {name=RT7 W=0.35 L=84.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -250 0 0 {name=l127 lab=TH6}
C {lab_pin.sym} 3000 -190 0 0 {name=l128 lab=TH7}
C {lab_pin.sym} 2980 -220 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 -140 0 0 {name=RT8 W=0.35 L=84.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -170 0 0 {name=l130 lab=TH7}
C {lab_pin.sym} 3000 -110 0 0 {name=l131 lab=TH8}
C {lab_pin.sym} 2980 -140 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 -60 0 0 {name=RT9 W=0.35 L=84.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -90 0 0 {name=l133 lab=TH8}
C {lab_pin.sym} 3000 -30 0 0 {name=l134 lab=TH9}
C {lab_pin.sym} 2980 -60 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 20 0 0 {name=RT10 W=0.35 L=84.38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -10 0 0 {name=l136 lab=TH9}
C {lab_pin.sym} 3000 50 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 2980 20 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 400 0 0 {name=CTA1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 2800 430 0 0 {name=l140 lab=VTH}
T {CTA1: W=30 L=30: VTH decoupling to VDD (CTA1, CTA2: 2 of 5 units ~ 0.4 VDD at HF)} 2820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=CTA2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 3000 430 0 0 {name=l142 lab=VTH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 550 0 0 {name=CTB1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 520 0 0 {name=l143 lab=VTH}
C {lab_pin.sym} 2800 580 0 0 {name=l144 lab=VSS}
T {CTB1: W=30 L=30: VTH decoupling to VSS (CTB1..CTB3: 3 of 5 units); ~9 pF in all for the hysteresis current step} 2820 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 550 0 0 {name=CTB2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 520 0 0 {name=l145 lab=VTH}
C {lab_pin.sym} 3000 580 0 0 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 550 0 0 {name=CTB3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 520 0 0 {name=l147 lab=VTH}
C {lab_pin.sym} 3200 580 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 400 0 0 {name=CTT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 370 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 3400 430 0 0 {name=l150 lab=VTH}
T {CTT: W=14 L=14: trim: brings the HF divider (2 of 5 units to VDD, 0.40) up to about 0.425, near the string's ratio (~0.4 pF)} 3420 390 0 0 0.2 0.2 {}
C {capa.sym} -400 800 0 0 {name=Cw1 value=5f lvs_ignore=open}
C {lab_pin.sym} -400 770 0 0 {name=l151 lab=PG}
C {lab_pin.sym} -400 830 0 0 {name=l152 lab=VSS}
T {Cw1: 5f: estimated wire load on PG} -380 790 0 0 0.2 0.2 {}
C {capa.sym} -150 800 0 0 {name=Cw2 value=3f lvs_ignore=open}
C {lab_pin.sym} -150 770 0 0 {name=l153 lab=NB}
C {lab_pin.sym} -150 830 0 0 {name=l154 lab=VSS}
T {Cw2: 3f: estimated wire load on NB} -130 790 0 0 0.2 0.2 {}
C {capa.sym} 100 800 0 0 {name=Cw3 value=2f lvs_ignore=open}
C {lab_pin.sym} 100 770 0 0 {name=l155 lab=NR1}
C {lab_pin.sym} 100 830 0 0 {name=l156 lab=VSS}
T {Cw3: 2f: estimated wire load on NR1} 120 790 0 0 0.2 0.2 {}
C {capa.sym} 350 800 0 0 {name=Cw4 value=2f lvs_ignore=open}
C {lab_pin.sym} 350 770 0 0 {name=l157 lab=SU}
C {lab_pin.sym} 350 830 0 0 {name=l158 lab=VSS}
T {Cw4: 2f: estimated wire load on SU} 370 790 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=Cw5 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 770 0 0 {name=l159 lab=IB_PRE}
C {lab_pin.sym} 600 830 0 0 {name=l160 lab=VSS}
T {Cw5: 10f: estimated wire load on IB_PRE} 620 790 0 0 0.2 0.2 {}
C {capa.sym} 850 800 0 0 {name=Cw6 value=10f lvs_ignore=open}
C {lab_pin.sym} 850 770 0 0 {name=l161 lab=IB_GAIN}
C {lab_pin.sym} 850 830 0 0 {name=l162 lab=VSS}
T {Cw6: 10f: estimated wire load on IB_GAIN} 870 790 0 0 0.2 0.2 {}
C {capa.sym} 1100 800 0 0 {name=Cw7 value=10f lvs_ignore=open}
C {lab_pin.sym} 1100 770 0 0 {name=l163 lab=IB_SCH}
C {lab_pin.sym} 1100 830 0 0 {name=l164 lab=VSS}
T {Cw7: 10f: estimated wire load on IB_SCH} 1120 790 0 0 0.2 0.2 {}
C {capa.sym} 1350 800 0 0 {name=Cw8 value=20f lvs_ignore=open}
C {lab_pin.sym} 1350 770 0 0 {name=l165 lab=VCM}
C {lab_pin.sym} 1350 830 0 0 {name=l166 lab=VSS}
T {Cw8: 20f: estimated wire load on VCM} 1370 790 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=Cw9 value=20f lvs_ignore=open}
C {lab_pin.sym} 1600 770 0 0 {name=l167 lab=VTH}
C {lab_pin.sym} 1600 830 0 0 {name=l168 lab=VSS}
T {Cw9: 20f: estimated wire load on VTH} 1620 790 0 0 0.2 0.2 {}
