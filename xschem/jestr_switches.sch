v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 130 0 0 {name=p1 lab=PIX}
C {iopin.sym} -300 160 0 0 {name=p2 lab=AIN}
C {iopin.sym} -300 190 0 0 {name=p3 lab=AOUT}
C {iopin.sym} -300 220 0 0 {name=p4 lab=GSUM}
C {iopin.sym} -300 250 0 0 {name=p5 lab=GOUT}
C {iopin.sym} -300 265 0 0 {name=p10 lab=GMID}
C {ipin.sym} -300 280 0 0 {name=p6 lab=RESET}
C {ipin.sym} -300 310 0 0 {name=p7 lab=RESETBAR}
C {iopin.sym} -300 340 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 370 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=RB1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=RESET}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {MNR1: W=0.42 L=0.15 nf=1: RESET gate driver 1: minimum inverter, RB1 = RST1 PMOS gate and NMOS-dummy gate; static current 0} 260 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 230 0 1 {name=l5 lab=RB1}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=RESET}
C {lab_pin.sym} 740 170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 740 200 0 1 {name=l8 lab=VDD}
T {MPR1: W=0.84 L=0.15 nf=1: RESET gate driver 1: minimum inverter, RB1 = RST1 PMOS gate and NMOS-dummy gate; static current 0 (PMOS 2x for equal edges)} 780 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l9 lab=R1}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=RB1}
C {lab_pin.sym} 1260 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l12 lab=VSS}
T {MNR2: W=0.42 L=0.15 nf=1: RESET gate driver 2: R1 = RST1 NMOS gate and PMOS-dummy gate} 1300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 230 0 1 {name=l13 lab=R1}
C {lab_pin.sym} 1740 200 0 0 {name=l14 lab=RB1}
C {lab_pin.sym} 1780 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1780 200 0 1 {name=l16 lab=VDD}
T {MPR2: W=0.84 L=0.15 nf=1: RESET gate driver 2: R1 = RST1 NMOS gate and PMOS-dummy gate (PMOS 2x for equal edges)} 1820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l17 lab=A1}
C {lab_pin.sym} 2260 200 0 0 {name=l18 lab=RESETBAR}
C {lab_pin.sym} 2300 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2300 200 0 1 {name=l20 lab=VSS}
T {MNA1: W=0.42 L=0.15 nf=1: RESETBAR driver 1: A1 high closes the RST2 NMOS first at the trip; at RESETBAR rising it opens RST2 NMOS first} 2340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 230 0 1 {name=l21 lab=A1}
C {lab_pin.sym} 2780 200 0 0 {name=l22 lab=RESETBAR}
C {lab_pin.sym} 2820 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2820 200 0 1 {name=l24 lab=VDD}
T {MPA1: W=0.84 L=0.15 nf=1: RESETBAR driver 1: A1 high closes the RST2 NMOS first at the trip; at RESETBAR rising it opens RST2 NMOS first (PMOS 2x for equal edges)} 2860 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNA2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=A2}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=A1}
C {lab_pin.sym} 220 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l28 lab=VSS}
T {MNA2: W=0.42 L=0.15 nf=1: RESETBAR driver 2: A2 = RST2 PMOS gate; RST2 is fully open one gate delay after RESETBAR rises} 260 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=MPA2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 1 {name=l29 lab=A2}
C {lab_pin.sym} 700 460 0 0 {name=l30 lab=A1}
C {lab_pin.sym} 740 430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 740 460 0 1 {name=l32 lab=VDD}
T {MPA2: W=0.84 L=0.15 nf=1: RESETBAR driver 2: A2 = RST2 PMOS gate; RST2 is fully open one gate delay after RESETBAR rises (PMOS 2x for equal edges)} 780 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MNA3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l33 lab=A3}
C {lab_pin.sym} 1220 460 0 0 {name=l34 lab=A2}
C {lab_pin.sym} 1260 490 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1260 460 0 1 {name=l36 lab=VSS}
T {MNA3: W=0.42 L=0.15 nf=1: RESETBAR driver 3: A3 = ISO PMOS gate: ISO starts closing one gate delay after RST2 is open} 1300 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 460 0 0 {name=MPA3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 490 0 1 {name=l37 lab=A3}
C {lab_pin.sym} 1740 460 0 0 {name=l38 lab=A2}
C {lab_pin.sym} 1780 430 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1780 460 0 1 {name=l40 lab=VDD}
T {MPA3: W=0.84 L=0.15 nf=1: RESETBAR driver 3: A3 = ISO PMOS gate: ISO starts closing one gate delay after RST2 is open (PMOS 2x for equal edges)} 1820 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 460 0 0 {name=MNA4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 430 0 1 {name=l41 lab=A4}
C {lab_pin.sym} 2260 460 0 0 {name=l42 lab=A3}
C {lab_pin.sym} 2300 490 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2300 460 0 1 {name=l44 lab=VSS}
T {MNA4: W=0.42 L=0.15 nf=1: RESETBAR driver 4: A4 = ISO NMOS gate} 2340 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 460 0 0 {name=MPA4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 1 {name=l45 lab=A4}
C {lab_pin.sym} 2780 460 0 0 {name=l46 lab=A3}
C {lab_pin.sym} 2820 430 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2820 460 0 1 {name=l48 lab=VDD}
T {MPA4: W=0.84 L=0.15 nf=1: RESETBAR driver 4: A4 = ISO NMOS gate (PMOS 2x for equal edges)} 2860 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNISO W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l49 lab=PIX}
C {lab_pin.sym} 180 720 0 0 {name=l50 lab=A4}
C {lab_pin.sym} 220 750 0 1 {name=l51 lab=AIN}
C {lab_pin.sym} 220 720 0 1 {name=l52 lab=VSS}
T {MNISO: W=0.84 L=0.15 nf=1: ISO, closed when RESETBAR high; NMOS carries the low end (0.5..1.0 V); small, since its injection at closing is counted (W=2 gave 0.08 fC more per reset); Ron x 0.5 pF still far below a reset window} 260 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MPISO W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l53 lab=PIX}
C {lab_pin.sym} 700 720 0 0 {name=l54 lab=A3}
C {lab_pin.sym} 740 690 0 1 {name=l55 lab=AIN}
C {lab_pin.sym} 740 720 0 1 {name=l56 lab=VDD}
T {MPISO: W=1.68 L=0.15 nf=1: ISO, closed when RESETBAR high; PMOS carries the high end (0.9..1.4 V), 2x W for mobility; small for injection (see MNISO)} 780 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=MDNISOA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l57 lab=PIX}
C {lab_pin.sym} 1220 720 0 0 {name=l58 lab=A3}
C {lab_pin.sym} 1260 750 0 1 {name=l59 lab=PIX}
C {lab_pin.sym} 1260 720 0 1 {name=l60 lab=VSS}
T {MDNISOA: W=0.42 L=0.15 nf=1: half-size NMOS dummy on PIX, opposite phase: takes back half the NMOS channel charge} 1300 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 720 0 0 {name=MDPISOA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=l61 lab=PIX}
C {lab_pin.sym} 1740 720 0 0 {name=l62 lab=A4}
C {lab_pin.sym} 1780 690 0 1 {name=l63 lab=PIX}
C {lab_pin.sym} 1780 720 0 1 {name=l64 lab=VDD}
T {MDPISOA: W=0.84 L=0.15 nf=1: half-size PMOS dummy on PIX, opposite phase} 1820 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 720 0 0 {name=MDNISOB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 690 0 1 {name=l65 lab=AIN}
C {lab_pin.sym} 2260 720 0 0 {name=l66 lab=A3}
C {lab_pin.sym} 2300 750 0 1 {name=l67 lab=AIN}
C {lab_pin.sym} 2300 720 0 1 {name=l68 lab=VSS}
T {MDNISOB: W=0.42 L=0.15 nf=1: half-size NMOS dummy on AIN, opposite phase: takes back half the NMOS channel charge} 2340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 720 0 0 {name=MDPISOB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 750 0 1 {name=l69 lab=AIN}
C {lab_pin.sym} 2780 720 0 0 {name=l70 lab=A4}
C {lab_pin.sym} 2820 690 0 1 {name=l71 lab=AIN}
C {lab_pin.sym} 2820 720 0 1 {name=l72 lab=VDD}
T {MDPISOB: W=0.84 L=0.15 nf=1: half-size PMOS dummy on AIN, opposite phase} 2860 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MNRST1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l73 lab=AIN}
C {lab_pin.sym} 180 980 0 0 {name=l74 lab=R1}
C {lab_pin.sym} 220 1010 0 1 {name=l75 lab=AOUT}
C {lab_pin.sym} 220 980 0 1 {name=l76 lab=VSS}
T {MNRST1: W=1 L=0.15 nf=1: RST1, closed when RESET high; Ron in the unity-feedback loop: NMOS carries the low end (0.5..1.0 V)} 260 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 980 0 0 {name=MPRST1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1010 0 1 {name=l77 lab=AIN}
C {lab_pin.sym} 700 980 0 0 {name=l78 lab=RB1}
C {lab_pin.sym} 740 950 0 1 {name=l79 lab=AOUT}
C {lab_pin.sym} 740 980 0 1 {name=l80 lab=VDD}
T {MPRST1: W=2 L=0.15 nf=1: RST1, closed when RESET high; Ron in the unity-feedback loop: PMOS carries the high end (0.9..1.4 V), 2x W for mobility} 780 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=MDNRST1A W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 950 0 1 {name=l81 lab=AIN}
C {lab_pin.sym} 1220 980 0 0 {name=l82 lab=RB1}
C {lab_pin.sym} 1260 1010 0 1 {name=l83 lab=AIN}
C {lab_pin.sym} 1260 980 0 1 {name=l84 lab=VSS}
T {MDNRST1A: W=0.5 L=0.15 nf=1: half-size NMOS dummy on AIN, opposite phase: takes back half the NMOS channel charge} 1300 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 980 0 0 {name=MDPRST1A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1010 0 1 {name=l85 lab=AIN}
C {lab_pin.sym} 1740 980 0 0 {name=l86 lab=R1}
C {lab_pin.sym} 1780 950 0 1 {name=l87 lab=AIN}
C {lab_pin.sym} 1780 980 0 1 {name=l88 lab=VDD}
T {MDPRST1A: W=1 L=0.15 nf=1: half-size PMOS dummy on AIN, opposite phase} 1820 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 980 0 0 {name=MDNRST1B W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 950 0 1 {name=l89 lab=AOUT}
C {lab_pin.sym} 2260 980 0 0 {name=l90 lab=RB1}
C {lab_pin.sym} 2300 1010 0 1 {name=l91 lab=AOUT}
C {lab_pin.sym} 2300 980 0 1 {name=l92 lab=VSS}
T {MDNRST1B: W=0.5 L=0.15 nf=1: half-size NMOS dummy on AOUT, opposite phase: takes back half the NMOS channel charge} 2340 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=MDPRST1B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1010 0 1 {name=l93 lab=AOUT}
C {lab_pin.sym} 2780 980 0 0 {name=l94 lab=R1}
C {lab_pin.sym} 2820 950 0 1 {name=l95 lab=AOUT}
C {lab_pin.sym} 2820 980 0 1 {name=l96 lab=VDD}
T {MDPRST1B: W=1 L=0.15 nf=1: half-size PMOS dummy on AOUT, opposite phase} 2860 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MNRST2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l97 lab=GSUM}
C {lab_pin.sym} 180 1240 0 0 {name=l98 lab=C2}
C {lab_pin.sym} 220 1270 0 1 {name=l99 lab=GOUT}
C {lab_pin.sym} 220 1240 0 1 {name=l100 lab=VSS}
T {MNRST2: W=6 L=0.15 nf=1: RST2, closed when RESETBAR low (GSUM/GOUT near VCM): NMOS carries the low end (0.5..1.0 V)} 260 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1240 0 0 {name=MPRST2 W=6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l101 lab=GSUM}
C {lab_pin.sym} 700 1240 0 0 {name=l102 lab=C2B}
C {lab_pin.sym} 740 1210 0 1 {name=l103 lab=GOUT}
C {lab_pin.sym} 740 1240 0 1 {name=l104 lab=VDD}
T {MPRST2: W=6 L=0.15 nf=1: RST2, closed when RESETBAR low (GSUM/GOUT near VCM): PMOS carries the high end (0.9..1.4 V), 2x W for mobility} 780 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1240 0 0 {name=MDNRST2A W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1210 0 1 {name=l105 lab=GSUM}
C {lab_pin.sym} 1220 1240 0 0 {name=l106 lab=C2B}
C {lab_pin.sym} 1260 1270 0 1 {name=l107 lab=GSUM}
C {lab_pin.sym} 1260 1240 0 1 {name=l108 lab=VSS}
T {MDNRST2A: W=3 L=0.15 nf=1: half-size NMOS dummy on GSUM, opposite phase: takes back half the NMOS channel charge} 1300 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1240 0 0 {name=MDPRST2A W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 1 {name=l109 lab=GSUM}
C {lab_pin.sym} 1740 1240 0 0 {name=l110 lab=C2}
C {lab_pin.sym} 1780 1210 0 1 {name=l111 lab=GSUM}
C {lab_pin.sym} 1780 1240 0 1 {name=l112 lab=VDD}
T {MDPRST2A: W=3 L=0.15 nf=1: half-size PMOS dummy on GSUM, opposite phase} 1820 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1240 0 0 {name=MDNRST2B W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1210 0 1 {name=l113 lab=GOUT}
C {lab_pin.sym} 2260 1240 0 0 {name=l114 lab=C2B}
C {lab_pin.sym} 2300 1270 0 1 {name=l115 lab=GOUT}
C {lab_pin.sym} 2300 1240 0 1 {name=l116 lab=VSS}
T {MDNRST2B: W=3 L=0.15 nf=1: half-size NMOS dummy on GOUT, opposite phase: takes back half the NMOS channel charge} 2340 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1240 0 0 {name=MDPRST2B W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l117 lab=GOUT}
C {lab_pin.sym} 2780 1240 0 0 {name=l118 lab=C2}
C {lab_pin.sym} 2820 1210 0 1 {name=l119 lab=GOUT}
C {lab_pin.sym} 2820 1240 0 1 {name=l120 lab=VDD}
T {MDPRST2B: W=3 L=0.15 nf=1: half-size PMOS dummy on GOUT, opposite phase} 2860 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MLK W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l121 lab=AIN}
C {lab_pin.sym} 180 1500 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 220 1530 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l124 lab=VSS}
T {MLK: W=0.42 L=2 nf=1: defined counting-direction leak on AIN: off, long; its subthreshold current out of AIN outweighs the p+ junctions on AIN at tt and fast_hot} 260 1440 0 0 0.15 0.15 {}
T {jestr_switches: ISO (PIX-AIN, RESETBAR high), RST1 (AIN-AOUT, RESET high), RST2 (GSUM-GOUT and GMID-GOUT, RESETBAR low); static current 0.} -300 -500 0 0 0.25 0.25 {}
T {Each switch is a transmission gate between half-size dummies of both types on the opposite phase.} -300 -475 0 0 0.25 0.25 {}
T {RST2 gates C2 = NAND(RESETBAR, NOT RESET), C2B: at RESETBAR rising RST2 opens (C2 falls, C2B rises), then ISO closes (A3, A4 of the RESETBAR chain A1..A4); RESET high also closes RST2 (power-on: A2 held at VCM).} -300 -450 0 0 0.25 0.25 {}
T {the slow_cold worst lies in the 1.0..1.1 V gap where neither device conducts at 1.7 V; at the slow_cold levels (AIN 0.68 V, GSUM 0.85 V): ISO 7.8, RST1 25, RST2 81 kohm.} -300 -400 0 0 0.25 0.25 {}
T {Net AIN leakage with the preamp (switch_ron, gmin 1e-15): +0.08 pA tt, +1.02 pA fast_hot out of AIN (counting direction); -0.014 pA slow_cold (into AIN).} -300 -375 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2060 0 0 {name=MNN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l201 lab=C2}
C {lab_pin.sym} 180 2060 0 0 {name=l202 lab=RESETBAR}
C {lab_pin.sym} 220 2090 0 1 {name=l203 lab=NX}
C {lab_pin.sym} 220 2060 0 1 {name=l204 lab=VSS}
T {MNN1: W=0.84 L=0.15 nf=1: RST2 gate NAND, series NMOS (RESETBAR): C2 = NOT(RESETBAR AND NOT RESET): RST2 closed while RESETBAR is low or RESET is high, so A2 is held at VCM through the power-on reset (RESET and RESETBAR both high); 2x minimum for the series stack} 260 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2060 0 0 {name=MNN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2030 0 1 {name=l205 lab=NX}
C {lab_pin.sym} 700 2060 0 0 {name=l206 lab=RB2}
C {lab_pin.sym} 740 2090 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 740 2060 0 1 {name=l208 lab=VSS}
T {MNN2: W=0.84 L=0.15 nf=1: RST2 gate NAND, series NMOS (RB2 = NOT RESET): 2x minimum for the series stack} 780 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2060 0 0 {name=MPN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2090 0 1 {name=l209 lab=C2}
C {lab_pin.sym} 1220 2060 0 0 {name=l210 lab=RESETBAR}
C {lab_pin.sym} 1260 2030 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1260 2060 0 1 {name=l212 lab=VDD}
T {MPN1: W=0.84 L=0.15 nf=1: RST2 gate NAND, parallel PMOS (RESETBAR)} 1300 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2060 0 0 {name=MPN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2090 0 1 {name=l213 lab=C2}
C {lab_pin.sym} 1740 2060 0 0 {name=l214 lab=RB2}
C {lab_pin.sym} 1780 2030 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1780 2060 0 1 {name=l216 lab=VDD}
T {MPN2: W=0.84 L=0.15 nf=1: RST2 gate NAND, parallel PMOS (RB2); RB2 is steady when RESETBAR moves, so each RESETBAR edge passes one gate delay} 1820 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2060 0 0 {name=MNC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2030 0 1 {name=l217 lab=C2B}
C {lab_pin.sym} 2260 2060 0 0 {name=l218 lab=C2}
C {lab_pin.sym} 2300 2090 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2300 2060 0 1 {name=l220 lab=VSS}
T {MNC: W=0.42 L=0.15 nf=1: C2 inverter: C2B = RST2 PMOS gate; RST2 open two gate delays after RESETBAR rises, ISO closes after A3 (three gate delays)} 2340 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2060 0 0 {name=MPC W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2090 0 1 {name=l221 lab=C2B}
C {lab_pin.sym} 2780 2060 0 0 {name=l222 lab=C2}
C {lab_pin.sym} 2820 2030 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2820 2060 0 1 {name=l224 lab=VDD}
T {MPC: W=0.84 L=0.15 nf=1: C2 inverter (PMOS 2x for equal edges)} 2860 2000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2580 0 0 {name=MNRST2M W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2550 0 1 {name=l300 lab=GMID}
C {lab_pin.sym} 180 2580 0 0 {name=l301 lab=C2}
C {lab_pin.sym} 220 2610 0 1 {name=l302 lab=GOUT}
C {lab_pin.sym} 220 2580 0 1 {name=l303 lab=VSS}
T {MNRST2M: W=2 L=0.15 nf=1: RST2 second gate, GMID-GOUT, same drive as RST2 (C2): shorts the phase-advance resistor RZ of jestr_gain in reset so that A2 resets in unity gain with no pole from RZ; a third of RST2; RZ is up to 2.3 Mohm, Ron about 0.25 Mohm at slow_cold levels, so the Cf2 reset time constant stays near 20 ns} 260 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2580 0 0 {name=MPRST2M W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l304 lab=GOUT}
C {lab_pin.sym} 700 2580 0 0 {name=l305 lab=C2B}
C {lab_pin.sym} 740 2550 0 1 {name=l306 lab=GMID}
C {lab_pin.sym} 740 2580 0 1 {name=l307 lab=VDD}
T {MPRST2M: W=2 L=0.15 nf=1: RST2 second gate, PMOS half (C2B), GMID-GOUT} 780 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2580 0 0 {name=MDNRST2C W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2550 0 1 {name=l308 lab=GMID}
C {lab_pin.sym} 1220 2580 0 0 {name=l309 lab=C2B}
C {lab_pin.sym} 1260 2610 0 1 {name=l310 lab=GMID}
C {lab_pin.sym} 1260 2580 0 1 {name=l311 lab=VSS}
T {MDNRST2C: W=1 L=0.15 nf=1: half-size NMOS dummy on GMID, opposite phase; charge left on GMID leaves through RZ and puts no pedestal on Cf2 (GSUM keeps its charge)} 1300 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2580 0 0 {name=MDPRST2C W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2610 0 1 {name=l312 lab=GMID}
C {lab_pin.sym} 1740 2580 0 0 {name=l313 lab=C2}
C {lab_pin.sym} 1780 2550 0 1 {name=l314 lab=GMID}
C {lab_pin.sym} 1780 2580 0 1 {name=l315 lab=VDD}
T {MDPRST2C: W=1 L=0.15 nf=1: half-size PMOS dummy on GMID, opposite phase} 1820 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2580 0 0 {name=MDNRST2D W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2550 0 1 {name=l316 lab=GOUT}
C {lab_pin.sym} 2260 2580 0 0 {name=l317 lab=C2B}
C {lab_pin.sym} 2300 2610 0 1 {name=l318 lab=GOUT}
C {lab_pin.sym} 2300 2580 0 1 {name=l319 lab=VSS}
T {MDNRST2D: W=1 L=0.15 nf=1: half-size NMOS dummy on GOUT for the second gate, opposite phase} 2340 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2580 0 0 {name=MDPRST2D W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2610 0 1 {name=l320 lab=GOUT}
C {lab_pin.sym} 2780 2580 0 0 {name=l321 lab=C2}
C {lab_pin.sym} 2820 2550 0 1 {name=l322 lab=GOUT}
C {lab_pin.sym} 2820 2580 0 1 {name=l323 lab=VDD}
T {MDPRST2D: W=1 L=0.15 nf=1: half-size PMOS dummy on GOUT for the second gate, opposite phase} 2860 2520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNR3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l400 lab=RB2}
C {lab_pin.sym} 180 1760 0 0 {name=l401 lab=RESET}
C {lab_pin.sym} 220 1790 0 1 {name=l402 lab=VSS}
C {lab_pin.sym} 220 1760 0 1 {name=l403 lab=VSS}
T {MNR3: W=0.42 L=0.15 nf=1: RESET gate driver 3: minimum inverter, RB2 = NOT RESET for the NAND alone, drawn beside it, so that RB1 carries RST1's group only and moves with R1} 260 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=MPR3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1790 0 1 {name=l404 lab=RB2}
C {lab_pin.sym} 700 1760 0 0 {name=l405 lab=RESET}
C {lab_pin.sym} 740 1730 0 1 {name=l406 lab=VDD}
C {lab_pin.sym} 740 1760 0 1 {name=l407 lab=VDD}
T {MPR3: W=0.84 L=0.15 nf=1: RESET gate driver 3: RB2 = NOT RESET for the NAND (PMOS 2x for equal edges)} 780 1700 0 0 0.15 0.15 {}
