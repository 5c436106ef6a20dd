# Slice layout: symmetric gate wiring and kit rules

The slice is drawn by layout/latif_slice.tcl with comparator a left of the time comparator and comparator b as its mirror image, so that rdya and rdyb reach rlo and rhi on mirrored wires. Each comparator has an NMOS row, a routing channel of Metal3 tracks fed by Metal2 stubs from below and Metal4 stubs from above, a PMOS row and the two gate capacitors on top.

## 1. Unequal gate wiring

**Failure.** The first drawing packed the channel tracks left to right, so gp and gm ran beside different nets. Extraction gave 3.4 fF between con and gp but 0.6 fF between con and gm, 1.5 and 3.3 fF to tail, and 1.35 and 2.5 fF to the own drain. On the slice bench at tt the two isolated gates of each comparator parted by about 30 mV during the decision, both comparators in the same direction, and the bisection could not bracket the interpolated threshold within half an LSB.

**Cause.** An isolated gate takes any unequal coupling to a node that swings during the decision (tail, drains, clocks) as offset, about 1 mV for 0.06 fF against a 1.2 V edge. Besides the packing, the gm bar crossed the tail stripe in the middle of the pair, and the gm contacts sat beside it, while the gp bars crossed only drain stripes.

**Fix.** The tracks run in a fixed order, with gp and gm, xp and xm, and outn and outp in adjacent pairs between ground shields. A net that stays in one half shares its slot with its mirror net, and every other track runs the full width, so every stub crosses the same tracks as its mirror image. A stub of a mirrored net runs on to its partner's track. Each finger pair of the input pair has a bar and a contact of its own on its outer finger, so that every gate contact sits between a tail and an own drain stripe. The largest remaining difference between the couplings of gp and gm is 0.08 fF (to tail and to vss).

## 2. Clock beside the hold input

**Failure.** With the gates mirrored, the hold input (inp) still ran beside conb over the full width of the comparator, 6.8 fF between them, and the tap input (inm) beside th. On the extracted slice at the fast corner the interpolated thresholds sat at -3.53 and -2.91 mV (slice positions 0 and 7). With the wiring capacitance of the four input nodes taken out of the extracted netlist they sat at -0.47 and +0.47 mV.

**Cause.** conb rises as the isolation switches open, and 6.8 fF into the 0.2 pF hold node behind 1 kOhm kicks it by tens of mV at the instant the gate is isolated. The tap side sees no such edge, so the kick enters as offset, the same in both comparators, and moves the interpolated threshold with it.

**Fix.** inp and inm share one slot, each on its own side, between two ground shields, and th and thb share another. Each input now couples only to ground (4.9 and 4.6 fF) and to its own gate.

## 3. LVS and signoff

The comparator's schematic came with cparasitic wire loads, which LVS refuses as ideal elements, so they were taken out of spice/latif_strongarm.spice. The benches that simulate latif_strongarm alone (sample and clock) load th and rdy with the extracted slice wiring instead (9 and 24 fF), and the latch outputs inside keep none, which moves only the decision time that neither bench reads. The slice's schematic needs latif_strongarm, so signoff/latif_slice.toml lists it with an empty layout.

A dummy finger with its gate on vss and its diffusions on tail counted as an extra device. With the gate on tail too it is off and LVS drops it as shorted.

The first slice bench took its clocks from latif_clock, listed with an empty layout. signoff then judged the row on a schematic block and failed it ("latif_clock has no layout yet"), so the bench drives ckc, con and conb from kit buffers with the edges of latif_clock instead. With only the two comparators of the slice on them, the buffers gave con a fall of about 0.1 ns, and the interpolated threshold of position 7 moved from -2.47 to -7.66 mV at tt, because the isolation switches then part their channel charge by the impedances on the two sides (1 kOhm onto 0.2 pF for the hold, 10 kOhm onto 37.5 fF for the tap). The bench therefore loads each clock with the gates of the other 14 comparators of the array and 60 fF of wire, which gives con a fall of about 1.1 ns.

## 4. Kit rules

The kit's KLayout deck refused a Metal2 line between the time comparator's supply rail and the vdd track that was drawn from the via towards the track while the track lay below the rail (M2.a, M2.c1, M2.d), a Metal4 line that stopped short of the via3 on the supply rail (M4.c1, M4.d), and a Metal2 piece that started at the centre of its via2 (V2.c1).

## 5. Interpolation on the slice bench

The slice_interpolation row still misses its 3 mV at the slow corner at slice position 0, where the schematic misses by as much, so the comparator sizes set the miss, not the layout. The table gives the interpolated threshold of the bottom (0) and top (7) slice positions from the midpoint of their taps, in mV, for the input pair 16/0.5 um with 60 fF gate capacitors and the half-size dummies on the hold side. The extracted and fault figures are from `signoff run signoff/latif_slice.toml -j 1`, the schematic ones (with no wire loads) from `signoff sim signoff/latif_slice.toml slice --schematic`, both in fast mode.

| Corner | Position 0, extracted | Position 7, extracted | Position 0, schematic | Position 7, schematic | Position 0, planted fault | Position 7, planted fault |
|---|---|---|---|---|---|---|
| tt | +1.78 | +0.16 | +2.41 | beyond 8 | -1.53 | -1.72 |
| slow | +4.47 | -0.59 | +4.78 | +2.09 | +3.16 | -3.22 |
| fast | -2.16 | -1.22 | -1.91 | -6.22 | -3.72 | -3.66 |

The planted fault (tests/faults/rdyb_along_b.patch) loads rdyb with a Metal2 wire along comparator b and moves the thresholds by -1.3 to -3.3 mV, which the row sees at the slow and fast corners. It cannot be judged until the row holds without it.
