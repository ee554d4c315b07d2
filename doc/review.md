# Design review results

Each finding of the plan's review, with the test or run that covers it and what that run printed.
The findings themselves and their fixes are in the design review table (Design review, first and
second review). Figures come from the schematics with estimated wire loads.

Runs: "CI" is `signoff run signoff/rx.toml` on a clean clone on 2026-12-20 (tt, ss, ff);
"sim" is `signoff sim` of one bench on the same day.

| finding | test or run | result | run |
|---|---|---|---|
| R1, C3 latch transparent in its window | lane prints `d3_margin_ps`, the least distance from any change of C3's data (the other path's hold flop) to the window it drives; row `c3_data_margin` (at least 0) | 70 ps tt, 14 ps ss, 113 ps ff: met, tight at ss | CI |
| R2, early samplers in no budget | model prints `early_eye_mv` with CPRE driven by the early decisions; lane prints `early_errors` | model 78.9 / 83.9 / 58.7 mV; lane 0 / 99 / 0 errors in 520 bits (tt / ss / ff). The ss errors are open, with the ss agreement row | CI |
| R3, deserialisers capture while the odd path changes | lane prints both hold flops' stability around the CLK rise; `deser_timing` gives the flop's own setup and hold | before the rise 70 / 14 / 113 ps, after 372 / 410 / 344 ps; the flop needs 5 / 5 / 23 ps setup. The plan's 100 ps before the rise is not met at tt and ss (open) | CI |
| R4, model without a clock path | the model's cursors come from the whole lane, clocks through `mt_clkbuf`; `model.clock_phase_ps` beside `lane.lane_clock_phase_ps` | model 102 / 151 / 55 ps, lane 79 / 85 / 35 ps (each folded to a UI; they are measured on different edges of the pad signal, pulse peak against bit crossings) | CI |
| R5, early samplers unreadable in calibration | bench `calibration`: CAL and SEL on, even early trim swept, ones counted at DOUT; row `early_trim_monotonic` | ones fraction steps from 0 to 1 between codes 8 and 12 (ss) and 12 and 16 (ff), never falling: met | sim (ss, ff) and CI |
| R6, front-end offsets outside the trim | path-level mismatch run and a TRIM_CENTER case in the logic bench | not built yet (pending) | none |
| R7, OFFSET with trained taps | logic bench cases | not built yet (pending) | none |
| R8, summer power against droop | bench `summer_droop` at ff, taps at full scale; lane prints `int_cm_min_v` | droop 310 mV (limit 500); lane's lowest integrator common mode at the sampling instant 1.76 / 1.67 / 1.83 V | CI |
| R9, two meanings of eye height | one definition in `model.eye.eye_height`, used by the model and the lane | rows `integrator_eye` and `model_agreement` read it; agreement 9.8 / 42.0 / 7.1 % (ss open) | CI |
| R10, tap switches dump charge | bench `tap_weights`: each tap's code-0 pedestal and its LSB, data from return-to-zero drivers | CPRE pedestal -4.6 mV, LSB 1.88 mV; C1 pedestal 4.3 mV, LSB 2.45 mV (tt); pedestals are 2 to 3 LSB, stretch rows | CI |
| second review 1, TRIM_CENTER on a clipped run | logic bench with residual offset | not built yet (pending) | none |
| second review 2, trim span against total offset | offset-current DAC in the summer and a whole-path mismatch run | not built yet (pending) | none |
| second review 3, words against the word clock | DOUT launched on WCLK's fall; lane prints the words' stability around the WCLK rise | before 1938 / 1912 / 1950 ps, after 2032 / 2049 / 2027 ps (of a 4 ns word) | CI |
