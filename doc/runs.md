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

The same deck with ff devices at 85 C gave -0.75 mV at 1.08 V with typical passives and -0.20 mV at 1.32 V with bcs passives. The supply sets the miss, and the bcs C_H adds about 0.1 mV to it. At 1.05 V and VDD = 1.08 V the top-plate NMOS (Xswn) and its hold-side dummy (Xdmn) have 0.03 V of gate drive and hold no channel, so the charge at the ph1 edge is that of the PMOS switch (Xswp) against the PMOS dummies (Xdmp, Xdmp2), together with the overlap charge of all four, which scales with VDD. The dummy widths of latif_sample were fitted at tt, slow and fast only, and fast has VDD = 1.32 V. A separate run that isolates each device's share was not made.

### 2.2 Convert at ff_wcs

The staircase at ff_wcs meets its row at exactly 1 LSB, but 20 of the 32 codes read one low (codes 2, 4 and 6 to 23), against none at ff_low and ss_bcs. A copy of the deck that saved the codes, the hold node, the taps and the gates of comparators 10 to 13 shows the cause. The hold node is within 0.08 mV of the staircase when CLK falls, and each gate follows its own input within 0.1 mV before con falls, but the taps have not recovered from the reset. The gates rejoin the taps low after each decision (tap 11 is 33 mV low when CLK rises), and when ckc falls the reset lifts the tail nodes and with them the connected gates, which kick the taps up (tap 11 peaks at +232 mV, 2.5 ns after the CLK rise). The rhigh ladder at wcs does not bring them back within the track phase.

The tap offsets from nominal at the CLK falling edge of sample 25 (code 23) are given below. They bow across the ladder, change by less than 0.7 mV from code 4 to code 29, and are about 1.5 mV smaller when con falls 3.5 ns later.

| Tap | 0 | 2 | 4 | 6 | 7 | 8 | 10 | 11 | 12 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Offset, mV | 1.6 | 6.7 | 10.7 | 13.1 | 13.5 | 13.4 | 11.7 | 10.1 | 8.2 | 3.5 | 1.0 |

An offset of more than about 7 mV at the tap, less the pedestal and gate injection of its comparator, puts a threshold past the 7.8 mV from a code centre, so the middle of the span reads one low. Codes 2 and 4 read low at the bottom, where the taps are 1.6 to 6.5 mV high and the interpolated thresholds 0 and 1 carry the known offset of the isolation switch. The cause is the tap recovery of latif_ladder with wcs rhigh after the reset kick from latif_strongarm's gates, not the sample-and-hold.
