# Slice layout: symmetric gate wiring and kit rules

**Failure.** The first drawing of latif_slice packed the channel tracks left to right, so gp and gm ran beside different nets. Extraction gave 3.4 fF between con and gp but 0.6 fF between con and gm, 1.5 and 3.3 fF to tail, and 1.35 and 2.5 fF to the own drain. On the slice bench at tt the two isolated gates of each comparator parted by about 30 mV during the decision, both comparators in the same direction, and the bisection could not bracket the interpolated threshold within half an LSB.

**Cause.** An isolated gate takes any unequal coupling to a node that swings during the decision (tail, drains, clocks) as offset, about 1 mV for 0.06 fF against a 1.2 V edge. Besides the packing, the gm bar crossed the tail stripe in the middle of the pair, and the gm contacts sat beside it, while the gp bars crossed only drain stripes.

**Fix.** Every track runs the full width of the comparator in a fixed order, with gp and gm, xp and xm, and outn and outp in adjacent pairs between ground shields. A stub of a mirrored net runs on to its partner's track, so both pass the same neighbours over the same length. Each finger pair of the input pair has a bar and a contact of its own on its outer finger, so that every gate contact sits between a tail and an own drain stripe. The largest remaining difference between the couplings of gp and gm is 0.08 fF (to tail). The wiring grew from 361 to 534 fF for the slice, with 25 fF on each ready and 35 fF on each latch output.

**LVS.** The comparator's schematic came with cparasitic wire loads, which LVS refuses as ideal elements, so they were taken out of spice/latif_strongarm.spice and the benches that simulate latif_strongarm alone (sample and clock) load th and rdy with the extracted figures instead. The slice's schematic needs latif_strongarm, so signoff/latif_slice.toml lists it, and latif_clock for the bench, with an empty layout. A dummy finger with its gate on vss and its diffusions on tail counted as an extra device. With the gate on tail too it is off and LVS drops it as shorted.

**Kit rules met on the way.** The kit's KLayout deck refused a Metal2 line between the time comparator's supply rail and the vdd track that was drawn from the via towards the track while the track lay below the rail (M2.a, M2.c1, M2.d), a Metal4 line that stopped short of the via3 on the supply rail (M4.c1, M4.d), and a Metal2 piece that started at the centre of its via2 (V2.c1).

**Interpolation on the slice bench.** The slice_interpolation row misses its 3 mV at every corner, on the schematic as well as on the extracted slice, so the miss is not from the layout. The table gives the interpolated threshold of the bottom (0) and top (7) slice positions from the midpoint of their taps (`signoff sim signoff/latif_slice.toml slice`, fast mode, with and without `--schematic`).

| Corner | Position 0, extracted | Position 7, extracted | Position 0, schematic | Position 7, schematic |
|---|---|---|---|---|
| tt | +1.91 mV | -4.09 mV | +0.97 mV | -7.78 mV |
| slow | +4.59 mV | -4.47 mV | +4.78 mV | -4.84 mV |
| fast | +1.53 mV | -3.78 mV | | |

At tt and position 7 both gates of each comparator step by +3.3 mV against their inputs when con falls. The hold side of the isolation switch sees 1 kOhm onto 0.2 pF and the tap side 10 kOhm onto 37.5 fF, so the channel charge of the switches divides unequally between the two sides.
