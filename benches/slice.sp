LATIF slice: interpolated threshold of latif_slice from its tap midpoint
* ============================================================================
* slice.sp   Interpolated threshold of the drawn slice
* ============================================================================

.include spice/latif_slice.spice
.include spice/latif_strongarm.spice
.include spice/latif_tcomp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fper     = 100n
.param lsb      = {(vrefp - vrefn) / 32}
.param position = 0
.param offset   = 0

* Supplies and references
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vrn  vrn  0 {vrefn}
Rrn  vrn  vrefn 20

* Tail bias, a share of the array's vt filter
* Two of the array's sixteen tails, so the resistor is eight times and the
* capacitor an eighth of latif_array's, which keeps the dip and the recovery.
XRvt vt vrefn 0 rhigh w=1u l=1.48u b=0
XCvt vt 0 cap_cmim w=70.7u l=70.7u

* Clocks from kit cells
* ckc, con and conb follow the edges of latif_clock at the typical corner:
* con and conb switch 2.3 ns and ckc rises 2.9 ns after CLK falls, ckc falls
* 1.4 ns and con and conb switch 3.3 ns after CLK rises. Two periods at
* 10 MHz, CLK falling at tfall and rising at tfall + fper/2.
.param tfall = {0.5*fper}
.param toff  = {tfall+2.3n}
.param tck   = {tfall+2.9n}
.param treset = {tfall+0.5*fper+1.4n}
.param ton   = {tfall+0.5*fper+3.3n}
Vckc  ckcd  0 pwl(0 0 {tck-0.5n} 0 {tck+0.5n} {vdd} {treset-0.5n} {vdd} {treset+0.5n} 0
+ {tck+fper-0.5n} 0 {tck+fper+0.5n} {vdd})
Vcon  cond  0 pwl(0 {vdd} {toff-0.5n} {vdd} {toff+0.5n} 0 {ton-0.5n} 0 {ton+0.5n} {vdd}
+ {toff+fper-0.5n} {vdd} {toff+fper+0.5n} 0)
Vconb conbd 0 pwl(0 0 {toff-0.5n} 0 {toff+0.5n} {vdd} {ton-0.5n} {vdd} {ton+0.5n} 0
+ {toff+fper-0.5n} 0 {toff+fper+0.5n} {vdd})
Xbckc  ckc  ckcd  vddb 0 sg13g2_buf_2
Xbcon  con  cond  vddb 0 sg13g2_buf_2
Xbconb conb conbd vddb 0 sg13g2_buf_2

* Clock loads of the other 14 comparators of the array
* Gate estimates a comparator: 11 fF on con (two 0.75/0.4 um NMOS and the
* 1/0.13 um PMOS dummy), 11 fF on conb (two 2/0.13 um PMOS and the 0.38/0.4
* um NMOS dummy) and 18 fF on ckc (footer and reset), each net with 60 fF of
* wire as in latif_clock.
Cckc  ckc  0 310f
Ccon  con  0 215f
Cconb conb 0 215f

* Taps of slice position 0 to 7 through the ladder's tap impedance
Vta  tad  0 {vrefn + (4*position + 1)*lsb}
Rta  tad  tapa 10k
Cta  tapa 0 37.5f
Vtb  tbd  0 {vrefn + (4*position + 3)*lsb}
Rtb  tbd  tapb 10k
Ctb  tapb 0 37.5f

* Input, offset from the tap midpoint, on split hold nodes
Vin  vin  0 {vrefn + (4*position + 2)*lsb + offset}
Rha  vin  holda 1k
Cha  holda 0 0.2p
Rhb  vin  holdb 1k
Chb  holdb 0 0.2p

* Device under test
Xdut holda holdb tapa tapb ckc con conb vt tha thb rdya rdyb tc vdd 0 latif_slice

* Loads as in the array
* Each ready also drives the time comparator across the slice seam and its
* 3 fF of seam wire; th and tc each drive one encoder input.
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

* For the bottom (0) and top (7) slice positions: bracket check at half an
* LSB either side of the tap midpoint, then eight halvings to a final cell
* of 0.06 mV. tc is read just before the second reset, after the second
* decision, so that the first conversion leaves the gates and taps with
* the charge of a real preceding decision. Each transient opens a plot of
* its own, so the search keeps its vectors in the const plot.
setplot const
let span = 8e-3
let found = 0
let worst = 0
foreach position 0 7
  setplot const
  alterparam position = $position
  let bracket = 0
  foreach side -1 1
    setplot const
    let trial = $side * span
    alterparam offset = $&trial
    reset
    save tc vdd
    tran 20p 198n 0 0.2n
    let above = v(tc)[length(time) - 1] gt v(vdd)[length(time) - 1]/2
    set above = $&above
    setplot const
    if $above eq ($side gt 0)
      let bracket = bracket + 1
    end
  end
  if bracket eq 2
    let low = -span
    let high = span
    let step = 0
    while step lt 8
      let trial = (low + high)/2
      alterparam offset = $&trial
      reset
      save tc vdd
      tran 20p 198n 0 0.2n
      let above = v(tc)[length(time) - 1] gt v(vdd)[length(time) - 1]/2
      set above = $&above
      setplot const
      if $above
        let high = trial
      else
        let low = trial
      end
      let step = step + 1
    end
    let result = 1e3*(low + high)/2
    let found = found + 1
    echo "slice position $position: $&result mV from the tap midpoint"
    if abs(result) gt abs(worst)
      let worst = result
    end
  else
    echo "slice: the input does not decide tc at half an LSB either way, position $position"
  end
end

if found eq 2
  echo "interp_error_mv = $&worst"
end
.endc
.end
