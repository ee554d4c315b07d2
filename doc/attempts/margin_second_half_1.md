# margin_second_half_ss, attempt 1: the second half's NOR with a wider enable and CKIB stack

Row: the open item margin_second_half_ss (summer_margin.margin_second_span_mv over margin_first_span_mv at
ss, aim 0.9). Before, on the extracted summer (bench summer_margin through `signoff sim`, runs
build/runs/v2_base_tt, _ss, _ff): 156.1 / 116.8 / 177.4 mV against 155.6 / 151.7 / 163.8 mV (tt / ss / ff),
1.00 / 0.77 / 1.08.

Cause (summer_margin deck at ss with the second half alone, waveforms of slice 2 written, run
build/v2/base_ss_q): CKQ falls through half the supply at 3.87 ns; GV (G1V passed by the selector) is at
1.47 V 30 ps later and falls as fast as GI rises through the NOR's three PMOS in series (48 um enable on
E1B, 32 um on CKIB, 32 um on CKQ), so the two gates cross at about 0.95 V, near the DAC's node level,
at 3.955 ns. GI reaches 1.36 V only 130 ps after CKQ's crossing and 1.69 V at the main instant. Meanwhile
IMG sags from 0.765 to 0.563 V and is still 65 mV low at the main instant. Of the three candidates the
analysis picked GI's rise: holding GV's fall back moves the DAC's current into the dump switch (lost)
instead of the DAC's own nodes (refilled from the integrator if the window switch is on soon enough),
as the earlier variant with GV taken from GI inverted showed (56 mV at ss); the in-window and
out-of-window levels of the DAC's nodes are both about GV or GI less one gate-source voltage, so there
is no level to hold them at. In the stack the CKIB and enable devices are static during the window,
and widening them costs no CKQ load; their wider internal nodes, precharged to VDD, also give GI a
first charge when CKQ's device opens.

Change (an edited copy of the extracted netlist; the diff is margin_second_half_1.diff beside this
record): the enable PMOS MGNPE from 48 to 96 um and the CKIB PMOS MGNPI from 32 to 96 um, each as
fingers of 8 um in parallel with the extracted ones (their junctions included, no extra wiring
capacitance); the CKQ PMOS MGNPQ stays at 32 um. No static current is added.

Runs: the summer_margin deck that `signoff sim` wrote for each corner (build/runs/v2_base_*), run by
ngspice on the edited netlist, 2026-12-22 (folders build/v2/t1_tt, t1_ss, t1_ff; the single-run check of
the second half at ss, build/v2/t1_ss_q).

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| margin_second_span_mv | 156.1 / 169.7 | 116.8 / 144.6 | 177.4 / 184.0 |
| margin_first_span_mv | 155.6 / 154.4 | 151.7 / 150.7 | 163.8 / 163.1 |
| second over first | 1.00 / 1.10 | 0.77 / 0.96 | 1.08 / 1.13 |
| margin_whole_span_mv (rows: 300 tt, 260 ss, 330 ff) | 322.8 / 310.5 | 283.9 / 263.6 | 347.1 / 340.9 |
| margin_linearity_pct (at most 5) | 1.16 / 4.26 | 2.43 / 5.28 (missed) | 1.19 / 2.68 |
| margin_whole_linearity_pct | 0.84 / 4.26 | 0.82 / 5.28 | 0.85 / 2.68 |
| margin_second_linearity_pct | -0.05 / -1.61 | -2.43 / -4.96 | 0.59 / -0.93 |
| margin_int_headroom_mv (at least 0) | 4.01 / 4.08 | 12.16 / 12.22 | -1.16 / -1.15 |
| margin_step_error_mv | -33.0 / -24.0 | -32.7 / -24.1 | -13.0 / -13.7 |
| main_cm_margin_on_v | 1.202 / 1.196 | 1.158 / 1.156 | 1.254 / 1.243 |

(The ff headroom row is missed on the extracted summer before the change too: -1.16 mV.)

Outcome: the second half reaches 0.96 of the first at ss, past the 0.9 aimed at, but the whole
window loses 6 to 20 mV at every corner and its linearity at ss goes to 5.28 % (row
summer_margin_linearity, at most 5 %). Likely cause, not probed: with the whole window selected the
enable device is off and the stack's wider internal nodes float low; when CKQ falls at mid-window its
device joins them to GI, which the whole window's pass gate holds at CKI, and GI dips. Not taken;
attempt 2 holds that node at VDD.
