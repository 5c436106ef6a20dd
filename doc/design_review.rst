=====================================
LATIF design review findings
=====================================

1. Findings
===========

The plan was reviewed before design work, and again later from the
specification and the plan alone. The table lists each finding with its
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
       mismatch run is pending.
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
     - pending, with the slice layout.
   * - DR7
     - A change of FAST disturbs the taps.
     - minor
     - Parallel ladder pinned at vrefn; the first code after a change of FAST
       is not guaranteed.
     - pending: a convert run that toggles FAST.
   * - DR8
     - A truncated or garbled record can pass.
     - minor
     - Sample count, cycle count and end time are checked, NaN fails.
     - pytest cases of the bisection, the session and the sine fit.
   * - DR9
     - Bubble correction can erase comparator 0.
     - minor
     - th(-1) is taken as 1 and th(16) as 0.
     - Encoder testbench of the build tests (codes 0 to 2 and 29 to 31); the
       self-checking bench around the model is pending.
   * - DR10
     - The model could not reproduce the common-mode skew.
     - serious
     - Two parameter sets per comparator, above and below its tap.
     - pending, with the model (row model_agreement).
   * - DR11
     - Seven interpolated thresholds were never extracted.
     - serious
     - latif_tcomp is drawn on its own too; seam ready wires carry loads equal
       to the slice's own.
     - Seam loads are in latif_array; the extracted run is pending with the
       layout.
   * - S1
     - Encoder slack rows rest on input delays that the plan never sets.
     - minor
     - therm and tc are to be constrained against a 100 ns ckreg with a
       maximum input delay of 90 ns and a minimum equal to the simulated
       time from ckreg to the first th or tc change at each corner.
     - pending, with the encoder flow.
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

2. Isolated gates and common mode
=================================

With the gates isolated during compare, each gate follows the falling tail
node through Cgs. On the first simulation (typical corner, ideal inputs) the
bottom interpolated threshold sat 4.1 mV from its midpoint and the decision
took 5.6 ns, against 0.5 mV and 1.2 ns with the gates driven. A 150 fF MIM
capacitor on each gate holds it, and brought the bottom pair to 0.9 mV at the
typical corner in the same run.
