# Jestr pixel front end datasheet

Jestr is one channel of a self-resetting charge-counting front end for a pixelated liquid-argon time projection
chamber, on SKY130 with 1.8 V core devices. It integrates the charge that its pixel collects, resets itself each
time one quantum has arrived, and gives one PULSE per reset. The quantum is 1.32 fC on the fine range and 5.28 fC
on the coarse range, selected by RANGE, so the pixel's current is the quantum over the time between PULSEs. With no
input the channel draws 38.3 uW at typical, its sequencer and clock included.

## Function

```
 detector              ISO                 A1 (Cf1 x1 / x4)      A2 (Cc / Cf2 = 32)        comparator
 I(t) || 0.5 pF --PIX--[ ]--AIN--[-A1]--AOUT--||Cc--GSUM--[-A2]--GOUT--> [pair > inverter]--TRIP--+
 (returned to VDD)           |                  |                  |          ^ VTH   ^ INTEG      |
                             +------[RST1]------+  +----[RST2]-----+                               |
                                                                                                   |
   RESETBAR: ISO closed when high, RST2 closed when low       <--- sequencer (CLK, RST_N, RANGE) <-+
   RESET:    RST1 closed when high                                 PULSE, RANGE_Q
```

The detector's current is integrated on Cf1 by the charge amplifier A1 and, amplified 32 times, on Cf2 by the
second integrator A2. GOUT falls from its reset level at VCM until it crosses the threshold VTH. TRIP then sets a
latch in the sequencer, which drops RESETBAR at once: ISO opens, so the charge that keeps arriving waits on the
pixel's capacitance, and RST2 returns A2 to VCM. Two clock cycles of RESET reset A1. One cycle after RESET falls,
RESETBAR rises: RST2 opens, then ISO closes, and the waiting charge flows onto Cf1 to be counted in the next quantum.
A2's feedback holds a phase advance that returns the charge arriving between the threshold crossing and ISO's
opening, so the quantum hardly depends on the current.

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| PIX | inout | analog | pixel node; the detector draws its current out of PIX, and its capacitance returns to VDD |
| RANGE | in | VDD | low for the fine range (1.32 fC), high for the coarse range (5.28 fC) |
| CLK | in | VDD | sequencer clock, 10 MHz |
| RST_N | in | VDD | reset, active low |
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

The detector's capacitance must return to VDD, as it does in every bench: AIN sits at VDD less the input device's
gate-source voltage, so a detector returned to VSS turns each millivolt on VDD into about 0.5 fC at the pixel.

## Reset cycle

![One reset cycle on transistors](reset_cycle_tt.png)

The figure is one cycle of the quantum bench at tt in the CI run on 10440a0 (fine range, 0.5 nA; extracted core),
drawn by `python3 -m jestr.plot --cycle 4` from that run's waveform. Times are from TRIP's rise.

| step | timing |
|---|---|
| RESETBAR falls after TRIP rises | about 2 ns in the channel benches (the d_cosim bridges; the latch's path is combinational) |
| RESET rises | on the second or third clock edge after the trip (the latch is synchronised in two stages) |
| RESET high | exactly two clock cycles (200 ns) |
| PULSE | one clock cycle, from RESET's rise |
| RESETBAR rises | one clock cycle after RESET falls, once the synchronised TRIP reads low |
| RESETBAR low (dead time) | 500 to 600 ns, by the clock's phase |
| RST2 opens and ISO closes | within 1 ns of RESETBAR's rise (switch drivers, model bench's switches deck) |

RANGE is synchronised and applied to Cf1 only while RESET is high, so a change takes effect at the next reset, which
may be a watchdog cycle up to 6.55 ms later; the PULSE that ends the quantum in progress stands for the old range.
RST_N's fall clears a PULSE not yet given: a quantum whose trip comes less than the trip-to-PULSE latency (about
0.26 us at tt) before RST_N falls is discarded with no PULSE. While RST_N is low, RESET and RESETBAR are both high
and the pixel is held at A1's operating point; RST_N must stay low until A1 has settled after the supply has come up
(about 10 us at slow_cold from a 1 us supply ramp). After RST_N rises the sequencer runs one cycle with no PULSE. A
watchdog runs the same uncounted cycle after 2^16 clock cycles without a trip, so a pixel whose leakage runs against
the signal never drifts to a rail.

The charge that arrives while RESETBAR is low waits on the pixel and lands on Cf1 at once when ISO closes. Above
one quantum per dead time it trips the comparator at once and the next reset discards the excess, so the count
falls behind the charge above a knee near 2 nA on the fine range and 6 nA on the coarse range (model, below).

## Electrical characteristics

Each figure names the run that made it and whether it comes from the model, a schematic or an extracted layout.
"CI" is `signoff run signoff/jestr.toml` as `.ci/run` runs it (on a fresh clone of commit 10440a0). "Extracted core"
means jestr_preamp, jestr_schmitt and jestr_switches simulated from their extracted layouts (capacitance only) with
jestr_gain and jestr_bias from their schematics. Min, typ and max are the least, the typical corner's and the
greatest figure of the three corners (tt; ss, 1.7 V, -40 C, passives high; ff, 1.9 V, 60 C, passives low) unless
the conditions name mismatch (30 fixed seeds at tt) or the crossings (all sixteen combinations of ss and ff, 1.7
and 1.9 V, -40 and 60 C, and passives low and high; `make crossings`, doc/crossings.md). A ramp's or a step's
figure at a corner is the worst of its steps there.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| fine quantum | 0.5 nA, charge per reset | 1.190 | 1.205 | 1.378 | fC | CI quantum, extracted core |
| fine quantum, mismatch | tt, 30 seeds | 1.106 | 1.207 (mean) | 1.296 | fC | CI quantum, extracted core; sigma/mean 0.039 |
| fine quantum, crossings | 16 crossings | 0.920 | | 1.775 | fC | make crossings, extracted core |
| coarse quantum | 2 nA, charge per reset | 5.032 | 5.207 | 5.678 | fC | CI quantum, extracted core |
| coarse quantum, mismatch | tt, 30 seeds | 4.802 | 5.188 (mean) | 5.380 | fC | CI quantum, extracted core; sigma/mean 0.027 |
| coarse quantum, crossings | 16 crossings | 4.135 | | 6.974 | fC | make crossings, extracted core |
| fine ramp count error | 0.25, 0.5, 0.75, 1 nA, 16 us each | 0.363 | 0.363 | 0.600 | counts | CI fine_ramp, extracted core |
| coarse ramp count error | 1, 2, 3, 4 nA, 16 us each | 0.635 | 0.761 | 0.816 | counts | CI coarse_ramp, extracted core |
| coarse ramp count error, cold fast crossing | ff, 1.9 V, -40 C, passives low; RST_N low for 10 us, a 2 nA reference, then 1 to 4 nA | | | 0.684 | counts | CI coarse_ramp_hold (signoff/jestr_fast_cold.toml), extracted core |
| coarse count error at 6 nA | 16 us | 0.906 | 1.358 | 1.358 | counts | CI coarse_ramp, extracted core |
| count spread, 40 fC three ways | coarse; 1 nA x 40 us, 2 nA x 20 us, 4 nA x 10 us | | 0 | | counts | CI three_ways, tt, extracted core |
| count error after a RANGE change | 1.5 nA, RANGE toggled and RST_N pulsed | 0.701 | 0.754 | 0.754 | counts | CI range_change, extracted core |
| highest current counted within 1 count, fine | 16 us window, the current's own quantum against 0.5 nA's | 1.5 | 2 | 2 | nA | model, make linearity (doc/linearity.md) |
| highest current counted within 1 count, coarse | 16 us window, against 2 nA's quantum | 4 | 6 | 6 | nA | model, make linearity |
| model against transistors | fine ramp, count difference of each step | 0 | 1 | 1 | counts | CI model (model against extracted core) |
| dark count rate | no input, 20 us | 0.058 | 0.099 | 1.135 | kHz | CI dark, extracted core |
| net AIN leakage, counting direction | no input | | 0.131 | 1.498 | pA | CI dark at tt and fast_hot, extracted core |
| ENC, fine range | tt, .noise estimate integrated to the comparator input's bandwidth | | 690 | | e rms | CI noise, extracted core |
| A1 phase margin | fine and coarse | 89.4 | 95.0 | 102.1 | deg | CI preamp_loop, extracted preamp |
| A2 phase margin | fine | 59.0 | 59.0 | 59.3 | deg | CI gain_loop, A2 schematic |
| A2 phase margin | coarse | 59.3 | 60.6 | 61.7 | deg | CI gain_loop, A2 schematic |
| comparator delay | threshold crossing to TRIP at the 1 nA fine slope | 2.7 | 7.4 | 15.9 | ns | CI schmitt_levels, extracted comparator |
| reference start-up | from 90% of VDD, 1 us and 100 us supply ramps | 0 | 0.91 | 2.67 | us | CI startup, bias schematic |
| supply power | no input, 10 MHz clock; VDD and the charge that CLK, RST_N and RANGE draw | | 38.3 | | uW | CI power, tt, extracted core, routed sequencer on extracted kit cells |
| signal moved by a 10 mV VDD step | 1 us edges, during integration | 0.481 | 0.580 | 0.669 | quanta | CI vdd_step, extracted core |
| false counts around that step | | 1 | 1 | 1 | counts | CI vdd_step, extracted core |
| sequencer setup slack | routed, ss 1.60 V -40 C and ff 1.95 V -40 C, 5% derate | 0.974 | | | ns | CI seq_flow (stock OpenROAD flow) |
| sequencer hold slack | the same | 0.174 | | | ns | CI seq_flow |
| sequencer supply current | 10 MHz, no input | | 4.12 | | uA | CI power, tt, routed sequencer on extracted kit cells |

## Curves

![Count against charge, model](linearity.png)

Count against charge on both ranges at each corner, from the model (`make linearity`, doc/linearity.md): each
point is a 300 us window after a reference segment. On the fine range the count stops growing above about 2 nA,
where the charge that waits through a dead time exceeds a quantum.

![Quantum over crossings, corners and mismatch](quantum_corners.png)

The fine and coarse quantum at the sixteen crossings of process, supply, temperature and passives (doc/crossings.md),
at the three corners and over 30 mismatch samples at tt (CI, extracted core), drawn by `python3 -m jestr.quantum_plot`
from the CI run's quantum folders.

![jestr_preamp as drawn](jestr_preamp_layout.png)
![jestr_schmitt as drawn](jestr_schmitt_layout.png)
![jestr_switches as drawn](jestr_switches_layout.png)

## Not met

These figures miss a limit or a goal. Each stands in signoff/pending with its cause and the attempts made.

- **Supply step.** A 10 mV step on VDD moves the signal by 0.48 to 0.67 of a quantum and gives one false count at
  every corner (limit 0.1 quantum and none). AOUT follows VDD one to one while VCM is half of it. Keep VDD's noise
  and steps well under a millivolt within a quantum's time.
- **RST2's pedestal** is -3.35% of VCM - VTH at fast_hot (own limit 2%); it is within the limit at tt and slow_cold.
- **Crossings.** The quantum follows Cf1's absolute value and VDD by design, so it leaves the 15% window at most
  crossings where the passives' corner and the supply move it the same way (0.92 to 1.78 fC fine). Trim is the
  product's answer and is not built. The fine ramp misses by 1.05 counts at ff, 1.7 V, -40 C with the passives
  low (its 1 nA step); every other step of both ramps is within 0.96 at the twelve crossings where the passives
  follow the transistors.
- **Coarse range at 6 nA** counts 1.36 off at tt and 1.10 at fast_hot (a stretch goal of 1).
- **Bursts.** RESETBAR is low for 500 to 600 ns a cycle, and the charge that waits through it lands at once, so the
  fine range counts within one count only up to about 2 nA (1.5 nA at fast_hot) and the coarse range up to 4 to
  6 nA. A track parallel to the anode can deliver a few quanta at several nA on the fine range, which then count
  low.
- **Power-on.** RST_N must stay low until A1 has settled after the supply, about 10 us at slow_cold from a 1 us
  supply ramp; the sequencer does not time this itself.
- **TRIP at 0.25 nA, slow_cold** peaks at 0.78 VDD; the d_cosim sequencer takes it, and the kit-cell sequencer has
  not been simulated at that slope.
- **Budgets.** A2 draws 7.1 uA against 3.0 uA budgeted, so that its loop settles within a quantum at the top
  steps; the channel stays within 40 uW.
