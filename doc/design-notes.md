# Design notes

Each design failure met while building Jestr: what failed, its cause, the fix. Figures are from schematic
simulations (`signoff sim signoff/jestr.toml BENCH --corner C --samples 0`) unless a note says otherwise.

## Where the design departs from the plan (architecture.md)
- Ports: jestr_preamp has CFB (the Cf1 bank's output plate, tied to AOUT in the front) and jestr_gain has GFB
  (tied to GOUT) so that the loop benches can break each loop by double injection; jestr_gain and jestr_switches
  have GMID, the midpoint of A2's phase-advance network (24), which RST2's second gate ties to GOUT in reset.
- A2 has a phase advance (RZ || CZ in series with Cf2, 24, 29, 30) and draws 4.57 uA, over the plan's 3.0 uA (29).
- RST2 is also closed while RESET is high (22). The three coarse Cf1 units are 10.5 um squares (28).
- VCM - VTH is about 122 mV at tt (0.4486 of VDD, unloaded, on the VTH string), not 200 mV, with
  Cc/Cf2 = 25 and a 10 um fine unit (27, 29).
- The comparator is a pair with diode and cross-coupled loads and a mirror output stage (10).

## jestr_preamp (A1)
1. **Current-source headroom at fast_hot.** With the NMOS follower's body at VSS, VDD - Y was only 0.01 to 0.12 V
   at fast_hot. Cause: body effect at AOUT (about 1.1 V) raised the follower's VGS to about 0.68 V against a PMOS
   VSG of about 0.78 V. Fix: the NMOS follower's body tied to its source (an isolated p-well in the layout):
   VDD - Y is now 0.29 to 0.44 V.
2. **Loop gain stuck at 57 to 62 dB.** Cause: the bottom devices of the self-cascode sinks sat in triode
   (gm/gds about 6) and the input device's VSD was only 0.14 V. Fix: top-to-bottom W/L ratio of 320 with long
   bottoms (L = 8) and L = 1 tops, and a strong-inversion bias diode for the input cascode (W/L = 1/29): the loop
   gain is now 68 to 75 dB (preamp_loop, loop_gain_db).
3. **Follower current source under ratio.** MPS gave 0.44 uA where 0.8 uA was meant. Cause: its gate came from the
   strong-inversion diode (triode), and at L = 1 DIBL between the mirror pair's different VSD moved the current.
   Fix: its own weak-inversion diode MPD1, both at L = 4.
4. **Reset-mode margin 42 to 50 deg.** Cause: the AOUT pole (NMOS follower gm against 1.3 pF plus the AIN
   capacitance) near 3 MHz. Fix: about 45 kohm of res_high_po in series with the compensation capacitor (a zero):
   75 to 88 deg.

## Benches
5. **pA offsets and leakage from the simulator.** The loop bench's operating point was off by up to 100 mV and
   AIN's leakage read about 8 pA. Cause: ngspice's default gmin puts 1e-12 S across every junction, about 1 pA per
   junction per volt, which a 10 Gohm pseudo-resistor turns into volts. Fix: `.option gmin=1e-15` in the benches
   that hold a high-impedance node (loop, noise, dark).
6a. **A back-to-back diode-connected pfet pseudo-resistor in the noise bench read 1e14 ohm** and left A1 at
   AOUT = 1.30 V, AIN = 0.86 V (out of range, no ENC printed). Cause: at near-zero bias the subthreshold current
   of a pfet diode pair is far below a pA. Fix: the loop benches' kit nfet with its gate bisected to 20 Gohm.
6. **Pseudo-resistor bisection stuck at 2 Gohm.** Cause: the gate step was taken relative to a stale AIN level.
   Fix: bisect the absolute gate voltage (16 steps toward 20 Gohm).

## jestr_gain (A2)
7. **A2 stuck at zero current.** The VBN branch took its current from the load-mirror gate that it turns on, so
   the circuit could rest with the cascodes off. Fix: VBN's source is a mirror of the IBIAS-set VBP diode.
8. **A2 gain only 66 to 68 dB.** The pair had 0.11 V across it and the mirror 0.12 V, both at the edge of triode.
   Fix: weaker VBN/VBP diodes (W = 0.42, L = 8) give 0.16 to 0.2 V across each: 77 to 78 dB (gain_loop,
   a2_gain_db).
9. **Loop gain of -1 at every frequency in the bench.** The bench's copies shared VCM, VIN, VTH and the
   pseudo-resistor gate, so one copy's 1 A injection drove the others. Fix: each copy has its own bench sources.

## jestr_schmitt
10. **Trip delay 72 ns.** Node Y sat near 0.23 V and had to climb 0.6 V to the inverter's switching point at
    about 0.12 mV/ns. Partial fix: a diode on Y bounds its swing: 60 to 66 ns. Second fix: the pair (W/L = 12,
    weak inversion, tail 4 x IBIAS) with equal loads of a PMOS diode in parallel with a cross-coupled PMOS of half
    its width (a symmetric positive feedback: the DC threshold stays at the pair's balance), and a mirror output
    stage that pushes and pulls node Z: 23.5 ns (tt), 30.7 ns (slow_cold), 22.3 ns (fast_hot) in schmitt_levels,
    still over the 20 ns row; open (R7).
11. **An early trip from a deliberate skew.** A 1.46x sink skew in the second stage gave 1.7 ns of apparent delay
    but +5.9 mV of current-dependent threshold error, which is worse for linearity than the delay. Reverted to the
    exact replica ratio.
11a. **A second cross-coupled gain stage made the comparator slower (67 ns at tt).** Cause: far from the
    threshold the weakly driven side of each stage goes to VDD and takes tens of ns to come back. Fix: one
    cross-coupled stage at half the diode width, then a mirror output stage.
11b. **A narrower pair (W/L = 4) took 42 to 54 ns at slow_cold.** Cause: with VIN about 0.7 V and VGS about
    0.67 V the tail node sat at 24 mV, the tail device deep in triode. Fix: W/L = 12 (W = 6, L = 0.5) and the tail
    at 4 x IBIAS.
11c. **The bench's delay at the 0.25 nA slope first read 189 ns.** Cause: the crossing was taken against VTH
    sampled once, while VTH was still settling from the hysteresis current step. Fix: the crossing is taken as
    v(vin) = v(vth).

## Channel
12. **A 10 mV supply step moves the signal by about one quantum** (vdd_step at tt: step_quanta = 1.02, no false
    count, with the first threshold of 187 mV; with the final one of 122 mV: 0.13 to 0.26 quanta and one false
    count at every corner, from the step's transient). Cause: AIN, and with it AOUT, sits at VDD - VSG and follows VDD one to one, while VCM is 0.5 x VDD; A2
    holds GSUM at VCM, so a supply step puts Cc x (dAOUT - dVCM) plus Cf2 x dVCM onto Cf2:
    dGOUT = 26 x dVCM - 25 x dAOUT = 130 mV - 250 mV for 10 mV, more than half of VCM - VTH. Returning the
    detector to VDD (R11) removes only the pixel's share. Fix (not built yet): VCM referred to VDD as AIN is (for
    example VDD minus a replica of the input device's VSG), with VCM - VTH kept a fraction of VDD. Open, listed.

## jestr_bias
13. **VCM 18 mV low after a 1 us supply ramp, relaxing with a 12 us time constant.** Cause: the strings'
    poly-to-substrate capacitance unbalanced the split decoupling (MIM to VDD and to VSS in the string's ratio).
    Fix: trim MIMs to VDD (about 170 fF on VCM, 200 fF on VTH).
14. **Reference 0.473 uA at tt instead of 0.5 uA.** Cause: moderate inversion and body effect lower the beta
    multiplier's voltage across its resistor. Fix: core resistor from 600 to 570 kohm.
15. **VTH's source resistance is about 245 kohm (280 kohm at res high), over the 200 kohm aimed at**, because a
    plain string that stiff would need about 2.2 uA of the 2.5 uA budget. Kept the budget; VTH is decoupled with
    about 9 pF so that the Schmitt trigger's hysteresis current steps it slowly. Open.

## Benches (startup)
16. **settle_us printed 0.** Cause: `>` inside a `.control` `let` is output redirection in ngspice (it wrote a
    file named "0.05"). Fix: `gt`.
17. **The start-up measures found nothing.** Cause: `{param}` expressions are not evaluated inside `.control`.
    Fix: the ramp's parameters are carried as voltages of dummy sources and read there.

## jestr_seq
18. **Yosys left the outputs undriven.** Cause: the asynchronous-set and enable flops were not mapped, and the
    cells had no pin directions. Fix: `dfflegalize` before `dfflibmap`, `read_liberty -lib`, no lpflow cells.
19. **In Verilator RESET was low for the first 50 ns.** Cause: a two-state start with no RST_N edge at t = 0.
    Fix: `--x-initial-edge`.
20. **The sequencer draws 3.9 uA at 10 MHz against 2.0 uA** (7.0 uW; the channel still fits 40 uW). Cause: 33
    flops clocked at 10 MHz, 16 of them the watchdog counter. Fix: clock gates, note 58.
21. **Icarus's `$isunknown` on a concatenation of wires returned true on known outputs.** Fix: XOR-reduce the
    outputs and compare with `=== 1'bx`.
22. **A2 railed during power-on, then a false trip.** RESETBAR is high during power-on, so RST2 was open and A2
    went to a rail (GOUT 1.8 V, GSUM 0.62 V). When RST2 closed at the power-on cycle it pushed AOUT up 76 mV
    through Cc while A1 was in unity gain; A1 had not settled when RST1 opened (AIN 14 mV off), and the channel
    tripped with no input. Fix: RST2's gate is NAND(RESETBAR, NOT RESET), so A2 is held at VCM through power-on.
23. **The quantum grows with the current, about 0.49 fC per nA** (quantum bench and fine_ramp at tt: 2.25 fC at
    0.25 nA, 2.40 at 0.5, 2.53 at 0.75, 2.64 at 1 nA). Cause: the charge that arrives between the moment a quantum
    is complete and ISO's opening is integrated and then discarded by the reset: A2's lag in integration (its loop
    crosses over at 1.4 MHz, about 160 ns), the comparator's delay (about 63 ns), A1's charge still on AIN's own
    capacitance (about 90 ns) and about 150 ns not yet accounted for. Speed alone would need under 20 ns in all.
    A resistor in series with the fine Cf1 unit (tried in a scratch run) gave a phase advance but RST1 then shorted the
    resistor and the capacitor together, and Cf1 discharged with a 400 ns time constant inside a 200 ns reset.
24. **The phase advance in A2** (for 23): a res_high_po RZ (W = 0.35, L = 4600, about 4.6 Mohm) in series with Cf2, with
    one MIM unit CZ across it; RST2 has a second gate from the Cf2/RZ midpoint (GMID) to GOUT, so the reset shorts
    both. The comparator then sees each quantum RZ x Cf2 ahead, which cancels the charge lost to the latency.
    Fine quantum across 0.25 / 0.5 / 0.75 / 1 nA at tt went from 2.25 / 2.40 / 2.53 / 2.64 fC to
    2.05 / 2.09 / 2.10 / 2.17 fC (scratch trip-edge timing). The first RZ (2.4 Mohm) cut the slope by only a quarter:
    res_high_po's end capacitance to substrate (about 40 fF) at GOUT and GMID adds a lag of its own; L = 4600 was
    chosen from the measured ramps. Without CZ the margin fell to 64 deg (2.4 Mohm) and 46 deg (6.6 Mohm), RZ and
    GOUT's capacitance putting a pole near the crossover; CZ carries no current on a steady ramp, so the phase advance stays:
    66 to 71 deg (gain_loop). ENC went from 538 to 670 e (noise, tt), RZ's noise reaching GOUT unamplified.
    RZ was later cut to 2.3 Mohm (L = 2300) with a faster A2 (29, 30).
25. **A constant charge lost at every reset** (quantum bench at tt with the phase advance: fine 2.08 fC and coarse 7.25 fC
    where Cf1 x (VCM - VTH) / 25 gives 1.47 and 5.86). Cause: A1 and A2 are still settling when RST2 opens one
    cycle after RST1: AIN is about 1.2 mV above its operating point when RESET falls (A1's reset-mode tail of about
    150 ns), and A2 is still recharging Cc after A1's reset step. Fix: the sequencer holds RESETBAR low two cycles
    after RESET falls (HOLD_CYCLES = 2; the plan had one): fine 1.87 fC, coarse 6.55 fC at tt. RESETBAR is then low
    for about 650 ns, the plan's bound for the parked charge. Later set back to one cycle (29): the constant
    charge is taken back by the threshold, and a shorter dead time serves the top ramp steps better.
26. **ISO's closing injection is counted** (it closes after RST2 has opened, as R9 requires). ISO at W = 2/4 um
    (N/P) with half-size dummies left about 0.08 fC a reset. Fix: W = 0.84/1.68 um with 0.42/0.84 um dummies; its
    on-resistance at AIN's level stays far below what a reset window needs (fine 1.78 fC at tt).
27. **The quantum centred by the threshold.** The remaining charge per reset (about 0.3 fC fine and 0.6 fC coarse
    at tt, more at slow_cold) does not scale with Cf1, so one threshold cannot put both ranges on nominal. The VTH
    string's ratio (0.411 to 0.441 of VDD, unloaded) was chosen from the quantum bench at tt so that the fine and
    coarse quanta sit about equally far from nominal on either side.
28. **Coarse quantum 15.04% low at fast_hot** (4.486 fC, quantum bench, after 27), with the fine quantum at
    +11.7% at slow_cold: the coarse/fine ratio was 3.46 to 3.52, not 4, because of the constant charge of 25.
    Fix: the three coarse Cf1 units are 10.5 um squares (10% more each), the fine unit stays 10 um.
29. **The top step of each ramp runs high** once the quantum is nominal (fine_ramp and coarse_ramp, all corners:
    the 1 nA fine step's quantum 11 to 18% above the 0.5 nA one, count_error 1.3 to 1.85; the 4 nA coarse step
    7 to 17%). Cause: a quantum now arrives every 1.3 us at the top steps while RESETBAR is low for about 650 ns of
    it, and the loops' transients after each reset (A2's virtual-ground error, 2.3 mV at 1 nA fine, which the reset
    clears and which must build again, times 1 + Cc/Cf2 = 26 at GOUT; the phase advance's own rebuild through CZ) are not
    over before the next crossing. Fix: A2's tail from 2 to 4 uA (A2 draws 4.57 uA, 1.8 uA over the plan's
    3.0 uA; the channel about 31.7 uW of 40), HOLD_CYCLES back to 1, RZ 2.3 Mohm, and the VTH string re-centred
    (0.4486 of VDD unloaded, VCM - VTH about 122 mV at tt): the fine 1 nA step +0.7 to +2.1%, the coarse 4 nA step
    -1.8 to -3.8%, count_error at most 0.85 on both ramps at the three corners (fine_ramp, coarse_ramp).
30. **One phase advance cannot suit both ranges.** RZ 2.6 Mohm gave fine +0.4 to +1.9% but coarse -4.4 to -6.0% at the
    top step (count_error 1.2 at tt); 3.2 Mohm made coarse worse (-7.8% at tt); 2.0 Mohm put fine at +3.75% at tt.
    Cause: without the phase advance the coarse range has less latency than the fine one (A1's larger feedback factor), so
    one time advance cannot cancel both. Fix: 2.3 Mohm as the compromise; a range-dependent phase advance or a faster A1 on
    the fine range would remove it. Open.
31. **A threshold nudged to 0.4503 of VDD** (to bring the slow_cold fine quantum from 1.50 to 1.46 fC) made the
    coarse ramp fail its row (count_error 1.03 at tt) and the 6 nA step worse, since the ramps are measured
    against their own 0.5 nA / 2 nA quantum. Reverted to 0.4486.
32. **Plain ngspice on a signoff deck stopped with BSIM4 "Vsat not positive".** Cause: the kit needs
    `set ngbehavior=hsa` (and signoff's start-up file skips the model check). Fix: the same .spiceinit lines in a
    private run folder, found through SPICE_USERINIT_DIR.

## Quantum mismatch
33. **Quantum mismatch sigma/mean 0.19 on both ranges** (quantum bench, 30 samples at tt). Cause: the TRIP edge finder
    wanted 0.7 VDD, and TRIP was a runt (peak 1.2 to 1.5 V, 4 to 9 ns), so trips were skipped and intervals doubled.
    Fix: every excursion of TRIP above VDD/2 counts (re-armed below VDD/4): sigma/mean 0.069 on both ranges.
34. **0.069 is still over the 5% row.** Fine and coarse samples moved together, so the spread lay in the threshold
    path. Fix: the comparator's pair made longer and wider (W/L 8/1, 8 um2, from 6/0.5) with long diode loads:
    fine 0.040 and coarse 0.035 (`signoff sim signoff/jestr.toml quantum --corner tt --samples 30`, schematic).
    In that run each sample's GOUT just before RST2 opens (against VCM) and GOUT at the TRIP rise (against VTH) give
    each block's share of the threshold's spread (122.7 mV mean):

    | source | sigma | share of the threshold |
    |---|---|---|
    | comparator offset (GOUT at TRIP less VTH) | 3.9 mV | 3.2% |
    | A2 offset with RST2's injection (GOUT's reset level less VCM) | 2.0 mV | 1.6% |
    | VCM and VTH strings | 0.74 mV | 0.6% |
    | threshold in all | 4.5 mV | 3.7% |

    The rest of the fine spread (about 1.5%) is in Cf1, Cc/Cf2 and the latency charge.

## Channel start
35. **A d_cosim channel released from RST_N 1.5 us after the supply never counted.** In the seq_transistor bench the
    d_cosim sequencer held RESETBAR low after its power-on cycle (RST_N at 1.5 us), or counted nothing at all with
    the current starting later, while the kit-cell sequencer beside it counted. The RTL in Icarus with the same
    clock and RST_N timing runs the cycle correctly, so the cause lies in the d_cosim view or the analog start; it
    was not found. With RST_N released at 2 us both views count at tt and slow_cold, so seq_transistor
    releases it there (see also 37).

## Supply step
36. **A 10 mV supply step still gives a false count** (vdd_step at tt: AIN and AOUT follow the step by 9.7 to
    10 mV, VCM by 5.0 mV, VTH by 4.7 mV, and the trip comes 1.25 us after the step starts). dGOUT = 26 dVCM - 25 dAOUT
    = -120 mV against a 122 mV threshold. Two fixes were weighed and not built. A capacitor of Cc (1 - a) / a from
    GSUM to VSS, with VCM = a VDD, cancels the step at every corner (a MIM ratio), but at a = 0.5 it is as large as
    Cc and halves A2's feedback factor, and with it the loop speed that the ramp rows rely on. VCM and VTH taken
    from VDD less a fixed voltage follow the step, but no fixed voltage on this kit's devices holds within the
    quantum's 15% window over temperature (I x R of the reference moves by 30 to 70%). Open.
37. **At ff, 1.9 V, -40 C with the passives high the fine segment of the quantum bench held no reset** (`make crossings`).
    The operating point failed and ngspice fell back to a transient one, with A1's gain node X at 1.86 V and AIN at
    1.34 V. X slews down on the input stage's small current through the compensation, so AIN was still moving when
    the power-on cycle ended at 3.5 us: the pixel, parked at 1.04 V when ISO opened, met AIN at 0.95 V when ISO
    closed and put about 48 fC of the wrong sign onto Cf1. A supply ramp of 1 us in place of the operating point gave
    the same. The channel would recover at the watchdog's cycle, 6.5 ms later. Fix: the quantum bench holds RST_N
    low until 5 us, and the datasheet asks for RST_N low at least 5 us after the supply is up. The other channel
    benches keep 3 us, which is enough at the three locked corners.

## Phase advance per range
38. **The coarse ramp's 4 nA step read 14 counts against 12.68 at tt** (count_error 1.32, its quantum 3.98% under the
    2 nA one), once the faster comparator had cut the latency that the phase advance cancels. Cause: one RZ serves
    both ranges (30), and the coarse range, with A1's larger feedback factor, has less latency to cancel. Fix: RZ in
    two parts, RZB (1.9 Mohm) and RZA (0.4 Mohm), with RZA shorted by a transmission gate on RANGE_Q, so the coarse
    range gets 1.9 Mohm and the fine range 2.3 Mohm. At tt (schematic, `signoff sim signoff/jestr.toml coarse_ramp
    fine_ramp --corner tt`): coarse count_error at most 0.77 (rtd -1.52 to +1.42%), fine at most 0.92. A2's margin
    is 66.6 to 67.4 deg on both ranges at the three corners (gain_loop with coarse = 0 and 1).

## Operating point with the drawn core
39. **Every channel bench stopped at slow_cold once the preamp was simulated from its layout** ("Too many
    iterations without convergence", no data). With gmin at 1e-15 the operating point failed, ngspice fell back
    to a transient one, and d_cosim's event loop repeated that until it gave up. The schematic preamp in the same
    deck converged. Fix: the counting benches (ramps, quantum, three_ways, range_change, seq_transistor) use the
    default gmin, whose pA at AIN are small against their smallest current (0.25 nA). dark and vdd_step, which
    measure the leakage itself, keep 1e-15. They failed the same way at slow_cold, and ran there again once the
    VTH string changed (43), so their operating point at slow_cold stays fragile.

## Reset switches
40. **RST2 held open until RESET widened the quantum's corner spread.** To keep TRIP at full swing, RST2 was moved
    onto a set-dominant latch that closed it on RESET rather than when RESETBAR fell, with a 10 um standard-Vt
    NMOS and ISO interlocked behind it. TRIP then stayed high until RESET (peak 1.0 VDD, 210 to 310 ns), but the
    fine quantum spread from 0.72 fC (fast_hot) to 1.25 fC (slow_cold), against 1.33 to 1.52 fC before
    (quantum, schematic, same comparator and A2). reset_step showed why: GOUT moved in the counting direction by
    5 to 24% of the threshold when ISO closed (restore_pct), and RST2's own step was +1.7 to +5.8% (pedestal_pct),
    both greatest at fast_hot. The drawn version of that block met its pedestal row only through its wiring
    couplings. Reverted to the earlier switches (RST2 closed while RESETBAR is low or RESET is high); their
    pedestal is -0.7 to -7.8% of the threshold, and TRIP is again a short pulse (3 to 5 ns, peak 0.89 to 0.97
    VDD with the present comparator). The drawn switches were withdrawn with the schematic they matched.
    RST2's on-resistance is now judged at GOUT's reset level, VCM +-30 mV: 18.8 kohm at slow_cold.

## Drawn core in the channel
41. **The drawn preamp put the fine quantum 25% over nominal** (1.65 fC at tt with the extracted preamp, 1.32 fC with
    its schematic). Cause: about 20 fF of wiring in parallel with Cf1, and 226 fF on AIN (the T-switch nets, tied to
    AIN on the fine range, ran in long VSS-shielded tracks), whose share of the charge in flight is lost at every
    reset. Fix: the T-switches beside their units, no shields between tracks at the same voltage (AIN's node on
    the fine range down to 113 fF), and Cf1 units of 8.8 um (fine) and 10.34 um (coarse) for the wiring that
    remains. The smaller fine unit slowed A1 on the fine range, and the fine ramp's 1 nA step ran 6.4% over the
    0.5 nA one (tt, count_error 0.99). Fix: RZA from 0.4 to 1.3 Mohm (fine phase advance 3.2 Mohm): the fine
    ramp's interval errors are -4.5 to +3.9% and its count errors at most 0.88 at the three corners, with A2's
    margin 65.2 to 67.4 deg (fine_ramp, gain_loop; extracted preamp and comparator, schematic switches).
42. **The drawn comparator is slower than its schematic** (trip_delay 28.2 ns at slow_cold against 13.8 ns; own
    row 20 ns). Cause: 18 to 19 fF of wiring on each of the pair's output nodes, against the 2 fF estimated,
    from the channel tracks between the pair, the loads and the output mirrors. Shorter tracks gained about 1 ns.
    At slow_cold in the channel TRIP then peaks at only 0.68 to 0.87 VDD (own row trip_peak 0.9). Open: a compact
    core wired locally in metal 1 is the next step.

## Quantum mismatch with the drawn core
43. **Fine sigma/mean 0.072 and coarse 0.055 with the drawn preamp and comparator** (quantum, 24 of 30 samples at tt;
    the other six were lost to a sequencer library rebuilt during the run). The comparator's share had grown to
    6.5 mV (GOUT at TRIP less VTH), and on the fine range a further 4.8% did not follow the threshold at all.
    Fix: VCM - VTH raised from 121 to 155 mV at tt (VTH string 0.4286 VDD unloaded) with Cc from 25 to 32 units,
    so that the quantum stays put and every offset is a smaller share of it: fine 0.060 and coarse 0.040
    (`signoff sim signoff/jestr.toml quantum --corner tt --samples 30`, extracted preamp and comparator). A2's
    margin stays at 66.7 to 69.3 deg, and the ramps are met at the three corners, but their interval errors grew
    (fine 1 nA step up to +9%, coarse 4 nA up to +7%), since A2 is slower at the smaller feedback factor. The fine
    range's remaining 5.3%, which does not follow the threshold, is open: its source has not been found.
44. **The range_change bench missed its row at tt after 43** (count_error 1.36 on a coarse stretch; its 1.5 nA fine
    stretch read 1.65 fC against 1.27 fC at 0.5 nA), since A2 with Cc of 32 units lags more and the quantum grows
    with current. More phase advance made it worse: RZA 2.9 and RZB 2.7 Mohm put the fine ramp's 1 nA step 26%
    over the 0.5 nA one (count_error 2.5 at tt), because the phase advance no longer rebuilt through CZ between
    resets at the higher rates. Reverted to RZA 1.3 and RZB 1.9 Mohm; range_change is listed.
45. **The fine range's spread that does not follow the threshold lies in the reset switches** (third attempt at
    quantum_fine_mismatch). reset_step was run with 12 mismatch samples at tt (preamp and comparator extracted), and
    each sample was rerun with the mismatch of one block or one device set to zero (the kit's mismatch term is
    divided by the instance's mult, so a large mult removes it and leaves the device as drawn). GOUT's restore step
    has sigma 3.7% of VCM - VTH in the first cycle. In samples 6 and 10 (-11.2% and +2.5%) it returns to within 0.3
    points of its nominal -4.9% with the switches' mismatch off, while A1, A2 and the bias move it by at most 0.3
    points. Two parts were found:

    | part | share of sigma | cause |
    |---|---|---|
    | ISO and its AIN-side dummies | about 3% | each device that switches on AIN while RST2 is open adds about 0.04 fC of charge spread |
    | RST1 | about 2% | RST2 opens 100 ns after RST1, before A1 has settled RST1's injection |

    The charge spread of a switch does not shrink with its size here, because the kit's continuous models scale the
    threshold spread of short, narrow devices by up to 4 times over the area law (0.42/0.15: about 83 mV by the
    model's formula), so
    Cox x W x L x sigma(Vt) stays near 0.04 fC from 0.42/0.15 to 1/0.5. Changes tried, none kept:
    - ISO as a 0.84/0.15 NMOS alone: restore sigma 3.2%, but ISO's on-resistance is 691 kohm at fast_hot (row 100).
    - ISO at 0.42/0.15 (NMOS and PMOS) with no dummies: sigma 2.7% (ISO 1.5%, RST1 2.0%), but 254 kohm at slow_cold.
    - ISO at 0.84/0.15 NMOS and 0.42/0.15 PMOS with no dummies: sigma 2.9%, and the quantum moves 39%.
    - RESETBAR held 300 ns after RESET (HOLD_CYCLES 3): RST1's share is gone (sigma 1.8% with 400 ns), but the
      longer dead time put the fine ramp's count error at 2.44 (rtd error up to +17%) and the fine quantum at
      1.11 fC at tt (`signoff sim signoff/jestr.toml fine_ramp quantum --corner tt`).
    - The comparator's static offset (schmitt_levels, 12 samples, schematic) is 4.4 mV, from the output mirror
      MPO/MPN, the NMOS mirror MN1/MN2, the cross-coupled loads MXA/MXB and the pair in that order. All four at 4
      times the area give 3.1 mV, but the delay at slow_cold grows from 13.8 to 23.7 ns on the schematic.

    quantum_fine_mismatch stays listed at 0.060. Meeting it needs the switch charge cancelled by something that has
    no threshold spread, or RST1 settled before RST2 opens without a longer dead time (a faster A1 while ISO is open).

## Drawn switches
Figures in this section are from the extracted jestr_switches (`signoff sim signoff/jestr_switches.toml BENCH`),
with A2, its bias and comparator as schematics where a bench needs them.

46. **RST2 drawn in 1 um fingers read 52 kohm at slow_cold** (ron_drawn, against 18.8 kohm on the schematic and a row
    of 22 kohm). Cause: a 1 um nfet_01v8 has a higher threshold than the 6 um device of the schematic, and at
    slow_cold RST2's NMOS conducts with only about 0.1 V of overdrive (two 3 um fingers gave 13.3 kohm, one 6 um
    finger 8.6 kohm, NMOS alone). Fix: every device of RST2's group is drawn as the single finger of the schematic,
    its NMOS and PMOS side by side with all gates on the lower tracks: 18.8 kohm.
47. **GSUM to GOUT wiring of 3.3 fF in the first drawing**, in parallel with Cf2 (one 5 um unit), so about 6% on the
    quantum. Cause: m1 over the contacts of RST2's interleaved fingers and bars of the two nets side by side.
    Fix: the analog nets' contacts carry li only, joined by one m1 bar a net, and RST2's GOUT bar runs where only
    RST2 itself of the GSUM devices reaches: 0.86 fF, most of it RST2's own contacts.
48. **Charge from the drivers on PIX and AIN.** With the RESETBAR chain beside PIX, PIX saw 0.24 fF to A4 and 0.09
    fF to A3, so ISO's closing put about 0.27 fC on the pixel, and RESETBAR over the row gave AIN 0.03 fF. Both are
    counted, since they arrive when ISO closes after RST1 has opened. Fix: a VSS strap and 1 um between the chain
    and PIX, the chain's phases alternating towards PIX (A1 nearest), RESETBAR kept beside the chain and the NAND,
    and RB1 taken across the row instead, since it moves only while ISO is open. PIX sees 0.071 fF to the rising
    phases and 0.079 fF to the falling ones, AIN under 0.001 fF to RESETBAR.
49. **RST2's step follows the wiring on C2 and C2B.** The interleaved drawing gave -6.5% of VCM - VTH at fast_hot
    (rst2_step_drawn) against -4.4% for the schematic without wire loads; leaving out C2's wiring alone gave 0%.
    Cause: C2 carried more wiring than C2B, which slows its fall against C2B's rise. Fix: with RST2 on the lower
    tracks the PMOS rows carry neither phase: -0.8% (tt), +0.2% (slow_cold), -3.8% (fast_hot).
50. **A Magic error in the layout script left the previous GDS in place**, and `make layout` went on with it.
    Fix: the script deletes its GDS first, so an error leaves none and make stops.
51. **RB1 carried more than twice R1's wiring in the first drawing** (extracted: RB1 7.0, C2 5.5, C2B 4.5, A3 4.2,
    A4 3.5, R1 2.7 fF, against 2 fF estimated), mostly the drivers' poly across the channel and, for RB1, its way over
    the rail to the NAND. In the channel, reset_step at fast_hot gave restore_pct -20.6 to -25.3% against -12.4 to
    -18.2% with the schematic, the fine quantum at tt was 1.339 fC against 1.255 fC, and the fine mismatch 0.070
    against 0.061 (30 samples). Fix: the NAND has its own RESET inverter beside it (MNR3 and MPR3, output RB2), and
    RESET rather than RB1 takes the m3 way over the rail, so RB1 carries RST1's group and the second driver alone
    (3.6 fF of wiring against R1's 2.8 fF). RB1 now reaches half VDD 0.68 ns after RESET at fast_hot (0.73 ns
    before, 0.65 ns on the schematic). The results with the drawn switches in the channel are below.

    | corner | restore_pct before | restore_pct after | pedestal_pct before | pedestal_pct after |
    |---|---|---|---|---|
    | tt | -12.3 to -11.0 | -4.5 to +3.5 | -0.44 to -0.42 | -0.38 to -0.36 |
    | slow_cold | -13.1 to -8.6 | -10.3 to +6.1 | +0.20 to +0.22 | +0.28 to +0.30 |
    | fast_hot | -25.3 to -20.6 | -17.5 to -4.2 | -2.65 to -2.60 | -2.60 to -2.56 |

    At tt the fine quantum is 1.256 fC, the coarse 5.346 fC, and the fine mismatch 0.051 (30 samples, coarse
    0.038). The gain comes from the sign of RST1's residue more than from its size. 100 ns after RESET falls, AIN is
    0.14 mV below its final level at fast_hot (0.01 mV above in the first drawing, 0.05 mV below on the schematic),
    which offsets part of the rise that ISO's closing leaves on AIN. The pedestal at fast_hot is still missed. It does not
    follow C2's extra wiring (its 0.64 fF more to VDD than C2B's moves it by 0.03 points) but C2's and C2B's
    couplings into GSUM, so RST2's phases were left as drawn.

## Compact comparator
52. **Trip delay 26.6 ns at slow_cold as drawn (42).** Cause: the channel tracks between the pair, the loads and
    the output mirrors. Fix: a compact core of two rows. The N row holds the pair (ABBA in one diffusion, with end
    dummies), the output mirror MN2 and MN1 in one diffusion and the two inverters on TRIP, with M0 and MT's nine
    fingers in one diffusion under the pair. The P row above holds MPO, MPN, the cross-coupled loads and the diode
    loads (ABBA). YA and YB have one m2 track each (15 and 12 um) in the gap between the rows, Z and N1 cross the
    gap as straight m1 stripes, and only the ports reach the channels of the rest of the block. Wiring in the
    extracted netlist is now 5.2 fF on YA and 5.3 fF on YB (15.7 and 17.8 before), 1.6 fF on Z (8.8), 2.4 fF on N1
    (7.7), 7.5 fF on TAIL (27.9) and 1.0 fF on TRIP (11.5). trip_delay_drawn is 15.9 ns at slow_cold, 7.4 ns at tt
    and 2.7 ns at fast_hot, against 12.4, 5.8 and 2.8 ns on the schematic (`signoff run signoff/jestr_schmitt.toml`).
    Four things failed on the way. MT drawn as six fingers of W = 1.5 beside M0's one finger of W = 1 raised the
    comparator's current from 2.30 to 2.59 uA at slow_cold, over its 2.5 uA budget, so M0 and MT are ten fingers of
    W = 1 in one diffusion. Dummies with source and drain on TAIL and the gate on VSS were kept by LVS as extra
    devices, so their gates are on TAIL too. Z is the node that counts most for the delay: in scratch runs of the
    extracted netlist at slow_cold, removing Z's wiring (1.7 fF then) saved 2.0 ns, against 1.9 ns for the 10.4 fF
    on YA and YB together, so the output inverter sits beside Z with MN9 raised into the gap. And TRIP's own wiring
    held its peak in the channel down: with its 15 fF (in a version with TRIP on a track) removed, the quantum bench's
    TRIP peaked at 1.0 VDD at slow_cold instead of 0.76 to 0.91. The TRIPB inverter therefore sits in the core, TRIP
    has no track, and its port is a pad beside MN9. In the channel at slow_cold TRIP now peaks at 0.92 to 0.99 VDD
    (0.60 to 1.0 before), and the faster comparator leaves less charge in flight at each reset: the fine quantum is
    1.232 fC at tt, 1.189 at fast_hot and 1.413 at slow_cold, against 1.267, 1.265 and 1.424 with the comparator of
    42 (`signoff sim signoff/jestr.toml quantum --corner C --samples 0`, both layouts). Over 30 mismatch samples at
    tt the fine quantum's sigma/mean is 0.055 (0.060 before) and the coarse one's 0.037 (0.040), and TRIP peaks at
    0.952 VDD or more in every sample (`signoff sim signoff/jestr.toml quantum --corner tt`). The same samples at
    slow_cold still give some low peaks (43 of 295 under 0.9 VDD, the lowest 0.786).
53. **The ramps miss with the compact comparator.** fine_ramp's count_error is 1.01 at tt, 1.30 at slow_cold and
    1.46 at fast_hot (row 1; 0.83, 0.62 and 0.84 with the comparator of 42), coarse_ramp's 1.011 at fast_hot
    (0.80). Cause: the top step's interval still runs 7 to 8.5% over the quantum (29, 43), so its count depends on
    where the window falls, and the compact comparator moved both the reset times and the quantum. At slow_cold the
    1 nA step now reads 10 counts where 11.3 are expected (11 before, with 8.7% interval error). Part of the
    quantum's move came from the old layout itself: its 9.9 fF between TAIL and TRH kicked the pair at every trip,
    and that capacitor added to the new extracted netlist restores the fine quantum at fast_hot from 1.189 to
    1.251 fC (1.265 with the old layout; scratch run of the quantum bench). Open: the lasting fix is a smaller
    top-step error (A2's lag, 29 and 44); the threshold's centring (27) was made on the old quantum.
    (`signoff sim signoff/jestr.toml fine_ramp coarse_ramp --corner C`, both layouts.)
54. **RZA retuned for the fully drawn core.** With the switches drawn as well, fine_ramp read 1.07 (tt) and 1.53
    (fast_hot) at RZA 1.3 Mohm. RZA of 0.4, 0.6, 0.9, 1.8 and 2.3 Mohm gave a worst count_error of 1.18, 1.95, 1.16,
    1.73 and 1.59; the top step's interval error stays at +7.7 to +11.5% whatever RZA is, so the count follows where
    the window falls. RZA is 0.9 Mohm (fine range 2.8 Mohm): fine_ramp 0.84 tt, 0.82 slow_cold, 1.16 fast_hot;
    fine quantum 1.262 fC at tt with mismatch sigma/mean 0.044 and coarse 0.030 (30 samples); A2's margin 67.6 deg
    (`signoff sim signoff/jestr.toml fine_ramp quantum gain_loop --corner C`, preamp, comparator and switches
    extracted). fine_ramp stays listed.

## A2's settling at the top rate
55. **fine_ramp missed at fast_hot after 54** (count_error 1.16; the 1 nA step's interval 8.6% over the 0.5 nA
    quantum at fast_hot, 8.8% at tt, 7.8% at slow_cold, and the 0.25 nA step's 6% under it). Cause: A2 had not
    settled when the trip came. In the fast_hot run, GOUT fell 38 times as fast as AOUT rose over the last 300 ns
    before each trip at 1 nA, against Cc / Cf2 = 31 at 0.5 nA, so GOUT still lagged by an amount that grew with the
    rate. A2's loop in integration crossed unity gain at 0.79 MHz (gain_loop at fast_hot), and RZ || CZ in its
    feedback adds a pole-zero pair near RZ (Cf2 + CZ), about 300 ns, whose slow tail the phase advance cannot cancel.
    Scratch runs of the fast_hot fine_ramp with one change each (top step's interval error; 8.6% before):
    - A1's bias x1.5 and x2: +6.2% and +4.6%, with the fine quantum 7% and 10% lower;
    - A2's bias x1.5 and x2: +4.5% and +3.0%; x2 would take the channel over 40 uW;
    - CZ a 3 um square: +6.8%, but with A2's bias x1.5 it left A2 51 deg of margin at slow_cold (row: 55);
    - one synchroniser stage less in the sequencer, so 100 ns less with RESETBAR low: +8.1%;
    - RZ shorted: +14.9%.
    Fix: IB_GAIN 0.75 uA (A2 7.1 uA), CZ a 4 um square, RZA 1.3 Mohm (fine range 3.2 Mohm), and the VTH string
    at 0.4243 of VDD (0.4286 before), because the fine quantum at 0.5 nA fell by the lag that it no longer carries
    (1.153 fC at tt before the string moved). With preamp, comparator and switches extracted (`signoff sim
    signoff/jestr.toml BENCH --corner C --samples 0`):

    | row | tt | slow_cold | fast_hot |
    |---|---|---|---|
    | fine_ramp count_error | 0.36 | 0.60 | 0.48 |
    | fine_ramp interval error of the steps | -1.4 to -0.2% | -2.1 to +3.3% | -4.4 to +1.3% |
    | coarse_ramp count_error | 0.16 | 0.58 | 0.84 |
    | coarse 6 nA step count_error (stretch) | 1.23 | 0.73 | 1.94 |
    | quantum fine, coarse | 1.205, 5.271 fC | 1.378, 5.749 fC | 1.188, 5.066 fC |
    | gain_pm, gain_pm_coarse | 58.9, 61.2 deg | 59.2, 59.5 deg | 59.0, 62.5 deg |
    | range_change count_error | 0.77 | 0.78 | 0.84 |

    The channel draws 36.8 uW at tt (power bench, 32.7 uW before). The fine range's ENC rose from 631 to 691 e rms
    at tt (noise bench in CI, row 800); the changes above are the only ones between the two CI runs, and which
    of them adds the noise was not run apart.

## Kit-cell sequencer bench
56. **seq_transistor counted one PULSE more with the kit cells at fast_hot after 55** (4 against 3). Two causes,
    both in the bench. The window ended 0.6 us after the segment; the d_cosim channel's last trip came 0.46 us
    after the current stopped and its PULSE 0.73 us after, so it fell outside, while the kit-cell channel's came
    100 ns earlier. The kit-cell channel runs 70 to 80 ns ahead from the first quantum after RST_N on (GOUT 19 mV
    lower at 3.0 us), since its drivers leave a different residue at the power-on cycle's end. And with steps of up
    to 10 ns, one step went over a TRIP pulse that the solution never showed (TRIP at 0.06 V on both sides of it)
    and the kit-cell latch was set inside it, 8 ns early; with 1 ns steps TRIP reaches 1.67 V and the latch sets
    there (scratch runs of the bench to 3.6 us at fast_hot). Fix: steps of 1 ns at most, the run to 7.2 us and the
    window to 1.2 us after the segment. Both channels then count 4 at fast_hot and 3 at slow_cold (`signoff sim
    signoff/jestr.toml seq_transistor --corner C`); the slow_cold run takes about 15 minutes (12 before).

## TRIP at the lowest current
57. **TRIP peaks at 0.783 VDD on the fine ramp's 0.25 nA step at slow_cold** (3 trips; 0.98 VDD or more on every
    other step and at tt and fast_hot; fine_ramp waveforms of `.ci/run` on fa8bea4). The row trip_peak holds
    0.9 VDD in the quantum bench, whose currents are 0.5 nA and 2 nA. Cause: at the slowest slope the comparator has
    the least overdrive when RST2 ends the pulse. Each of these trips gave its PULSE through d_cosim; the kit-cell
    latch is not run at 0.25 nA. Open, listed in signoff/pending.

## Sequencer clock power
58. **The sequencer drew 4.17 uA at 10 MHz against 2.0 uA** (note 20; its kit-cell netlist alone at tt, no trip,
    24 cycles averaged, in a scratch deck). Cause: all 36 flops saw every clock edge, and each flop's clock costs
    0.09 to 0.10 uA at 10 MHz whether its data moves or not (dfrtp_1 0.092, dfstp_1 0.097, dfxtp_1 0.094 uA; an
    idle dlclkp_1 gate 0.082 uA; ten cells each in a scratch deck). Fix: two of the kit's clock gates (dlclkp_1).
    The watchdog's low three bits count at every edge, and its upper 13 bits are clocked only on their carry and at
    a cycle's start, so the count and the period (WD_CYCLES + 3 cycles from start to start) are those of one
    counter. The registers that hold through idle (the state, RESET, RESETBAR's hold, PULSE, the counted flag, the
    reset and TRIP synchronisers) take a second gated clock, which runs in reset, during a cycle and at the edge
    that starts one. Nine flops and the two gates now see every edge. The watchdog's gate alone gave 3.27 uA, and
    both give 1.82 uA. The channel's idle power fell from 36.83 to 32.58 uW (`signoff sim signoff/jestr.toml power
    --corner tt`). The outputs equal those of the previous RTL in a lockstep run of random trips, RANGE changes and
    RST_N pulses (about 7 million comparisons each at WD_CYCLES 64, 100 and 37, in Icarus and Verilator, and in
    Icarus on the Yosys netlist with the kit's cell models). seq_transistor still counts 3 at slow_cold and 4 at
    fast_hot. The routed sequencer (seq_flow) has 17 clock-tree buffers that the power bench's Yosys netlist does
    not, so a drawn sequencer would draw somewhat more than the bench shows.

## Real-number model
The figures below are from the model bench (`signoff sim signoff/jestr.toml model --corner C --samples 0`), the
transistor quanta from the same command's fine ramp with the preamp, the comparator and the switches extracted.

59. **The model's quantum 3% over the transistors' at tt, and its first trip 0.62 us late**, with one reset level
    taken 1 us after a reset that followed a quantum (1.241 against 1.205 fC). Cause of the late start: the
    power-on reset is long, A1 settles fully in it, and GOUT starts 59 mV lower after it than after a cycle's
    200 ns reset (0.894 against 0.953 V at tt). Fix: the level after power-on is a parameter of its own (v_rest,
    from the gain deck), taken after any reset of 1 us or more.
60. **A reset level that grows with the charge on Cf1 did not carry over to periodic resets.** After rested resets
    of 0.6, 1.2 and 1.8 fC, GOUT settled at 0.931, 0.953 and 0.975 V (tt), and a model with that slope reproduced
    each single reset within 2 mV, but in the channel's steady cycle its GOUT ran 10 to 15 mV high, and its quantum
    rose 2.7% from 0.5 to 1 nA against the transistors' -0.6%. Cause: A1 is not first order. AOUT's slope after a
    current step still creeps 2 us later (1789 V/s at 0.4 us, 2756 V/s at 2.0 us), and GOUT's slope overshoots in
    the first microsecond, so a first-order A1 with a lead in A2 is right on a steady ramp but not in the first
    microsecond after ISO closes on the waiting charge. Fix: the reset deck runs the front through periodic resets
    at a quantum's rate, and the model's own GOUT under the same cycles is set against it, as a level and one
    exponential (tail, tau_tail); the gain deck's fit starts 1.2 us after the step (0.6 us gave a charge gain 1.7%
    high).
61. **A reset deck of fixed period missed by the charge that its period left on Cf1.** With a 2.4 us cycle the
    slow_cold quantum came 3.0% low (1.337 against 1.379 fC; its quantum takes 2.76 us), and with the cycle 40%
    longer than a quantum the tt quantum came 5.8% high (1.276 against 1.205 fC): each reset finds the charge that
    the cycle let build, and A1's unfinished reset grows with it. Fix: every cycle of the reset deck ends a
    comparator delay after GOUT reaches the threshold, its period repeated until it holds within 10 ns, and the fit
    is pinned at that crossing. The model's fine quantum is then 1.209, 1.375 and 1.183 fC against the
    transistors' 1.205, 1.379 and 1.187 fC at tt, slow_cold and fast_hot, and model_agreement is 1, 1 and 0 counts.
    The two misses of one count fall at the 0.75 nA to 1 nA boundary, where a reset lies within a few ns of the
    window's edge.
62. **The comparator deck's VTH moved 57 mV** when VIN stayed under the threshold for microseconds: TRIP held high
    draws the hysteresis current into VTH, whose source resistance is about 245 kohm (note 15). Fix: each fall ends
    0.01 VDD under VTH, rises back in 20 ns as RST2 restores GOUT, and the next waits until VTH has recovered; VTH
    then stays within 0.3 mV of its quiet level at every trip.

## Sequencer bench
63. **A trip in flight at a watchdog cycle's start gave no PULSE** (seq_bench, watchdog_trip_in_flight: TRIP 3 and
    8 ns after the starting edge, GOUT having crossed 10.6 and 5.6 ns before RESETBAR fell). Cause: the latch, set
    after the starting edge, reached the synchronised latch only at the edge into the release state, which the
    RESET states' counting no longer sees, and the clearing edge cleared it; the cycle's RST1 had discarded the
    quantum. Fix: the release state gives the PULSE of a trip that the cycle has not counted, and the clearing edge
    waits one cycle for it (PULSE is on the gated clock, which stops in idle, so a PULSE raised at the clearing
    edge stayed high until the next cycle). The PULSE then comes after RESET has fallen, inside the cycle, and
    seq_bench's one_pulse_per_reset takes the cycle up to RESETBAR's rise.

## CI
64. **The first fresh-clone CI of the model and sequencer bench failed 17 unit tests** (FileNotFoundError on
    tests/cases/seq_bench_known.log and its siblings). Cause: .gitignore drops *.log, so the bench runner's test
    logs never reached the repository. Fix: the test inputs are .txt files.
65. **CI took 42.6 minutes on 8 cores once the model bench, seq_flow and the cf0 fault were added** (`.ci/run` on a
    fresh clone of 6ee83f2; signoff/jestr.toml's spec 2250 s). Cause: signoff takes rows in order, so
    seq_transistor, an own row after every locked row, started 17.6 minutes in and ran 20 minutes at slow_cold with
    two channels at a 1 ns step, while the other seven cores had nothing left; the four configurations then ran
    one after another. Fix: seq_transistor has a configuration of its own, signoff/jestr_kit_cells.toml, which
    `make signoff` runs beside signoff/jestr.toml from the start, after the three block configurations (whose
    faults copy the project); the unit tests run beside the sign-off. CI then took 27.5 minutes on 7eb6402.
    A shorter seq_transistor segment is not built.

## Sequencer clock tree
66. **The channel drew 60.6 uW at tt once the power bench simulated the sequencer as the stock flow routes it**
    (limit 40; the sequencer alone 16.9 uA). The bench had simulated the Yosys netlist from before clock-tree
    synthesis on the kit's plain cell netlists, which carry no junction areas, and gave 32.5 uW. With the flow's
    final netlist (138 cells), each routed net's capacitance from its SPEF, and every kit cell extracted from the
    kit's layout, it gave 60.6 uW (`signoff sim signoff/jestr.toml power --corner tt` in a copy whose bench limit
    was raised to 120 minutes, since the run took 50). Cause: the flow's clock-tree synthesis built a tree of
    clkbuf_16 for the free-running CLK's nine flops and two clock gates, with three delay buffers to balance the
    gated clocks and a dummy load, ten clkbuf_16 switching at 10 MHz, and four more on the watchdog's gated clock,
    which runs at an eighth of that. Fix: CTS_ARGS in flow/config.mk. CLK gets no tree and drives its eleven sinks
    from its pin; the two gated clocks get trees of clkbuf_1, with no insertion delay and no dummy load. The slack
    stays at 0.974 ns (setup) and 0.174 ns (hold) over the slow and fast corners with no routing violation
    (seq_flow). The channel then draws 38.3 uW at tt, 36.7 uW from VDD and 1.6 uW that CLK, RST_N and RANGE draw
    from their drivers, and the sequencer 4.13 uA (same command, in the project). The power bench takes 16 minutes.

## Coarse quantum against current at the cold fast crossing
67. **The coarse ramp after a 10 us power-on hold missed by 1.15 counts at ff, 1.9 V, -40 C with the passives low**
    (4 nA step, 12 counts against 13.15; `signoff sim signoff/jestr_fast_cold.toml coarse_ramp_hold --corner
    fast_cold`). The ramp bench itself, whose RST_N rises at 3 us, gave 0.714 there, since a step fails only for
    some start phases. Cause: the coarse quantum rose with the current. The interval error of the 1, 2, 3 and
    4 nA steps against the 2 nA quantum was -2.66, -0.10, +2.40 and +2.81% (coarse_ramp_hold), against -1.82,
    +0.08, +1.85 and +0.74% at tt (coarse_ramp). A 4 nA step whose quantum is more than about 1% above the
    reference can count 12 where the charge is 13.15 quanta. At this crossing A2's phase advance on the coarse
    range leads GOUT by 3.9 ns where it leads by 22.7 ns at fast_hot, while A1 lags by 150 ns against 133 ns (the
    model's gain deck, coarse, 2 nA). Attempts, each with the fine range's RZ kept at 3.2 Mohm (`signoff sim
    BENCH coarse_ramp` at the four corners):
    - RZB 2.3 Mohm: the 4 nA step's interval error fell to -1.03% at this crossing but to -2.00% at fast_hot, which
      then missed by 1.195 counts, and to -4.08% at tt;
    - RZB 2.7 Mohm: -5.5 to -8.0% at 4 nA at every corner, and a miss of 1.21 counts at slow_cold.
    The phase advance over-cancels at 4 nA, where the charge parked through a reset is 40% of a quantum, much
    faster than it cancels the rise from 1 to 3 nA. Fix: RZB 2.1 Mohm and RZA 1.1 Mohm. The hold bench then
    misses by at most 0.684 counts at this crossing (interval errors -2.22, +0.08, +2.12, +0.97%), and the ramp
    bench by 0.955 here, 0.761 at tt, 0.635 at slow_cold and 0.816 at fast_hot. A2's margin on the coarse range
    is 59.3 to 61.7 deg (gain_loop). The rise from 1 to 3 nA is still 3 to 4% at every corner, so the 3 nA step
    here keeps little margin. At the twelve crossings where the passives follow the transistors (`make
    crossings`) every coarse step is within 0.955 counts. Every fine step is within 0.935 except the 1 nA step at
    ff, 1.7 V, -40 C with the passives low, which misses by 1.046 (interval error +3.47%); the design with RZB at
    1.9 Mohm gave the same there, and it is listed in signoff/pending.

## CI after the coarse phase advance
68. **The model's fine reset deck lost its threshold crossing at slow_cold after 67** (model_agreement gave no value:
    no fall of GOUT through 0.6965 V in the deck's last cycle; CI on 5568c40). Cause: at the period that the search
    settles on, GOUT reaches the threshold one comparator delay (18 ns at slow_cold) before the next cycle, 1.2 mV
    of GOUT's slope, while GOUT's lowest level moves by 2 mV from cycle to cycle of the deck (0.6944 to 0.6966 V).
    The search went 2.84, 2.79, 2.76 us and the last cycle at 2.76 us stayed 0.1 mV above the threshold. Fix: a
    cycle that misses the threshold marks its period as too short and adds 10 ns, and a period that settles at or
    below one that missed has bracketed the settled one. model_agreement is then 1 count at slow_cold (`signoff sim
    signoff/jestr.toml model --corner slow_cold`, preamp, comparator and switches extracted).
69. **range_change missed by 1.48 counts at tt after 67** (CI on 5568c40; 0.77 before). Cause: the measurement. A
    trip 0.18 us before RST_N's fall had its PULSE cleared by RST_N, and RST_N's fall ended the reset in progress,
    so RESETBAR rose 2 ns after RST_N fell. The measurement took that rise as the end of the cycle that follows
    RST_N, and counted the last stretch from there, 1.0 us before the power-on cycle ended at 48.33 us; with the
    earlier RZ the trips fell at another phase. Fix: the stretch after RST_N starts at the first RESETBAR rise
    after RST_N's rise, and the stretch that ends at RST_N's fall counts the charge up to a trip-to-PULSE latency
    before the fall, since RST_N clears a PULSE still in flight. A unit case with a trip 100 ns before RST_N's fall
    fails the earlier measurement and passes this one. On the waveforms of that CI run range_change is 0.754 (tt),
    0.701 (slow_cold) and 0.737 (fast_hot), and 0.496 at tt on the waveform from before 67.
70. **seq_transistor ran out of its 30 minutes at slow_cold in the same CI run**, and signoff/jestr.toml took 38 of
    its 44 minutes. Cause: signoff/jestr_fast_cold.toml ran on two more cores beside signoff/jestr.toml on eight
    and signoff/jestr_kit_cells.toml on two, twelve ngspice runs on eight cores; and the power bench, which starts
    about 20 minutes in, ran 17 minutes over 64 clock cycles. Fix: `make signoff` runs signoff/jestr_fast_cold.toml
    after signoff/jestr_kit_cells.toml in one stream beside signoff/jestr.toml, and the power bench averages over
    32 cycles, four periods of the watchdog's low bits, from 3.2 to 6.4 us. It then gives 38.26 uW and 4.12 uA at
    tt against 38.27 uW and 4.13 uA over 64 cycles, in 12.5 minutes (`signoff sim signoff/jestr.toml power
    --corner tt`).
