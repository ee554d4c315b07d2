# Design review results

Each finding of the reviews, with the test or run that covers it and what that run printed. The
findings themselves and their fixes are in the design review table (Design review: first review,
second review, review of the first lane, review of the revised sequencer and budgets, review of the
trained lane, review of the repaired lane). Figures up to T12 come from the schematics with estimated
wire loads, or from the model built on them; the V rows come from the drawn summer's extraction (design
runs `x3_*` of 2026-12-22 on the summer as drawn now, unless named otherwise).

Runs, all of 2026-12-21 on the circuits of this commit unless named otherwise, in folders under
`build/runs`: "lane" is the `lane` bench through `signoff sim` at each corner (`lane_tt`, `lane_ss`,
`lane_ff`; it runs its own block runs, the logic around the model built on them and the transistor
lane); "model" the `model` bench likewise (`model2_*`); "blocks" are block benches through
`signoff sim` (summer `summer_levels_*`, `margin_*`, `summer_droop_*`, `tap_weights_*`,
`path_timing_*`, `path_offset_tt`; samplers `build/runs/f/smp_*`; front end and clocks
`build/runs/x_*` of 2026-12-20); "logic" is `make logic` on the parameter files those lane runs
wrote (`logic_final.out`); "train" is `benches/train.py` on those files (`t12_*`). Figures are
given tt / ss / ff.

| finding | test or run | result | run |
|---|---|---|---|
| R1, C3 latch transparent in its window | lane prints `d3_margin_ps`; path deck rows `path_c3_data_margin` | lane 117 / 73 / 150 ps; path deck 101.9 / 55.3 / 137.4 ps; met | lane, blocks |
| R2, early samplers in no budget | model prints `early_eye_mv` with CPRE driven by the early decisions, errors included; lane prints `early_errors` | model 59.0 / 55.9 / 53.7 mV; lane 0 / 0 / 0 early errors: met | lane |
| R3, deserialisers capture while the odd path changes | lane's `des_setup_margin_ps`, `des_hold_margin_ps`; path deck | before the capture 274 / 274 / 274 ps, after 166 / 150 / 178 ps; met | lane |
| R4, model without a clock path | model's cursors from the whole lane, clocks through `mt_clkbuf`; row `clock_phase_gap` | model and lane 1.4 / 2.1 / 3.8 ps apart: met (where the clocks sit against the data: Interfaces and levels, Clocks) | lane |
| R5, early samplers unreadable in calibration | bench `calibration`, row `early_trim_monotonic` at ss and ff | judged in the sign-off run (not rerun in these design runs) | CI |
| R6, front-end offsets outside the trim | bench `path_offset` (30 samples); logic cases `r6_path_offset`, `r6_path_offset_integrator_{tt,ss,ff}` | sigma 25.7 mV at the main instant and 12.5 mV early at tt (`path_offset_tt`), 19.8 / 33.3 mV and 9.3 / 16.2 mV at ss / ff on the summer before the second half's window gate (design runs; the sign-off run holds these rows at tt); with the sampler's 4.9 mV, 3 sigma is 79 / 61 / 101 mV, beyond the main trim's reach (about +-41 mV at ss). With the summers' offset codes set in OFFSET (S2) every case trains to DONE with 0 errors; at 3 sigma on both paths and instants the tt and ss cases leave each sampler within 6 mV of its integrator's level, the offset codes read on the margin DAC's curve as the model applies them; at ff the main samplers are left 12.4 and 11.4 mV off (offset codes -10 / +11): a listed miss (`path_offset_integrator_ff` on the open list) | blocks, logic |
| R7, OFFSET with trained taps | logic cases `r7_retrain`, `r7_preset_then_train` | both pass, and `r7_retrain` counts in the bench's failures again: every training now starts GAIN and CTLE from their reset codes, so a retraining repeats the first training's search, and over eight seeds of the case no tap moved by more than one code (tt model). Before, the retraining began GAIN from the first training's code and ended at CTLE 5, GAIN 12 against 4, 13 in ten seeds of ten, which moves the model's best C2 by 4 codes (Design failures, Logic) | logic |
| R8, summer power against droop | bench `summer_droop`, taps at full scale | 596 / 603 / 617 mV (plan 500 mV at ff): open after three recorded attempts (423, 425, 655 mV at ff; the first, rerun on the cell before the second half's gate, 524 mV); the third, a common-mode source switched on while integrating, is in the cell | blocks |
| R9, two meanings of eye height | one definition in `model.eye.eye_height`, used by the model and the lane | rows `integrator_eye` and `model_agreement` read it | lane |
| R10, tap switches dump charge | bench `tap_weights`: code-0 pedestals and LSBs | CPRE pedestal 2.1 / -0.1 / 1.5 mV, LSB 1.13 / 0.96 / 1.24 mV; C1 pedestal 0.0 / 0.2 / 0.0 mV, LSB 1.15 / 0.89 / 1.31 mV | blocks |
| S1, TRIM_CENTER on a clipped run | logic cases `s1_offset_near_end` and three data-mode offset cases; fault `trim_center_clipped` | all four pass; the fault fails two of them | logic |
| S2, trim span against total offset | margin-and-offset DAC in each summer (row `summer_margin_span`); bench `path_offset`; the sequencer's OFFSET (logic cases of R6) | reach at code 31 over the whole window 332 / 293 / 353 mV against each corner's need of 300 / 260 / 330 mV (review T8). OFFSET sets a path's DAC over the second half of the window; its code and the main margin share the DAC's 31 codes (open item `offset_code_shares_margin`) | blocks, logic |
| S3, words against the word clock | lane prints the words' stability around the WCLK rise | before 1938 / 1913 / 1949 ps, after 2032 / 2048 / 2027 ps | lane |
| L1, early StrongARMs repeated their last decision | bench `sampler_hysteresis` (rows at tt, ss, ff and at ss -20 C); bench `summer_levels` (headroom, early common mode); lane's `early_errors`, `int_headroom_mv` | hysteresis 0.17 / 0.40 / 0.25 mV, 0.72 mV at ss -20 C; early common mode 249 / 251 / 239 mV below VDD; block headroom 3.4 / 8.6 / 1.5 mV (margin slices 6.0 / 13.1 / 2.2 mV) and lane headroom 6.2 / 15.6 / 2.5 mV; 0 early errors: met | blocks, lane |
| L2, the model could make no early error | model with each sampler's offset, trim, noise and memory; one loop drives CPRE from early decisions | early decisions that differ between model and lane 0 / 0 / 0; main eye agreement 7.8 / 1.2 / 12.7 % against 20 % (sign-off run of 46d1d88; 8.0 / 1.1 / 12.8 % in the design runs): met (the tt and ff gaps not analysed) | lane |
| L3, summer compression | bench `summer_levels`, row `summer_compression`; bench `gca` | 0.67 / 0.43 / 0.92 dB at 150 mV: met | blocks |
| L4, GCA pinned at code 0 | bench `gca` (rows `gca_level`, `gca_codes_to_spare`); trained GAIN | the GCA bench leaves 11 to 12 codes to spare at every corner; GAIN trains to 12 / 11 / 11 (0 at ss before the margin DAC's second half got its own window gate) | blocks, lane |
| L5, sampler benches at the wrong common mode | benches `sampler`, `sampler_resolve`, `sampler_hysteresis` on an integrator emulator at the lane's common modes (main 1.25 V, the lane's 1.28 / 1.23 / 1.34 V; early VDD - 0.25 V, the lane's VDD less 248 / 251 / 239 mV; memory over 1.0 V to VDD - 0.1 V) | resolve 130 / 158 / 108 ps (10 mV) and 132 / 168 / 103 ps (early, 5 mV), 148 / 168 ps at ss -20 C: met | blocks |
| L6, C1 never exercised; CPRE's charge late | bench `tap_weights` (row `cpre_main_over_early`); lane's CPRE-off run | CPRE main over early 0.970 / 0.970 / 0.963 against 0.9 to 1.1: met; C1 trained to 0 / 0 / 2 (the model's best C1 at those codes 0 / 0 / 2), 10 / 0 / 16 with CPRE held at 0; eye ratio CPRE on over off 1.03 / 1.03 / 0.93 in the sign-off run of 46d1d88 (0.96 at ff in the design run; stretch row, 1.2 aimed at) | blocks, lane |
| L7, clock phase on different pad features | one feature in both; row `clock_phase_gap` | 1.4 / 2.1 / 3.8 ps: met | lane |
| L8, tests that could not fail | known answers in `model/tests`, `benches/tests` | 260 tests pass (pytest of `model/tests` and `benches/tests`, 2026-12-21) | make test |
| L9, deserialisers too close to HOLD O | bench `path_timing`; lane's setup window | path deck setup window 258.7 / 256.5 / 261.7 ps; lane 274 / 274 / 274 ps: met | blocks, lane |
| L10, readback over 9 of 32 codes | bench `calibration`: one path, all 32 codes, row `early_trim_monotonic` | judged in the sign-off run | CI |
| L11, integrator offset with no mismatch | bench `summer_levels` (rows `summer_offset`, `summer_offset_early`); model bench's `integrator_offset_mv` | summer alone 0.44 / 0.73 / 0.12 mV; the lane's pulse run 2.1 / 2.5 / 1.3 mV, read at a pad mean of zero: met | blocks, lane |
| M1, margin reach | bench `summer_margin` (rows `summer_margin_span`, `_tt`, `_ss`); training on each corner's model | 332 / 293 / 353 mV against 300 / 260 / 330 mV; training DONE at tt, ss, ff: met | blocks, logic |
| M2, OFFSET after TAPS | logic cases `s1_offset_near_end`, `r7_retrain`, `r7_preset_then_train` | see S1 and R7 | logic |
| M3, CPRE near zero | logic case `m3_cpre_above_zero`, which asks for CPRE above 0 at each corner whose model has its best CPRE above 0 (on the early eye, the other codes as trained; review T3); stretch row `cpre_gain` | logic bench: CPRE 12 / 7 / 13, the model's best 12 / 8 / 14: met. The lane runs trained 11 / 8 / 13 | logic, lane |
| M4, common mode with the codes | benches `summer_levels` (codes 0) and `summer_droop` (full scale); lane | main 1.28 / 1.23 / 1.34 V at code 0; lane at the trained codes 1.29 / 1.24 / 1.35 V; early 249 / 251 / 239 mV below VDD at code 0 | blocks, lane |
| M5, training length and time-outs | stretch row `training_words`; logic's time-out cases | 10010 / 9290 / 10214 words; each time-out case passes with the best codes on the pins | lane, logic |
| T1, count windows of 15 cycles; an offset beyond the trim on one sign ended in DONE | every count window holds 16 cycles; row `offset_beyond_trim` is the least of four logic cases, main and early sampler, each sign, beyond the trim and the margin-and-offset DAC together | main odd at +-274.2 mV and early odd at +-90.6 mV (tt model) each end in FAIL OFFSET_RANGE at its sampler; `offset_beyond_trim_flagged` = 1: met | logic |
| T2, GAIN far below the summer's limit | the model carries the summer's held-input curve and the margin DAC's curve from `benches/large_signal.py`, run inside the model and lane benches at each corner; logic cases `t2_gain_{tt,ss,ff}`; `doc/gain_scan.png`; lane at the trained codes | GAIN trains to 12 / 11 / 11 (13 / 0 / 17 before); the lane's ss integrator eye 115.9 mV on the schematic beside the model's 114.6 mV on the same bits (65.0 mV before), tt 115.1 mV, ff 108.8 mV. The t2 cases miss and are listed: the trained main eyes 125.1 / 115.3 / 124.1 mV against the model's best inside 1 dB compression, 190.6 / 174.8 / 195.5 mV at GAIN 31 (0.27 / 0.27 / 0.21 dB). What holds GAIN is the margin DAC's reach over the second half, with which TAPS counts the main eye's edge (149 / 112 / 170 mV at code 31 on the model's curve), not the summer (open item `gain_below_model_best`). At ss the second half had started late; its own window gate raised it from 0.56 to 0.73 of the first half (open item `margin_second_half_ss`) | lane, logic |
| T3, TAPS centred a run clipped at code 0 | a run that reaches an end code is bisected again at its far edge with no backoff; cases `t3_cpre_best_at_zero`, `t3_c1_best_inside_run_at_zero`, `m3_cpre_above_zero` | CPRE trained 0 where the model's best is 0; C1 trained 4 where the model's best is 4 inside a run reaching 0 (main eye 131.4 mV against 127.7 mV at 0); CPRE 12 / 7 / 13 against the model's best 12 / 8 / 14: all pass | logic |
| T4, no circuit fault moved a row of the model | fault `gca_load_halves_unequal` (the GCA's OUTN load drawn with 20 units against 22 on OUTP), declared against `training` of the model bench; the StrongARM fault kept | the sign-off run of the clean clone of 46d1d88: the patched copy's model bench ended in FAIL OFFSET_RANGE at the early even sampler at tt, ss and ff, `training` failed, the fault caught (faults 3 of 3 in 491 s, the three model benches in 8.1 minutes; 1824 s in the run of d057364); unpatched, `training` 1 at every corner: met | CI |
| T5, block runs shared through a cache | each of the `model` and `lane` benches runs its own block runs (`benches/blocks.py`, one list); the cache and its test removed | the model bench and the lane bench, run apart at each corner, printed the same model figures (eye width 0.819 / 0.808 / 0.821 UI, training words 10010 / 9290 / 10214) from their own block runs: met | model, lane |
| T6, the proof's cost | `make cost`: a deck beside its former form at tt; each deck's CPU printed by the benches | lane deck 0.68 of the former CPU on 60 bits, same decisions, samples within 0.49 mV; pulse run 0.84, cursors within 0.39 mV; the lane's CPU per bit 1.83 / 1.78 / 2.46 s in the sign-off run of 46d1d88 (each lane deck's own ngspice CPU over its bits; the same decks took 3.94 / 3.59 / 5.30 s in the run of d057364, on a machine that ran unchanged decks two to three times slower) against 6.0 to 7.3 before the cut: the 2 s aimed at met at tt and ss, not at ff. The pulse run in two decks (cursors within 0.76 mV, the same trained codes at tt, ss and ff), the front-end deck on KLU (H within 2.65e-5), the tap and large-signal decks shortened (the same parameter files), deck slots in rank order. `.ci/run` on a clean clone of 46d1d88 took 37.8 minutes (spec 1753 s, faults 491 s) against the 60 aimed at: met; 104.6 minutes for d057364 on the slower machine; the specification's 30 minutes not met (open item `ci_time`) | lane, cost, CI |
| T7, routes to the samplers without wire load | wire estimates on INTP, INTN (5 fF a side) and DPRE, DPREB, D1, D1B (15 fF a side) in `mt_path`, kept when the summer is drawn, and on the main samplers' routes in the path deck; bench `path_timing`; the lane | path deck setup / hold windows 258.7 / 190.8, 256.5 / 178.1, 261.7 / 200.3 ps and C3 margins 101.9 / 55.3 / 137.4 ps; the lane at every corner 0 errors, 0 early errors: met | blocks, lane |
| T8, margin reach judged at ff only | rows `summer_margin_span` (ff, 330 mV), `summer_margin_span_tt` (300 mV), `summer_margin_span_ss` (260 mV) | 332 / 293 / 353 mV: met | blocks |
| T9, margin DAC's output node floats at magnitude 0 | `summer_margin` prints the main instant's output in the window where the magnitude steps from 0 to +4, against +4 held (stretch row `summer_margin_step`) | -19.8 / -27.0 / +0.7 mV with IMG held at SCV; +107 mV at tt with IMG floating, -46.7 mV at tt with IMG steered to VDD (design runs `build/diag/st0_tt`, `st1_tt`, with 4 um margin switches) | blocks |
| T10, documents named run folders and work history | run folders renamed; the open list holds `cpre_gain_below_stretch`, the CI aim, the listed misses and each finding left open; `.ci/run` names no machine path and stops plainly when `PDK_ROOT` is unset; generated files rewritten by their generators; `benches/lane.py` split into `setting.py`, `probes.py`, `pulses.py`, `taps.py`, `blocks.py` and `lane.py` | the committed files searched for those words (issue, session, helper, worktree, lead, private copy, lack of time) before this landing, the hits read: each is a technical use; `lane.py`, `frontend.py` and `sampler_char.py` each import alone, with no circle | reading |
| T11, margin DAC's curve bends at high codes | `summer_margin` prints the whole window at +-31 from its own slices, the weight per code at 4, 8, 16, 24 and 31 at both instants and each half's weight from +-16 and +-31; row `summer_margin_linearity` | worst 1.3 / 3.4 / 1.5 % against 5 %: met; the halves added give 339 / 297 / 367 mV against the whole window's 332 / 293 / 353 mV | blocks |
| T11, the model's margin DAC against the bench's | the DAC's curve at codes 1, 2, 4, 8, 16, 31 each sign, each half, both instants (`benches/large_signal.py`), interpolated by `dac_levels`; bench `summer_margin` | reach at code 31, +31 against -31 halved, the halves added: model 311.2 / 265.4 / 341.9 mV, bench's whole window 331.9 / 292.9 / 353.3 mV, 6.2 / 9.4 / 3.2 % apart: met at ff only, missed at tt and ss (open item `margin_curve_against_bench`) | lane, blocks |
| T12, CPRE buys little eye | training around each corner's model, CPRE searched and held at 0 (C1 retrained), `benches/train.py` and `--hold PRE=0` (runs `t12_*`); the lane's CPRE-off run | model main eye on / off 125.1 / 125.3 mV at tt, 118.0 / 118.3 mV at ss, 123.8 / 127.2 mV at ff; eye width at 1e-12 0.825 / 0.813, 0.807 / 0.803, 0.831 / 0.825 UI; early eye 58.2 / 44.9, 55.9 / 49.4, 53.7 / 37.3 mV. Transistor eye ratio on over off 1.026 / 1.029 / 0.933 in the sign-off run of 46d1d88 (0.959 at ff in the design run, whose CPRE-off training ended with C2 and C3 one code lower) against the 1.2 stretch (open item `cpre_gain_below_stretch`). CPRE widens the eye a little and serves the early samplers; the main eye it leaves to C1 | train, lane |
| V1, model away from the lane at tt and ff | the lane bench replays the model on the bits it sent and splits the model's eye less the lane's by a least-squares fit of each one's values on the symbols (`split_gain_mv`, `split_h1_mv` to `split_h3_mv`, `split_tail_mv`, `split_offset_mv`, `split_rest_mv`); the block runs mended (the channel's slow tail past h4 through the front end's transfer, each tap's curve at codes 4, 12 and 32 with its drivers loaded as in `mt_path`, the offset from a balanced deck); row `model_agreement` | on the drawn summer (design runs `x3_lane_*` of 2026-12-22): lane eye 123.0 / 118.8 / 118.3 mV, model 121.4 / 112.1 / 111.9 mV, 1.3 / 5.6 / 5.4 % apart (7.8 / 1.2 / 12.7 % in the review's run); split, model less lane, main cursor -4.0 / -1.7 / -3.3 mV, h1 +2.4 / -0.1 / +3.7 mV, h2 +0.3 / +1.1 / -1.2 mV, h3 +2.3 / +0.1 / +2.2 mV, tail -6.6 / -7.5 / -9.3 mV, offset -0.3 / -1.4 / -0.4 mV, rest +4.2 / +2.9 / +1.9 mV: met against 20 %, the 5 % aim met at tt only | lane |
| V2, local nets loaded by pattern routing | bench `summer_wires` (each estimated net with its extracted load; stretch rows of `signoff/summer.toml`); bench `summer_margin` on the extraction; `layout/couplings.py` | tail 23.3 fF (94.7 in the first cut, estimate 3), G1 / G1V 12.3 / 22.6 fF (51 / 69), INTP / INTN 59.46 / 59.45 fF, 0.016 % apart (sign-off run of `signoff/summer.toml`, 2026-12-22, before the NOR was widened); the second half's reach at code 31 over the first half's 0.77 at ss on the extraction, 0.96 / 1.10 / 1.13 (ss / tt / ff) with the second-half NOR's stack widened and held in whole-window mode (runs `x3_margin_*`; attempts in `doc/attempts`), linearity 2.9 / 4.8 / 1.7 % (tt / ss / ff): met | blocks |
| V3, a layout script that routes from a net list | `layout/mt_summer.tcl` holds its rows, channel tracks and spines as data; LVS in `signoff/summer.toml`; fault `summer_layout_c1_data_gates_swapped` | LVS match, DRC 0 in Magic and KLayout; the fault caught by LVS (`signoff run signoff/summer.toml`): met | layout |
| V4, T11's repair waited for lane runs | the margin DAC's block run holds each code two windows and reads the second; the lane at the codes trained on it | the model's reach 321.2 / 290.9 / 345.9 mV against the bench's whole window 318.9 / 276.6 / 344.6 mV, 0.7 / 5.2 / 0.4 % apart: missed at ss (open item `margin_curve_against_bench`); the lane at GAIN 17 / 15 / 17, 0 errors at every corner | lane, blocks |
| V5, CI's time | the clean-clone run with both configurations whole; row `ci_time` on the open list | in the README (Running it) and in `ci_time` | CI |
| V6, CPRE lowers the main eye at ff | the lane's CPRE-off run (stretch row `cpre_gain`); the bathtub with CPRE held at 0 waits for `make budget` | on / off 0.973 / 0.984 / 0.940 on the drawn summer (runs `x3_lane_*`), C1 trains to 0 with CPRE on and to 7 / 7 / 14 with it held at 0; the bathtub not built (open item `make_budget`) | lane |
| V7, GAIN below the model's best | logic cases `t2_gain_tt`, `_ss`, `_ff` on the drawn summer's parameter files | GAIN 17 / 15 / 16, main eyes 102.6 / 98.3 / 101.5 mV against 138.6 / 123.8 / 138.9 mV at GAIN 31: still listed misses (open item `gain_below_model_best`) | logic |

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

Runs on the cells of 2026-12-21: summer `build/runs/g/x_ss`, `x_ff` (before the margin DAC's second half got its own window gate, which moved the crossed corners' summer figures by an amount not measured); StrongARM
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
