* Bench stimulus parts (not part of the IP).
* bench_inv: a kit-transistor inverter through which the bench's PWL/pulse sources reach the channel's digital
* inputs, so that they arrive with a real driver's edges and source impedance.
.subckt bench_inv a y vdd vss
* W: a small logic driver, about 1 ns edges into the sequencer's input bridge
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* input load of the bridge and a short wire
cw y vss 2f
.ends bench_inv

* bench_pseudo: a pseudo-resistor (two diode-connected pfet_01v8 back to back, bodies at their common source) that
* holds an integrator's DC operating point in .op/.ac/.noise with its reset switch open (R8). Near zero bias it is
* some tens of Gohm; the benches print its value from a 10 mV .dc on a copy.
.subckt bench_pseudo a b
xp1 a a m m sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xp2 b b m m sky130_fd_pr__pfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_pseudo
