* Channel bench harness (not part of the IP): 10 MHz clock, digital inputs through kit-transistor
* inverters, the detector (0.5 pF returned to VDD, R11) and the channel. The deck that includes it adds
*   vdd vdd 0 ...      the supply
*   vrstb rstb 0 ...   the inverse of RST_N (high = power-on reset)
*   vrngb rngb 0 ...   the inverse of RANGE (high = fine)
*   idet pixi vdd ...  the detector current, drawn out of PIX (positive in i(vsense))
* clock: 1 ns edges, 50% duty, first rising CLK edge at 25 ns
vclkb clkb 0 pulse({vdd} 0 25n 1n 1n 49n 100n)
xiclk clkb clk vdd 0 bench_inv
xirst rstb rst_n vdd 0 bench_inv
xirng rngb range vdd 0 bench_inv
cdet pix vdd 0.5p
vsense pix pixi 0
xch pix range clk rst_n pulse vdd 0 jestr_channel
* PULSE load: a logic input and its wire
cpulse pulse 0 5f
