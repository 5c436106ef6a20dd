LATIF sample: comparator gates after full-scale steps, pedestal and kickback
* ============================================================================
* sample.sp   Gate settling, pedestal and kickback on latif_core
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc
Vfst fastd 0 {fast*vdd}

* Input sequence
* Samples 0 to 2 hold 0.55 V, 3 to 5 hold 1.05 V, 6 holds 0.55 V, 7 and 8
* hold 0.80 V, and 9 and 10 sit on the thresholds of comparators 0 and 15.
* Each step comes 3 ns after the CLK rise that starts its track phase, once
* the top plate has closed at every corner, so that the pin cannot settle
* ahead of the hold node.
.param tlag = 3n
Vsrc vsrc 0 pwl(0 0.55
+ {3*per+tlag} 0.55 {3*per+tlag+1n} 1.05
+ {6*per+tlag} 1.05 {6*per+tlag+1n} 0.55
+ {7*per+tlag} 0.55 {7*per+tlag+1n} 0.80
+ {9*per+tlag} 0.80 {9*per+tlag+1n} {vrefn + lsb}
+ {10*per+tlag} {vrefn + lsb} {10*per+tlag+1n} {vrefp - lsb})

.save v(vin) v(vsrc) i(Vsrc) v(xdut.hold) v(xdut.con) v(xdut.ckc) v(xdut.xclock.d3)
+ v(xdut.xarray.xs0.xa.gp) v(xdut.xarray.xs0.xa.gm)
+ v(xdut.xarray.xs7.xb.gp) v(xdut.xarray.xs7.xb.gm)
+ v(xdut.xarray.tap0) v(xdut.xarray.tap15) v(xdut.xarray.rdy0) v(xdut.xarray.rdy15)
.tran {per/200} {10*per+per/2+10n}

* ============================================================================
* Gates when con falls
* ============================================================================
* Each gate is read as d3 falls, just before con falls and the isolation
* switches inject, for samples 1, 2 (0.55 V), 3, 4, 5 (1.05 V), 6 (0.55 V)
* and 8 (0.80 V).
.meas tran gp00_1 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=2
.meas tran gp00_2 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran gp00_3 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=4
.meas tran gp00_4 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=5
.meas tran gp00_5 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran gp00_6 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=7
.meas tran gp00_8 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=9
.meas tran gm00_1 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=2
.meas tran gm00_2 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran gm00_3 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=4
.meas tran gm00_4 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=5
.meas tran gm00_5 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran gm00_6 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=7
.meas tran gp15_1 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=2
.meas tran gp15_2 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran gp15_3 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=4
.meas tran gp15_4 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=5
.meas tran gp15_5 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran gp15_6 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=7
.meas tran gm15_1 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=2
.meas tran gm15_2 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran gm15_3 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=4
.meas tran gm15_4 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=5
.meas tran gm15_5 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran gm15_6 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=7
.meas tran hold_2 find v(xdut.hold) when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran hold_5 find v(xdut.hold) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran hold_8 find v(xdut.hold) when v(xdut.xclock.d3)={vdd/2} fall=9

* Step errors against the settled samples 2 and 5
.meas tran down_gp00_mv param='(gp00_6 - gp00_2)*1000'
.meas tran down_gm00_mv param='(gm00_6 - gm00_2)*1000'
.meas tran down_gp15_mv param='(gp15_6 - gp15_2)*1000'
.meas tran down_gm15_mv param='(gm15_6 - gm15_2)*1000'
.meas tran up_gp00_mv   param='(gp00_3 - gp00_5)*1000'
.meas tran up_gm00_mv   param='(gm00_3 - gm00_5)*1000'
.meas tran up_gp15_mv   param='(gp15_3 - gp15_5)*1000'
.meas tran up_gm15_mv   param='(gm15_3 - gm15_5)*1000'
.meas tran gate_error_mv param='max(max(max(abs(down_gp00_mv), abs(down_gm00_mv)), max(abs(down_gp15_mv), abs(down_gm15_mv))), max(max(abs(up_gp00_mv), abs(up_gm00_mv)), max(abs(up_gp15_mv), abs(up_gm15_mv))))'

* Settling of the references themselves, sample to sample
.meas tran repeat_mv param='1000*max(max(max(abs(gp00_2 - gp00_1), abs(gm00_2 - gm00_1)), max(abs(gp15_2 - gp15_1), abs(gm15_2 - gm15_1))), max(max(abs(gp00_5 - gp00_4), abs(gm00_5 - gm00_4)), max(abs(gp15_5 - gp15_4), abs(gm15_5 - gm15_4))))'

* ============================================================================
* Pedestal at the gate
* ============================================================================
.meas tran pedestal_055_mv param='(gp00_2 - 0.55)*1000'
.meas tran pedestal_080_mv param='(gp00_8 - 0.80)*1000'
.meas tran pedestal_105_mv param='(gp00_5 - 1.05)*1000'
.meas tran pedestal_mv     param='max(abs(pedestal_055_mv), max(abs(pedestal_080_mv), abs(pedestal_105_mv)))'

* ============================================================================
* Isolation switch injection
* ============================================================================
* Change of each gate from the fall of d3 to the compare edge, with the input
* on its comparator's threshold (samples 9 and 10), where gp and gm lie
* within a millivolt and only their difference moves the threshold.
.meas tran is_gp00 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=10
.meas tran is_gm00 find v(xdut.xarray.xs0.xa.gm) when v(xdut.xclock.d3)={vdd/2} fall=10
.meas tran is_gp15 find v(xdut.xarray.xs7.xb.gp) when v(xdut.xclock.d3)={vdd/2} fall=11
.meas tran is_gm15 find v(xdut.xarray.xs7.xb.gm) when v(xdut.xclock.d3)={vdd/2} fall=11
.meas tran ic_gp00 find v(xdut.xarray.xs0.xa.gp) when v(xdut.ckc)={vdd/2} rise=10
.meas tran ic_gm00 find v(xdut.xarray.xs0.xa.gm) when v(xdut.ckc)={vdd/2} rise=10
.meas tran ic_gp15 find v(xdut.xarray.xs7.xb.gp) when v(xdut.ckc)={vdd/2} rise=11
.meas tran ic_gm15 find v(xdut.xarray.xs7.xb.gm) when v(xdut.ckc)={vdd/2} rise=11
.meas tran inject_gp00_mv param='(ic_gp00 - is_gp00)*1000'
.meas tran inject_gm00_mv param='(ic_gm00 - is_gm00)*1000'
.meas tran inject_gp15_mv param='(ic_gp15 - is_gp15)*1000'
.meas tran inject_gm15_mv param='(ic_gm15 - is_gm15)*1000'
.meas tran inject_diff_00_mv param='inject_gp00_mv - inject_gm00_mv'
.meas tran inject_diff_15_mv param='inject_gp15_mv - inject_gm15_mv'

* Decision of comparators 0 and 15 on their thresholds, and the rejoin after
* the reset (con rise after ckc fall)
.meas tran t_ck_9  when v(xdut.ckc)={vdd/2} rise=10
.meas tran t_rdy_9 when v(xdut.xarray.rdy0)={vdd/2} rise=10
.meas tran t_ck_10  when v(xdut.ckc)={vdd/2} rise=11
.meas tran t_rdy_10 when v(xdut.xarray.rdy15)={vdd/2} rise=11
.meas tran t_ckf_2 when v(xdut.ckc)={vdd/2} fall=2
.meas tran t_con_2 when v(xdut.con)={vdd/2} rise=2
.meas tran decide_00_ns param='(t_rdy_9 - t_ck_9)*1e9'
.meas tran decide_15_ns param='(t_rdy_10 - t_ck_10)*1e9'
.meas tran rejoin_ns    param='(t_con_2 - t_ckf_2)*1e9'

* ============================================================================
* Kickback
* ============================================================================
* The gates rejoin after the reset, once the top plate has closed, so the
* charge that they take comes from the pin. At a constant input the pin's
* capacitor ends the track phase where it began, and the charge that the
* source delivers through 1 kOhm in the track phase is what the input gives
* in one conversion: the isolation switches' charge left on C_H when con
* last fell, the rejoin of the 16 gates and the closing top plate.
.meas tran q_055 integ i(Vsrc) from={2*per} to={2*per+per/2-5n}
.meas tran q_105 integ i(Vsrc) from={5*per} to={5*per+per/2-5n}
.meas tran kick_charge_055_fc param='-q_055*1e15'
.meas tran kick_charge_105_fc param='-q_105*1e15'
* Residue on taps 0 and 15 when con falls, against the same tap at the end
* of the previous hold phase, before the reset and the rejoin
.meas tran tr_1 find v(xdut.xarray.tap0)  at={2*per-1n}
.meas tran tr_4 find v(xdut.xarray.tap15) at={5*per-1n}
.meas tran tc_2 find v(xdut.xarray.tap0)  when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran tc_5 find v(xdut.xarray.tap15) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran kick_tap00_mv param='(tc_2 - tr_1)*1000'
.meas tran kick_tap15_mv param='(tc_5 - tr_4)*1000'

* Disturbance at the pin behind 1 kOhm and 2 pF once the top plate closes
.meas tran pin_max_1 max v(vin) from={2*per} to={2.5*per}
.meas tran pin_min_1 min v(vin) from={2*per} to={2.5*per}
.meas tran pin_max_4 max v(vin) from={5*per} to={5.5*per}
.meas tran pin_min_4 min v(vin) from={5*per} to={5.5*per}
.meas tran pin_kick_055_mv param='1000*max(pin_max_1 - 0.55, 0.55 - pin_min_1)'
.meas tran pin_kick_105_mv param='1000*max(pin_max_4 - 1.05, 1.05 - pin_min_4)'
.end
