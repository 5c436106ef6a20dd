# LATIF

LATIF is a 5-bit flash ADC hard IP for IHP SG13G2. It places its 31 thresholds with 16 NMOS-input StrongArm comparators on a resistor ladder and 15 NAND SR time comparators between them: a time comparator notes which of two adjacent comparators raises its ready signal first, because a comparator resolves faster the further its input lies from its reference. The converter serves a microcontroller's analog watchdog at 1 MS/s (FAST low) or 10 MS/s (FAST high), from a 1.08 to 1.32 V supply over -40 to 85 C, with an input span of 0.55 to 1.05 V (an LSB of 15.625 mV).

```
VIN ──► latif_sample ──hold──► latif_array ──th[15:0], tc[14:0]──► latif_encoder ──► CODE[4:0]
                                 ▲ ladder, 8 slices, 7 time comparators        ▲
CLK ──► latif_clock ──ph1e, ph1, con, ckc──────────────┘              ckreg ──┘
FAST ──────────────────────────► ladder (parallel ladder on)
```

## 1. Results

This is the first cut on transistors. Every figure is from the schematic with junction areas and estimated wire loads. Nothing is drawn or extracted yet, and the real-number model is not built.

The figures come from one `signoff run signoff/latif.toml` on 2026-12-22 (called "the sign-off run" below), except where another run is named, in fast mode unless a mode is given.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert, code error over the staircase, 10 MS/s and 1 MS/s | 1 LSB | 0 | 0 | 0 | met |
| convert_jump, wrong codes, code centres 13 codes apart, both modes | 0 | 0 | | | met (own row) |
| interpolation, worst interpolated threshold from its tap midpoint | 3 mV | 1.99 | 2.90 | 1.49 | met on the schematic; not yet extracted |
| resolve, last output valid after the CLK falling edge | 40 ns | | 7.15 | | met |
| power_1msps | 15 uW | 7.71 | | | met |
| power_10msps | 120 uW | 78.2 | | | met |
| sigma of main thresholds, 24 seeds | 4 mV | 2.3 to 5.4 | | | open: 8 of 16 over, seed 15 out of bracket |
| sigma of interpolated thresholds, 24 seeds | 4 mV | 2.8 to 4.9 | | | open: 4 of 15 over |
| sample_pedestal, pedestal at the gate, worst of 0.55, 0.80 and 1.05 V, both modes (2) | 0.5 mV | 0.58 | 0.55 | 0.42 | open (own row) |
| sample_gate, gates of comparators 0 and 15 after full-scale steps, both modes (2) | 0.5 mV | 0.12 | 0.31 | 0.093 | met (own row) |
| clock_order, least gap between ordered clock edges (2) | 0.3 ns | 0.52 | 0.55 | 0.49 | met (own row) |
| model_agreement, model_sndr, encoder rows | | | | | open: model, encoder benches and flow not built |

(2) From `signoff sim signoff/latif.toml sample` and `clock` at each corner, after the rework of the input path (early rejoin, 60 fF gate capacitors, 1.3 pF hold capacitor) and with the vt tail gate, footer and 16/0.5 um input pair in the comparator (the clock gaps at tt and slow with the 10/0.5 um pair, which does not load the clock nets); the other rows of the table are still from the first cut.

The sigma figures are from `signoff sim signoff/latif.toml mismatch --corner tt`, over the 23 seeds that ran to the end; signoff itself gives the sigma rows no figure while one seed fails. The interpolated thresholds of the bottom, middle and top pairs, from their tap midpoints, are 1.99, -0.19 and -0.30 mV at tt, 0.47, -1.20 and -2.90 mV at slow, and 1.49, -0.61 and 0.12 mV at fast (pair bench, the sign-off run).

The benches cost the following CPU time in the sign-off run, with eight runs sharing the machine's eight cores. ngspice ran single-threaded with reltol=1e-3, trtol=0.5 and gear integration (`doc/notes/simulator-tolerance.md` gives the reason). One conversion of latif_core costs 13 to 15 CPU seconds there.

| Bench | Runs | Conversions a run | CPU seconds a run |
|---|---|---|---|
| convert | 6 (3 corners, 2 modes) | 35 | 465 to 515 |
| jump | 2 | 35 | 516 to 521 |
| pair | 3 | 188 | 2440 to 2777 |
| mismatch | 24 at tt | 20 | about 270 (sim run above) |
| resolve | 1 | 18 | 255 |
| power | 2 | 12 | 458 to 460 |
| sample | 6 (3 corners, 2 modes) | 11 | 150 to 187 (2) |
| clock | 3 | | 81 to 96 |

The whole sign-off run took 54 minutes on eight cores, and the final run of .ci/run on a clean clone 51 minutes, with the three pair runs as the longest path. That is over the 30 minutes that CI aims at.

## 2. Use

Two commands do all set-up and work from a clone:

| Command | What it does |
|---|---|
| `make signoff` | builds the encoder (Icarus image for d_cosim, Yosys netlist, its SPICE) and the drawn cells (GDS from Magic under `build/layout/`), then runs `signoff run` on `signoff/latif_tcomp.toml`, `signoff/latif_slice.toml` and `signoff/latif.toml` |
| `make layout-pictures` | redraws the committed pictures of the drawn cells in `doc/figures/` |
| `make test` | builds the encoder and runs the pytest suite |
| `make crossings`, `make fast-toggle`, `make mismatch-1msps` | recorded runs outside CI, from `sweeps/latif_sweeps.toml`: the block benches at the crossings of the specification's ranges, the staircase with FAST changed between samples, and the 1 MS/s mismatch run on 8 seeds |

`signoff` is a tool that the project needs, installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which `make signoff` prints first. `.ci/run` installs the Python packages (numpy, pytest), checks for the tools that the machine image provides (ngspice 45, Icarus Verilog, Yosys, Magic, KLayout, signoff) and calls both commands.

## 3. Contents

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: latif_sample, latif_ladder, latif_strongarm, latif_tcomp, latif_slice, latif_clock, and the levels above, latif_array and latif_core |
| `layout/` | Magic Tcl scripts that draw cells from the PDK's device generators, and the picture script |
| `rtl/` | latif_encoder (SystemVerilog), its d_cosim wrapper, and the script that writes the synthesised netlist as SPICE |
| `benches/` | ngspice decks (convert, jump, power, sample, clock, tcomp, slice) and Python command benches (pair, mismatch, resolve) |
| `latif/` | the Python package: ngspice session stepped by stop, alter and resume, threshold bisection, sine-fit SNDR, transistor rigs |
| `sweeps/` | the configuration of the recorded runs outside CI, with the crossing corners |
| `signoff/` | the sign-off configurations (latif.toml, and latif_tcomp.toml and latif_slice.toml for the drawn time comparator and slice), the locked limits and the pending list |
| `tests/` | pytest suite, with its inputs in `tests/cases/` |
| `doc/` | datasheet notes, design review findings (`doc/design_review.rst`) and design failures (`doc/notes/`) |
