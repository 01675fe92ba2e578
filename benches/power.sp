* jestr power, idle supply power of the channel with the routed sequencer on transistors
.include $ROOT/spice/jestr_front.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/seq/jestr_seq_routed.spice
.include $ROOT/benches/include/stimulus.spice
vdd vdd 0 {vdd}

* The bench drivers have their own supply, so only the channel is counted from vdd. The charge that each input
* pin draws from its driver is counted through its sense source.
vddb vddb 0 {vdd}
vclkb clkb 0 pulse({vdd} 0 25n 1n 1n 49n 100n)
xiclk clkb clkd vddb 0 bench_inv
vclk clkd clk 0
vrstb rstb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xirst rstb rstd vddb 0 bench_inv
vrst rstd rst_n 0
vrngb rngb 0 {vdd}
xirng rngb rngd vddb 0 bench_inv
vrng rngd range 0

cdet pix vdd 0.5p
xf pix range_q reset resetbar trip vdd 0 jestr_front
vseq vdd vdd_seq 0
xseq clk rst_n trip range reset resetbar pulse range_q vdd_seq 0 jestr_seq_routed

* PULSE's next stage
cpulse pulse 0 10f
xload pulse 0 0 vddb vddb pulse_load sky130_fd_sc_hd__inv_1

* the power-on cycle ends by 2 us; the window is 32 clock cycles, four periods of the watchdog's low bits
.tran 1n 6.4u 0 5n
.control
set num_threads=1
save i(vdd) i(vseq) i(vclk) i(vrst) i(vrng) v(pulse) v(reset) v(vdd)
run
let clk_in = (i(vclk) + abs(i(vclk))) / 2
let rst_in = (i(vrst) + abs(i(vrst))) / 2
let rng_in = (i(vrng) + abs(i(vrng))) / 2
meas tran ivdd avg i(vdd) from=3.2u to=6.4u
meas tran iseq avg i(vseq) from=3.2u to=6.4u
meas tran iclk avg clk_in from=3.2u to=6.4u
meas tran irst avg rst_in from=3.2u to=6.4u
meas tran irng avg rng_in from=3.2u to=6.4u
meas tran vdd_v avg v(vdd) from=3.2u to=6.4u
meas tran pulse_max max v(pulse) from=3.2u to=6.4u
meas tran reset_max max v(reset) from=3.2u to=6.4u
let supply_uw = -ivdd * vdd_v * 1e6
let pins_uw = (iclk + irst + irng) * vdd_v * 1e6
let idle_uw = supply_uw + pins_uw
let seq_ua = iseq * 1e6
echo "pulse_max_v = $&pulse_max"
echo "reset_max_v = $&reset_max"

* a reset in the window is not idle
if (pulse_max > vdd_v / 2) | (reset_max > vdd_v / 2)
  echo "power: a reset fell in the window, so no idle figure is given"
else
  echo "supply_uw = $&supply_uw"
  echo "pins_uw = $&pins_uw"
  echo "idle_uw = $&idle_uw"
  echo "seq_ua = $&seq_ua"
end
.endc
.end
