Design review
=============

The plan was reviewed twice before design work, by reading only. The first built lane was then
reviewed on its schematics and its sign-off run, the revised sequencer and budgets were reviewed
once more by reading, and the trained lane was reviewed on its cells, model, logic, tests and
documents read side by side, with short decks and the model at every GAIN code. The repaired lane was
reviewed on its sign-off run, its waveforms and a first layout cut of the summer. Each row below is a
case that held for the plan or the built lane, with its fix and the test or run that covers it. Results of those tests live in the results table of the
project's review (Design review results).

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
     - Bench ``calibration``: one path with CAL and SEL high, the even early trim stepped through
       all 32 codes, ones counted at DOUT; row ``early_trim_monotonic`` at ss and ff.
   * - R6
     - CAL at the GCA output leaves front-end offsets outside the trim.
     - medium
     - CAL shorts the GCA inputs; TRIM_CENTER in the sequencer.
     - Whole-path mismatch run (bench ``path_offset``); logic bench cases ``r6_path_offset`` and
       ``r6_path_offset_integrator``.
   * - R7
     - OFFSET with trained taps latches the DFE loop.
     - medium
     - The sequencer forces tap codes to zero on entering OFFSET.
     - Logic bench cases ``r7_retrain`` and ``r7_preset``.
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
     - Logic bench cases ``s1_offset_near_end`` and the data-mode offset cases; the logic's fault
       ``trim_center_clipped`` undoes the rule and must be caught.
   * - S2
     - Five trim bits of about 4 mV cannot span six sigma of the total offset at the decision
       point once GCA and summer mismatch are referred there.
     - high
     - A static offset-current DAC in each summer, set first in OFFSET, with the sampler trim
       for the remainder.
     - Whole-path mismatch run (bench ``path_offset``, rows ``path_offset_sigma_main`` and
       ``path_offset_sigma_early``, 30 samples): total offset sigma at each decision point against
       the trim span; row ``summer_margin_span``. The sequencer's OFFSET sets the summer's
       margin-and-offset DAC over the second half when a main trim ends at an end code; logic bench
       cases ``r6_path_offset`` (3 sigma at the main sampler) and ``r6_path_offset_integrator``
       (3 sigma at the integrator, both instants, both paths, opposite signs).
   * - S3
     - No timing was agreed between the words and the word clock, so the gearbox could capture
       a word while it changes.
     - medium
     - The deserialisers' output registers load on CK4's rise, and WCLK is CK4 inverted, so the
       words change on WCLK's fall and are stable around its rise.
     - The lane prints the words' valid window before and after the WCLK rise at every corner;
       those figures are the flow's input delays.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the early StrongARMs repeated their previous decision on 99 of 520 bits: the reset
       PMOS's clock feedthrough lifted the integrator above VDD, and the sampler kept its last
       decision at a common mode near VDD.
     - high
     - Summer: reset and feedthrough reworked so no node rises above VDD, common mode at the early
       instant at least 150 mV below VDD. StrongARM: equalisers on the latch nodes and the pair
       drains, so the reset leaves no trace of the last decision.
     - Bench ``sampler_hysteresis`` (rows ``sampler_hysteresis``, at most 2 mV from 1.0 V to
       VDD - 0.1 V, and ``sampler_hysteresis_ss_cold``); bench ``summer_levels`` (rows
       ``summer_headroom``, at least 0 mV, and ``summer_early_cm_headroom``, at least 150 mV); the
       lane's ``int_headroom_mv`` and ``early_errors`` (row, at most 0) at every corner.
   * - L2
     - The model's early samples carried no offset, noise or memory, so it could make no early
       error and disagreed with the lane by 42 % at ss.
     - high
     - Each sampler's measured offset, trim, noise and memory in the model, path by path; one
       bit-by-bit loop drives CPRE from early decisions with their errors.
     - Row ``model_agreement``; the lane prints ``model_early_errors``,
       ``early_decisions_differ`` and ``model_early_eye_mv`` beside ``early_errors``.
   * - L3
     - The summer compressed inside its own signal (gain 3.04 at 10 mV, 1.93 at 160 mV).
     - high
     - A linear input stage over the largest input the trained GAIN gives; the GCA holds the
       summer's input at a 100 mV long-run level.
     - Bench ``summer_levels`` (row ``summer_compression``, at most 1 dB at 150 mV); bench
       ``gca`` (row ``gca_linearity``).
   * - L4
     - The GCA was pinned at code 0 and could not absorb the chain's 5.7 dB spread over corners.
     - medium
     - Cascoded tails; load and degeneration from one resistor unit; a range of -12.8 to -3.2 dB.
     - Bench ``gca`` (rows ``gca_level``, ``gca_codes_to_spare``); the trained GAIN at each
       corner.
   * - L5
     - The sampler benches ran at 1.4 V common mode, where the lane never works.
     - medium
     - Every sampler bench runs on an integrator emulator at VDD - 0.25 V (early) and 1.25 V
       (main), the lane's main-instant common mode with the summer's common-mode source (1.23 to
       1.34 V); the memory bench sweeps 1.0 V to VDD - 0.1 V.
     - Benches ``sampler``, ``sampler_resolve``, ``sampler_hysteresis``.
   * - L6
     - C1 was never exercised: CPRE's charge kept arriving after the early instant, so
       zero-forcing left C1 at 0.
     - medium
     - CPRE's window closes before the early sampler fires; the logic trains CPRE and C1 on
       separate counts; a common-mode source in each summer, on only while it integrates, keeps
       the main instant's common mode high enough that the integrator holds CPRE's charge.
     - Bench ``tap_weights`` (row ``cpre_main_over_early``, 0.9 to 1.1); the lane's CPRE-off run
       with C1 retrained prints ``cpre_off_c1`` and the trained ``c1_trained``.
   * - L7
     - Model and lane measured the clock phase on different pad features (23 to 66 ps apart).
     - medium
     - One feature for both: the 50 % point of each lone one's rising edge at the drop-1 pad.
     - Row ``clock_phase_gap``.
   * - L8
     - Tests that could not fail where it mattered: the loss test re-solved its own length, the
       ladder rang near 2 GHz, the lane's analysis had no known-answer test, a test skipped
       without ngspice.
     - medium
     - Known answers typed in (1.178 m, 21.9 dB at 2 GHz); 42 ps ladder sections checked against
       the line's S-parameters to 10 GHz; synthetic waveforms for the analysis with unequal values
       in both orders; no skips.
     - ``make test`` (pytest of ``model/tests`` and ``benches/tests``).
   * - L9
     - The deserialisers captured HOLD O only 14 ps after it changed at ss.
     - medium
     - The deserialisers capture on CKD, the CK rise delayed through four inverters in the
       divider; the hold flop's slave is faster and balanced.
     - Bench ``path_timing`` (rows ``path_setup_window``, ``path_hold_window``); the lane's
       ``deser_setup_window`` and ``deser_hold_window``.
   * - L10
     - The calibration readback covered 9 of 32 trim codes and never tested the 15 to 16 carry.
     - low
     - One path instead of the whole lane, stepped through all 32 codes in one run.
     - Bench ``calibration``, row ``early_trim_monotonic`` at ss and ff.
   * - L11
     - A systematic integrator offset of -12 to -23 mV with every device nominal.
     - medium
     - Removed at its cause in the summer. The lane's pulse run read -24 mV more, which was its own
       error: the channel's slow tail under a run of ones too short to settle. It now ends in a
       1100 tail and reads each level at a pad mean of zero.
     - Bench ``summer_levels`` (rows ``summer_offset`` and ``summer_offset_early``, at most 5 mV);
       the model bench prints the lane's own ``integrator_offset_mv`` from the pulse run; a test
       of the pulse analysis with known offsets under a pad mean held off zero.

Review of the revised sequencer and budgets
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The 5-bit trim cannot move the threshold across the whole eye plus the offset, so counts at
       margin never reach errors on a good part.
     - high
     - A signed 6-bit margin DAC in each summer, switched into either half of the window; GAIN set
       to a level target and only CTLE ranked on errors.
     - Bench ``summer_levels`` (row ``summer_margin_span`` at ff); logic bench: training ends in
       DONE on the tt, ss and ff models; row ``training`` at every corner.
   * - M2
     - Re-measuring OFFSET after TAPS either wipes the taps or latches the loop.
     - high
     - OFFSET again right after CTLE_GAIN with the taps at zero; CAL is never used after it.
     - Logic bench cases ``s1_offset_near_end``, ``r7_retrain``, ``r7_preset``.
   * - M3
     - The main count cannot tell CPRE from C1, so CPRE ends near zero.
     - high
     - CPRE is trained on the early samplers' own count, C1, C2, C3 on the main count.
     - Logic bench case ``m3_cpre_above_zero``; trained CPRE at every corner; stretch row
       ``cpre_gain``.
   * - M4
     - The integrators' common mode moved with the tap codes.
     - medium-high
     - Every DAC has a complementary leg split equally onto both sides over the same window.
     - Bench ``summer_levels`` prints the early and main common modes with the codes at 0
       (``summer_early_cm_headroom``, ``summer_main_cm``) and with the margin DAC on;
       bench ``summer_droop`` the main common mode with every tap at full scale.
   * - M5
     - Full sweeps of the taps cannot fit in 20,000 words, and a time-out left trial codes on the
       pins.
     - medium
     - Each run's two edges bisected from the current code; trial values apart from the pin
       registers; every exit writes back the best codes.
     - Stretch row ``training_words``; logic bench time-out cases check the codes left on the
       pins.


Review of the trained lane
--------------------------

Each case's test or run is below; what it printed, at tt, ss and ff, is in the rows T1 to T12 of
the Design review results, and what stays open is on the open list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - A count window held 15 cycles (120 bits a path) while the thresholds assumed 128, so an
       offset beyond the trim on the all-ones side ended in DONE.
     - high
     - Every count window holds 16 cycles, 128 bits a path.
     - Row ``offset_beyond_trim``: the least over four logic cases, main and early sampler, each
       sign, beyond the trim and the margin-and-offset DAC together.
   * - T2
     - GAIN was held to a level of 17 margin steps, about 44 mV at the summer's input, which code 0
       already exceeds at ss: GAIN trained to 0 and the ss eye was 65 mV.
     - high
     - The model carries the summer's, the GCA's and the margin DAC's large-signal curves from
       block runs at the corner; GAIN is trained to a level set from those benches, and the margin
       DAC is sized with it.
     - Logic case at each corner's model: the trained main eye at least 90 % of the model's best
       inside the summer's 1 dB compression; the lane's ss eye at the trained codes.
   * - T3
     - TAPS centred a least-error run clipped at code 0, and taking the end blindly is wrong too.
     - medium
     - A run that reaches an end code is bisected again at its far edge with no backoff; the end is
       taken only where the run at the eye still reaches it and the eye is open.
     - Logic cases for a tap whose best is 0 and one whose best lies inside a run reaching 0;
       ``m3_cpre_above_zero`` where the model's best CPRE is above zero.
   * - T4
     - No circuit fault moved a row of the model.
     - medium
     - A circuit slip declared against a row of the model bench.
     - The new ``[[fault]]`` against the model bench.
   * - T5
     - The model and lane benches shared their block runs through a cache.
     - medium
     - Each bench runs its own block runs.
     - The benches' source; the sign-off run.
   * - T6
     - The sign-off run took 76 of CI's 120 minutes, before the summer's extraction and the flow.
     - high
     - The lane's runs made cheaper per bit and split so that the longest run is short.
     - New deck against old on one tt run (CPU ratio, decisions, integrator samples within 1 mV);
       ``lane.cpu_s_per_bit``; the clean-clone CI time.
   * - T7
     - The routes from the summer to its four StrongARMs carried no wire load.
     - medium
     - Wire estimates on those routes in ``mt_path``, each with its floorplan length.
     - The lane at every corner; bench ``path_timing``.
   * - T8
     - The margin DAC's reach was judged at ff only, and tt had 0.9 mV to spare.
     - medium
     - A row at every corner against that corner's own need, the DAC sized for all three.
     - Rows ``summer_margin_span``, ``summer_margin_span_tt``, ``summer_margin_span_ss``.
   * - T9
     - The margin DAC's output node floated at magnitude 0.
     - low
     - The node is steered to VDD outside its window, as the tap DACs' are.
     - The summer's offset with the margin code stepping off 0.
   * - T10
     - Documents named run folders and work history, and left items out of the open list.
     - medium
     - Each mended; the open list complete.
     - Reading of the tree before each landing.
   * - T11
     - The model's margin DAC was 46 % stronger than the bench's at full scale.
     - medium
     - The DAC's curve over every code at both instants carried into the model.
     - The model's reach at code 31 against bench ``summer_margin``, within 5 %.
   * - T12
     - CPRE bought nothing on this lane's eye height: C1 recovers CPRE's charge over the second
       half.
     - medium
     - Measured and stated; no circuit is weakened to favour CPRE.
     - The model's eye width at 1e-12 and main eye with CPRE trained and held at 0 at every corner;
       stretch row ``cpre_gain``.


Review of the repaired lane
---------------------------

Read: the sign-off run of a clean clone of the repaired lane, its ss waveforms, the summer's
netlist, the sequencer's changes, the faults, the open items and a first layout cut of the summer.
Each case's test or run is below; what it printed is in the rows V1 to V7 of the Design review
results, and what stays open is on the open list.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The model's eye stood 7.8 / 12.7 % from the lane's at tt / ff, with no cause found.
     - high
     - The gap split at the compared bits into main cursor (gain and compression), first to third
       post-cursors, the tail, the offset and the rest; the block runs mended where they differed
       from the lane: the channel's slow tail past h4 through the front end's transfer, each tap's
       curve read at three codes with its drivers loaded as in ``mt_path``, the offset from a
       balanced deck at a pad mean of zero.
     - Row ``model_agreement`` at every corner; the lane's ``split_*`` figures.
   * - V2
     - Routing every net by one pattern loaded the summer's local nets many times over their
       estimates (the tail 94.7 fF, C1's second-half window gates 51 / 69 fF), slowing every
       second-half window.
     - high
     - Local nets drawn locally, only nets that cross the block on tracks; the two sides mirrored
       so that they couple alike.
     - Bench ``summer_wires`` (each estimated net with its extracted load); bench
       ``summer_margin``'s second half at ss on the extraction; bench ``summer_levels``' offset.
   * - V3
     - A layout script that routes by pattern from a net list is a router, and LVS then checks it
       against itself.
     - high
     - The floorplan, each net's terminals and its route are data written in the script for this
       block; nothing reads the schematic or the netlist, and nothing searches for a path.
     - LVS of the layout against the xschem netlist (``signoff/summer.toml``); the layout fault
       ``summer_layout_c1_data_gates_swapped``.
   * - V4
     - T11's repair (each margin code read in its second window) waited for lane runs at the codes
       it trains.
     - medium
     - Taken; the lane run at the codes trained on it at every corner.
     - The model's ``margin_reach_mv`` against bench ``summer_margin``; the lane at every corner.
   * - V5
     - CI's time had no room left for the summer's extraction and the flow.
     - medium
     - Each addition measured on a clean clone; the flow to run beside the lane benches on the
       cores they leave.
     - Row ``ci_time`` on the open list, from the clean-clone run.
   * - V6
     - CPRE lowers the main eye at ff, and C1 trains to 0 at tt and ss.
     - medium
     - Stated with its cause; the bathtub at 1e-12 with CPRE trained and held at 0 at every corner
       to be carried in the budget. No circuit is weakened.
     - ``make budget`` (not built yet, on the open list); stretch row ``cpre_gain``.
   * - V7
     - GAIN trains to 11 or 12 at every corner, below the model's best.
     - medium
     - The t2_gain logic cases run again on the extracted summer's parameters after V2's attempt,
       listed with their cause while short.
     - Logic cases ``t2_gain_tt``, ``_ss``, ``_ff``; open item ``gain_below_model_best``.

Review of the clocks' placement
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - No document placed the clocks against the data; 250 ps later at tt, training ends in DONE
       with its main eye closed (-18.4 mV, run ``c25_phase``).
     - medium
     - Interfaces and levels (Clocks) gives phase, eye width.
     - Bench ``model``: ``clock_phase_ps``, ``eye_width_ui``.
