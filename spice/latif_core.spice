* ============================================================================
* latif_core.spice   Sample-and-hold, comparator array and clocks
* ============================================================================

.subckt latif_core vin vrefp vrefn clk fast ckreg
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdd vss

* Clock phases
Xclock clk ph1e ph1 ph1b con conb ckc ckreg vdd vss latif_clock

* Sample-and-hold
Xsample vin hold ph1e ph1 ph1b vdd vss latif_sample

* Comparator array, every input on the hold node
Xarray hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ vrefp vrefn fast ckc con conb
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdd vss latif_array

* Hold wire across the array
Xwhold hold vss cparasitic c=80f
.ends latif_core
