* jestr_front, the five analog blocks of one channel
.subckt jestr_front PIX RANGE_Q RESET RESETBAR TRIP VDD VSS
* bias: two 0.5 uA outputs and one of 0.25 uA, the quiet common-mode level and the threshold
xbias ib_pre ib_gain ib_sch vcm vth VDD VSS jestr_bias
* ISO, RST1, RST2 (GSUM-GOUT and GMID-GOUT) with their dummies and local drivers; the counting-direction leak on AIN
xsw PIX ain aout gsum gout gmid RESET RESETBAR VDD VSS jestr_switches
* A1: the feedback plate CFB joins AOUT here (the loop bench breaks the loop between them)
xpre ain aout aout RANGE_Q ib_pre VDD VSS jestr_preamp
* A2: Cc from AOUT into GSUM, Cf2 from GSUM to GMID, the phase advance from GMID to GFB = GOUT, set by RANGE_Q
xgain aout gsum gout gout gmid vcm RANGE_Q ib_gain VDD VSS jestr_gain
* comparator: the hysteresis resistor is shorted while RESETBAR (INTEG) is high
xsch gout vth RESETBAR TRIP ib_sch VDD VSS jestr_schmitt
.ends jestr_front
