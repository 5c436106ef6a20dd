# LATIF

LATIF is a 5-bit flash ADC hard IP for IHP SG13G2. It places its 31 thresholds with 16 NMOS-input StrongArm comparators on a resistor ladder and 15 NAND SR time comparators between them: a time comparator notes which of two adjacent comparators raises its ready signal first, because a comparator resolves faster the further its input lies from its reference. The converter serves a microcontroller's analog watchdog at 1 MS/s (FAST low) or 10 MS/s (FAST high), from a 1.08 to 1.32 V supply over -40 to 85 C, with an input span of 0.55 to 1.05 V (an LSB of 15.625 mV).

```
VIN ──► latif_sample ──hold──► latif_array ──th[15:0], tc[14:0]──► latif_encoder ──► CODE[4:0]
                                 ▲ ladder, 8 slices, 7 time comparators        ▲
CLK ──► latif_clock ──ph1e, ph1, con, ckc──────────────┘              ckreg ──┘
FAST ──────────────────────────► ladder (parallel ladder on)
```

## 1. Results

This cut reworks the input path (isolation switches that settle the gates after a full-scale step, early rejoin, 1.3 pF hold capacitor) and the comparator tail (gate on vt, clocked footer, wider pair and latch), and draws latif_tcomp and latif_slice. Every bench of the main configuration simulates the extracted tcomp and slice and the schematic of the other blocks, with junction areas and estimated wire loads. The real-number model is not built.

Unless another run is named, the figures come from the final run of `.ci/run` on a clean clone on 2026-12-23 ("the CI run" below), in fast mode unless a mode is given.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| convert, code error over the staircase, both modes | 1 LSB | 1 | 1 | 0 | met |
| interpolation, worst interpolated threshold from its tap midpoint, VIN-referred | 3 mV | 9.91 | not located | 13.4 | open |
| sigma of main and interpolated thresholds, 24 seeds (1) | 4 mV | 3.47 and 2.88 | | | met |
| sample_gate, gates of comparators 0 and 15 after full-scale steps, both modes (2) | 0.5 mV | 0.12 | 0.31 | 0.093 | met (own row) |
| sample_pedestal, pedestal at the gate, both modes (2) | 0.5 mV | 0.58 | 0.55 | 0.42 | open (own row) |
| clock_order, least gap between ordered clock edges (2) | 0.3 ns | 0.52 | 0.55 | 0.49 | met (own row) |
| resolve, extracted slice | 40 ns | | 10.18 | | met |
| power_1msps, power_10msps, extracted slice | 15 and 120 uW | 15.7 and 154 | | | open (9.09 and 91.8 on the schematic slice (2)) |
| tcomp_offset, extracted time comparator (latif_tcomp configuration) | 1 ps | 0.40 | 0.13 | 0.48 | met |
| slice_interpolation, extracted slice alone (latif_slice configuration) | 3 mV | 1.78 | 4.47 | 2.16 | open at slow |
| model_agreement, model_sndr, encoder rows | | | | | open: model, encoder benches and flow not built |

(1) Worst of the 16 main (main threshold 12) and of the 15 interpolated thresholds (14), the sample standard deviation over the 24 seeds' figures in the CI run, read from each seed's log before signoff's own verdict on the rows was printed. Every threshold was located on every seed.

(2) From `signoff sim signoff/latif.toml sample`, `clock` and `power` at each corner on the schematic slice, worst of the two modes.

The resolve run left no output at a wrong level.

The interpolation row is met by the first cut (1.81 mV at tt on the new pair bench) and missed by this cut. Runs at tt that swap one part of the input path at a time point at the wider isolation NMOS that settles the gates, which has about eight times the gate area of the first cut's: with the first-cut switches on the same comparator core the figure is 3.39 mV, and the rejoin time, the dummies and the gate capacitors move it little. They are listed in the design note on the isolation switch and the interpolation.

The benches cost the following CPU time in the CI run, with eight runs sharing the machine's eight cores. ngspice ran single-threaded with reltol=1e-3, trtol=0.5 and gear integration (`doc/notes/simulator-tolerance.md` gives the reason).

| Bench | Runs | Conversions a run | CPU seconds a run |
|---|---|---|---|
| pair | 3 | 40 (24 on latif_array, 16 on latif_core) | 904 to 980 |
| mismatch | 24 at tt | 30 | 680 to 740 |

The CI run was still running the other benches (the mismatch runs that the model rows draw at slow and fast, jump, sample and clock) when this was written, so their CPU times are not recorded here.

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
