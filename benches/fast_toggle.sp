LATIF fast toggle: staircase at 1 MS/s with FAST changed between samples
* ============================================================================
* fast_toggle.sp   Codes around changes of FAST, 1 MHz clock
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=0
.include benches/core_rig.inc
.include benches/encoder_cosim.inc

* Mode
* FAST rises 25 ns before the sampling edge of sample 8 and falls 25 ns
* before that of sample 16, then rises again 25 ns after that of sample 22,
* so that both the tap kick and the parallel ladder's charge land at their
* worst moments.
.param tup1 = {8*per + per/2 - 25n}
.param tdn1 = {16*per + per/2 - 25n}
.param tup2 = {22*per + per/2 + 25n}
Vfst fastd 0 pwl(0 0 {tup1} 0 {tup1+1n} {vdd} {tdn1} {vdd} {tdn1+1n} 0 {tup2} 0 {tup2+1n} {vdd})

* Staircase, as in the convert deck
Bstair vsrc 0 v = vrefn + lsb*(0.5 + min(31, max(0, floor((time - per/2 - 5n)/per) + 1 - 2)))

* Expected code and read windows
* Sample n is registered at the CLK rise (n+1)*per. The first code sampled
* after each change of FAST (samples 8, 16 and 23) is not guaranteed and is
* left out.
Bwant want 0 v = min(31, max(0, floor((time - 2n)/per) - 1 - 2))
Vread rd 0 pulse(0 1 {per/4-2n} 0.1n 0.1n 4n {per})
Vskip ok 0 pwl(0 1 {9*per} 1 {9*per+1n} 0 {10*per} 0 {10*per+1n} 1
+ {17*per} 1 {17*per+1n} 0 {18*per} 0 {18*per+1n} 1
+ {24*per} 1 {24*per+1n} 0 {25*per} 0 {25*per+1n} 1)
Berr  err 0 v = v(rd) * v(ok) * abs(v(code) - v(want))
Ball  all 0 v = v(rd) * abs(v(code) - v(want))

.tran {per/200} {30*per}
.meas tran code_error_lsb max v(err) from={3*per} to={30*per}
.meas tran any_code_error_lsb max v(all) from={3*per} to={30*per}
.end
