* channel bench harness: clock, digital inputs through kit inverters, detector
* the including deck adds vdd, vrstb (RST_N inverted), vrngb (RANGE inverted) and idet (out of PIX)
* 10 MHz clock, 1 ns edges, first rising edge at 25 ns
vclkb clkb 0 pulse({vdd} 0 25n 1n 1n 49n 100n)
xiclk clkb clk vdd 0 bench_inv
xirst rstb rst_n vdd 0 bench_inv
xirng rngb range vdd 0 bench_inv
cdet pix vdd 0.5p
vsense pix pixi 0
xch pix range clk rst_n pulse vdd 0 jestr_channel
* PULSE load: a logic input and its wire
cpulse pulse 0 5f
