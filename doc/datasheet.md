# LATIF datasheet

## 1. Description

LATIF is a 5-bit flash ADC for IHP SG13G2. A bottom-plate sample-and-hold takes the input once a period, 16 NMOS-input StrongArm comparators compare it with the odd taps of an rhigh ladder, and 15 NAND SR time comparators place the even thresholds between them by noting which of two adjacent comparators decides first. A bubble-correcting encoder reads the time comparator at the thermometer transition and registers a binary code. FAST selects 10 MS/s, where a parallel ladder is switched in, or 1 MS/s.

The thresholds are T(k) = VREFN + k LSB for k = 1 to 31, with LSB = (VREFP - VREFN)/32. Main comparator j (0 to 15) holds T(2j+1) and time comparator j (0 to 14) holds T(2j+2). The code is 0 when no main comparator is high, 31 when all are, and otherwise 2j + 1 + tc(j), where j is the highest main comparator that is high after bubble correction.

## 2. Pins

The pins of latif_core and the encoder are listed below.

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | input, 0.55 to 1.05 V |
| vrefp, vrefn | analog in | ladder references, 1.05 and 0.55 V; vrefn also biases the comparator tails |
| clk | in | conversion clock, 50% duty, 1 MHz or 10 MHz |
| fast | in | high for 10 MS/s |
| ckreg | out | register clock for the encoder, a buffered copy of clk |
| th0 to th15 | out | main comparator decisions, low in reset |
| tc0 to tc14 | out | time comparator decisions, low in reset |
| vdd, vss | supply | 1.08 to 1.32 V |
| code[4:0] | out (encoder) | registered code |
| rst_n | in (encoder) | asynchronous reset to code 0, active low |

## 3. Timing

The order of events in one period is given below. The code of a sample is registered at the next CLK rise, half a period after its sampling edge. The first code after a change of FAST is not guaranteed.

| Event | Order |
|---|---|
| CLK rises | ckreg rises, ckc falls (comparators reset), ph1 rises (track), con rises (gates rejoin the hold node and the taps) |
| CLK falls | ph1e falls (sampling instant), ph1 falls, ph1e rises (bottom plate grounded for the hold), con falls (gates isolated), ckc rises (compare) |

The gates stay isolated through the decision and the reset and rejoin 2.2 ns after ckc falls and 1.3 ns after ph1 rises (clock bench at tt), so the pull of the tail on each isolated gate during the decision is undone by the reset before the gate rejoins.

## 4. Characteristics

The figures below come from ngspice, with junction areas on every device. latif_tcomp and latif_slice are simulated from their extracted layouts (capacitance only) and the other blocks from their schematics with estimated wire loads. The real-number model is not built, so the rows that need it are open. Each figure names its run.

The table lists the characteristics at the three sign-off corners (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C), with VREFN = 0.55 V and VREFP = 1.05 V. Unless a run is named, the figure is from the final `.ci/run` of 2026-12-23, which runs `signoff run` on each configuration.

| Parameter | Condition | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Code error, 32-step staircase at code centres | 1 MS/s and 10 MS/s | 1 | 1 | 0 | LSB |
| Worst interpolated threshold from tap midpoint, VIN-referred (1) | 10 MS/s | 9.91 | not located | 13.4 | mV |
| Worst interpolated threshold from tap midpoint, on the array's inputs (1) | 10 MS/s | 8.14 | not located | 10.7 | mV |
| Last th or tc valid after CLK falls, 1 mV from threshold (2) | 10 MS/s | | 10.18 | | ns |
| Supply and reference power, extracted slice | 1 MS/s | 15.7 | | | uW |
| Supply and reference power, extracted slice | 10 MS/s | 154 | | | uW |
| Supply and reference power, schematic slice (3) | 1 MS/s | 9.09 | | | uW |
| Supply and reference power, schematic slice (3) | 10 MS/s | 91.8 | | | uW |
| Main threshold sigma, worst of 16, 24 seeds (4) | 10 MS/s | 3.47 | | | mV |
| Interpolated threshold sigma, worst of 15, 24 seeds (4) | 10 MS/s | 2.88 | | | mV |
| S/H pedestal at the gate of comparator 0, worst of 0.55, 0.80 and 1.05 V (3) | both modes | 0.58 | 0.55 | 0.42 | mV |
| Gate of comparator 0 or 15 from its settled value, after full-scale steps up and down (3) | both modes | 0.12 | 0.31 | 0.093 | mV |
| Least gap between ordered clock edges (3) | both rates | 0.52 | 0.55 | 0.49 | ns |
| Time comparator offset, ready skew at which tc changes (5) | extracted | 0.40 | 0.13 | 0.48 | ps |
| Interpolated threshold of the slice alone, worst of positions 0 and 7 (6) | extracted | 1.78 | 4.47 | -2.16 | mV |

(1) Pair bench. At the slow corner the even interpolated thresholds 0 to 10 lie more than 7.4 mV above their nominal values, outside the bench's brackets.

(2) From `signoff sim signoff/latif.toml resolve --corner slow` with the extracted slice, with every output at the level that its input asks for.

(3) From `signoff sim signoff/latif.toml sample`, `clock` and `power` on 2026-12-22, on the schematic slice, worst of both modes. The sample bench runs on latif_core with the ladder. The gates are read just before con falls, and VIN steps 3 ns after the CLK rise that starts the track phase.

(4) Sample standard deviation over the 24 seeds' figures of the mismatch bench in the CI run, on the extracted slice.

(5) From `signoff run signoff/latif_tcomp.toml` on the extracted layout, with kit NAND drivers, the array's ready loads and one encoder input on tc. The encoder input, which tcb does not have, causes the offset: without it the extracted offset at tt is 0.03 ps.

(6) From `signoff run signoff/latif_slice.toml`, with the taps behind 10 kOhm and 37.5 fF and the inputs behind 1 kOhm and 0.2 pF.

### 4.1 Kickback

The gates rejoin the hold node and the taps while the top plate is still open, so the charge that they take is drawn from C_H, and the reset at the next CLK rise returns nearly all of it. The pin sees what is left when the top plate closes. The table gives the charge drawn from the hold node in one conversion by all 16 gates (the drop of the hold node times its 1.38 pF of C_H and wire), the largest disturbance of the pin behind 1 kOhm and 2 pF, and the change of taps 0 and 15 from the fall of con to the end of the hold phase, from the sample bench runs of note (2), worst of the two modes.

| Parameter | Input | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Charge drawn from the hold node at rejoin | 0.55 V | 151 | 109 | 195 | fC |
| Charge drawn from the hold node at rejoin | 1.05 V | 351 | 293 | 408 | fC |
| Pin disturbance, 1 kOhm and 2 pF source | 0.55 V | 4.7 | 3.3 | 10.0 | mV |
| Pin disturbance, 1 kOhm and 2 pF source | 1.05 V | 7.8 | 7.0 | 8.8 | mV |
| Tap 0 and tap 15 at the end of the hold phase, from their value at the fall of con | | -3.8 | -6.6 | -1.8 | mV |

The isolation switches move gp and gm by different amounts when con falls, because gp hangs on the floating hold node, which all 16 comparators disturb at once, while gm hangs on a tap that the ladder holds. With the input on the threshold, gp moves against gm at comparator 0 by -0.35 (1 MS/s) and -0.37 mV (10 MS/s) at slow, -1.2 and -2.3 mV at tt and -0.46 and -3.4 mV at fast, and at comparator 15 by up to +1.9 mV at fast. This offset moves every main and interpolated threshold near the ends of the span, and it is not seen by a bench with split inputs.

### 4.2 Sampling instant

The held value follows the pin at the fall of ph1e. With ramps of 2 mV/ns at the input, the effective sampling instant lies within 0.12 ns of that edge at tt and fast for inputs of 0.65, 0.80 and 0.95 V. At the slow corner it moves from 1.35 ns before the edge at 0.65 V to 0.12 ns after it at 0.95 V, because the top-plate switch is weakest near 0.65 V there.

Not measured yet: the model's agreement with the pair bench and its SNDR and DNL, the encoder's routed slack, the extracted slice, and the 1 MS/s mismatch run.

## 5. Blocks

The blocks are hand-written SPICE subcircuits on sg13_lv devices, rhigh and cap_cmim.

| Block | Contents |
|---|---|
| latif_sample | 1.3 pF cap_cmim hold capacitor, 4 um NMOS bottom-plate switch with its dummy, CMOS top-plate switch (NMOS 40/0.4 um, PMOS 40/0.2 um) with fitted dummies of two lengths on the hold side |
| latif_ladder | main ladder of 32 rhigh units of 12.5 kOhm (166 um2), parallel ladder of 32 units of 1.25 kOhm (170 um2) tied to vrefn and joined at vrefp by a 160 um PMOS and at every tap by a CMOS switch, 37.5 fF on every tap |
| latif_strongarm | input pair 16/0.5 um behind CMOS isolation switches (NMOS 0.75/0.4 um, PMOS 2/0.13 um) with half-size dummies on inp, 60 fF cap_cmim on each gate, current-defined tail 8/1 um with its gate on vt and a 4/0.13 um footer on ckc, latch NMOS 4/0.4 um, symmetric ready NAND |
| latif_tcomp | cross-coupled NAND SR latch (1.5/0.2 um devices) with buffered outputs; drawn in 43.5 um2 with mirrored halves (doc/figures/latif_tcomp.png) |
| latif_slice | two comparators and their time comparator; drawn in 3716 um2 (`signoff run signoff/latif_slice.toml`) with the comparators mirrored about the time comparator and common-centroid input pairs (doc/figures/latif_slice.png) |
| latif_clock | starved-inverter delay taps and the phase logic |
| latif_array | ladder, 8 slices, 7 seam time comparators, two end dummies, 2 pF vrefn decoupling |
| latif_encoder | SystemVerilog, synthesised to 88 sg13g2_stdcell cells |
