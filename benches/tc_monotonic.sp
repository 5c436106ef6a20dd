LATIF tc monotonic: time comparator output against the input near an interpolated threshold
* ============================================================================
* tc_monotonic.sp   tc of the slice over a fine input staircase
* ============================================================================

.include spice/latif_slice.spice
.include spice/latif_strongarm.spice
.include spice/latif_tcomp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fper     = 100n
.param lsb      = {(vrefp - vrefn) / 32}
.param position = 0
.param first    = -4m
.param step     = 0.2m
.param steps    = 41

* Supplies and references
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vrn  vrn  0 {vrefn}
Rrn  vrn  vrefn 20

* Tail bias, a share of the array's vt filter
* Two of the array's sixteen tails, so the resistor is eight times and the
* capacitor an eighth of latif_array's.
XRvt vt vrefn 0 rhigh w=1u l=1.48u b=0
XCvt vt 0 cap_cmim w=70.7u l=70.7u

* Clocks from kit cells
* The edges of latif_clock at the typical corner, every period: con and conb
* switch 2.3 ns and ckc rises 2.9 ns after CLK falls, ckc falls 1.4 ns and
* con and conb switch 3.3 ns after CLK rises. CLK falls at fper/2 + n*fper.
.param tfall  = {0.5*fper}
.param toff   = {tfall+2.3n}
.param tck    = {tfall+2.9n}
.param treset = {tfall+0.5*fper+1.4n}
.param ton    = {tfall+0.5*fper+3.3n}
Vckc  ckcd  0 pulse(0 {vdd} {tck-0.5n} 1n 1n {treset-tck-1n} {fper})
Vcon  cond  0 pulse({vdd} 0 {toff-0.5n} 1n 1n {ton-toff-1n} {fper})
Vconb conbd 0 pulse(0 {vdd} {toff-0.5n} 1n 1n {ton-toff-1n} {fper})
Xbckc  ckc  ckcd  vddb 0 sg13g2_buf_2
Xbcon  con  cond  vddb 0 sg13g2_buf_2
Xbconb conb conbd vddb 0 sg13g2_buf_2

* Clock loads of the other 14 comparators of the array
Cckc  ckc  0 310f
Ccon  con  0 215f
Cconb conb 0 215f

* Taps through the ladder's tap impedance
Vta  tad  0 {vrefn + (4*position + 1)*lsb}
Rta  tad  tapa 10k
Cta  tapa 0 37.5f
Vtb  tbd  0 {vrefn + (4*position + 3)*lsb}
Rtb  tbd  tapb 10k
Ctb  tapb 0 37.5f

* Input staircase from the tap midpoint
* Conversion 0 sits on the first step, to leave the gates and taps the charge
* of a real decision, and conversion n >= 1 on step n - 1. Each step comes
* 2 ns after the gates have rejoined, 45 ns before con falls again.
Bin vin 0 v = vrefn + (4*position + 2)*lsb + first
+ + step*min(steps - 1, max(0, floor((time - ton - 2n)/fper)))
Rha  vin  holda 1k
Cha  holda 0 0.2p
Rhb  vin  holdb 1k
Chb  holdb 0 0.2p

* Device under test
Xdut holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tc vdd 0 latif_slice

* Loads as in the array
Vss  vss 0 0
Xnba vss rdya tcl vdd 0 latif_tcomp
Xnbb rdyb vss tch vdd 0 latif_tcomp
Cwa  rdya 0 3f
Cwb  rdyb 0 3f
Xea  tha_n tha vddb 0 sg13g2_inv_1
Xeb  thb_n thb vddb 0 sg13g2_inv_1
Xec  tc_n  tc  vddb 0 sg13g2_inv_1

.control
set num_threads=1

* Slice positions 0 and 7 hold interpolated thresholds 0 and 14. tc of
* conversion n is read at the CLK rise that ends it, before the reset. The
* run counts the changes of tc along the staircase; one change is monotonic.
setplot const
let failures = 0
foreach position 0 7
  setplot const
  alterparam position = $position
  reset
  save tc vdd
  tran 20p 4.2u 0 0.2n
  let half = v(vdd)[0]/2
  let n = 1
  let changes = 0
  let previous = -1
  let crossing = 0
  set levels = ""
  while n lt 42
    let tread = (n + 1)*100e-9 - 0.1e-9
    meas tran level find v(tc) at=$&tread
    let bit = level gt half
    if previous ge 0
      if bit ne previous
        let changes = changes + 1
        let crossing = 1e3*(-4e-3 + 0.2e-3*(n - 1.5))
      end
    end
    let previous = bit
    set levels = "$levels$&bit"
    let n = n + 1
  end
  echo "position $position tc: $levels"
  echo "position $position: $&changes changes of tc, last between steps at $&crossing mV from the tap midpoint"
  if changes ne 1
    let failures = failures + 1
  end
end
echo "nonmonotonic = $&failures"
.endc
.end
