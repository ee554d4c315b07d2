# Design review results

Each finding of the reviews, with the test or run that covers it and what that run printed. The
findings themselves and their fixes are in the design review table (Design review: first review,
second review, review of the first lane, review of the revised sequencer and budgets). Figures
come from the schematics with estimated wire loads, or from the model built on them.

Runs, all of 2026-12-20 on the circuits of commit 8058d5e unless named otherwise: "lane" is the
`lane` bench through `signoff sim` at each corner (folders `build/lead/m4_{tt,ss,ff}`; it runs
the model's block runs, the logic around the model and the transistor lane); "blocks" are block
benches through `signoff sim` (summer `build/sumC/sln_*`, `tw_*`, `dr_*`; samplers
`build/sampA/a1_*`; whole path `build/poff/{tt,ss,ff}`; front end and clocks `build/lead/x_*`);
"logic" is `make logic` on the parameter files those lane runs wrote. Figures are given tt / ss /
ff.

| finding | test or run | result | run |
|---|---|---|---|
| R1, C3 latch transparent in its window | lane prints `d3_margin_ps`; path deck rows `path_c3_data_margin` | lane 117 / 73 / 150 ps; met | lane |
| R2, early samplers in no budget | model prints `early_eye_mv` with CPRE driven by the early decisions, errors included; lane prints `early_errors` | model 64.4 / 48.9 / 60.7 mV; lane 0 / 0 / 0 early errors: met | lane |
| R3, deserialisers capture while the odd path changes | lane's `des_setup_margin_ps`, `des_hold_margin_ps`; path deck | before the capture 272 / 272 / 273 ps, after 167 / 151 / 179 ps; met | lane |
| R4, model without a clock path | model's cursors from the whole lane, clocks through `mt_clkbuf`; row `clock_phase_gap` | model -148.6 / -146.6 / -148.8 ps, gap 2.1 / 1.5 / 4.3 ps: met | lane |
| R5, early samplers unreadable in calibration | bench `calibration`, row `early_trim_monotonic` at ss and ff | judged in the sign-off run (not rerun in these design runs) | CI |
| R6, front-end offsets outside the trim | bench `path_offset` (30 samples); logic cases `r6_path_offset`, `r6_path_offset_integrator_{tt,ss,ff}` | sigma 22.3 / 17.5 / 26.3 mV at the main instant, 12.9 / 10.5 / 15.9 mV early; with the sampler's 4.9 mV, 3 sigma is 68 / 55 / 80 mV, beyond the trim's reach of +-35 to +-42 mV at ss. With the summers' offset codes set in OFFSET (S2) every case trains to DONE with 0 errors in 4000 words; at 3 sigma on both paths and instants each sampler is left within 2.9 mV (tt), 1.8 mV (ss), 2.6 mV (ff) of its integrator's level, offset codes -6/+6, -9/+8, -6/+5 (make logic, and the single-case runs build/lead/s2, s2c): met | blocks, logic |
| R7, OFFSET with trained taps | logic cases `r7_retrain`, `r7_preset_then_train` | preset then train passes; retraining moves C2 from 4 to -1 (4 codes allowed): open (listed miss). Cause: C2's run at the margin is 13 to 17 codes wide and its edges, where a 32-word window's count crosses the threshold of 2, wander by 2 to 3 codes from count to count (one run of the case, build/lead/s2) | logic |
| R8, summer power against droop | bench `summer_droop`, taps at full scale | 843 / 834 / 894 mV (plan 500 mV at ff): open after three recorded attempts (423, 425, 655 mV at ff, each missing another summer row or not yet run in the lane) | blocks |
| R9, two meanings of eye height | one definition in `model.eye.eye_height`, used by the model and the lane | rows `integrator_eye` and `model_agreement` read it | lane |
| R10, tap switches dump charge | bench `tap_weights`: code-0 pedestals and LSBs | CPRE pedestal 4.1 / 0.4 / 2.2 mV, LSB 0.80 / 0.51 / 1.06 mV; C1 pedestal 1.0 / 1.7 / 6.2 mV, LSB 0.89 / 0.49 / 1.14 mV | blocks |
| S1, TRIM_CENTER on a clipped run | logic cases `s1_offset_near_end` and three data-mode offset cases; fault `trim_center_clipped` | all four pass; the fault fails two of them | logic |
| S2, trim span against total offset | margin-and-offset DAC in each summer (row `summer_margin_span`); bench `path_offset`; the sequencer's OFFSET (logic cases of R6) | reach over the whole window 211 / 155 / 282 mV against 200 mV at ff. OFFSET sets a path's DAC over the second half when its main trim ends at an end code, the trim held three codes from that end; the R6 cases are met. The DAC's 31 codes over the second half carry the offset code and the main margin together, and the main eye is about 25 of them at every corner, so an offset code above about 6 lowers the margin searches' top below the eye (the margin's window and the offset's are one DAC): met at 3 sigma, not beyond | blocks, logic |
| S3, words against the word clock | lane prints the words' stability around the WCLK rise | before 1938 / 1913 / 1950 ps, after 2032 / 2048 / 2027 ps | lane |
| L1, early StrongARMs repeated their last decision | bench `sampler_hysteresis` (rows at tt, ss, ff and at ss -20 C); bench `summer_levels` (headroom, early common mode); lane's `early_errors`, `int_headroom_mv` | hysteresis 0.29 / 0.28 / 0.25 mV, 1.52 mV at ss -20 C; early common mode 393 / 384 / 403 mV below VDD; block headroom -0.14 / 7.7 / -5.3 mV and lane headroom -0.2 / 11.0 / -6.5 mV (a node above VDD during reset at tt and ff: open after three recorded attempts); early errors 0 / 0 / 0 | blocks, lane |
| L2, the model could make no early error | model with each sampler's offset, trim, noise and memory; one loop drives CPRE from early decisions | early decisions that differ between model and lane 0 / 0 / 0; main eye agreement 4.0 / 4.0 / 19.6 % against 20 %: met, at ff only just (the summer's leak in the second half of the window) | lane |
| L3, summer compression | bench `summer_levels`, row `summer_compression`; bench `gca` | 0.44 / 0.39 / 0.34 dB at 150 mV: met | blocks |
| L4, GCA pinned at code 0 | bench `gca` (rows `gca_level`, `gca_codes_to_spare`); trained GAIN | the GCA bench leaves 11 to 12 codes to spare at every corner, crossed ones too; the logic's level target still leaves GAIN at 0 at ss (10 / 0 / 12): open | blocks, lane |
| L5, sampler benches at the wrong common mode | benches `sampler`, `sampler_resolve`, `sampler_hysteresis` on an integrator emulator at the lane's common modes | resolve 121 / 151 / 100 ps (10 mV), early 130 / 166 / 102 ps (5 mV): met | blocks |
| L6, C1 never exercised; CPRE's charge late | bench `tap_weights` (row `cpre_main_over_early`); lane's CPRE-off run | CPRE main over early 0.84 / 0.81 / 0.80 against 0.9 to 1.1: open (the droop's third attempt gives 0.96 / 0.96 / 0.95, not taken yet); C1 trained to 4 / 3 / 8, and 9 with CPRE held at 0 at tt; eye ratio CPRE on over off 0.94 at tt (0.96 / 0.88 at ss / ff in the earlier runs `build/lead/sim3_ss`, `sim3_ff`) | blocks, lane |
| L7, clock phase on different pad features | one feature in both; row `clock_phase_gap` | 2.1 / 1.5 / 4.3 ps: met | lane |
| L8, tests that could not fail | known answers in `model/tests`, `benches/tests` | 182 tests pass (pytest of `model/tests` and `benches/tests`, 2026-12-20) | make test |
| L9, deserialisers too close to HOLD O | bench `path_timing`; lane's setup window | path deck setup window 258.6 ps at tt (run `build/redraw/after_path_timing`), 254 to 259 ps at the crossed corners; lane 272 / 272 / 273 ps: met | blocks, lane |
| L10, readback over 9 of 32 codes | bench `calibration`: one path, all 32 codes, row `early_trim_monotonic` | judged in the sign-off run | CI |
| L11, integrator offset with no mismatch | bench `summer_levels` (rows `summer_offset`, `summer_offset_early`); model bench's `integrator_offset_mv` | summer alone 0.67 / 2.33 / 0.10 mV; the lane's pulse run 1.5 / 1.7 / 1.5 mV, read at a pad mean of zero (its -24 mV before was the channel's slow tail under an unsettled run of ones): met | blocks, lane |
| M1, margin reach | bench `summer_levels` (row `summer_margin_span`); training on each corner's model | 211 / 155 / 282 mV; training DONE at tt, ss, ff: met | blocks, logic |
| M2, OFFSET after TAPS | logic cases `s1_offset_near_end`, `r7_retrain`, `r7_preset_then_train` | see S1 and R7 | logic |
| M3, CPRE near zero | logic case `m3_cpre_above_zero`; stretch row `cpre_gain` | CPRE trained to 12 / 4 / 16 in the lane runs (12 / 5 / 16 in the logic bench): met | logic |
| M4, common mode with the codes | benches `summer_levels` (codes 0) and `summer_droop` (full scale) | main 1.04 / 1.00 / 1.07 V at code 0 and 0.98 / 0.91 / 1.02 V at full scale; early 393 / 384 / 403 mV below VDD at code 0 | blocks |
| M5, training length and time-outs | stretch row `training_words`; logic's time-out cases | 12108 / 8008 / 16260 words; each time-out case passes with the best codes on the pins | lane, logic |

## Crossed corners

Each block's shortest bench ran once, outside CI, at ss and -20 C, at ff and 105 C with 1.71 V,
and at tt with the passives high and low (runs `build/lead/x_*`, `build/sampA/*`, `build/sumC/x_*`).

| block | bench | ss, -20 C | ff, 105 C, 1.71 V | tt, passives high | tt, passives low |
|---|---|---|---|---|---|
| termination | `rl`, return loss (at least 12 dB) | 23.7 dB | 24.2 dB | 22.9 dB | 22.4 dB |
| CTLE | `ctle`, peaking at code 7 (at least 6 dB) | 10.9 dB | 8.5 dB | 10.9 dB | 8.8 dB |
| GCA | `gca`, level at the nearest code, codes to spare, linearity | 99.4 mV, 11, 0.02 dB | 100.2 mV, 11, 0.03 dB | 98.3 mV, 12, 0.01 dB | 100.5 mV, 11, 0.02 dB |
| clock buffer | `clkbuf`, delay | 120 ps | 99 ps | 100 ps | 100 ps |
| hold flops, deserialisers | `path_timing`, setup / hold window (at least 100 ps) | 254 / 179 ps | 254 / 193 ps | 259 / 191 ps | 259 / 191 ps |
| deserialiser flop | `deser_timing`, setup / hold | 22.5 / 62.4 ps | 6.2 / 53.4 ps | 5.3 / 39.5 ps | 5.3 / 39.5 ps |
| StrongARM | `sampler_hysteresis` (at most 2 mV) | 6.16 mV before the fix, 1.52 mV after (row) | not run | not run | not run |
| StrongARM | `sampler_resolve`, 10 mV (at most 200 ps) | 146 ps | at most 122 ps | at most 122 ps | at most 122 ps |
| StrongARM | `sampler`, trim span | 10 to 16 mV (open) | 61 mV or more | | |
| summer | `summer_levels`, headroom (at least 0) | 4.8 mV | 1.9 mV | -0.015 mV (open) | -0.31 mV (open) |
| summer | `summer_levels`, early common mode below VDD (at least 150 mV) | 495 mV | 346 mV | 404 mV | 383 mV |
| summer | `summer_levels`, compression (at most 1 dB) | 0.90 dB | 0.34 dB | 0.43 dB | 0.47 dB |
| summer | `tap_weights`, CPRE main over early (0.9 to 1.1) | 0.85 (open) | 0.67 (open) | not run | not run |
| summer | `summer_droop` (plan 500 mV) | 814 mV | 913 mV | 825 mV | 863 mV |
| summer | `summer_levels`, margin reach, first / second half | 64 / 40 mV | 118 / 102 mV | 114 / 87 mV | 122 / 99 mV |

What failed: the StrongARM's memory at ss and -20 C (mended; the case is the row
`sampler_hysteresis_ss_cold`), its trim span at ss and -20 C (open), and the summer's headroom at
tt with either passive extreme and CPRE's main over early at the two crossed corners run (both open,
with the same causes as at the locked corners). The front end, the clocks and the timing met every
row at every crossing.
