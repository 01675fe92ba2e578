# Jestr channel design

Jestr is one pixel channel of a self-resetting charge-counting front end. The pixel's charge is integrated by a
preamp (A1) and a second integrating stage (A2); when A2's output crosses a threshold, a comparator trips, a
sequencer resets both integrators and emits one PULSE. One PULSE therefore stands for one quantum of charge,
1.32 fC on the fine range and 5.28 fC on the coarse range.

## Signal chain

```
 detector              jestr_switches             jestr_preamp (A1)       jestr_gain (A2)         jestr_schmitt
 I(t) || 0.5 pF --PIX--[ISO + dummies]--AIN--[-A1]--AOUT--||Cc--GSUM--[-A2]--GOUT--> [pair > inverter]--TRIP--+
 (returned to VDD)          |              |  Cf1 x1 / x4 (RANGE_Q)   |    Cf2        |    ^ VTH   ^ INTEG       |
                            |              +--[RST1 + dummies]--------+ +-[RST2 + dum.]-+    |       |             |
                            |                                                   jestr_bias (IBIAS x3, VCM, VTH)   |
   RESETBAR: ISO, INTEG, RST2 <---  jestr_seq (SystemVerilog: CLK 10 MHz, RST_N, RANGE in; RANGE_Q, PULSE out) <--+
   RESET:    RST1 (and RST2)
```

The detector draws current out of PIX. AIN falls, AOUT rises (A1 inverts) and GOUT falls from VCM (A2 inverts),
until GOUT crosses VTH. The quantum is

    Q = Cf1 x (Cf2 / Cc) x (VCM - VTH) + I x t_lat

where t_lat is the time from the end of a quantum to ISO's opening, less what A2's phase advance (RZ x Cf2)
returns. VCM is VDD / 2 and VTH about 0.41 VDD in the channel, so VCM - VTH is about 0.09 VDD (162 mV at 1.8 V)
and the quantum follows VDD. Cc / Cf2 is 32, the fine Cf1 unit is an 8.8 um MIM square and the three coarse units
are 10.34 um squares; the drawn preamp adds about 20 fF of wiring to Cf1.

## Blocks

| block | ports | function | current at tt |
|---|---|---|---|
| jestr_preamp | AIN AOUT CFB RANGE_Q IBIAS VDD VSS | A1: weak-inversion PMOS common source with a guarded input device, PMOS then NMOS source follower (NMOS body on its source), compensation RZ and CX; Cf1 bank from AIN to CFB, extra coarse units on T-switches | 5.0 uA |
| jestr_gain | VIN GSUM GOUT GFB GMID VCM RANGE_Q IBIAS VDD VSS | A2: telescopic NMOS-input OTA, Cc from VIN to GSUM, Cf2 from GSUM to GMID, phase advance RZ (3.2 Mohm fine, 2.1 Mohm coarse, part of it shorted on RANGE_Q) with CZ (a 4 um MIM square) from GMID to GFB | 7.1 uA |
| jestr_schmitt | VIN VTH INTEG TRIP IBIAS VDD VSS | NMOS pair with diode and cross-coupled loads, mirror output stage, output inverter; hysteresis resistor R1 shorted while INTEG is high | 2.3 uA |
| jestr_switches | PIX AIN AOUT GSUM GOUT GMID RESET RESETBAR VDD VSS | ISO, RST1 and RST2 as transmission gates between half-size dummies; RST2's second gate shorts RZ (GMID to GOUT) in reset; the gate drivers: a chain of four inverters on RESETBAR (ISO), two on RESET (RST1), and for RST2 a NAND of RESETBAR and NOT RESET with its own RESET inverter, so that RST2 opens before ISO closes; a counting-direction leak on AIN | none |
| jestr_bias | IB_PRE IB_GAIN IB_SCH VCM VTH VDD VSS | weak-inversion beta-multiplier reference with capacitive start-up, VCM and VTH strings of res_high_po, MIM-decoupled | 2.5 uA |
| jestr_seq | CLK RST_N TRIP RANGE RESET RESETBAR PULSE RANGE_Q | reset sequencer (rtl/jestr_seq.sv), in d_cosim for the channel benches, as the stock flow routes it for the power bench, as its Yosys netlist for seq_transistor, and in Icarus around the model; the watchdog's upper bits and the registers that hold through idle run on gated clocks | 4.1 uA |

CFB and GFB are the feedback plates of Cf1 and Cf2, tied to AOUT and GOUT in the front; they exist so that the loop
benches can break each loop. spice/jestr_front.spice joins the five analog blocks and spice/jestr_channel.spice
adds the sequencer.

## The cycle

1. Integration: RESETBAR is high and RESET low. ISO is closed, RST1 and RST2 are open, and INTEG shorts the
   hysteresis resistor, so the comparator's threshold is exactly VTH at any current.
2. Trip: GOUT falls through VTH and TRIP rises. TRIP sets an asynchronous latch in the sequencer, which drops
   RESETBAR at once. ISO opens, and charge that keeps arriving waits on the pixel's 0.5 pF. RST2 closes and
   returns GOUT to VCM, so TRIP is a short pulse (4 to 5 ns wide, 0.94 VDD or more at its peak in the quantum
   bench); the latch holds the trip for the logic.
3. Reset: the latch, synchronised to CLK, raises RESET for exactly two cycles (200 ns) and PULSE for one. RESET
   closes RST1 (A1 to its operating point). RANGE is applied to RANGE_Q inside this window.
4. Hold: RESET falls and RST1 opens. RST2 stays closed for one more cycle, so A2 takes up A1's pedestal.
5. Restore: RESETBAR rises once the synchronised TRIP reads low. RST2 opens two gate delays later and ISO closes
   a gate delay after that, so the parked charge flows onto Cf1 and is counted in the next quantum.

While RST_N is low, RESET and RESETBAR are both high: ISO, RST1 and RST2 are closed and the pixel is held at A1's
operating point. RST_N must stay low until A1 has settled after the supply has come up, about 10 us at slow_cold
from a 1 us supply ramp; with 5 us the channel fails there and counts nothing until the watchdog's cycle. When it
rises, the sequencer runs one cycle without a PULSE. A watchdog runs the same cycle after 2^16 clock cycles without
a trip.

## Sequencer

The sequencer is synchronous to CLK except for the trip latch, which TRIP sets directly and which drops RESETBAR
through combinational logic. Two of the kit's clock gates (dlclkp_1) stop the clock of the registers that hold
through idle and of the watchdog's upper 13 bits, which are clocked only on the carry of the low three bits and at
a cycle's start. The count and the watchdog period are those of one 16-bit counter. In Icarus and Verilator the
gate is a latch and an AND; synthesis (rtl/seq_synth.tcl, `SYNTHESIS` defined) takes the kit's cell.

flow/seq_flow.sh takes rtl/jestr_seq.sv through the kit's stock OpenROAD flow (ORFS, sky130hd) in build/flow and
times the routed design in one OpenSTA session for each corner: ss at 1.60 V and -40 C (the slowest ss view at or
below 1.7 V) and ff at 1.95 V and -40 C, with a 5% derate (flow/constraint.sdc). TRIP to RESETBAR is a
combinational path through the latch's set arc and has a 3 ns bound. TRIP, RST_N and RANGE are asynchronous inputs
into synchronisers and are bounded at 10 ns with no hold check. The outputs must settle within 10 ns of the clock
edge. The script prints the worst setup and hold slack over both corners and the router's violations.
CLK has no clock tree and drives its eleven sinks (nine flops and the two clock gates) from its pin, and each gated
clock has a tree of clkbuf_1 (CTS_ARGS in flow/config.mk). The build runs the same script in build/seq/flow, and
rtl/seq_netlist.py turns its final netlist into build/seq/jestr_seq_routed.spice with each routed net's capacitance
from the SPEF as a capacitor to ground. The power bench simulates that netlist, and signoff simulates each of its
kit cells from the kit's layout, since signoff/jestr.toml lists them with their parasitics. With no input the
channel draws 38.3 uW at tt (36.7 uW from VDD and 1.6 uW that the input pins draw from their drivers), of which
the sequencer draws 4.12 uA (`signoff sim signoff/jestr.toml power --corner tt`).

## Model

model/jestr_loop.sv is a real-number model of the loop from PIX to TRIP, in SystemVerilog. It is event-driven:
its state changes only at the detector current's steps, at the switches' edges (from RESET and RESETBAR, a driver
delay behind) and at the comparator's decisions, and between them it is solved in closed form. Its state is the
charge on Cf1 since RST2 opened, the input node's charge that A1 has not yet moved onto Cf1, and the charge held on
PIX while ISO is open. Its equations are

    dq_cf1/dt = q_node / tau_a1                        (A1, first order; tau scales with the node's capacitance)
    dq_node/dt = i_pix + i_leak - dq_cf1/dt             (ISO closed: PIX and AIN together, c_pix + c_ain)
    GOUT = v_start(t) - a2_gain (q_cf1 + lead_a2 dq_cf1/dt) / cf1    (A2 with its phase advance)

TRIP rises a comparator delay (interpolated in GOUT's slope) after GOUT reaches v_trip, and falls a release delay
after RST2 has restored GOUT. When ISO opens, PIX keeps its share c_pix / (c_pix + c_ain) of the node's charge and
every further charge from the detector, and hands it back when ISO closes; RST1 empties Cf1 and AIN. v_start is
GOUT's level when RST2 opens: v_rest after a reset of 1 us or more (power-on), otherwise v_start plus a tail that
settles with tau_tail. model/jestr_model_channel.sv joins the loop to rtl/jestr_seq.sv with the d_cosim bridges'
delays.

The model bench (`python3 -m jestr.model fine_ramp`, bench model) takes every parameter at the corner from block
decks in model/decks/, through the netlists that signoff supplies:

| deck | blocks | parameters |
|---|---|---|
| gain.sp | the front in integration after a power-on reset, a 0.5 nA (fine) or 2 nA (coarse) step | cf1 (the current over AOUT's slope), a2_gain (GOUT's slope over AOUT's), tau_a1 (AOUT's lag), lead_a2 (GOUT's line ahead of AOUT's), c_ain (the node's charge over AIN's drop, less the pixel's 0.5 pF), v_rest, 1.2 to 2.1 us after the step |
| comparator.sp | bias and comparator, VIN falling at 5 mV/us and at the GOUT slopes of 0.25, 1 and 4 nA fine | v_trip (the threshold with the comparator's offset), delay_1..3, release_delay |
| leak.sp | the front with no input, 20 us | i_leak (GOUT's drift over the charge gain) |
| switches.sp | jestr_switches with its terminals at their levels | iso_open, iso_close, rst2_close, rst2_open, rst1_close, rst1_open |
| reset.sp | the front through periodic resets at the current of gain.sp, each cycle ending a comparator delay after GOUT reaches v_trip | v_start and its tail: the model's own GOUT under the same cycles (model/jestr_reset_tb.sv) is set against the deck's from the restore to the threshold |

It then runs the model and the transistors on the fine_ramp bench's stimulus and prints each step's count from
both and their difference (count_error, row model_agreement). The parameters that it took are printed beside them.
`make linearity` runs the same decks at each corner and the model alone from 0.05 to 8 nA on both ranges
(model/linearity.toml); doc/linearity.md holds the record.

The sequencer's own bench, seq_bench (`python3 -m jestr.seq_bench`), runs the loop model and the RTL in Icarus.

## Levels

| node | slow_cold (ss, 1.7 V, -40 C) | tt | fast_hot (ff, 1.9 V, 60 C) |
|---|---|---|---|
| AIN, AOUT at reset | 0.68 V | 0.95 V | 1.14 V |
| VCM | 0.85 V | 0.90 V | 0.95 V |
| VTH (loaded) | 0.697 V | 0.738 V | 0.779 V |

AIN is from switch_ron (ain_op_v, schematic preamp) and VTH is VCM less the quantum bench's threshold_mv (preamp,
comparator and switches extracted), both `signoff sim signoff/jestr.toml BENCH --corner C`.

## Layout

jestr_preamp, jestr_schmitt and jestr_switches are drawn by Magic Tcl scripts in layout/ (`make layout`), one
script a block, with no router or generator library; the preamp and the comparator source the same drawing
procedures (layout/draw.tcl). Each has a kind-analog configuration (signoff/BLOCK.toml:
DRC, LVS, one row on the block alone, one planted fault), and signoff/jestr.toml simulates all three from their
extracted netlists (capacitance only). A2 (jestr_gain) and the bias are schematics; their estimated wire loads
stay in their schematics. `make pictures` draws doc/BLOCK_layout.png from each GDS.

| block | size | what the drawing gives the circuit |
|---|---|---|
| jestr_preamp | 365 x 152 um | the input device in a guard ring (n-tap ring in its well, p-tap ring outside); the Cf1 array on one pitch, the fine unit in the centre, the three coarse units around it with their centroid on it, dummy units (both plates at VSS) in the other places; the NMOS follower in an isolated p-well with its body on AOUT; AIN, CFB and AOUT side by side between two VSS shields |
| jestr_schmitt | 172 x 94 um | a compact core of two rows: the pair ABBA in one diffusion with end dummies, the output mirror and both inverters in the N row, the loads ABBA in the P row; YA and YB have one short track each, TRIP no track (its load held down the pulse that RST2 ends) |
| jestr_switches | 42 x 9 um | one NMOS row over the VSS tap and one PMOS row under the VDD tap, each switch between its half-size dummies; gates go outward to their phase's tracks, so no gate wiring runs beside PIX, AIN, GSUM or GOUT |

The switches' on-resistance and RST2's step on GOUT are rows of signoff/jestr_switches.toml, the comparator's
delay of signoff/jestr_schmitt.toml and A1's phase margin of signoff/jestr_preamp.toml.
