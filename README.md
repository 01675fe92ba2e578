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

RESULTS_TABLE

## Run it

On a fresh machine of this project's kind (ngspice 45, xschem, Verilator, Yosys, Icarus and the SKY130 kit in
`$PDK_ROOT`, as `.ci/run` checks and installs), from the project's root:

    make demo    # the channel counting the three 40 fC cases at typical: prints the counts, writes docs/three_ways_tt.png
    make test    # the unit tests, then `signoff run` on every configuration in signoff/, then the open items

`make sim-BENCH` runs one bench at typical (for example `make sim-quantum`); `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges (outside CI, recorded in docs/crossings.md).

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
| docs/ | design notes (each design failure, its cause and fix), the review table, plots |
| doc/ | the second review's cases |
