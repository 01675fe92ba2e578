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
                            |                                                   jestr_bias (IBIAS x3, VCM, VTH)  |
   RESETBAR: ISO closed when high, RST2 closed when low, INTEG   <---  jestr_seq (SystemVerilog: CLK 10 MHz,   <--+
   RESET:    RST1 closed when high                                      RST_N, RANGE in; RANGE_Q, PULSE out)
```

The cycle, the blocks and their levels are described in doc/design.md. Each design failure met on the way, with
its cause and fix, is in doc/design-notes.md, and the review cases with the runs that cover them are in
doc/design_review.rst.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| PIX | inout | analog | pixel node; the detector draws its current out of PIX, and its 0.5 pF returns to VDD |
| RANGE | in | VDD | low for the fine range (1.32 fC), high for the coarse range (5.28 fC); applied at the next reset |
| CLK | in | VDD | sequencer clock, 10 MHz |
| RST_N | in | VDD | reset, active low; must stay low until A1 has settled after the supply has come up, about 10 us at slow_cold from a 1 us supply ramp |
| PULSE | out | VDD | high for one clock cycle per quantum |
| VDD, VSS | supply | | 1.8 V core supply and ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 60 | C |
| detector capacitance | | 0.5 | | pF |
| input current, fine range | 0.25 | | 1 | nA |
| input current, coarse range | 1 | | 4 | nA |
| clock | | 10 | | MHz |

## Results

Figures from `signoff run` in CI (`.ci/run` on a fresh clone of commit 10440a0, 2026-12-24, 37.2 minutes on
8 cores; the whole record is in doc/datasheet.md). Every channel row simulates jestr_preamp, jestr_schmitt and jestr_switches from their extracted
layouts (capacitance only) and jestr_gain and jestr_bias from their schematics, which is why signoff reports them
"on the schematic": a row is labelled by the least-drawn cell of its bench. The sequencer runs in d_cosim in the
channel benches. The power bench simulates it as the stock OpenROAD flow routes it, clock tree included, with each
routed net's capacitance and every kit cell extracted from the kit's layout; seq_transistor simulates its Yosys
netlist on the kit's plain cell netlists. The model rows compare the real-number model, with
its parameters from block simulations at the same corner, against the transistors. The verdict of
signoff/jestr.toml is SIGNOFF OPEN: what is missed is listed with its reason in signoff/pending; the other five
configurations gave SIGNOFF PASS.

| row | limit | worst (corner) | status |
|---|---|---|---|
| fine ramp, 0.25 to 1 nA, count error | at most 1 | 0.600 (slow_cold) | met |
| coarse ramp, 1 to 4 nA, count error | at most 1 | 0.816 (fast_hot) | met |
| fine quantum | 1.122 to 1.518 fC | 1.190 to 1.378 | met |
| coarse quantum | 4.488 to 6.072 fC | 5.032 to 5.678 | met |
| fine quantum mismatch, sigma/mean of 30 | at most 0.05 | 0.039 (tt) | met |
| coarse quantum mismatch, sigma/mean of 30 | at most 0.05 | 0.027 (tt) | met |
| dark count rate | at most 4 kHz | 1.13 (fast_hot) | met |
| ENC, fine range, .noise estimate | at most 800 e rms | 690 (tt) | met |
| A1 phase margin, both ranges | at least 55 deg | 89.4 (fast_hot, coarse) | met |
| supply power, no input | at most 40 uW | 38.3 (tt) | met |
| 40 fC three ways, count spread | at most 1 | 0 (tt) | met |
| A2 phase margin | at least 55 deg | 59.0 (tt) | met |
| reference start-up | at most 20 us | 2.67 (slow_cold, 100 us ramp) | met |
| model against transistors, fine ramp, count difference | at most 1 | 1 (tt, slow_cold) | met |
| sequencer bench around the model, failures | 0 | 0 | met |
| sequencer after the stock OpenROAD flow, setup slack | at least 0 ns | 0.974 | met |
| sequencer after the stock OpenROAD flow, hold slack | at least 0 ns | 0.174 | met |
| sequencer after the stock OpenROAD flow, routing violations | 0 | 0 | met |
| dark count rate at 27 C (stretch) | at most 1 kHz | 0.10 (tt) | met |
| coarse 6 nA step (stretch) | at most 1 | 1.36 (tt) | missed |

The project's own rows in the same run: met are AIN's leakage direction (0.13 pA at tt), VCM's movement at a trip
(0.14 mV), A1's headroom (292 mV), the comparator delay (15.9 ns at slow_cold), the switches' on-resistances (ISO
31.5, RST1 27.6, RST2 18.8 kohm at slow_cold), range_change (0.75 at tt), seq_transistor (equal counts at
slow_cold and fast_hot, signoff/jestr_kit_cells.toml), the coarse ramp after a 10 us power-on hold at ff, 1.9 V,
-40 C with the passives low (0.684, signoff/jestr_fast_cold.toml), the dark rate at every corner, A2's coarse margin (59.3 deg)
and TRIP's peak (0.941 VDD at slow_cold, 0.958 VDD over the mismatch samples). Missed are RST2's pedestal (-3.35% at
fast_hot) and the supply step (0.67 quanta and one false count). Two planted faults in signoff/jestr.toml (CF0 drawn
at the coarse size in schematic and layout alike, which moves the model's cf1_fine and the fine quantum; RESETBAR's
hold dropped in the sequencer) each fail their row. The block configurations signoff/jestr_preamp.toml,
signoff/jestr_schmitt.toml and signoff/jestr_switches.toml each check DRC, LVS, the extracted netlist, their own
rows and a planted fault (two layout faults, one circuit fault); all three gave SIGNOFF PASS.

![jestr_preamp as drawn](doc/jestr_preamp_layout.png)
![jestr_schmitt as drawn](doc/jestr_schmitt_layout.png)
![jestr_switches as drawn](doc/jestr_switches_layout.png)

## Run it

On a fresh machine of this project's kind (ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Yosys, Icarus,
OpenROAD with its flow scripts in `$FLOW_HOME` and the SKY130 kit in `$PDK_ROOT`, as `.ci/run` checks and installs),
from the project's root:

    make demo    # the channel counting the three 40 fC cases at typical: prints the counts, writes doc/three_ways_tt.png
    make test    # the unit tests and `signoff run` on every configuration in signoff/, side by side, then the open items

`make sim-BENCH` runs one bench at typical (for example `make sim-quantum`); `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges and the two ramps where the passives follow the
transistors, and `make linearity` the model's count against
charge from 0.05 to 8 nA on both ranges at each corner (both outside CI, recorded in doc/crossings.md and
doc/linearity.md).

## Sign-off

The project needs the `signoff` tool (`signoff help`), which CI runs on every configuration in `signoff/` after
building everything from source. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that all that failed is on the list of open items, `signoff/pending`, which CI prints with its reasons.
`signoff/jestr.limits.toml` is an equal copy of the locked limits; `signoff/jestr.toml` adds the leaves, the benches
and the project's own rows. `signoff/jestr_kit_cells.toml` holds the one bench with the sequencer's kit-cell
netlist beside its d_cosim view, and `signoff/jestr_fast_cold.toml` the coarse ramp after a 10 us power-on hold at
ff, 1.9 V and -40 C with the passives low; `make test` runs both beside signoff/jestr.toml.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | the five analog leaves (schematic and symbol each) and the xschem set-up |
| spice/ | the levels above: jestr_front.spice (the five blocks), jestr_channel.spice (front and sequencer), the sequencer's d_cosim view |
| rtl/ | the reset sequencer in SystemVerilog, its Verilator, Yosys and routed-netlist rules (rtl/seq.mk) |
| model/ | the loop's real-number model (jestr_loop.sv), its channel and benches in SystemVerilog, the sequencer's self-checking bench (seq_bench.sv), the block decks that give the model its parameters (model/decks/), and the configuration of the linearity record |
| flow/ | the script around the kit's stock OpenROAD flow for the sequencer, its configuration and constraints |
| benches/ | one ngspice deck a bench; benches/include/ holds the bench-only stimulus parts |
| jestr/ | measure.py (counts, quantum, dark rate, interval error: the channel benches' post scripts), model.py (the model bench and the linearity sweep), seq_bench.py (the sequencer bench's runner), the record scripts crossings.py and linearity.py, and the plot scripts |
| tests/ | pytest tests of the measurements, the model bench, the sequencer and the flow's figures; tests/cases/ holds the project's own test inputs, tests/faults/ the planted faults |
| signoff/ | the sign-off configurations (the channel, the kit-cell sequencer bench, the coarse ramp at the cold fast crossing, the three drawn blocks), the locked limits' copy and the open items |
| crossings/ | the configuration of the crossings (not judged, not run in CI) |
| layout/ | Magic Tcl scripts that draw jestr_preamp, jestr_schmitt and jestr_switches (`make layout`), the drawing procedures that the first two share (draw.tcl), and the picture script (`make pictures`) |
| doc/ | the datasheet, the design, design notes (each design failure, its cause and fix), the review table, the crossings and linearity records, plots |
