LATIF jump: code centres in a scrambled order
* ============================================================================
* jump.sp   Every code once, 13 codes apart, through latif_core and the encoder
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc

Vfst fastd 0 {fast*vdd}
.include benches/encoder_cosim.inc

* Input sequence
* Sample n holds code 13(n-2) mod 32, so consecutive codes lie 13 or 19 codes
* apart and every time-comparator bit is read in both states. Samples 0 and 1
* hold code 0. Each step comes 5 ns after a sampling edge.
.param stride = 13
Bidx idx 0 v = max(0, floor((time - per/2 - 5n)/per) + 1 - 2)
Bcode_in cin 0 v = stride*v(idx) - 32*floor(stride*v(idx)/32)
Bjump vsrc 0 v = vrefn + lsb*(0.5 + v(cin))

* Expected code
* Sample n is registered at the CLK rise (n+1)*per.
Bwidx widx 0 v = max(0, floor((time - 2n)/per) - 1 - 2)
Bwant want 0 v = stride*v(widx) - 32*floor(stride*v(widx)/32)

* Read windows
Vread rd 0 pulse(0 1 {per/4-2n} 0.1n 0.1n 4n {per})
Berr  err 0 v = v(rd) * abs(v(code) - v(want))
Bbad  bad 0 v = v(rd) * (abs(v(code) - v(want)) > 0.5 ? 1 : 0)

.tran {per/200} {35*per}
.meas tran bad_time integ v(bad) from={3*per} to={35*per}
.meas tran wrong_codes param='bad_time/4.1n'
.meas tran worst_error_lsb max v(err) from={3*per} to={35*per}
.end
