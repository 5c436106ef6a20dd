* ============================================================================
* latif_strongarm.spice   NMOS-input StrongArm with ready NAND
* ============================================================================

.subckt latif_strongarm inp inm ckc con conb vt th rdy vdd vss

* Isolation switches
* A long channel lowers the NMOS threshold in this kit, so at L = 0.4 um the
* switch still conducts at the bottom of the span at the slow corner, where
* the PMOS is off (about 25 kOhm at 0.55 V). Its channel charge lands on the
* tap as con falls and moves the interpolated thresholds, so the NMOS is no
* wider than the gate settling after a full-scale step needs.
XMiSN inp con  gp vss sg13_lv_nmos w=0.75u l=0.4u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMiSP inp conb gp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMiRN inm con  gm vss sg13_lv_nmos w=0.75u l=0.4u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMiRP inm conb gm vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Hold-side dummies
* All 16 comparators inject into the floating hold node when con falls, and
* gp follows it while its switch is still on, which a tap held by the ladder
* does not. Half-size dummies on inp take that charge back.
XMdSN inp conb inp vss sg13_lv_nmos w=0.38u l=0.4u ng=1 ad=0.1292p as=0.1292p pd=1.44u ps=1.44u
XMdSP inp con  inp vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Gate hold and push capacitors
* An isolated gate follows the falling tail node through Cgs, and at the
* bottom of the span that starves the tail device, so the bottom comparators
* decide late and pull the interpolated thresholds up. The push capacitor
* lifts each gate as ckc rises and holds the tail node up. It is linear, so
* its share of the gate swing is the same at every corner. Its bottom plate
* is on ckc, which is low while the gates track, so the gate settles against
* the sum of both, about 53 fF. The push also lifts the top comparators'
* gates above the supply, where the pair has no gain before the latch, so
* their mismatch reaches the input whole at the slow corner.
XCgp gp vss cap_cmim w=4.6u l=4.6u
XCpp gp ckc cap_cmim w=3.65u l=3.65u
XCgm gm vss cap_cmim w=4.6u l=4.6u
XCpm gm ckc cap_cmim w=3.65u l=3.65u

* Input pair
* WL = 8 um2 for about 1.4 mV of Vth sigma a device; L = 0.5 um lowers Vth
* by 0.14 V at the bottom reference, cold. A larger pair loads the isolated
* gates, which then follow the tail node further.
XM1 xp gp tail vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
XM2 xm gm tail vss sg13_lv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u

* Current-defined tail
* The gate stays on vt, so the integration current is set from the first
* picosecond of compare at every corner and no switch threshold enters it.
* 8 um2 keeps its share of an interpolated threshold near 0.4 mV. A tail of
* less current and the same area (4/1 or 4/2 um) needs less push at the
* bottom but decides later at the top, where the pairs then fall further
* below their midpoints at the slow corner.
XMt tail vt foot vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* Footer
* Full swing on ckc. Its drop at the tail current is about 15 mV at the slow corner.
XMf foot ckc vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* Latch
* Near 1.03 V the pair is in triode when the latch fires, and an NMOS latch
* threshold then reaches the input at a gain near one. WL = 1.6 um2 halves its
* share. L stays at 0.4 um because a longer latch lets both outputs fall
* together far enough to fire the ready at the fast corner.
XM3 outn outp xp vss sg13_lv_nmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM4 outp outn xm vss sg13_lv_nmos w=4u l=0.4u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM5 outn outp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM6 outp outn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Reset
XM7 outn ckc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 outp ckc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM9 xp   ckc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM10 xm  ckc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Output inverters
* Equal loads on both outputs; the one on outp only balances.
XMoPn th   outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoNn th   outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMoPp thb  outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoNp thb  outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Ready NAND and buffer
* Two stacks in opposite order, so that either output falling sees the same
* pull-up load (j and j+1 decide opposite ways at the interpolation point).
* The NAND drives only the buffer, and the inverter pair turns the slow fall
* of an output near balance into a sharp ready edge, so that a load on rdy
* is not a delay that depends on the common mode.
XMrP1 rdyn outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrP2 rdyn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrN1 rdyn outn rna vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrN2 rna  outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrN3 rdyn outp rnb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrN4 rnb  outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbP1 rdyp rdyn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbN1 rdyp rdyn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbP2 rdy  rdyp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbN2 rdy  rdyp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Wire loads come from the extracted slice (build/layout/latif_slice.gds).
.ends latif_strongarm
