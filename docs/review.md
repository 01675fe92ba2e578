# Review table

The findings R1 to R14 of the plan's design review, each with the run or test that shows it and its result.
Figures are from schematic netlists (the leaves as xschem netlists them, with estimated wire loads); none is from
an extracted layout yet. "signoff run" is the CI run (`make test`); "signoff sim" a single bench at one corner.
The second review's cases are in doc/design_review.rst.

| finding | shown by | result |
|---|---|---|
| R1 A1 headroom: follower order | The DC-level table in xschem/jestr_preamp.sch (a run at slow_cold and fast_hot); preamp_loop prints vds_min_mv (smallest voltage across a whole current source) and headroom_mv (smallest VDS - Vdsat of the sources' output devices) at every corner; own row preamp_headroom (vds_min_mv >= 150) | PMOS follower then NMOS follower. vds_min_mv 349 / 304 / 292 mV (tt / slow_cold / fast_hot), row met in signoff run. headroom_mv 202 / 79 / 220 mV: the slow_cold device margin is under 150 mV (the composite sinks' lower halves sit at the edge of saturation by design) |
| R2 one device type cannot switch AIN | switch_ron bench (own rows iso_ron, rst1_ron, rst2_ron on the on-resistance at each switch's own node level), all three corners | Transmission gates with half-size dummies everywhere. See the README table: ISO (at most 29 kohm) and RST1 (at most 25 kohm) met; RST2 81 kohm at slow_cold against 22 kohm (PMOS off at 0.85 V with 1.7 V), open. Over the 0.5..1.4 V sweep the slow_cold worst lies in 1.0..1.1 V, where neither device conducts (ISO 209, RST1 438 kohm) |
| R3 hysteresis current moves VCM | quantum bench, vcm_step_mv; own row vcm_quiet (<= 1 mV) | VCM has its own string; the hysteresis current goes to VTH only. vcm_step_mv 0.08 to 0.11 mV at the three corners: met |
| R4 leakage against the signal | dark bench: signed leak_pa at every corner; own row dark_leak_direction (>= 0 at tt and fast_hot); the watchdog in tests/test_seq.py (watchdog_cycle, watchdog_no_pulse) | A long off nfet_01v8 drain on AIN sets the counting direction: leak_pa +0.125 pA at tt, +1.47 pA at fast_hot, -0.04 pA at slow_cold, rate_khz from its magnitude. The watchdog runs a reset cycle with no PULSE after 2^16 clocks: tests pass |
| R5 quantum at slow_cold past +15% | quantum bench at the three corners (rows quantum_fine, quantum_coarse) | Met at the three corners (fine 1.33 to 1.50 fC, coarse 5.00 to 5.52 fC) after the changes of design-notes 25 to 29. The mismatch rows are open (sigma/mean 0.19, with outlier samples). The term-by-term budget against measured terms is not written yet |
| R6 ratiometric quantum at the crossings | `make crossings` (crossings/jestr_crossings.toml, jestr/crossings.py) | Not run yet: the target exists; its record (docs/crossings.md) is to be made before the corners count as closed |
| R7 count phase and a quantum that moves with current | fine_ramp and coarse_ramp print rtd_error_pct per step beside count_error; schmitt_levels prints tdelay_ns (own row trip_delay <= 20 ns) | The A2 phase advance, a faster A2 and a one-cycle hold (design-notes 24, 29, 30): the ramp rows are met at the three corners (count_error at most 0.94); the top steps' quanta still differ by +3.0% (fine 1 nA) and -4.2% (coarse 4 nA), over the plan's 1% (listed). Comparator delay 22 to 31 ns: open |
| R8 loop and noise benches need an operating point | preamp_loop, gain_loop and noise hold the integrators with bench pseudo-resistors (kit nfet, gate bisected to 20 Gohm) and print the operating point, failing when it is out of range | Printed at every corner (preamp aout_v/ain_v, gain gout_v, noise ain_v/aout_v/gout_v and both pseudo-resistor values): in range |
| R9 RST2 released too soon after RST1 | quantum bench, pedestal_pct (own row pedestal, +-2%); switches' gate drivers (RST2 opens before ISO closes) | RST2 opens two gate delays before ISO closes; RESETBAR rises one cycle after RESET falls. pedestal_pct reads -24 to -43%: open. The figure also holds the parked charge that A1 has not yet moved onto Cf1 in its 150..450 ns window, so it overstates the pedestal; the quantum's constant part is re-centred by VTH |
| R10 RANGE change mid-integration | tests/test_seq.py (range_applied_in_reset, range_only_in_reset, range_applied_again); the T-switches in the preamp schematic | RTL: RANGE reaches RANGE_Q only while RESET is high: tests pass. The range_change bench is not built yet (listed) |
| R11 detector returned to VSS | every channel bench returns the detector's 0.5 pF to VDD; vdd_step bench (own rows supply_step <= 0.1 quantum, supply_step_false = 0) | The step moves the signal 0.13 to 0.26 quanta and gives one false count at every corner (design-notes 12: AOUT follows VDD while VCM is VDD/2): open |
| R12 A1's reset mode | preamp_loop pm_reset_deg; gain_loop pm_reset_deg | A1 reset-mode margin 75 to 88 deg, A2 58 to 73 deg. Settling inside the reset window is not met (design-notes 25) |
| R13 unlatched TRIP chatters RESETBAR | tests/test_seq.py (glitch_trip_one_cycle, short_trip_one_cycle, held_trip_waits), each with a mutant that must fail it | Tests pass; every mutant is caught |
| R14 bridges follow each corner's supply | spice/jestr_seq_cosim.spice: adc_bridge thresholds at {vdd/2}, dac_bridge high level {vdd}, delays set; the channel benches at slow_cold and fast_hot | The channel resets and counts at both corners in the signoff run (quantum, ramps, dark) |
