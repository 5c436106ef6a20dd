# vt dip moves the top interpolated threshold

**Failure.** With vt filtered onto 30 pF (a share of 3.75 pF and 4 kOhm for the slice's two tails), the slice bench at tt (`signoff sim signoff/latif_slice.toml slice --corner tt`, extracted slice) put slice position 7 at -3.09 mV from its tap midpoint, against -0.53 mV with vt on a 20 Ohm source, and the row slice_interpolation missed its 3 mV. Position 0 moved only from +2.91 to +2.84 mV.

**Cause.** The tail gates draw their charge from vt as ckc rises, so vt dips by the charge over the filter capacitor during the integration (about 7 mV with 30 pF). A lower tail current slows the two comparators of a slice unequally near the top of the span, where the pair of the upper comparator leaves saturation first, and the interpolated threshold follows the unequal delay. At the bottom of the span the tails are in triode and hardly respond. The shift does not scale with the dip.

| Filter (array value) | Share in the slice bench | Position 0 | Position 7 |
|---|---|---|---|
| vt on the 20 Ohm reference | | +2.91 mV | -0.53 mV |
| 30 pF, 0.5 kOhm | 3.75 pF, 4 kOhm | +2.84 mV | -3.09 mV |
| 45 pF, 0.33 kOhm | 5.6 pF, 2.7 kOhm | +2.78 mV | -2.47 mV |
| 60 pF, 0.25 kOhm | 7.5 pF, 2 kOhm | +2.78 mV | -1.09 mV |

All four are from the slice bench at tt on the same extracted slice. The three filter rows keep the time constant at 15 ns.

**Fix.** The filter holds 60 pF (200 um square of cap_cmim) behind 0.25 kOhm, which halves the dip to about 3.5 mV. The capacitor is larger than the eight slices together (0.040 against 0.030 mm2). A smaller one needs less charge from the tails at the compare edge, which is the comparator's to give (a smaller tail device, or a device on vt that returns the charge on the opposite clock edge).

With 60 pF the slice bench gave +2.78 and -1.09 mV at tt, +4.53 and -0.84 mV at slow and +1.66 and -2.91 mV at fast (positions 0 and 7), so the row is met at tt and fast and stays open at slow, where position 0 read +4.41 to +4.53 mV before the filter as well.
