# summer_droop, attempt 2: the PMOS source with a wider input pair

Row: summer_droop (summer_droop.droop_mv at most 500 mV at ff). Before: 894 mV at ff.

Change (cells/mt_summer.sch, on a copy of the cell): attempt 1's source (about 200 uA a side, always on) and
the input pair MXP/MXN widened from W 8 to W 10 (L 0.22, lvt, 525 uA tail) to win back the gain.

Runs: benches summer_droop (ff), tap_weights, summer_levels and summer_margin (tt, ss, ff) through
`signoff sim`, design runs of 2026-12-20 (folders build/drp/runs).

| figure | tt | ss | ff |
|---|---|---|---|
| droop_mv | | | 425 (met) |
| cpre_main_over_early | 0.936 | 0.907 | 0.945 |
| integrator gain, tap run | 3.48 | 2.51 | 4.41 |
| integrator gain, summer_levels | 3.32 (3.40 before) | 2.36 (2.52) | 4.22 (4.16) |
| summer_compression_db (at most 1) | 0.80 | 0.41 | 1.13 (missed) |
| int_headroom_mv (at least 0) | -31.1 | -25.5 | -23.6 |
| early_cm_below_vdd_mv (at least 150) | 220 | 229 | 208 |
| margin_whole_span_mv (at least 200 at ff) | 213 | 147 | 299 |

Outcome: not taken. A fixed source larger than the current that the weak side gets at +-150 mV
input pins that node at VDD: the compression at ff, and the reset's kick lifts the node above VDD
(headroom). The gain at ss in summer_levels is below the unchanged cell's.
