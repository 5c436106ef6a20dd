# Encoder input hold after the ckc driver was widened

**Failure.** The CI run of commit e169364 (2026-12-24, `.ci/run` on a clean clone) failed the row encoder_input_hold: th and tc first changed 1.0046 ns after the ckreg rise at the fast corner at -40 C, against the 1.2 ns minimum input delay of the encoder's SDC (six values from 1.0046 to 2.6023 ns). The row was last run on commit a93d42f, where the same case gave 1.210 ns (doc/runs.md, section 7), and no run of the row was made between the two.

**Cause.** The ckc driver of latif_clock had been widened from 4/2 um to 14/7 um (predriver 1.2/0.6 to 3.2/1.6 um) for the push capacitors of a comparator trial ('ckc driver for the push load'). The push was not kept, but the driver was. Its falling ckc edge, which resets the latches, became about three times faster (85 ps against 264 ps at tt, clock bench), so the outputs fell about 0.2 ns sooner after ckreg. The hold margin had been 10 ps before the change, so any speed-up of the reset path was bound to break it.

**Fix.** The driver is back at 4/2 um with its 1.2/0.6 um predriver, which suits the 350 fF that ckc carries without push capacitors, and the starved pull-down of delay tap 1 is 6.5 um long instead of 5 um, which delays the rise of d1 and with it the fall of ckc (ckc = NOR(d1, d4)) and the rise of ph1 (AND(d1, d2)) by the same amount, so the order of the clock edges is unchanged and the track phase loses about 0.2 ns of its 50 ns.

| Circuit | encoder_input_hold, fast, -40 C | fast, 85 C | clock_order tt / slow / fast |
|---|---|---|---|
| 14/7 um driver, tap 1 at 5 um (CI of e169364) | 1.0046 ns | | 0.504 / 0.516 / 0.494 ns (design note 'ckc driver for the push load') |
| 4/2 um driver, tap 1 at 5 um | 1.2105 ns | 1.5481 ns | 0.521 / 0.554 / 0.494 ns |
| 4/2 um driver, tap 1 at 6.5 um (kept) | 1.3734 ns | 1.8128 ns | 0.521 / 0.553 / 0.494 ns |
| 4/2 um driver, tap 1 at 8 um | 1.5388 ns | 2.0914 ns | ngspice stopped at tt ('timestep too small' in the bench's CLK buffer) / 0.553 / 0.494 ns |

The figures are from `signoff sim signoff/latif.toml latch_reset --corner C --at fast=1 --at temp=-40,85` and `signoff sim signoff/latif.toml clock --corner C` on the uncommitted tree of each line, in this order, with the extracted slice and time comparator. The 8 um tap gave more margin, but its clock bench at tt stopped with a time-step error in the kit buffer that drives CLK; the cause was not looked for, and 6.5 um, which ran at every corner, was kept. The latch_reset bench at tt and slow with the kept circuit ran only in the CI run that follows this change.
