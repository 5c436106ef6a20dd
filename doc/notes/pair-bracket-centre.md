# Pair bench brackets off the taps at the slow corner

**Failure.** At the slow corner the pair bench stopped with "not located" for the even interpolated thresholds 0 to 10, each at the upper edge of its bracket (interp0 at 0.58869 V, 7.4 mV above T(2)). The run gave no interpolation figure at all.

**Cause.** The brackets were centred on the nominal thresholds, but the taps sit well above their ladder values when con falls. A diagnostic run of the array at the slow corner with the even pairs on their nominal thresholds read the taps from +1.3 mV at the ends to +12.8 mV in the middle. The bow is not in the ladder itself (its operating point is within 0.2 mV of nominal), but the residue of the gate kicks: tap 8 falls by 122 mV at rejoin and rises by 110 mV when the reset lifts the tail nodes, and the uniform kick on all 16 taps decays in the ladder's lowest mode, with a time constant of about 22 ns at slow. The located thresholds then follow the taps out of a bracket of 7.5 mV about nominal.

**Fix.** Each pass first converts once with its pairs at their nominal thresholds, reads the taps when con falls, and centres each bracket on the midpoint of its two taps. The search then starts as before with its settling conversion at the new centre. With this, `signoff sim signoff/latif.toml pair --corner slow` on the extracted slice located every threshold and gave interp_error_mv = 7.50 (42 conversions). The tap bow itself remains a design problem, because it moves the main thresholds by up to 0.8 LSB at slow.
