# Interpolation error and decision time against tap level

**Failure.** The interpolated thresholds miss the 3 mV of the specification at every corner on the extracted slice: 5.05, 5.21 and 5.70 mV at tt, slow and fast in the final CI run of the input-path cut, at pair 0 or 1, falling smoothly to -1.4 to -2.9 mV at pair 14 (pair bench, VIN-referred). The attempts on the input path are in the design notes on the isolation switch (2/0.5 um and 0.75/0.4 um NMOS, larger gate capacitors) and on the rejoin after the reset; none of them moved the slope.

**Cause.** The model's characterisation locates it. Each comparator's decision time, from the CLK fall to its ready, was fitted on the transistor array against its input difference d from its own threshold, one set above and one below (`signoff sim signoff/latif.toml characterise --corner tt --at fast=1`, commit cb154bf). The table gives the fitted time at |d| = 0.5 LSB, where two neighbours meet at an interpolated threshold.

| Comparator | Tap (V) | Below its threshold (ns) | Above its threshold (ns) | tau below / above (ps) |
|---|---|---|---|---|
| 0 | 0.566 | 6.571 | 6.531 | 139 / 150 |
| 1 | 0.597 | 6.429 | 6.400 | 119 / 128 |
| 2 | 0.628 | 6.319 | 6.296 | 107 / 112 |
| 4 | 0.691 | 6.177 | 6.165 | 102 / 104 |
| 8 | 0.816 | 6.096 | 6.099 | 109 / 107 |
| 12 | 0.941 | 6.133 | 6.137 | 113 / 105 |
| 15 | 1.034 | 6.193 | 6.201 | 113 / 105 |

A comparator decides later the lower its tap: comparator 0 is 0.13 ns slower than comparator 1 and 0.43 ns slower than comparator 8. At interpolated threshold j, comparator j is above its threshold and comparator j + 1 below, so the race is biased toward the upper comparator by T_j,above - T_j+1,below, which is 0.10 ns at pair 0. The threshold moves up until the input difference pays for it, by that time over tau_j/d + tau_j+1/d (about 34 ps/mV at d = 7.8 mV), or about 3 mV before the fits' curvature is counted. The model carries nothing but these fits and the located main thresholds, and on them it puts interpolated threshold 0 at +4.61 mV from the midpoint of main thresholds 0 and 1 in the same run. Above the middle of the span the order turns and the errors change sign. The architecture's budget for this effect is a decision-time difference under 0.13 tau (about 14 ps) for one LSB of common mode, and the bottom pairs are seven times over it.

The model reproduces the slope at slow and fast too. The pair bench's own characterisation gives, on the array's inputs, the figures below (`signoff sim signoff/latif.toml pair --corner C --at fast=1`, commit 7ef2b0b, extracted slice).

| Corner | Transistors, pair 0 (mV) | Model, pair 0 (mV) | Transistors, pair 14 (mV) | Model, pair 14 (mV) | Worst difference (agreement_mv) |
|---|---|---|---|---|---|
| tt | +4.63 | +5.54 | -1.58 | -1.50 | 1.19 |
| slow | +4.97 | +6.86 | -1.94 | -1.95 | 1.89 |
| fast | +4.75 | +4.80 | -1.94 | -2.25 | 1.61 |

The model's figures here are referred to the tap midpoints as read in the pair passes, the transistors' to the same midpoints; agreement_mv compares the thresholds themselves.

**What would fix it.** The decision time must depend less on the tap level at the bottom of the span, where the input pair has least overdrive. The architecture names two ways: a tail whose current holds there (a lower or separate bias on vt, a tail device that stays in saturation at the bottom tap), or a systematic correction in each pair, such as a drawn skew of each time comparator graded from about -100 ps at pair 0 to +15 ps at pair 14 (tt). A graded skew breaks the one-slice layout, since every slice would differ. Both change the comparator or the slice, which is then redrawn and extracted, and the sigma, power, resolve and settling rows rerun.

**Status.** The interpolation row stays open in signoff/pending with its best figure (5.01 mV at tt on the extracted slice, pair bench on commit 7ef2b0b) and the three recorded attempts. This note and the design note on decision time against common mode are its analysis, and the row is a candidate for the lock's out-of-reach list.
