# summer_headroom, attempt 4: the reset's release held back, on the cell with the common-mode source

Rows: summer_headroom (summer_levels.int_headroom_mv at least 0) and summer_margin_headroom
(summer_margin.margin_int_headroom_mv at least 0). Before: -2.05 and -1.19 mV at ff, on the cell with
the droop's third attempt (runs build/runs/d3/sum_ff).

Change (cells/mt_summer.sch): attempt 1's change on the present cell. The RSTB gate's NMOS MRTGN from
6 to 3 um, so that RSTB does not follow CKI's first 0.3 V ahead of RST's fall; a new 4/0.15 um NMOS
MRSL from RSTB to VSS, gate on RST, holding RSTB low until RST has fallen, so that the reset PMOS lets
go only after the take-back capacitors' edge. MRSL is off while RST is low and draws no static
current.

Runs: benches summer_levels and summer_margin (tt, ss, ff), tap_weights (tt, ss, ff) and
summer_droop (ff) through `signoff sim`, 2026-12-21 (a copy of the cell, folders build/hdr4/a4_*).

| figure | tt | ss | ff |
|---|---|---|---|
| int_headroom_mv (at least 0) | 3.42 | 8.93 | 0.60 |
| margin_int_headroom_mv (at least 0) | 6.82 | 14.70 | 2.08 |
| summer_compression_db (at most 1) | 0.64 | 0.38 | 0.92 |
| early_cm_below_vdd_mv (at least 150) | 249 | 252 | 239 |
| summer_offset / early (at most 5 mV) | 0.13 / 0.08 | 1.30 / 0.20 | 0.20 / 0.05 |
| margin_whole_span_mv (at least 200 at ff) | 213.2 | 152.7 | 296.8 |
| cpre_main_over_early (0.9 to 1.1) | 0.972 | 0.970 | 0.963 |
| integrator gain, summer_levels | 3.58 | 2.59 | 4.56 |
| main common mode, summer_levels | 1.287 V | 1.233 V | 1.342 V |
| droop_mv (at most 500 at ff) | | | 612.4 |

The summer's supply current at ff is unchanged (1145 uA). The integrator's gain falls by about 3 %
at every corner and its common mode sits 40 to 45 mV higher; the likely reason, not probed, is the
later release of the reset.

Outcome: both headroom rows met at every corner; taken into the cell, and the lane ran on it at tt,
ss and ff (runs build/runs/g/lane_*). The diff beside this record is against the cell before it.
