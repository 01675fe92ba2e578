Design review
=============

Each case below was found by a review of the plan or of the built channel. The table gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Figures are from schematic netlists
unless a row says "extracted". "CI" is ``signoff run signoff/jestr.toml`` as ``make test`` runs it; "sim" is
``signoff sim signoff/jestr.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 32 27

   * - id
     - case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - With an NMOS then PMOS follower, A1's middle node sits near 0 V at tt and below ground at slow_cold.
     - critical
     - PMOS follower then NMOS follower, the NMOS body on its source.
     - preamp_loop vds_min_mv, own row preamp_headroom (at least 150 mV), CI at three corners.
   * - R2
     - One device type cannot switch AIN over 0.78 to 1.2 V at every corner.
     - critical
     - Transmission gates with half-size dummies of both types.
     - switch_ron, own rows iso_ron, rst1_ron, rst2_ron, CI.
   * - R3
     - The hysteresis current steps the VCM string, and A2 multiplies the step 26 times at GOUT.
     - major
     - VCM has its own decoupled string; the hysteresis current goes only into VTH.
     - quantum vcm_step_mv, own row vcm_quiet (at most 1 mV), CI.
   * - R4
     - Leakage on AIN flows against the signal, so a quiet pixel drifts to a rail.
     - major
     - A long off nfet_01v8 drain on AIN sets the counting direction; a watchdog cycle after 2^16 clocks.
     - dark leak_pa, own row dark_leak_direction; tests/test_seq.py watchdog cases.
   * - R5
     - The quantum at slow_cold exceeds +15% once every positive term is counted.
     - major
     - Gains of at least 66 dB, 10 um Cf1 units, the threshold centred on the measured quanta.
     - quantum, rows quantum_fine and quantum_coarse, CI.
   * - R6
     - A ratiometric quantum misses at the crossings of passives against supply.
     - major
     - None in the design: the quantum follows VDD by intent, and trim is the product's answer. The crossings are
       run and recorded.
     - ``make crossings``, doc/crossings.md.
   * - R7
     - A quantum that moves with current costs counts in a window.
     - major
     - A2's phase advance (RZ x Cf2) returns the latency charge; A2's bias (7.1 uA) and CZ let its loop settle
       within a quantum at the ramps' top steps (design notes 55); the comparator delay is bounded.
     - fine_ramp and coarse_ramp count_error and rtd_error_pct; own row trip_delay, CI.
   * - R8
     - With RST1 and RST2 open the loop and noise benches have no operating point.
     - major
     - Bench pseudo-resistors of 10 Gohm or more, operating point printed and checked.
     - preamp_loop, gain_loop, noise, CI.
   * - R9
     - RST2 released one gate delay after RST1 absorbs none of A1's pedestal.
     - major
     - RST2 stays closed one clock cycle after RESET falls; ISO closes only after RST2 has opened.
     - reset_step pedestal_pct, own row pedestal, CI.
   * - R10
     - A RANGE change mid-integration strands charge, and deselected units float.
     - major
     - T-switches tie free plates to AIN; RANGE_Q changes only while RESET is high.
     - tests/test_seq.py range cases; range_change bench, own row range_change, CI.
   * - R11
     - A detector returned to VSS turns supply noise into charge.
     - major
     - The detector's 0.5 pF returns to VDD in every bench.
     - vdd_step, own rows supply_step and supply_step_false, CI (see L6).
   * - R12
     - A1's reset mode is not checked and may ring through the reset.
     - minor
     - The reset-mode margin is printed.
     - preamp_loop and gain_loop pm_reset_deg, CI.
   * - R13
     - An unlatched TRIP can chatter RESETBAR.
     - major
     - TRIP sets an asynchronous latch that clears only at the end of the cycle.
     - tests/test_seq.py glitch_trip_one_cycle, short_trip_one_cycle, held_trip_waits, each with a mutant;
       seq_bench glitch_trip_quiet, glitch_trip_after_model, held_trip_waits, row seq_bench, CI.
   * - R14
     - d_cosim bridges at their default levels misread TRIP at 1.7 and 1.9 V.
     - major
     - Bridge levels at VDD, thresholds at VDD / 2, delays set.
     - Channel benches at slow_cold and fast_hot, CI.
   * - S1
     - A dark rate computed from a signed drift passes any leakage of the wrong sign.
     - major
     - rate_khz from the drift's magnitude, the sign in leak_pa.
     - tests/test_measure.py test_dark_sign_both_ways_rate_positive; own row dark_leak_direction.
   * - S2
     - RST2 pulls GOUT back as soon as RESETBAR falls, so TRIP can end between two clock edges.
     - critical
     - The latch's output, not TRIP, is synchronised to start RESET.
     - tests/test_seq.py short TRIP case.
   * - L1
     - CI fails with an empty HOME: parallel xschem runs race to create ~/.xschem.
     - critical
     - Each netlisting and layout run gets its own HOME under build/.
     - .ci/run on a fresh clone with an empty HOME.
   * - L2
     - The mismatch rows read 0.19 because a 0.7 VDD edge finder skipped runt TRIP pulses.
     - critical
     - Every TRIP above VDD / 2 counts (re-armed below VDD / 4).
     - tests/cases/trip_runt.txt with its test; quantum_fine_mismatch and quantum_coarse_mismatch, CI.
   * - L3
     - TRIP ends itself before full swing (1.26 V peak at slow_cold), and a kit-cell flop can miss it.
     - critical
     - Holding RST2 open until RESET kept TRIP high but spread the quantum over the corners, so it was withdrawn.
       The comparator's core is drawn compactly and TRIP has no channel track, so TRIP peaks at 0.92 to 0.99 VDD
       at slow_cold and at 0.95 or more in every mismatch sample at tt.
     - quantum trip_peak_vdd, own rows trip_peak and trip_peak_mismatch; seq_transistor, own row seq_transistor,
       CI.
   * - L4
     - After RST_N the first quantum is counted on the fine range whatever RANGE says.
     - major
     - The RANGE synchroniser is not reset, so the power-on cycle applies RANGE.
     - tests/test_seq.py range_through_rst_n with its mutant; range_change, CI.
   * - L5
     - Crossings inside the specification's ranges move the fine quantum from -14% to +22%.
     - major
     - None beyond R6: recorded.
     - ``make crossings``, doc/crossings.md.
   * - L6
     - A 10 mV supply step gives a false count: AOUT follows VDD, VCM only half of it.
     - major
     - Open. A capacitor from GSUM to VSS would halve A2's speed; no fixed voltage holds over temperature.
     - vdd_step, own rows supply_step and supply_step_false, listed in signoff/pending.
   * - L7
     - RST2 has 81 kohm at slow_cold, its PMOS off.
     - minor
     - None in the circuit: RST2 is judged at GOUT's reset level, VCM +-30 mV, where its NMOS conducts.
     - switch_ron, own row rst2_ron, CI.
   * - L8
     - pedestal_pct measured charge in flight, not RST2's step.
     - minor
     - GOUT's step at RST2's opening with no input, in its own bench. The step itself misses its row at tt and
       fast_hot (listed).
     - reset_step pedestal_pct, own row pedestal, CI.
   * - L9
     - The review table is split over two folders and partly in prose.
     - minor
     - One doc/ folder and this table.
     - This file.
   * - L10
     - Comments cite the plan and its findings, files open with summaries and ruled lines.
     - minor
     - Comments and documents rewritten to labels and reasons.
     - Not checked by a tool.
   * - V1
     - With RST2 held open until RESET, the quantum sat 24 to 30% under nominal on both ranges at every corner.
     - critical
     - Those switches were withdrawn; the Cf1 units were re-sized for the drawn preamp.
     - quantum, rows quantum_fine and quantum_coarse, CI.
   * - V2
     - A 10 mV supply step moves GOUT by about -15 times the step and fakes a count (as L6).
     - major
     - Open, as L6.
     - vdd_step, listed in signoff/pending.
   * - V3
     - The hysteresis current flows into VTH's string while TRIP is high, so the threshold falls as the trip rate
       rises (13% at 1 nA fine with TRIP held 220 to 317 ns).
     - major
     - With TRIP a pulse of about 10 ns again, the kick is under 1 mV. Moving the hysteresis off VTH is not built.
     - quantum threshold_mv, coarse_ramp rtd_error_pct, CI; listed under vth-source.
   * - V4
     - A trip latched up to 200 ns before a watchdog cycle began was cleared by that cycle with no PULSE.
     - minor
     - The cycle gives the PULSE once the synchronised latch rises during its RESET.
     - tests/test_seq.py trip_at_watchdog_counted with its mutant; seq_bench watchdog_trip_latched_before.
   * - V5
     - reset_step could not run: its A2 instance lacked the RANGE_Q port.
     - minor
     - RANGE_Q tied low in the bench.
     - reset_step, CI.
   * - M1
     - A trip whose GOUT crossing came just before a watchdog cycle's starting edge reached the latch a comparator
       delay after it, was synchronised only in the release state, and was cleared there with no PULSE, while
       that cycle's RST1 discarded its quantum.
     - minor
     - The release state gives the PULSE of a trip that the cycle has not counted, and the clearing edge waits one
       cycle for it, since the gated clock stops in idle.
     - seq_bench watchdog_trip_in_flight with its mutant late_trip_not_counted, row seq_bench, CI.
   * - M2
     - The power bench simulated the sequencer before clock-tree synthesis on plain cell netlists. As routed, ten
       clkbuf_16 on CLK took the channel to 60.6 uW.
     - major
     - No tree on CLK, clkbuf_1 trees on the gated clocks (CTS_ARGS).
     - power, routed sequencer on extracted kit cells, CI at tt.
   * - M3
     - At ff, 1.9 V, -40 C with low passives the coarse quantum rose 2.9% from 2 to 4 nA, and the 4 nA step
       counted 12 against 13.15.
     - major
     - RZB 2.1 Mohm, RZA 1.1 Mohm: the coarse range's phase advance cancels more of the latency.
     - Own row coarse_ramp_fast_cold (signoff/jestr_fast_cold.toml), CI; ramps at the crossings, make crossings.
   * - M4
     - The design document asked for RST_N low 5 us after the supply. At slow_cold, released then, A1 was still
       settling, A2 stayed at its rail and nothing counted until the watchdog's cycle.
     - minor
     - The documents give about 10 us at slow_cold from a 1 us supply ramp.
     - None in CI; the hold stands in signoff/pending (power-on).
