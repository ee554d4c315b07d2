# Design review results

Each finding of the reviews, with the test or run that covers it and what that run printed. The
findings themselves and their fixes are in the design review table (Design review: first review,
second review, review of the first lane, review of the revised sequencer and budgets). Figures
come from the schematics with estimated wire loads, or from the model built on them.

Runs, all of 2026-12-21 on the circuits of this commit unless named otherwise: "lane" is the
`lane` bench through `signoff sim` at each corner (folders `build/runs/g/lane_{tt,ss,ff}`; it runs
the model's block runs, the logic around the model and the transistor lane); "blocks" are block
benches through `signoff sim` (summer `build/runs/g/sum_*`; samplers `build/runs/f/smp_*`; whole
path `build/runs/d3/poff_*`, on the summer before its reset change; front end and clocks
`build/runs/x_*` of 2026-12-20); "logic" is `make logic` on the parameter files those lane runs
wrote. Figures are given tt / ss / ff.

| finding | test or run | result | run |
|---|---|---|---|
| R1, C3 latch transparent in its window | lane prints `d3_margin_ps`; path deck rows `path_c3_data_margin` | lane 118 / 73 / 150 ps; met | lane |
| R2, early samplers in no budget | model prints `early_eye_mv` with CPRE driven by the early decisions, errors included; lane prints `early_errors` | model 64.0 / 31.6 / 62.3 mV; lane 0 / 0 / 0 early errors: met | lane |
| R3, deserialisers capture while the odd path changes | lane's `des_setup_margin_ps`, `des_hold_margin_ps`; path deck | before the capture 273 / 273 / 273 ps, after 166 / 150 / 178 ps; met | lane |
| R4, model without a clock path | model's cursors from the whole lane, clocks through `mt_clkbuf`; row `clock_phase_gap` | model -148.6 / -146.6 / -148.8 ps, gap 1.6 / 1.6 / 3.8 ps: met | lane |
| R5, early samplers unreadable in calibration | bench `calibration`, row `early_trim_monotonic` at ss and ff | judged in the sign-off run (not rerun in these design runs) | CI |
| R6, front-end offsets outside the trim | bench `path_offset` (30 samples); logic cases `r6_path_offset`, `r6_path_offset_integrator_{tt,ss,ff}` | sigma 27.3 / 20.6 / 34.6 mV at the main instant, 14.1 / 10.7 / 18.1 mV early (on the summer before its reset change); with the sampler's 4.9 mV, 3 sigma is 83 / 64 / 105 mV, beyond the main trim's reach (about +-41 mV at ss). With the summers' offset codes set in OFFSET (S2) every case trains to DONE with 0 errors in 4000 words; at 3 sigma on both paths and instants each sampler is left within 1.1 mV (tt), 3.2 mV (ss), 3.2 mV (ff) of its integrator's level, offset codes -7/+7, -8/+7, -8/+8 (make logic on this commit): met | blocks, logic |
| R7, OFFSET with trained taps | logic cases `r7_retrain`, `r7_preset_then_train` | both pass, and `r7_retrain` counts in the bench's failures again: every training now starts GAIN and CTLE from their reset codes, so a retraining repeats the first training's search, and over eight seeds of the case no tap moved by more than one code (tt model). Before, the retraining began GAIN from the first training's code and ended at CTLE 5, GAIN 12 against 4, 13 in ten seeds of ten, which moves the model's best C2 by 4 codes (Design failures, Logic) | logic |
| R8, summer power against droop | bench `summer_droop`, taps at full scale | 590 / 596 / 612 mV (plan 500 mV at ff): open after three recorded attempts (423, 425, 655 mV at ff; the first, rerun on the present cell, 524 mV); the third, a common-mode source switched on while integrating, is in the cell, and the headroom's fourth attempt took 40 mV more off | blocks |
| R9, two meanings of eye height | one definition in `model.eye.eye_height`, used by the model and the lane | rows `integrator_eye` and `model_agreement` read it | lane |
| R10, tap switches dump charge | bench `tap_weights`: code-0 pedestals and LSBs | CPRE pedestal 2.2 / -0.1 / 1.5 mV, LSB 0.78 / 0.52 / 1.06 mV; C1 pedestal -0.1 / 0.0 / 0.0 mV, LSB 0.83 / 0.53 / 1.16 mV | blocks |
| S1, TRIM_CENTER on a clipped run | logic cases `s1_offset_near_end` and three data-mode offset cases; fault `trim_center_clipped` | all four pass; the fault fails two of them | logic |
| S2, trim span against total offset | margin-and-offset DAC in each summer (row `summer_margin_span`); bench `path_offset`; the sequencer's OFFSET (logic cases of R6) | reach at code 31 over the whole window 336 / 311 / 354 mV against each corner's need of 300 / 260 / 330 mV (the model's worst-case main eye at GAIN 30 and 3 sigma of the total offset, review T8). OFFSET sets a path's DAC over the second half when its main trim ends at an end code, the trim held three codes from that end; the R6 cases are met. The DAC's 31 codes over the second half carry the offset code and the main margin together, and the main eye is about 25 of them at every corner, so an offset code above about 6 lowers the margin searches' top below the eye (the margin's window and the offset's are one DAC): met at 3 sigma (offset codes 7 to 8), not beyond | blocks, logic |
| S3, words against the word clock | lane prints the words' stability around the WCLK rise | before 1938 / 1913 / 1950 ps, after 2032 / 2048 / 2027 ps | lane |
| L1, early StrongARMs repeated their last decision | bench `sampler_hysteresis` (rows at tt, ss, ff and at ss -20 C); bench `summer_levels` (headroom, early common mode); lane's `early_errors`, `int_headroom_mv` | hysteresis 0.17 / 0.40 / 0.25 mV, 0.72 mV at ss -20 C; early common mode 246 / 249 / 237 mV below VDD; block headroom 3.2 / 8.5 / 1.3 mV (margin slices 5.6 / 12.3 / 2.4 mV) and lane headroom 5.3 / 15.0 / 1.6 mV; early errors 0 / 0 / 0: met | blocks, lane |
| L2, the model could make no early error | model with each sampler's offset, trim, noise and memory; one loop drives CPRE from early decisions | early decisions that differ between model and lane 0 / 0 / 0; main eye agreement 0.2 / 1.4 / 6.2 % against 20 %: met | lane |
| L3, summer compression | bench `summer_levels`, row `summer_compression`; bench `gca` | 0.66 / 0.42 / 0.92 dB at 150 mV: met | blocks |
| L4, GCA pinned at code 0 | bench `gca` (rows `gca_level`, `gca_codes_to_spare`); trained GAIN | the GCA bench leaves 11 to 12 codes to spare at every corner, crossed ones too; the logic's level target still leaves GAIN at 0 at ss (13 / 0 / 17): open. Cause: the margin DAC's LSB, against which the level is set, is 7.9 mV over the whole window at ss and 10.2 mV at tt, while the slow passives raise the front end's gain at ss (word model at each corner's parameters) | blocks, lane |
| L5, sampler benches at the wrong common mode | benches `sampler`, `sampler_resolve`, `sampler_hysteresis` on an integrator emulator at the lane's common modes (main 1.25 V, the lane's 1.28 / 1.23 / 1.34 V; early VDD - 0.25 V, the lane's VDD less 248 / 251 / 239 mV; memory over 1.0 V to VDD - 0.1 V) | resolve 130 / 158 / 108 ps (10 mV) and 132 / 168 / 103 ps (early, 5 mV), 148 / 168 ps at ss -20 C: met | blocks |
| L6, C1 never exercised; CPRE's charge late | bench `tap_weights` (row `cpre_main_over_early`); lane's CPRE-off run | CPRE main over early 0.971 / 0.970 / 0.964 against 0.9 to 1.1: met, with the common-mode source that holds the main instant's common mode at 1.23 to 1.34 V; C1 trained to 4 / 3 / 6, and 14 with CPRE held at 0 at tt; eye ratio CPRE on over off 1.01 at tt (stretch row, 1.2 aimed at) | blocks, lane |
| L7, clock phase on different pad features | one feature in both; row `clock_phase_gap` | 1.6 / 1.6 / 3.8 ps: met | lane |
| L8, tests that could not fail | known answers in `model/tests`, `benches/tests` | 184 tests pass (pytest of `model/tests` and `benches/tests`, 2026-12-21) | make test |
| L9, deserialisers too close to HOLD O | bench `path_timing`; lane's setup window | path deck setup window 258.6 ps at tt (run `build/redraw/after_path_timing`), 254 to 259 ps at the crossed corners; lane 273 / 273 / 273 ps: met | blocks, lane |
| L10, readback over 9 of 32 codes | bench `calibration`: one path, all 32 codes, row `early_trim_monotonic` | judged in the sign-off run | CI |
| L11, integrator offset with no mismatch | bench `summer_levels` (rows `summer_offset`, `summer_offset_early`); model bench's `integrator_offset_mv` | summer alone 0.77 / 0.48 / 0.01 mV; the lane's pulse run 2.0 / 2.4 / 1.3 mV, read at a pad mean of zero: met | blocks, lane |
| M1, margin reach | bench `summer_margin` (rows `summer_margin_span`, `_tt`, `_ss`); training on each corner's model | 336 / 311 / 354 mV against 300 / 260 / 330 mV; training DONE at tt, ss, ff on the earlier cells: met | blocks, logic |
| M2, OFFSET after TAPS | logic cases `s1_offset_near_end`, `r7_retrain`, `r7_preset_then_train` | see S1 and R7 | logic |
| M3, CPRE near zero | logic case `m3_cpre_above_zero`, which asks for CPRE above 0 at each corner whose model has its best CPRE above 0 (on the early eye, the other codes as trained; review T3); stretch row `cpre_gain` | logic bench: CPRE 15 / 0 / 22, the model's best 16 / 0 / 23: met. At ss the model's best CPRE is 0 and training now takes it (review T3). The lane runs trained 16 / 6 / 22 on the earlier sequencer | logic |
| M4, common mode with the codes | benches `summer_levels` (codes 0) and `summer_droop` (full scale) | main 1.29 / 1.23 / 1.35 V at code 0 and 1.30 V at ff at full scale; early 246 / 249 / 237 mV below VDD at code 0 | blocks |
| M5, training length and time-outs | stretch row `training_words`; logic's time-out cases | 11952 / 8112 / 12628 words; each time-out case passes with the best codes on the pins | lane, logic |
| T2, GAIN far below the summer's limit | model with the summer's held-input curve and the margin DAC's curve (`benches/large_signal.py`, in the model and lane benches); logic cases `t2_gain_{tt,ss,ff}` (DAC doubled) and `t2_gain_*_today_dac` (listed misses); `doc/gain_scan.png` | the summer stays within 0.29 dB at the model's largest main value up to GAIN 31 at every corner, so the best eye is at 31 (196.3 / 181.0 / 200.8 mV). With the DAC doubled, `LEVEL_MARGIN` 17 trains GAIN to 31 / 31 / 31, main eye 195.2 / 165.0 / 194.8 mV: met. With today's DAC GAIN trains to 13 / 8 / 18 (113.1 / 74.9 / 147.7 mV): listed misses. The ss lane at the codes trained on its model (CTLE 2, GAIN 8): 0 errors in 536 bits, eye 65.0 mV, model 73.6 mV | logic, lane at ss |
| T5, block runs shared through a cache | each of the `model` and `lane` benches runs its own block runs (`benches/blocks.py`, one list); the cache and its test removed | the lane bench at tt wrote the design run's parameters again (cursors within 0.52 mV, offsets 0.15 mV, tap weights 0.0003 mV) and trained to the same codes (build/lane_tt): met | lane |
| T6, the proof's cost | `make cost`: a deck beside its former form at tt; each deck's CPU printed by the benches | lane deck 0.68 of the former CPU on 60 bits, same decisions, samples within 0.49 mV; pulse run 0.84, cursors within 0.39 mV (before its decks grew by 4 and 2.3 ns); lane at tt 3.29 CPU s a bit against 6.0 to 7.3 in the sign-off run of 3df7478 (both on a shared machine); the 2 s aimed at not reached; the clean-clone CI time not measured | lane, cost |
| T7, routes to the samplers without wire load | wire estimates on INTP, INTN (5 fF a side) and DPRE, DPREB, D1, D1B (15 fF a side) in `mt_path`, kept when the summer is drawn, and on the main samplers' routes in the path deck; bench `path_timing` | path deck setup / hold windows and C3 margins met at tt, ss, ff (figures in the block table below); the lane not run on them | blocks |
| T8, margin reach judged at ff only | rows `summer_margin_span` (ff, 330 mV), `summer_margin_span_tt` (300 mV), `summer_margin_span_ss` (260 mV) | 336 / 311 / 354 mV: met | blocks |
| T9, margin DAC's output node floats at magnitude 0 | `summer_margin` prints the main instant's output in the window where the magnitude steps from 0 to +4, against +4 held (stretch row `summer_margin_step`) | -20.9 / -35.8 / +5.4 mV with IMG held at SCV; +107 mV at tt with IMG floating, -46.7 mV at tt with IMG steered to VDD (design runs `build/diag/st0_tt`, `st1_tt`, with 4 um margin switches) | blocks |
| T11, margin DAC's curve bends at high codes | `summer_margin` prints the whole window at +-31 from its own slices, the weight per code at 4, 8, 16, 24 and 31 at both instants and each half's weight from +-16 and +-31; row `summer_margin_linearity` | worst 2.6 / 4.4 / 2.6 % against 5 %; the halves added give 319 / 260 / 362 mV against the whole window's 336 / 311 / 354 mV, so a model that superposes the halves takes the whole window 17 % low at ss | blocks |
| T11, the model's margin DAC stronger than the bench's | the DAC's curve at codes 1, 2, 4, 8, 16, 31 each sign, each half, both instants, interpolated by `dac_levels`; bench `summer_margin` | whole-window reach, +31 against -31 halved: model 208.0 / 146.5 / 288.0 mV, bench 215.2 / 153.1 / 296.7 mV (3.3 / 4.3 / 2.9 % apart): met | model, blocks |
| T12, CPRE buys little eye | training around each corner's model with the large-signal curves, CPRE searched and held at 0 (C1 retrained), `benches/train.py --hold PRE=0` | DAC doubled, main eye on / off 194.6 / 194.2 mV at tt, 165.0 / 156.7 mV at ss, 186.9 / 199.2 mV at ff; eye width at 1e-12 0.812 / 0.815, 0.814 / 0.762, 0.834 / 0.814 UI. CPRE helps at ss only | logic |

## Crossed corners

Each block's shortest bench ran once, outside CI, at ss and -20 C, at ff and 105 C with 1.71 V,
and at tt with the passives high and low (runs `build/runs/x_*`, `build/sampA/*`, `build/sumC/x_*`).

| block | bench | ss, -20 C | ff, 105 C, 1.71 V | tt, passives high | tt, passives low |
|---|---|---|---|---|---|
| termination | `rl`, return loss (at least 12 dB) | 23.7 dB | 24.2 dB | 22.9 dB | 22.4 dB |
| CTLE | `ctle`, peaking at code 7 (at least 6 dB) | 10.9 dB | 8.5 dB | 10.9 dB | 8.8 dB |
| GCA | `gca`, level at the nearest code, codes to spare, linearity | 99.4 mV, 11, 0.02 dB | 100.2 mV, 11, 0.03 dB | 98.3 mV, 12, 0.01 dB | 100.5 mV, 11, 0.02 dB |
| clock buffer | `clkbuf`, delay | 120 ps | 99 ps | 100 ps | 100 ps |
| hold flops, deserialisers | `path_timing`, setup / hold window (at least 100 ps) | 254 / 179 ps | 254 / 193 ps | 259 / 191 ps | 259 / 191 ps |
| deserialiser flop | `deser_timing`, setup / hold | 22.5 / 62.4 ps | 6.2 / 53.4 ps | 5.3 / 39.5 ps | 5.3 / 39.5 ps |
| StrongARM | `sampler_hysteresis` (at most 2 mV) | 6.16 mV before the drain equaliser's fix, 1.52 mV after it, 0.72 mV with the wider precharge (row) | not run | not run | not run |
| StrongARM | `sampler_resolve`, 10 mV / early 5 mV (at most 200 ps) | 148 / 168 ps | at most 122 ps (before the wider precharge) | at most 122 ps (before) | at most 122 ps (before) |
| StrongARM | `sampler`, trim span either way | 10 to 16 mV before the wider precharge; 29.4 to 40.7 mV with it | 61 mV or more (before) | | |
| summer | `summer_levels`, headroom (at least 0) | 6.2 mV | 5.0 mV | 3.0 mV (before the reset change) | 3.6 mV (before the reset change) |
| summer | `summer_levels`, early common mode below VDD (at least 150 mV) | 311 mV | 213 mV | 305 mV (before) | 274 mV (before) |
| summer | `summer_levels`, compression (at most 1 dB) | 0.64 dB | 0.55 dB | 0.65 dB (before) | 0.73 dB (before) |
| summer | `tap_weights`, CPRE main over early (0.9 to 1.1) | 0.965 | 0.982 | not run | not run |
| summer | `summer_margin`, headroom of the margin slices (at least 0) | 17.0 mV | 7.3 mV | 6.4 mV (before) | 5.7 mV (before) |
| summer | `summer_droop` (plan 500 mV) | 605 mV | 560 mV | 620 mV (before) | 632 mV (before) |
| summer | `summer_margin`, reach over the whole window | 145 mV | 222 mV | 209 mV (before) | 231 mV (before) |

Runs on the present cells: summer `build/runs/g/x_ss`, `x_ff` (2026-12-21); StrongARM
`build/runs/f/smp_ss_m20`, `smp_ss` (2026-12-21). "Before" marks a run on an earlier cell: the
summer with the common-mode source but before the reset change (`build/runs/d3/x_*`, `y_*`), the
StrongARM before its wider precharge (`build/sampA/*`). The front end, clocks and timing rows are
the runs of 2026-12-20 (`build/runs/x_*`).

What failed: the StrongARM's memory at ss and -20 C (mended; the case is the row
`sampler_hysteresis_ss_cold`) and its trim span there (mended by a wider precharge of the pair
drains); the summer's headroom at tt with either passive extreme and CPRE's main over early at the
two crossed corners run (both mended with the locked corners, by the summer's common-mode source
and its reset change). The summer's droop misses at every crossing, as at the locked corners. The
front end, the clocks and the timing met every row at every crossing.
