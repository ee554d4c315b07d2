# summer_headroom, attempt 2: RST held at VDD through the reset, 30 um

Row: summer_headroom (summer_levels.int_headroom_mv at least 0). Before: -5.26 / -0.002 mV (ff / tt).

Change (cells/mt_summer.sch, on a copy of the cell): attempt 1, and a 30 um PMOS MRCL from VDD to RST, gate
RSTB, holding RST at VDD while RSTB is low, against CKIB's overshoot through the RST gate's PMOS.

Runs: bench summer_levels at ff and tt, summer_droop at tt, through `signoff sim`, 2026-12-20
(folders build/hdr/runs).

| figure | tt | ff |
|---|---|---|
| int_headroom_mv | +2.96 | -0.94 |
| early_cm_below_vdd_mv | 325 | 317 |
| summer_compression_db | 0.45 | 0.53 |
| reset_residual_pct (summer_droop) | 5.15 (4.82 before) | |
| idd_summer_ua (summer_droop) | 1170 (1075 before) | |

Outcome: missed at ff; not taken.
