# Time comparator bench on StrongArm readies

The tcomp bench times latif_tcomp on the readies of the two comparators of a drawn latif_slice. Both taps sit on one level (T(15)) through 10 kOhm and 37.5 fF, comparator a sees its input one LSB above the tap and b one LSB below, and a shift delta of both inputs makes the skew. The bench bisects delta to the change of tc and reports the lead of rhi over rlo at half the supply, averaged over the two sides of the final cell. Each ready drives the slice's own time comparator and the device under test, as it drives two time comparators in the array.

**Failure 1.** With two latif_strongarm instances placed in the deck, `signoff run signoff/latif_tcomp.toml` failed the row with "latif_strongarm has no layout yet; not measured", since a row of an analog configuration holds only on extracted cells and the comparator is drawn only inside the slice.

**Fix.** The readies come from a drawn slice, and latif_strongarm is listed with an empty layout, as in the slice's configuration. The slice also gives the readies their drawn wiring.

**Failure 2.** At the fast corner the first version, with a span of 2 mV, printed no offset: tc went high at both ends of the span (`signoff sim signoff/latif_tcomp.toml tcomp --corner fast`).

**Cause.** At one LSB from its tap a comparator's delay moves by only about 3 ps a mV at fast, and a comparator that decides high is about 9 ps faster than one that decides low at the same overdrive, so rlo still led by 2.8 ps at delta = -2 mV. The race is not symmetric because inp carries the hold-side dummies and the hold source while inm sits on the tap.

**Fix.** The span is 8 mV, and the bisection takes 13 steps to a cell of 2 uV, about 0.01 ps. At fast, tc changes at delta = -3.18 mV.
