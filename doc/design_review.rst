Design review
=============

The plan was reviewed twice before design work, by reading only. Each row below is a case that
held for the plan, with its fix and the test or run that covers it. Results of those tests live in
the results table of the project's review (Design review results).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A transparent C3 latch reopens inside the window it drives and passes the next bit, so C3
       carries the wrong bit for most of the window.
     - high
     - ``mt_hold`` is an edge-triggered flop on the quadrature edge.
     - Lane at every corner prints ``d3_margin_ps``; lane rows.
   * - R2
     - The early samplers read a half-integrated eye with no budget, and a wrong early decision
       reverses CPRE on the other path.
     - medium
     - Early-point budget; the model drives CPRE from early decisions with their own errors.
     - ``model.early_eye_mv`` and ``lane.early_errors`` at every corner.
   * - R3
     - The deserialisers captured the odd path while it changed.
     - medium-high
     - Both hold flops are captured on the CLK rise, where both are stable.
     - Lane prints ``des_setup_margin_ps`` and ``des_hold_margin_ps``; bench ``deser_timing``
       gives the flop's own requirement.
   * - R4
     - Model and lane saw the eye through different clock paths.
     - medium
     - One timing reference (the lane's clock pins and the drop-1 pad); the model's cursors come
       from the lane's own clock buffers.
     - ``model.clock_phase_ps`` beside ``lane.lane_clock_phase_ps``; ``model_agreement`` row.
   * - R5
     - Return-to-zero early outputs cannot be read for calibration.
     - high
     - An SR latch after each early StrongARM feeds the hold flop's select input.
     - Ones count against trim code with CAL and SEL on (not run yet, listed as pending).
   * - R6
     - CAL at the GCA output leaves front-end offsets outside the trim.
     - medium
     - CAL shorts the GCA inputs; TRIM_CENTER in the sequencer.
     - Path-level mismatch run and a logic bench case (not built yet, listed as pending).
   * - R7
     - OFFSET with trained taps latches the DFE loop.
     - medium
     - The sequencer forces tap codes to zero on entering OFFSET.
     - Logic bench cases (not built yet, listed as pending).
   * - R8
     - Summer power and droop budget contradicted each other.
     - high
     - At most 0.5 mA a path into the caps while integrating.
     - Bench ``summer_droop`` at ff; lane prints ``int_cm_min_v``.
   * - R9
     - Eye height had two meanings.
     - medium
     - One definition: least over the compared bits of the integrator output at the sampling
       instant times the sign of the bit sent.
     - ``integrator_eye`` and ``model_agreement`` read it.
   * - R10
     - Series clock switches on the taps dumped charge into the integrator.
     - medium
     - Window switches steer the tap current to VDD and never stop it.
     - Bench ``tap_weights`` prints each tap's pedestal and LSB.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - TRIM_CENTER takes the centre of a run of error-free codes even when the run is clipped by
       the end of the trim range, which moves a correct offset trim back towards mid-scale and
       leaves a large residual offset; a CTLE offset beyond range is never flagged.
     - high
     - A centre is accepted only if both error edges lie inside the code range; otherwise
       OFFSET's code is kept, re-measured at the trained gain, and the CTLE offset is nulled or
       flagged on its own.
     - Residual offset checked in the logic bench (sequencer not built yet, listed as pending).
   * - S2
     - Five trim bits of about 4 mV cannot span six sigma of the total offset at the decision
       point once GCA and summer mismatch are referred there.
     - high
     - A static offset-current DAC in each summer, set first in OFFSET, with the sampler trim
       for the remainder.
     - A mismatch run of the whole path (not built yet, listed as pending).
   * - S3
     - No timing was agreed between the words and the word clock, so the gearbox could capture
       a word while it changes.
     - medium
     - The deserialisers' output registers load on CK4's rise, and WCLK is CK4 inverted, so the
       words change on WCLK's fall and are stable around its rise.
     - The lane prints the words' valid window before and after the WCLK rise at every corner;
       those figures become the flow's input delays when the flow is built.
