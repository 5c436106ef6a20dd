# Gate settling and early rejoin

These failures were met while reworking the path from VIN to the comparator gates (isolation switches, gate capacitors, hold capacitor and clock order). Every figure is from the sample bench on latif_core with the real ladder, at the slow corner in fast mode unless another is named.

1. **Gates lag the hold node.** With the first-cut 1/0.13 um isolation switches and the gates rejoining at CLK rise, gp of comparator 0 was 24.2 mV high when con fell after the full-scale step down, because both devices are nearly off near 0.55 V at the slow corner. A 2/0.5 um NMOS keeps about 7 kOhm at 0.55 V there (the 1/0.13 um NMOS had 120 kOhm), and the PMOS stays at 2/0.13 um for the top of the span. Together with the early rejoin (item 2) that left 0.57 mV, with 100 fF gate capacitors and C_H = 1.0 pF.
2. **Rejoin kick on the pin.** The gates now rejoin a fixed delay after ckc rises (rejoin, a starved inverter on 54 fF: 9.9 ns at tt, 13.3 ns at slow, 8.9 ns at fast), while the top plate is still open. The 16 gates then draw 109 fC at 0.55 V and 293 fC at 1.05 V from the hold node (16/0.5 um input pair), and the reset at the next CLK rise returns nearly all of it before the top plate closes. The pin behind 1 kOhm and 2 pF moves by 3.3 and 7.0 mV, against the 0.26 V of the first cut.
3. **Gate read on the con edge.** Reading the gate where con crosses 90% of VDD put part of the con edge's coupling into the figure (about 3 mV at 0.55 V). The bench reads the gates where d3 falls, a few tens of picoseconds before con moves, and the change from there to the ckc rise is printed as the isolation switch injection.
4. **Hold node still moving when con fell.** con fell 0.7 ns after ph1e rose again, while the hold node was still settling from the bottom plate's return to vss (about 1 mV at 0.55 V). The pull-up of delay tap 3 went from L = 0.45 to 2 um, which opens the gap to about 2.3 ns at the slow corner.
5. **Step in the hold phase reads low.** With the input stepped just after the sampling edge, the pin settles alone before the top plate closes, and the bench read 0.38 mV where a step at the start of track gives 0.51 mV (100 fF gate capacitors). The bench now steps VIN 3 ns after CLK rises. At that timing the gate error was 0.51 mV with 100 fF, 0.27 mV with 80 fF and 0.14 mV with 60 fF (10/0.5 um input pair), so 60 fF was taken. With the 16/0.5 um input pair the same three give 0.92, 0.54 and 0.31 mV, so larger gate capacitors need a faster input path first. ph1 now rises on d2 instead of d4, which adds about 2 ns of track.
6. **Differential injection.** When con falls, all 16 isolation switches put charge on the floating hold node, and gp follows the hold node while its switch is still on, whereas gm sits on a tap that the ladder holds. With the input on the threshold of comparator 0, gp moved against gm by -0.34 mV at slow, -2.7 mV at tt and -6.1 mV at fast in 10 MS/s mode. Half-size dummies on inp (gate on conb and con) take back part of the hold node's charge and leave -0.39, -2.5 and -3.8 mV (-0.36, -1.3 and -0.5 mV at 1 MS/s, where the taps are softer), and +2.1 mV at comparator 15 at fast; with the 16/0.5 um input pair these are -0.37, -2.3 and -3.4 mV, and +1.9 mV. Dummies on both inp and inm did not help, because they disturb the tap as much as the hold node. This still exceeds the 0.5 mV line for injection in the interpolation budget at tt and fast. The pair bench cannot see it, since its split inputs do not share a floating node. A bottom-plate switch on each gate capacitor, opened just before con falls, or a smaller NMOS switch with the settling margin that is left (0.31 mV of 0.5 mV at slow with the 16/0.5 um input pair), are the next steps.
7. **Pedestal bows over the span.** The gate loads on the hold node (16 x 60 fF and the input pairs against C_H = 1.3 pF) take part of the top-plate charge past the bottom plate, and the pedestal is highest near 0.80 V at every corner. The widths of the two hold-side dummies alone left a best fit of 0.48 mV (a linear model from three runs a corner). Dummies of two channel lengths, refitted twice, gave 0.63 and then 0.55 mV measured (pedestal deck at 0.55, 0.80 and 1.05 V, fast mode), because the model is only linear near its base point. With the dummies on inp of item 6 and the 16/0.5 um input pair, the sample bench gives 0.58 mV at tt, 0.55 mV at slow and 0.42 mV at fast (1 MS/s is the worse mode at tt and slow), so the sample_pedestal row (0.5 mV) is still missed.
8. **Tap residue.** When con falls, tap 0 sits about 1.3 mV above its ladder value in both modes at the slow corner. It is the same in every conversion, so the gate error after a step stays small, but it shifts main threshold 0. The tap recovery is set by the ladder and the comparator reset, not by the input path.
9. **Sampling instant.** Ramps of +2 and -2 mV/ns through the 1 kOhm source, centred on a sampling edge at 0.65, 0.80 and 0.95 V (latif_core, 10 MS/s, the gate of comparator 0 read as in the sample bench, the pin's ramp extrapolated to the held value), give the effective sampling instant against the fall of ph1e in the table below. ph1 falls 0.6 to 0.8 ns after ph1e.

   | Corner | 0.65 V | 0.80 V | 0.95 V |
   |---|---|---|---|
   | tt | -0.07 ns | -0.09 ns | +0.08 ns |
   | slow | -1.35 ns | -0.22 ns | +0.12 ns |
   | fast | +0.08 ns | +0.06 ns | +0.10 ns |

   At tt and fast the instant stays within 0.12 ns of the fall of ph1e at every level, so the gate loads on the hold node do not move it to the fall of ph1. At the slow corner the hold node lags the pin through the top-plate switch, whose NMOS is off above about 0.6 V there while its PMOS is still weak, and the instant moves by 1.5 ns over the span. For a full-scale 5 MHz sine (7.9 mV/ns at most) that is up to 11 mV at the steepest points at the slow corner. Widening the isolation PMOS to 4 um moved it only from -1.35 to -1.20 ns at 0.65 V, so the top-plate switch must be widened (with a new dummy fit) to remove it. The flat samples of the same runs gave pedestals from -0.21 to +0.44 mV.
