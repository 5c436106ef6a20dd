* ============================================================================
* core_rig.inc   Supplies, buffers and latif_core for the converter benches
* ============================================================================

.include spice/latif_array.spice
.include spice/latif_core.spice

.param per = {fast > 0.5 ? 100n : 1u}
.param lsb = {(vrefp - vrefn) / 32}

* Supplies and references
* The bench buffers have a supply of their own, so that power counts the IP alone.
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vrp  vrp  0 {vrefp}
Vrn  vrn  0 {vrefn}
Rrp  vrp  vrefp 20
Rrn  vrn  vrefn 20

* Clock and mode through kit buffers
* CLK starts high, falls at n*per + per/2 (sampling edge of sample n) and
* rises at n*per. The deck drives fastd, so that a run can change the mode.
Vclk clkd 0 pulse({vdd} 0 {per/2} 1n 1n {per/2-1n} {per})
Xbclk clk  clkd  vddb 0 sg13g2_buf_2
Xbfst fast fastd vddb 0 sg13g2_buf_2

* Input through the source impedance, 2 pF at the pin
Rin  vsrc vin 1k
Cpin vin  0   2p

* Converter
Xdut vin vrefp vrefn clk fast ckreg
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdd 0 latif_core
