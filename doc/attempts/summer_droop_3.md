# summer_droop, attempt 3: the source switched on only while integrating

Row: summer_droop (summer_droop.droop_mv at most 500 mV at ff). Before: 894 mV at ff.

Change (cells/mt_summer.sch, on a copy of the cell; the diff is summer_droop_3.diff beside this record):
attempt 2's cell with a PMOS switch MCMS 16/0.15 nf=4 on CKIB between VDD and the sources of the
mirror, so the source conducts only while CKI integrates; the source units widened to 16/0.5 nf=4
(about 0.2 V saturation drop instead of 0.3 V).

Runs: benches summer_droop (ff), tap_weights and summer_levels (tt, ss, ff), summer_margin (ff)
through `signoff sim`, design runs of 2026-12-20 (folders build/drp3/runs; single-run variants in
build/drp3/q).

| figure | tt | ss | ff |
|---|---|---|---|
| droop_mv | | | 655 (missed) |
| cpre_main_over_early | 0.958 | 0.956 | 0.945 |
| summer_compression_db (at most 1) | 0.69 | 0.40 | 0.97 |
| integrator gain, summer_levels | 3.70 | 2.68 | 4.73 |
| int_headroom_mv (at least 0) | +3.6 | +8.8 | -2.1 |
| early_cm_below_vdd_mv (at least 150) | 289 | 291 | 286 |
| main common mode, summer_levels | 1.25 V | 1.19 V | 1.30 V |
| margin_whole_span_mv (at least 200 at ff) | | | 301 |

Variants (single runs): a drain switch reached 401 to 448 mV with the gain at ss down to 2.11; a
second-half source 339 to 420 mV with the gain at 2.05; a 300 uA source 584 mV. Every 100 mV of droop
taken off costs 3 to 4 % of the gain at ss, 12 to 25 % from 894 to 500 mV, and a wider pair that
wins it back breaks the compression at ff.

Outcome: the droop is missed; every other summer row is met or better. Taken into the cell on
2026-12-21 after the lane ran on it at tt, ss and ff (0 errors, integrator eye 129.3 / 64.0 /
138.2 mV, runs build/runs/d3/lane_*) and the sampler benches' main common mode moved to 1.25 V
(runs build/runs/f/smp_*, on the StrongARM with its wider precharge). The diff beside this record is against the cell before it was taken.
