# LATIF

LATIF is a 5-bit flash ADC hard IP for IHP SG13G2. It places its 31 thresholds with 16 NMOS-input StrongArm comparators on a resistor ladder and 15 NAND SR time comparators between them: a time comparator notes which of two adjacent comparators raises its ready signal first, because a comparator resolves faster the further its input lies from its reference. The converter serves a microcontroller's analog watchdog at 1 MS/s (FAST low) or 10 MS/s (FAST high), from a 1.08 to 1.32 V supply over -40 to 85 C, with an input span of 0.55 to 1.05 V (an LSB of 15.625 mV).

```
VIN ──► latif_sample ──hold──► latif_array ──th[15:0], tc[14:0]──► latif_encoder ──► CODE[4:0]
                                 ▲ ladder, 8 slices, 7 time comparators        ▲
CLK ──► latif_clock ──ph1e, ph1, con, ckc──────────────┘              ckreg ──┘
FAST ──────────────────────────► ladder (parallel ladder on)
```

## 1. Results

The converter reworks the input path (0.75/0.4 um isolation NMOS, gates that rejoin after the reset, 1.3 pF hold capacitor) and the comparator tail (gate on vt, clocked footer, wider pair and latch), and draws latif_tcomp and latif_slice. Every bench of the main configuration simulates the extracted tcomp and slice and the schematic of the other blocks, with junction areas and estimated wire loads. The real-number model (model/latif_model.sv) takes its parameters from each bench's own characterisation of the transistors at the same corner and converts the long records.

The figures below come from runs of `signoff sim signoff/latif.toml BENCH --corner C` (with `--at fast=F` for the sample and pair benches) on the commits named, on the extracted slice ("the session runs"), and from the CI run of commit d707389 where a note says so. They are in fast mode unless a mode is given. The final CI run of this cut prints every row again, with the model rows on 8 seeds a corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert, code error over the staircase, both modes (1) | 1 LSB | 0 | 0 | 0 | met |
| interpolation, worst interpolated threshold from its tap midpoint, VIN-referred (10) | 3 mV | 2.20 | 2.63 | 3.93 | open at fast |
| model_agreement, model against transistors, worst of 15 interpolated thresholds (7) | 2 mV | 1.19 | 1.89 | 1.61 | met |
| model_sndr and model_sndr_stretch, worst seed of 2, 4096-sample sine at 4.998 MHz (8) | 27 dB (stretch 29 dB) | 30.10 | 30.08 | 29.58 | met |
| model_dnl_stretch, worst seed of 2 (8) | 0.5 LSB | 0.41 | 0.44 | 0.42 | met (stretch) |
| model_sample_tau, sampler time constant fitted for the model (9) | 6.5 ns | 0.34 | 0.62 | 0.55 | met (own row) |
| sigma of main and interpolated thresholds, 24 seeds (1) | 4 mV | 3.49 and 2.78 | | | met |
| convert_jump and convert_jump_1msps, wrong codes after full-scale jumps | 0 | 0 and 0 | 0 and 0 | 0 and 0 | met (own rows) |
| sample_gate, gates of comparators 0 and 15 after full-scale steps, worst of both modes | 0.5 mV | 0.164 | 0.786 | 0.087 | open at slow, 10 MS/s (own row) |
| sample_pedestal, pedestal at the gate, worst of both modes (3) | 0.5 mV | 0.398 | 0.486 | 0.474 | met (own row) |
| clock_order, least gap between ordered clock edges | 0.3 ns | 0.52 | 0.55 | 0.49 | met (own row) |
| resolve, extracted slice (1) | 40 ns | | 8.79 | | met |
| power_1msps, power_10msps (10) | 15 and 120 uW | 11.7 and 116.8 | | | not rerun with the push capacitors |
| tcomp_offset, extracted time comparator (latif_tcomp configuration) (4) | 1 ps | 0.40 | 0.13 | 0.48 | met |
| slice_interpolation, extracted slice alone (latif_slice configuration) (2) | 3 mV | -0.16 | -1.28 | 2.03 | met |
| encoder_bench, failures of the encoder bench around the model (5) | 0 | 0 | | | met (no corners) |
| encoder_reset, unknown outputs of the RTL and the gate netlist after reset (5) | 0 | 0 | | | met (no corners) |
| encoder_routed, router violations of the ORFS flow (6) | 0 | 0 | | | met |
| encoder_setup_slow and encoder_setup_fast, setup slack with a 5% derate (6) | 0 ns | | 7.428 | 8.948 | met |
| encoder_hold_slow and encoder_hold_fast, hold slack with a 5% derate (6) | 0 ns | | 0.661 | 0.277 | met |
| encoder_input_hold, ckreg to the first fall of th or tc, at -40 and 85 C (doc/runs.md, section 7) | 1.2 ns | 1.708 | 2.680 | 1.210 | met (own row) |

(1) From the CI run of commit d707389 (`.ci/run` on a clean clone, 4484 s, SIGNOFF OPEN on latif with every failure in signoff/pending). The sigma figures are the worst of the 16 main (main threshold 15) and of the 15 interpolated thresholds (5), the sample standard deviation over the 24 seeds' figures at tt, read from each seed's log; every threshold was located on every seed. The same run gave 0 LSB for convert at every corner in both modes, the same interpolation figures within 0.15 mV (5.05, 5.21 and 5.70 mV), the same power and the sample figures of note (3), and no resolve output at a wrong level.

(2) From `signoff run signoff/latif_slice.toml -j 1` on commit a3ed741, signed figures of the worst of slice positions 0 and 7.

(3) From the sample bench on commit 3b2ca02 and again in the CI run of commit d707389, after the NMOS hold-side dummy was refitted for the rejoin after the reset (0.533 mV at slow at 1 MS/s before). The fit leaves 14 and 26 uV of room at its two ends (slow, 1 MS/s, 0.55 V and fast, 10 MS/s, 0.80 V).

(4) From `signoff run signoff/latif_tcomp.toml` in the CI run of commit d707389, SIGNOFF PASS, with its planted layout fault caught.

(5) From `signoff sim -j 1 signoff/latif.toml encoder_bench encoder_reset --corner tt`, on the model. Both benches run in Icarus and have no corners. The encoder bench made 17502 checks over the model's typical parameters and two mismatch draws, and the reset test 1664 checks over the RTL and the gate netlist.

(6) From `signoff sim signoff/latif.toml encoder_flow` on commit a93d42f. The bench runs once, and its slow and fast columns are the kit's Liberty corners (1.08 V, 125 C and 1.32 V, -40 C) timed one at a time.

(7) From the pair bench on commit 7ef2b0b, 63 conversions a corner. The model runs on the parameters that the same run fitted (datasheet, section 4.5).

(8) From `signoff sim signoff/latif.toml mismatch --corner C --samples 2` on commit 7ef2b0b. Both seeds located all 31 thresholds at every corner. The rows take the worst of 8 seeds in CI.

(9) From `signoff sim signoff/latif.toml characterise --corner C --at fast=1` on commit 7ef2b0b.

(10) From `signoff sim signoff/latif.toml pair --corner C --at fast=1 -j 1` on commit 5fd03ce, with the 20 fF push capacitors and the buffered ready (design note 'Push capacitors and buffered ready'). The power figures are those of commit 7ef2b0b, before the push; the decision-time deck puts the push and the buffer at about 25 uW more at 10 MS/s. With the push the mismatch bench at slow leaves thresholds 11 to 15 unlocated or up to 30 mV off on each of the six seeds that ran, so the sigma rows do not hold on this commit.


The planted faults are patches in tests/faults/ that `signoff run` applies to a copy, each with the row that must catch it. They are listed below.

| Fault | Block | Caught by |
|---|---|---|
| ckc_from_tap2, ckc taken from the wrong delay tap | latif_clock | clock_order |
| top_switch_dropped_zero, top-plate PMOS at 4 um instead of 40 um; it moves the model's sampler time constant and pedestal | latif_sample | sample_pedestal |
| tc_below_transition, time comparator read one place below the transition | latif_encoder | encoder_bench |
| rhi_beside_qb, an extra rhi track beside qb | latif_tcomp layout | tcomp_offset (latif_tcomp configuration) |
| rdyb_along_b, rdyb carried along comparator b | latif_slice layout | slice_interpolation (latif_slice configuration), listed in signoff/pending because that row fails without it |

The rejoin after the reset took the taps' residue of the reset kick out of the ladder: the taps sit within 1.8 mV of nominal when con falls at every corner (pair bench), against up to 12.8 mV at slow with the early rejoin, and the jump bench at slow went from 22 wrong codes to none. The interpolated thresholds still slope from about +5 mV at the bottom pairs to -1.4 to -2.9 mV at pair 14; the design notes on the isolation switch and on the rejoin after the reset list the runs.

The benches cost the following CPU time. ngspice ran single-threaded with reltol=1e-3, trtol=0.5 and gear integration (`doc/notes/simulator-tolerance.md` gives the reason).

| Bench | Conversions a run | CPU seconds a run | Source |
|---|---|---|---|
| pair | 63 (45 on latif_array, 18 on latif_core) | 1084 to 1454 | commit 7ef2b0b, three corners |
| characterise | 25 | 402 to 466 | commit 7ef2b0b, three corners |
| resolve | | 533 | CI run of d707389, slow |
| mismatch | 34 | 544 to 642 | commit 7ef2b0b, two seeds at each corner |
| convert | | 850 to 1005 | CI run of 6499a96 |
| jump | | 685 to 793 | CI run of 6499a96 |
| power | | about 590 | CI run of 6499a96 |
| sample | | 214 to 255 | CI run of 6499a96 |
| clock | | 74 to 93 | CI run of 6499a96 |
| latch_reset | 2 | 45 | commit a93d42f, six runs (three corners at -40 and 85 C) |
| encoder_flow | | about 70 on two cores (54 s) | commit a93d42f, one run |

The CI run of commit d707389 took 4484 s on 8 cores, against the 60 minutes planned, before the model's characterisation was added to the pair and mismatch benches and the characterise bench to CI. In it the pair bench took 781 to 938 CPU seconds a corner, the mismatch bench 485 to 544 s a seed and resolve 533 s.

## 2. Use

Two commands do all set-up and work from a clone:

| Command | What it does |
|---|---|
| `make signoff` | builds the encoder (Icarus image for d_cosim, Yosys netlist, its SPICE) and the drawn cells (GDS from Magic under `build/layout/`), then runs `signoff run` on `signoff/latif_tcomp.toml`, `signoff/latif_slice.toml` and `signoff/latif.toml` |
| `make layout-pictures` | redraws the committed pictures of the drawn cells in `doc/figures/` |
| `make test` | builds the encoder and runs the pytest suite |
| `make crossings`, `make fast-toggle`, `make mismatch-1msps` | recorded runs outside CI, from `sweeps/latif_sweeps.toml`: the block benches at the crossings of the specification's ranges, the staircase with FAST changed between samples, and the 1 MS/s mismatch run on 8 seeds |
| `make noise`, `make decision-cm`, `make decision-slice` | the noise estimate from .noise, and the comparator's decision time against tap level at the three sign-off corners, on the schematic comparator and on the extracted slice of the last `signoff run signoff/latif_slice.toml` |
| `make plots PLOT_RUN=DIR` | redraws the datasheet's plots from a run's spec folder holding the characterise, pair and mismatch benches |

`signoff` is a tool that the project needs, installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which `make signoff` prints first. `.ci/run` installs the Python packages (numpy, pytest), checks for the tools that the machine image provides (ngspice 45, Icarus Verilog, Yosys, OpenROAD with the ORFS flow, Magic, KLayout, signoff) and calls both commands.

## 3. Contents

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: latif_sample, latif_ladder, latif_strongarm, latif_tcomp, latif_slice, latif_clock, and the levels above, latif_array and latif_core |
| `layout/` | Magic Tcl scripts that draw cells from the PDK's device generators, and the picture script |
| `rtl/` | latif_encoder (SystemVerilog), its d_cosim wrapper, and the script that writes the synthesised netlist as SPICE |
| `benches/` | ngspice decks (convert, jump, power, sample, clock, latch_reset, tcomp, slice, noise), Python command benches (pair, mismatch, resolve, characterise) and the encoder's Icarus testbenches with their runners (encoder_bench, encoder_reset) |
| `flow/` | the encoder's ORFS configuration, SDC and flow script, and its OpenSTA script |
| `model/` | the real-number SystemVerilog model and its two testbenches (thresholds, coherent sine) |
| `latif/` | the Python package: ngspice session stepped by stop, alter and resume, threshold bisection, sine-fit SNDR, transistor rigs, the model's characterisation, parameters and Icarus runs |
| `sweeps/` | the configuration of the recorded runs outside CI, with the crossing corners |
| `signoff/` | the sign-off configurations (latif.toml, and latif_tcomp.toml and latif_slice.toml for the drawn time comparator and slice), the locked limits and the pending list |
| `tests/` | pytest suite, with its inputs in `tests/cases/` |
| `doc/` | datasheet notes, design review findings (`doc/design_review.rst`) and design failures (`doc/notes/`) |
