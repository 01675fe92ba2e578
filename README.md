# Jestr

Jestr is one pixel channel of a self-resetting charge-counting front end on SKY130 (1.8 V core devices) for a
pixelated liquid-argon time projection chamber. It integrates the pixel's charge, resets each time one quantum has
arrived (1.32 fC on the fine range, 5.28 fC on the coarse range, selected by RANGE) and emits one PULSE per reset;
the track current is the quantum over the time between pulses. The channel is budgeted at 40 uW, since millions of
4 mm pixels share the chamber's walls.

```
 detector              jestr_switches             jestr_preamp (A1)       jestr_gain (A2)         jestr_schmitt
 I(t) || 0.5 pF --PIX--[ISO + dummies]--AIN--[-A1]--AOUT--||Cc--GSUM--[-A2]--GOUT--> [pair > inverter]--TRIP--+
 (returned to VDD)          |              |  Cf1 x1 / x4 (RANGE_Q)   |    Cf2        |    ^ VTH   ^ INTEG       |
                            |              +--[RST1 + dummies]--------+ +-[RST2 + dum.]-+    |       |             |
                            |                                                   jestr_bias (0.5 uA x3, VCM, VTH)  |
   RESETBAR: ISO closed when high, RST2 closed when low, INTEG   <---  jestr_seq (SystemVerilog: CLK 10 MHz,   <--+
   RESET:    RST1 closed when high                                      RST_N, RANGE in; RANGE_Q, PULSE out)
```

The cycle: while integrating, the hysteresis resistor of the comparator is shorted, so the threshold is exactly
VTH at any current. TRIP sets an asynchronous latch in the sequencer that drops RESETBAR at once: ISO opens and the
charge that keeps arriving waits on the pixel's own 0.5 pF; RST2 resets A2. The latch's output, synchronised to
the clock, starts RESET (A1 reset) for exactly two 10 MHz cycles and one PULSE; one cycle after RESET falls
RESETBAR rises (RST2 opens first, then ISO closes and the parked charge is counted in the next quantum).

## Results

Figures from `signoff run signoff/jestr.toml` (the CI run, `make test`) on 2026-12-22, on the **schematic**
netlists of the five leaves (xschem, with estimated wire loads), the sequencer in d_cosim for the channel benches
and as its synthesised kit-cell netlist for the power bench. No figure is from an extracted layout yet (no block
is drawn) and none from the model (not built yet). "missed" and "not measured" rows are open items, listed with
their reasons in `signoff/pending`; the verdict is therefore SIGNOFF OPEN, not PASS.

| row | limit | worst (where) | status |
|---|---|---|---|
| Fine range, 0.25/0.5/0.75/1 nA for 16 us each: \|count - charge/quantum\| of each step, quantum from a constant-current segment of the same run; core extracted | at most 1 counts | 0.939 counts (fast_hot) | met on the schematic |
| Coarse range, 1/2/3/4 nA for 16 us each: \|count - charge/quantum\| of each step, quantum from a constant-current segment of the same run | at most 1 counts | 0.801 counts (slow_cold) | met on the schematic |
| Fine quantum, charge per reset: 1.32 fC within 15% | at least 1.122, at most 1.518 fC | 1.4985 fC (slow_cold) | met on the schematic |
| Coarse quantum, charge per reset: 5.28 fC within 15% | at least 4.488, at most 6.072 fC | 5.0019 fC (fast_hot) | met on the schematic |
| Fine quantum, mismatch sigma over mean, 30 fixed seeds | at most 0.05  | 0.19008  (tt, sigma/mean of 30 samples) | missed on the schematic |
| Coarse quantum, mismatch sigma over mean, 30 fixed seeds | at most 0.05  | 0.18624  (tt, sigma/mean of 30 samples) | missed on the schematic |
| Dark count rate: input-node leakage over 20 us with no input, divided by the fine quantum (4 kHz is 5.3 pA) | at most 4 kHz | 1.1157 kHz (fast_hot) | met on the schematic |
| Equivalent noise charge, fine range: a .noise estimate integrated to the comparator input's bandwidth | at most 800 e rms | 632.96 e rms (tt) | met on the schematic |
| Preamp feedback loop phase margin, fine (coarse = 0) and coarse (coarse = 1) range | at least 55 deg | 90.945 deg (fast_hot coarse=1) | met on the schematic |
| Supply power with no input, whole channel with the logic and the 10 MHz clock on transistors | at most 40 uW | 32.476 uW (tt) | met on the schematic |
| 40 fC as 1 nA x 40 us, 2 nA x 20 us and 4 nA x 10 us on the coarse range: \|difference\| of each pair of counts | at most 1 counts | 1 counts (tt) | met on the schematic |
| Second integrating stage feedback loop phase margin | at least 55 deg | 67.543 deg (fast_hot) | met on the schematic |
| Reference start-up: from the supply reaching 90% until the reference current stays within 5% of its final value (0 if it already does); no value unless that final value is at least 0.1 uA | at most 20 us | 2.67 us (slow_cold ramp=100u) | met on the schematic |
| Real-number model against the transistors on the fine ramp: \|count difference\| of each step, model parameters from block simulations at the same corner | at most 1 counts | - | not measured |
| Sequencer self-checking bench around the model, with a reset test that fails on any unknown output | at most 0 failures | - | not measured |
| Sequencer after the stock OpenROAD flow: worst setup slack at the slow and the fast corner, 5% derate | at least 0 ns | - | not measured |
| Sequencer after the stock OpenROAD flow: worst hold slack at the slow and the fast corner, 5% derate | at least 0 ns | - | not measured |
| Sequencer after the stock OpenROAD flow: routing DRC violations | at most 0 violations | - | not measured |
| Dark count rate at 27 C (1 kHz is 1.3 pA) | at most 1 kHz | 0.0947 kHz (tt) | met on the schematic (stretch) |
| Coarse range, 6 nA for 16 us (18 counts): \|count - charge/quantum\| | at most 1 counts | 1.404 counts (slow_cold) | missed on the schematic (stretch) |
| Net leakage at AIN, signed, positive in the counting direction (R4): a wrong-way leak would pass the dark-rate row | at least 0 pA | 0.125 pA (tt) | met on the schematic |
| VCM's largest movement around a trip (R3) | at most 1 mV | 0.111 mV (fast_hot) | met on the schematic |
| GOUT's step when RST2 opens, less the parked charge, as a share of VCM - VTH (R9) | at least -2, at most 2 % | -43.47 % (fast_hot) | missed on the schematic |
| Smallest voltage across a whole current source of A1 at its operating point (R1) | at least 150 mV | 291.17 mV (fast_hot) | met on the schematic |
| Comparator delay from the threshold crossing to TRIP at the 1 nA fine slope, within the 20 ns path budget (R7) | at most 20 ns | 30.653 ns (slow_cold) | missed on the schematic |
| Signal moved by a 10 mV VDD step with 1 us edges during integration (R11) | at most 0.1 quanta | 0.2567 quanta (tt) | missed on the schematic |
| Resets with no input around a 10 mV VDD step (R11) | at most 0 counts | 1 counts (tt) | missed on the schematic |
| ISO's on-resistance at AIN's operating level (R2): with the pixel's 0.5 pF, a 50 ns time constant or less | at most 100 kohm | 28.759 kohm (slow_cold) | met on the schematic |
| RST1's on-resistance at AIN's operating level (R2) | at most 100 kohm | 25.153 kohm (slow_cold) | met on the schematic |
| RST2's on-resistance at GOUT's reset level (R2, R12): with Cc's 1.3 pF, A2 settles to 1% within its reset window | at most 22 kohm | 80.821 kohm (slow_cold) | missed on the schematic |


The own row dark_every_corner (dark.rate_khz at every corner) was added after this run: 0.030 kHz at slow_cold
(`signoff sim signoff/jestr.toml dark --corner slow_cold`), 0.095 at tt and 1.116 at fast_hot as above.

![40 fC three ways at tt](doc/three_ways_tt.png)

`doc/three_ways_tt.png` is made by `make demo` (jestr/plot.py from the three_ways bench's waveform, schematic
netlists, tt).

Own figures of the same run (printed by the benches, judged only where a row above names them):

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| fine_ramp rtd_error_pct, 0.5 / 0.75 / 1 nA steps (%) | 0.11 / 1.46 / 2.03 | 0.13 / 1.24 / 2.04 | 0.11 / 1.98 / 2.99 |
| coarse_ramp rtd_error_pct, 2 / 3 / 4 nA steps (%) | -0.01 / -0.14 / -4.16 | 0.11 / -0.22 / -2.82 | 0.06 / 0.74 / -2.24 |
| three_ways counts (1, 2, 4 nA) | 8 / 8 / 9 | | |
| quantum pedestal_pct | -29.3 | -24.0 | -43.5 |
| quantum vcm_step_mv | 0.095 | 0.076 | 0.111 |
| quantum threshold_mv (VCM - VTH) | 121.6 | 114.8 | 128.3 |
| dark leak_pa (signed, + = counting direction) | +0.125 | -0.040 (from `signoff sim ... dark --corner slow_cold`) | +1.473 |
| preamp_loop pm_reset_deg (A1 in reset) | 88.1 | 74.8 | 88.3 |
| gain_loop pm_reset_deg (A2 in reset) | 73.2 | 58.4 | 72.3 |
| preamp_loop headroom_mv (VDS - Vdsat, sources' output devices) | 202 | 79 | 220 |
| switch_ron at the node's level, ISO / RST1 / RST2 (kohm) | 14.5 / 12.5 / 2.5 | 28.8 / 25.2 / 80.8 | 4.9 / 4.1 / 0.8 |
| schmitt_levels tdelay_ns / hyst_mv | 23.5 / 61.4 | 30.7 / 58.5 | 22.3 / 64.4 |
| vdd_step step_quanta / false_counts | 0.26 / 1 | 0.22 / 1 | 0.13 / 1 |


## Run it

On a fresh machine of this project's kind (ngspice 45, xschem, Verilator, Yosys, Icarus and the SKY130 kit in
`$PDK_ROOT`, as `.ci/run` checks and installs), from the project's root:

    make demo    # the channel counting the three 40 fC cases at typical: prints the counts, writes doc/three_ways_tt.png
    make test    # the unit tests, then `signoff run` on every configuration in signoff/, then the open items

`make sim-BENCH` runs one bench at typical (for example `make sim-quantum`); `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges (outside CI, recorded in doc/crossings.md).

## Sign-off

The project needs the `signoff` tool (`signoff help`), which CI runs on every configuration in `signoff/` after
building everything from source. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that all that failed is on the list of open items, `signoff/pending`, which CI prints with its reasons.
`signoff/jestr.limits.toml` is an equal copy of the locked limits; `signoff/jestr.toml` adds the leaves, the benches
and the project's own rows.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | the five analog leaves (schematic and symbol each) and the xschem set-up |
| spice/ | the levels above: jestr_front.spice (the five blocks), jestr_channel.spice (front and sequencer), the sequencer's d_cosim view |
| rtl/ | the reset sequencer in SystemVerilog, its Verilator and Yosys rules (rtl/seq.mk) |
| benches/ | one ngspice deck a bench; benches/include/ holds the bench-only stimulus parts |
| jestr/ | measure.py (counts, quantum, dark rate, interval error: the channel benches' post scripts), plot.py, crossings.py |
| tests/ | pytest tests of the measurement and the sequencer; tests/cases/ holds the project's own test inputs |
| signoff/ | the sign-off configuration, the locked limits' copy and the open items |
| crossings/ | the configuration of the crossings (not judged, not run in CI) |
| doc/ | the design, design notes (each design failure, its cause and fix), the review table, the crossings record, plots |
| doc/ | the second review's cases |
