# LATIF recorded runs

## 1. Conditions

These runs are made outside CI from sweeps/latif_sweeps.toml, whose configuration holds no layout, so every block is simulated from its schematic with its estimated wire loads. The circuits and benches are those of commit 3e60260 (spice/ and benches/), and the configuration and make targets are those of commit 2f8f55e. Every run uses ngspice on one thread with reltol=1e-3, trtol=0.5 and gear integration, and at most two simulations run at once. VREFN is 0.55 V and VREFP is 1.05 V throughout.

The corners of the configuration are listed below. The last three are the crossings of the specification's ranges.

| Corner | MOS | VDD | Temperature | rhigh, cap_cmim, HBT |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ff_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## 2. Crossings

Each block's shortest bench ran once at each crossing in fast mode (10 MS/s), from `make crossings`, which runs `signoff sim -j 2 --out build/sweeps/crossings sweeps/latif_sweeps.toml sample clock resolve convert --corner ff_low,ss_bcs,ff_wcs`. The clock bench has no mode input and covers both rates in one run. The sweeps configuration carries a row for each figure below, with the limit of the matching row of signoff/latif.toml.

The figures of the run are given below. The pedestal misses its 0.5 mV at ff_low and ss_bcs, and the rest meet their rows.

| Figure | Limit | ff_low | ss_bcs | ff_wcs | Unit |
|---|---|---|---|---|---|
| sample.gate_error_mv | at most 0.5 | 0.111 | 0.153 | 0.159 | mV |
| sample.pedestal_mv | at most 0.5 | **0.836** | **0.502** | 0.425 | mV |
| clock.min_gap_ns | at least 0.3 | 0.636 | 0.548 | 0.497 | ns |
| resolve.valid_ns | at most 40 | 6.420 | 7.208 | 4.930 | ns |
| resolve.wrong_outputs | 0 | 0 | 0 | 0 | |
| convert.code_error_lsb | at most 1 | 0 | 0 | 1 | LSB |

The sample bench's other figures at the crossings are listed below for reference.

| Figure | ff_low | ss_bcs | ff_wcs | Unit |
|---|---|---|---|---|
| Pedestal at 0.55 V | 0.128 | -0.274 | -0.425 | mV |
| Pedestal at 0.80 V | 0.109 | 0.114 | 0.277 | mV |
| Pedestal at 1.05 V | -0.836 | -0.502 | -0.229 | mV |
| Decision of comparator 0 on its threshold, after ckc rises | 1.02 | 2.14 | 1.00 | ns |
| Rejoin delay, ckc rise to con rise | 10.58 | 11.36 | 10.54 | ns |
| Charge drawn from the hold node at rejoin, 0.55 V | 187 | 119 | 175 | fC |
| Charge drawn from the hold node at rejoin, 1.05 V | 405 | 326 | 362 | fC |
| Pin disturbance behind 1 kOhm and 2 pF, 1.05 V | 9.2 | 7.4 | 7.2 | mV |

Each resolve run made 28 conversions in about 400 to 440 CPU seconds.

### 2.1 Pedestal at low supply

The pedestal misses at 1.05 V, where VDD is 1.08 V at both ff_low and ss_bcs. The waveforms of a copy of the ff_low sample deck (sample 5, 1.05 V) show where it arises. Hold lies 0.10 mV above its input before ph1e falls and 0.16 mV below it before ph1 falls, so the bottom-plate switch and its dummy leave little. The fall of ph1 and the rise of ph1b then pull hold 1.9 mV lower while the bottom plate floats (the bottom plate itself moves by -2.5 mV), and -0.82 mV remains on hold once ph1e rises again and grounds the bottom plate. Gate gp of comparator 0 follows hold within 0.02 mV when d3 falls, so the isolation switches take no part.

The same deck with ff devices at 85 C gave -0.75 mV at 1.08 V with typical passives and -0.20 mV at 1.32 V with bcs passives. The supply sets the miss, and the bcs C_H adds about 0.1 mV to it. Two more copies of each deck held the gate of one kind of hold-side dummy at its off level, so that the dummy no longer switches. The share of each device in the pedestal at 1.05 V follows from the differences, and is given below for ff devices at 85 C with bcs passives. The main switches' share is what remains, with the 0.16 mV already on hold before ph1 falls.

| Devices | VDD = 1.08 V | VDD = 1.32 V | Unit |
|---|---|---|---|
| NMOS dummy Xdmn | +2.28 | +3.59 | mV |
| PMOS dummies Xdmp and Xdmp2 | -11.34 | -11.61 | mV |
| Main switches Xswn and Xswp | +8.24 | +7.82 | mV |
| Pedestal | -0.82 | -0.20 | mV |

The shift of the pedestal between the two supplies (-0.62 mV) comes from Xdmn, whose share falls by 1.31 mV, against +0.42 mV from the main switches and +0.27 mV from the PMOS dummies. At 1.05 V and VDD = 1.08 V the gate drive of Xdmn is 0.03 V, so it holds almost no channel and acts only through the capacitance of its gate, whose swing is VDD. The PMOS dummies' channel is set by the hold voltage, not by VDD. The dummy widths of latif_sample were fitted at tt, slow and fast, and only slow has VDD = 1.08 V, where the ss devices keep the pedestal at 1.05 V smaller (-0.50 mV at ss_bcs).

### 2.2 Convert at ff_wcs

The staircase at ff_wcs meets its row at exactly 1 LSB, but 20 of the 32 codes read one low (codes 2, 4 and 6 to 23), against none at ff_low and ss_bcs. A copy of the deck that saved the codes, the hold node, the taps and the gates of comparators 10 to 13 shows the cause. The hold node is within 0.08 mV of the staircase when CLK falls, and each gate follows its own input within 0.1 mV before con falls, but the taps have not recovered from the reset. The gates rejoin the taps low after each decision (tap 11 is 33 mV low when CLK rises), and when ckc falls the reset lifts the tail nodes and with them the connected gates, which kick the taps up (tap 11 peaks at +232 mV, 2.5 ns after the CLK rise). The rhigh ladder at wcs does not bring them back within the track phase.

The tap offsets from nominal at the CLK falling edge of sample 25 (code 23) are given below. They bow across the ladder, change by less than 0.7 mV from code 4 to code 29, and fall by about 1.5 mV more before con falls.

| Tap | 0 | 2 | 4 | 6 | 7 | 8 | 10 | 11 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Offset, mV | 1.6 | 6.7 | 10.7 | 13.1 | 13.5 | 13.4 | 11.7 | 10.1 | 8.2 | 3.5 | 1.0 |

When con falls 3.9 ns after the CLK edge, taps 3 to 11 still lie 7.1 to 11.1 mV high. Most of them exceed the 7.8 mV from a code centre to the threshold below it, so the middle of the span reads one low. Codes 2 and 4 read low at the bottom, where the taps are 1.6 to 6.5 mV high and the interpolated thresholds 0 and 1 carry the known offset of the isolation switch. The same copy with typical passives (ff, 1.32 V, 85 C, the fast corner of signoff/latif.toml on the schematic) left the taps at most 5.5 mV high when con falls (tap 7) and read only code 2 one low. The cause is therefore the tap recovery of latif_ladder with wcs rhigh and cap_cmim, which roughly doubles the residue of the reset kick from latif_strongarm's gates, and not the sample-and-hold.

## 3. FAST toggle

The staircase deck benches/fast_toggle.sp ran at tt on latif_core and the encoder with a 1 MHz clock, from `make fast-toggle`, which runs `signoff sim -j 1 --out build/sweeps/fast_toggle sweeps/latif_sweeps.toml fast_toggle --corner tt`. FAST rises 25 ns before the sampling edge of sample 8, falls 25 ns before that of sample 16 and rises again 25 ns after that of sample 22. The first code sampled after each change (samples 8, 16 and 23) is left out of the figure. The run took 8 minutes.

The figures of the run are given below. Both meet the 1 LSB of the row.

| Figure | Value | Unit |
|---|---|---|
| fast_toggle.code_error_lsb, first code after each change left out | 0 | LSB |
| fast_toggle.any_code_error_lsb, every code | 0 | LSB |

A copy of the deck that saved FAST, the codes and five taps confirms the three edges (8.476, 16.476 and 22.526 us) and codes 0 to 26 read in order. Codes 27 to 31 are not visited in the deck's 30 periods. The tap offsets from nominal at the sampling edges are listed below. The change of FAST moves the taps of the masked samples by up to 14 mV, more than the 7.8 mV from a code centre to its threshold, and the taps are back within 0.1 mV of their steady values one period later. The third change comes after the decisions of sample 22 and leaves sample 23 undisturbed.

| Tap | FAST low, steady | Sample 8 (FAST rose) | FAST high, steady | Sample 16 (FAST fell) | Unit |
|---|---|---|---|---|---|
| 0 | +0.33 | -1.24 | +0.25 | -3.36 | mV |
| 1 | +0.92 | -4.15 | +0.21 | -9.77 | mV |
| 7 | +2.96 | -14.19 | -0.05 | -7.42 | mV |
| 14 | +0.83 | -4.24 | -0.38 | +10.05 | mV |
| 15 | +0.26 | -1.75 | -0.42 | +3.60 | mV |

Note that with FAST low the middle taps lie about 3 mV above nominal at the sampling edge at tt, because the main ladder alone does not recover from the reset kick within 1 us. This may account for the mean offsets of +2.2 to +3.2 mV of main thresholds 6 to 14 in section 4, but the taps of the mismatch bench were not read.

## 4. Mismatch at 1 MS/s

The mismatch bench ran on 8 seeds (seeds 1 to 8) at tt with FAST low, from `make mismatch-1msps`, which runs `signoff sim -j 2 --out build/sweeps/mismatch_1msps sweeps/latif_sweeps.toml mismatch --corner tt --samples 8 --at fast=0`. The models are the kit's mismatch sections (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch). Every seed located all 31 thresholds in 30 conversions of latif_array, in 382 to 458 CPU seconds.

The table gives, for each threshold, the sample standard deviation over the 8 seeds (ddof = 1) of its printed offset from nominal (main_XX_mv, interp_XX_mv), the mean of those offsets and the largest single offset. Every sigma meets the 4 mV of its row.

| Index | Main sigma | Main mean | Main largest | Interpolated sigma | Interpolated mean | Interpolated largest |
|---|---|---|---|---|---|---|
| 0 | 1.90 | -0.55 | -3.17 | 1.65 | +5.07 | +7.81 |
| 1 | 1.33 | -0.06 | -2.69 | 1.60 | +2.84 | +5.62 |
| 2 | 1.71 | -0.98 | -4.15 | 1.91 | +3.08 | +5.86 |
| 3 | 2.50 | +0.43 | -4.15 | 2.63 | +4.00 | +6.84 |
| 4 | 2.76 | +1.83 | +6.59 | 1.01 | +1.31 | +2.44 |
| 5 | 2.49 | -0.06 | +4.15 | 1.81 | +0.34 | +2.93 |
| 6 | 2.60 | +2.44 | +8.06 | 2.33 | +2.59 | +7.57 |
| 7 | 1.82 | +2.62 | +4.64 | 2.68 | +1.83 | +5.37 |
| 8 | 3.09 | +1.40 | -4.64 | 3.36 | +1.16 | -6.10 |
| 9 | 2.36 | +2.01 | +5.13 | 2.34 | +0.43 | +3.91 |
| 10 | 2.65 | +3.23 | +6.59 | 2.30 | +2.62 | +7.08 |
| 11 | 3.07 | +2.50 | +6.10 | 2.23 | +1.83 | +4.64 |
| 12 | 1.89 | +3.23 | +6.59 | 1.48 | +2.44 | +3.91 |
| 13 | 3.53 | +2.75 | +8.54 | 1.99 | +1.50 | +4.39 |
| 14 | 3.56 | +2.20 | +8.54 | 2.58 | +1.31 | +3.91 |
| 15 | 3.31 | +1.16 | +6.10 | | | |

All figures are in mV. The worst main sigma is 3.56 mV (threshold 14) and the worst interpolated sigma is 3.36 mV (threshold 8), against 3.47 and 2.88 mV in fast mode on 24 seeds with the extracted slice (section 4 of the datasheet). The largest single offsets are +8.54 mV at main thresholds 13 (seed 6) and 14 (seed 4) and +7.81 mV at interpolated threshold 0 (seed 5). The interpolated thresholds 0 to 3 sit 2.8 to 5.1 mV high on average, which is the known systematic offset of the bottom pairs and not mismatch. The bench's cells are 0.49 mV, which adds about 0.14 mV rms to each offset. With 8 seeds the sample sigma itself spreads by about 27 % (one sigma), so the upper main figures meet the 4 mV limit as measured but do not show that the true sigma lies below it.

## 5. Reruns after the switch and rejoin changes

The isolation NMOS then went to 0.75/0.4 um, the gates to a rejoin after the reset, and the NMOS hold-side dummy to 7.59 um (rejoin-after-reset.md). The three recorded runs were made again with the same make targets, in the same conditions as section 1, with the commits named below. Sections 2 to 4 keep the first runs.

### 5.1 Crossings

`make crossings SWEEP_JOBS=5` on commit 0c319a2, in fast mode. The pedestal misses its 0.5 mV at all three crossings, and the rest meet their rows. The convert run at ff with wcs passives, which read 20 codes one low with the early rejoin, now reads every code right.

| Figure | Limit | ff_low | ss_bcs | ff_wcs | Unit |
|---|---|---|---|---|---|
| sample.gate_error_mv | at most 0.5 | 0.049 | 0.154 | 0.104 | mV |
| sample.pedestal_mv | at most 0.5 | **0.885** | **0.519** | **0.620** | mV |
| clock.min_gap_ns | at least 0.3 | 0.637 | 0.547 | 0.497 | ns |
| resolve.valid_ns | at most 40 | 6.306 | 7.019 | 4.838 | ns |
| resolve.wrong_outputs | 0 | 0 | 0 | 0 | |
| convert.code_error_lsb | at most 1 | 0 | 0 | 0 | LSB |

The sample bench's other figures at the crossings are listed below.

| Figure | ff_low | ss_bcs | ff_wcs | Unit |
|---|---|---|---|---|
| Pedestal at 0.55 V | +0.730 | -0.077 | +0.520 | mV |
| Pedestal at 0.80 V | +0.228 | +0.240 | +0.620 | mV |
| Pedestal at 1.05 V | -0.885 | -0.519 | -0.252 | mV |
| Charge from the source in one conversion, 0.55 V | -18.3 | -8.0 | -42.0 | fC |
| Charge from the source in one conversion, 1.05 V | +25.5 | +17.5 | +21.1 | fC |
| Pin disturbance behind 1 kOhm and 2 pF, 0.55 V | 5.1 | 3.4 | 10.7 | mV |
| Pin disturbance behind 1 kOhm and 2 pF, 1.05 V | 9.0 | 7.6 | 6.6 | mV |

At 1.05 V the pedestal at ff_low and ss_bcs is still the low-supply miss of section 2.1. At ff_wcs and at 0.55 V at ff_low it is now positive and over 0.5 mV. The dummy was refitted at the sign-off corners only, where the fit has 14 and 26 uV of room at its ends (datasheet, section 4). How much of the change at the crossings comes from the refit and how much from the rejoin change was not separated.

### 5.2 FAST toggle

`make fast-toggle` on commit 9741f34 (NMOS hold-side dummy still 7.5 um). Both figures are 0 LSB: the first code after each change left out, and every code.

### 5.3 Mismatch at 1 MS/s

`make mismatch-1msps` on commit 9741f34 (NMOS hold-side dummy still 7.5 um, which moves every threshold alike and not its spread), seeds 1 to 8, 30 conversions and 405 to 490 CPU seconds a seed. The worst main sigma is 4.14 mV (main threshold 15), over the 4 mV of the row, and the worst interpolated sigma is 3.33 mV (threshold 9); the other 30 meet 4 mV. Main threshold 15 reads +10.99 mV on seed 7 and within 3.7 mV on the other seven; without seed 7 its sigma would be 2.2 mV. It is the top comparator, whose pair is in triode near 1.03 V, so that its latch's mismatch reaches the input at a gain near one (mismatch-top-comparators.md).

## 6. Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the input-referred noise is an estimate from .noise. The deck benches/noise.sp ran at tt, slow and fast (the corners and passives of signoff/latif.toml) from `make noise` on commit 640da6c, which writes each corner's kit libraries, temperature and supply into build/noise/CORNER and logs to build/noise/noise.log. Each corner took about 30 s on one ngspice. The run is in fast mode (10 MS/s) with VIN at T(1).

The track path is latif_core with CLK held high, behind the bench's 1 kOhm and 2 pF, so that the top-plate switch, the hold capacitor and the 16 comparator gates are in their track state. Each output noise is integrated from 1 kHz to 100 GHz. The S/H figure is taken across the hold capacitor, because the bottom plate follows the wideband noise of its own switch and that part is not held once the bottom plate is grounded again. Taken at the hold node alone, it would read 128, 113 and 142 uV. The comparator figure comes from a copy of latif_strongarm held in compare (ckc high, drains 0.1 V below VDD and latch outputs at VDD through noiseless resistors). Its drain output noise is referred to the input by the gain of an .ac at the same point, and the white floor of that density is taken over the noise bandwidth 1/(2 T_int) of a boxcar integrator. T_int runs from the rise of ckc to the point where the latch outputs have fallen 50 mV below VDD, in a transient of a second copy with its inputs 1 mV apart. Flicker noise is not included.

A single rhigh unit of the ladder (0.8 x 6.5 um) made exactly 4kTR in .noise at every corner, within 0.002 % of an ideal resistor of ngspice, and its density was the same at 1 Hz and 100 MHz, so the kit's model carries no flicker noise for rhigh. The unit measured 12.48, 18.09 and 8.22 kOhm at tt, slow and fast.

The figures of the run are given below. Tap, gate and comparator figures are for comparators 0 and 15, in that order.

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| Hold capacitor C_H, from .ac | 1.301 | 1.431 | 1.172 | pF |
| kT/C of C_H | 56.4 | 47.4 | 65.0 | uV |
| S/H, across the hold capacitor | 58.0 | 49.3 | 66.6 | uV |
| Tap | 227, 273 | 207, 233 | 248, 306 | uV |
| Gate gp | 259, 259 | 216, 216 | 302, 302 | uV |
| Gate gm | 256, 295 | 215, 249 | 297, 337 | uV |
| Integration time T_int | 0.412, 0.368 | 0.637, 0.528 | 0.321, 0.297 | ns |
| Input-referred white floor of the input pair | 15.4, 10.6 | 28.5, 9.6 | 13.9, 11.0 | nV/sqrt(Hz) |
| Comparator, over 1/(2 T_int) | 538, 390 | 799, 295 | 548, 451 | uV |
| S/H, tap and comparator, rss | 587, 480 | 827, 379 | 605, 549 | uV |
| Gates and comparator, rss | 649, 554 | 855, 443 | 693, 639 | uV |

The taps integrate to the kT/C of 53 to 80 fF and the gates to that of 54 to 70 fF, which is the tap capacitor and the 60 fF gate capacitors with their wire and device loads. The gates are connected to the hold node and the taps through the isolation switches until con falls, so each gate already holds the S/H and tap noise, and the switch adds its own. The last row is therefore the total at a comparator, and the row above it leaves the isolation switches out. The bottom comparator at slow has the largest figure (855 uV, 0.055 LSB), because its input pair has the least overdrive there.

## 7. Encoder input hold

The comparators reset when ckc falls, just after ckreg rises, so th and tc start to change soon after the edge that registers them. The deck benches/latch_reset.sp times that change on latif_core with the extracted slice and tcomp, in fast mode. The input sits half an LSB above T(16), and each th and tc is loaded by the input buffer of the routed encoder (sg13g2_buf_1, with sg13g2_buf_4 on ckreg). After two conversions the deck takes the ckreg rise at 200 ns and the first fall of any output that was high before it, both at half the supply. It ran on commit a93d42f from `signoff sim -j 2 --out build/latch_reset/temps signoff/latif.toml latch_reset --corner tt,slow,fast`, with each corner's process and supply at -40 and 85 C, in about 45 CPU seconds a run.

The times after the ckreg rise are given below. The outputs that fell were 17 at tt, 20 at slow and 16 at fast, at both temperatures.

| Figure | tt, -40 C | tt, 85 C | slow, -40 C | slow, 85 C | fast, -40 C | fast, 85 C | Unit |
|---|---|---|---|---|---|---|---|
| ckc falls | 1.14 | 1.51 | 1.70 | 2.15 | 0.85 | 1.17 | ns |
| First th falls | 1.708 | 2.093 | 2.680 | 3.135 | 1.210 | 1.548 | ns |
| First tc falls | 1.964 | 2.367 | 3.096 | 3.561 | 1.386 | 1.741 | ns |

At the slow and fast corners of the specification (slow at -40 C, fast at 85 C) the first change comes 2.680 and 1.548 ns after ckreg. The fast Liberty corner of the kit is at -40 C, however, so the minimum input delay of therm and tc in the encoder's SDC is 1.2 ns, the ff figure at -40 C rounded down. One SDC serves both Liberty corners, and the shortest time is the harder hold case. The row encoder_input_hold of signoff/latif.toml holds first_change_ns to at least 1.2 ns at every corner at both temperatures, so this deck also runs in CI.

The CI run of commit e169364 failed that row: with the ckc driver widened to 14/7 um for the push trial, th and tc first changed 1.0046 ns after ckreg at fast, -40 C. The driver is back at 4/2 um and tap 1 of latif_clock delays ckc by a 6.5 um pull-down (design note 'Encoder input hold after the ckc driver was widened'). The CI run of commit 80897eb gives the first change below, in ns after the ckreg rise.

| Corner | -40 C | 85 C |
|---|---|---|
| tt | 1.923 | 2.413 |
| slow | 3.007 | 3.577 |
| fast | 1.373 | 1.813 |

## 8. Decision time against tap level

The deck benches/decision_cm.sp times four schematic comparators around an interpolated threshold, on the schematic cell and on copies with the couplings of the extracted comparator, at the three sign-off corners. It runs from `make decision-cm`, about 25 s a corner. Its trials of the tail, the pair, the footer and push capacitors from each gate to ckc, the table of predicted thresholds and the cost of the best change are in the design note on decision time against common mode. No trial was adopted, because the best one costs 13.4 uW at 10 MS/s against 3.2 uW of power margin.

## 9. Start-up of the tail bias filter

The deck benches/startup.sp ramps VDD, VREFP and VREFN from zero in 100 ns on latif_core and converts ten code centres (codes 1, 4 ... 28) from the first sampling edge, 50 ns after the ramp, in fast mode. It reads vt against vrefn 1 ns before each compare and counts the main decisions that differ from the held code. It runs from `signoff sim sweeps/latif_sweeps.toml startup --corner tt --at fast=1` on the schematic cells, and the row startup_decisions holds the count at 0.

The table gives vt from vrefn 1 ns before ckc rises, in mV, and the wrong decisions. The 60 pF row is from commit 0deee86 and the 30 pF rows from commit 6c19ecf. At ss_bcs ckc rises later than the deck's window for the dip, so the dip is not given there. The 60 pF filter was not run at ss_bcs.

| Filter, corner | Conversion 0 | Conversion 1 | Conversion 2 | Conversion 9 | Least in the first 1.2 ns of conversion 9 | Wrong decisions in 10 conversions |
|---|---|---|---|---|---|---|
| 60 pF, tt | -6.00 | +0.38 | +0.41 | +0.42 | -3.39 | 0 |
| 30 pF, tt | -5.93 | +0.79 | +0.83 | +0.85 | -6.90 | 0 |
| 30 pF, ss_bcs | -2.68 | +0.40 | +0.41 | +0.42 | | 0 |

vt reaches its steady offset by the second conversion, 150 ns after the references, and the first conversion already decides every comparator right.

## 10. tc against the input

The deck benches/tc_monotonic.sp feeds the schematic latif_slice, as the slice bench does, with an input staircase in 0.2 mV steps from 4 mV below to 4 mV above the tap midpoint, one step a conversion at 10 MS/s after one conversion on the first step. Slice positions 0 and 7 hold interpolated thresholds 0 and 14. tc is read at the CLK rise that ends each conversion, and the run fails when tc changes other than once along a staircase. It runs from `make tc-monotonic` (ngspice directly, three corners, about a minute a staircase). The run below is on commit 9623733 (vt on its share of the 60 pF filter), and the decks run by hand on commit 93448ff with the 30 pF share gave the same crossings to the step. The target ended with an error, as it must while a staircase misses its threshold.

The table gives the change of tc as the middle of the two steps between which it changes, in mV from the tap midpoint.

| Corner | Threshold 0 (position 0) | Threshold 14 (position 7) |
|---|---|---|
| tt | +2.5, one change | +1.1, one change |
| slow | no change, tc low over the whole staircase | +0.3, one change |
| fast | +1.7, one change | +1.9, one change |

tc changed once, and only once, on five of the six staircases. At the slow corner interpolated threshold 0 lies more than 4 mV above its tap midpoint (the slice bench gave +4.5 mV there, design note on the slice layout), so the staircase does not reach it and the run fails there. A wider staircase at that corner was not run.

## 11. Power by block

The deck benches/power_split.sp is the power bench with a supply for every block of latif_core, on the extracted latif_slice and latif_tcomp as in the power rows. It runs from `make power-split`, which runs `signoff sim -j 2 --out build/sweeps/power_split sweeps/latif_power.toml power_split --corner tt`, each row taking its mode from its own `at`. An earlier form of the target passed `--at fast=0,1`, so that each row judged both modes and the target failed although both totals were under their limits.

The figures are from the circuits of commit 80897eb (vt filter at 60 pF, ckc driver 4/2 um), at tt, over periods 2 to 12 as in the power bench, and their totals equal the power bench's in the CI run of that commit to the last digit printed. VDD is split by block. The ladders take all of VREFP and VREFN, including the tap kicks that the comparators return through them, and the ladder's mode inverter sits in the array's VDD.

| Block | 1 MS/s (uW) | 10 MS/s (uW) |
|---|---|---|
| Sample-and-hold (switch dummies on its own VDD) | 0.066 | 0.654 |
| Ladders (VREFP and VREFN) | 2.376 | 22.086 |
| Comparators, ready NANDs and time comparators (latif_array VDD) | 5.897 | 57.934 |
| Clock buffers and switch drivers (latif_clock) | 2.089 | 20.796 |
| Encoder (synthesised gates, ckreg registers) | 1.067 | 10.489 |
| Total | 11.495 | 111.959 |

The table below gives the same runs by supply, each direction of a reference by its magnitude.

| Supply | 1 MS/s (uW) | 10 MS/s (uW) |
|---|---|---|
| VDD | 9.119 | 89.873 |
| VREFP, sourcing | 1.314 | 14.351 |
| VREFP, sinking | 0 | 0 |
| VREFN, sourcing | 0.186 | 0.099 |
| VREFN, sinking | 0.876 | 7.636 |

VREFN sinks the ladder current, 7.56 uW at 10 MS/s and 0.69 uW at 1 MS/s. The tail charge, smoothed by vt's filter, stays below the ladder current at 10 MS/s and reverses VREFN for 0.099 uW only, where the main circuit read 11.77 uW for VREFN (power bench, tt, fast mode, on commit 12328c7). At 1 MS/s the ladder current is ten times lower, and the reversal costs 0.19 uW. The clock block reads 20.8 uW here, because it drives the extracted slices' clock wiring. With the ckc driver at 14/7 um (commit 6c19ecf, 30 pF filter) the clock block took 21.443 uW and the total was 112.883 uW at 10 MS/s.

## 12. Runs not made

The following were not run, and no figure in this record stands for them.

- The crossings at 1 MS/s, and the crossings with the extracted latif_slice and latif_tcomp, since the sweeps configuration holds no layout.
- The jump, pair, power and slice benches at the crossings, which are not the shortest bench of their block.
- The device shares of section 2.1 at ss_bcs, and at 0.55 and 0.80 V.
- The convert deck at ff_wcs at 1 MS/s, and at ss with wcs passives.
- The 1 MS/s mismatch run at the slow and fast corners.
- The power split at any corner other than tt.
- The start-up deck at 1 MS/s, and with the 60 pF filter at ss_bcs.
- A wider staircase for interpolated threshold 0 at the slow corner.

The first `make crossings` stopped with a configuration error, because `--at fast=1` was set on the clock deck, which has no fast parameter. The target now takes fast=1 from the rows, and the figures above are from the second run.
