LATIF aperture: effective sampling instant over the span
* ============================================================================
* aperture.sp   Sampling instant against the input level on latif_core
* ============================================================================

.param vdd=1.2 vrefp=1.05 vrefn=0.55 fast=1
.include benches/core_rig.inc
Vfst fastd 0 {fast*vdd}

* Input ramps
* Sample 0 settles at 0.80 V. Samples 1 to 10 ramp up, then down, through
* 0.55, 0.65, 0.80, 0.95 and 1.05 V at the sampling edge. Each ramp starts
* 3 ns into its track phase, once the top plate has closed, and stops 10 ns
* after the edge, so the pin and the hold node track a steady ramp for
* about 45 ns before the bottom plate opens.
.param slope = 4e6
.param tlag  = 3n
.param rise  = {per/2 - tlag}
.param v1 = 0.55
.param v2 = 0.65
.param v3 = 0.80
.param v4 = 0.95
.param v5 = 1.05
Vsrc vsrc 0 pwl(0 0.80
+ {1*per+tlag} 0.80 {1*per+tlag+0.1n} {v1 - slope*rise} {1*per+per/2+10n} {v1 + slope*10n}
+ {2*per+tlag} {v1 + slope*10n} {2*per+tlag+0.1n} {v1 + slope*rise} {2*per+per/2+10n} {v1 - slope*10n}
+ {3*per+tlag} {v1 - slope*10n} {3*per+tlag+0.1n} {v2 - slope*rise} {3*per+per/2+10n} {v2 + slope*10n}
+ {4*per+tlag} {v2 + slope*10n} {4*per+tlag+0.1n} {v2 + slope*rise} {4*per+per/2+10n} {v2 - slope*10n}
+ {5*per+tlag} {v2 - slope*10n} {5*per+tlag+0.1n} {v3 - slope*rise} {5*per+per/2+10n} {v3 + slope*10n}
+ {6*per+tlag} {v3 + slope*10n} {6*per+tlag+0.1n} {v3 + slope*rise} {6*per+per/2+10n} {v3 - slope*10n}
+ {7*per+tlag} {v3 - slope*10n} {7*per+tlag+0.1n} {v4 - slope*rise} {7*per+per/2+10n} {v4 + slope*10n}
+ {8*per+tlag} {v4 + slope*10n} {8*per+tlag+0.1n} {v4 + slope*rise} {8*per+per/2+10n} {v4 - slope*10n}
+ {9*per+tlag} {v4 - slope*10n} {9*per+tlag+0.1n} {v5 - slope*rise} {9*per+per/2+10n} {v5 + slope*10n}
+ {10*per+tlag} {v5 + slope*10n} {10*per+tlag+0.1n} {v5 + slope*rise} {10*per+per/2+10n} {v5 - slope*10n})

.save v(vin) v(xdut.ph1e) v(xdut.xclock.d3) v(xdut.hold) v(xdut.xarray.xs0.xa.gp)
.tran {per/200} {10*per+per/2+20n}

* ============================================================================
* Pin at the sampling edge and the held gate
* ============================================================================
* The pin is read as ph1e falls, and the gate of comparator 0 as d3 falls,
* just before the isolation switches open, as in the sample bench. The bench
* script turns each rising and falling pair into the instant.
.meas tran pin_1  find v(vin) when v(xdut.ph1e)={vdd/2} fall=2
.meas tran pin_2  find v(vin) when v(xdut.ph1e)={vdd/2} fall=3
.meas tran pin_3  find v(vin) when v(xdut.ph1e)={vdd/2} fall=4
.meas tran pin_4  find v(vin) when v(xdut.ph1e)={vdd/2} fall=5
.meas tran pin_5  find v(vin) when v(xdut.ph1e)={vdd/2} fall=6
.meas tran pin_6  find v(vin) when v(xdut.ph1e)={vdd/2} fall=7
.meas tran pin_7  find v(vin) when v(xdut.ph1e)={vdd/2} fall=8
.meas tran pin_8  find v(vin) when v(xdut.ph1e)={vdd/2} fall=9
.meas tran pin_9  find v(vin) when v(xdut.ph1e)={vdd/2} fall=10
.meas tran pin_10 find v(vin) when v(xdut.ph1e)={vdd/2} fall=11
.meas tran gate_1  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=2
.meas tran gate_2  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=3
.meas tran gate_3  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=4
.meas tran gate_4  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=5
.meas tran gate_5  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=6
.meas tran gate_6  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=7
.meas tran gate_7  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=8
.meas tran gate_8  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=9
.meas tran gate_9  find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=10
.meas tran gate_10 find v(xdut.xarray.xs0.xa.gp) when v(xdut.xclock.d3)={vdd/2} fall=11

.end
