# Decision time against common mode

**Failure.** The interpolated thresholds lie about +5 mV from their tap midpoints at pair 0 and fall smoothly to -1.5 to -3 mV at pair 14, at every corner (pair bench, extracted slice). The characterisation of the real-number model on the array at tt puts the cause in the comparators' decision time. At 0.5 LSB from its tap, comparator 0 decides about 0.35 ns later than comparator 4 and 0.13 ns later than comparator 1, so the race of each bottom pair is biased toward the upper comparator. The architecture's budget allows a decision-time difference of 0.13 τ (about 14 ps) for one LSB of common mode.

## 1. Testbench

A short deck (benches/decision_cm.sp, run by `make decision-cm`) holds four schematic comparators around interpolated threshold j. Comparators a and c sit on T(2j+1) and b and d on T(2j+3), each tap behind 10 kΩ and 37.5 fF and each input on its own hold node behind 1 kΩ and 0.2 pF. a and b race at T(2j+2), half an LSB from their taps, and c and d race 1 mV higher. ckc, con and conb come from kit buffers on the edges of the slice bench, vt is vrefn behind 20 Ω, and every ready drives a time comparator pair, one real and one dummy, and 3 fF of seam wire. Each decision time is taken from ckc to ready at half the supply. The slope of each side against the input gives its local regeneration constant τ, and the interpolated threshold is predicted as (T_a − T_b)/((τ_a + τ_b)/7.8 mV). One corner of four pairs takes about 25 s.

The schematic comparator has no wire loads, and it decides about twice as fast as the extracted slice. On it the deck predicts 2.89, 4.65 and 1.96 mV at worst at tt, slow and fast. The trials of section 3 therefore add the couplings of comparator a of the extracted slice (114 capacitors, gate nodes 19.8 fF, outputs 28.6 fF, tail 19.4 fF) to a copy of the schematic. Trials that change only capacitors or the tail width were repeated on the extracted slice itself, with the same edits made to its netlist.

The deck reproduces the trend of the characterisation, as the table below shows for the extracted slice at tt. The characterisation gives times from the CLK fall and the deck from ckc, so only differences are compared.

| Figure | Characterisation (array) | Deck (extracted slice) |
|---|---|---|
| Comparator 0 above its tap against comparator 4 below | 0.354 ns | 0.345 ns |
| Comparator 0 above against comparator 1 above | 0.131 ns | 0.137 ns |
| Comparator 15 below against comparator 8 | +0.09 ns | +0.07 ns |
| Predicted threshold 0 | +4.6 mV (model), +5.1 mV (pair bench) | +2.97 mV |

The deck predicts about 2 mV less at pair 0 than the model and the pair bench. The remainder comes from the array around the comparators (taps, shared hold node, clock), which this deck leaves out, and it was not traced. A bisection of the race of a and b at pair 0 on the extracted slice put the threshold between +2.5 and +3.0 mV, against +2.97 mV from the prediction.

## 2. Cause

The tail device leaves saturation at the bottom of the span. The table below gives node voltages of comparator 0 and comparator 14 at the slow corner, 0.8 ns after ckc rises, in the middle of integration.

| Node | Comparator 0 (0.566 V) | Comparator 14 (1.003 V) |
|---|---|---|
| Gate gp, reset value | 0.590 V | 1.030 V |
| Gate gp | 0.532 V | 0.957 V |
| Tail | 0.125 V | 0.478 V |
| Foot | 0.018 V | 0.023 V |

The isolated gates are pulled down 60 to 150 mV during compare. The pair draws its channel charge from them as the tail falls from its reset level (a little above the gate) and the drain nodes couple in through Cgd as they discharge. The tail node follows the gates down and ends near 0.1 V at comparator 0, where the 8/1 µm tail device with 0.55 V on its gate is in triode (its current at the slow corner is 55 µA at 80 mV, 64 µA at 0.1 V and 83 µA at 0.2 V). At the top the tail stays above 0.4 V and the current is set. The integration current of the bottom comparators therefore falls with the common mode, and at the slow corner the bottom comparator decides 1 ns later than comparator 4. Near the top the pair enters triode as the drain nodes fall, which slows the top comparators a little.

## 3. Trials

Each row of the table below is the worst predicted threshold of pairs 0, 3, 7 and 14 at each corner, on the schematic with estimated wire loads. Push capacitors are cap_cmim from each gate to ckc, with the gate capacitor to vss made smaller so that the total stays at or below the present 60 fF. Rows marked ideal used an ideal bias on vt and serve only as diagnosis.

| Trial | tt | slow | fast | Note |
|---|---|---|---|---|
| Present cell | 2.77 | 4.70 | 1.61 | |
| Tail 16/1 µm, vt at 0.45 V (ideal) | 2.44 | 3.92 | 1.50 | |
| Tail 32/1 µm, vt at 0.40 V (ideal) | 2.48 | 3.31 | 1.79 | |
| Tail 64/1 µm, vt at 0.35 V (ideal) | 2.34 | 2.03 | 2.12 | decision 5.8 ns at slow |
| Tail 6/0.5 µm | 2.64 | 4.46 | 1.55 | |
| Tail 6/0.3 µm | 2.55 | 4.12 | 1.61 | |
| Tail 4/1 µm | 2.19 | 3.85 | 1.20 | |
| Tail 2/1 µm | 1.57 | 3.10 | 1.36 | decision 7.1 ns at slow |
| Pair 32/1 µm | 2.43 | 3.88 | 1.73 | four times the gate load |
| Pair 22.4/0.35 µm | 2.77 | 4.88 | 1.51 | |
| Footer 8/0.13 µm | 2.78 | 4.75 | 1.61 | |
| 1 pF gate capacitors (diagnosis) | 1.32 | 2.22 | 1.04 | top pairs -2.2 mV at slow |
| Push 10 fF, gate capacitor 45 fF | 1.29 | 1.90 | 1.35 | |
| Push 20 fF, gate capacitor 32 fF | 0.89 | 0.76 | 1.64 | |
| Push 7 fF, tail 4/1 µm | 1.19 | 2.38 | 1.29 | |
| Push 7 fF, tail 2/1 µm | 0.74 | 1.53 | 1.09 | |
| Push 10 fF, tail 4/1 µm | 0.94 | 1.67 | 1.37 | |
| Push 10 fF, tail 2/1 µm | 0.70 | 1.81 | 1.04 | |
| Push 14 fF, tail 4/1 µm | 0.71 | 1.13 | 1.47 | |
| NMOS 8/0.5 µm, gate on ckc, source and drain on the gate | 0.75 | 1.92 | 1.09 | |
| NMOS 12/1 µm, as above | 0.53 | 1.16 | 1.14 | |

Moving the tail toward saturation (a lower bias, a shorter or wider device, a stronger footer) leaves most of the error, because the gates still pull the tail node down. A lower tail current raises the tail node and shrinks the pull, at the cost of decision time and of the tail's share of mismatch unless its area is kept. Holding the gates still is what removes the slope, and a push capacitor to ckc does it without a larger tracking load. ckc is low for the whole track phase, so the gate settles against the same total capacitance, and ckc falls at the reset before the gates rejoin, so the push is taken back before con rises. The NMOS device with its gate on ckc pushes only where its channel forms, which is at the bottom of the span where the push is wanted, but its gate capacitance costs twice the energy of the capacitor.

The schematic with estimated wire loads agrees with the extracted slice within 0.5 mV at pairs 0 to 7. At pair 14 it reads about 1 mV higher than the extracted slice at every corner and with every change tried, so the top pairs were judged on the extracted slice.

## 4. Best change

The best change is a 20 fF push capacitor from each gate to ckc, with the gate capacitors to vss cut from 6.3 to 4.6 µm square. The lines of latif_strongarm become:

    XCgp gp vss cap_cmim w=4.6u l=4.6u
    XCpp gp ckc cap_cmim w=3.65u l=3.65u
    XCgm gm vss cap_cmim w=4.6u l=4.6u
    XCpm gm ckc cap_cmim w=3.65u l=3.65u

The bottom plate (MINUS) is on ckc, so its parasitic loads the clock and not the gate. The table below gives the predicted thresholds of all 15 pairs on the extracted slice with those four capacitors changed, in mV.

| Corner | Present, worst | Present, pair 0 | Push, worst | Push, pair 0 | Push, pair 14 |
|---|---|---|---|---|---|
| tt | 2.97 (pair 0) | +2.97 | 0.54 (pair 0) | +0.54 | -0.07 |
| slow | 4.80 (pair 0) | +4.80 | 1.23 (pair 14) | +0.83 | -1.23 |
| fast | 1.68 (pair 0) | +1.68 | 0.53 (pair 14) | +0.09 | +0.53 |

The same scan of a 14 fF push (gate capacitor 39 fF) with the tail halved to 4/1 µm, which costs less (+49 fJ a comparator a conversion on ckc and -5 fJ on the comparator supply at tt, or +7 µW at 10 MS/s), gave 0.85, 1.94 and 0.40 mV at tt, slow and fast, with the worst again at pair 14 at slow.

Comparator 0 now decides within 21 ps of comparator 4 at every corner, against 0.22 to 0.97 ns before. The top pairs at the slow corner carry the remaining error, because the push also raises the gates there and the pair enters triode sooner.

## 5. Cost

The costs of the best change are listed below.

| Item | Present | With push | Unit |
|---|---|---|---|
| Energy a comparator a conversion, ckc driver, tt | | +67 | fJ |
| Energy a comparator a conversion, comparator supply, tt | | +17 | fJ |
| Supply power of 16 comparators at 10 MS/s, tt | | +13.4 | µW |
| Supply power of 16 comparators at 1 MS/s, tt | | +1.3 | µW |
| Gate capacitance during track | 60.5 | 53.1 | fF |
| ckc load, 32 push capacitors in series with the gates | 350 | about 900 | fF |
| MIM area a comparator | 79 | 69 | µm² |
| Mismatch sigma added to every threshold (cap_cmim, 1 %·µm) | | about 0.7 | mV |

The push draws more charge than its capacitance suggests, because each gate ends the decision below its reset value and the capacitor sees more than the supply across it. At 10 MS/s the change adds 13.4 µW to a total of 116.8 µW against the specification's 120 µW, so it cannot be taken as it stands. At 1 MS/s it fits (11.7 + 1.3 of 15 µW). The ckc load grows to about 2.6 times its present value, so the ckc driver of latif_clock (4/2 µm) would have to be widened to keep its edge. Gate settling is no worse, since the tracking capacitance falls by 7 fF. The gate voltage at the rejoin and the charge returned to the hold node were not checked with the push, and neither was the resolve time, the mismatch bench or the effect of the push on the top comparator's latch offset, which is already the worst main sigma at slow.

## 6. Open points

Within the present power margin (3.2 µW at 10 MS/s, about 20 fJ a comparator a conversion) a push of about 2.5 fF a gate is all that fits, well below the 7 to 20 fF that the trials needed. A lower tail current costs no power and halves the error at tt, but not at slow. The push can only be afforded if about 10 µW is found elsewhere, or if it is confined to the bottom comparators, where the tail leaves saturation. A push on comparators 0 to 5 alone would cost about 5 µW, but the slices would then differ. The 2 mV that the array adds at pair 0 beyond this deck remains unexplained, and every change must be confirmed on the pair bench.
