# ckc driver for the push load

**Failure.** The ckc driver of latif_clock was first widened in proportion to the expected load, from 4/2 um to 10/5 um (predriver 2.4/1.2 um) for about 2.5 times the present 350 fF. In a trial with a 20 fF cap_cmim from ckc onto each of the 32 floating gates, the clock bench at tt read a ckc edge (20 to 80 %) of 403 ps rising and 369 ps falling, against 326 and 264 ps with the old driver and no push (`signoff sim signoff/latif.toml clock --corner tt`, schematic comparators).

**Cause.** The push load is larger than the series value of the capacitors suggests. Each push capacitor sits in series with a floating gate of about 0.15 pF, but the gate also couples to the tail node through the pair, which falls as ckc rises, so the supply charge on ckc at 10 MS/s grew by 8.8 uA, about 0.73 pF. ckc then carries close to 1.1 pF, three times the present load.

**Fix.** ckc is driven by 14/7 um (two fingers each) from a 3.2/1.6 um predriver. With the push trial the edge is held at every corner, and without it the edge is faster and the clock order is met as well.

| Corner | Old driver, no push | New driver, no push | New driver, 20 fF push | clock_order, no push | clock_order, 20 fF push |
|---|---|---|---|---|---|
| tt | 326 / 264 ps | 105 / 85 ps | 283 / 251 ps | 0.504 ns | 0.521 ns |
| slow | 446 / 373 ps | 142 / 119 ps | 418 / 370 ps | 0.516 ns | 0.554 ns |
| fast | 244 / 228 ps | 81 / 72 ps | 195 / 208 ps | 0.494 ns | 0.494 ns |

Edges are given rising and falling. The push trial copies the comparator with XCpp and XCpm (3.65 um square cap_cmim) from gp and gm to ckc and runs the unchanged clock bench. Without the push the least gap is con to ckc, which the faster ckc shortens from 0.596 to 0.504 ns at tt, and with it the least gap is ph1 to ph1e, which ckc does not touch. The power of the clock and the S/H switch drivers at 10 MS/s and tt rises from 14.43 uW (old driver) to 15.14 uW with the present comparator. With the push it is 25.7 uW, so the push costs about 10.5 uW on ckc, which belongs to the comparator's budget.

**Superseded.** The push was not kept ('Push capacitors and buffered ready'), and the wide driver made the latches reset so soon after ckreg that the encoder's input hold failed at fast, -40 C. The driver is back at 4/2 um (design note 'Encoder input hold after the ckc driver was widened').
