* ============================================================================
* latif_tcomp.spice   NAND SR time comparator
* ============================================================================

.subckt latif_tcomp rlo rhi tc vdd vss

* Cross-coupled NANDs
* The racing input sits next to the output in each stack, so the first
* ready discharges its node without a precharged inner node behind it.
* L = 0.2 um halves the Vth mismatch of a minimum device.
XPa  q   rlo vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPb  q   qb  vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNa  q   rlo na  vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNb  na  qb  vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

XPc  qb  rhi vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPd  qb  q   vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNc  qb  rhi nc  vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNd  nc  q   vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Output inverters
* tc = NOT q, high when rlo rose first. The inverter on qb only balances.
XPo  tc  q   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNo  tc  q   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPob tcb qb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNob tcb qb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Wire loads come from the extracted layout (build/layout/latif_tcomp.gds).
.ends latif_tcomp
