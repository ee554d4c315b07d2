# magpie-tap

magpie-tap is a 2 Gb/s NRZ receiver lane for SKY130 at 1.8 V. It sits at the first drop of a
stubless two-drop differential board bus and receives half-rate, with four 1 GHz quadrature
clocks supplied from outside. Its core is a current-integrating DFE whose pre-decision tap (CPRE)
cancels the first post-cursor over the first half of each UI, fed by an early StrongARM on the
opposite path that fires a quarter period before the main one; C1 takes over for the second half
once the main decision has resolved, and C2 and C3 (with sign bits) follow the drop-2 reflection.

```
 PADP/PADN -> mt_term -> mt_ctle -> mt_gca -+-> mt_summer E (CPRE C1 C2 C3) -+-> StrongARM main E  -> SR -+-> mt_hold E -> mt_deser E
   50 ohm/side, ESD     CTLE[2:0]  GAIN[4:0] |                               +-> StrongARM early E -> SR -+   (SEL)
                                  CAL        +-> mt_summer O (CPRE C1 C2 C3) -+-> StrongARM main O  -> SR -+-> mt_hold O -> mt_deser O
                                                                              +-> StrongARM early O -> SR -+
   E taps: CPRE <- early O (return to zero), C1 <- main O (return to zero), C2 <- SR main E, C3 <- hold O; O mirror-wise
   CLK CLKB CLKPRE CLKPREB -> 4 x mt_clkbuf      IBIAS -> mt_bias      CK -> mt_clkdiv -> CK4, WCLK      DOUT[7:0] at 250 MHz
```

## Results

The summer is drawn (`layout/mt_summer.tcl`, `make layout`), and every bench that carries it simulates
its extraction. The lane's and the model's figures below come from design runs of 2026-12-22 on the
circuits of this commit, each named by its run folder under `build/runs`: the `lane` bench through
`signoff sim` at each corner (`x3_lane_tt`, `x3_lane_ss`, `x3_lane_ff`, which wrote the parameter files
in `tests/cases`; each runs its own block runs, the real logic around the model built on them, and the
transistor lane at the codes that logic found), the summer's block benches on the extraction
(`x3_levels_*`, `x3_margin_*`, `x3_tapw_*`, `x3_droop_ff`), and `make logic` on the parameter files
those lane runs wrote. Rows marked "schematic" are from the earlier design runs of 2026-12-21 on the
schematics with estimated wire loads (the samplers' `build/runs/f/smp_*`, `path_timing_*`,
`path_offset_tt`), on cells that the drawing of the summer did not change. Corners: tt (1.80 V, 27 C),
ss (1.71 V, 105 C, slow passives), ff (1.89 V, -20 C, fast passives). "Extracted" figures simulate the
summer's Magic extraction (capacitance only) with the other cells as schematics; "model" figures come
from the model built on those block runs. Nothing is zero-forced. The binding rows that only the
sign-off run judges (return loss, CTLE peaking, the sampler's trimmed offset and raw sigma,
`offset_beyond_trim`) are given below the table from the sign-off run that made them.

The lane's integrator eye before and after the summer was drawn:

| corner | schematic with wire estimates (sign-off run of 46d1d88) | extracted summer (design runs `x3_lane_*`) |
|---|---|---|
| tt | 115.1 mV | 123.0 mV |
| ss | 115.9 mV | 118.8 mV |
| ff | 108.8 mV | 118.3 mV |

The eye rose with the extraction although the summer's gain fell (3.31 / 2.35 / 4.24 V/V in bench
`summer_levels` against 3.56 / 2.67 / 4.54 on the schematic), because the logic trains on the
extracted summer's own block runs and set GAIN higher (17 / 15 / 17 against 12 / 11 / 11) and the
model's block runs changed with review V1; the two columns are not one change.

The sign-off run of the clean clone of commit 46d1d88 judged those rows: return loss 21.5 dB at its
worst corner, ss (limit 12 dB); CTLE peaking 9.83 dB at ss (at least 6 dB); the sampler's offset
after the 5-bit trim at most 2.04 mV in 30 fixed-seed samples at tt (limit 12 mV), its raw sigma
5.20 mV (early sampler 4.84 mV); `offset_beyond_trim` 1 and the logic bench 0 failing cases (met).
None of those cells carries the summer.

| figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| training on the model ends in DONE | 1 | 1 | 1 | 1 | model + logic |
| words from TAPS to DONE (stretch) | 20000 | 10618 | 10926 | 10638 | model + logic |
| trained codes CTLE / GAIN / CPRE / C1 / C2 / C3 | | 4 / 17 / 20 / 0 / 2 / 2 | 4 / 15 / 16 / 0 / 4 / 2 | 4 / 17 / 26 / 0 / 4 / 2 | model + logic |
| PRBS7 bit errors, transistor lane through the channel | 0 | 0 | 0 | 0 | extracted |
| PRBS7 bits compared | at least 508 | 528 | 552 | 528 | extracted |
| early-sampler errors in the lane | 0 | 0 | 0 | 0 | extracted |
| integrator eye height (least over the compared bits) | at least 50 mV at ss, extracted summer | 123.0 mV | 118.8 mV | 118.3 mV | extracted |
| model's eye height for the same bits | | 121.4 mV | 112.1 mV | 111.9 mV | model |
| model against lane, integrator eye | at most 20 % | 1.3 % | 5.6 % | 5.4 % | both |
| model's worst-case eye, main / early | | 106.2 / 44.7 mV | 97.5 / 33.3 mV | 100.4 / 39.1 mV | model |
| integrator offset with no mismatch, lane's balanced deck | | 0.23 mV | 0.39 mV | 0.13 mV | extracted |
| peak-distortion eye width, 1e-12 estimate | at least 0.3 UI | 0.68 UI | 0.67 UI | 0.66 UI | model |
| integrator eye with CPRE on over CPRE off, C1 retrained (stretch) | 1.2 | 0.97 | 0.98 | 0.94 | extracted |
| energy per bit, clock buffers and bias included | at most 30 pJ/bit at tt | 15.9 pJ/bit | 14.7 pJ/bit | 17.3 pJ/bit | extracted |
| highest integrator node below VDD, lane | | 3.5 mV | 14.4 mV | -0.24 mV | extracted |
| integrator common mode at the main instant, lane | | 1.35 V | 1.30 V | 1.42 V | extracted |
| clock phase, model against lane | at most 25 ps apart | 1.6 ps | 5.8 ps | 3.7 ps | both |
| hold flops stable before / after the deserialisers' capture | 100 ps | 260 / 171 ps | 255 / 157 ps | 262 / 184 ps | extracted |
| C3 latch's data margin in its window | at least 0 | 100 ps | 49 ps | 135 ps | extracted |
| lane CPU per bit, each lane deck's own ngspice CPU over its bits | | 2.84 s | 2.71 s | 3.01 s | extracted |
| summer: early common mode below VDD / compression at 150 mV | 150 mV / 1 dB | 229 mV / 0.65 dB | 232 mV / 0.41 dB | 217 mV / 0.90 dB | extracted |
| summer: offset with no mismatch, main / early instant | at most 5 mV | 0.06 / 0.06 mV | 0.16 / 0.16 mV | 0.36 / 0.00 mV | extracted |
| summer: highest node below VDD (block bench), data / margin slices | at least 0 | 1.7 / 5.1 mV | 7.9 / 13.1 mV | -0.54 / -0.25 mV (open) | extracted |
| summer: common-mode droop, taps at full scale | at most 500 mV at ff | | | 561 mV (open) | extracted |
| summer: margin DAC's reach at code 31, whole window | at least 300 / 260 / 330 mV | 319 mV | 277 mV | 345 mV | extracted |
| summer: margin DAC at code 31, first / second half, main instant | | 154 / 169 mV | 150 / 144 mV | 162 / 184 mV | extracted |
| summer: margin DAC's weight per code at 31 against +-16, worst of both instants and halves | at most 5 % | 2.9 % | 4.8 % | 1.7 % | extracted |
| summer: margin step from 0 to +4 as a window opens, against +4 held (stretch) | | -28.2 mV | -28.2 mV | -13.7 mV | extracted |
| CPRE main over early per LSB | 0.9 to 1.1 | 0.968 | 0.968 | 0.965 | extracted |
| CPRE / C1 weight per LSB at the main instant (bench `tap_weights`) | | 1.04 / 1.12 mV | 0.92 / 0.88 mV | 1.15 / 1.37 mV | extracted |
| whole path: setup / hold window, C3 margin (path deck) | 100 ps / 100 ps / 0 | 258.7 / 190.8 / 101.9 ps | 256.5 / 178.1 / 55.3 ps | 261.7 / 200.3 / 137.4 ps | schematic |
| StrongARM memory (hysteresis), 1.0 V to VDD - 0.1 V | at most 2 mV | 0.17 mV | 0.40 mV (0.72 mV at -20 C) | 0.25 mV | schematic |
| StrongARM resolve, 10 mV / early 5 mV | at most 200 ps | 130 / 132 ps | 158 / 168 ps | 108 / 103 ps | schematic |
| StrongARM trim span either way, least of the two samplers | | 48 mV | 41 mV (29 mV at -20 C) | 58 mV | schematic |
| whole-path offset sigma at the main / early instant, 30 samples | reported | 25.7 / 12.5 mV | 19.8 / 9.3 mV (earlier gate) | 33.3 / 16.2 mV (earlier gate) | schematic |
| logic bench: failing cases, listed misses | 0 failing | 0 failing of 35, 4 listed misses (`make logic`) | | | logic + model |

The drawn summer gives an ss integrator eye of 118.8 mV beside the model's 112.1 mV on the same
bits. Each lane run carries three runs of 220 bits after a 20 ns warm-up, as the sign-off run does; a
run that short proves no low error rate. The model's figures assume 2 ps rms random jitter and
1.5 mV rms noise at the integrator; the lane adds the same jitter to its clock edges and pad noise
sized by an .ac run to give 1.5 mV rms at the integrator. The model and the lane agree within 1.3 /
5.6 / 5.4 % (tt / ss / ff; 7.8 / 1.2 / 12.7 % in the review's run on the schematic). The lane bench
splits the model's eye less the lane's over the compared bits (review V1): the largest parts are the
cursors past C3 and the pre-cursor, where the model's eye is 6.6 / 7.5 / 9.3 mV below the lane's, and
the main cursor, 1.7 to 4.0 mV below; the first post-cursor left by CPRE and C1 adds 2.4 and 3.7 mV
at tt and ff (Design review results, V1). The early decisions agree bit for bit at every corner.

GAIN now trains to 17 / 15 / 17 in the lane runs (16 at ff in the logic bench's own training, with
its own seed): the margin DAC's second half, which TAPS uses to count the main eye's edge, reaches
1.10 / 0.96 / 1.13 of the first half at code 31 on the drawn summer, after the second-half NOR's
stack was widened (0.77 at ss before; review V2). The model's best eye over all GAIN codes inside
the summer's 1 dB compression still lies at GAIN 31 (138.6 / 123.8 / 138.9 mV against the trained
102.6 / 98.3 / 101.5 mV in the logic bench, `doc/gain_scan.png`), and the T2 cases stay listed
misses with that cause. With CPRE held at 0 and C1 retrained the transistor eye is 2.8 / 1.6 / 6.3 %
higher than with CPRE trained (tt / ss / ff), against the 20 % gain the stretch row aims at: the
logic then trains C1 to 7 / 7 / 14 and C1 cancels the same post-cursor over the second half of the
window (review T12). The whole path's offset (3 sigma of 60 to 100 mV at the main sampler) lies
beyond the sampler trim's reach; OFFSET gives what a main trim cannot reach to its summer's
margin-and-offset DAC over the second half of the window, and the logic bench trains every corner's
model to DONE with 3 sigma of that offset on both paths. The open items, each with its reason and
best figure, are in `signoff/pending`, which `make test` prints. The training trace at ss is
`doc/training_ss.png`; the channel's loss is `doc/channel_loss.png`; the summer's layout is
`doc/summer_layout.png`; `doc/lane_eye_tt.png` is the sampled eye of an earlier tt run, drawn by
`benches/plot_lane.py` from that run's data, before the summer's redesign.

## Running it

    make lane CORNER=tt     # netlists, then the whole transistor lane through the channel at one corner
    make logic              # the logic's block tests, the reset test and the sequencer around the model
    make train CORNER=ss    # the sequencer trained on one corner's model, its trace drawn to doc/training_ss.png
    make test               # netlists, the model's tests beside signoff run signoff/rx.toml, then the open items
    make cost COST=lane     # the lane's decks against their former form at tt (lane, pulses or taps)
    make layout             # the summer drawn in Magic (Tcl), extracted, and through the sign-off DRC and LVS

`make lane` builds a Python environment inside the project (`.venv`, from `requirements.txt`:
numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) on first use and netlists every leaf cell with
xschem. It then runs the `lane` bench through `signoff sim`, which supplies the corner's models.

Tools: ngspice 45, xschem, Magic, Netgen, KLayout (with the klayout module of `$PYTHON_EXE`), Icarus
Verilog, Python 3.11, GNU make, patch, and the SKY130 kit under `$PDK_ROOT`. The project needs the sign-off command `signoff`, which judges every row of
`signoff/rx.toml` at the tt, ss and ff corners, and plants the project's faults in copies of it.
Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
on the list of open items, `signoff/pending`, which `make test` prints.

Time: `.ci/run` on a clean clone of commit 2b31a87 with `../shared` beside it and an empty HOME, on
this machine's 8 cores from 16:26 (2026-12-22), ended with exit 0 after 74.4 minutes: `signoff run
signoff/rx.toml` SIGNOFF OPEN, spec 41 of 50 items in 3336 s, the nine failing ones (six flow rows,
`summer_droop`, `summer_headroom` and `summer_margin_headroom` at ff) on `signoff/pending`; faults 3 of 3
caught in 1096 s; `signoff run signoff/summer.toml` beside it SIGNOFF PASS (DRC, LVS, pex, the layout
fault, `integrator_gain` 3.33 / 2.45 / 4.26 V/V at tt / ss / ff on the extraction); the model's,
benches' and layout's 323 tests passed. Memory peaked at 20.9 GB of 24 (70.4 minutes and 18.4 GB in
the run of 27eeae1, on the same circuits and benches). Its lane figures equal the design runs' of the
table but for the CPU per bit, a time measure (2.88 / 2.67 / 3.07 s). The run of 46d1d88 on the schematic took 37.8 minutes (spec 1753 s, faults
491 s); the extracted summer's decks and the memory bound on them make up the difference, above the
half hour that the specification aims at and inside CI's 120 minutes (open item `ci_time`).

The run of d057364 before 46d1d88 took 104.6 minutes (spec 4308 s, faults 1824 s). Since then the pulse
run has two decks side by side (the longer two thirds of the one deck), the front-end deck runs on KLU
straight to gmin stepping, the tap and large-signal decks end after their last reading, a bench's
decks take slots in rank order (the pulse decks and the lane's runs first, a lane bench's before a
model bench's; now counted in slots of about 1 GB, a tap deck and the margin DAC's deck two, seven
under the sign-off command and six a bench, since the extracted summer doubled a tap deck's memory),
and the tests run beside the sign-off run. Decks that none of this
touched also ran two to three times faster than in the run of d057364: the lane's PRBS decks at
1.83 against 3.94 CPU s a bit at tt, the sampler's 30 mismatch samples in 11.5 against 21.7
minutes, `tap_weights` in 3.6 to 4.3 against 10.7 to 13.7 minutes, and the former front-end deck
took 183 CPU s at ff in a model bench on a quiet machine against 577 s in that run. Most of the drop is therefore the
machine's state during the two runs, which they do not separate from the changes. The `model` bench
at ff alone on the quiet machine, one run of each commit (`signoff sim signoff/rx.toml model
--corner ff`, runs `build/o_ff` of 52677aa and `build/n_ff` of 46d1d88): 266 s before and 199 s after
from its first file to its last, at 757 and 918 CPU s; the same codes and figures but for the pulse
run's cursors.

Each of the `model` and `lane` benches runs its own block runs; the lane's decks were cut in cost,
and `make cost` runs a deck beside its former form at tt: on one run of 60 bits the lane deck took
0.68 of the former deck's CPU (0.60 of its Newton iterations, 0.52 of its time points), with the
same decisions and the integrator's samples within 0.49 mV; the pulse run took 0.84 of the former
CPU, its cursors within 0.39 mV. In the design runs of the table on the drawn summer (the three
corners' `lane` benches side by side on 8 cores from 04:59, 2026-12-22, each with its own pool of six
slots) the lane benches took 24, 24 and 26 minutes at tt, ss and ff: block runs 1345 / 1353 / 1539
CPU seconds, lane transients 2391 / 2278 / 2581 CPU seconds with the CPRE-off run, 2.84 / 2.71 /
3.01 CPU seconds a bit (each lane deck's own ngspice CPU over its bits).

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | the thirteen leaf cells as xschem schematics, each drawn as a circuit |
| `behav/` | a behavioural view of each leaf (`<cell>_beh`), a design aid that sign-off never simulates |
| `spice/` | `mt_path` (one half-rate path) and `mt_lane` (the receiver), hand-written SPICE |
| `benches/` | ngspice decks; `lane.py` (the `model` and `lane` benches: the lane's decks, their analysis and the bench itself) with the block runs it calls, `blocks.py` (the list of a corner's block runs and the parameter file), `pulses.py`, `taps.py`, and `setting.py` and `probes.py` (the run setting, the lane's transient and its samples); `lane_cost.py` (the lane's decks against their former form); `logic.py` and `train.py` (the logic's bench and training runs); `large_signal.py` (the large-signal block runs), `plot_gain.py` (`doc/gain_scan.png`) |
| `logic/` | the synthesisable SystemVerilog of the lane's logic (gearbox, PRBS7 generator and checker, registers, sequencer, top) and its cocotb harness |
| `tests/cases/` | inputs the project writes itself: fault patches, synthetic parameter sets, the corners' model parameters |
| `model/` | the channel in scikit-rf, the SPICE ladder generator, and the DFE model |
| `layout/` | `mt_summer.tcl`, the summer's layout as a Magic script whose floorplan is data (device strips drawn by the kit's generators, the track of each net in each channel, the spines between channels), `plot_layout.py` (`doc/summer_layout.png`, `make layout-plot`), and `couplings.py` (each net's extracted coupling to INTP and to INTN, side by side; its tests in `layout/tests`) |
| `signoff/` | `rx.toml`, the locked `rx.limits.toml`, `summer.toml` (the drawn summer, kind analog, with the locked `summer.limits.toml`), and `pending` |
| `doc/` | the design review and its results, interfaces, registers, the swap table, failure notes, the block benches' cost, plots, and diffs of design attempts not taken (`doc/attempts`) |

## Architecture

The plan of record holds, with both reviews' fixes folded in (edge-triggered hold flops on the
quadrature edges, an SR latch after every StrongARM, both deserialisers capturing both hold flops
on CKD, the CLK rise delayed by about a hold flop's clock to Q) and the revised sequencer. Each
summer carries a signed 6-bit margin DAC (sign and magnitude on MGE or MGO) that MW_0 and MW_1
switch into the first half, the second half or the whole window, and every DAC's complementary
current is split onto both sides so that the integrator's common mode does not follow the codes.
The port and level contract of every leaf cell is in Interfaces and levels, and the logic's
registers in Registers (both in the doc folder). Two ports differ from the plan's table:

| cell | plan | here | why |
|---|---|---|---|
| `mt_srlatch` | SB RB Q QB | S R Q QB | it takes the StrongARM's active-high return-to-zero outputs, so the input inverters of the NAND latch sit inside it |
| `mt_deser` | D CK CK2 CK4 Q_0..3 | D CK CK4 Q_0..3 | a four-bit shift register on CK and an output register on CK4 need no CK2 |

The deserialisers' output registers load on CK4's rise, and the word clock WCLK is CK4 inverted,
so DOUT changes on WCLK's fall and is stable around its rise, where the logic's gearbox captures it.

The channel is the project's own model of a board trace: each side of the 100 ohm pair is a
50 ohm line (effective permittivity 4.2, loss tangent 0.02, skin resistance 85 ohm/m at 1 GHz).
Segment A is 1178 mm long, which gives exactly 14 dB of insertion loss at 1 GHz matched; segment
B is 60 mm. No compliance with a standard is claimed.

## How the model, the logic and the lane are run

The `model` and `lane` benches are one script (`benches/lane.py`) run two ways, and each runs its own
block runs at the corner; none is shared. The pulse run (`benches/pulses.py`) sends isolated ones
launched at ten phases across a UI through the channel into the lane's own circuit from the pads to
the integrators and samplers (the deserialisers, which no integrator sees, left out), and reads the
integrator's main and early cursors at the lane's own sampling instants, so the model and the lane
share one timing reference (the clock pins and the drop-1 pad) and one clock path through
`mt_clkbuf`. A second deck beside it, settled zeros and then 1100 repeated, gives the integrator's
offset: each level taken at a pad mean of zero, from the zeros and the tail's mean, since the
channel's slow tail still holds the pads there. The front end's
transfer at every CTLE and GAIN code comes from small-signal runs (`benches/frontend.py`); each
StrongARM's offset, trim curve, noise and memory at the lane's common modes from
`benches/sampler_char.py`; and the integrator gain, each tap's and the margin DAC's weight per LSB
at both instants from block runs of summers, DACs and samplers, four to a deck, clocked through
`mt_clkbuf` and with CPRE and C1 driven by real StrongARMs (`benches/taps.py`). The block runs are
one list in `benches/blocks.py`; they start together, each waits only for what it reads (the tap
runs for the front end's common mode from the offset deck), and a bench runs at most three ngspice
decks at a time. Two large-signal runs of the same
slices (`benches/large_signal.py`) add the summer's output against a held input from 0 to 300 mV
and the margin DAC's level at codes 1, 2, 4, 8, 16 and 31 of each sign, each half, both instants.
These make the corner's parameter file (`lane_params.json`), which the word model
(`model/lane_model.py`) reads. The model passes every integrator value through the summer's curve
(scaled so that small signals keep the linear calibration) and interpolates the DAC's curve at the
code. The GCA is not carried per code: its long-run level at XP - XN stays within 0.14 dB of its
small-signal gain at every GAIN code at tt, ss and ff (CTLE 4, levels up to 173 mV), where the
summer reaches 1 dB at 124 to 183 mV held.

The real logic, the sequencer `mt_seq` inside `mt_rx_logic`, then trains in Icarus around that
model (`benches/train.py`): the model turns the codes on the logic's pins into the deserialised
words, offsets, noise, memory and jitter included. The `model` bench prints whether training ended
in DONE, its words and the model's eyes at the trained codes; the `lane` bench goes on with those
codes on transistors, three runs of 220 bits of PRBS7 and, at tt, a CPRE-off run with C1 retrained, and
compares the deserialised words with the bits sent. The logic's own bench (`benches/logic.py`,
`make logic`) holds the block tests, a reset test that fails on any unknown output, and the
sequencer's cases on the tt, ss and ff parameter files in `tests/cases/`, which are copies of the
files the design runs named above wrote.
