* ============================================================================
* latif_ladder.spice   Reference ladder with switched parallel ladder
* ============================================================================

.subckt latif_ladder vrefp vrefn fast
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd vss

* Main ladder, 32 units of 12.5 kOhm
* 0.8 x 6.5 um holds 5.2 um2 a unit, 166 um2 in all, for a tap sigma within 1 mV.
XRm0  tap0  vrefn vss rhigh w=0.8u l=6.5u b=0
XRm1  m2    tap0  vss rhigh w=0.8u l=6.5u b=0
XRm2  tap1  m2    vss rhigh w=0.8u l=6.5u b=0
XRm3  m4    tap1  vss rhigh w=0.8u l=6.5u b=0
XRm4  tap2  m4    vss rhigh w=0.8u l=6.5u b=0
XRm5  m6    tap2  vss rhigh w=0.8u l=6.5u b=0
XRm6  tap3  m6    vss rhigh w=0.8u l=6.5u b=0
XRm7  m8    tap3  vss rhigh w=0.8u l=6.5u b=0
XRm8  tap4  m8    vss rhigh w=0.8u l=6.5u b=0
XRm9  m10   tap4  vss rhigh w=0.8u l=6.5u b=0
XRm10 tap5  m10   vss rhigh w=0.8u l=6.5u b=0
XRm11 m12   tap5  vss rhigh w=0.8u l=6.5u b=0
XRm12 tap6  m12   vss rhigh w=0.8u l=6.5u b=0
XRm13 m14   tap6  vss rhigh w=0.8u l=6.5u b=0
XRm14 tap7  m14   vss rhigh w=0.8u l=6.5u b=0
XRm15 m16   tap7  vss rhigh w=0.8u l=6.5u b=0
XRm16 tap8  m16   vss rhigh w=0.8u l=6.5u b=0
XRm17 m18   tap8  vss rhigh w=0.8u l=6.5u b=0
XRm18 tap9  m18   vss rhigh w=0.8u l=6.5u b=0
XRm19 m20   tap9  vss rhigh w=0.8u l=6.5u b=0
XRm20 tap10 m20   vss rhigh w=0.8u l=6.5u b=0
XRm21 m22   tap10 vss rhigh w=0.8u l=6.5u b=0
XRm22 tap11 m22   vss rhigh w=0.8u l=6.5u b=0
XRm23 m24   tap11 vss rhigh w=0.8u l=6.5u b=0
XRm24 tap12 m24   vss rhigh w=0.8u l=6.5u b=0
XRm25 m26   tap12 vss rhigh w=0.8u l=6.5u b=0
XRm26 tap13 m26   vss rhigh w=0.8u l=6.5u b=0
XRm27 m28   tap13 vss rhigh w=0.8u l=6.5u b=0
XRm28 tap14 m28   vss rhigh w=0.8u l=6.5u b=0
XRm29 m30   tap14 vss rhigh w=0.8u l=6.5u b=0
XRm30 tap15 m30   vss rhigh w=0.8u l=6.5u b=0
XRm31 vrefp tap15 vss rhigh w=0.8u l=6.5u b=0

* Parallel ladder, 32 units of 1.25 kOhm
* 2.5 x 2.12 um holds 5.3 um2 a unit, 170 um2 in all. Its foot stays on vrefn
* in both modes, so it never floats.
XRp0  p1    vrefn vss rhigh w=2.5u l=2.12u b=0
XRp1  p2    p1    vss rhigh w=2.5u l=2.12u b=0
XRp2  p3    p2    vss rhigh w=2.5u l=2.12u b=0
XRp3  p4    p3    vss rhigh w=2.5u l=2.12u b=0
XRp4  p5    p4    vss rhigh w=2.5u l=2.12u b=0
XRp5  p6    p5    vss rhigh w=2.5u l=2.12u b=0
XRp6  p7    p6    vss rhigh w=2.5u l=2.12u b=0
XRp7  p8    p7    vss rhigh w=2.5u l=2.12u b=0
XRp8  p9    p8    vss rhigh w=2.5u l=2.12u b=0
XRp9  p10   p9    vss rhigh w=2.5u l=2.12u b=0
XRp10 p11   p10   vss rhigh w=2.5u l=2.12u b=0
XRp11 p12   p11   vss rhigh w=2.5u l=2.12u b=0
XRp12 p13   p12   vss rhigh w=2.5u l=2.12u b=0
XRp13 p14   p13   vss rhigh w=2.5u l=2.12u b=0
XRp14 p15   p14   vss rhigh w=2.5u l=2.12u b=0
XRp15 p16   p15   vss rhigh w=2.5u l=2.12u b=0
XRp16 p17   p16   vss rhigh w=2.5u l=2.12u b=0
XRp17 p18   p17   vss rhigh w=2.5u l=2.12u b=0
XRp18 p19   p18   vss rhigh w=2.5u l=2.12u b=0
XRp19 p20   p19   vss rhigh w=2.5u l=2.12u b=0
XRp20 p21   p20   vss rhigh w=2.5u l=2.12u b=0
XRp21 p22   p21   vss rhigh w=2.5u l=2.12u b=0
XRp22 p23   p22   vss rhigh w=2.5u l=2.12u b=0
XRp23 p24   p23   vss rhigh w=2.5u l=2.12u b=0
XRp24 p25   p24   vss rhigh w=2.5u l=2.12u b=0
XRp25 p26   p25   vss rhigh w=2.5u l=2.12u b=0
XRp26 p27   p26   vss rhigh w=2.5u l=2.12u b=0
XRp27 p28   p27   vss rhigh w=2.5u l=2.12u b=0
XRp28 p29   p28   vss rhigh w=2.5u l=2.12u b=0
XRp29 p30   p29   vss rhigh w=2.5u l=2.12u b=0
XRp30 p31   p30   vss rhigh w=2.5u l=2.12u b=0
XRp31 ptop  p31   vss rhigh w=2.5u l=2.12u b=0

* Mode inverter
Xfip    fastb fast vdd vdd           sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xfin    fastb fast vss vss           sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Top switch
* 160 um keeps its drop at 12.5 uA within 0.15 mV at the slow corner, so the
* top tap stays within 0.3 mV of the main ladder.
Xtop    ptop fastb vrefp vdd         sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* Tap switches
* They carry only mismatch current, but they must be below about 2 kOhm to
* join the ladders for kick recovery. L = 0.3 um (NMOS) and 0.2 um (PMOS)
* give the lowest threshold near 0.6 V at the slow corner.
Xs0n    tap0 fast p1 vss             sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs0p    tap0 fastb p1 vdd            sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs1n    tap1 fast p3 vss             sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs1p    tap1 fastb p3 vdd            sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs2n    tap2 fast p5 vss             sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs2p    tap2 fastb p5 vdd            sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs3n    tap3 fast p7 vss             sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs3p    tap3 fastb p7 vdd            sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs4n    tap4 fast p9 vss             sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs4p    tap4 fastb p9 vdd            sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs5n    tap5 fast p11 vss            sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs5p    tap5 fastb p11 vdd           sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs6n    tap6 fast p13 vss            sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs6p    tap6 fastb p13 vdd           sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs7n    tap7 fast p15 vss            sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs7p    tap7 fastb p15 vdd           sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs8n    tap8 fast p17 vss            sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs8p    tap8 fastb p17 vdd           sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs9n    tap9 fast p19 vss            sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs9p    tap9 fastb p19 vdd           sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs10n   tap10 fast p21 vss           sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs10p   tap10 fastb p21 vdd          sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs11n   tap11 fast p23 vss           sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs11p   tap11 fastb p23 vdd          sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs12n   tap12 fast p25 vss           sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs12p   tap12 fastb p25 vdd          sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs13n   tap13 fast p27 vss           sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs13p   tap13 fastb p27 vdd          sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs14n   tap14 fast p29 vss           sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs14p   tap14 fastb p29 vdd          sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs15n   tap15 fast p31 vss           sg13_lv_nmos w=15u l=0.3u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u
Xs15p   tap15 fastb p31 vdd          sg13_lv_pmos w=15u l=0.2u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* Tap capacitors, 37.5 fF
* Every comparator already puts about 0.2 pF on its tap. Under a kick every
* period, a small capacitor leaves the least residue when con falls, because
* a large one only holds the mean kick current across the ladder.
XCt0  tap0  vss cap_cmim w=5u l=5u
XCt1  tap1  vss cap_cmim w=5u l=5u
XCt2  tap2  vss cap_cmim w=5u l=5u
XCt3  tap3  vss cap_cmim w=5u l=5u
XCt4  tap4  vss cap_cmim w=5u l=5u
XCt5  tap5  vss cap_cmim w=5u l=5u
XCt6  tap6  vss cap_cmim w=5u l=5u
XCt7  tap7  vss cap_cmim w=5u l=5u
XCt8  tap8  vss cap_cmim w=5u l=5u
XCt9  tap9  vss cap_cmim w=5u l=5u
XCt10 tap10 vss cap_cmim w=5u l=5u
XCt11 tap11 vss cap_cmim w=5u l=5u
XCt12 tap12 vss cap_cmim w=5u l=5u
XCt13 tap13 vss cap_cmim w=5u l=5u
XCt14 tap14 vss cap_cmim w=5u l=5u
XCt15 tap15 vss cap_cmim w=5u l=5u

* Wire loads
* Tap wires to the comparators, reference rails and the switch gate lines
Xwt0  tap0  vss cparasitic c=10f
Xwt1  tap1  vss cparasitic c=10f
Xwt2  tap2  vss cparasitic c=10f
Xwt3  tap3  vss cparasitic c=10f
Xwt4  tap4  vss cparasitic c=10f
Xwt5  tap5  vss cparasitic c=10f
Xwt6  tap6  vss cparasitic c=10f
Xwt7  tap7  vss cparasitic c=10f
Xwt8  tap8  vss cparasitic c=10f
Xwt9  tap9  vss cparasitic c=10f
Xwt10 tap10 vss cparasitic c=10f
Xwt11 tap11 vss cparasitic c=10f
Xwt12 tap12 vss cparasitic c=10f
Xwt13 tap13 vss cparasitic c=10f
Xwt14 tap14 vss cparasitic c=10f
Xwt15 tap15 vss cparasitic c=10f
Xwrp  vrefp vss cparasitic c=40f
Xwrn  vrefn vss cparasitic c=40f
Xwf   fast  vss cparasitic c=30f
Xwfb  fastb vss cparasitic c=30f
.ends latif_ladder
