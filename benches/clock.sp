LATIF clock: phase order and power of latif_clock at both rates
* ============================================================================
* clock.sp   Phase gaps and supply power of the clock
* ============================================================================

.include spice/latif_clock.spice
.include spice/latif_sample.spice
.include spice/latif_strongarm.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fper = 100n
.param sper = 1u
.param t1   = {3*fper}
.param lsb  = {(vrefp - vrefn) / 32}

* Supplies and references
* The clock and the switch drivers of the sample-and-hold have supplies of
* their own, so that their power is read alone.
Vdd  vdd  0 {vdd}
Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}
Vddb vddb 0 {vdd}
Vrn  vrn  0 {vrefn}
Rrn  vrn  vrefn 20

* Tail bias through the array's vt filter
XRvt vt vrefn 0 rhigh w=4u l=0.74u b=0
XCvt vt 0 cap_cmim w=200u l=200u

* Clock through a kit buffer
* Three periods at 10 MHz, then two at 1 MHz from t1. CLK starts high.
Vclk clkd 0 pwl(0 {vdd}
+ {0.5*fper} {vdd} {0.5*fper+1n} 0 {1.0*fper} 0 {1.0*fper+1n} {vdd}
+ {1.5*fper} {vdd} {1.5*fper+1n} 0 {2.0*fper} 0 {2.0*fper+1n} {vdd}
+ {2.5*fper} {vdd} {2.5*fper+1n} 0 {3.0*fper} 0 {3.0*fper+1n} {vdd}
+ {t1+0.5*sper} {vdd} {t1+0.5*sper+1n} 0 {t1+1.0*sper} 0 {t1+1.0*sper+1n} {vdd}
+ {t1+1.5*sper} {vdd} {t1+1.5*sper+1n} 0 {t1+2.0*sper} 0 {t1+2.0*sper+1n} {vdd})
Xbclk clk clkd vddb 0 sg13g2_buf_2

* Device under test
Xdut clk ph1e ph1 ph1b con conb ckc ckreg vddc 0 latif_clock

* Sample-and-hold on ph1e, ph1 and ph1b
Vsrc vsrc 0 {(vrefp + vrefn)/2}
Rin  vsrc vin 1k
Cpin vin  0   2p
Xsh  vin hold ph1e ph1 ph1b vdds 0 latif_sample
Xwhold hold 0 cparasitic c=80f

* Comparators on ckc, con and conb
Xcmp0  hold tap0  ckc con conb vt th0  rdy0  vdd 0 latif_strongarm
Xcmp1  hold tap1  ckc con conb vt th1  rdy1  vdd 0 latif_strongarm
Xcmp2  hold tap2  ckc con conb vt th2  rdy2  vdd 0 latif_strongarm
Xcmp3  hold tap3  ckc con conb vt th3  rdy3  vdd 0 latif_strongarm
Xcmp4  hold tap4  ckc con conb vt th4  rdy4  vdd 0 latif_strongarm
Xcmp5  hold tap5  ckc con conb vt th5  rdy5  vdd 0 latif_strongarm
Xcmp6  hold tap6  ckc con conb vt th6  rdy6  vdd 0 latif_strongarm
Xcmp7  hold tap7  ckc con conb vt th7  rdy7  vdd 0 latif_strongarm
Xcmp8  hold tap8  ckc con conb vt th8  rdy8  vdd 0 latif_strongarm
Xcmp9  hold tap9  ckc con conb vt th9  rdy9  vdd 0 latif_strongarm
Xcmp10 hold tap10 ckc con conb vt th10 rdy10 vdd 0 latif_strongarm
Xcmp11 hold tap11 ckc con conb vt th11 rdy11 vdd 0 latif_strongarm
Xcmp12 hold tap12 ckc con conb vt th12 rdy12 vdd 0 latif_strongarm
Xcmp13 hold tap13 ckc con conb vt th13 rdy13 vdd 0 latif_strongarm
Xcmp14 hold tap14 ckc con conb vt th14 rdy14 vdd 0 latif_strongarm
Xcmp15 hold tap15 ckc con conb vt th15 rdy15 vdd 0 latif_strongarm

* Comparator output wires
* latif_strongarm is drawn only inside the slice and its schematic has no
* wire loads, so th and rdy get the extracted slice wiring here (9 and 24 fF).
* The latch outputs inside keep none, which moves only the decision time.
Xwth0  th0   0 cparasitic c=9f
Xwth1  th1   0 cparasitic c=9f
Xwth2  th2   0 cparasitic c=9f
Xwth3  th3   0 cparasitic c=9f
Xwth4  th4   0 cparasitic c=9f
Xwth5  th5   0 cparasitic c=9f
Xwth6  th6   0 cparasitic c=9f
Xwth7  th7   0 cparasitic c=9f
Xwth8  th8   0 cparasitic c=9f
Xwth9  th9   0 cparasitic c=9f
Xwth10 th10  0 cparasitic c=9f
Xwth11 th11  0 cparasitic c=9f
Xwth12 th12  0 cparasitic c=9f
Xwth13 th13  0 cparasitic c=9f
Xwth14 th14  0 cparasitic c=9f
Xwth15 th15  0 cparasitic c=9f
Xwrdy0  rdy0  0 cparasitic c=24f
Xwrdy1  rdy1  0 cparasitic c=24f
Xwrdy2  rdy2  0 cparasitic c=24f
Xwrdy3  rdy3  0 cparasitic c=24f
Xwrdy4  rdy4  0 cparasitic c=24f
Xwrdy5  rdy5  0 cparasitic c=24f
Xwrdy6  rdy6  0 cparasitic c=24f
Xwrdy7  rdy7  0 cparasitic c=24f
Xwrdy8  rdy8  0 cparasitic c=24f
Xwrdy9  rdy9  0 cparasitic c=24f
Xwrdy10 rdy10 0 cparasitic c=24f
Xwrdy11 rdy11 0 cparasitic c=24f
Xwrdy12 rdy12 0 cparasitic c=24f
Xwrdy13 rdy13 0 cparasitic c=24f
Xwrdy14 rdy14 0 cparasitic c=24f
Xwrdy15 rdy15 0 cparasitic c=24f

* Tap sources behind a ladder-like 10 kOhm
Vt0  vt0  0 {vrefn + 1*lsb}
Vt1  vt1  0 {vrefn + 3*lsb}
Vt2  vt2  0 {vrefn + 5*lsb}
Vt3  vt3  0 {vrefn + 7*lsb}
Vt4  vt4  0 {vrefn + 9*lsb}
Vt5  vt5  0 {vrefn + 11*lsb}
Vt6  vt6  0 {vrefn + 13*lsb}
Vt7  vt7  0 {vrefn + 15*lsb}
Vt8  vt8  0 {vrefn + 17*lsb}
Vt9  vt9  0 {vrefn + 19*lsb}
Vt10 vt10 0 {vrefn + 21*lsb}
Vt11 vt11 0 {vrefn + 23*lsb}
Vt12 vt12 0 {vrefn + 25*lsb}
Vt13 vt13 0 {vrefn + 27*lsb}
Vt14 vt14 0 {vrefn + 29*lsb}
Vt15 vt15 0 {vrefn + 31*lsb}
Rt0  vt0  tap0  10k
Rt1  vt1  tap1  10k
Rt2  vt2  tap2  10k
Rt3  vt3  tap3  10k
Rt4  vt4  tap4  10k
Rt5  vt5  tap5  10k
Rt6  vt6  tap6  10k
Rt7  vt7  tap7  10k
Rt8  vt8  tap8  10k
Rt9  vt9  tap9  10k
Rt10 vt10 tap10 10k
Rt11 vt11 tap11 10k
Rt12 vt12 tap12 10k
Rt13 vt13 tap13 10k
Rt14 vt14 tap14 10k
Rt15 vt15 tap15 10k

* Encoder register on ckreg
Xff0 q0 ckreg th0 vdd vdd 0 sg13g2_dfrbpq_1
Xff1 q1 ckreg th1 vdd vdd 0 sg13g2_dfrbpq_1
Xff2 q2 ckreg th2 vdd vdd 0 sg13g2_dfrbpq_1
Xff3 q3 ckreg th3 vdd vdd 0 sg13g2_dfrbpq_1
Xff4 q4 ckreg th4 vdd vdd 0 sg13g2_dfrbpq_1

* Array wires on the clock nets
Xwck   ckc  0 cparasitic c=60f
Xwcon  con  0 cparasitic c=60f
Xwconb conb 0 cparasitic c=60f

.save v(clk) v(ph1e) v(ph1) v(ph1b) v(con) v(conb) v(ckc) v(ckreg) i(Vddc) i(Vdds)
.tran 0.5n {t1+2*sper}

* Edges of the second 10 MHz period
.param half = {vdd/2}
.meas tran t_clk_rise  when v(clk)={half}   rise=2
.meas tran t_clk_fall  when v(clk)={half}   fall=2
.meas tran t_ckreg_r   when v(ckreg)={half} rise=2
.meas tran t_ckc_f     when v(ckc)={half}   fall=2
.meas tran t_ph1_r     when v(ph1)={half}   rise=2
.meas tran t_ph1b_f    when v(ph1b)={half}  fall=2
.meas tran t_ph1e_f    when v(ph1e)={half}  fall=2
.meas tran t_ph1_f     when v(ph1)={half}   fall=2
.meas tran t_ph1b_r    when v(ph1b)={half}  rise=2
.meas tran t_ph1e_r    when v(ph1e)={half}  rise=2
.meas tran t_con_f     when v(con)={half}   fall=2
.meas tran t_conb_r    when v(conb)={half}  rise=2
.meas tran t_ckc_r     when v(ckc)={half}   rise=2
.meas tran t_con_r     when v(con)={half}   rise=2
.meas tran t_conb_f    when v(conb)={half}  fall=2

* Gaps in the order of the clock table
* A complementary pair counts from its earlier edge when it must follow and
* from its later edge when it must lead.
.meas tran gap_ckreg_ckc_ns  param='(t_ckc_f - t_ckreg_r)*1e9'
.meas tran gap_ckc_ph1_ns    param='(min(t_ph1_r, t_ph1b_f) - t_ckc_f)*1e9'
.meas tran gap_ph1e_ph1_ns   param='(min(t_ph1_f, t_ph1b_r) - t_ph1e_f)*1e9'
.meas tran gap_ph1_ph1e_ns   param='(t_ph1e_r - max(t_ph1_f, t_ph1b_r))*1e9'
.meas tran gap_ph1e_con_ns   param='(min(t_con_f, t_conb_r) - t_ph1e_r)*1e9'
.meas tran gap_con_ckc_ns    param='(t_ckc_r - max(t_con_f, t_conb_r))*1e9'
* The gates rejoin after the comparators have been reset.
.meas tran gap_reset_rejoin_ns param='(min(t_con_r, t_conb_f) - t_ckc_f)*1e9'
.meas tran min_gap_ns param='min(min(min(gap_ckreg_ckc_ns, gap_ckc_ph1_ns), min(gap_ph1e_ph1_ns, gap_ph1_ph1e_ns)), min(min(gap_ph1e_con_ns, gap_con_ckc_ns), gap_reset_rejoin_ns))'
.meas tran clk_to_ckc_ns     param='(t_ckc_r - t_clk_fall)*1e9'
.meas tran rejoin_ns         param='(t_con_r - t_ckc_f)*1e9'

* ckc edges, 20 to 80 percent
.meas tran ckc_rise trig v(ckc) val={0.2*vdd} rise=2 targ v(ckc) val={0.8*vdd} rise=2
.meas tran ckc_fall trig v(ckc) val={0.8*vdd} fall=2 targ v(ckc) val={0.2*vdd} fall=2
.meas tran ckc_rise_ps param='ckc_rise*1e12'
.meas tran ckc_fall_ps param='ckc_fall*1e12'

* Supply power over one period at each rate
.meas tran i_clock_fast avg i(Vddc) from={fper+10n}    to={2*fper+10n}
.meas tran i_drive_fast avg i(Vdds) from={fper+10n}    to={2*fper+10n}
.meas tran i_clock_slow avg i(Vddc) from={t1+0.25*sper} to={t1+1.25*sper}
.meas tran i_drive_slow avg i(Vdds) from={t1+0.25*sper} to={t1+1.25*sper}
.meas tran power_10msps_uw param='-(i_clock_fast + i_drive_fast)*vdd*1e6'
.meas tran power_1msps_uw  param='-(i_clock_slow + i_drive_slow)*vdd*1e6'
.end
