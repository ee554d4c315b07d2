# summer_headroom, attempt 1: the reset's release held back

Row: summer_headroom (summer_levels.int_headroom_mv at least 0). Before: -5.26 / -0.002 mV (ff / tt).

Cause found first (summer_levels deck probed at a 1 ps step at ff, build/hdr/probe): the node
rises above VDD in two steps while the reset PMOS is fully on: CKIB's overshoot lifts RST 52 mV
above VDD through the RST gate's PMOS and the 33 fF take-back capacitors lift the node about 5 mV;
at CKI's rise RSTB follows CKI's first 0.3 V through the RST gate's NMOS before RST falls.

Change (cells/mt_summer.sch, on a copy of the cell): the RSTB gate's NMOS MRTGN from 6 to 3 um, and a new
4 um NMOS MRSL holding RSTB low until RST has fallen.

Runs: bench summer_levels at ff and tt through `signoff sim`, 2026-12-20 (folders build/hdr/runs).

| figure | tt | ff |
|---|---|---|
| int_headroom_mv | -0.30 | -2.63 |
| early_cm_below_vdd_mv | 339 | 337 |
| summer_compression_db | 0.47 | 0.51 |
| int_offset_abs_mv | 1.88 | 0.47 |

Outcome: missed at tt and ff; not taken.
