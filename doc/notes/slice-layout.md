# Slice layout: symmetric gate wiring and kit rules

The slice is drawn by layout/latif_slice.tcl with comparator a left of the time comparator and comparator b as its mirror image, so that rdya and rdyb reach rlo and rhi on mirrored wires. Each comparator has an NMOS row, a routing channel of Metal3 tracks fed by Metal2 stubs from below and Metal4 stubs from above, a PMOS row and the two gate capacitors on top. The sources on vss and vdd run straight to the ground and supply rails on Metal1.

## 1. Unequal gate wiring

**Failure.** The first drawing packed the channel tracks left to right, so gp and gm ran beside different nets. Extraction gave 3.4 fF between con and gp but 0.6 fF between con and gm, 1.5 and 3.3 fF to tail, and 1.35 and 2.5 fF to the own drain. On the slice bench at tt the two isolated gates of each comparator parted by about 30 mV during the decision, both comparators in the same direction, and the bisection could not bracket the interpolated threshold within half an LSB.

**Cause.** An isolated gate takes any unequal coupling to a node that swings during the decision (tail, drains, clocks) as offset, about 1 mV for 0.06 fF against a 1.2 V edge. Besides the packing, the gm bar crossed the tail stripe in the middle of the pair, and the gm contacts sat beside it, while the gp bars crossed only drain stripes.

**Fix.** The tracks run in a fixed order, with gp and gm, xp and xm, and outn and outp in adjacent pairs between ground shields. A net that stays in one half shares its slot with its mirror net, and every other track ran the full width (section 6 shortens them), so every stub crosses the same tracks as its mirror image. A stub of a mirrored net runs on to its partner's track. Each finger pair of the input pair has a bar and a contact of its own on its outer finger, so that every gate contact sits between a tail and an own drain stripe. The largest remaining difference between the couplings of gp and gm is 0.08 fF (to tail and to vss).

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

## 6. Wiring capacitance and power

**Failure.** On the extracted slice the power rows read 15.69 uW at 1 MS/s and 154.2 uW at 10 MS/s at tt (limits 15 and 120 uW), against 9.09 and 91.8 uW on the schematic slice. Extraction gave 573 fF of wiring capacitance in the slice, nearly all of it on nets that switch every conversion.

**Cause.** Every track except the one-sided pairs ran the full 50 um width of the comparator, whatever its terminals needed, at 0.3 um width and 0.6 um pitch. The tail node, with 15 NMOS terminals, sat twelve tracks up the channel, so each of its stubs crossed the gate, drain and output tracks. The vss and vdd sources had stubs and tracks of their own, and con and conb ran side by side across the slice.

**Fix.** The channel is now drawn as follows.

- A net that stays in the comparator runs from its leftmost to its rightmost terminal, widened to the mirror image of its partner's span (gp and gm, xp and xm, outn and outp, inp and inm, th and thb, rna and rnb), and tail and foot run symmetrically about the axis.
- The nets shared with the other comparator (ckc, con, conb, vt, rdy) run to the inner edge and stop on the outer side just beyond the capacitor vias. They take the top tracks, so no stub of a mirrored net crosses their one-sided ends.
- Tracks are 0.2 um wide at 0.6 um pitch. A 0.5 um pitch breaks a kit rule, and 0.7 um saves under 1% once the shared tracks have empty slots between them, for 7% more area, because the longer stubs outweigh the weaker coupling.
- The order from the NMOS row up is vss, gp, gm, vss, tail, foot, rna/rnb, vss, xp, xm, vss, outn, outp, vss, inp/inm, vss, th/thb, con, vt, conb, rdy and ckc, with an empty slot between each of the last five. The gates take the lowest tracks because the input pair is common-centroid rather than mirrored: a gm contact sits nearer an xp stripe than any gp contact to an xm stripe, and with the gates four tracks up, the longer gate stubs beside the drain stubs gave 0.29 fF from gm to xp against 0.06 fF from gp to xm.
- The vss and vdd sources reach their rails on Metal1, so vdd has no track, and the time comparator takes its supply from the extended supply rail.

The extracted wiring is from `signoff run signoff/latif_slice.toml`, summed over the C elements that touch each net (a coupling capacitor counts for both of its nets). The comparator nets are given for comparator a, which equals b.

| Net | Before (fF) | After (fF) |
|---|---|---|
| ckc | 59.4 | 23.9 |
| con | 46.1 | 24.7 |
| conb | 42.0 | 22.2 |
| vt | 47.3 | 21.4 |
| outn, outp | 36.3 each | 28.6 each |
| tail | 36.8 | 19.4 |
| gp, gm | 30.4, 30.0 | 19.9, 19.5 |
| xp, xm | 26.7 each | 14.7, 14.5 |
| foot | 25.1 | 9.3 |
| rdy | 24.4 | 15.2 |
| hold (inp) | 13.4 | 12.7 |
| tap (inm) | 8.6 | 6.9 |
| th | 8.8 | 6.7 |
| rna | 7.6 | 2.8 |
| All C elements of the slice | 572.7 | 352.9 |

The gates keep the couplings of the old drawing that differ between gp and gm: gp has 0.31 fF more to the hold input than gm to the tap, 0.08 fF more to tail and 0.06 fF more to vss. The hold input couples 2.18 fF to con and 2.59 fF to conb (1.58 and 1.96 fF before), and the tap 0.34 fF to con (0.26 fF before).

The power is from `signoff sim signoff/latif.toml power --corner tt --at fast=1` and `--at fast=0`. The middle column is an intermediate drawing with the vdd and vss tracks still in place and 372 fF of wiring.

| Mode | Before (uW) | Intermediate, 372 fF (uW) | After, 353 fF (uW) | Limit (uW) |
|---|---|---|---|---|
| 1 MS/s, total | 15.69 | 13.29 | 13.14 | 15 |
| 1 MS/s, VDD, VREFP, VREFN | 12.63, 1.70, 1.36 | 10.32, 1.72, 1.25 | 10.17, 1.71, 1.26 | |
| 10 MS/s, total | 154.2 | 131.2 | 129.5 | 120 |
| 10 MS/s, VDD, VREFP, VREFN | 124.1, 17.0, 13.1 | 101.8, 17.2, 12.2 | 100.2, 17.1, 12.3 | |

The 10 MS/s row still misses. The three runs give about 0.11 uW at 10 MS/s for each fF of slice wiring and about 90 uW with none, so the row needs the wiring at or below about 270 fF, and about 180 fF for 110 uW. VREFP and VREFN hardly move with the wiring. The channel alone will not give that much more. The NMOS row is 47.5 um wide against 23 um for the PMOS row, and every shared and shield track spans it, so the next step is a narrower comparator with its small NMOS devices in a second row. latif_clock was left as it is: the clock bench at tt (`signoff sim signoff/latif.toml clock --corner tt`) gives 17.2 uW at 10 MS/s for the clock and the switch drivers, nearly all of it the charge of their loads.

## 7. Interpolation after the wiring change

The slice_interpolation figures of the final drawing are from `signoff run signoff/latif_slice.toml -j 2`, in mV from the tap midpoint, fast mode.

| Corner | Position 0, before | Position 7, before | Position 0, after | Position 7, after | Position 0, planted fault | Position 7, planted fault |
|---|---|---|---|---|---|---|
| tt | +1.78 | +0.16 | -0.03 | -0.72 | -3.09 | -4.47 |
| slow | +4.47 | -0.59 | +4.53 | -1.16 | +2.91 | -3.41 |
| fast | -2.16 | -1.22 | -3.03 | +0.66 | -4.41 | -4.91 |

The worst figure improves at tt (1.78 to 0.72 mV), stays within one cell of the bisection at slow (4.47 to 4.53 mV) and gets worse at fast (2.16 to 3.03 mV), so the row now also misses at fast. The planted fault moves the thresholds by -1.4 to -5.6 mV at every corner.

**Failure.** Symmetric loads move the figure by more than 1 mV in either direction. With every other part of the drawing the same, the track order alone gave worst figures of 0.2 to 2.7 mV at tt, 3.7 to 4.7 mV at slow and 3.0 to 4.8 mV at fast over eight orders. Capacitors added to the extracted netlist of the final drawing in a throw-away copy of the fast deck moved position 0 from -3.03 mV to -1.53 mV with 17 fF on each tail node, to -5.03 mV with 9 fF on each ready wire, and to -5.16 mV with 8 fF on each latch output and 12 fF on each pair drain. With 5 fF on each gate, position 7 went from +0.66 to -4.03 mV. In one of the orders (inputs on the track just above the gates), tc at position 7 at fast changed its decision five times between -4 and +4 mV of input, while the arrival times of rdya and rdyb moved steadily from +27 to -30 ps, so the bisection settled on one of several crossings. In the final drawing tc is monotonic at both positions at fast, in 1 mV steps from -8 to +8 mV.

**Cause.** Not traced. The time comparator does not always follow the order of its two ready edges when they arrive within about 30 ps, and the lighter wiring makes the comparators faster at fast, so a few picoseconds of unequal delay stand for more of the input.

**Fix.** Not made in the layout. The figure needs a time comparator that follows the arrival order, and a comparator whose delay asymmetry does not depend on the loads; until then the row cannot tell a layout change of a few tenths of a mV.

## 8. Push capacitors and ready buffer

The comparator now has a 20 fF push capacitor on each gate, drawn in a second capacitor row above the gate capacitors, with its bottom plate joined to ckc by one Metal4 line on each side, so that both gates see the same coupling to the clock (1.47 fF each, equal within 0.01 fF). The ready buffer takes the places on the inner side that the hold-side dummies leave empty, its PMOS over its NMOS in a well of its own beyond the PMOS row, and rdyn, rdyp and rdy run only as far as their terminals. The slice then has 393 fF of wiring (353 fF before). Its figures, the planted fault and the wiring by net are in the design note 'Push capacitors and buffered ready'.
