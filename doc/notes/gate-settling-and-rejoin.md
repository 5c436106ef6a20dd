# Gate settling and early rejoin

These failures were met while reworking the path from VIN to the comparator gates (isolation switches, gate capacitors, hold capacitor and clock order). Every figure is from the sample bench on latif_core with the real ladder, at the slow corner in fast mode unless another is named.

1. **Gates lag the hold node.** With the first-cut 1/0.13 um isolation switches and the gates rejoining at CLK rise, gp of comparator 0 was 24.2 mV high when con fell after the full-scale step down, because both devices are nearly off near 0.55 V at the slow corner. A 2/0.5 um NMOS keeps about 7 kOhm at 0.55 V there (the 1/0.13 um NMOS had 120 kOhm), and the PMOS stays at 2/0.13 um for the top of the span. Together with the early rejoin (item 2) that left 0.57 mV, with 100 fF gate capacitors and C_H = 1.0 pF.
2. **Rejoin kick on the pin.** The gates now rejoin a fixed delay after ckc rises (rejoin, a starved inverter on 54 fF: 9.9 ns at tt, 13.3 ns at slow, 8.9 ns at fast), while the top plate is still open. The 16 gates then pull the hold node down by 57 mV at 0.55 V and 157 mV at 1.05 V, and the reset at the next CLK rise returns nearly all of it before the top plate closes. The pin behind 1 kOhm and 2 pF moves by 3.3 and 7.3 mV, against the 0.26 V of the first cut.
3. **Gate read on the con edge.** Reading the gate where con crosses 90% of VDD put part of the con edge's coupling into the figure (about 3 mV at 0.55 V). The bench reads the gates where d3 falls, a few tens of picoseconds before con moves, and the change from there to the ckc rise is printed as the isolation switch injection.
4. **Hold node still moving when con fell.** con fell 0.7 ns after ph1e rose again, while the hold node was still settling from the bottom plate's return to vss (about 1 mV at 0.55 V). The pull-up of delay tap 3 went from L = 0.45 to 2 um, which opens the gap to about 2.3 ns at the slow corner.
5. **Step in the hold phase reads low.** With the input stepped just after the sampling edge, the pin settles alone before the top plate closes, and the bench read 0.38 mV where a step at the start of track gives 0.51 mV (100 fF gate capacitors). The bench now steps VIN 3 ns after CLK rises. At that timing the gate error was 0.51 mV with 100 fF, 0.27 mV with 80 fF and 0.14 mV with 60 fF, so 60 fF was taken. ph1 now rises on d2 instead of d4, which adds about 2 ns of track.
6. **Differential injection.** Read at 0.55 V, the isolation switches moved gp 1.2 mV more than gm. Most of that is the slope of the injection over the 16 mV between hold and tap, which scales both comparators of a pair alike. Read with the input on the threshold, the difference is -0.34 mV at comparator 0 and +0.05 mV at comparator 15. Dummies on inp and inm driven by the opposite clock did not change the difference (-1.26 against -1.22 mV at 0.55 V) and were not kept.
7. **Pedestal bows over the span.** The gate loads on the hold node (16 x 60 fF and the input pairs against C_H = 1.3 pF) take part of the top-plate charge past the bottom plate, and the pedestal is highest near 0.80 V at every corner. The widths of the two hold-side dummies alone left a best fit of 0.48 mV (a linear model from three runs a corner). Dummies of two channel lengths, refitted twice, gave 0.63 and then 0.55 mV measured (pedestal deck at 0.55, 0.80 and 1.05 V, fast mode), because the model is only linear near its base point. The sample_pedestal row (0.5 mV) is still missed.
8. **Tap residue.** When con falls, tap 0 sits about 1.3 mV above its ladder value in both modes at the slow corner. It is the same in every conversion, so the gate error after a step stays small, but it shifts main threshold 0. The tap recovery is set by the ladder and the comparator reset, not by the input path.
