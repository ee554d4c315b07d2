# Faults

The sign-off command plants each `[[fault]]` of `signoff/rx.toml` in a copy of the project, remakes
what its `build` names, and reruns the declared row at tt, ss and ff; the fault is caught when that
row, met without it, fails at one corner or more. Each patch's first lines say what the slip is.

| fault | cell or file | slip | row |
|---|---|---|---|
| `trim_center_clipped` | `mt_seq` | TRIM_CENTER centres a run clipped at an end code (review S1 undone) | `logic_bench` |
| `strongarm_no_drain_equaliser` | `mt_strongarm` | the pair-drain equaliser left out | `sampler_hysteresis` |
| `gca_load_halves_unequal` | `mt_gca` | the OUTN load drawn with 20 units, its mirror on OUTP with 22 | `training` (model bench) |
| `summer_layout_c1_data_gates_swapped` | `layout/mt_summer.tcl` | the C1 data pair drawn with D1B on the INTP side's switch and D1 on the INTN side's | `lvs` (`signoff/summer.toml`) |

The layout fault is planted by `signoff run signoff/summer.toml`, which remakes the GDS with
`make layout-gds` and reruns the drawn summer's LVS; the script's own checks pass on the swapped
gates, since every net is still in one piece, and LVS finds C1BP and C1BN wired differently
from the schematic.

## A circuit fault that a row of the model catches

Review T4 (Design review, review of the trained lane): the tap DAC's mirror fault, caught by
`summer_margin_span`, moved no row of the model. It is replaced by `gca_load_halves_unequal`.

**Which block figure fails a model row, and how far it must move.** Each corner's parameter file
in `tests/cases` was changed in one figure, the logic trained around it (`benches/train.py`, seed
`model-CORNER`), and the model's `eye_width` taken at the codes it left:

| figure moved | tt | ss | ff |
|---|---|---|---|
| none | DONE, 0.83 UI | DONE, 0.75 UI | DONE, 0.82 UI |
| integrator offset +60 mV main, +30 mV early, both paths | DONE, 0.83 UI | DONE, 0.69 UI | DONE, 0.82 UI |
| +100 / +50 mV | DONE, 0.82 UI | DONE, 0.64 UI | DONE, 0.82 UI |
| +140 / +70 mV | DONE, 0.72 UI | FAIL OFFSET_RANGE early E | DONE, 0.68 UI |
| +200 / +100 mV | FAIL OFFSET_RANGE early E | FAIL OFFSET_RANGE main E | FAIL OFFSET_RANGE early E |
| every cursor and the long run x 0.5 / 0.3 / 0.15 (front-end gain) | DONE, 0.77 / 0.71 / 0.60 UI | DONE, 0.77 / 0.74 / 0.59 UI | DONE, 0.75 / 0.71 / 0.56 UI |
| every CTLE code's cursors set to code 0's (no peaking) | DONE, 0.77 UI | DONE, 0.79 UI | DONE, 0.75 UI |
| each sampler's memory 3 mV | DONE, 0.82 UI | DONE, 0.73 UI | DONE, 0.80 UI |
| CPRE, C1 and margin DAC LSBs x 0.56 (the mirror fault) | DONE, 0.77 UI | DONE, 0.77 UI | DONE, 0.80 UI |

Loss of gain, of peaking, of DAC weight or a sampler's memory leaves training in DONE and the
width at 0.56 UI or more, far from the row's 0.3 UI. What fails is an offset at the early instant
beyond the early samplers' trim (66 to 71, 50 to 53 and 79 to 85 mV at tt, ss and ff, by the
sign), which OFFSET nulls with the trim alone: it ends in FAIL OFFSET_RANGE. The offset must arise
behind CAL's short, since the model applies the pulse run's integrator offset in OFFSET too: an
offset of the CTLE, which CAL keeps from the samplers on the circuit, would fail the model's OFFSET
and not the circuit's. The GCA's own offset is there in both modes.

**The slip.** `mt_gca` draws its two load resistors as separate instances, one on each half,
`R_load_n` on OUTN and `R_load_p` on OUTP, each 22 units of 13.2 kohm. A resize of the load made on
one instance and not carried to its mirror leaves the halves unequal; the patch draws `R_load_n`
with 20 units. The common-mode loop holds the outputs' mean at 2/3 VDD and the difference stays as
a differential offset. An operating point of the patched GCA alone (50 uA into IB, inputs at 1.40 V,
GAIN 15) gives 52.3 / 50.0 / 53.9 mV at tt / ss / ff across its outputs, the same with CAL high.

**On transistors.** The patch applied with `patch -p1` to a copy of the tree without `build/`,
`make netlist` there (only `mt_gca` differs from the unpatched netlists), then
`signoff sim signoff/rx.toml model --corner C`; the unpatched tree ran the same command. Wall times
on a shared, loaded machine.

| corner | | integrator offset, main / early (even; odd) | training | eye width | wall time |
|---|---|---|---|---|---|
| tt | unpatched | 2.0 / 1.3; 2.1 / 0.8 mV | DONE, 10954 words | 0.829 UI | 17.9 min |
| tt | patched | 192.7 / 93.6; 191.2 / 95.2 mV | FAIL OFFSET_RANGE early E, 0 words | 0.708 UI | 14.5 min |
| ss | unpatched | 2.8 / 1.4; 2.0 / 0.8 mV | DONE, 10430 words | 0.747 UI | 15.9 min |
| ss | patched | 143.8 / 68.9; 142.5 / 70.6 mV | FAIL OFFSET_RANGE early E, 0 words | 0.737 UI | 17.3 min |
| ff | unpatched | 1.1 / 0.9; 1.5 / 0.5 mV | DONE, 15804 words | 0.823 UI | 15.0 min |
| ff | patched | 248.4 / 120.4; 246.5 / 122.1 mV | FAIL OFFSET_RANGE early E, 0 words | 0.664 UI | 19.5 min |

The row `training` fails at every corner, and the bench runs to its end and prints every figure.
Training stops in its first state: the logic's simulation took 0.63 s in each patched run against
3.3 / 4.9 / 6.9 s unpatched (cocotb's results). The block runs (the lane's pulse run, the front
end's .ac, the samplers, the tap runs: 19 to 27 CPU minutes a corner here) are the bench's whole
cost, and the fault's rerun costs that three times. The eye width stays above 0.3 UI because the
model takes it at the codes that the failed training left, with the main trims and offset codes
that OFFSET had already set.
