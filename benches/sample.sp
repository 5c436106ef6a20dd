LATIF sample: hold pedestal and full-scale step of latif_sample
* ============================================================================
* sample.sp   Sample-and-hold pedestal and settling
* ============================================================================

.include spice/latif_sample.spice
.include spice/latif_clock.spice
.include spice/latif_strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param per  = {fast > 0.5 ? 100n : 1u}
.param lsb  = {(vrefp - vrefn) / 32}
.param tlag = 5n

* Supplies and references
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vrn  vrn  0 {vrefn}
Rrn  vrn  vrefn 20

* Clock through a kit buffer
* CLK starts high and falls at n*per + per/2, the sampling edge of sample n.
Vclk clkd 0 pwl(0 {vdd}
+ {0.5*per} {vdd} {0.5*per+1n} 0 {1.0*per} 0 {1.0*per+1n} {vdd}
+ {1.5*per} {vdd} {1.5*per+1n} 0 {2.0*per} 0 {2.0*per+1n} {vdd}
+ {2.5*per} {vdd} {2.5*per+1n} 0 {3.0*per} 0 {3.0*per+1n} {vdd}
+ {3.5*per} {vdd} {3.5*per+1n} 0 {4.0*per} 0 {4.0*per+1n} {vdd}
+ {4.5*per} {vdd} {4.5*per+1n} 0 {5.0*per} 0 {5.0*per+1n} {vdd}
+ {5.5*per} {vdd} {5.5*per+1n} 0 {6.0*per} 0 {6.0*per+1n} {vdd}
+ {6.5*per} {vdd} {6.5*per+1n} 0 {7.0*per} 0 {7.0*per+1n} {vdd}
+ {7.5*per} {vdd} {7.5*per+1n} 0)
Xbclk clk clkd vddb 0 sg13g2_buf_2

* Input through the source impedance, 2 pF at the pin
* Samples 0 and 1 hold 0.55 V, 2 and 3 hold 0.80 V, 4 and 5 hold 1.05 V, and
* sample 6 follows the full-scale step down. Each step comes tlag after a
* sampling edge, once con has isolated the comparators at every corner.
Vsrc vsrc 0 pwl(0 0.55
+ {1.5*per+tlag} 0.55 {1.5*per+tlag+1n} 0.80
+ {3.5*per+tlag} 0.80 {3.5*per+tlag+1n} 1.05
+ {5.5*per+tlag} 1.05 {5.5*per+tlag+1n} 0.55)
Rin  vsrc vin 1k
Cpin vin  0   2p

* Device under test and its clock
Xclock clk ph1e ph1 ph1b con conb ckc ckreg vdd 0 latif_clock
Xdut   vin hold ph1e ph1 ph1b vdd 0 latif_sample

* Comparator inputs on the hold node
* Each inm sits on its tap voltage behind a ladder-like 10 kOhm and tap capacitor.
Xcmp0  hold tap0  ckc con conb vrefn th0  rdy0  vdd 0 latif_strongarm
Xcmp1  hold tap1  ckc con conb vrefn th1  rdy1  vdd 0 latif_strongarm
Xcmp2  hold tap2  ckc con conb vrefn th2  rdy2  vdd 0 latif_strongarm
Xcmp3  hold tap3  ckc con conb vrefn th3  rdy3  vdd 0 latif_strongarm
Xcmp4  hold tap4  ckc con conb vrefn th4  rdy4  vdd 0 latif_strongarm
Xcmp5  hold tap5  ckc con conb vrefn th5  rdy5  vdd 0 latif_strongarm
Xcmp6  hold tap6  ckc con conb vrefn th6  rdy6  vdd 0 latif_strongarm
Xcmp7  hold tap7  ckc con conb vrefn th7  rdy7  vdd 0 latif_strongarm
Xcmp8  hold tap8  ckc con conb vrefn th8  rdy8  vdd 0 latif_strongarm
Xcmp9  hold tap9  ckc con conb vrefn th9  rdy9  vdd 0 latif_strongarm
Xcmp10 hold tap10 ckc con conb vrefn th10 rdy10 vdd 0 latif_strongarm
Xcmp11 hold tap11 ckc con conb vrefn th11 rdy11 vdd 0 latif_strongarm
Xcmp12 hold tap12 ckc con conb vrefn th12 rdy12 vdd 0 latif_strongarm
Xcmp13 hold tap13 ckc con conb vrefn th13 rdy13 vdd 0 latif_strongarm
Xcmp14 hold tap14 ckc con conb vrefn th14 rdy14 vdd 0 latif_strongarm
Xcmp15 hold tap15 ckc con conb vrefn th15 rdy15 vdd 0 latif_strongarm

* Comparator output wires
* latif_strongarm is drawn only inside the slice and its schematic has no
* wire loads, so th and rdy get the extracted slice wiring here (9 and 24 fF).
* The latch outputs inside keep none, which moves only the decision time.
Xwth0  th0   0 cparasitic c=9f
Xwth1  th1   0 cparasitic c=9f
Xwth2  th2   0 cparasitic c=9f
Xwth3  th3   0 cparasitic c=9f
Xwth4  th4   0 cparasitic c=9f
Xwth5  th5   0 cparasitic c=9f
Xwth6  th6   0 cparasitic c=9f
Xwth7  th7   0 cparasitic c=9f
Xwth8  th8   0 cparasitic c=9f
Xwth9  th9   0 cparasitic c=9f
Xwth10 th10  0 cparasitic c=9f
Xwth11 th11  0 cparasitic c=9f
Xwth12 th12  0 cparasitic c=9f
Xwth13 th13  0 cparasitic c=9f
Xwth14 th14  0 cparasitic c=9f
Xwth15 th15  0 cparasitic c=9f
Xwrdy0  rdy0  0 cparasitic c=24f
Xwrdy1  rdy1  0 cparasitic c=24f
Xwrdy2  rdy2  0 cparasitic c=24f
Xwrdy3  rdy3  0 cparasitic c=24f
Xwrdy4  rdy4  0 cparasitic c=24f
Xwrdy5  rdy5  0 cparasitic c=24f
Xwrdy6  rdy6  0 cparasitic c=24f
Xwrdy7  rdy7  0 cparasitic c=24f
Xwrdy8  rdy8  0 cparasitic c=24f
Xwrdy9  rdy9  0 cparasitic c=24f
Xwrdy10 rdy10 0 cparasitic c=24f
Xwrdy11 rdy11 0 cparasitic c=24f
Xwrdy12 rdy12 0 cparasitic c=24f
Xwrdy13 rdy13 0 cparasitic c=24f
Xwrdy14 rdy14 0 cparasitic c=24f
Xwrdy15 rdy15 0 cparasitic c=24f

* Tap sources
Vt0  vt0  0 {vrefn + 1*lsb}
Vt1  vt1  0 {vrefn + 3*lsb}
Vt2  vt2  0 {vrefn + 5*lsb}
Vt3  vt3  0 {vrefn + 7*lsb}
Vt4  vt4  0 {vrefn + 9*lsb}
Vt5  vt5  0 {vrefn + 11*lsb}
Vt6  vt6  0 {vrefn + 13*lsb}
Vt7  vt7  0 {vrefn + 15*lsb}
Vt8  vt8  0 {vrefn + 17*lsb}
Vt9  vt9  0 {vrefn + 19*lsb}
Vt10 vt10 0 {vrefn + 21*lsb}
Vt11 vt11 0 {vrefn + 23*lsb}
Vt12 vt12 0 {vrefn + 25*lsb}
Vt13 vt13 0 {vrefn + 27*lsb}
Vt14 vt14 0 {vrefn + 29*lsb}
Vt15 vt15 0 {vrefn + 31*lsb}
Rt0  vt0  tap0  10k
Rt1  vt1  tap1  10k
Rt2  vt2  tap2  10k
Rt3  vt3  tap3  10k
Rt4  vt4  tap4  10k
Rt5  vt5  tap5  10k
Rt6  vt6  tap6  10k
Rt7  vt7  tap7  10k
Rt8  vt8  tap8  10k
Rt9  vt9  tap9  10k
Rt10 vt10 tap10 10k
Rt11 vt11 tap11 10k
Rt12 vt12 tap12 10k
Rt13 vt13 tap13 10k
Rt14 vt14 tap14 10k
Rt15 vt15 tap15 10k
Ct0  tap0  0 0.15p
Ct1  tap1  0 0.15p
Ct2  tap2  0 0.15p
Ct3  tap3  0 0.15p
Ct4  tap4  0 0.15p
Ct5  tap5  0 0.15p
Ct6  tap6  0 0.15p
Ct7  tap7  0 0.15p
Ct8  tap8  0 0.15p
Ct9  tap9  0 0.15p
Ct10 tap10 0 0.15p
Ct11 tap11 0 0.15p
Ct12 tap12 0 0.15p
Ct13 tap13 0 0.15p
Ct14 tap14 0 0.15p
Ct15 tap15 0 0.15p

* Core wires outside the blocks
Xwhold hold  0 cparasitic c=80f
Xwck   ckc   0 cparasitic c=60f
Xwcon  con   0 cparasitic c=60f
Xwconb conb  0 cparasitic c=60f

.save v(hold) v(con)
.tran {per/200} {6*per+per/2+10n}

* Held values when con falls
.meas tran hold_055 find v(hold) when v(con)={vdd/2} fall=2
.meas tran hold_080 find v(hold) when v(con)={vdd/2} fall=4
.meas tran hold_105 find v(hold) when v(con)={vdd/2} fall=6
.meas tran hold_stp find v(hold) when v(con)={vdd/2} fall=7

* Figures
.meas tran pedestal_055_mv param='(hold_055 - 0.55)*1000'
.meas tran pedestal_080_mv param='(hold_080 - 0.80)*1000'
.meas tran pedestal_105_mv param='(hold_105 - 1.05)*1000'
.meas tran pedestal_mv     param='max(abs(pedestal_055_mv), max(abs(pedestal_080_mv), abs(pedestal_105_mv)))'
.meas tran step_error_mv   param='abs(hold_stp - hold_055)*1000'
.end
