* ============================================================================
* array_rig.inc   Supplies, clock and latif_array with split inputs
* ============================================================================

.include spice/latif_array.spice

.param per = {fast > 0.5 ? 100n : 1u}

* Supplies and references
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vrp  vrp  0 {vrefp}
Vrn  vrn  0 {vrefn}
Rrp  vrp  vrefp 20
Rrn  vrn  vrefn 20

* Clock and mode through kit buffers
Vclk clkd 0 pulse({vdd} 0 {per/2} 1n 1n {per/2-1n} {per})
Vfst fastd 0 {fast*vdd}
Xbclk clk  clkd  vddb 0 sg13g2_buf_2
Xbfst fast fastd vddb 0 sg13g2_buf_2

* Clock phases, loaded by a sample-and-hold as in the core
Xclock clk ph1e ph1 ph1b con conb ckc ckreg vdd 0 latif_clock
Vsh  vsh 0 {(vrefp + vrefn)/2}
Rsh  vsh vsin 1k
Xsample vsin hold ph1e ph1 ph1b vdd 0 latif_sample

* Comparator array
Xarray in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ vrefp vrefn fast ckc con conb
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdd 0 latif_array
