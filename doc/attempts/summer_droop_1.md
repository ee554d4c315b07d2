# summer_droop, attempt 1: a PMOS common-mode source, always on

Row: summer_droop (summer_droop.droop_mv at most 500 mV at ff). Before: 894 mV at ff.

Change (cells/mt_summer.sch, on a copy of the cell): MCMR, NMOS 4/0.5 x4 on the tail's bias NB, 50 uA into a
PMOS diode MCMD 8/0.5; MCMP and MCMN, PMOS 8/0.5 x4 nf=2, about 200 uA into INTP and INTN each,
always on. Why: the charge into each node over one window at ff, taps at full scale, is 135 fC from
the pair, 17 / 16 / 8 / 8 fC from CPRE / C1 / C2 / C3 and 7.6 fC from the complementary legs on
about 232 fF; the pair gives about 590 mV of the fall, so a source putting part of its charge back
into both sides cuts the common-mode fall at the same differential gain.

Runs: benches summer_droop (ff) and tap_weights (tt, ss, ff) through `signoff sim`, design runs of
2026-12-20 (folders build/drp/runs; charge breakdown in build/drp/diag).

| figure | tt | ss | ff |
|---|---|---|---|
| droop_mv | | | 423 (met) |
| cpre_main_over_early | 0.935 | 0.906 | 0.946 |
| integrator gain, tap run | 3.02 (3.41 before) | 2.17 (2.44) | 3.84 (4.20) |
| early gain, tap run | 1.46 (2.10) | 1.08 (1.54) | 1.79 (2.69) |

Outcome: not taken. The gain falls because the source's PMOS sits in triode while the node is near
VDD and its conductance leaks the differential; the integrator eye at ss has 3 mV to spare against
its limit.

## Rerun on the present cell

The same change on the cell of commit 8c9bb9e (the droop's third attempt and the headroom's fourth in
it, input pair at W 10): the source switch MCMS held on (gate to VSS, about 30 mV across it), so the
source conducts always, and the source units back to 8/0.5 um nf=2 (MCMP, MCMN four each, diode MCMD
one). The diff against that cell is `summer_droop_1_present.diff` beside this record.

Runs: benches summer_droop (ff), summer_levels, summer_margin and tap_weights (tt, ss, ff) and the
`model` bench at ss, through `signoff sim`, design runs of 2026-12-21 (folders `build/drp1/*` and
`build/drp1_ss` in a copy of the tree). In brackets, the same cell without the change: the
headroom's fourth attempt's record for the block benches, the README's results for the model.

| figure | tt | ss | ff |
|---|---|---|---|
| droop_mv (at most 500 at ff) | | | 523.7 (missed; 612.4) |
| int_headroom_mv (at least 0) | -3.77 (3.42) | -2.76 (8.93) | -4.94 (0.60) |
| margin_int_headroom_mv (at least 0) | -2.49 (6.82) | 1.33 (14.70) | -3.18 (2.08) |
| summer_compression_db (at most 1) | 0.75 (0.64) | 0.47 (0.38) | 1.07 (missed; 0.92) |
| early_cm_below_vdd_mv (at least 150) | 228 (249) | 234 (252) | 214 (239) |
| summer_offset / early (at most 5 mV) | 0.97 / 0.36 | 0.18 / 0.16 | 0.05 / 0.39 |
| integrator gain, summer_levels | 3.40 (3.58) | 2.45 (2.59) | 4.27 (4.56) |
| early gain, summer_levels | 1.57 | 1.14 | 1.92 |
| main common mode, summer_levels | 1.34 V (1.29) | 1.28 V (1.23) | 1.41 V (1.34) |
| margin_whole_span_mv (the halves added) | 209.7 (213.2) | 145.5 (152.7) | 292.8 (296.8) |
| cpre_main_over_early (0.9 to 1.1) | 0.978 (0.972) | 0.969 (0.970) | 0.985 (0.963) |

The model at ss on this cell trains to DONE in 13608 words (8112 before) with CTLE 4, GAIN 0, CPRE 9,
C1 5, C2 4, C3 0 (4 / 0 / 6 / 3 / 4 / 1 before); its worst-case eye is 67.8 mV at the main instant
and 27.7 mV at the early one (67.7 / 31.6 mV before), its eye width 0.75 UI (0.76 UI) and the tap
run's integrator gain 2.70.

Outcome: not taken. On the present cell the always-on source no longer meets the droop row (523.7
mV at ff), and it breaks the headroom rows at every corner and the compression at ff, as the second
attempt's fixed source did (its record gives the likely cause; no node was probed here). The row
stays out of reach with its three attempts.
