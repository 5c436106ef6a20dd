LATIF latch reset: ckreg rise to the first change of th or tc
* ============================================================================
* latch_reset.sp   Comparator outputs after the register clock edge
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc

Vfst fastd 0 {fast*vdd}

* Input half an LSB above T(16), so that th0 to th7 and tc7 are high
Vsrc vsrc 0 {vrefn + 16.5*lsb}

* Encoder inputs
* The routed encoder takes every th and tc into an sg13g2_buf_1 and clk into
* the sg13g2_buf_4 at the root of its clock tree.
Xinck    buf_ckreg ckreg vdd 0 sg13g2_buf_4
Xinth0   buf_th0   th0   vdd 0 sg13g2_buf_1
Xinth1   buf_th1   th1   vdd 0 sg13g2_buf_1
Xinth2   buf_th2   th2   vdd 0 sg13g2_buf_1
Xinth3   buf_th3   th3   vdd 0 sg13g2_buf_1
Xinth4   buf_th4   th4   vdd 0 sg13g2_buf_1
Xinth5   buf_th5   th5   vdd 0 sg13g2_buf_1
Xinth6   buf_th6   th6   vdd 0 sg13g2_buf_1
Xinth7   buf_th7   th7   vdd 0 sg13g2_buf_1
Xinth8   buf_th8   th8   vdd 0 sg13g2_buf_1
Xinth9   buf_th9   th9   vdd 0 sg13g2_buf_1
Xinth10  buf_th10  th10  vdd 0 sg13g2_buf_1
Xinth11  buf_th11  th11  vdd 0 sg13g2_buf_1
Xinth12  buf_th12  th12  vdd 0 sg13g2_buf_1
Xinth13  buf_th13  th13  vdd 0 sg13g2_buf_1
Xinth14  buf_th14  th14  vdd 0 sg13g2_buf_1
Xinth15  buf_th15  th15  vdd 0 sg13g2_buf_1
Xintc0   buf_tc0   tc0   vdd 0 sg13g2_buf_1
Xintc1   buf_tc1   tc1   vdd 0 sg13g2_buf_1
Xintc2   buf_tc2   tc2   vdd 0 sg13g2_buf_1
Xintc3   buf_tc3   tc3   vdd 0 sg13g2_buf_1
Xintc4   buf_tc4   tc4   vdd 0 sg13g2_buf_1
Xintc5   buf_tc5   tc5   vdd 0 sg13g2_buf_1
Xintc6   buf_tc6   tc6   vdd 0 sg13g2_buf_1
Xintc7   buf_tc7   tc7   vdd 0 sg13g2_buf_1
Xintc8   buf_tc8   tc8   vdd 0 sg13g2_buf_1
Xintc9   buf_tc9   tc9   vdd 0 sg13g2_buf_1
Xintc10  buf_tc10  tc10  vdd 0 sg13g2_buf_1
Xintc11  buf_tc11  tc11  vdd 0 sg13g2_buf_1
Xintc12  buf_tc12  tc12  vdd 0 sg13g2_buf_1
Xintc13  buf_tc13  tc13  vdd 0 sg13g2_buf_1
Xintc14  buf_tc14  tc14  vdd 0 sg13g2_buf_1

.control
set num_threads=1

* Two conversions at 10 MS/s, then the register edge at 200 ns
save vdd ckreg xdut.ckc th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
tran 0.5n 220n
let half = v(vdd)[0]/2
let start = 190n
let stop = 220n
meas tran t_ckreg when v(ckreg)=$&half rise=1 td=$&start
meas tran t_ckc when v(xdut.ckc)=$&half fall=1 td=$&start

* Falls after the edge
* Every output is low in reset, so an output that changes after the edge was
* high and falls. Far from the transition a time comparator races two fast
* comparators and may be either way, so each output is judged by its level
* before the edge.
let first_th = stop
let first_tc = stop
let falls = 0
let stuck = 0
foreach node th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
  meas tran before find v($node) at=$&start
  meas tran after find v($node) at=$&stop
  if after gt half
    let stuck = stuck + 1
    echo "latch_reset: $node is high after the reset"
  end
  if before gt half
    meas tran fall when v($node)=$&half fall=1 td=$&start
    let falls = falls + 1
    if fall lt first_th
      let first_th = fall
    end
  end
end
foreach node tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14
  meas tran before find v($node) at=$&start
  meas tran after find v($node) at=$&stop
  if after gt half
    let stuck = stuck + 1
    echo "latch_reset: $node is high after the reset"
  end
  if before gt half
    meas tran fall when v($node)=$&half fall=1 td=$&start
    let falls = falls + 1
    if fall lt first_tc
      let first_tc = fall
    end
  end
end

* Input at the transition between comparators 7 and 8
meas tran th7_before find v(th7) at=$&start
meas tran th8_before find v(th8) at=$&start
meas tran tc7_before find v(tc7) at=$&start
let placed = th7_before gt half & th8_before lt half & tc7_before gt half

* Figures
let ckc_ns = 1e9*(t_ckc - t_ckreg)
let th_first_ns = 1e9*(first_th - t_ckreg)
let tc_first_ns = 1e9*(first_tc - t_ckreg)
let first_change_ns = th_first_ns lt tc_first_ns ? th_first_ns : tc_first_ns
echo "falls = $&falls"
echo "ckc_ns = $&ckc_ns"
echo "th_first_ns = $&th_first_ns"
echo "tc_first_ns = $&tc_first_ns"
if placed & falls ge 9 & stuck eq 0
  echo "first_change_ns = $&first_change_ns"
else
  echo "latch_reset: transition found $&placed, $&falls outputs fell and $&stuck stayed high"
end
.endc
.end
