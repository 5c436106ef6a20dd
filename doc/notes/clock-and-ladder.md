# Clock and ladder first cut

1. **Late compare.** With a 0.6 um pull-up in the starved delay taps, CLK fall to ckc rise took 4.2 ns at the slow corner. A 0.45 um pull-up gives 3.55 ns, and the least gap between ordered clock edges is still 0.47 ns at the fast corner.
2. **Tap capacitor on the residual peak.** With 150 fF on every tap, a 0.7 fC kick on all taps each period left 0.72 mV at the next decision, slow corner, fast mode. The tap capacitors were tried at 37.5 fF, 150 fF, 0.73 pF, 1 pF and 2 pF. A large capacitor recovers better from a single kick but holds the mean kick current across the ladder when kicked every period (0.83 mV with 1 pF). 37.5 fF gives 0.68 mV, still over the 0.5 mV line of the budget. A 20 kOhm parallel ladder gave 0.19 mV at about 20 uW more; it is not taken in this cut.
