* ============================================================================
* latif_slice.spice   Two comparators and their time comparator
* ============================================================================

.subckt latif_slice holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tc vdd vss

* Comparators, mirrored about the time comparator
Xa holda tapa ckc con conb vt tha rdya vdd vss latif_strongarm
Xb holdb tapb ckc con conb vt thb rdyb vdd vss latif_strongarm

* Time comparator
Xt rdya rdyb tc vdd vss latif_tcomp

* Wire loads come from the extracted layout (build/layout/latif_slice.gds).
.ends latif_slice
