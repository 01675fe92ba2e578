* bench stimulus parts
.subckt bench_inv a y vdd vss
* W: a small logic driver, about 1 ns edges into the sequencer's input bridge
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
* input load of the bridge and a short wire
cw y vss 2f
.ends bench_inv

