RC low-pass behind a DC source
* ============================================================================
* session_rc.sp
* RC low-pass for the ngspice session tests
* ============================================================================
* tau = 1 us
vin  in   0    dc 0
r1   in   out  1k
c1   out  0    1n
.option reltol=1e-4 method=gear
.save v(out) v(in)
.end
