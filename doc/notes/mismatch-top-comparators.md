# Mismatch grows toward the top of the span

**Failure.** The mismatch bench at the typical corner, 24 seeds, fast mode (`signoff sim signoff/latif.toml mismatch --corner tt`), failed on seed 15: main threshold 15 ended at the lower edge of its one-LSB bracket (1.0190 V against 1.0344 V nominal), so the run stops as the plan requires and no sigma row gets a figure. Over the other 23 seeds, read from each run's log, the main-threshold sigma rises from 2.3 mV at comparator 0 to 5.3 and 5.4 mV at comparators 12 to 15, and the interpolated-threshold sigma from 2.8 to 4.9 mV. Eight of the 16 main and four of the 15 interpolated thresholds are over 4 mV.

**Cause.** The input pair alone gives 2.5 mV (10/0.5 um, A_VT 3.9 mV um). At the top of the span the tail node sits about 0.65 V up, so the pair leaves saturation soon after its drains start to fall, the pair's gain before regeneration drops, and the latch devices (2/0.2 um, 6.2 mV of Vth sigma for the NMOS) are divided by less. The bottom comparators, where the pair stays saturated longer, reach 2.3 mV.

**Fix.** Not made in this cut. The next attempt is a larger latch (about 1.6 um2 a device), which halves its share at the cost of a slower regeneration, and a check that the pair keeps its gain at 1.03 V of common mode at the slow corner. The sigma rows stand in the pending list until then.
