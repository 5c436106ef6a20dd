# Sampling instant over the span

**Failure.** The effective sampling instant at the gate of comparator 0 moves by 2.03 ns over the span at the slow corner, against the project's own limit of 0.5 ns (0.25 LSB at the steepest point of a full-scale 5 MHz sine). The row sampling_instant reads it from the aperture deck (benches/aperture.sp), which drives latif_core through the bench's 1 kOhm and 2 pF with ramps of +4 and -4 mV/ns that pass each of five levels at a sampling edge. The gate is read as d3 falls, just before the isolation switches open, and the pin as ph1e falls. Half the difference of (gate - pin) on the two ramps of a level, over the slope, is the instant against the fall of ph1e, and the pedestal cancels. The table gives the instants in ns in fast mode on the extracted slice (`signoff sim signoff/latif.toml aperture --corner C`, commit b53cc47 and the session run before it on the same circuit).

| Corner | 0.55 V | 0.65 V | 0.80 V | 0.95 V | 1.05 V | Spread |
|---|---|---|---|---|---|---|
| tt | -0.113 | -0.173 | -0.139 | +0.060 | +0.168 | 0.340 |
| slow | -1.713 | -1.794 | -0.316 | +0.103 | +0.237 | 2.031 |
| fast | +0.051 | +0.034 | +0.045 | +0.089 | +0.141 | 0.107 |

The gate-settling note measured -1.35 to +0.12 ns at slow with 2 mV/ns ramps at 0.65 to 0.95 V only. The ends of the span add 0.55 V, where the isolation switch is weakest, and 1.05 V, where the instant lies latest.

**Cause.** Bottom-plate sampling does not fix the instant here, because most of the capacitance on the hold node is not behind the bottom plate (DR20). The 16 gate capacitors of 60 fF and the input pairs' gate capacitance return to vss, about as much as the 1.3 pF of C_H. Once ph1e opens the bottom plate, C_H floats and holds its charge but no longer holds the hold node's voltage, so the gates and the hold node go on tracking through the top-plate switch until ph1 falls, and then share their charge through the isolation switches. The held value is thus set on the gate capacitors, and its instant is the fall of ph1 less the lag of each gate behind the pin. That lag is the top-plate switch's time constant plus the isolation switch's onto its gate. At the slow corner both are large where their devices are weak: the 0.75/0.4 um isolation NMOS is about 15 kOhm at 0.55 V (its PMOS is off there), and the top-plate switch peaks near 0.47 kOhm at 0.60 to 0.65 V, where its NMOS is nearly off and its PMOS is still weak (DC sweep of the kit's ss models at -40 C and 1.08 V, 40 um devices). At 1.05 V both switches are strong and the gates track into the ph1e to ph1 gap, so the instant lies after the fall of ph1e.

The hold node, read in the same runs, gives nearly the same instants as the gate (-1.54, -1.79 and +0.24 ns at 0.55, 0.65 and 1.05 V at slow), so the sharing is complete by the time con falls.

**Attempts.** Each was run at the slow corner on copies of the run's netlist with one change (ngspice on the deck that the bench writes, hold-node readings added). None of them meets the row.

| Change | 0.55 V | 0.65 V | 0.80 V | 0.95 V | 1.05 V | Spread |
|---|---|---|---|---|---|---|
| Present circuit | -1.713 | -1.794 | -0.316 | +0.103 | +0.237 | 2.031 |
| Top-plate NMOS at L = 1 um (lower threshold near 0.6 V) | -2.021 | -1.860 | -0.320 | +0.097 | +0.230 | 2.250 |
| Top-plate switch twice as wide (80/0.4 um NMOS, 80/0.2 um PMOS) | -1.296 | -1.116 | +0.028 | +0.327 | +0.448 | 1.744 |
| Isolation NMOS 2/0.4 um | -0.993 | -1.604 | -0.320 | +0.101 | +0.237 | 1.841 |
| Both of the last two | -0.552 | -0.940 | +0.026 | +0.327 | +0.448 | 1.388 |

A stronger top-plate switch takes the low levels in but moves the top of the span later, because the gates then follow the pin further into the gap between ph1e and ph1. A wider isolation NMOS helps only at 0.55 V and puts its channel charge on the taps when con falls (DR31, 9.91 mV of interpolation error with a 2/0.5 um NMOS). Doubling both still leaves 1.39 ns. Widening the switches by the factor of three that the row asks would add their channel charge to a pedestal fit that has 14 to 26 uV of room.

**What would fix it.** The held value must be taken on capacitance that the bottom plate freezes. The gate capacitors would return to the sampler's bottom plate instead of vss, so that the charge of the whole hold network is fixed when ph1e falls, and the isolation switches would need a time constant under about 0.3 ns at 0.55 V at slow. Both change the comparator and the slice, which is then redrawn, and the pedestal, gate settling and interpolation rows are rerun. The row stays open in signoff/pending with its best figure.
