# summer_droop, attempt 1: a PMOS common-mode source, always on

Row: summer_droop (summer_droop.droop_mv at most 500 mV at ff). Before: 894 mV at ff.

Change (cells/mt_summer.sch, private copy): MCMR, NMOS 4/0.5 x4 on the tail's bias NB, 50 uA into a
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
