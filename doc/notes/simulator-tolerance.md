# Simulator tolerance and the time race

**Failure.** With reltol=1e-4 and gear integration, one conversion of latif_core took about 19 CPU seconds (1091 time points a period at 10 MS/s, most of them at the clock edges and the decisions), so the pair bench alone would have needed about an hour a corner. With reltol=1e-3 and ngspice's default trtol of 7 it took half that, but the interpolated threshold of the bottom pair moved: in a slice sweep in 0.25 mV steps it switched between 3.0 and 3.5 mV, against 1.5 to 1.75 mV with reltol=1e-4. The time race between two ready signals is a few picoseconds a millivolt, below what the looser truncation-error control resolves.

**Fix.** The configuration sets reltol=1e-3, trtol=0.5 and gear. In the same slice sweep, that setting, reltol=1e-4 (trtol 7 and 1) and reltol=1e-5 all switched between 1.5 and 1.75 mV. Four conversions of latif_core took 50 CPU seconds, against 89 with reltol=1e-4.
