# Isolated gates follow the tail node

**Failure.** With con low during compare, each comparator gate floats. On the first pair simulation (typical corner, ideal inputs, comparators 0 and 1 at T(2) = 0.581 V) the gate fell from 0.574 V to about 0.23 V as the tail node discharged. The pair was starved, the decision took 5.6 ns, and the interpolated threshold sat 4.1 mV from its midpoint. With con held high it sat 0.5 mV off and decided in 1.2 ns.

**Cause.** In reset the tail device is off and the tail node floats up to nearly the input common mode. At compare it must fall by Vth plus the overdrive, and an isolated gate follows it through Cgs, so the pair's Vgs and with it the integration speed depend on the common mode. A larger or longer tail device did not help (3.9 to 4.6 mV in the same sweep).

**Fix.** A 150 fF cap_cmim from each gate to vss holds the gate. The sweep gave 1.16 mV with 100 fF, 0.89 mV with 150 fF and 0.59 mV with 300 fF at the bottom pair, typical corner. 150 fF was taken for area and for the hold-node load. The isolation switches were widened to 1 um so that gate and capacitor still track within the reset and track phases.
