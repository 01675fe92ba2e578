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
C {iopin.sym} -300 280 0 0 {name=p6 lab=GMID}
C {ipin.sym} -300 310 0 0 {name=p7 lab=RESET}
C {ipin.sym} -300 340 0 0 {name=p8 lab=RESETBAR}
C {iopin.sym} -300 370 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p10 lab=VSS}
T {ISO (PIX-AIN) closed while RESETBAR is high, RST1 (AIN-AOUT) while RESET is high. No static current.} -300 -500 0 0 0.25 0.25 {}
T {RST2 (GSUM-GOUT, and GMID-GOUT across the phase advance) is driven by a set-dominant latch: closed while RESET is high,} -300 -475 0 0 0.25 0.25 {}
T {held closed after RESET falls, opened when RESETBAR rises. A trip leaves it open, so GOUT stays past VTH until RESET.} -300 -450 0 0 0.25 0.25 {}
T {ISO closes only once C2 is low (interlock), except while RESET is high. Each switch sits between half-size dummies on the opposite phase.} -300 -425 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=RB1}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=RESET}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {MNR1: W=0.42 L=0.15: RB1 = NOT RESET: RST1 PMOS and NMOS dummies; minimum} 260 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l6 lab=RESET}
C {lab_pin.sym} 740 230 0 1 {name=l7 lab=RB1}
C {lab_pin.sym} 740 200 0 1 {name=l8 lab=VDD}
T {MPR1: W=0.84 L=0.15: 2x NMOS for equal edges} 780 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l9 lab=R1}
C {lab_pin.sym} 1220 200 0 0 {name=l10 lab=RB1}
C {lab_pin.sym} 1260 230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1260 200 0 1 {name=l12 lab=VSS}
T {MNR2: W=0.42 L=0.15: R1: RST1 NMOS and PMOS dummies; minimum} 1300 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 200 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 170 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1740 200 0 0 {name=l14 lab=RB1}
C {lab_pin.sym} 1780 230 0 1 {name=l15 lab=R1}
C {lab_pin.sym} 1780 200 0 1 {name=l16 lab=VDD}
T {MPR2: W=0.84 L=0.15: 2x NMOS for equal edges} 1820 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MNA1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l17 lab=A1}
C {lab_pin.sym} 2260 200 0 0 {name=l18 lab=RESETBAR}
C {lab_pin.sym} 2300 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2300 200 0 1 {name=l20 lab=VSS}
T {MNA1: W=0.42 L=0.15: A1 = NOT RESETBAR: clears the RST2 latch and opens ISO} 2340 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MPA1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2780 200 0 0 {name=l22 lab=RESETBAR}
C {lab_pin.sym} 2820 230 0 1 {name=l23 lab=A1}
C {lab_pin.sym} 2820 200 0 1 {name=l24 lab=VDD}
T {MPA1: W=0.84 L=0.15: 2x NMOS for equal edges} 2860 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=ISO_N}
C {lab_pin.sym} 180 460 0 0 {name=l26 lab=A1}
C {lab_pin.sym} 220 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l28 lab=VSS}
T {MNI1: W=0.42 L=0.15: ISO gate, ISO_N = NOT(A1 + C2 RB1): opens ISO at once when RESETBAR falls; minimum} 260 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MNI2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 430 0 1 {name=l29 lab=ISO_N}
C {lab_pin.sym} 700 460 0 0 {name=l30 lab=C2}
C {lab_pin.sym} 740 490 0 1 {name=l31 lab=IX}
C {lab_pin.sym} 740 460 0 1 {name=l32 lab=VSS}
T {MNI2: W=0.84 L=0.15: holds ISO open until C2 is low, so RST2 opens before ISO closes at any corner; series pair 2x minimum} 780 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MNI3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l33 lab=IX}
C {lab_pin.sym} 1220 460 0 0 {name=l34 lab=RB1}
C {lab_pin.sym} 1260 490 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1260 460 0 1 {name=l36 lab=VSS}
T {MNI3: W=0.84 L=0.15: RESET high frees ISO from the interlock (power-on: ISO and RST2 both closed); series pair 2x minimum} 1300 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 460 0 0 {name=MPI1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1740 460 0 0 {name=l38 lab=A1}
C {lab_pin.sym} 1780 490 0 1 {name=l39 lab=PY}
C {lab_pin.sym} 1780 460 0 1 {name=l40 lab=VDD}
T {MPI1: W=1.68 L=0.15: series with MPI2 || MPI3: 2x for the stack} 1820 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 460 0 0 {name=MPI2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 430 0 1 {name=l41 lab=PY}
C {lab_pin.sym} 2260 460 0 0 {name=l42 lab=C2}
C {lab_pin.sym} 2300 490 0 1 {name=l43 lab=ISO_N}
C {lab_pin.sym} 2300 460 0 1 {name=l44 lab=VDD}
T {MPI2: W=1.68 L=0.15: 2x for the stack} 2340 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 460 0 0 {name=MPI3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 430 0 1 {name=l45 lab=PY}
C {lab_pin.sym} 2780 460 0 0 {name=l46 lab=RB1}
C {lab_pin.sym} 2820 490 0 1 {name=l47 lab=ISO_N}
C {lab_pin.sym} 2820 460 0 1 {name=l48 lab=VDD}
T {MPI3: W=1.68 L=0.15: 2x for the stack} 2860 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNIP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l49 lab=ISO_P}
C {lab_pin.sym} 180 720 0 0 {name=l50 lab=ISO_N}
C {lab_pin.sym} 220 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l52 lab=VSS}
T {MNIP: W=0.42 L=0.15: ISO_P = ISO PMOS gate; minimum} 260 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MPIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 700 720 0 0 {name=l54 lab=ISO_N}
C {lab_pin.sym} 740 750 0 1 {name=l55 lab=ISO_P}
C {lab_pin.sym} 740 720 0 1 {name=l56 lab=VDD}
T {MPIP: W=0.84 L=0.15: 2x NMOS for equal edges} 780 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 690 0 1 {name=l57 lab=C2B}
C {lab_pin.sym} 1220 720 0 0 {name=l58 lab=RESET}
C {lab_pin.sym} 1260 750 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1260 720 0 1 {name=l60 lab=VSS}
T {MNN1: W=0.42 L=0.15: RST2 latch, C2B = NOT(RESET + C2 A1): RESET alone sets it (set dominant); minimum} 1300 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 720 0 0 {name=MNN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 690 0 1 {name=l61 lab=C2B}
C {lab_pin.sym} 1740 720 0 0 {name=l62 lab=C2}
C {lab_pin.sym} 1780 750 0 1 {name=l63 lab=NX}
C {lab_pin.sym} 1780 720 0 1 {name=l64 lab=VSS}
T {MNN2: W=0.84 L=0.15: hold path, series pair 2x minimum} 1820 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 720 0 0 {name=MNN3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 690 0 1 {name=l65 lab=NX}
C {lab_pin.sym} 2260 720 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 2300 750 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2300 720 0 1 {name=l68 lab=VSS}
T {MNN3: W=0.84 L=0.15: hold path broken when RESETBAR rises; series pair 2x minimum} 2340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 720 0 0 {name=MPN1 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2780 720 0 0 {name=l70 lab=RESET}
C {lab_pin.sym} 2820 750 0 1 {name=l71 lab=PX}
C {lab_pin.sym} 2820 720 0 1 {name=l72 lab=VDD}
T {MPN1: W=1.68 L=0.15: series with MPN2 || MPN3: 2x for the stack, C2B drives the RST2 PMOS gates} 2860 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MPN2 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l73 lab=PX}
C {lab_pin.sym} 180 980 0 0 {name=l74 lab=C2}
C {lab_pin.sym} 220 1010 0 1 {name=l75 lab=C2B}
C {lab_pin.sym} 220 980 0 1 {name=l76 lab=VDD}
T {MPN2: W=1.68 L=0.15: 2x for the stack} 260 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 980 0 0 {name=MPN3 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 950 0 1 {name=l77 lab=PX}
C {lab_pin.sym} 700 980 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 740 1010 0 1 {name=l79 lab=C2B}
C {lab_pin.sym} 740 980 0 1 {name=l80 lab=VDD}
T {MPN3: W=1.68 L=0.15: 2x for the stack: this one opens RST2 when RESETBAR rises} 780 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=MNC W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 950 0 1 {name=l81 lab=C2}
C {lab_pin.sym} 1220 980 0 0 {name=l82 lab=C2B}
C {lab_pin.sym} 1260 1010 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1260 980 0 1 {name=l84 lab=VSS}
T {MNC: W=0.84 L=0.15: C2 = RST2 NMOS gate; 2x minimum for the RST2 gate load} 1300 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 980 0 0 {name=MPC W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 950 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1740 980 0 0 {name=l86 lab=C2B}
C {lab_pin.sym} 1780 1010 0 1 {name=l87 lab=C2}
C {lab_pin.sym} 1780 980 0 1 {name=l88 lab=VDD}
T {MPC: W=1.68 L=0.15: 2x NMOS for equal edges} 1820 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 980 0 0 {name=MND1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 950 0 1 {name=l89 lab=C2BD}
C {lab_pin.sym} 2260 980 0 0 {name=l90 lab=C2}
C {lab_pin.sym} 2300 1010 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2300 980 0 1 {name=l92 lab=VSS}
T {MND1: W=0.42 L=0.15: RST2 second gate driver: it opens after RST2, so its charge on GMID is not taken up through RST2; minimum} 2340 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 980 0 0 {name=MPD1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2780 980 0 0 {name=l94 lab=C2}
C {lab_pin.sym} 2820 1010 0 1 {name=l95 lab=C2BD}
C {lab_pin.sym} 2820 980 0 1 {name=l96 lab=VDD}
T {MPD1: W=0.84 L=0.15: 2x NMOS for equal edges} 2860 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MND2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l97 lab=C2D}
C {lab_pin.sym} 180 1240 0 0 {name=l98 lab=C2BD}
C {lab_pin.sym} 220 1270 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 220 1240 0 1 {name=l100 lab=VSS}
T {MND2: W=0.42 L=0.15: C2D: second gate NMOS gate; minimum} 260 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1240 0 0 {name=MPD2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 700 1240 0 0 {name=l102 lab=C2BD}
C {lab_pin.sym} 740 1270 0 1 {name=l103 lab=C2D}
C {lab_pin.sym} 740 1240 0 1 {name=l104 lab=VDD}
T {MPD2: W=0.84 L=0.15: 2x NMOS for equal edges} 780 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1240 0 0 {name=MNISO W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1210 0 1 {name=l105 lab=PIX}
C {lab_pin.sym} 1220 1240 0 0 {name=l106 lab=ISO_N}
C {lab_pin.sym} 1260 1270 0 1 {name=l107 lab=AIN}
C {lab_pin.sym} 1260 1240 0 1 {name=l108 lab=VSS}
T {MNISO: W=0.84 L=0.15: ISO NMOS, low end; small, since its injection at closing is counted} 1300 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1240 0 0 {name=MPISO W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1210 0 1 {name=l109 lab=PIX}
C {lab_pin.sym} 1740 1240 0 0 {name=l110 lab=ISO_P}
C {lab_pin.sym} 1780 1270 0 1 {name=l111 lab=AIN}
C {lab_pin.sym} 1780 1240 0 1 {name=l112 lab=VDD}
T {MPISO: W=1.68 L=0.15: ISO PMOS, high end; 2x NMOS for mobility} 1820 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1240 0 0 {name=MDNISOA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1210 0 1 {name=l113 lab=PIX}
C {lab_pin.sym} 2260 1240 0 0 {name=l114 lab=ISO_P}
C {lab_pin.sym} 2300 1270 0 1 {name=l115 lab=PIX}
C {lab_pin.sym} 2300 1240 0 1 {name=l116 lab=VSS}
T {MDNISOA: W=0.42 L=0.15: half-size dummy on PIX, opposite phase} 2340 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1240 0 0 {name=MDPISOA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1210 0 1 {name=l117 lab=PIX}
C {lab_pin.sym} 2780 1240 0 0 {name=l118 lab=ISO_N}
C {lab_pin.sym} 2820 1270 0 1 {name=l119 lab=PIX}
C {lab_pin.sym} 2820 1240 0 1 {name=l120 lab=VDD}
T {MDPISOA: W=0.84 L=0.15: half-size dummy on PIX, opposite phase} 2860 1180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MDNISOB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l121 lab=AIN}
C {lab_pin.sym} 180 1500 0 0 {name=l122 lab=ISO_P}
C {lab_pin.sym} 220 1530 0 1 {name=l123 lab=AIN}
C {lab_pin.sym} 220 1500 0 1 {name=l124 lab=VSS}
T {MDNISOB: W=0.42 L=0.15: half-size dummy on AIN, opposite phase} 260 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1500 0 0 {name=MDPISOB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l125 lab=AIN}
C {lab_pin.sym} 700 1500 0 0 {name=l126 lab=ISO_N}
C {lab_pin.sym} 740 1530 0 1 {name=l127 lab=AIN}
C {lab_pin.sym} 740 1500 0 1 {name=l128 lab=VDD}
T {MDPISOB: W=0.84 L=0.15: half-size dummy on AIN, opposite phase} 780 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=MNRST1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 1 {name=l129 lab=AIN}
C {lab_pin.sym} 1220 1500 0 0 {name=l130 lab=R1}
C {lab_pin.sym} 1260 1530 0 1 {name=l131 lab=AOUT}
C {lab_pin.sym} 1260 1500 0 1 {name=l132 lab=VSS}
T {MNRST1: W=1 L=0.15: RST1 NMOS, low end of AIN's range} 1300 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1500 0 0 {name=MPRST1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1470 0 1 {name=l133 lab=AIN}
C {lab_pin.sym} 1740 1500 0 0 {name=l134 lab=RB1}
C {lab_pin.sym} 1780 1530 0 1 {name=l135 lab=AOUT}
C {lab_pin.sym} 1780 1500 0 1 {name=l136 lab=VDD}
T {MPRST1: W=2 L=0.15: RST1 PMOS, high end; 2x NMOS for mobility} 1820 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1500 0 0 {name=MDNRST1A W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1470 0 1 {name=l137 lab=AIN}
C {lab_pin.sym} 2260 1500 0 0 {name=l138 lab=RB1}
C {lab_pin.sym} 2300 1530 0 1 {name=l139 lab=AIN}
C {lab_pin.sym} 2300 1500 0 1 {name=l140 lab=VSS}
T {MDNRST1A: W=0.5 L=0.15: half-size dummy on AIN, opposite phase} 2340 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1500 0 0 {name=MDPRST1A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l141 lab=AIN}
C {lab_pin.sym} 2780 1500 0 0 {name=l142 lab=R1}
C {lab_pin.sym} 2820 1530 0 1 {name=l143 lab=AIN}
C {lab_pin.sym} 2820 1500 0 1 {name=l144 lab=VDD}
T {MDPRST1A: W=1 L=0.15: half-size dummy on AIN, opposite phase} 2860 1440 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MDNRST1B W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l145 lab=AOUT}
C {lab_pin.sym} 180 1760 0 0 {name=l146 lab=RB1}
C {lab_pin.sym} 220 1790 0 1 {name=l147 lab=AOUT}
C {lab_pin.sym} 220 1760 0 1 {name=l148 lab=VSS}
T {MDNRST1B: W=0.5 L=0.15: half-size dummy on AOUT, opposite phase} 260 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=MDPRST1B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 0 1 {name=l149 lab=AOUT}
C {lab_pin.sym} 700 1760 0 0 {name=l150 lab=R1}
C {lab_pin.sym} 740 1790 0 1 {name=l151 lab=AOUT}
C {lab_pin.sym} 740 1760 0 1 {name=l152 lab=VDD}
T {MDPRST1B: W=1 L=0.15: half-size dummy on AOUT, opposite phase} 780 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1760 0 0 {name=MNRST2A W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1730 0 1 {name=l153 lab=GSUM}
C {lab_pin.sym} 1220 1760 0 0 {name=l154 lab=C2}
C {lab_pin.sym} 1260 1790 0 1 {name=l155 lab=GOUT}
C {lab_pin.sym} 1260 1760 0 1 {name=l156 lab=VSS}
T {MNRST2A: W=5 L=0.15: RST2 NMOS, first of two equal fingers; they carry RST2 alone at slow_cold, where VCM is 0.85 V and the PMOS is nearly off} 1300 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1760 0 0 {name=MPRST2A W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1730 0 1 {name=l157 lab=GSUM}
C {lab_pin.sym} 1740 1760 0 0 {name=l158 lab=C2B}
C {lab_pin.sym} 1780 1790 0 1 {name=l159 lab=GOUT}
C {lab_pin.sym} 1780 1760 0 1 {name=l160 lab=VDD}
T {MPRST2A: W=2 L=0.15: RST2 PMOS, first of two fingers, for GOUT near VDD at power-on; each finger of every RST2 device has its dummy finger's width, so the gates' wiring couples equally to GSUM} 1820 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1760 0 0 {name=MDNRST2A W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1730 0 1 {name=l161 lab=GSUM}
C {lab_pin.sym} 2260 1760 0 0 {name=l162 lab=C2B}
C {lab_pin.sym} 2300 1790 0 1 {name=l163 lab=GSUM}
C {lab_pin.sym} 2300 1760 0 1 {name=l164 lab=VSS}
T {MDNRST2A: W=5 L=0.15: half-size dummy on GSUM, opposite phase} 2340 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1760 0 0 {name=MDPRST2A W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1730 0 1 {name=l165 lab=GSUM}
C {lab_pin.sym} 2780 1760 0 0 {name=l166 lab=C2}
C {lab_pin.sym} 2820 1790 0 1 {name=l167 lab=GSUM}
C {lab_pin.sym} 2820 1760 0 1 {name=l168 lab=VDD}
T {MDPRST2A: W=2 L=0.15: half-size dummy on GSUM, opposite phase} 2860 1700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2020 0 0 {name=MDNRST2B W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1990 0 1 {name=l169 lab=GOUT}
C {lab_pin.sym} 180 2020 0 0 {name=l170 lab=C2B}
C {lab_pin.sym} 220 2050 0 1 {name=l171 lab=GOUT}
C {lab_pin.sym} 220 2020 0 1 {name=l172 lab=VSS}
T {MDNRST2B: W=5 L=0.15: half-size dummy on GOUT, opposite phase} 260 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2020 0 0 {name=MDPRST2B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1990 0 1 {name=l173 lab=GOUT}
C {lab_pin.sym} 700 2020 0 0 {name=l174 lab=C2}
C {lab_pin.sym} 740 2050 0 1 {name=l175 lab=GOUT}
C {lab_pin.sym} 740 2020 0 1 {name=l176 lab=VDD}
T {MDPRST2B: W=2 L=0.15: half-size dummy on GOUT, opposite phase} 780 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2020 0 0 {name=MNRST2M W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1990 0 1 {name=l177 lab=GMID}
C {lab_pin.sym} 1220 2020 0 0 {name=l178 lab=C2D}
C {lab_pin.sym} 1260 2050 0 1 {name=l179 lab=GOUT}
C {lab_pin.sym} 1260 2020 0 1 {name=l180 lab=VSS}
T {MNRST2M: W=2 L=0.15: RST2 second gate, shorts RZ in reset: under 0.1 Mohm at VCM, slow_cold, against RZ's 2.3 Mohm} 1300 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2020 0 0 {name=MPRST2M W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1990 0 1 {name=l181 lab=GMID}
C {lab_pin.sym} 1740 2020 0 0 {name=l182 lab=C2BD}
C {lab_pin.sym} 1780 2050 0 1 {name=l183 lab=GOUT}
C {lab_pin.sym} 1780 2020 0 1 {name=l184 lab=VDD}
T {MPRST2M: W=2 L=0.15: RST2 second gate, PMOS} 1820 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 2020 0 0 {name=MDNRST2C W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 1990 0 1 {name=l185 lab=GMID}
C {lab_pin.sym} 2260 2020 0 0 {name=l186 lab=C2BD}
C {lab_pin.sym} 2300 2050 0 1 {name=l187 lab=GMID}
C {lab_pin.sym} 2300 2020 0 1 {name=l188 lab=VSS}
T {MDNRST2C: W=1 L=0.15: half-size dummy on GMID, opposite phase} 2340 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2020 0 0 {name=MDPRST2C W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1990 0 1 {name=l189 lab=GMID}
C {lab_pin.sym} 2780 2020 0 0 {name=l190 lab=C2D}
C {lab_pin.sym} 2820 2050 0 1 {name=l191 lab=GMID}
C {lab_pin.sym} 2820 2020 0 1 {name=l192 lab=VDD}
T {MDPRST2C: W=1 L=0.15: half-size dummy on GMID, opposite phase} 2860 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=MDNRST2D W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 1 {name=l193 lab=GOUT}
C {lab_pin.sym} 180 2280 0 0 {name=l194 lab=C2BD}
C {lab_pin.sym} 220 2310 0 1 {name=l195 lab=GOUT}
C {lab_pin.sym} 220 2280 0 1 {name=l196 lab=VSS}
T {MDNRST2D: W=1 L=0.15: half-size dummy on GOUT, opposite phase} 260 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2280 0 0 {name=MDPRST2D W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2250 0 1 {name=l197 lab=GOUT}
C {lab_pin.sym} 700 2280 0 0 {name=l198 lab=C2D}
C {lab_pin.sym} 740 2310 0 1 {name=l199 lab=GOUT}
C {lab_pin.sym} 740 2280 0 1 {name=l200 lab=VDD}
T {MDPRST2D: W=1 L=0.15: half-size dummy on GOUT, opposite phase} 780 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2280 0 0 {name=MLK W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2250 0 1 {name=l201 lab=AIN}
C {lab_pin.sym} 1220 2280 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 1260 2310 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1260 2280 0 1 {name=l204 lab=VSS}
T {MLK: W=0.42 L=2: defined leak out of AIN: off and long; outweighs AIN's p+ junctions at tt and fast_hot} 1300 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2280 0 0 {name=MNRST2B W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 2250 0 1 {name=l205 lab=GSUM}
C {lab_pin.sym} 1740 2280 0 0 {name=l206 lab=C2}
C {lab_pin.sym} 1780 2310 0 1 {name=l207 lab=GOUT}
C {lab_pin.sym} 1780 2280 0 1 {name=l208 lab=VSS}
T {MNRST2B: W=5 L=0.15: RST2 NMOS, second finger (10 um in all: 15 kohm at VCM + 30 mV, slow_cold)} 1820 2220 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 2280 0 0 {name=MPRST2B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 2250 0 1 {name=l209 lab=GSUM}
C {lab_pin.sym} 2260 2280 0 0 {name=l210 lab=C2B}
C {lab_pin.sym} 2300 2310 0 1 {name=l211 lab=GOUT}
C {lab_pin.sym} 2300 2280 0 1 {name=l212 lab=VDD}
T {MPRST2B: W=2 L=0.15: RST2 PMOS, second finger} 2340 2220 0 0 0.15 0.15 {}
