# LATIF datasheet

## 1. Description

LATIF is a 5-bit flash ADC for IHP SG13G2. A bottom-plate sample-and-hold takes the input once a period, 16 NMOS-input StrongArm comparators compare it with the odd taps of an rhigh ladder, and 15 NAND SR time comparators place the even thresholds between them by noting which of two adjacent comparators decides first. A bubble-correcting encoder reads the time comparator at the thermometer transition and registers a binary code. FAST selects 10 MS/s, where a parallel ladder is switched in, or 1 MS/s.

The thresholds are T(k) = VREFN + k LSB for k = 1 to 31, with LSB = (VREFP - VREFN)/32. Main comparator j (0 to 15) holds T(2j+1) and time comparator j (0 to 14) holds T(2j+2). The code is 0 when no main comparator is high, 31 when all are, and otherwise 2j + 1 + tc(j), where j is the highest main comparator that is high after bubble correction.

## 2. Pins

The pins of latif_core and the encoder are listed below.

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | input, 0.55 to 1.05 V |
| vrefp, vrefn | analog in | ladder references, 1.05 and 0.55 V, driven through 20 Ohm in every bench; vrefn also biases the comparator tails through an RC filter |
| clk | in | conversion clock, 50% duty, 1 MHz or 10 MHz |
| fast | in | high for 10 MS/s |
| ckreg | out | register clock for the encoder, a buffered copy of clk |
| th0 to th15 | out | main comparator decisions, low in reset |
| tc0 to tc14 | out | time comparator decisions, low in reset |
| vdd, vss | supply | 1.08 to 1.32 V |
| code[4:0] | out (encoder) | registered code |
| rst_n | in (encoder) | asynchronous reset to code 0, active low |

## 3. Timing

The order of events in one period is given below. The code of a sample is registered at the next CLK rise, half a period after its sampling edge. The first code after a change of FAST is not guaranteed.

| Event | Order |
|---|---|
| CLK rises | ckreg rises, ckc falls (comparators reset), ph1 rises (track), con rises (gates rejoin the hold node and the taps) |
| CLK falls | ph1e falls (sampling instant), ph1 falls, ph1e rises (bottom plate grounded for the hold), con falls (gates isolated), ckc rises (compare) |

The gates stay isolated through the decision and the reset and rejoin 2.2 ns after ckc falls and 1.3 ns after ph1 rises (clock bench at tt), so the pull of the tail on each isolated gate during the decision is undone by the reset before the gate rejoins.

### 3.1 Encoder timing

The encoder registers code on the rise of clk, which is ckreg of latif_core. Its SDC constrains the ports as listed below.

| Port | Constraint | Value |
|---|---|---|
| clk | period | 100 ns |
| therm, tc | input delay, maximum and minimum | 90 ns, 1.2 ns |
| rst_n | maximum delay to the registers, no hold or removal check | 50 ns |
| code | output delay, maximum and minimum | 50 ns, 0 ns |
| code | load | 10 fF |

The minimum input delay is the earliest fall of th or tc after the ckreg rise over the sign-off corners at -40 and 85 C (doc/runs.md, section 7), because the comparators reset just after ckreg rises.

The encoder goes through the kit's ORFS flow for ihp-sg13g2 with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. OpenSTA then times the final database with the SPEF that OpenRCX extracted from it, one Liberty corner at a time, with a 5% derate on cells and nets. The table gives the figures of `signoff sim -j 1 --out build/x signoff/latif.toml encoder_flow --corner tt` on commit a93d42f, which took 54 s.

| Figure | slow | fast | Unit |
|---|---|---|---|
| Setup slack (therm[11] to code[2]) | 7.428 | 8.948 | ns |
| Hold slack (register to code) | 0.661 | 0.277 | ns |
| Hold slack from therm and tc (tc[7] to code[4]) | 1.293 | 1.241 | ns |

The detailed router left no violation. The routed encoder holds 185 cells (5 registers, 3 clock buffers and 42 port and repair buffers among them) in 1992 um2 of a 5481 um2 core, on a die of 12541 um2.

### 3.2 Modes

FAST selects the conversion rate. The clock phases follow CLK in both modes, so FAST changes only the ladder's current and with it the power. The table gives the two modes at tt, with the power from the power bench in the CI run of commit 80897eb (section 4, note (6)).

| FAST | Rate | Ladder | Ladder current | Supply and reference power |
|---|---|---|---|---|
| low | 1 MS/s | main ladder, 400 kOhm | 1.25 uA | 11.50 uW |
| high | 10 MS/s | main and parallel ladders in parallel, 36.4 kOhm | 13.75 uA | 111.95 uW |

The parallel ladder lowers the tap impedance tenfold, so that the taps recover from the comparators' kicks within the shorter period. The first code sampled after FAST changes is not guaranteed, although in the FAST toggle run (doc/runs.md, sections 3 and 5.2) every code was right, the first after each change included.

## 4. Characteristics

The figures below come from ngspice, with junction areas on every device, except those of the real-number model in section 4.5. latif_tcomp and latif_slice are simulated from their extracted layouts (capacitance only) and the other blocks from their schematics with estimated wire loads. Each figure names its run.

The table lists the characteristics at the three sign-off corners (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C), with VREFN = 0.55 V and VREFP = 1.05 V. Unless a note names another run, the figure is from the CI run of commit 80897eb (2026-12-24, `.ci/run` on a clean clone), in fast mode.

| Parameter | Condition | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Code error, 32-step staircase at code centres | 1 MS/s and 10 MS/s | 0 | 0 | 0 | LSB |
| Wrong codes after full-scale jumps | 10 MS/s (and 1 MS/s at tt) | 0 | 0 | 0 | |
| Worst interpolated threshold from tap midpoint, VIN-referred (1) | 10 MS/s | 4.71 | 4.79 | 5.81 | mV |
| Worst interpolated threshold from tap midpoint, VIN-referred, schematic slice (1) | 10 MS/s | 4.07 | 4.08 | 5.50 | mV |
| Taps from nominal when con falls (1) | 10 MS/s | -0.67 to +1.36 | +0.30 to +1.22 | -1.75 to +1.46 | mV |
| Last th or tc valid after CLK falls, 1 mV from threshold | 10 MS/s | | 8.92 | | ns |
| Supply and reference power (6) | 1 MS/s | 11.50 | | | uW |
| Supply and reference power (6) | 10 MS/s | 111.95 | | | uW |
| Main threshold sigma, worst of 16 (2) | 10 MS/s | 3.64 | 5.13 | 4.01 | mV |
| Interpolated threshold sigma, worst of 15 (2) | 10 MS/s | 2.68 | 3.49 | 3.15 | mV |
| S/H pedestal at the gate of comparator 0, worst of 0.55, 0.80 and 1.05 V (3) | worst of both modes | 0.400 | 0.487 | 0.481 | mV |
| Gate of comparator 0 or 15 from its settled value, after full-scale steps up and down (3) | 10 MS/s | 0.164 | 0.785 | 0.087 | mV |
| Gate of comparator 0 or 15 from its settled value, after full-scale steps up and down (3) | 1 MS/s | 0.069 | 0.182 | 0.027 | mV |
| Spread of the effective sampling instant over 0.55 to 1.05 V (section 4.2) | 10 MS/s | 0.338 | 2.024 | 0.105 | ns |
| Least gap between ordered clock edges | both rates | 0.521 | 0.553 | 0.494 | ns |
| First change of th or tc after ckreg rises, worst of -40 and 85 C | 10 MS/s | 1.923 | 3.007 | 1.373 | ns |
| Time comparator offset, ready skew at which tc changes (4) | extracted | 0.695 | -0.110 | 0.768 | ps |
| Interpolated threshold of the slice alone, signed worst of positions 0 and 7 (5) | extracted | +2.78 | +4.53 | -2.91 | mV |

(1) Pair bench, 63 conversions a corner (43 on latif_array, 20 on latif_core). Each interpolated threshold is referred to the midpoint of its two taps as read when con falls. The worst threshold is pair 0 or 1 at every corner, and the errors fall smoothly to -1.6 to -3.0 mV at pair 13 (figure 2 of section 4.5). The schematic figures are from `signoff sim signoff/latif.toml pair --corner C --schematic --at fast=1` on commit e169364, whose ckc driver was 14/7 um where the CI commit has 4/2 um.

(2) The sample standard deviation of the mismatch bench's figures over 24 seeds at tt and over the 8 seeds that the model rows draw at slow and fast, on the extracted slice. Every threshold was located on every seed. The worst main threshold is 15, the top comparator, at every corner; at slow and fast it is over the 4 mV of the sigma rows, which are judged at tt (design note 'Mismatch grows toward the top of the span').

(3) Sample bench on latif_core with the ladder, `--at fast=0` and `--at fast=1`. The gates are read just before con falls, and VIN steps 3 ns after the CLK rise that starts the track phase. The worst pedestals are at slow, 1 MS/s (0.487 mV) and at fast, 10 MS/s (0.481 mV).

(4) From the latif_tcomp configuration of the same CI run (SIGNOFF PASS, with its planted layout fault caught), on the extracted layout, driven by the readies of the two comparators of an extracted slice, each 1 LSB from its tap on one level, with the array's ready loads and one encoder input on tc. The skew is read where each ready crosses half the supply.

(5) From the latif_slice configuration of the same CI run, with the taps behind 10 kOhm and 37.5 fF, the inputs behind 1 kOhm and 0.2 pF, and vt on its share of the 60 pF filter.

(6) Power bench, `power --corner tt --at fast=F`: VDD 89.87, VREFP 14.35 and VREFN 7.74 uW at 10 MS/s, and 9.12, 1.31 and 1.06 uW at 1 MS/s. The split by block is in section 4.7.

### 4.1 Kickback

The gates rejoin after the reset, once the top plate has closed, so the charge that they take comes from the source at the pin. The table gives the charge that the source delivers through 1 kOhm in one track phase at a constant input (the isolation switches' charge left on C_H when con last fell, the rejoin of the 16 gates and the closing top plate; the pin's 2 pF ends the phase where it began), the largest disturbance of the pin behind 1 kOhm and 2 pF, and the change of taps 0 and 15 from the end of one hold phase to the next fall of con, from the sample bench runs of note (3), worst of the two modes. The source impedance assumed is 1 kOhm with 2 pF at the pin.

| Parameter | Input | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Charge from the source in one conversion | 0.55 V | -25.1 | -8.8 | -45.0 | fC |
| Charge from the source in one conversion | 1.05 V | +19.7 | +18.1 | +23.1 | fC |
| Pin disturbance, 1 kOhm and 2 pF source | 0.55 V | 7.3 | 3.3 | 12.1 | mV |
| Pin disturbance, 1 kOhm and 2 pF source | 1.05 V | 7.2 | 7.6 | 8.6 | mV |
| Tap 0 and tap 15 at the fall of con, from their value at the end of the previous hold phase | | +0.09 | +0.08 | +0.08 | mV |

A negative charge is returned to the source. With the early rejoin of the previous cut the gates took 109 to 408 fC from the hold node in each conversion (design note on the rejoin after the reset).

The isolation switches move gp and gm by different amounts when con falls, because gp hangs on the floating hold node, which all 16 comparators disturb at once, while gm hangs on a tap that the ladder holds. With the input on the threshold, gp moves against gm at comparator 0 by -0.06 mV at slow, -0.48 (1 MS/s) and -0.60 mV (10 MS/s) at tt and -0.44 and -0.76 mV at fast, and at comparator 15 by -0.21 to -0.45 mV at slow and tt and up to +0.72 mV at fast (sample bench runs of note (3)). A bench with split inputs does not see this offset; the pair bench adds it to its VIN-referred figure.

### 4.2 Sampling instant

The held value should follow the pin at the fall of ph1e, the bottom-plate edge. The aperture deck (benches/aperture.sp, row sampling_instant) drives latif_core through 1 kOhm and 2 pF with ramps of +4 and -4 mV/ns that pass each level at a sampling edge, and reads the gate of comparator 0 just before the isolation switches open; half the difference of the two ramps' errors, divided by the slope, is the effective sampling instant from the fall of ph1e. The table gives it from the CI run of commit 80897eb, in fast mode.

| Corner | 0.55 V | 0.65 V | 0.80 V | 0.95 V | 1.05 V | Spread | Unit |
|---|---|---|---|---|---|---|---|
| tt | -0.031 | -0.088 | -0.055 | +0.144 | +0.250 | 0.338 | ns |
| slow | -1.615 | -1.694 | -0.221 | +0.195 | +0.330 | 2.024 | ns |
| fast | +0.111 | +0.096 | +0.105 | +0.151 | +0.201 | 0.105 | ns |

At the slow corner the instant moves by 2.02 ns over the span, against the project's own limit of 0.5 ns (0.25 LSB at the steepest point of a full-scale 5 MHz sine), and the row is open. The comparator gates, whose capacitors return to vss rather than to the bottom plate, hold the sample as much as C_H, so the instant is set by the fall of ph1 and the lag through the top-plate and isolation switches, which are weak near 0.55 to 0.65 V at slow (design note 'Sampling instant over the span', with four attempts).

### 4.3 Encoder

The encoder is verified in Icarus against the real-number model, by the encoder bench and the reset test of signoff/latif.toml, which have no corners. The table gives their figures from `signoff sim -j 1 signoff/latif.toml encoder_bench encoder_reset --corner tt`, on the model.

| Parameter | Design | Value |
|---|---|---|
| Checks of the encoder bench, three parameter sets | RTL | 17502 |
| Failed checks of the encoder bench, unknown codes included | RTL | 0 |
| Checks of the reset test | RTL and gate netlist | 1664 |
| Unknown outputs after the reset is asserted | RTL | 0 |
| Unknown outputs after the reset is asserted | gate netlist on the kit's cell models | 0 |
| Codes other than 0 while the reset is asserted | RTL and gate netlist | 0 |

Each parameter set converts every code centre, inputs 5 uV either side of each of the 31 thresholds, the ends of the span and inputs beyond both references, single, double and split bubbles at every code centre, and 1300 random inputs, 300 of them with bubbles. The expected code comes from the model's own thresholds at VIN and appears at the first CLK rise after its sampling edge. A bubble can move the corrected transition to a pair that does not bracket the input, and that time comparator is then taken from the model's own race, because far from its threshold it follows the speeds of its two comparators and not VIN. The sets are the model's typical defaults and two mismatch draws (seeds 1 and 2) with comparator offset sigmas of 4 and 6 mV, time comparator offset sigmas of 20 and 50 ps, unequal comparator speeds and a pedestal. The reset test holds the reset with unknown and random inputs, lets the model drive the inputs before the release and then converts 400 random inputs.

The encoder's routed slack is given in section 3.1 and the model's conversion figures in section 4.5. The crossing runs, the 1 MS/s mismatch run and the FAST toggle are recorded in doc/runs.md (section 5), outside CI.

### 4.4 Noise

The input-referred noise is an estimate from ngspice .noise analyses, since ngspice has no periodic noise analysis and its devices make no noise in transient. The track path of latif_core (1 kOhm and 2 pF source, top-plate switch on, hold capacitor and the 16 comparator gates) is analysed with CLK held high, and each output noise is integrated from 1 kHz to 100 GHz. The input pair of a comparator is linearised in compare, its drain noise is referred to the input by the .ac gain at the same point, and the white floor of that density is taken over the noise bandwidth 1/(2 T_int) of a boxcar integrator, where T_int (0.30 to 0.64 ns) is the integration time read from a transient. Flicker noise is left out. The kit's rhigh model makes exactly 4kTR and no flicker noise in .noise.

The table gives each figure for the worse of comparators 0 and 15, taken row by row, in fast mode, from `make noise` on commit 640da6c (recorded runs, section 6). The S/H figure is taken across the hold capacitor and matches kT/C of C_H within 4 %. The comparator gates hold the S/H and tap noise as the isolation switches sample them onto 60 fF, so the total is formed from the two gates and the input pair. The sum of the three contributions leaves out what the isolation switches add.

| Contribution | tt | slow | fast | Unit |
|---|---|---|---|---|
| S/H, sampled on the hold capacitor | 58 | 49 | 67 | uV rms |
| Ladder tap | 273 | 233 | 306 | uV rms |
| Comparator input pair over 1/(2 T_int) | 538 | 799 | 548 | uV rms |
| Sum of the three, rss | 587 | 827 | 605 | uV rms |
| Total at the comparator, both gates and input pair, rss | 649 | 855 | 693 | uV rms |
| Total | 0.042 | 0.055 | 0.044 | LSB |
| SNDR loss against an ideal 5-bit quantizer | 0.09 | 0.15 | 0.10 | dB |

The SNDR loss is 10 log10(1 + 12 (noise/LSB)^2), which is negligible next to the quantization noise of 4.5 mV rms.

### 4.5 Real-number model

The model (model/latif_model.sv, SystemVerilog with real numbers, run in Icarus) converts records too long for ngspice. Comparator j decides at

T_j = T_strobe + tau_j ln(VDD / (A_j |V - V_tap,j - V_os,j|)),

with one pair of tau and A for inputs below its threshold and one for inputs above. Time comparator j reads high when T_j + t_os,j is earlier than T_j+1. The sampler follows VIN with a first-order time constant while CLK is high and holds at the CLK fall, and a pedestal with a slope over the span is added to the held value. The thresholds are found from the model by conversion, two conversions a level, so that the sampler's memory of the previous input is gone.

Every bench that uses the model first characterises the transistors at its own corner. The characterise and pair benches time each comparator's ready against its input difference on latif_array with the extracted slice (split inputs up to 0.75 LSB, or 11.7 mV, from each threshold), fit tau and A on each side, locate the main thresholds, time the offset of the extracted time comparator on its own deck, and fit the sampler's time constant and pedestal on latif_core. The mismatch bench fits the same figures from its own conversions of each seed, except the time comparator offsets, which it sets from the located thresholds. The table gives the characterise bench's figures, from `signoff sim signoff/latif.toml characterise --corner C --at fast=1` on commit 7ef2b0b in 10 MS/s mode. Figure 1 shows the fit at tt.

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| T_strobe, CLK fall to the rise of ckc | 4.48 | 5.25 | 3.88 | ns |
| tau, least and greatest of the 32 fits | 102 to 150 | 166 to 275 | 69 to 135 | ps |
| Worst fit residual | 11.9 | 14.7 | 11.8 | ps |
| Decision time of comparator 0, 1 mV from its threshold, slower side | 6.86 | 9.04 | 5.85 | ns |
| Time comparator offset, extracted | -0.44 | -0.13 | -0.54 | ps |
| Sampler time constant | 0.34 | 0.62 | 0.55 | ns |
| Held value at the gates less VIN, mid-scale | 1.16 | 1.84 | 1.73 | mV |
| Worst interpolated threshold from the main thresholds' midpoint, model | 4.61 | 6.75 | 3.66 | mV |
| CPU time of the bench | 466 | 438 | 402 | s |

![Figure 1. Decision time against input difference at tt, transistors and fits](figures/decision_time.png)

The pair bench compares the model with the transistors on the 15 interpolated thresholds. It runs the same characterisation, converts with the model on that run's parameters and refers the model's thresholds to the array's inputs through the fitted pedestal. The worst difference from the thresholds located on the transistor array is given below, from `signoff sim signoff/latif.toml pair --corner C --at fast=1` on commit 7ef2b0b. Figure 2 shows both sets.

| Parameter | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| Model against transistors, worst of 15 interpolated thresholds (agreement_mv) | 2 | 1.19 | 1.89 | 1.61 | mV |
| Interpolated threshold 0 on the array's inputs, transistors | | 4.63 | 4.97 | 4.75 | mV |
| Interpolated threshold 0 on the array's inputs, model | | 5.54 | 6.86 | 4.80 | mV |
| CPU time of the bench, 63 conversions | | 1235 | 1454 | 1084 | s |

The CI run of commit 80897eb, with the end dummies on vdd, the 60 pF tail-bias filter and the present clock, gives an agreement of 1.37, 2.25 and 1.51 mV at tt, slow and fast, over the 2 mV limit at slow (signoff/pending), with interpolated threshold 0 at +4.31, +4.79 and +4.84 mV VIN-referred on the transistors. The figures and plots above were not redrawn from it.

![Figure 2. Interpolated thresholds from their tap midpoints, transistors and model](figures/threshold_errors.png)

The model agrees best in the middle of the span. At the bottom pairs the fits' curvature at small differences sets the figure, which is largest at slow, where tau is longest.

The mismatch bench locates all 31 thresholds of each seed on latif_array, maps them onto the model's offsets (comparator offsets from the main thresholds, time comparator offsets chosen so that each interpolated threshold lands where it was located) and converts a coherent sine at 10 MS/s. The sine spans VREFN to VREFP, holds 2047 cycles in 4096 samples (4.998 MHz) and passes through the model's sampler and the encoder RTL. SNDR comes from a sine fit at the known frequency, and DNL from the model's 31 thresholds. The table gives the worst of two seeds, from `signoff sim signoff/latif.toml mismatch --corner C --samples 2` on commit 7ef2b0b. The rows model_sndr, model_sndr_stretch and model_dnl_stretch take the worst of 8 seeds at each corner in CI. Figure 3 shows the spectrum of the worst seed.

| Parameter | Limit | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| SNDR, worst seed | 27 (stretch 29) | 30.10 | 30.08 | 29.58 | dB |
| DNL, worst seed | stretch 0.5 | 0.41 | 0.44 | 0.42 | LSB |
| CPU time of the bench, 34 conversions | | 631 to 642 | 612 to 622 | 544 to 552 | s |

The CI run of commit 80897eb drew 8 seeds a corner: the worst SNDR is 29.92, 29.92 and 29.45 dB and the worst DNL 0.51, 0.58 and 0.51 LSB at tt, slow and fast, so model_sndr and model_sndr_stretch are met and the stretch row model_dnl_stretch is missed, on 4 of the 24 seeds.

![Figure 3. Model spectrum of the worst seed, fast corner](figures/spectrum.png)

An ideal 5-bit quantizer gives 31.9 dB for the same record, and the model with zero offsets gives it within 0.2 dB (pytest case). The model's sine sees no noise, and the noise of section 4.4 would take at most 0.15 dB more.

### 4.6 Area

latif_tcomp and latif_slice are drawn, and the other blocks are not. The table gives the drawn areas (layout scripts in layout/, `signoff run signoff/latif_slice.toml` and `signoff run signoff/latif_tcomp.toml`).

| Cell | Instances in latif_array | Area of one | Unit |
|---|---|---|---|
| latif_slice | 8 | 3716 | um2 |
| latif_tcomp, seam | 7 | 43.5 | um2 |
| latif_encoder, routed die | 1 | 12541 | um2 |

The eight slices and seven seam time comparators take 0.030 mm2 before the ladder, the S/H, the clock and the wiring between them are drawn.

![Figure 4. latif_slice layout](figures/latif_slice.png)

### 4.7 Power by block

The power split is from `make power-split` (benches/power_split.sp, the power bench with a VDD for every block) on the circuits of commit 80897eb at tt, with the extracted slice and time comparator, recorded in doc/runs.md (section 11). Its totals equal the power bench's of the CI run. The ladders take all of VREFP and VREFN, including the tap kicks that the comparators return through them.

| Block | 1 MS/s | 10 MS/s | Unit |
|---|---|---|---|
| Sample-and-hold | 0.066 | 0.654 | uW |
| Ladders | 2.376 | 22.086 | uW |
| Comparators, ready NANDs and time comparators | 5.897 | 57.934 | uW |
| Clock buffers and switch drivers | 2.089 | 20.796 | uW |
| Encoder | 1.067 | 10.489 | uW |
| Total | 11.495 | 111.959 | uW |

The same runs give the power by supply below, each direction of a reference by its magnitude.

| Supply | 1 MS/s | 10 MS/s | Unit |
|---|---|---|---|
| VDD | 9.119 | 89.873 | uW |
| VREFP, sourcing | 1.314 | 14.351 | uW |
| VREFP, sinking | 0 | 0 | uW |
| VREFN, sourcing | 0.186 | 0.099 | uW |
| VREFN, sinking | 0.876 | 7.636 | uW |

## 5. Blocks

The blocks are hand-written SPICE subcircuits on sg13_lv devices, rhigh and cap_cmim.

| Block | Contents |
|---|---|
| latif_sample | 1.3 pF cap_cmim hold capacitor, 4 um NMOS bottom-plate switch with its dummy, CMOS top-plate switch (NMOS 40/0.4 um, PMOS 40/0.2 um) with fitted dummies of two lengths on the hold side |
| latif_ladder | main ladder of 32 rhigh units of 12.5 kOhm (166 um2), parallel ladder of 32 units of 1.25 kOhm (170 um2) tied to vrefn and joined at vrefp by a 160 um PMOS and at every tap by a CMOS switch, 37.5 fF on every tap |
| latif_strongarm | input pair 16/0.5 um behind CMOS isolation switches (NMOS 0.75/0.4 um, PMOS 2/0.13 um) with half-size dummies on inp, 60 fF cap_cmim on each gate, current-defined tail 8/1 um with its gate on vt and a 4/0.13 um footer on ckc, latch NMOS 4/0.4 um, symmetric ready NAND |
| latif_tcomp | cross-coupled NAND SR latch (1.5/0.2 um devices) with buffered outputs; drawn in 43.5 um2 with mirrored halves (doc/figures/latif_tcomp.png) |
| latif_slice | two comparators and their time comparator; drawn in 3716 um2 (`signoff run signoff/latif_slice.toml`) with the comparators mirrored about the time comparator and common-centroid input pairs (doc/figures/latif_slice.png) |
| latif_clock | starved-inverter delay taps and the phase logic |
| latif_array | ladder, 8 slices, 7 seam time comparators, two end dummies, tail bias vt from vrefn through about 0.25 kOhm of rhigh onto 60 pF of cap_cmim (200 um square) |
| latif_encoder | SystemVerilog, synthesised to 88 sg13g2_stdcell cells |
