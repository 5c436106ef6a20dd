# Tail bias filter

The tail gates of the 16 comparators sit on vt, which latif_array feeds from vrefn through an rhigh of about 0.25 kOhm (4/0.74 um) onto a cap_cmim of its own of 60 pF (200 um square). The gates draw no DC current, so the resistor drops nothing and vt sits at VREFN. The 2 pF that decoupled vrefn is removed, since the tail charge no longer lands there.

## 1. Charge and sizing

When ckc rises, the footers pull the tail sources to vss and the 16 tail channels form, drawing about 0.2 pC from vt within 0.25 ns. Further charge follows when the tail nodes fall after the decisions, and all of it returns at the reset. With the old 2 pF on vt the step was 75 mV at the start of a compare and 100 mV after the decisions (trial decks on the schematic array at tt, 10 MS/s). The dip is set by the capacitor alone, and recovery by the time constant.

| Cvt | R | Dip 0.5 ns after ckc rises | Least value after the decisions | vt at the next compare | VREFN power |
|---|---|---|---|---|---|
| 2 pF | 5 kOhm | -75 mV | -100 mV | +4.9 mV | 7.58 uW |
| 20 pF | 0.75 kOhm | -10 mV | -15.4 mV | +1.0 mV | 7.67 uW |
| 30 pF | 0.5 kOhm | -6.7 mV | -10.4 mV | +0.8 mV | 7.63 uW |

The dip and the value at the next compare are referred to vrefn. The value at the next compare is the steady offset of the periodic waveform, the same in every conversion, because the charge drawn and returned does not depend on the input. VREFN power is the magnitude of its current over seven periods times 0.55 V, against 7.56 uW for the DC current of the two ladders. The filter smooths the kick current below the ladder current, so VREFN no longer reverses and the excess of about 4.2 uW at 10 MS/s (11.77 against 7.56 uW in the power bench on the main circuit) goes away.

A dip of a few mV takes 60 pF (0.040 mm2), which gave 3.4 mV in the start-up run below. 30 pF was tried first and gave about 7 mV, which moved the top interpolated threshold of the slice by 2.6 mV (design note on the vt dip and interpolation), so the filter holds 60 pF. The dip is common to all 16 tails and repeats in every conversion. The time constant of 15 ns (about 20 ns with wcs passives) recovers the reset kick to under 1 mV before the next compare at 10 MS/s, and at 1 MS/s the period is 65 times the time constant.

## 2. Start-up

The start-up deck (benches/startup.sp, `signoff sim sweeps/latif_sweeps.toml startup --corner C --at fast=1`, recorded runs, section 9) ramps VDD, VREFP and VREFN from zero in 100 ns and converts from the first sampling edge, 50 ns after the ramp. vt trails vrefn by the time constant, so 1 ns before the first compare it is 6.0 mV low at tt with 60 pF. From the second conversion on it sits at its steady offset (+0.4 mV), and the least value in the first 1.2 ns of a compare is 3.4 mV below vrefn. No main decision was wrong in the ten conversions. The 30 pF filter gave -5.9 mV at the first compare at tt, -2.7 mV at ss_bcs, and no wrong decision at either corner.

The power bench reads 112.88 uW at 10 MS/s and tt with either filter (VREFN 7.74 uW with 60 pF).

## 3. Benches

Every bench that places comparators or slices on their own feeds vt from vrefn through a share of the filter, so that each tail sees the dip and the recovery of the array: the resistor times and the capacitor divided by the array's 16 tails over the bench's own (8 for two comparators, 4 for four). The clock bench holds all 16 comparators and uses the array's values.
