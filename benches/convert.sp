LATIF convert: 32-step staircase at code centres
* ============================================================================
* convert.sp   Staircase through latif_core and the encoder
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc

Vfst fastd 0 {fast*vdd}
.include benches/encoder_cosim.inc

* Staircase
* Sample n (CLK fall at n*per + per/2) holds code n-2, clamped to 0..31. Each
* step comes 5 ns after the previous sampling edge, once the top plate has
* opened and con has fallen at every corner, so it settles for nearly a
* whole period.
Bstair vsrc 0 v = vrefn + lsb*(0.5 + min(31, max(0, floor((time - per/2 - 5n)/per) + 1 - 2)))

* Expected code
* The register takes sample n at the CLK rise (n+1)*per, half a period after
* the sampling edge, and holds it until the next rise.
Bwant want 0 v = min(31, max(0, floor((time - 2n)/per) - 1 - 2))

* Read windows
* A pulse, so that the simulator steps onto every window.
Vread rd 0 pulse(0 1 {per/4-2n} 0.1n 0.1n 4n {per})
Berr  err 0 v = v(rd) * abs(v(code) - v(want))

.tran {per/200} {35*per}
.meas tran code_error_lsb max v(err) from={3*per} to={35*per}
.end
