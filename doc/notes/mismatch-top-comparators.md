# Mismatch grows toward the top of the span

**Failure.** The mismatch bench at the typical corner, 24 seeds, fast mode (`signoff sim signoff/latif.toml mismatch --corner tt`), failed on seed 15: main threshold 15 ended at the lower edge of its one-LSB bracket (1.0190 V against 1.0344 V nominal), so the run stops as the plan requires and no sigma row gets a figure. Over the other 23 seeds, read from each run's log, the main-threshold sigma rises from 2.3 mV at comparator 0 to 5.3 and 5.4 mV at comparators 12 to 15, and the interpolated-threshold sigma from 2.8 to 4.9 mV. Eight of the 16 main and four of the 15 interpolated thresholds are over 4 mV.

**Cause.** The input pair alone gives 2.5 mV (10/0.5 um, A_VT 3.9 mV um). At the top of the span the tail node sits about 0.65 V up, so the pair leaves saturation soon after its drains start to fall, the pair's gain before regeneration drops, and the latch devices (2/0.2 um, 6.2 mV of Vth sigma for the NMOS) are divided by less. The bottom comparators, where the pair stays saturated longer, reach 2.3 mV.

**Attempts.** Three are recorded.

1. The first cut's 10/0.5 um pair and 2/0.2 um NMOS latch, above: 5.3 to 5.4 mV at main thresholds 12 to 15 at tt.
2. The pair at 16/0.5 um and the NMOS latch at 4/0.4 um (1.6 um2 a device). Every sigma row is met at 24 seeds at tt (worst main 3.49 mV, worst interpolated 2.78 mV), but on the 8 seeds at slow main threshold 15 reaches 4.82 mV (CI run of commit d707389, extracted slice).
3. The PMOS latch at 4/0.4 um as well (from 2/0.2 um), tried on the schematic slice at slow on the same 8 seeds (`signoff sim signoff/latif.toml mismatch --corner slow --samples 8` on a copy of commit f16bb60 without the slice layout, with and without the change). Main threshold 15 has a sigma of 6.11 mV before and 5.84 mV after, so the PMOS latch is not the cause, and the change was not kept.

**Analysis.** On the schematic at slow the figure is set by one seed. Main threshold 15 lies within 2.7 mV of nominal on six of the 8 seeds, at -7.6 mV on seed 5 and at +13.9 mV on seed 7 (+13.4 mV with the larger PMOS latch); the same seed gave +11.0 mV in the 1 MS/s run at tt (recorded runs, section 5.3). At the slow corner the top comparator's gates sit at 1.03 V with 1.08 V of supply, and the tail node rises to about 0.65 V, so the pair has little more than its threshold of overdrive and leaves saturation soon after its drains start to fall. Its gain before the latch takes over is then near one, and a mismatch that the pair would divide by its gain elsewhere (its own threshold at low overdrive, the tail and the latch NMOS through the drain nodes) reaches the input almost whole. The sigma of the other 30 thresholds is under 4 mV at slow. A fix needs more headroom for the top comparator, for example a PMOS-input comparator for the upper taps or a lower common mode at its gates, which changes the slice and its layout, so none was made in this cut.

