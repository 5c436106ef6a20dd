# Timestep too small on vrefn

**Failure.** The first pair run at the typical corner stopped with "Timestep too small ... trouble with node vrefn" at 3.55 us, 4.6 ns after a sampling edge.

**Cause.** vrefn feeds all 16 tail gates (vt) through their switches. At the compare edge the switches charge about 0.5 pF of tail gates at once from a node that held only 40 fF of wire behind the bench's 20 Ohm, a time constant under 1 ps.

**Fix.** A 2 pF cap_cmim decouples vrefn inside latif_array. The same run then went past that point and finished.
