LATIF power split: supply and reference power by block and by supply
* ============================================================================
* power_split.sp   The power bench with a supply for every block
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include spice/latif_clock.spice
.include spice/latif_sample.spice
.include spice/latif_array.spice
.include build/encoder/latif_encoder.spice

.param per = {fast > 0.5 ? 100n : 1u}
.param lsb = {(vrefp - vrefn) / 32}

* Supplies and references
* The blocks of latif_core are placed here one by one, each on a VDD of its
* own, so this deck follows latif_core by hand.
Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}
Vdda vdda 0 {vdd}
Vdde vdde 0 {vdd}
Vddb vddb 0 {vdd}
Vrp  vrp  0 {vrefp}
Vrn  vrn  0 {vrefn}
Rrp  vrp  vrefp 20
Rrn  vrn  vrefn 20

* Clock and mode through kit buffers
Vclk clkd  0 pulse({vdd} 0 {per/2} 1n 1n {per/2-1n} {per})
Vfst fastd 0 {fast*vdd}
Xbclk clk  clkd  vddb 0 sg13g2_buf_2
Xbfst fast fastd vddb 0 sg13g2_buf_2

* Input as in the power bench
Bsweep vsrc 0 v = vrefn + lsb*(1.5 + 3*min(9, max(0, floor((time - per/2 - 2n)/per) - 1)))
Rin  vsrc vin 1k
Cpin vin  0   2p

* latif_core, block by block
Xclock clk ph1e ph1 ph1b con conb ckc ckreg vddc 0 latif_clock
Xsample vin hold ph1e ph1 ph1b vdds 0 latif_sample
Xarray hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold hold
+ vrefp vrefn fast ckc con conb
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
+ vdda 0 latif_array
Xwhold hold 0 cparasitic c=80f

* Encoder
Vrst rstn 0 pwl(0 0 {per/4} 0 {per/4+1n} {vdd})
Xenc ckreg rstn
+ th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ tc14 tc13 tc12 tc11 tc10 tc9 tc8 tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ code4 code3 code2 code1 code0 vdde 0 latif_encoder_gates
Xld4 code4 0 cparasitic c=5f
Xld3 code3 0 cparasitic c=5f
Xld2 code2 0 cparasitic c=5f
Xld1 code1 0 cparasitic c=5f
Xld0 code0 0 cparasitic c=5f

* Reference currents by direction
Brp_out rp_out 0 v = max(-i(vrp), 0)
Brp_in  rp_in  0 v = max(i(vrp), 0)
Brn_out rn_out 0 v = max(-i(vrn), 0)
Brn_in  rn_in  0 v = max(i(vrn), 0)

.save i(vddc) i(vdds) i(vdda) i(vdde) v(rp_out) v(rp_in) v(rn_out) v(rn_in)
.tran {per/200} {12*per}

* Power by supply
.meas tran iclock  avg i(vddc)    from={2*per} to={12*per}
.meas tran isample avg i(vdds)    from={2*per} to={12*per}
.meas tran iarray  avg i(vdda)    from={2*per} to={12*per}
.meas tran iencode avg i(vdde)    from={2*per} to={12*per}
.meas tran irp_out avg v(rp_out)  from={2*per} to={12*per}
.meas tran irp_in  avg v(rp_in)   from={2*per} to={12*per}
.meas tran irn_out avg v(rn_out)  from={2*per} to={12*per}
.meas tran irn_in  avg v(rn_in)   from={2*per} to={12*per}
.meas tran vrefp_out_uw param='irp_out*vrefp*1e6'
.meas tran vrefp_in_uw  param='irp_in*vrefp*1e6'
.meas tran vrefn_out_uw param='irn_out*vrefn*1e6'
.meas tran vrefn_in_uw  param='irn_in*vrefn*1e6'

* Power by block
* The ladders take all of VREFP and VREFN, including the tap kicks that the
* comparators return through them. Their own VDD (the mode inverter) sits in
* the array's figure.
.meas tran sample_uw      param='-isample*vdd*1e6'
.meas tran ladders_uw     param='vrefp_out_uw + vrefp_in_uw + vrefn_out_uw + vrefn_in_uw'
.meas tran comparators_uw param='-iarray*vdd*1e6'
.meas tran clock_uw       param='-iclock*vdd*1e6'
.meas tran encoder_uw     param='-iencode*vdd*1e6'
.meas tran vdd_uw         param='sample_uw + comparators_uw + clock_uw + encoder_uw'
.meas tran total_uw       param='vdd_uw + ladders_uw'
.end
