# margin_second_half_ss, attempt 2: attempt 1 with the stack's node held at VDD for the whole window

Row: the open item margin_second_half_ss (aim 0.9 at ss). Before, on the extracted summer (bench
summer_margin through `signoff sim`, runs build/runs/v2_base_tt, _ss, _ff): 156.1 / 116.8 / 177.4 mV
against 155.6 / 151.7 / 163.8 mV (tt / ss / ff), 1.00 / 0.77 / 1.08.

Cause: as in attempt 1 (GI's slow rise through the NOR's PMOS stack). Attempt 1 took the second half to
0.96 at ss but cost the whole window 6 to 20 mV and its linearity at ss (5.28 %). Read from the circuit,
not probed: with the whole window selected (EA high) the enable PMOS is off, so the stack's node net29
and, through the CKIB device, net30 float and sit low; at mid-window CKQ's device joins them to GI, which
the whole window's pass gate holds at CKI, and GI dips.

Change (an edited copy of the extracted netlist; the diff is margin_second_half_2.diff beside this
record): attempt 1 (enable PMOS MGNPE 48 to 96 um, CKIB PMOS MGNPI 32 to 96 um, fingers of 8 um in
parallel with the extracted ones, no extra wiring capacitance) and a new 2/0.15 um PMOS from VDD to
net29, gate EAB, so that with the whole window selected the stack's nodes sit at VDD and the NOR pulls GI
up from mid-window, where the pass gate holds it up anyway. In the other modes EAB is high and the new
device is off. No static current is added; CKIB carries 64 um more PMOS gate than before.

Runs: the summer_margin deck that `signoff sim` wrote for each corner (build/runs/v2_base_*), run by
ngspice on the edited netlist, 2026-12-22 (folders build/v2/t3_tt, t3_ss, t3_ff).

| figure | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| margin_second_span_mv | 156.1 / 169.7 | 116.8 / 144.6 | 177.4 / 184.0 |
| margin_first_span_mv | 155.6 / 154.3 | 151.7 / 150.6 | 163.8 / 163.0 |
| second over first | 1.00 / 1.10 | 0.77 / 0.96 | 1.08 / 1.13 |
| margin_whole_span_mv (rows: 300 tt, 260 ss, 330 ff) | 322.8 / 320.5 | 283.9 / 278.3 | 347.1 / 345.1 |
| margin_linearity_pct (at most 5) | 1.16 / 2.50 | 2.43 / 4.96 | 1.19 / 1.60 |
| margin_whole_linearity_pct | 0.84 / 2.50 | 0.82 / 2.71 | 0.85 / 0.90 |
| margin_second_linearity_pct | -0.05 / -1.61 | -2.43 / -4.96 | 0.59 / -0.93 |
| margin_int_headroom_mv (at least 0) | 4.01 / 4.09 | 12.16 / 12.22 | -1.16 / -1.15 |
| margin_step_error_mv | -33.0 / -28.9 | -32.7 / -28.9 | -13.0 / -12.9 |
| main_cm_margin_on_v | 1.202 / 1.195 | 1.158 / 1.154 | 1.254 / 1.243 |

(The ff headroom row is missed on the extracted summer before the change too.)

Outcome: the second half reaches 0.96 of the first at ss (1.10 at tt, 1.13 at ff), and every row of the
summer_margin deck holds where it held before: the whole span 320.5 / 278.3 / 345.1 mV against 300 /
260 / 330, the linearity at most 4.96 % at ss. That last figure is 0.04 % inside its 5 % limit (2.43 %
before): the second half's weight per code at 31 is 4.96 % below its weight from +-16 at ss, where the
DAC's nodes still sag at mid-window at the full code. Not run on this change: summer_levels, tap_weights,
summer_droop and the lane, which the extra CKIB load and GI's faster edge could move, and the schematic.
Candidate for the cell and the layout, after those benches.

Taken: drawn into the cell (MGNPE and MGNPI at 96 um, the new PMOS as MGNPH) and the layout, and run on
that extraction through summer_margin and summer_levels at every corner, tap_weights at ss and summer_droop
at ff (runs build/runs/v2b_*; Design failures, "Summer and DACs", the second half's late start).
