v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 60 -80 60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=IB_PRE dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_GAIN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_SCH dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VCM dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VTH dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 70 0 0 0.2 0.2 {}
T {IB_PRE} 75 -66 0 1 0.15 0.15 {}
T {IB_GAIN} 75 -46 0 1 0.15 0.15 {}
T {IB_SCH} 75 -26 0 1 0.15 0.15 {}
T {VCM} 75 -6 0 1 0.15 0.15 {}
T {VTH} 75 14 0 1 0.15 0.15 {}
T {VDD} -75 -66 0 0 0.15 0.15 {}
T {VSS} -75 54 0 0 0.15 0.15 {}
