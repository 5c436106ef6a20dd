LATIF tcomp: input-referred time offset of latif_tcomp
* ============================================================================
* tcomp.sp   Time offset of the time comparator
* ============================================================================

.include spice/latif_tcomp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param skew  = 0
.param tedge = 1n

* Supplies
Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}

* Ready drivers
* Each ready is a kit NAND whose second input stays high, as the undecided
* output of a StrongArm does, fed through a kit buffer from a 1 ns PWL edge.
* skew is the lead of rhi over rlo at the PWL sources.
Vlo  outlod 0 pwl(0 {vdd} {tedge + skew/2} {vdd} {tedge + skew/2 + 1n} 0)
Vhi  outhid 0 pwl(0 {vdd} {tedge - skew/2} {vdd} {tedge - skew/2 + 1n} 0)
Xblo outlo outlod vddb 0 sg13g2_buf_1
Xbhi outhi outhid vddb 0 sg13g2_buf_1
Xnlo rlo outlo vdd vddb 0 sg13g2_nand2_1
Xnhi rhi outhi vdd vddb 0 sg13g2_nand2_1

* Loads as in the array
* Every ready also drives the neighbouring time comparator and 3 fF of wire,
* and tc drives one encoder input.
Xdut rlo rhi tc vdd 0 latif_tcomp
Xnbl vss rlo tcl vdd 0 latif_tcomp
Xnbh rhi vss tch vdd 0 latif_tcomp
Vss  vss 0 0
Cwlo rlo 0 3f
Cwhi rhi 0 3f
Xenc code tc vddb 0 sg13g2_inv_1

.control
set num_threads=1

* Bracket check, then bisection of the skew at which tc changes, read at
* the end of each 5 ns run, to a final cell of 0.02 ps. A skew within 0.02 ps
* of the offset can leave the latch undecided 1 ns after the readies rise.
* Each transient opens a plot of its own, so the search keeps its vectors in
* the const plot and carries each reading over in a variable.
setplot const
let span = 20e-12
let bracket = 0
foreach side -1 1
  setplot const
  let trial = $side * span
  alterparam skew = $&trial
  reset
  tran 0.5p 5n 0 2p
  let early = v(tc)[length(time) - 1] gt v(vdd)[length(time) - 1]/2
  set early = $&early
  setplot const
  if $early eq ($side lt 0)
    let bracket = bracket + 1
  end
end

if bracket eq 2
  let low = -span
  let high = span
  let step = 0
  while step lt 11
    let trial = (low + high)/2
    alterparam skew = $&trial
    reset
    tran 0.5p 5n 0 2p
    let early = v(tc)[length(time) - 1] gt v(vdd)[length(time) - 1]/2
    set early = $&early
    setplot const
    if $early
      let low = trial
    else
      let high = trial
    end
    let step = step + 1
  end
  let offset = 1e12*(low + high)/2
  echo "offset_ps = $&offset"
else
  echo "tcomp: the ready order does not decide tc at 20 ps either way"
end
.endc
.end
