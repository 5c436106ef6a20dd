* ============================================================================
* latif_slice.spice   Two comparators and their time comparator
* ============================================================================

.subckt latif_slice holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tc vdd vss

* Comparators, mirrored about the time comparator
Xa holda tapa ckc con conb vt tha rdya vdd vss latif_strongarm
Xb holdb tapb ckc con conb vt thb rdyb vdd vss latif_strongarm

* Time comparator
Xt rdya rdyb tc vdd vss latif_tcomp

* Ready wires
* Equal by construction; the seam wires in the array carry the same load.
Xwa rdya vss cparasitic c=3f
Xwb rdyb vss cparasitic c=3f
.ends latif_slice
