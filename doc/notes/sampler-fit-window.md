# Sampler fit on the settled residue

**Failure.** The pair bench at the fast corner and the mismatch bench at fast stopped in the model's threshold testbench with "threshold N: high below the located level" (`signoff sim signoff/latif.toml pair --corner fast --at fast=1`, commit cb154bf). The characterisation had given the model a sampler time constant of 9.28 ns at fast, against 0.71 ns at tt and 2.85 ns at slow.

**Cause.** The fit of the sampler's time constant started 3 ns after the CLK rise. At fast the hold node had settled by then, so the fit saw only the slow residue of the comparators' rejoin kick, a fraction of a millivolt decaying over several nanoseconds. With 9.28 ns the model's held value kept part of the previous input, so that a conversion depended on the level converted before it and the bisection could not confirm a threshold on both sides.

**Fix.** The fit starts at the CLK rise and keeps only the points where the hold node has left its start by more than 2 % of the step and still lies more than 2 % of the step from VIN, so that neither the wait for the top plate nor the settled residue enters (pytest case with a late switch and a 0.3 mV kick, which the old fit put at 4 ns). The model's threshold testbench also converts each level twice and takes the second code, so that a slow sampler cannot leave a memory of the previous level in a located threshold. After the fix the characterise bench gives 0.34, 0.62 and 0.55 ns at tt, slow and fast, and the pair bench's agreement_mv is 1.19, 1.89 and 1.61 mV (commit 7ef2b0b).
