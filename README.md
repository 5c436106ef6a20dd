# LATIF

LATIF is a 5-bit flash ADC hard IP for IHP SG13G2. It places its 31 thresholds with 16 NMOS-input StrongArm comparators on a resistor ladder and 15 NAND SR time comparators between them: a time comparator notes which of two adjacent comparators raises its ready signal first, because a comparator resolves faster the further its input lies from its reference. The converter serves a microcontroller's analog watchdog at 1 MS/s (FAST low) or 10 MS/s (FAST high), from a 1.08 to 1.32 V supply over -40 to 85 C, with an input span of 0.55 to 1.05 V (an LSB of 15.625 mV).

```
VIN ──► latif_sample ──hold──► latif_array ──th[15:0], tc[14:0]──► latif_encoder ──► CODE[4:0]
                                 ▲ ladder, 8 slices, 7 time comparators        ▲
CLK ──► latif_clock ──ph1e, ph1, con, ckc──────────────┘              ckreg ──┘
FAST ──────────────────────────► ladder (parallel ladder on)
```

## 1. Results

The table gives the figures of this first cut. Each names the run that made it. Every figure is from the schematic with estimated wire loads; nothing is drawn or extracted yet, and the real-number model is not built.

RESULTS_TABLE

## 2. Use

Two commands do all set-up and work from a clone:

| Command | What it does |
|---|---|
| `make signoff` | builds the encoder (Icarus image for d_cosim, Yosys netlist, its SPICE) and runs `signoff run signoff/latif.toml` |
| `make test` | builds the encoder and runs the pytest suite |

`signoff` is a tool that the project needs, installed on the machine and not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of rows and parts not met or not built yet, which `make signoff` prints first. `.ci/run` installs the Python packages (numpy, pytest), checks for the tools that the machine image provides (ngspice 45, Icarus Verilog, Yosys, signoff) and calls both commands.

## 3. Contents

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: latif_sample, latif_ladder, latif_strongarm, latif_tcomp, latif_slice, latif_clock, and the levels above, latif_array and latif_core |
| `rtl/` | latif_encoder (SystemVerilog), its d_cosim wrapper, and the script that writes the synthesised netlist as SPICE |
| `benches/` | ngspice decks (convert, jump, power, sample, clock) and Python command benches (pair, mismatch, resolve) |
| `latif/` | the Python package: ngspice session stepped by stop, alter and resume, threshold bisection, sine-fit SNDR, transistor rigs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, with its inputs in `tests/cases/` |
| `doc/` | datasheet notes, design review findings (`doc/design_review.rst`) and design failures (`doc/notes/`) |
