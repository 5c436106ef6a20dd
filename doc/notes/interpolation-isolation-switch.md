# Isolation switch moves the interpolated thresholds

**Failure.** With the input path that settles the gates after a full-scale step (2/0.5 um isolation NMOS, 2/0.13 um PMOS, half-size dummies on inp, 60 fF gate capacitors, 1.3 pF hold capacitor, early rejoin) and the comparator core with the tail gate on vt and a footer, the pair bench at tt put interpolated threshold 0 at +11.6 mV from its tap midpoint (VIN-referred; +9.2 mV on the split-input array), falling steadily to -2.6 mV at pair 14. At slow the even thresholds 0 to 8 left their one-LSB brackets, and at fast the worst was +18.0 mV. The taps read -4 to -6.6 mV at the bottom when con fell, against -0.6 to -0.9 mV in the first cut. The slice alone, with ideal taps behind 10 kOhm, showed only +1.8 to +2.4 mV at tt, so the error needs the ladder and the 16 comparators.

## 1. First runs

Each run in the table below is `signoff sim signoff/latif.toml pair --corner tt` on the schematic, with the comparator core of this cut.

| Input path | interp_error_mv | tap 0 at con fall |
|---|---|---|
| This cut, early rejoin | 11.70 | -3.7 mV |
| This cut, con rising at the reset as in the first cut | 11.57 | -4.2 mV |
| As above, no dummies on inp | 11.51 | -4.1 mV |
| As above, 150 fF gate capacitors | 9.05 | -3.9 mV |
| First-cut 1/0.13 um switches and 150 fF, this cut's hold capacitor and clock | 3.39 | -0.85 mV |
| First-cut input path, hold capacitor and clock | 2.72 | -0.62 mV |
| First cut, comparator core too | 1.81 | -0.64 mV |

## 2. Where the charge goes

The pair bench refers each interpolated threshold to the midpoint of its taps read where con crosses half the supply. At the bottom of the span the NMOS opens well before that, near con = V + Vt, and the tap's share of its channel charge has already pulled the tap down by then. The comparator holds gm from the instant its own switch opened, so the reference carries a kick that the gate does not.

A short array deck separated the two parts (latif_array as in the pair bench, every pair on the nominal T(2j+2), three conversions a pass at tt in fast mode). Its gates were read where d3 falls, just before con moves, and halfway from the fall of con to the rise of ckc. The change of gp - gm between the two readings, the part that a gate-referred reference would see, stayed within 0.65 mV for every switch of section 3 but the 0.5/0.5 um NMOS (1.3 mV at pair 14). The estimate that the bench sees (the same change, with the tap read at the con crossing) was +6.4 mV at the bottom pairs with the 2/0.5 um NMOS, and it followed the NMOS width at the bottom of the span and the PMOS width at the top. That estimate is the "array deck" column of the table in section 3.

The rest of the bench figure hardly depends on the switch. On the array it is +4.0 and +4.2 mV at pair 0 at tt for the two switches on which both the deck and the bench were run (0.75/0.5 and 0.75/0.4 um NMOS with the 1.5/0.13 um PMOS), and it falls to zero by pair 5. The likely cause is the common-mode dependence of the decision time described in isolated-gate-follows-tail.md. The two comparators of a pair sit 15.6 mV apart in common mode, their decision times at the bottom of the span depend on it, and the interpolated threshold moves up until the two are equal. This was not traced further. 100 fF gate capacitors took 0.7 mV off it and made the taps sit 2.5 mV higher at the middle of the ladder. At 150 fF the bench could not bracket thresholds 4, 6 and 8.

## 3. Switch sizes

Each row of the table below holds the isolation switches (both sides alike, dummies on inp at half the width of the switch, same L) with 60 fF gate capacitors unless stated. The pair figures are `signoff sim signoff/latif.toml pair --corner C --schematic` in fast mode, the gate figures `signoff sim signoff/latif.toml sample --corner slow --schematic --at fast=1`.

| NMOS | PMOS | Array deck, pairs 0 and 12, tt | pair tt | pair fast | gate_error_mv, slow |
|---|---|---|---|---|---|
| 2/0.5 | 2/0.13 | +6.4 (worst), -1.2 | 11.70 | | 0.31 |
| 1/0.5 | 2/0.13 | +1.8, -1.9 | | | 0.35 |
| 0.5/0.5 | 2/0.13 | 0.0, -1.7 | | | 0.54 |
| 1/0.5 | 1/0.13 | +3.5, +0.2 | | | 0.38 |
| 1/0.5 | 1.5/0.13 | +2.6, -1.1 | | | |
| 0.75/0.5 | 1.5/0.13 | +1.6, -1.3 | 5.81 | | 0.43 |
| 0.75/0.5 | 1/0.13 | +2.5, -0.3 | | | |
| 0.75/0.4 | 1.5/0.13 | +1.1, -1.1 | 5.27 | 6.53 | 0.45 |
| 0.75/0.4, 100 fF | 1.5/0.13 | | 4.61 | | |
| 0.75/0.4, 150 fF | 1.5/0.13 | | not located | | |
| 0.75/0.4 | 2/0.13 | | 4.72 | 5.82 | 0.42 |

The 0.5/0.5 um NMOS would remove the bottom part of the kick, but the gate of comparator 15 then settles to only 0.54 mV after the step down at the slow corner. A 150 fF tap capacitor in place of 37.5 fF took the array-deck estimate with the 0.75/0.5 um NMOS and 1.5/0.13 um PMOS from +1.6 to +1.4 mV at pair 0 and from -1.3 to -0.4 mV at pair 12, and it doubled the tap offset at the middle of the ladder (+10.8 mV against +5.6 mV), so the ladder keeps its small capacitors.

## 4. Slow corner

At the slow corner the bench stops before it measures: with the 0.75/0.4 um NMOS and 1.5/0.13 um PMOS every even threshold from 0 to 10 lies above its bracket. The array deck shows why. The taps sit from +1.3 mV at the ends to +11.0 mV at the middle of the ladder when con falls, the same in every conversion, a parabola set by the mean charge that the 16 gates return to the ladder at each rejoin. The bracket is centred on the nominal threshold, so it misses the tap midpoints of the middle pairs by themselves, and at pair 0 the tap midpoint (+2.2 mV) and the common-mode part take it past 7.5 mV. The switch part there is within 0.7 mV.

## 5. Gate settling and pedestal

The sample bench gives the figures in the table below for the 0.75/0.4 um NMOS and 2/0.13 um PMOS (`signoff sim signoff/latif.toml sample --corner C --schematic --at fast=F`). The gate settles within 0.5 mV at every corner in both modes. The worst pedestal of the three levels moved from 0.58, 0.55 and 0.42 mV at tt, slow and fast (gate-settling-and-rejoin.md, item 7) to 0.62, 0.58 and 0.64 mV, and the dummies of latif_sample were not refitted. The fast corner rose most, at 0.80 V. A likely cause, not checked, is that the narrower NMOS leaves the gates behind a higher resistance when the top plate opens, so that more of the top-plate switch's charge returns to the pin and the NMOS dummy overcompensates.

| Corner | Mode | gate_error_mv | pedestal_mv | 0.55 V | 0.80 V | 1.05 V |
|---|---|---|---|---|---|---|
| slow | 10 MS/s | 0.422 | 0.478 | -0.335 | +0.052 | -0.478 |
| slow | 1 MS/s | 0.022 | 0.578 | -0.383 | +0.009 | -0.578 |
| tt | 10 MS/s | 0.108 | 0.566 | +0.566 | +0.353 | -0.475 |
| tt | 1 MS/s | 0.021 | 0.615 | +0.544 | +0.291 | -0.615 |
| fast | 10 MS/s | 0.077 | 0.636 | +0.432 | +0.636 | -0.310 |
| fast | 1 MS/s | 0.027 | 0.540 | +0.376 | +0.540 | -0.473 |

## 6. Fix

The NMOS is now 0.75/0.4 um and the PMOS stays at 2/0.13 um, which brings the worst interpolated threshold at tt from 11.70 to 4.72 mV and at fast to 5.82 mV. The 3 mV row is still missed. What remains is the common-mode part of section 2 at the bottom pairs, which the switch cannot reach, and the tap offset at the slow corner. The slow corner was not rerun with the 2/0.13 um PMOS at this stage; section 7 has it on the extracted slice.

## 7. Extracted slice, rejoin after the reset

The slice layout now draws the 0.75/0.4 um NMOS and its dummy (0.38/0.4 um, on the layout grid, with Metal1 pads under the vias of the narrow diffusion), and the gates rejoin after the reset (rejoin-after-reset.md). The pair bench on the extracted slice (`signoff sim signoff/latif.toml pair --corner C`) gives the thresholds below, in mV from the tap midpoint, VIN-referred.

| Corner | Pair 0 | Pair 1 | Pair 3 | Pair 7 | Pair 11 | Pair 14 | Worst | Worst on the array's inputs | Taps from nominal |
|---|---|---|---|---|---|---|---|---|---|
| tt | +5.13 | +4.80 | +3.23 | +0.17 | -1.10 | -1.41 | 5.13 | 4.63 | -0.74 to +1.35 |
| slow | +5.25 | +4.65 | +2.66 | +0.23 | -1.05 | -1.68 | 5.25 | 4.97 | +0.24 to +1.22 |
| fast | +5.81 | +5.84 | +4.72 | +1.31 | -1.77 | -2.71 | 5.84 | 4.75 | -1.78 to +1.46 |

Each run made 42 conversions in 1021 to 1100 CPU seconds. The taps no longer bow, and the slow corner is located in its brackets. The slope from the bottom to the top pairs remains at every corner and is the part that section 2 put down to the common mode.
