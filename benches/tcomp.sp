LATIF tcomp: input-referred time offset of latif_tcomp
* ============================================================================
* tcomp.sp   Time offset of the time comparator on StrongArm readies
* ============================================================================

.include spice/latif_slice.spice
.include spice/latif_strongarm.spice
.include spice/latif_tcomp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param lsb   = {(vrefp - vrefn) / 32}
.param vtap  = {vrefn + 15*lsb}
.param delta = 0

* Supplies and references
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vss  vss  0 0
Vrn  vrn  0 {vrefn}
Rrn  vrn  vrefn 20

* Tail bias, a share of the array's vt filter
* Two of the array's sixteen tails, so the resistor is eight times and the
* capacitor an eighth of latif_array's, which keeps the dip and the recovery.
XRvt vt vrefn 0 rhigh w=1u l=1.48u b=0
XCvt vt 0 cap_cmim w=70.7u l=70.7u

* Clocks from kit cells
* The edges of latif_clock at the typical corner for one conversion: con and
* conb switch 2.3 ns and ckc rises 2.9 ns after the CLK fall at tfall.
.param tfall = 5n
.param toff  = {tfall+2.3n}
.param tck   = {tfall+2.9n}
Vckc  ckcd  0 pwl(0 0 {tck-0.5n} 0 {tck+0.5n} {vdd})
Vcon  cond  0 pwl(0 {vdd} {toff-0.5n} {vdd} {toff+0.5n} 0)
Vconb conbd 0 pwl(0 0 {toff-0.5n} 0 {toff+0.5n} {vdd})
Xbckc  ckc  ckcd  vddb 0 sg13g2_buf_2
Xbcon  con  cond  vddb 0 sg13g2_buf_2
Xbconb conb conbd vddb 0 sg13g2_buf_2

* Clock loads of the other 14 comparators of the array
Cckc  ckc  0 310f
Ccon  con  0 215f
Cconb conb 0 215f

* Ready drivers
* The two comparators of a drawn slice, each tap on one level through the
* ladder's tap impedance, so that their readies have the same shape.
* Comparator a sees its input one LSB above its tap and decides high,
* comparator b one LSB below and decides low, as the pair around an
* interpolated threshold does. delta moves both inputs up, so that a decides
* sooner and rlo leads.
Vta  tad  0 {vtap}
Rta  tad  tapa 10k
Cta  tapa 0 37.5f
Vtb  tbd  0 {vtap}
Rtb  tbd  tapb 10k
Ctb  tapb 0 37.5f
Vha  had  0 {vtap + lsb + delta/2}
Rha  had  holda 1k
Cha  holda 0 0.2p
Vhb  hbd  0 {vtap - lsb + delta/2}
Rhb  hbd  holdb 1k
Chb  holdb 0 0.2p
Xdrv holda holdb tapa tapb ckc con conb vt tha thb rlo rhi tcs vdd vss latif_slice

* Device under test, loaded as a seam time comparator
* Each ready drives the slice's own time comparator and the device, as it
* drives two time comparators in the array, and 3 fF of seam wire. th and
* tc each drive one encoder input.
Xdut rlo rhi tc vdd vss latif_tcomp
Xwlo rlo vss cparasitic c=3f
Xwhi rhi vss cparasitic c=3f
Xea  tha_n tha vddb 0 sg13g2_inv_1
Xeb  thb_n thb vddb 0 sg13g2_inv_1
Xes  tcs_n tcs vddb 0 sg13g2_inv_1
Xenc code  tc  vddb 0 sg13g2_inv_1

.control
set num_threads=1

* Bracket check at delta = -span and +span, then bisection of delta at which
* tc changes, read 5 ns after ckc rises, to a final cell of 2 uV. Each run
* also reads the lead of rhi over rlo at half the supply, and the offset is
* the mean of that lead on the two sides of the final cell. Each transient
* opens a plot of its own, so the search keeps its vectors in the const plot.
setplot const
let span = 8e-3
let bracket = 0
foreach side -1 1
  setplot const
  let trial = $side * span
  alterparam delta = $&trial
  reset
  save tc rlo rhi vdd
  tran 2p 13n 0 2p
  let early = v(tc)[length(time) - 1] gt v(vdd)[length(time) - 1]/2
  set early = $&early
  setplot const
  if $early eq ($side gt 0)
    let bracket = bracket + 1
  end
end

if bracket eq 2
  let low = -span
  let high = span
  let lead_low = 0
  let lead_high = 0
  let step = 0
  while step lt 13
    let trial = (low + high)/2
    alterparam delta = $&trial
    reset
    save tc rlo rhi vdd
    tran 2p 13n 0 2p
    let half = v(vdd)[0]/2
    meas tran tlo when v(rlo)=half rise=1
    meas tran thi when v(rhi)=half rise=1
    let lead = tlo - thi
    let early = v(tc)[length(time) - 1] gt v(vdd)[length(time) - 1]/2
    set early = $&early
    set lead = $&lead
    setplot const
    if $early
      let high = trial
      let lead_high = $lead
    else
      let low = trial
      let lead_low = $lead
    end
    let step = step + 1
  end
  if lead_low * lead_high eq 0
    echo "tcomp: the bisection never closed the cell from both sides"
  else
    let offset = 1e12*(lead_low + lead_high)/2
    let delta_mv = 1e3*(low + high)/2
    echo "input difference at the change = $&delta_mv mV"
    echo "offset_ps = $&offset"
  end
else
  echo "tcomp: the input does not decide tc at 8 mV either way"
end
.endc
.end
