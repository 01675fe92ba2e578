* jestr model, gate-driver delays of the switches
vdd vdd 0 {vdd}
* terminals at their operating levels, through the resistance of what drives them
vain ains 0 {0.53*vdd}
rain ains ain 20k
rpix ains pix 20k
raout ains aout 20k
vgs gsums 0 {0.5*vdd}
rgsum gsums gsum 20k
rgout gsums gout 20k
rgmid gsums gmid 20k

* a cycle as the sequencer gives it, with 1 ns edges: RESETBAR falls, RESET high for 200 ns, RESETBAR rises
vrb resetbar_s 0 pwl(0 {vdd} 100n {vdd} 101n 0 650n 0 651n {vdd})
rrb resetbar_s resetbar 1k
vrst reset_s 0 pwl(0 0 350n 0 351n {vdd} 550n {vdd} 551n 0)
rrst reset_s reset 1k
xsw pix ain aout gsum gout gmid reset resetbar vdd 0 jestr_switches

.tran 0.05n 800n 0 0.1n
.control
set num_threads=1
save v(resetbar) v(reset) v(xsw.a3) v(xsw.a4) v(xsw.c2) v(xsw.c2b) v(xsw.r1) v(xsw.rb1)
run
let resetbar = v(resetbar)
let reset = v(reset)
let iso_p = v(xsw.a3)
let iso_n = v(xsw.a4)
let rst2_n = v(xsw.c2)
let rst2_p = v(xsw.c2b)
let rst1_n = v(xsw.r1)
let rst1_p = v(xsw.rb1)
set wr_singlescale
set wr_vecnames
wrdata switches.txt resetbar reset iso_n iso_p rst2_n rst2_p rst1_n rst1_p
.endc
.end
