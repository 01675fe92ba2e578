v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -1180 0 0 {name=p2 lab=GSUM}
C {opin.sym} -400 -1160 0 0 {name=p3 lab=GOUT}
C {iopin.sym} -400 -1140 0 0 {name=p4 lab=GFB}
C {iopin.sym} -400 -1130 0 0 {name=p9 lab=GMID}
C {ipin.sym} -400 -1120 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 -1110 0 0 {name=p10 lab=RANGE_Q}
C {iopin.sym} -400 -1100 0 0 {name=p6 lab=IBIAS}
C {iopin.sym} -400 -1080 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -1060 0 0 {name=p8 lab=VSS}
T {jestr_gain: second integrator A2. Telescopic OTA, NMOS pair (- GSUM, + VCM), output GOUT.} -200 -1200 0 0 0.25 0.25 {}
T {Static current at tt: 0.75 uA IBIAS + 6.0 uA tail + 0.375 uA VBP branch = 7.1 uA (budget 3.0 uA; the rest buys the settling that the ramp rows need, within the channel's 40 uW).} -200 -1170 0 0 0.25 0.25 {}
T {Cc from VIN into GSUM (32 units), Cf2 from GSUM to GMID (1 unit), RZ || CZ from GMID to GFB. RST2 shorts GSUM, GMID and GOUT in reset.} -200 -1140 0 0 0.25 0.25 {}
T {CW*: estimated wire loads (ideal, lvs_ignore=open)} -200 -1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M0 W=2 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 180 -700 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 -700 0 1 {name=l4 lab=VSS}
T {M0: IBIAS diode (0.75 uA), mirror reference; L=2 for matching} 270 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MT W=16 L=2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 880 -700 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 920 -670 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 920 -700 0 1 {name=l8 lab=VSS}
T {MT: tail, 8x M0, 6.0 uA: gm for a loop that settles within a quantum after each reset at the top ramp steps} 970 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -700 0 0 {name=MSK W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 1580 -700 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 1620 -670 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1620 -700 0 1 {name=l12 lab=VSS}
T {MSK: VBP branch sink, 0.5x M0 = 0.375 uA} 1670 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -700 0 0 {name=M1 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -730 0 1 {name=l13 lab=XL}
C {lab_pin.sym} 2280 -700 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 2320 -670 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 2320 -700 0 1 {name=l16 lab=VSS}
T {M1: + input (VCM, gate only); W/L=8 keeps it in weak inversion: VGS 0.57 V at slow_cold leaves 0.28 V on the tail} 2370 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -700 0 0 {name=M2 W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -730 0 1 {name=l17 lab=XR}
C {lab_pin.sym} 2980 -700 0 0 {name=l18 lab=GSUM}
C {lab_pin.sym} 3020 -670 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 3020 -700 0 1 {name=l20 lab=VSS}
T {M2: - input (GSUM); matched to M1} 3070 -760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -480 0 0 {name=M3 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -510 0 1 {name=l21 lab=OL}
C {lab_pin.sym} 180 -480 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 220 -450 0 1 {name=l23 lab=XL}
C {lab_pin.sym} 220 -480 0 1 {name=l24 lab=VSS}
T {M3: NMOS cascode (gain >= 66 dB)} 270 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -480 0 0 {name=M4 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -510 0 1 {name=l25 lab=GOUT}
C {lab_pin.sym} 880 -480 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 920 -450 0 1 {name=l27 lab=XR}
C {lab_pin.sym} 920 -480 0 1 {name=l28 lab=VSS}
T {M4: NMOS cascode, output side} 970 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=M5 W=6 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -450 0 1 {name=l29 lab=PL}
C {lab_pin.sym} 1580 -480 0 0 {name=l30 lab=OL}
C {lab_pin.sym} 1620 -510 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1620 -480 0 1 {name=l32 lab=VDD}
T {M5: PMOS mirror (wide-swing: gate on OL); wide so VSG stays <= 1.1 V at slow_cold} 1670 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -480 0 0 {name=M6 W=6 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -450 0 1 {name=l33 lab=PR}
C {lab_pin.sym} 2280 -480 0 0 {name=l34 lab=OL}
C {lab_pin.sym} 2320 -510 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 2320 -480 0 1 {name=l36 lab=VDD}
T {M6: PMOS mirror, output side} 2370 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -480 0 0 {name=M7 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -450 0 1 {name=l37 lab=OL}
C {lab_pin.sym} 2980 -480 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 3020 -510 0 1 {name=l39 lab=PL}
C {lab_pin.sym} 3020 -480 0 1 {name=l40 lab=VDD}
T {M7: PMOS cascode, diode side} 3070 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M8 W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l41 lab=GOUT}
C {lab_pin.sym} 180 -260 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} 220 -290 0 1 {name=l43 lab=PR}
C {lab_pin.sym} 220 -260 0 1 {name=l44 lab=VDD}
T {M8: PMOS cascode, output side} 270 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -260 0 0 {name=MVS W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 880 -260 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} 920 -290 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 -260 0 1 {name=l48 lab=VDD}
T {MVS: VBN branch source, mirror of MPB = 0.375 uA (both bias branches defined by IBIAS: no zero-current state)} 970 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=MNB W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -290 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} 1580 -260 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 1620 -230 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1620 -260 0 1 {name=l52 lab=VSS}
T {MNB: VBN diode on the tail node: VGS(MNB) - VGS(M3) ~ 0.18 V sets VDS of M1/M2, tracks VCM} 1670 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -260 0 0 {name=MPB W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 2280 -260 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 2320 -290 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2320 -260 0 1 {name=l56 lab=VDD}
T {MPB: VBP diode, long L: VSG(MPB) - VSG(M7) ~ 0.2 V sets VSD of M5/M6} 2370 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -260 0 0 {name=CC[31:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -290 0 0 {name=l57 lab=GSUM}
C {lab_pin.sym} 3000 -230 0 0 {name=l58 lab=VIN}
T {CC[31:0]: Cc: 32 unit MIM caps W=5 L=5 (53 fF each), charge gain Cc/Cf2 = 32, so that VCM - VTH can be 0.086 VDD; bottom plate (c1) on VIN} 3070 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -40 0 0 {name=CF2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -70 0 0 {name=l59 lab=GSUM}
C {lab_pin.sym} 200 -10 0 0 {name=l60 lab=GMID}
T {CF2: Cf2: one unit W=5 L=5, bottom plate on GMID (through RZ to GFB = GOUT)} 270 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3700 -260 0 0 {name=RZB W=0.35 L=2100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 -290 0 0 {name=l89 lab=GMID}
C {lab_pin.sym} 3700 -230 0 0 {name=l90 lab=RZM}
C {lab_pin.sym} 3680 -260 0 0 {name=l91 lab=VSS}
T {RZB: W=0.35 L=2100, about 2.1 Mohm: the coarse range's RZ; RZ x Cf2 cancels the loop latency up to 3 nA, and a longer RZB over-cancels at 4 nA, where the parked charge is 40% of a quantum; minimum W keeps the substrate capacitance per ohm lowest} 3770 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -40 0 0 {name=CZ model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3700 -70 0 0 {name=l92 lab=GMID}
C {lab_pin.sym} 3700 -10 0 0 {name=l93 lab=GFB}
T {CZ: W=4 L=4 across RZ: no current on a steady ramp, restores the loop phase above 1/(RZ CZ); smaller than a unit so that the phase advance builds within a quantum at the top rate (a 3 um square leaves 51 deg of margin at slow_cold)} 3770 -100 0 0 0.15 0.15 {}
C {capa.sym} 3700 180 0 0 {name=CW15 value=2f lvs_ignore=open}
C {lab_pin.sym} 3700 150 0 0 {name=l94 lab=GMID}
C {lab_pin.sym} 3700 210 0 0 {name=l95 lab=VSS}
C {capa.sym} 900 -40 0 0 {name=CW1 value=10f lvs_ignore=open}
C {lab_pin.sym} 900 -70 0 0 {name=l61 lab=GSUM}
C {lab_pin.sym} 900 -10 0 0 {name=l62 lab=VSS}
C {capa.sym} 1600 -40 0 0 {name=CW2 value=5f lvs_ignore=open}
C {lab_pin.sym} 1600 -70 0 0 {name=l63 lab=GOUT}
C {lab_pin.sym} 1600 -10 0 0 {name=l64 lab=VSS}
C {capa.sym} 2300 -40 0 0 {name=CW3 value=10f lvs_ignore=open}
C {lab_pin.sym} 2300 -70 0 0 {name=l65 lab=VIN}
C {lab_pin.sym} 2300 -10 0 0 {name=l66 lab=VSS}
C {capa.sym} 3000 -40 0 0 {name=CW4 value=2f lvs_ignore=open}
C {lab_pin.sym} 3000 -70 0 0 {name=l67 lab=GFB}
C {lab_pin.sym} 3000 -10 0 0 {name=l68 lab=VSS}
C {capa.sym} 200 180 0 0 {name=CW5 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 150 0 0 {name=l69 lab=VCM}
C {lab_pin.sym} 200 210 0 0 {name=l70 lab=VSS}
C {capa.sym} 900 180 0 0 {name=CW6 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 150 0 0 {name=l71 lab=IBIAS}
C {lab_pin.sym} 900 210 0 0 {name=l72 lab=VSS}
C {capa.sym} 1600 180 0 0 {name=CW7 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 150 0 0 {name=l73 lab=TAIL}
C {lab_pin.sym} 1600 210 0 0 {name=l74 lab=VSS}
C {capa.sym} 2300 180 0 0 {name=CW8 value=2f lvs_ignore=open}
C {lab_pin.sym} 2300 150 0 0 {name=l75 lab=XL}
C {lab_pin.sym} 2300 210 0 0 {name=l76 lab=VSS}
C {capa.sym} 3000 180 0 0 {name=CW9 value=2f lvs_ignore=open}
C {lab_pin.sym} 3000 150 0 0 {name=l77 lab=XR}
C {lab_pin.sym} 3000 210 0 0 {name=l78 lab=VSS}
C {capa.sym} 200 400 0 0 {name=CW10 value=2f lvs_ignore=open}
C {lab_pin.sym} 200 370 0 0 {name=l79 lab=OL}
C {lab_pin.sym} 200 430 0 0 {name=l80 lab=VSS}
C {capa.sym} 900 400 0 0 {name=CW11 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 370 0 0 {name=l81 lab=PL}
C {lab_pin.sym} 900 430 0 0 {name=l82 lab=VSS}
C {capa.sym} 1600 400 0 0 {name=CW12 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 370 0 0 {name=l83 lab=PR}
C {lab_pin.sym} 1600 430 0 0 {name=l84 lab=VSS}
C {capa.sym} 2300 400 0 0 {name=CW13 value=2f lvs_ignore=open}
C {lab_pin.sym} 2300 370 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 2300 430 0 0 {name=l86 lab=VSS}
C {capa.sym} 3000 400 0 0 {name=CW14 value=2f lvs_ignore=open}
C {lab_pin.sym} 3000 370 0 0 {name=l87 lab=VBP}
C {lab_pin.sym} 3000 430 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 -260 0 0 {name=RZA W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -290 0 0 {name=lz1 lab=RZM}
C {lab_pin.sym} 4400 -230 0 0 {name=lz2 lab=GFB}
C {lab_pin.sym} 4380 -260 0 0 {name=lz3 lab=VSS}
T {RZA: W=0.35 L=1100: the fine range's share of RZ (3.2 Mohm with RZB), shorted on coarse, where A1's larger feedback factor leaves less latency to cancel} 4470 -320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -40 0 0 {name=MSN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -70 0 1 {name=lz6 lab=RZM}
C {lab_pin.sym} 4380 -40 0 0 {name=lz7 lab=RANGE_Q}
C {lab_pin.sym} 4420 -10 0 1 {name=lz8 lab=GFB}
C {lab_pin.sym} 4420 -40 0 1 {name=lz9 lab=VSS}
T {MSN: W=1: RZA short, NMOS; a few kohm against RZA at GOUT's level} 4470 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -40 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -70 0 1 {name=lz12 lab=RZM}
C {lab_pin.sym} 5080 -40 0 0 {name=lz13 lab=RQB}
C {lab_pin.sym} 5120 -10 0 1 {name=lz14 lab=GFB}
C {lab_pin.sym} 5120 -40 0 1 {name=lz15 lab=VDD}
T {MSP: W=2: RZA short, PMOS; 2x NMOS for mobility} 5170 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 180 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 150 0 1 {name=lz18 lab=RQB}
C {lab_pin.sym} 4380 180 0 0 {name=lz19 lab=RANGE_Q}
C {lab_pin.sym} 4420 210 0 1 {name=lz20 lab=VDD}
C {lab_pin.sym} 4420 180 0 1 {name=lz21 lab=VDD}
T {MIP: RANGE_Q inverter; RANGE_Q moves only in reset, so its edges need no speed} 4470 120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 180 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 150 0 1 {name=lz24 lab=RQB}
C {lab_pin.sym} 5080 180 0 0 {name=lz25 lab=RANGE_Q}
C {lab_pin.sym} 5120 210 0 1 {name=lz26 lab=VSS}
C {lab_pin.sym} 5120 180 0 1 {name=lz27 lab=VSS}
T {MIN: RANGE_Q inverter, minimum} 5170 120 0 0 0.15 0.15 {}
