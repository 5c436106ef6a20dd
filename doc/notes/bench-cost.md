# Cost of the command benches

The mismatch, pair and characterise benches spend nearly all their CPU in the transient of the split-input array rig (latif_array, latif_clock and a latif_sample as clock load). At tt, with the nominal draw, one conversion at 10 MS/s took about 630 time points and 19 CPU seconds. Device evaluation was 84% of the transient time, the Sparse 1.3 factor and solve 12%, and a quarter of the time points were rejected by the truncation-error test.

## 1. Where the points go

The accepted points of one 100 ns period are given below, counted from the CLK rise and averaged over six conversions of the rig at tt, before and after the change of section 2.

| Part of the period | 0.5 ns limit | 2 ns limit |
|---|---|---|
| 0 to 10 ns, reset, rejoin and start of the track | 189 | 185 |
| 10 to 50 ns, track | 80 | 20 |
| 50 to 60 ns, sampling edge, isolation and decisions | 278 | 275 |
| 60 to 100 ns, hold until the CLK rise | 83 | 28 |
| Whole period | 630 | 508 |

Between the edges the step stands at its limit. At the edges it is set by the truncation error with trtol=0.5, which the time race of the interpolated thresholds needs (see the note on simulator tolerance).

## 2. Changes

The array rig now limits the step to 2 ns at 10 MS/s (the core rig and 1 MS/s keep a limit of a two-hundredth of the period) and factors with KLU, which ngspice 45 serves here when `.option klu` is given. The table gives ngspice's own counts for eight conversions of the rig at tt (two warm-up and six with inputs from 0.5 mV to one LSB off the main thresholds), run one after the other with the same inputs.

| Rig | Accepted points | Rejected points | Newton iterations | Load s | Factor and solve s | Transient CPU s |
|---|---|---|---|---|---|---|
| 0.5 ns, Sparse 1.3 | 4855 | 1581 | 20894 | 131.8 | 19.1 | 157.8 |
| 2 ns, KLU | 3870 | 1578 | 18969 | 103.2 | 5.7 | 114.7 |

Each iteration loads every device once, so at equal machine load the change saves about 9% of the load time and 70% of the factor and solve time, about 17% of a conversion. The CPU seconds that the benches print move with the load of the shared machine by more than that (the mismatch run at tt below took the same time both ways), so the counts are the measure.

## 3. Figures before and after

Each bench ran once a corner, at 10 MS/s. The runs before the change are `signoff sim` runs of commit 12328c7, and the runs after it are runs of commit a8bc8da.

The mismatch bench ran at the first seed that `signoff sim --samples 2` started at each corner (seed 2 at tt, seed 1 at slow and fast). Its runs after the change are the bench's command run by hand with the header and extracted netlist of the run before. The table compares them.

| Corner, seed | Conversions | CPU s before | CPU s after | Figures that moved |
|---|---|---|---|---|
| tt, 2 | 34 | 607.7 | 608.0 | none of the 31 thresholds, sndr_db 30.110, dnl_lsb 0.3983 |
| slow, 1 | 34 | 745.6 | 662.9 | none of the 31 thresholds, sndr_db 31.052, dnl_lsb 0.4203 |
| fast, 1 | 34 | 776.7 | 551.9 | interp_10_mv 4.8828 to 4.3945, sndr_db 30.476 to 30.484 |

At fast interpolated threshold 10 went to the neighbouring cell of this bench's 0.49 mV cells. The two cells meet at 4.639 mV, so both runs agree with a threshold near that boundary, and the move is one cell, not more. It was not located on a finer cell. No other threshold moved at any corner.

The pair bench holds no mismatch. Its runs before and after the change are `signoff sim` runs with the same header and extracted netlist, and the table compares them (63 conversions each).

| Corner | CPU s before | CPU s after | interp_error_mv | agreement_mv | Largest move of a transistor figure |
|---|---|---|---|---|---|
| tt | 1213.3 | 1106.3 | 4.7071 to 4.7130 | 1.2727 to 1.4795 | interp_07_mv +0.015, pedestal_14_mv -0.026 |
| slow | 1347.6 | 1181.8 | 4.7872 to 4.7855 | 2.0447 to 2.1414 | interp_14_mv +0.117 (one cell) |
| fast | 1272.5 | 1271.0 | 5.6915 to 5.6929 | 1.6463 to 1.4370 | interp_12_mv +0.125 (one cell and 0.007 of tap and gate reads) |

The thresholds located on transistors held within a cell at every corner. At tt the array pass placed main threshold 3 one cell (0.122 mV) lower, which moves every sweep point of comparator 3 with it. The model's interpolated thresholds moved more than a cell, nearly the same for all 15 at a corner but not in the same direction at every corner (+0.09 to +0.33 mV at tt and slow, -0.11 to -0.24 mV at fast), and agreement_mv with them. The model's thresholds come from decision times fitted across many conversions, so they take in the timing of each conversion as a whole, which the race inside one conversion does not. In eight conversions of the array pass's sweep at tt, run in both rigs with the same inputs, the rise of ckc after the CLK fall moved by 0.1 to 3.0 ps, differently in each conversion, and every comparator's decision time moved with it (by -2.9 to +1.5 ps, on average 1.1 ps more below the thresholds than above them). Each half of the change does this alone: the larger step moved the rise of ckc by up to 4.0 ps, and KLU, whose differences start at the level of rounding, by up to 3.7 ps. At about 8 ps/mV a comparator one LSB from its threshold, a picosecond or two between the two sides of a fit is a few tenths of a millivolt at an interpolated threshold. The model's figures therefore hold a numerical scatter of about 0.3 mV at trtol=0.5 whatever the largest step, and the runs before and after the change are two draws of it.

The characterise bench uses the same array pass as the pair bench, and it was not run before and after the change.

## 4. Levers not taken

A shorter period on the array would move the figures. The residue of the gate kicks on the taps decays in about 22 ns at slow (see the note on the pair bracket centre), and at tt a 60 ns period changed 4 of 155 decisions in five conversions with inputs up to one LSB from the main thresholds (one of the four also changes with KLU alone). That points to shifts of several tenths of a millivolt, more than a cell. With the 2 ns limit the track and hold parts of the period hold only about 50 of 510 points, so little is left to save there.

A looser trtol would save most, since the points at the edges are set by it, but the note on simulator tolerance shows the bottom pair's interpolated threshold moving by 1.5 mV with trtol=7, and no setting between 0.5 and 7 has been checked on the slice sweep.

## 5. Estimate for the sign-off run

The estimate below takes the CPU of each bench from the cost table of the architecture's budgets (the midpoint of each range, with the faults' reruns) and applies the saving of 17% to the conversions of the array rig only, that is 30 of the 34 conversions of a mismatch run, 43 of 63 of a pair run and 21 of 25 of a characterise run.

| Bench | Runs | CPU s before | CPU s after |
|---|---|---|---|
| mismatch | 40 | 26000 | 22100 |
| pair | 3 | 3600 | 3180 |
| characterise | 3 | 1760 | 1510 |
| convert, jump, power, resolve | 13 | 10220 | 10220 |
| sample and clock, with the two faults | 18 | 3420 | 3420 |
| Total | | 45000 | 40430 |

On 8 cores that is 5630 s before and 5050 s after. The measured 6461 s holds about 830 s beyond that share (builds, extraction, the two cell configurations and the tail of the schedule), so the run would take about 5890 s, or 98 minutes. The limit of 75 minutes needs about 11000 CPU seconds more, which only a cheaper conversion at the edges (a looser trtol, once the slice sweep of the note on simulator tolerance allows it) or fewer mismatch conversions can give.
