# Push capacitors and buffered ready

This cell was drawn and run, and then not kept: the converter in the tree still has the comparator without push capacitors and with the unbuffered ready NAND. Section 5 gives the reason. The figures below are from the trial's own commits (6b506d7 to f0fa7be), which the history keeps on a branch merged without its changes, so that the trial can be checked out and rerun.

In the trial each gate of the comparator holds a second cap_cmim, 3.65 µm square (20 fF), from the gate to ckc, with its bottom plate (MINUS) on ckc, and the capacitor to vss is cut from 6.3 to 4.6 µm square. When ckc rises the push lifts both gates by the same step, which holds the tail node up at the bottom of the span, where the floating gates used to follow it down until the tail device left saturation. While the gates track, ckc is low, so they settle against the sum of both capacitors (53 fF, 60.5 fF before). The tail stays at 8/1 µm. The ready NAND keeps its two stacks in opposite order and drives only an inverter pair, whose output is rdy. Each inverter has a 2/0.13 µm PMOS and a 1/0.13 µm NMOS, and the buffer is drawn on the inner side of each comparator, next to the time comparator.

## 1. Trials

The trials were judged first on the decision-time deck, then on the pair bench. The deck `benches/decision_slice.sp` (`make decision-slice`) times two extracted slices about interpolated threshold j, one LSB from each tap, and predicts the threshold from the race of a against b and its slope; its ckc carries the push capacitors of the other 12 comparators (626 fF). The schematic deck (`make decision-cm`) decides about twice as fast and was used only to screen. Each row below gives the predicted thresholds of pairs 0, 3, 7 and 14 in mV at each corner, on the extracted slice of each trial's drawing.

| Push | Tail (µm) | Gate capacitor to vss (µm) | tt | slow | fast | Decision time at slow (ns) |
|---|---|---|---|---|---|---|
| None, cell of commit 12328c7 | 8/1 | 6.3 | +2.96 / +1.60 / +0.08 / +0.02 | +4.81 / +2.74 / +0.28 / −0.28 | +1.67 / +0.69 / −0.48 / +0.03 | 2.5 to 3.7 |
| 20 fF, buffer PMOS in the PMOS row | 8/1 | 4.6 | +0.20 / −0.20 / −0.31 / −0.22 | +0.42 / −0.07 / −0.63 / −1.45 | −0.17 / −0.48 / −0.69 / +0.43 | 3.3 to 4.1 |
| 14 fF | 4/1 | 5.1 | +0.57 / −0.07 / −0.33 / −0.37 | +0.99 / −0.09 / −0.82 / −2.10 | +0.10 / −0.08 / −0.60 / +0.22 | 4.4 to 5.5 |
| 14 fF | 4/2 | 5.1 | +0.51 / +0.05 / −0.50 / −0.93 | +1.10 / −0.16 / −1.16 / −2.67 | +0.18 / +0.21 / −0.53 / −0.40 | 5.7 to 7.3 |
| 10 fF | 4/2 | 5.5 | +0.76 / +0.39 / −0.21 / −0.58 | +1.94 / +0.47 / −0.67 / −2.36 | +0.22 / +0.27 / −0.08 / −0.13 | 5.7 to 6.8 |
| 20 fF, as drawn | 8/1 | 4.6 | +0.58 / +0.20 / +0.11 / +0.22 | +0.85 / +0.37 / −0.17 / −1.05 | +0.18 / −0.12 / −0.30 / +0.84 | 3.2 to 4.1 |

The first row ran with 276 fF on ckc and no buffer, the 14 and 10 fF rows with 545 and 480 fF. Moving the buffer's PMOS out of the PMOS row (last row) moved every pair by +0.35 to +0.46 mV at every corner. The first drawing coupled rdyp and rdy into gm alone (0.21 and 0.06 fF), and the NAND output starts to rise while the latch is still regenerating, which is the likely cause. It was not tested.

A tail of lower current with the same area (4/2 or 4/1 µm) moves the bottom pairs less but decides later everywhere (4.4 to 7.3 ns at slow against 3.2 to 4.1 ns) and pulls pair 14 at slow further down (−2.1 to −2.7 mV), because with the push the top comparators' pairs enter triode sooner. The 20 fF push with the 8/1 µm tail is the best of the trials at every corner, so it was drawn.

## 2. Pair bench

The pair bench (`signoff sim signoff/latif.toml pair --corner C --at fast=1 -j 1`) gives the interpolated thresholds from their tap midpoints, VIN-referred, on the extracted slice. The table gives the worst figure (interp_error_mv) and the thresholds at the bottom and the top.

| Corner | Drawing (commit) | interp_error_mv (pair) | Pair 0 | Pair 7 | Pair 13 | Pair 14 | CPU s |
|---|---|---|---|---|---|---|---|
| tt | before (12328c7) | 4.71 (1) | +4.31 | +0.12 | −1.60 | −0.85 | 1213 |
| slow | before (12328c7) | 4.79 (0) | +4.79 | +0.21 | −1.71 | −1.35 | 1348 |
| fast | before (12328c7) | 5.69 (1) | +4.72 | +1.21 | −3.00 | −2.05 | 1273 |
| fast | first drawing (6b506d7) | 3.47 (1) | +3.10 | +0.72 | −2.81 | −2.42 | 1488 |
| tt | as drawn (5fd03ce) | 2.20 (1) | +2.04 | +0.11 | −1.38 | −1.10 | 1425 |
| slow | as drawn (5fd03ce) | 2.63 (13) | +0.74 | −0.33 | −2.63 | −2.38 | 1681 |
| fast | as drawn (5fd03ce) | 3.93 (1) | +3.54 | +1.28 | −2.37 | −2.00 | 1405 |

The pair bench of the first drawing at slow ran into the bench's 30-minute limit, so the pair bench now has 45 minutes (signoff/latif.toml). The slow run of the drawn cell took 1681 CPU seconds against 1348 before, because every comparator now decides later at slow.

The push removes the slope at the bottom of the span at tt and slow, as the deck predicted: pair 0 moves from +4.3 to +2.0 mV at tt and from +4.8 to +0.7 mV at slow. At slow the top pairs now carry the worst figure (−2.63 mV at pair 13, against −1.71 mV before), because the push raises the top comparators' gates and their pairs enter triode sooner. At fast the pair bench keeps a slope of about 6 mV from pair 1 to pair 13 (+3.93 to −2.37 mV), which the deck does not show (its four pairs lie within 1.2 mV). Before the change the bench read 4 mV more than the deck at pair 0 at fast, 1.4 mV at tt and nothing at slow, so this part comes from the array around the comparators (clock edges from latif_clock, the ladder's taps, the shared vt), not from the comparator cell, and it was not traced. The gate shift contributes 1.6 mV of the slope at fast (−1.17 mV at pair 1, +0.33 mV at pair 13).

The extracted slice alone meets its row. `signoff run signoff/latif_slice.toml -j 1` on commit a3ed741 gives the figures below in mV from the tap midpoint, with DRC clean, LVS matching (84 devices and 15 ports) and 393 fF of extracted wiring.

| Corner | Position 0 | Position 7 |
|---|---|---|
| tt | −0.16 | −0.03 |
| slow | +0.41 | −1.28 |
| fast | +1.72 | +2.03 |

The planted fault (rdyb carried along comparator b) moves the fast figure to +4.28 mV, and the row catches it.

## 3. Ready edge

The table gives the 20 to 80% rise of rdya in the decision-time deck on the extracted slice, one LSB from the tap, at pair 0 (where it is slowest).

| Corner | Before (ps) | After (ps) |
|---|---|---|
| tt | 538 | 73 |
| slow | 841 | 95 |
| fast | 480 | 61 |

Before the change the NAND itself drove rdy, so its edge followed the slow fall of the deciding output, and a load on rdy became a delay that depended on the common mode. The inverter pair now gives the edge, and the NAND drives only the buffer's gates and its own 17.5 fF of wire.

## 4. Wiring and energy

The extracted wiring by net is summed over the C elements that touch each net (a coupling counts for both of its nets), for comparator a, which equals b.

| Net | Before (fF) | After (fF) |
|---|---|---|
| ckc | 23.9 | 35.4 |
| con | 24.2 | 25.2 |
| conb | 22.1 | 23.3 |
| vt | 21.4 | 21.6 |
| outn, outp | 28.6 each | 29.6 each |
| gp, gm | 19.8, 19.4 | 21.6, 21.2 |
| tail | 19.4 | 19.4 |
| xp, xm | 14.7, 14.6 | 14.8, 14.7 |
| foot | 9.3 | 9.3 |
| rdy (NAND output before) | 15.2 | 7.9 |
| rdyn (NAND output) | | 17.5 |
| rdyp (between the inverters) | | 9.7 |
| hold (inp) | 12.5 | 13.0 |
| tap (inm) | 6.8 | 7.8 |
| All C elements of the slice | 351.6 | 393.0 |

The push lines add 1.47 fF between ckc and each gate, equal on gp and gm within 0.01 fF, and the bottom plates of the four push capacitors add 11.5 fF to ckc. The ready chain adds 20 fF of switching wire a comparator. Placing the buffer's PMOS over its NMOS in a well of its own, beyond the PMOS row, saved 7.7 fF against the first drawing, which had it in the PMOS row.

The deck's supply energy gives the cost at tt. The comparator supply takes 76 to 86 fJ more a comparator a conversion than before (pairs 0 to 14), and the ckc driver 71 to 80 fJ more a comparator (both with the same ckc load in the deck). On the schematic comparator the buffer's devices add about 20 fJ and the push 17 to 25 fJ, and the ready chain's extra 20 fF of switching wire adds about 29 fJ. A first inverter of half the size (1/0.5 µm) would save 6 fJ. For 16 comparators at 10 MS/s that is about 25 µW (12 µW on ckc), against 3.2 µW of margin on the 120 µW row.

## 5. Mismatch at the top of the span

**Failure.** The mismatch bench at slow (`signoff sim signoff/latif.toml mismatch --corner slow --samples 8 --at fast=1 -j 3`, commit f0fa7be, extracted slice) fails at the top of the span on each of the six seeds that ran (seeds 7 and 8 were stopped unfinished). Thresholds that the bisection cannot locate within their one-LSB bracket, and located ones far from nominal, are listed below in mV.

| Seed | Not located | Worst located thresholds |
|---|---|---|
| 1 | main 11 and 14, interpolated 11, 13 and 14 | main 15 −23.7, main 12 −21.2, interpolated 12 −16.8 |
| 2 | main 15, interpolated 14 | interpolated 13 −20.8, main 13 −19.8 |
| 3 | main 12, 13 and 15, interpolated 12, 13 and 14 | main 14 −29.5, interpolated 11 +10.5 |
| 4 | main 14 and 15, interpolated 13 and 14 | main 13 +13.9, main 12 +12.0, interpolated 12 +10.3 |
| 5 | main 15 | main 14 −26.1, interpolated 13 −15.9, main 12 +15.4 |
| 6 | none | main 13 −28.6, interpolated 13 −28.6, main 14 −24.2, interpolated 12 −23.9 |

Before the change main threshold 15 had a sigma of 4.82 mV on the same 8 seeds, and every threshold was located.

**Cause.** The push lifts every gate by about a quarter of the supply when ckc rises (20 fF against about 55 fF of gate capacitance and pair load). A top comparator's gates then start the decision near an estimated 1.3 V with a 1.08 V supply (not measured), above the reset level of the pair's drains, so the pair is in triode from the start and gives little gain before the latch, and the mismatch of the tail, the latch and the pair reaches the input almost whole. Without mismatch both sides are slowed alike, which is presumably why the nominal pair bench reads only −2.6 mV there.

**Fix.** Not made. A linear push that is the same on every comparator lifts the top gates as far as the bottom ones, while only the bottom ones, where the tail leaves saturation, need it. The decision-time result stands as evidence of the cause of the interpolation slope, but this cell must not be taken as it is, since the 24-seed sigma row at tt is likely to fail the same way (1.03 V plus about 0.3 V against a 1.2 V supply); it was not run.

## 6. Open points

The interpolation row still misses at fast (3.93 mV against 3 mV) and sits just over the 2.5 mV aim at slow (2.63 mV). The two corners pull the push in opposite directions: at fast the bottom pairs need more of it, at slow the top pairs less. A push that grades with the tap level, stronger at the bottom, would serve both, but a MOS push does not grade alike over the corners, and every slice must stay the same. The part of the fast slope that comes from the array should be traced first, on the pair bench with the clock edges and the tail bias of the deck.

The change costs about 25 µW at 10 MS/s, which the 120 µW row cannot take. Narrowing the comparator (its small NMOS devices in a second row, so that the shared and shield tracks span 25 µm rather than 51 µm) and a smaller first buffer inverter are the savings in the slice, and they were not drawn. The ckc driver of latif_clock now sees about 460 fF more and must be widened to keep its edge. The power, resolve, sample_gate and settling rows were not rerun with the push.
