RC into an exponential clamp
* ============================================================================
* session_clamp.sp
* RC into a stiff clamp that stops the transient
* ============================================================================
* Once vin steps to 1 V, ngspice stops with 'Timestep too small'.
vin  in   0    dc 0
r1   in   out  1k
c1   out  0    1n
b1   0    out  i = 1e-12*exp(200*v(out))
.end
