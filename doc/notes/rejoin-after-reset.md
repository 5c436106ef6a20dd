# Rejoin after the reset

**Failure.** With the gates rejoining a fixed delay after ckc rose (the early rejoin of gate-settling-and-rejoin.md, item 2), the jump bench on the extracted slice read 22 wrong codes at the slow corner in fast mode (`signoff sim signoff/latif.toml jump --corner slow`, isolation NMOS 0.75/0.4 um), and the crossing run at ff with wcs passives read 20 codes one low (doc/runs.md, section 2). The taps sat up to 12.8 mV above nominal at slow when con fell (pair bench, extracted slice), up to 13.5 mV at ff_wcs, and the bow was the same in every conversion.

**Cause.** Each decision pulls the isolated gates 130 to 190 mV down through Cgs as the tail falls. With the early rejoin the gates took that charge back from the hold node and the taps (121 fC at 0.55 V and 285 fC at 1.05 V from the hold node, sample bench at slow), and at the next CLK rise the reset lifted the tails, and with them the connected gates, the taps and the hold node. At slow, tap 8 fell 122 mV at the rejoin and rose 110 mV at the reset. The ladder takes such a kick back in its lowest mode, about R_total C_total / pi^2, some 22 ns at slow with about 320 fF on each tap, and the residue of the reset kick after the 54 ns to the next fall of con is of order 10 mV, largest at the middle of the ladder. It moves the main thresholds, and at the crossing runs it exceeds the 7.8 mV from a code centre to its threshold.

**Fix.** con is now d3 alone: it falls after the sampling edge as before and rises with d3 after the next CLK rise, 2.2 ns after ckc has fallen and 1.3 ns after ph1 has risen (clock bench at tt). The gates stay isolated through the decision and the reset, so the rise of the tail at the reset undoes the pull of its fall, and each gate rejoins close to the value that it left. This is the order of the first cut (DR5), which the early rejoin had replaced so that the gates would have most of the period to recover from the decision's pull (DR12); with the rejoin after the reset there is little left to recover from. The rejoin delay and its capacitor are gone from latif_clock. The clock bench orders the rejoin after the reset (gap_reset_rejoin_ns in clock_order), and the sample bench now takes the kickback as the charge that the pin's source delivers in the track phase at a constant input.

The sample bench gives the figures below at slow on the extracted slice (`signoff sim signoff/latif.toml sample --corner slow --at fast=F`), before (early rejoin) and after.

| Figure | Early rejoin, 10 MS/s | Rejoin after reset, 10 MS/s | Rejoin after reset, 1 MS/s | Unit |
|---|---|---|---|---|
| Charge taken from the input in one conversion, 0.55 V | 121 (from the hold node) | 7.3 (from the source) | 8.8 | fC |
| Charge taken from the input in one conversion, 1.05 V | 285 (from the hold node) | 18.1 (from the source) | 15.4 | fC |
| Pin disturbance behind 1 kOhm and 2 pF, 0.55 V | 10.7 | 3.3 | 3.3 | mV |
| Pin disturbance behind 1 kOhm and 2 pF, 1.05 V | 7.0 | 7.5 | 7.6 | mV |
| Tap 0 when con falls against the end of the previous hold phase | | +0.085 | +0.077 | mV |
| Pedestal at the gate, worst of 0.55, 0.80 and 1.05 V | 0.511 | 0.312 | 0.533 | mV |
| Gate error after full-scale steps | 0.851 | 0.786 | 0.182 | mV |

The pin disturbance at 1.05 V is mostly the closing of the top plate, which the rejoin does not change. The gate error at slow in fast mode is the lag of gp after the step down to 0.55 V, where both isolation devices are weak, and it stays over the 0.5 mV of the sample_gate row (see interpolation-isolation-switch.md for the switch sizes).

The NMOS hold-side dummy of latif_sample was then refitted from 7.5 to 7.59 um, which brings the worst pedestal of both modes to 0.40, 0.49 and 0.47 mV at tt, slow and fast (sample bench on commit 3b2ca02).
