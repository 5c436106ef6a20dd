LATIF decision time: two extracted slices about one interpolated threshold
* ============================================================================
* decision_slice.sp   Decision time of the extracted slice
* ============================================================================

.include build/signoff/latif_slice/netlists/latif_slice.spice
.include build/signoff/latif_slice/netlists/latif_tcomp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param lsb    = {(vrefp - vrefn) / 32}
.param pair   = 0
.param offset = 0

* Supplies and references
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vddk vddk 0 {vdd}
Vss  vss  0 0
Vvt  vtd  0 {vrefn}
Rvt  vtd  vt 20

* Clocks from kit cells
* The edges of latif_clock at the typical corner, one conversion: con and
* conb switch 2.3 ns and ckc rises 2.9 ns after the CLK fall at tfall. ckc
* falls again at treset, once every comparator has decided, so that the
* supply charge covers one whole conversion.
.param tfall  = 5n
.param toff   = {tfall+2.3n}
.param tck    = {tfall+2.9n}
.param treset = {tck+12n}
Vckc  ckcd  0 pwl(0 0 {tck-0.5n} 0 {tck+0.5n} {vdd} {treset-0.5n} {vdd} {treset+0.5n} 0)
Vcon  cond  0 pwl(0 {vdd} {toff-0.5n} {vdd} {toff+0.5n} 0)
Vconb conbd 0 pwl(0 0 {toff-0.5n} 0 {toff+0.5n} {vdd})
Xbckc  ckc  ckcd  vddk 0 sg13g2_buf_2
Xbcon  con  cond  vddb 0 sg13g2_buf_2
Xbconb conb conbd vddb 0 sg13g2_buf_2

* Clock loads of the other 12 comparators and the clock wires
* Each comparator's two push capacitors add about 29 fF to ckc in series
* with its gates.
Cckc  ckc  0 626f
Ccon  con  0 192f
Cconb conb 0 192f

* Taps of pair j through the ladder's tap impedance
* Comparators a and c sit on T(2j+1), b and d on T(2j+3).
.param tlo = {vrefn + (2*pair + 1)*lsb}
.param thi = {vrefn + (2*pair + 3)*lsb}
Vta tad 0 {tlo}
Rta tad tapa 10k
Cta tapa 0 37.5f
Vtb tbd 0 {thi}
Rtb tbd tapb 10k
Ctb tapb 0 37.5f
Vtc tcd 0 {tlo}
Rtc tcd tapc 10k
Ctc tapc 0 37.5f
Vtd tdd 0 {thi}
Rtd tdd tapd 10k
Ctd tapd 0 37.5f

* Inputs on split hold nodes
* a and b race at T(2j+2), one LSB from their taps, as the pair does at
* its interpolated threshold. c and d race 1 mV higher, for the slopes.
.param step = 1m
Vin  vin  0 {tlo + lsb + offset}
Rha  vin  holda 1k
Cha  holda 0 0.2p
Rhb  vin  holdb 1k
Chb  holdb 0 0.2p
Vinu vinu 0 {tlo + lsb + offset + step}
Rhc  vinu holdc 1k
Chc  holdc 0 0.2p
Rhd  vinu holdd 1k
Chd  holdd 0 0.2p

* Devices under test: slice 1 races at T(2j+2), slice 2 1 mV higher
Xs1 holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tcab vdd vss latif_slice
Xs2 holdc holdd tapc tapd ckc con conb vt thc thd rdyc rdyd tccd vdd vss latif_slice

* Loads as in the array
* Each ready also drives the time comparator across the slice seam and its
* 3 fF of seam wire, and every th one encoder input.
Xna  vss  rdya tna vdd vss latif_tcomp
Xnb  rdyb vss  tnb vdd vss latif_tcomp
Xnc  vss  rdyc tnc vdd vss latif_tcomp
Xnd  rdyd vss  tnd vdd vss latif_tcomp
Cwa  rdya 0 3f
Cwb  rdyb 0 3f
Cwc  rdyc 0 3f
Cwd  rdyd 0 3f
Xea  tha_n tha vddb 0 sg13g2_inv_1
Xeb  thb_n thb vddb 0 sg13g2_inv_1
Xec  thc_n thc vddb 0 sg13g2_inv_1
Xed  thd_n thd vddb 0 sg13g2_inv_1

.control
set num_threads=1

* Decision time from ckc to ready at half the supply. The race of a against
* b, and its slope against the input from c and d, give the interpolated
* threshold (mV from T(2j+2)) and the regeneration constant of each side,
* 15.6 mV from its tap. The ready's 20 to 80% rise is that of rdya.
foreach pair 0 3 7 14
  alterparam pair = $pair
  reset
  save ckc rdya rdyb rdyc rdyd vdd vdd#branch vddk#branch
  tran 5p 25n 0 10p
  let half = v(vdd)[0]/2
  meas tran tck when v(ckc)=half rise=1
  meas tran ta  when v(rdya)=half rise=1
  meas tran tb  when v(rdyb)=half rise=1
  meas tran tc  when v(rdyc)=half rise=1
  meas tran td  when v(rdyd)=half rise=1
  let da = 1e9*(ta - tck)
  let db = 1e9*(tb - tck)
  let dc = 1e9*(tc - tck)
  let dd = 1e9*(td - tck)
  let taua = 15625*(da - dc)
  let taub = 15625*(dd - db)
  let lo20 = 0.2*v(vdd)[0]
  let hi80 = 0.8*v(vdd)[0]
  meas tran r20 when v(rdya)=lo20 rise=1
  meas tran r80 when v(rdya)=hi80 rise=1
  let rise = 1e12*(r80-r20)
  let error = 1e3*(da - db)/((taua + taub)/15.625)

  * Supply energy of one conversion
  meas tran qdd integ vdd#branch from=1n to=25n
  meas tran qck integ vddk#branch from=1n to=25n
  let edd = -1e15*qdd*v(vdd)[0]/4
  let eck = -1e15*qck*v(vdd)[0]
  echo "pair $pair: above $&da below $&db ns, tau $&taua $&taub ps, error $&error mV, rise $&rise ps, energy $&edd fJ a comparator, ckc $&eck fJ"
end
.endc
.end
