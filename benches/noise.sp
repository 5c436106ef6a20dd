LATIF noise: sampled, tap and comparator noise from .noise
* ============================================================================
* noise.sp   Input-referred noise estimate from small-signal analyses
* ============================================================================
* The corner (kit libraries, .temp, vdd, vrefp, vrefn) comes from
* noise_corner.spice in the working folder, which make writes for each corner.

.include noise_corner.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/latif_sample.spice
.include spice/latif_ladder.spice
.include spice/latif_strongarm.spice
.include spice/latif_tcomp.spice
.include spice/latif_slice.spice
.include spice/latif_clock.spice

.param fast = 1
.param lsb  = {(vrefp - vrefn) / 32}
.param vcm0  = {vrefn + lsb}
.param vcm15 = {vrefp - lsb}

* ============================================================================
* Track path
* ============================================================================
* latif_core with CLK held high, which is the track state: ph1 and ph1e
* high, con high (gates on the hold node and the taps) and ckc low. The
* CLK pulse of the rig falls first at 50 ns, after the transient below.

.include benches/core_rig.inc
Vfst fastd 0 {fast*vdd}
Vsrc vsrc  0 dc {vcm0} ac 1

* ============================================================================
* Comparator in compare
* ============================================================================
* Comparators 0 and 15 at their own taps, each in two copies: one switched
* by ckc in a transient for the integration time, and one held in compare
* for the noise. The integration ends when the latch outputs have fallen
* 50 mV below vdd, which is where the drain difference peaks.

Vddc vddc 0 {vdd}
Vrn  vrn  0 {vrefn}
Rrn  vrn  vrefn 20

* Tail bias of each pair of comparators, a share of the array's vt filter
* Two of the array's sixteen tails, so the resistor is eight times and the
* capacitor an eighth of latif_array's.
XRvc vtc vrefn 0 rhigh w=1u l=1.48u b=0
XCvc vtc 0 cap_cmim w=70.7u l=70.7u
XRvl vtl vrefn 0 rhigh w=1u l=1.48u b=0
XCvl vtl 0 cap_cmim w=70.7u l=70.7u

* Integration time
* The inputs sit 1 mV apart so that the latch resolves.
Vckt ckd 0 pwl(0 0 1n 0 1.05n {vdd})
Xbck ckt ckd vddc 0 sg13g2_buf_2
Vtp0  tp0  0 {vcm0 + 0.5m}
Vtm0  tm0  0 {vcm0 - 0.5m}
Vtp15 tp15 0 {vcm15 + 0.5m}
Vtm15 tm15 0 {vcm15 - 0.5m}
Xct0  tp0  tm0  ckt vddc 0 vtc tht0  rdyt0  vddc 0 latif_strongarm
Xct15 tp15 tm15 ckt vddc 0 vtc tht15 rdyt15 vddc 0 latif_strongarm

* Linearised comparators
* ckc is high and the gates stay on their inputs. Each pair drain is held
* near 0.1 V below vdd, early in the integration, and each latch output at
* vdd, which keeps the latch off. The holding resistors are noiseless, and
* the input-referred density does not depend on the load that they make,
* because signal and drain noise reach the drains through the same node.
Vcl0  cm0  0 {vcm0}
Vcl15 cm15 0 {vcm15}
Vd0   cp0  cm0  dc 0 ac 1
Vd15  cp15 cm15 dc 0 ac 0
Xcl0  cp0  cm0  vddc vddc 0 vtl thl0  rdyl0  vddc 0 latif_strongarm
Xcl15 cp15 cm15 vddc vddc 0 vtl thl15 rdyl15 vddc 0 latif_strongarm
Vx0  vx0  0 {vdd - 0.1}
Vx15 vx15 0 {vdd - 0.1}
Rxp0  vx0  xcl0.xp    1k noisy=0
Rxm0  vx0  xcl0.xm    1k noisy=0
Rxp15 vx15 xcl15.xp   1k noisy=0
Rxm15 vx15 xcl15.xm   1k noisy=0
Rop0  vddc xcl0.outp  1k noisy=0
Ron0  vddc xcl0.outn  1k noisy=0
Rop15 vddc xcl15.outp 1k noisy=0
Ron15 vddc xcl15.outn 1k noisy=0

* ============================================================================
* Passives alone
* ============================================================================
* A ladder unit against an ideal resistor, which sets the 4kTR reference at
* the corner temperature, and a hold capacitor for its kT/C.

Irh  0 rh  dc 0 ac 0
Xrh  rh 0 0 rhigh w=0.8u l=6.5u b=0
Iref 0 rr  dc 0 ac 0
Rref rr 0 12.5k
Ich  0 ch  dc 0 ac 0
Xch  ch 0 cap_cmim w=29.4u l=29.4u
Rch  ch 0 1g

.control
set num_threads=1
let boltz = 1.380649e-23

* ----------------------------------------------------------------------------
* Operating point and temperature
* ----------------------------------------------------------------------------
* Results are kept as control variables, since every analysis opens a plot.
op
let tkelvin = @rref[temp] + 273.15
let supply = v(vddc)
let lsb = (v(vrp) - v(vrn))/32
set tkelvin = "$&tkelvin"
set supply = "$&supply"
set lsb = "$&lsb"

* ----------------------------------------------------------------------------
* rhigh thermal noise
* ----------------------------------------------------------------------------
alter @vsrc[acmag] = 0
alter @vd0[acmag] = 0
alter @irh[acmag] = 1
noise v(rh) irh dec 10 1 1e8
setplot previous
let top = length(onoise_spectrum) - 1
let density = onoise_spectrum[top]
let flicker = onoise_spectrum[0]/onoise_spectrum[top]
set rhigh_density = "$&density"
set rhigh_flicker = "$&flicker"
ac lin 1 1k 1k
let ohm = abs(v(rh))
set rhigh_ohm = "$&ohm"
alter @irh[acmag] = 0
alter @iref[acmag] = 1
noise v(rr) iref dec 10 1 1e8
setplot previous
let density = onoise_spectrum[length(onoise_spectrum) - 1]
set ideal_density = "$&density"
alter @iref[acmag] = 0

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------
alter @ich[acmag] = 1
ac lin 1 1meg 1meg
let farad = imag(1/v(ch))/(2*pi*1e6)
set c_hold = "$&farad"
alter @ich[acmag] = 0

* ----------------------------------------------------------------------------
* Track path, integrated over 1 kHz to 100 GHz
* ----------------------------------------------------------------------------
* The S/H figure is taken across the hold capacitor, because the bottom
* plate follows the wideband noise of its own switch and that part is not
* held once the bottom plate is grounded again.
alter @vsrc[acmag] = 1
noise v(xdut.hold, xdut.xsample.bot) vsrc dec 20 1k 100g
let total = onoise_total
set hold = "$&total"
noise v(xdut.hold) vsrc dec 20 1k 100g
let total = onoise_total
set hold_node = "$&total"
noise v(xdut.xarray.tap0) vsrc dec 20 1k 100g
let total = onoise_total
set tap0 = "$&total"
noise v(xdut.xarray.tap15) vsrc dec 20 1k 100g
let total = onoise_total
set tap15 = "$&total"
noise v(xdut.xarray.xs0.xa.gp) vsrc dec 20 1k 100g
let total = onoise_total
set gp0 = "$&total"
noise v(xdut.xarray.xs0.xa.gm) vsrc dec 20 1k 100g
let total = onoise_total
set gm0 = "$&total"
noise v(xdut.xarray.xs7.xb.gp) vsrc dec 20 1k 100g
let total = onoise_total
set gp15 = "$&total"
noise v(xdut.xarray.xs7.xb.gm) vsrc dec 20 1k 100g
let total = onoise_total
set gm15 = "$&total"
alter @vsrc[acmag] = 0

* ----------------------------------------------------------------------------
* Integration time of comparators 0 and 15
* ----------------------------------------------------------------------------
tran 5p 6n 0 5p
let half = $supply/2
let level = $supply - 0.05
let common0 = (v(xct0.outp) + v(xct0.outn))/2
let common15 = (v(xct15.outp) + v(xct15.outn))/2
meas tran clock_edge when v(ckt)=$&half rise=1
meas tran end0 when common0=$&level fall=1
meas tran end15 when common15=$&level fall=1
let window = end0 - clock_edge
set tint0 = "$&window"
let window = end15 - clock_edge
set tint15 = "$&window"

* ----------------------------------------------------------------------------
* Comparator noise referred by the .ac gain
* ----------------------------------------------------------------------------
* The white floor is the least input-referred density of the sweep, between
* the flicker corner and the fall of the gain above 1 GHz.
alter @vd0[acmag] = 1
ac dec 20 100k 100g
let gain = abs(v(xcl0.xp, xcl0.xm))
set gainplot = $curplot
noise v(xcl0.xp, xcl0.xm) vd0 dec 20 100k 100g
setplot previous
let referred = onoise_spectrum/{$gainplot}.gain
let floor = vecmin(referred)
set floor0 = "$&floor"
let check = vecmax(abs(referred/inoise_spectrum - 1))
set check0 = "$&check"
alter @vd0[acmag] = 0
alter @vd15[acmag] = 1
ac dec 20 100k 100g
let gain = abs(v(xcl15.xp, xcl15.xm))
set gainplot = $curplot
noise v(xcl15.xp, xcl15.xm) vd15 dec 20 100k 100g
setplot previous
let referred = onoise_spectrum/{$gainplot}.gain
let floor = vecmin(referred)
set floor15 = "$&floor"
let check = vecmax(abs(referred/inoise_spectrum - 1))
set check15 = "$&check"
alter @vd15[acmag] = 0

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------
* Boxcar integrator of the integration time: noise bandwidth 1/(2 T_int).
* The total at a comparator takes its two gates, which hold the S/H and the
* tap as sampled by the isolation switches, and its input pair.
setplot const
let kt = boltz*$tkelvin
let lsb_uv = 1e6*$lsb
let temperature_c = $tkelvin - 273.15
let rhigh_ohm = $rhigh_ohm
let rhigh_to_4ktr = $rhigh_density/sqrt(4*kt*$rhigh_ohm)
let ideal_to_4ktr = $ideal_density/sqrt(4*kt*12.5e3)
let rhigh_1hz_to_100mhz = $rhigh_flicker
let c_hold_pf = 1e12*$c_hold
let ktc_hold_uv = 1e6*sqrt(kt/$c_hold)
let hold_uv = 1e6*$hold
let hold_node_uv = 1e6*$hold_node
let tap0_uv = 1e6*$tap0
let tap15_uv = 1e6*$tap15
let gp0_uv = 1e6*$gp0
let gm0_uv = 1e6*$gm0
let gp15_uv = 1e6*$gp15
let gm15_uv = 1e6*$gm15
let c_tap0_ff = 1e15*kt/$tap0^2
let c_tap15_ff = 1e15*kt/$tap15^2
let c_gp0_ff = 1e15*kt/$gp0^2
let c_gm0_ff = 1e15*kt/$gm0^2
let tint0_ns = 1e9*$tint0
let tint15_ns = 1e9*$tint15
let floor0_nv = 1e9*$floor0
let floor15_nv = 1e9*$floor15
let referral_error0 = $check0
let referral_error15 = $check15
let comparator0_uv = 1e6*$floor0/sqrt(2*$tint0)
let comparator15_uv = 1e6*$floor15/sqrt(2*$tint15)
let sum0_uv = sqrt(hold_uv^2 + tap0_uv^2 + comparator0_uv^2)
let sum15_uv = sqrt(hold_uv^2 + tap15_uv^2 + comparator15_uv^2)
let total0_uv = sqrt(gp0_uv^2 + gm0_uv^2 + comparator0_uv^2)
let total15_uv = sqrt(gp15_uv^2 + gm15_uv^2 + comparator15_uv^2)
let worst_uv = total0_uv
if total15_uv gt total0_uv
  let worst_uv = total15_uv
end
let worst_lsb = worst_uv/lsb_uv
let sndr_loss_db = 10*log10(1 + 12*worst_lsb^2)
print temperature_c rhigh_ohm rhigh_to_4ktr ideal_to_4ktr rhigh_1hz_to_100mhz
print c_hold_pf ktc_hold_uv hold_uv hold_node_uv
print tap0_uv tap15_uv gp0_uv gm0_uv gp15_uv gm15_uv
print c_tap0_ff c_tap15_ff c_gp0_ff c_gm0_ff
print tint0_ns tint15_ns floor0_nv floor15_nv referral_error0 referral_error15
print comparator0_uv comparator15_uv sum0_uv sum15_uv total0_uv total15_uv
print worst_uv worst_lsb sndr_loss_db
.endc
.end
