# Isolation switch moves the interpolated thresholds

**Failure.** With the input path that settles the gates after a full-scale step (2/0.5 um isolation NMOS, 2/0.13 um PMOS, half-size dummies on inp, 60 fF gate capacitors, 1.3 pF hold capacitor, early rejoin) and the comparator core with the tail gate on vt and a footer, the pair bench at tt put interpolated threshold 0 at +11.6 mV from its tap midpoint (VIN-referred; +9.2 mV on the split-input array), falling steadily to -2.6 mV at pair 14. At slow the even thresholds 0 to 8 left their one-LSB brackets, and at fast the worst was +18.0 mV. The taps read -4 to -6.6 mV at the bottom when con fell, against -0.6 to -0.9 mV in the first cut. The slice alone, with ideal taps behind 10 kOhm, showed only +1.8 to +2.4 mV at tt, so the error needs the ladder and the 16 comparators.

**Runs.** Each is `signoff sim signoff/latif.toml pair --corner tt` on the schematic, with the comparator core of this cut.

| Input path | interp_error_mv | tap 0 at con fall |
|---|---|---|
| This cut, early rejoin | 11.70 | -3.7 mV |
| This cut, con rising at the reset as in the first cut | 11.57 | -4.2 mV |
| As above, no dummies on inp | 11.51 | -4.1 mV |
| As above, 150 fF gate capacitors | 9.05 | -3.9 mV |
| First-cut 1/0.13 um switches and 150 fF, this cut's hold capacitor and clock | 3.39 | -0.85 mV |
| First-cut input path, hold capacitor and clock | 2.72 | -0.62 mV |
| First cut, comparator core too | 1.81 | -0.64 mV |

**Cause.** The error follows the isolation switch, not the rejoin time, the dummies or the hold capacitor. The 2/0.5 um NMOS has about eight times the gate area of the 1/0.13 um device, and part of its channel charge goes into the tap when con falls, on every comparator at once. The taps read 3 to 6 mV low at the bottom when con falls, so the ladder has not recovered from the previous kicks. How the kick and the gate's share of it vary along the span has not been traced further.

**Fix.** Not made in this cut. The tap side of the switch only ever tracks a DC tap and the kick, so it can stay small while the hold side keeps the wide NMOS that settles a full-scale step; an injection this unequal then needs its own dummy on gm. A smaller NMOS at L = 0.5 um on both sides, with the settling margin that is left at slow (0.25 mV of 0.5 mV), is the other candidate.
