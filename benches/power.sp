LATIF power: supply and reference power over ten conversions
* ============================================================================
* power.sp   latif_core with the synthesised encoder as transistors
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc

Vfst fastd 0 {fast*vdd}
.include build/encoder/latif_encoder.spice

* Input
* Ten samples at code centres spread over the span (codes 1, 4, 7 ... 28).
Bsweep vsrc 0 v = vrefn + lsb*(1.5 + 3*min(9, max(0, floor((time - per/2 - 2n)/per) - 1)))

* Encoder, clocked by ckreg, out of reset before the first register edge
Vrst rstn 0 pwl(0 0 {per/4} 0 {per/4+1n} {vdd})
Xenc ckreg rstn
+ th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ code4 code3 code2 code1 code0 vdd 0 latif_encoder_gates
Xld4 code4 0 cparasitic c=5f
Xld3 code3 0 cparasitic c=5f
Xld2 code2 0 cparasitic c=5f
Xld1 code1 0 cparasitic c=5f
Xld0 code0 0 cparasitic c=5f

* Reference currents by direction
* A reference buffer dissipates whether it sources or sinks, so each
* direction of VREFP and VREFN counts by its magnitude.
Brp_out rp_out 0 v = max(-i(vrp), 0)
Brp_in  rp_in  0 v = max(i(vrp), 0)
Brn_out rn_out 0 v = max(-i(vrn), 0)
Brn_in  rn_in  0 v = max(i(vrn), 0)

* Power
.tran {per/200} {12*per}
.meas tran ivdd    avg i(vdd)     from={2*per} to={12*per}
.meas tran irp_out avg v(rp_out)  from={2*per} to={12*per}
.meas tran irp_in  avg v(rp_in)   from={2*per} to={12*per}
.meas tran irn_out avg v(rn_out)  from={2*per} to={12*per}
.meas tran irn_in  avg v(rn_in)   from={2*per} to={12*per}
.meas tran vdd_uw   param='-ivdd*vdd*1e6'
.meas tran vrefp_uw param='(irp_out + irp_in)*vrefp*1e6'
.meas tran vrefn_uw param='(irn_out + irn_in)*vrefn*1e6'
.meas tran total_uw param='vdd_uw + vrefp_uw + vrefn_uw'
.end
