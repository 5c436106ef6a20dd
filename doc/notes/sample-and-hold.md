# Sample-and-hold first cut

These failures were met while sizing latif_sample against 16 comparators as its load, in runs at tt, slow and fast with reltol=1e-4.

1. **Bottom-plate switch charge.** When ph1e fell, the bottom-plate switch left -2.8 mV on the floating bottom plate, a constant pedestal of +1.7 mV. A dummy on the bottom plate, driven through an inverter from ph1e, removed it (+0.4, 0.0 and -0.3 mV at 0.55, 0.80 and 1.05 V with ideal phases).
2. **Half-size dummies over-cancelled.** With the comparators' gate capacitors on the hold node, the channel charge no longer splits in half, and the pedestal sloped across the span and swung by 2 mV between corners. The dummy widths (22.4 and 25.6 um) were fitted over three corners and three inputs, which left a worst pedestal of 0.89 mV. The sample_pedestal row (0.5 mV) is still missed and stands in the pending list. The fit depends on the strongarm's isolation switches, so it must be repeated when they change.
3. **Slow-corner tracking.** A 20 um top switch had about 1.5 kOhm near 0.6 V at the slow corner, and a full-scale step left about 10 mV. A 40 um switch with the NMOS at L = 0.4 um left 6.6 mV. The rest comes from the 1 um isolation switches of the comparators, which are nearly off near 0.55 V at the slow corner, so the gates lag the hold node. The sample_step row (0.5 mV) is still missed. In the same runs, 2 um isolation switches gave 4.1 mV, and 2 um switches with 50 fF gate capacitors gave 0.55 mV, which would cost common-mode accuracy of the interpolation.
4. **Longer NMOS isolation switches.** With the comparators' NMOS isolation switches at 2/0.5 um (lower Vth at the slow corner), the sample bench at the slow corner, fast mode, gave a step error of 4.5 mV and a pedestal of -5.5 mV at 0.55 V, against 6.6 and -0.8 mV with 1/0.13 um. The larger channel charge outweighs the faster tracking, so the change was not taken. Note that even with ideal isolation switches the hold node (2 pF plus 16 gate capacitors of 150 fF) settles through the 1 kOhm source for about six time constants in the 45 ns track phase, about 1 mV after a full-scale step.
