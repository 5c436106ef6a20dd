# LATIF

LATIF is a 5-bit flash ADC hard IP for IHP SG13G2. It places its 31 thresholds with 16 NMOS-input StrongArm comparators on a resistor ladder and 15 NAND SR time comparators between them: a time comparator notes which of two adjacent comparators raises its ready signal first, because a comparator resolves faster the further its input lies from its reference. The converter serves a microcontroller's analog watchdog at 1 MS/s (FAST low) or 10 MS/s (FAST high), from a 1.08 to 1.32 V supply over -40 to 85 C, with an input span of 0.55 to 1.05 V (an LSB of 15.625 mV).

```
VIN ──► latif_sample ──hold──► latif_array ──th[15:0], tc[14:0]──► latif_encoder ──► CODE[4:0]
                                 ▲ ladder, 8 slices, 7 time comparators        ▲
CLK ──► latif_clock ──ph1e, ph1, con, ckc──────────────┘              ckreg ──┘
FAST ──────────────────────────► ladder (parallel ladder on)
```

## 1. Results

The converter reworks the input path (0.75/0.4 um isolation NMOS, gates that rejoin after the reset, 1.3 pF hold capacitor) and the comparator tail (gate on vt, clocked footer, wider pair and latch), feeds vt from VREFN through a 60 pF filter, and draws latif_tcomp and latif_slice. Every bench of the main configuration simulates the extracted tcomp and slice and the schematic of the other blocks, with junction areas and estimated wire loads. The real-number model (model/latif_model.sv) takes its parameters from each bench's own characterisation of the transistors at the same corner and converts the long records.

Unless a note names another run, the figures below are from the CI run of commit 80897eb (2026-12-24, `.ci/run` on a clean clone, exit 0 in 7385 s on 8 cores; SIGNOFF OPEN on latif and latif_slice with every failure in signoff/pending, SIGNOFF PASS on latif_tcomp), in fast mode unless a mode is given. That run took longer than CI's 120-minute limit (signoff/pending, ci_time). The one commit after it that touches CI (9a308e4) reorders the project's rows and changes no circuit, bench or limit; it was not run through CI.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert, code error over the staircase, both modes | 1 LSB | 0 | 0 | 0 | met |
| interpolation, worst interpolated threshold from its tap midpoint, VIN-referred, extracted slice (pair) | 3 mV | 4.71 (1) | 4.79 (0) | 5.81 (1) | open |
| the same on the schematic slice (1) | 3 mV | 4.07 (1) | 4.08 (0) | 5.50 (1) | open |
| model_agreement, model against transistors, worst of 15 interpolated thresholds | 2 mV | 1.37 | 2.25 | 1.51 | open at slow |
| model_sndr and model_sndr_stretch, worst of 8 seeds, 4096-sample sine at 4.998 MHz | 27 dB (stretch 29 dB) | 29.92 | 29.92 | 29.45 | met |
| model_dnl_stretch, worst of 8 seeds | 0.5 LSB | 0.51 | 0.58 | 0.51 | missed (stretch row, printed only) |
| model_sample_tau, sampler time constant fitted for the model | 6.5 ns | 0.34 | 0.63 | 0.55 | met (own row) |
| sigma of main and interpolated thresholds, worst of each, 24 seeds at tt (2) | 4 mV | 3.64 and 2.68 | | | met |
| the same on the 8 seeds that the model rows draw (2) | 4 mV | | 5.13 and 3.49 | 4.01 and 3.15 | recorded; listed (sigma_slow_fast) |
| convert_jump and convert_jump_1msps, wrong codes after full-scale jumps | 0 | 0 and 0 | 0 | 0 | met (own rows) |
| sample_gate, gates of comparators 0 and 15 after full-scale steps, worst of both modes | 0.5 mV | 0.164 | 0.785 | 0.087 | open at slow, 10 MS/s (own row) |
| sample_pedestal, pedestal at the gate, worst of both modes | 0.5 mV | 0.400 | 0.487 | 0.481 | met (own row) |
| sampling_instant, spread of the effective sampling instant over 0.55 to 1.05 V | 0.5 ns | 0.338 | 2.024 | 0.105 | open at slow (own row) |
| clock_order, least gap between ordered clock edges | 0.3 ns | 0.521 | 0.553 | 0.494 | met (own row) |
| resolve | 40 ns | | 8.92 | | met |
| power_1msps, power_10msps | 15 and 120 uW | 11.50 and 111.95 | | | met |
| tcomp_offset, extracted time comparator on the readies of an extracted slice (latif_tcomp configuration) | 1 ps | 0.695 | -0.110 | 0.768 | met |
| slice_interpolation, extracted slice alone, signed worst of positions 0 and 7 (latif_slice configuration) | 3 mV | +2.78 | +4.53 | -2.91 | open at slow |
| encoder_bench, failures of the encoder bench around the model | 0 | 0 | | | met (no corners) |
| encoder_reset, unknown outputs of the RTL and the gate netlist after reset | 0 | 0 | | | met (no corners) |
| encoder_routed, router violations of the ORFS flow | 0 | 0 | | | met |
| encoder_setup_slow and encoder_setup_fast, setup slack with a 5% derate (3) | 0 ns | | 7.428 | 8.948 | met |
| encoder_hold_slow and encoder_hold_fast, hold slack with a 5% derate (3) | 0 ns | | 0.661 | 0.277 | met |
| encoder_input_hold, ckreg to the first fall of th or tc, worst of -40 and 85 C | 1.2 ns | 1.923 | 3.007 | 1.373 | met (own row) |

The pair of the worst interpolated threshold is given in brackets. The power at 10 MS/s splits into 89.87 uW from VDD, 14.35 uW from VREFP and 7.74 uW from VREFN, and at 1 MS/s into 9.12, 1.31 and 1.06 uW.

(1) From `signoff sim signoff/latif.toml pair --corner C --schematic --at fast=1 -j 1` on commit e169364, whose ckc driver was then 14/7 um (the CI commit has 4/2 um; design note 'Encoder input hold after the ckc driver was widened'). The schematic slice carries estimated wire loads in place of the extracted ones.

(2) The sample standard deviation over the seeds' figures, read from each seed's log of the mismatch bench in the CI run; every threshold was located on every seed. The worst main threshold is 15 at every corner; the worst interpolated one is 10 at tt, 14 at slow and 6 at fast.

(3) The flow times the encoder at the kit's Liberty corners (1.08 V, 125 C and 1.32 V, -40 C), one at a time, in one run that stands for all corners.

The planted faults are patches in tests/faults/ that `signoff run` applies to a copy, each with the row that must catch it. They are listed below.

| Fault | Block | Caught by |
|---|---|---|
| ckc_from_tap2, ckc taken from the wrong delay tap | latif_clock | clock_order |
| top_switch_dropped_zero, top-plate PMOS at 4 um instead of 40 um; it moves the model's sampler time constant and pedestal | latif_sample | sample_pedestal |
| tc_below_transition, time comparator read one place below the transition | latif_encoder | encoder_bench |
| rhi_beside_qb, an extra rhi track beside qb | latif_tcomp layout | tcomp_offset (latif_tcomp configuration) |
| rdyb_along_b, rdyb carried along comparator b | latif_slice layout | slice_interpolation (latif_slice configuration), listed in signoff/pending because that row fails without it |

The rejoin after the reset took the taps' residue of the reset kick out of the ladder: the taps sit within 1.8 mV of nominal when con falls at every corner (pair bench, CI run of commit 80897eb), against up to 12.8 mV at slow with the early rejoin, and the jump bench at slow went from 22 wrong codes to none. The interpolated thresholds still slope from about +5 mV at the bottom pairs to -1.6 to -3.0 mV at pair 13; the design notes on the isolation switch, the rejoin after the reset and the push trial list the runs.

The benches cost the following CPU time in the CI run of commit 80897eb, with all 8 cores busy. ngspice ran single-threaded with reltol=1e-3, trtol=0.5 and gear integration (`doc/notes/simulator-tolerance.md` gives the reason). The array rig of the command benches factors with KLU and limits its step to 2 ns at 10 MS/s (`doc/notes/bench-cost.md`). CPU seconds on the shared machine move with its load by 10 to 20%: the sample bench at tt took 213 s alone against 222 to 268 s in the CI run.

| Bench | Runs | Conversions a run | CPU seconds a run | CPU seconds in all |
|---|---|---|---|---|
| mismatch | 40 (24 seeds at tt, 8 at slow and fast) | 34 | 642 to 781 | 28470 |
| convert | 6 | | 1081 to 1260 | 6928 |
| pair | 3 | 63 | 1348 to 1438 | 4146 |
| jump | 4 | | 750 to 861 | 3174 |
| sample | 6 | | 222 to 268 | 1484 |
| power | 2 | | 675 to 710 | 1386 |
| characterise | 3 | 25 | 425 to 475 | 1354 |
| resolve | 1 | | 828 | 828 |
| aperture | 3 | | 246 to 271 | 771 |
| clock | 3 | | 78 to 105 | 271 |
| latch_reset | 6 | 2 | about 45 (a93d42f) | |
| encoder_bench, encoder_reset, encoder_flow | 1 each | | not printed | |

The benches took 48811 CPU seconds in all, 102 minutes of 8 cores; the spec rows of the converter's configuration took 6612 s of the run and its three planted faults 692 s. The run of commit e169364 took 6716 s.

## 2. Use

Two commands do all set-up and work from a clone:

| Command | What it does |
|---|---|
| `make signoff` | builds the encoder (Icarus image for d_cosim, Yosys netlist, its SPICE) and the drawn cells (GDS from Magic under `build/layout/`), then runs `signoff run` on `signoff/latif_tcomp.toml`, `signoff/latif_slice.toml` and `signoff/latif.toml` |
| `make layout-pictures` | redraws the committed pictures of the drawn cells in `doc/figures/` |
| `make test` | builds the encoder and runs the pytest suite |
| `make crossings`, `make fast-toggle`, `make mismatch-1msps` | recorded runs outside CI, from `sweeps/latif_sweeps.toml`: the block benches at the crossings of the specification's ranges, the staircase with FAST changed between samples, and the 1 MS/s mismatch run on 8 seeds |
| `make noise`, `make decision-cm` | the noise estimate from .noise, and the comparator's decision time against tap level, at the three sign-off corners |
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
