# summer_headroom, attempt 3: RST held at VDD through the reset, 60 um

Row: summer_headroom (summer_levels.int_headroom_mv at least 0). Before: -5.26 / -0.002 mV (ff / tt).

Change (cells/mt_summer.sch, on a copy of the cell): attempt 2 with the holder MRCL at 60 um.

Runs: benches summer_levels (tt, ss, ff), summer_margin and summer_droop (ff, tt), and summer_levels
at tt with the passives high and low, through `signoff sim`, 2026-12-20 (folders build/hdr/runs).

| figure | tt | ss | ff |
|---|---|---|---|
| int_headroom_mv | +5.18 | +16.8 | -0.35 |
| early_cm_below_vdd_mv | 313 | 308 | 304 |
| summer_compression_db | 0.42 | 0.28 | 0.53 |
| early gain, summer_levels | 1.64 (1.95 before) | | |
| reset_residual_pct (summer_droop) | 5.90 (4.82 before) | | 3.62 (3.6) |
| idd_summer_ua (summer_droop) | 1371 (1075 before) | | |
| margin slices' headroom (summer_margin) | | | +0.39 |
| margin_whole_span_mv | | | 277.0 |

Passives high / low at tt: headroom +6.11 / +3.97 mV.

Other changes tried on private netlists at ff (peak at a 1 ps step, +7.6 mV before): a 10 um holder
alone 7.3 mV; wider reset PMOS 8.5 mV; an NMOS pulling RST down on CKI 7.6 mV; RST from a local NOR
24 mV; an NMOS-only RST gate with holder 16 mV.

Outcome: missed at ff, and it costs 28 % more summer current (the holder fights the RST gate at
release), 16 % of the early gain and some reset residual at tt; not taken.
