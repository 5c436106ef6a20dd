=====================================
LATIF design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work, again from the specification and
the plan alone, and once more after the first cut, from its netlists,
waveforms and benches (DR12 to DR20). The changes to the input path and the
comparator tail were reviewed from the specification and the new plan alone
before they were built (DR21 to DR27). DR28 to DR33 were met in the runs
of the extracted slice and at the crossings of the specification's ranges,
and DR34 to DR38 while the model, the encoder bench and its flow were built.
DR39 to DR49 come from a review of the drawn cut, its netlists, benches and
model, with a clean-clone CI run. The push from ckc, the lower-current tail,
the filtered tail bias and the buffered ready were then reviewed from the
specification and the new plan alone before they were built (DR50 to DR57,
the findings that a check did not refute).
The table lists each finding with its
severity, the fix and the test or run that covers it. A test that is not built
yet is marked pending and stands in the pending list of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - CI time of the bisection benches is two to four times the first budget.
     - serious
     - One ngspice session a run, stepped by stop, alter and resume, one
       conversion a step, brackets of one LSB, CPU budgeted in conversions.
     - Every command bench prints its CPU seconds and conversions.
   * - DR2
     - Decision speed follows the input common mode and moves the bottom
       interpolated thresholds by 3 to 8 mV.
     - serious
     - Current-defined tail with its gate switched to vt on vrefn, input pair
       at L = 0.5 um, and a 150 fF hold capacitor on every isolated gate (see
       section 2).
     - pair bench, all 15 pairs at every corner. Worst pair 1.99 mV at tt,
       2.90 mV at slow and 1.49 mV at fast on the schematic.
   * - DR3
     - The S/H held nothing in hold, and its pedestal moves thresholds with
       the input.
     - serious
     - ph1e grounds the bottom plate again for the hold, half-size dummies on
       the hold side, C_H of 2 to 4 pF.
     - sample bench: rows sample_pedestal and sample_gate (every corner,
       both modes), read at the comparator gates.
   * - DR4
     - The parallel ladder's vrefn switch is off at the slow corner, and its
       mismatch can exceed 4 mV.
     - serious
     - Parallel ladder tied to vrefn and switched at vrefp by a PMOS, tap
       switches carry only mismatch current, at least 160 um2 of rhigh in
       each ladder.
     - pair bench prints every tap at the fall of con; the recorded 1 MS/s
       mismatch run (recorded runs, sections 4 and 5.3).
   * - DR5
     - Taps keep a third of every cycle's rejoin charge.
     - serious
     - con rises only after the inner and tail nodes are reset, tap
       capacitance chosen off the residual peak.
     - pair bench prints every tap at the fall of con against its ideal value.
   * - DR6
     - The analog configuration cannot include the locked file.
     - serious
     - The slice configuration stands alone with its own row.
     - signoff/latif_slice.toml with its slice_interpolation row, run by CI.
   * - DR7
     - A change of FAST disturbs the taps.
     - minor
     - Parallel ladder pinned at vrefn; the first code after a change of FAST
       is not guaranteed.
     - FAST toggle run, ``make fast-toggle`` (recorded runs, sections 3 and
       5.2): no code error, the first code after each change included.
   * - DR8
     - A truncated or garbled record can pass.
     - minor
     - Sample count, cycle count and end time are checked, NaN fails.
     - pytest cases of the bisection, the session and the sine fit.
   * - DR9
     - Bubble correction can erase comparator 0.
     - minor
     - th(-1) is taken as 1 and th(16) as 0.
     - Encoder testbench of the build tests (codes 0 to 2 and 29 to 31), and
       the encoder bench around the model (row encoder_bench) at the ends of
       the span and with single and double bubbles at every code.
   * - DR10
     - The model could not reproduce the common-mode skew.
     - serious
     - Two parameter sets per comparator, above and below its own
       threshold, fitted from a sweep of every comparator to 0.75 LSB
       either side, which reaches the neighbouring interpolated thresholds.
     - model_agreement row at every corner (pair bench).
   * - DR11
     - Seven interpolated thresholds were never extracted.
     - serious
     - latif_tcomp is drawn on its own too; seam ready wires carry loads equal
       to the slice's own.
     - Seam loads are in latif_array; every bench of signoff/latif.toml
       simulates the extracted tcomp and slice, and signoff/latif_tcomp.toml
       holds the drawn time comparator to tcomp_offset.
   * - S1
     - Encoder slack rows rest on input delays that the plan never sets.
     - minor
     - therm and tc are to be constrained against a 100 ns ckreg with a
       maximum input delay of 90 ns and a minimum equal to the simulated
       time from ckreg to the first th or tc change at each corner.
     - latch_reset bench and row encoder_input_hold (first change 1.21 ns
       at ff, 1.32 V, -40 C, so the SDC minimum is 1.2 ns); encoder_flow
       bench for the slack.
   * - S2
     - The convert rows pass with every time-comparator bit wrong, or with
       every code one conversion late.
     - serious
     - A row of the project's own asks for zero wrong codes at code centres
       visited 13 codes apart. The code is registered half a period after
       its sampling edge.
     - jump bench, row convert_jump, typical corner, both modes.
   * - S3
     - The slice has one hold pin, so the array cannot have 16 independent
       inputs, and the mismatch bench cannot split them.
     - serious
     - latif_slice has holda and holdb; latif_core joins them to hold.
     - mismatch bench, with its inputs split.
   * - DR12
     - Slow corner, fast mode: after a step from 1.05 V to 0.5578 V, gp of
       comparator 0 is 25.7 mV high when con falls and latif_core reads
       code 2 for code 0, because both isolation devices are nearly off near
       0.57 V.
     - serious
     - See section 3.
     - sample bench, gates of comparators 0 and 15 after full-scale steps
       both ways, every corner, both modes; jump bench at every corner.
   * - DR13
     - Slow corner: the tail-gate switch leaves tg 50 to 100 mV short of vt
       while the comparators decide, and its threshold mismatch moves
       interpolated threshold 0 by about 0.8 mV per mV.
     - serious
     - See section 3.
     - mismatch bench, 24 seeds at tt; the same 8 seeds at slow and fast,
       recorded.
   * - DR14
     - Each decision pulls the isolated gates 130 to 190 mV down, and the
       32 gates take about 0.36 pC from the hold node and the taps when con
       rises; the pin jumps by 0.26 V behind 1 kOhm.
     - serious
     - See section 3.
     - sample bench prints the kickback charge and the pin disturbance.
   * - DR15
     - At slow, a bisection that started after a jump from about 1.03 V
       located interp0 at T(2) - 2.24 mV against T(2) + 1.66 mV from a
       settled start, with no error.
     - serious
     - Every search starts with a settling conversion at its bracket
       centre, and every located threshold is confirmed by one conversion
       on each side.
     - pytest cases of the bisection (a lagging input, a history-dependent
       decision); pair, mismatch and resolve benches.
   * - DR16
     - The pair bench's 0.49 mV cell cannot resolve the 0.10 mV margin of
       its slow figure.
     - serious
     - A 15 mV bracket in 7 steps, a final cell of 0.117 mV.
     - pair bench.
   * - DR17
     - One threshold outside its one-LSB bracket (seed 15, main 15) voided
       all 31 sigma rows.
     - serious
     - Pass one in brackets of two LSB either side, interpolated brackets
       centred on the same seed's located main thresholds, and a threshold
       that cannot be located prints no figure, which voids only its own row.
     - mismatch bench; pytest case of a search that fails one target of
       three.
   * - DR18
     - CI takes 51 minutes, with the pair bench on latif_core (188
       conversions, 2440 to 2777 CPU s) as its longest path.
     - serious
     - The pair bench bisects on the split-input array in two passes and
       takes the S/H transfer from 16 conversions of latif_core.
     - pair bench at tt: 40 conversions, 617 CPU s with the machine shared;
       CPU of every bench recorded in the README.
   * - DR19
     - Input steps 2 ns after the CLK edge, before the top plate opens at
       slow; an unknown code bit counted as exactly 0.5; VREFN power
       netted; taps averaged over the whole pair run; resolve outputs not
       checked for their value.
     - minor
     - Steps 5 ns after the edge; an unknown bit reads 64; each direction of
       VREFP and VREFN counted by its magnitude; taps averaged over their
       own pass; resolve fails on any output at the wrong level.
     - convert, jump, power, pair and resolve benches.
   * - DR20
     - The hold node carries more gate capacitance than C_H, so
       bottom-plate sampling may be defeated.
     - minor
     - See section 3.
     - sample bench.
   * - DR21
     - With the new tail (vt gate, clocked footer), the bottom pair still
       sits +1.9 mV (slow) and +1.3 mV (tt) from its midpoint and the top
       pair -1.8 mV (slow) and -1.3 mV (tt), against the 1.0 mV line for
       common mode. The rest comes from the input pair, in triode near
       1.03 V, and from the tail device at 0.566 V at slow, which has only
       0.14 V across it.
     - serious
     - See section 3.
     - pair bench, all 15 pairs at every corner.
   * - DR22
     - Of the planned range of C_H (1.0 to 1.5 pF) and gate capacitors (60
       to 100 fF), only 1.0 pF with 60 fF settles a 0.5 V step to 0.5 mV
       at the gate in 47 ns (0.32 mV, against 1.0 mV with 100 fF), and that
       choice nearly doubles the pedestal.
     - serious
     - See section 3.
     - sample bench, gate and pedestal rows.
   * - DR23
     - A latch grown by length (2/0.8 um) makes the ready signal blind at
       fast: both outputs fall together to about 0.55 V and the NAND fires
       on the common fall, 0.05 to 0.5 ps per mV.
     - serious
     - The latch grows by width at L of 0.4 um or less.
     - pair bench at fast.
   * - DR24
     - A threshold that cannot be located voids its own figure, which could
       let the worst of the rest pass.
     - serious
     - Holds only in part. A sigma row whose sample prints no figure is
       reported as not measured and fails, and the pair bench stops before
       it prints interp_error_mv when any threshold is not located. Each
       interpolated bracket of the mismatch bench already spans the two
       located main thresholds.
     - mismatch and pair benches.
   * - DR25
     - CI over its 60-minute budget: mismatch at 34 conversions a seed, and
       1 MS/s conversions that cost more points than 10 MS/s ones.
     - serious
     - Holds in part. The pair bench reaches 0.117 mV in 7 steps of a 15 mV
       bracket, and the mismatch bench takes 30 conversions a seed.
     - CPU seconds and conversions of every bench in the README.
   * - DR26
     - Equal NMOS and PMOS areas in the isolation switch do not cancel the
       signal-dependent injection, and a 7.7 um PMOS adds 0.1 pF to the hold
       node.
     - minor
     - See section 3.
     - sample bench, pedestal row.
   * - DR27
     - The rejoin delay must exceed the slowest decision at every corner.
     - minor
     - Superseded: the gates now rejoin after the reset (DR28).
     - clock bench, gap from the fall of ckc to the rise of con.
   * - DR28
     - With the early rejoin the jump bench read 22 wrong codes at slow in
       fast mode on the extracted slice, and the ff run with wcs passives
       read 20 codes one low: the taps sat up to 12.8 mV (slow) and
       13.5 mV (ff, wcs) above nominal when con fell, the residue of the
       reset kick of the 16 connected gates in the ladder's slowest mode.
     - serious
     - The gates rejoin after the reset (con = d3), so the pulls of the
       tail's fall and rise cancel on the isolated gate (see section 3 and
       the design note on the rejoin after the reset).
     - jump bench at every corner; sample bench, kickback charge and tap
       residue; clock bench, reset before rejoin.
   * - DR29
     - The pair bench centred its brackets on the nominal thresholds, so at
       slow the even thresholds on the bowed taps fell outside them and the
       row printed no figure.
     - serious
     - Each pass first converts once at the nominal thresholds, reads the
       taps and centres each bracket on its own tap midpoint.
     - pair bench at slow; the design note on the pair bracket centre.
   * - DR30
     - On the extracted slice the sample bench's gate nodes no longer had
       their schematic names, and both sample rows gave no value in CI.
     - serious
     - The bench is a command that writes the deck with each gate named as
       the netlist names it, and fails on a missing figure.
     - pytest cases of the deck writer; sample bench on the extracted slice.
   * - DR31
     - The 2/0.5 um isolation NMOS that settles the gates puts its channel
       charge on the taps when con falls and moves the bottom interpolated
       thresholds (11.7 mV at tt on the schematic, 9.91 mV extracted).
     - serious
     - NMOS 0.75/0.4 um with a 0.38/0.4 um dummy on inp (the design note on
       the isolation switch gives the size runs). The gate after the step
       down at slow in fast mode then lags by 0.79 mV, over the 0.5 mV of
       sample_gate, which stays open.
     - pair bench at every corner; sample bench, gate row.
   * - DR32
     - Extraction gave 573 fF of wiring in the slice, nearly all on nets
       that switch every conversion; power at tt 15.7 uW (1 MS/s) and
       154 uW (10 MS/s).
     - serious
     - Tracks span only their terminals, 0.2 um tracks, gates on the
       lowest tracks, sources on their rails (353 fF). The 10 MS/s row
       still misses (see section 3).
     - power bench on the extracted slice, both modes.
   * - DR33
     - At ff and ss with bcs passives and VDD = 1.08 V the pedestal at
       1.05 V is -0.84 and -0.50 mV, because the NMOS hold-side dummy has
       almost no channel there.
     - minor
     - Not fixed; recorded with the device shares.
     - crossing runs (make crossings), recorded in doc/runs.md.
   * - DR34
     - The interpolated thresholds slope from +5 mV at pair 0 to -1.5 to
       -3 mV at pair 14 at every corner, and no change of the input path
       moved the slope.
     - serious
     - Traced with the model's characterisation: a comparator decides
       later the lower its tap (0.13 ns between comparators 0 and 1 at
       tt), so each race is biased toward the upper comparator. Not fixed;
       the design note on the interpolation error and decision time gives
       the figures and the ways to a fix.
     - characterise bench (decision-time fits at every corner); pair bench,
       interpolation and model_agreement rows.
   * - DR35
     - The hold node when con falls carries up to 5.7 mV of the isolation
       switches' charge (pair bench at fast), while the comparators' gates
       see under 1 mV, so a sampler pedestal read on the hold node would
       give the model the wrong threshold shift.
     - minor
     - The characterisation reads the sampler's pedestal on the 16 gates
       when con falls, as the sample bench does, and agreement is judged
       on the array's inputs.
     - pair bench, agreement_mv; characterise bench, pedestal_mv.
   * - DR36
     - The model's parameter file took numpy's repr (np.float64(...)) on
       the first pair and mismatch runs, and the model refused it, so both
       benches failed.
     - minor
     - Every value is written as a plain float.
     - pytest case of numpy values through the model.
   * - DR37
     - The kit's fast Liberty corner is at -40 C, while the specification's
       fast corner is at 85 C; at ff, 1.32 V and -40 C th falls 1.21 ns
       after ckreg against 1.55 ns at 85 C, so a hold constraint taken at
       85 C would not hold.
     - serious
     - The SDC's minimum input delay is 1.2 ns, and the own row
       encoder_input_hold runs the deck at -40 and 85 C at every corner.
     - latch_reset bench, encoder_input_hold row; encoder flow, hold slack
       at both Liberty corners.
   * - DR38
     - The sampler's time constant was fitted after the hold node had
       settled at fast, on the rejoin kick's residue, and came out 9.28 ns;
       the model then remembered the previous input, and the pair and
       mismatch benches at fast stopped in the threshold search.
     - serious
     - The fit keeps only the tracking part of the step, and the model's
       threshold search converts each level twice (design note on the
       sampler fit).
     - pytest case with a late switch and a settled kick; model_sample_tau
       row (0.34, 0.62 and 0.55 ns at tt, slow and fast on commit 7ef2b0b).
   * - DR39
     - The end dummy time comparators held their free input on vss, so
       they switched as rdy0 and rdy15 rose and loaded them with Miller
       charge that no interior ready sees; comparators 0 and 15 looked
       slower, which pushed pair 0 up and pair 14 down.
     - serious
     - The free input is on vdd, the state of a neighbour that has
       already decided.
     - pair bench at every corner, before (CI run of commit b65a6fb) and
       after (session runs of commit 12328c7): worst 5.01, 5.14 and
       5.69 mV to 4.71, 4.79 and 5.69 mV at tt, slow and fast.
   * - DR40
     - An interpolated threshold lies one LSB from each tap, not half an
       LSB, so the design notes and the decision-time deck took every
       ps-to-mV conversion at half its size, and the characterisation's
       sweeps of 0.75 LSB stop short of the point where the model is
       judged.
     - serious
     - The push trials of this cut were judged on the pair bench, not on
       the deck. The sweeps to 1.25 LSB and the corrected notes belong to
       the model's rework and are listed in the pending list (model_vin).
     - pair bench; model_agreement at every corner.
   * - DR41
     - The floating gates follow the falling tail and starve the tail
       device at the bottom of the span, so comparator 0 decides 0.35 ns
       later than comparator 4 at tt and interpolated threshold 0 sits 4
       to 5 mV high; the push that cures it did not fit the power margin.
     - serious
     - Not fixed. A 20 fF cap_cmim push from ckc onto each gate with the
       8/1 um tail brought the pair bench to 2.20, 2.63 and 3.93 mV at tt,
       slow and fast and met slice_interpolation, but it lifts the top
       comparators' gates above the supply, so the mismatch bench at slow
       lost thresholds 11 to 15 on four of six seeds, and it costs about
       25 uW at 10 MS/s. Tails of lower current with the same area were
       slower and moved pair 14 further at slow. The trial is kept as a
       design note and a branch merged without its changes.
     - pair bench at every corner on the extracted slice; slice_interpolation;
       power rows; every sigma row.
   * - DR42
     - vt was vrefn itself, so the 16 tails kicked the bottom reference at
       every compare and reset edge, and a finite reference impedance
       would move vt and tap 0 together.
     - serious
     - vt is fed from vrefn through a 0.25 kOhm rhigh onto 60 pF of
       cap_cmim (15 ns), which holds the dip at the start of a compare to
       about 3.4 mV; 30 pF moved the slice's top interpolated threshold by
       2.6 mV. The capacitor is 0.040 mm2, larger than the eight slices.
       VREFN falls from 11.77 to 7.74 uW at 10 MS/s. The benches assume a
       reference source impedance of 20 Ohm.
     - power bench by rail; pair bench; start-up deck.
   * - DR43
     - The sampling instant moves with the level at the slow corner, and
       the model's sampler has one time constant.
     - serious
     - Circuit half: row sampling_instant of the project's own (aperture
       deck, limit 0.5 ns). The cause is that the comparator gates hold
       the sample, not C_H (DR20), behind switches that are weak at 0.55
       to 0.65 V at slow; four attempts on the switches are in the design
       note on the sampling instant and the row stays open. Model half:
       listed in the pending list (model_vin).
     - aperture deck at every corner: spread 0.34, 2.02 and 0.11 ns at tt,
       slow and fast (CI run of commit 80897eb).
   * - DR44
     - model_agreement compares the model on the array's inputs, while the
       pair bench refers its thresholds to VIN.
     - serious
     - Not built in this cut; listed in the pending list (model_vin).
     - model_agreement.
   * - DR45
     - No planted circuit fault moves a model figure.
     - serious
     - Not built in this cut; listed in the pending list (fault_model).
     - its fault entry.
   * - DR46
     - CI took 108 minutes against a limit of 120.
     - serious
     - Holds. The array rig limits its step to 2 ns at 10 MS/s and
       factors with KLU (about 10% of a conversion, figures within one
       cell), and the drawn cells' configurations run beside the
       converter's, but the CI run of commit 80897eb took 7385 s, over the
       120-minute limit, on 48811 CPU seconds of benches. The project's
       rows were then ordered so that the long benches start first
       (commit 9a308e4, not run through CI). The 75-minute bar stays in
       the pending list (ci_time).
     - CI time of the closing run.
   * - DR47
     - Parts of the model are not fitted (reset delay, deadline, one
       time-comparator offset for all 15, the 'edge' marker dropped).
     - minor
     - Not built in this cut; listed in the pending list (model_vin).
     - model rows.
   * - DR48
     - The ready edge is a slow ramp at the time comparator (420 ps 20 to
       80% at one LSB at fast), so a symmetric load becomes a delay that
       depends on the common mode, and the tcomp bench timed the latch on
       kit-NAND edges.
     - minor
     - The tcomp bench now times the drawn time comparator on the readies
       of an extracted slice (offset 0.70, -0.11 and 0.77 ps at tt, slow and
       fast, the layout fault caught). The buffered ready NAND (rise 73, 95
       and 61 ps against 538, 841 and 480 ps) was drawn with the push trial
       and not kept with it.
     - tcomp bench on StrongArm readies; recorded run of tc against the
       input near interpolated thresholds 0 and 14.
   * - DR49
     - README and datasheet figures from runs outside CI, and one quantity
       given two values.
     - minor
     - The README table and the datasheet quote the CI run of commit
       80897eb, and name the session runs where a figure comes from one.
     - closing note.
   * - DR50
     - An NMOS push with its gate on ckc grades with the tap level but not
       across corners (its charge at comparator 0 at slow is a third of
       its tt value), and it divides every gate-referred offset by
       (1 - k').
     - serious
     - The push is a linear cap_cmim from ckc onto each gate.
     - pair bench at slow and fast; sigma rows.
   * - DR51
     - A fixed-seed sample sigma of 8 seeds passes 4 mV reliably only
       when the true sigma is near 2.4 mV, and the top comparators' pair
       has about 46 mV of saturation margin at 1.03 V with a 1.08 V supply
       whatever the tail current.
     - serious
     - Holds. The top comparators are not reworked in this cut; the 8
       seeds at slow and fast stay in the pending list (sigma_slow_fast).
     - mismatch bench, 8 seeds at slow and fast.
   * - DR52
     - The plan's power split (VDD 100.2, VREFP 17.1, VREFN 12.3 uW)
       sums to 129.6 uW, not the 116.8 uW printed.
     - serious
     - The split was wrong, not the total: the power deck sums all three
       rails by magnitude (89.9, 14.4 and 11.8 uW, total 116.0 uW at tt,
       10 MS/s, session run of commit 12328c7). The datasheet gives the
       split by block and rail from a deck of its own.
     - power bench; power split deck.
   * - DR53
     - The CPU of the benches, recomputed from the plan's table, is 82 to
       98 minutes of ideal 8-core time, over the 75-minute bar.
     - serious
     - See DR46.
     - CI time of the closing run.
   * - DR54
     - CMOS switches of 2 and 4 um at L = 0.13 um are 48 kOhm at 0.55 V
       at slow, so the top-plate and isolation switches would be dead at
       the bottom of the span.
     - serious
     - Does not hold for the sizes used: the 40/0.4 um top-plate NMOS is
       0.29 kOhm at 0.55 V at slow, and the sample bench settles the
       gates after full-scale steps. The dip near 0.6 V that it points at
       is real and sets the sampling instant (DR43).
     - sample and aperture decks at slow.
   * - DR55
     - The interpolation budget sums to exactly 3.0 mV and has no line for
       a systematic comparator offset, which counts in full against the
       taps.
     - minor
     - Holds as a remark; the pair bench prints the taps and every
       interpolated threshold against the taps as read.
     - pair bench.
   * - DR56
     - vt's filter needs a start-up time that an operating point hides.
     - minor
     - The start-up deck ramps the supplies and references from zero and
       converts from the first edge: vt is 6.0 mV low at the first compare
       at tt, at its steady offset from the second, and no main decision
       was wrong (recorded runs, section 9).
     - start-up deck.
   * - DR57
     - The order of FAST and a change of clock rate is not stated; with
       the main ladder alone at 10 MHz the taps are ten times softer.
     - minor
     - The datasheet asks FAST to rise before the clock speeds up and to
       fall after it slows down.
     - FAST toggle run (recorded runs).

2. Isolated gates and common mode
=================================

With the gates isolated during compare, each gate follows the falling tail
node through Cgs. On the first simulation (typical corner, ideal inputs) the
bottom interpolated threshold sat 4.1 mV from its midpoint and the decision
took 5.6 ns, against 0.5 mV and 1.2 ns with the gates driven. A 150 fF MIM
capacitor on each gate holds it, and brought the bottom pair to 0.9 mV at the
typical corner in the same run.

3. Input path and comparator tail
=================================

The gates settle through a 0.75/0.4 um isolation NMOS beside a 2/0.13 um
PMOS, onto 60 fF gate capacitors, with half-size dummies on the hold side
(0.38/0.4 um NMOS, 1/0.13 um PMOS). C_H is 1.3 pF. The first version of this
cut used a 2/0.5 um NMOS, which settles the gates after a full-scale step at
every corner but moved the bottom interpolated thresholds by 9.91 mV at tt
(DR12, DR31), and rejoined the gates a fixed delay after ckc rose (DR14,
DR22, DR27), which left the taps a residue of the reset kick of up to
12.8 mV at slow (DR28). The gates now stay isolated through the decision
and the reset and rejoin with con = d3, 2.2 ns after ckc falls at tt, so
the pull of the tail's fall on each isolated gate is undone by its rise at
the reset before the gate rejoins.

In session runs of `signoff sim signoff/latif.toml` on the extracted slice
(design note on the rejoin after the reset), the 16 gates then take 7 to
18 fC from the input in one conversion at slow, against 121 to 285 fC with
the early rejoin; the taps sit within 1.8 mV of nominal when con falls at
every corner (pair bench); the jump bench reads no wrong code at slow in
either mode, against 22 with the early rejoin; and the power at tt is
11.7 uW at 1 MS/s and 116.8 uW at 10 MS/s. The gate after the step down at
slow in fast mode still lags by 0.79 mV, so the sample_gate row (0.5 mV)
stays open. The pedestal at slow at 1 MS/s was 0.53 mV after the change; a
7.59 um NMOS hold-side dummy (7.5 um before) brings the worst of both modes
to 0.40, 0.49 and 0.47 mV at tt, slow and fast, with little room at either
end of the fit.

The tail device's gate is tied to vt, and a 4/0.13 um footer on ckc starts
the tail current (DR13). The input pair is 16/0.5 um and the latch NMOS
4/0.4 um, grown by width (DR23). Every sigma row is met at 24 seeds at tt in
the CI run of commit 80897eb (worst main 3.64 mV, worst interpolated 2.68 mV,
extracted slice); on the 8 seeds at slow and fast main threshold 15 reaches
5.13 and 4.01 mV (4.82 and 3.91 mV in the CI run of commit d707389).

The interpolated thresholds still run from +4.7 to +5.8 mV at the bottom
pairs to -1.6 to -3.0 mV at pair 13 (pair bench at tt, slow and fast, CI run
of commit 80897eb), a
smooth slope that the switch size and the rejoin no longer change much. The
model's characterisation traces it to the common-mode dependence of the
decision time of DR21 (DR34): at tt comparator 0 decides 0.13 ns later than
comparator 1 at the same input difference, and the fits alone place
interpolated threshold 0 at +4.6 mV. The interpolation row stays open.
