LATIF startup: conversions straight after the supplies and references ramp up
* ============================================================================
* startup.sp   Power-up of vt's filter and the first conversions
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include spice/latif_array.spice
.include spice/latif_core.spice

.param per   = {fast > 0.5 ? 100n : 1u}
.param lsb   = {(vrefp - vrefn) / 32}
.param tramp = 100n

* Supplies and references from zero
* VDD, VREFP and VREFN reach their values together at tramp, and the first
* sampling edge comes half a period later.
Vdd  vdd  0 pwl(0 0 {tramp} {vdd})
Vddb vddb 0 pwl(0 0 {tramp} {vdd})
Vrp  vrp  0 pwl(0 0 {tramp} {vrefp})
Vrn  vrn  0 pwl(0 0 {tramp} {vrefn})
Rrp  vrp  vrefp 20
Rrn  vrn  vrefn 20

* Clock and mode through kit buffers
Vclk clkd  0 pwl(0 0 {tramp} {vdd})
Vper clkp  0 pulse({vdd} 0 {tramp + per/2} 1n 1n {per/2-1n} {per})
Bclk clkg  0 v = min(v(clkd), v(clkp))
Xbclk clk  clkg  vddb 0 sg13g2_buf_2
Vfst fastd 0 pwl(0 0 {tramp} {fast*vdd})
Xbfst fast fastd vddb 0 sg13g2_buf_2

* Input
* Sample n is taken at the CLK fall tramp + n*per + per/2 and holds a code
* centre 1, 4, 7 ... 28, set 5 ns after the previous sampling edge.
Bsweep vsrc 0 v = vrefn + lsb*(1.5 + 3*min(9, max(0, floor((time - tramp - per/2 - 5n)/per) + 1)))
Rin  vsrc vin 1k
Cpin vin  0   2p

* Converter
Xdut vin vrefp vrefn clk fast ckreg
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdd 0 latif_core

* Wrong main decisions
* Each th is read 6 to 2 ns before the CLK rise that ends its conversion
* and compared with the code that sample n holds, where comparator j must
* read high above tap T(2j+1).
Vread rd 0 pulse(0 1 {tramp + per - 6n} 0.1n 0.1n 4n {per})
Bheld held 0 v = 1.5 + 3*min(9, max(0, floor((time - tramp)/per)))
Bwrong wrong 0 v = v(rd) * (
+ abs(u(v(th0) - vdd/2) - u(v(held) - 1)) + abs(u(v(th1) - vdd/2) - u(v(held) - 3))
+ + abs(u(v(th2) - vdd/2) - u(v(held) - 5)) + abs(u(v(th3) - vdd/2) - u(v(held) - 7))
+ + abs(u(v(th4) - vdd/2) - u(v(held) - 9)) + abs(u(v(th5) - vdd/2) - u(v(held) - 11))
+ + abs(u(v(th6) - vdd/2) - u(v(held) - 13)) + abs(u(v(th7) - vdd/2) - u(v(held) - 15))
+ + abs(u(v(th8) - vdd/2) - u(v(held) - 17)) + abs(u(v(th9) - vdd/2) - u(v(held) - 19))
+ + abs(u(v(th10) - vdd/2) - u(v(held) - 21)) + abs(u(v(th11) - vdd/2) - u(v(held) - 23))
+ + abs(u(v(th12) - vdd/2) - u(v(held) - 25)) + abs(u(v(th13) - vdd/2) - u(v(held) - 27))
+ + abs(u(v(th14) - vdd/2) - u(v(held) - 29)) + abs(u(v(th15) - vdd/2) - u(v(held) - 31)))

* vt from its final value, mV
Bvt vtoff 0 v = 1e3*(v(xdut.xarray.vt) - v(vrefn))

.save v(wrong) v(vtoff) v(vrefn) v(xdut.xarray.vt) v(xdut.ckc)
.tran {per/200} {tramp + 10*per}

* vt 1 ns before ckc rises (4.3 ns after the CLK fall at tt) in conversions
* 0 to 3 and 9, and its least value in the first 1.2 ns of conversion 9
.meas tran vt0_mv find v(vtoff) at={tramp + 0*per + per/2 + 3.3n}
.meas tran vt1_mv find v(vtoff) at={tramp + 1*per + per/2 + 3.3n}
.meas tran vt2_mv find v(vtoff) at={tramp + 2*per + per/2 + 3.3n}
.meas tran vt3_mv find v(vtoff) at={tramp + 3*per + per/2 + 3.3n}
.meas tran vt9_mv find v(vtoff) at={tramp + 9*per + per/2 + 3.3n}
.meas tran dip9_mv min v(vtoff) from={tramp + 9*per + per/2 + 4.3n} to={tramp + 9*per + per/2 + 5.5n}
.meas tran wrong_decisions max v(wrong) from={tramp} to={tramp + 10*per}
.end
